# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-lna-schematic-XXXXXX)
trap 'rm -rf "$work"' EXIT

pass() { echo "PASS lna_schematic.$1"; }
fail() { echo "FAIL lna_schematic.$1: $2"; }

missing=""
for tool in tclsh ngspice xschem netgen; do
    command -v "$tool" >/dev/null || missing="${missing:+$missing, }$tool"
done
if [[ -n $missing ]]; then
    for name in rebuilt tcl_cases xschem_netlist xschem_include netgen_reads netgen_sees_swap; do
        fail "$name" "not run: $missing not on PATH"
    done
    echo END
    exit 0
fi

# REBUILT FILES
if tclsh "$root/blocks/lna/schematic.tcl" --out "$work/rebuilt" >"$work/rebuild.out" 2>&1; then
    differ=""
    for pair in spice/lna.spice:views/spice/lna.spice sym/lna.sym:views/sym/lna.sym lna/lna.sch:blocks/lna/lna.sch; do
        built=$work/rebuilt/${pair%%:*} committed=$root/${pair#*:}
        cmp -s "$built" "$committed" || differ="${differ:+$differ, }${pair#*:}"
    done
    [[ -z $differ ]] && pass rebuilt || fail rebuilt "rebuilt files differ from the committed ones: $differ"
else
    fail rebuilt "the generator failed: $(tail -n 2 "$work/rebuild.out" | tr '\n' ' ')"
fi

# NETLIST RULES AND OPERATING POINTS
TMPDIR=$work tclsh "$root/tests/tclsh/lna_schematic.tcl" >"$work/tcl.out" 2>&1
status=$?
grep -v '^DONE$' "$work/tcl.out"
if [[ $status -ne 0 ]] || ! grep -qx DONE "$work/tcl.out"; then
    fail tcl_cases "tclsh exit $status: $(tail -n 3 "$work/tcl.out" | tr '\n' ' ')"
fi

# XSCHEM
# The viewing schematic netlisted outside the project: one instance with the ports in
# the order of the table, and the include naming the committed SPICE view.
mkdir -p "$work/home/.xschem" "$work/sch"
cp "$root/blocks/lna/lna.sch" "$work/sch/"
cat >"$work/sch/xschemrc" <<EOF
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :\${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$root/views/sym
EOF
netlist=$work/sch/lna.spice
(cd "$work/sch" && HOME=$work/home timeout 60 xschem -n -s -q --no_x --rcfile xschemrc -o . lna.sch) >"$work/xschem.out" 2>&1
wanted="x1 rf_in rf_out ibias bias_en slice_en[2] slice_en[1] slice_en[0] lg[1] lg[0] vdd vss lna"
if [[ ! -s $netlist ]]; then
    fail xschem_netlist "xschem wrote no netlist: $(tail -n 3 "$work/xschem.out" | tr '\n' ' ')"
elif [[ $(grep -c '^x' "$netlist") -eq 1 ]] && grep -qxF "$wanted" "$netlist"; then
    pass xschem_netlist
else
    fail xschem_netlist "no single line '$wanted': $(grep -m 1 '^x' "$netlist")"
fi
include=$(awk 'tolower($1) == ".include" { print $2 }' "$netlist" 2>/dev/null)
if [[ $(echo "$include" | grep -c .) -eq 1 && $include -ef $root/views/spice/lna.spice ]]; then
    pass xschem_include
else
    fail xschem_include "the includes are '$(echo $include)', not views/spice/lna.spice"
fi

# NETGEN
# The view against a copy of itself must match with every bracketed pin, and against a
# copy with the enables of slices 0 and 2 swapped inside it must not.
setup=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/netgen/sky130A_setup.tcl
compare() {
    (cd "$work" && timeout 120 netgen -batch lvs "$root/views/spice/lna.spice lna" "$1 lna" "$setup" "$2") \
        >"$2.log" 2>&1
}
cp "$root/views/spice/lna.spice" "$work/same.spice"
sed -e '/^\.subckt/!{s/slice_en\[2\]/slice_en[9]/g; s/slice_en\[0\]/slice_en[2]/g; s/slice_en\[9\]/slice_en[0]/g}' \
    "$root/views/spice/lna.spice" >"$work/swapped.spice"
if [[ ! -f $setup ]]; then
    fail netgen_reads "no netgen setup at $setup"
    fail netgen_sees_swap "no netgen setup at $setup"
else
    compare "$work/same.spice" "$work/same.out"
    pins=$(grep -cE '^(slice_en\[[0-2]\]|lg\[[01]\]) +\|(slice_en\[[0-2]\]|lg\[[01]\])' "$work/same.out" 2>/dev/null)
    if grep -q 'Final result: Circuits match uniquely' "$work/same.out" 2>/dev/null && [[ $pins -eq 5 ]]; then
        pass netgen_reads
    else
        fail netgen_reads "no unique match with the five bracketed pins ($pins): $(tail -n 2 "$work/same.out.log" | tr '\n' ' ')"
    fi
    if cmp -s "$work/same.spice" "$work/swapped.spice"; then
        fail netgen_sees_swap "the swap changed nothing"
    else
        compare "$work/swapped.spice" "$work/swapped.out"
        if grep -q 'Final result:' "$work/swapped.out" 2>/dev/null && ! grep -q 'Final result: Circuits match uniquely' "$work/swapped.out"; then
            pass netgen_sees_swap
        else
            fail netgen_sees_swap "no mismatch reported: $(grep -m 1 'Final result' "$work/swapped.out" 2>/dev/null)"
        fi
    fi
fi

echo END
