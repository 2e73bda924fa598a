# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-xschem-XXXXXX)
trap 'rm -rf "$work"' EXIT
cells="nfet_2x4_d1 pfet_2x4_d1 ptap_ring_10x5"

pass() { echo "PASS xschem_symbols.$1"; }
fail() { echo "FAIL xschem_symbols.$1: $2"; }

# netlist with every .include replaced by the file it names
expand() {
    awk '
        tolower($1) == ".include" {
            path = $2
            gsub(/^"|"$/, "", path)
            if ((getline line < path) <= 0) { print "MISSING-INCLUDE " path; next }
            print line
            while ((getline line < path) > 0) print line
            close(path)
            next
        }
        { print }
    ' "$1"
}

# device lines of subcircuit CELL, once per definition, with the definitions counted
subckt_body() {
    awk -v cell="$2" '
        tolower($1) == ".subckt" && $2 == cell { inside = 1; defs++; next }
        inside && tolower($1) == ".ends" { inside = 0; next }
        inside && $0 !~ /^\*/ && NF > 0 { print }
        END { print "DEFINITIONS " defs + 0 }
    ' "$1"
}

# empty when the netlist holds CELL exactly once with the devices of its SPICE view
cell_mismatch() {
    local netlist=$1 cell=$2 view=$root/views/spice/$2.spice
    [[ -s $netlist ]] || { echo "no netlist"; return; }
    [[ -s $view ]] || { echo "no view $view"; return; }
    if grep -q '^MISSING-INCLUDE' "$netlist"; then
        echo "an include names no file: $(grep -m 1 '^MISSING-INCLUDE' "$netlist")"
        return
    fi
    local got want
    got=$(subckt_body "$netlist" "$cell")
    want=$(subckt_body "$view" "$cell")
    local defs=${got##*DEFINITIONS }
    if [[ $defs != 1 ]]; then
        echo "$defs definitions of $cell"
        return
    fi
    if [[ $got != "$want" ]]; then
        echo "the devices of $cell differ from its SPICE view"
    fi
}

# empty when A and B agree within LIMIT percent, else the difference
relative_mismatch() {
    awk -v a="$1" -v b="$2" -v limit="$3" 'BEGIN {
        if (a !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ || b !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "not numbers: " a ", " b; exit }
        if (b == 0) { print "reference is zero"; exit }
        e = 100 * (a - b) / b
        if (e < 0) e = -e
        if (e > limit) printf "%.4f %% apart\n", e
    }'
}

# CHECKER CASES
printf '.subckt nfet_2x4_d1 d g s b\n.ends\n' >"$work/empty.spice"
[[ -n $(cell_mismatch "$work/empty.spice" nfet_2x4_d1) ]] \
    && pass checker_rejects_empty || fail checker_rejects_empty "an empty subcircuit was accepted"
cat "$root/views/spice/nfet_2x4_d1.spice" "$root/views/spice/nfet_2x4_d1.spice" >"$work/twice.spice"
[[ -n $(cell_mismatch "$work/twice.spice" nfet_2x4_d1) ]] \
    && pass checker_rejects_duplicate || fail checker_rejects_duplicate "two definitions were accepted"
[[ -z $(cell_mismatch "$root/views/spice/nfet_2x4_d1.spice" nfet_2x4_d1) ]] \
    && pass checker_accepts_view || fail checker_accepts_view "the view itself was rejected"
[[ -n $(cell_mismatch "$work/absent.spice" nfet_2x4_d1) ]] \
    && pass checker_rejects_missing || fail checker_rejects_missing "a missing netlist was accepted"
printf '.include %s/nowhere.spice\n' "$work" >"$work/dangling.spice"
expand "$work/dangling.spice" >"$work/dangling_expanded.spice"
[[ -n $(cell_mismatch "$work/dangling_expanded.spice" nfet_2x4_d1) ]] \
    && pass checker_rejects_dangling_include || fail checker_rejects_dangling_include "a missing include was accepted"
ok=1
for pair in "1.0 1.0011" "1.0011 1.0" "-1.0 -1.0011"; do
    [[ -n $(relative_mismatch $pair 0.1) ]] || ok=0
done
for pair in "1.0 1.0009" "1.0009 1.0" "abc 1.0"; do
    result=$(relative_mismatch $pair 0.1)
    [[ $pair == abc* ]] && { [[ -n $result ]] || ok=0; continue; }
    [[ -z $result ]] || ok=0
done
[[ $ok == 1 ]] && pass relative_limit || fail relative_limit "0.1 % limit misjudged"

# NETLIST FROM A SCHEMATIC OUTSIDE THE PROJECT
home=$work/home
mkdir -p "$home/.xschem" "$work/sch"
cp "$root/tests/cases/xschem_symbols.sch" "$work/sch/"
cat >"$work/sch/xschemrc" <<EOF
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :\${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$root/views/sym
EOF
netlist=$work/sch/xschem_symbols.spice
if (cd "$work/sch" && HOME=$home timeout 60 xschem -n -s -q --no_x --rcfile xschemrc -o . xschem_symbols.sch) \
        >"$work/xschem.out" 2>&1 && [[ -s $netlist ]]; then
    pass netlisted
else
    fail netlisted "xschem wrote no netlist: $(tail -n 3 "$work/xschem.out" | tr '\n' ' ')"
fi
if grep -qi 'IS MISSING' "$netlist" 2>/dev/null; then
    fail symbols_found "$(grep -i -m 1 'IS MISSING' "$netlist")"
else
    pass symbols_found
fi
expand "$netlist" >"$work/expanded.spice" 2>/dev/null
for cell in $cells; do
    why=$(cell_mismatch "$work/expanded.spice" "$cell")
    [[ -z $why ]] && pass "$cell.once" || fail "$cell.once" "$why"
done

# DRAIN CURRENT AGAINST THE VIEW
sed 's/^\.subckt nfet_2x4_d1 /.subckt nfet_2x4_d1_ref /' "$root/views/spice/nfet_2x4_d1.spice" >"$work/ref.spice"
cat >"$work/op.sp" <<EOF
* placed symbol against the SPICE view
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $netlist
.include $work/ref.spice
Vvdd vdd 0 1.8
Vng ng 0 0.9
Vnd nd 0 0.9
Vpg pg 0 0.9
Vpd pd 0 0.9
Xref ndr ng 0 0 nfet_2x4_d1_ref
Vndr ndr 0 0.9
.control
op
echo "placed = $&i(Vnd)"
echo "view = $&i(Vndr)"
.endc
.end
EOF
(cd "$work" && OMP_NUM_THREADS=1 timeout 120 ngspice -b op.sp) >"$work/op.out" 2>&1
placed=$(awk '$1 == "placed" && $2 == "=" {print $3}' "$work/op.out")
view=$(awk '$1 == "view" && $2 == "=" {print $3}' "$work/op.out")
if [[ -z $placed || -z $view ]]; then
    fail drain_current "ngspice printed no currents: $(tail -n 3 "$work/op.out" | tr '\n' ' ')"
else
    why=$(relative_mismatch "$placed" "$view" 0.1)
    [[ -z $why ]] && pass drain_current || fail drain_current "placed $placed A, view $view A, $why"
fi

echo END
