# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-lna-junctions-XXXXXX)
trap 'rm -rf "$work"' EXIT
models=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/combined/sky130.lib.spice
cells="lna_unit_nfet lna_unit_pfet"
frequency=1e6

# limits of the checks
agreement_pct=1      # extracted junctions against rfc::mos_junctions
growth_pct=10        # drain capacitance with unitless junctions over none
vanish_pct=0.5       # drain capacitance with suffixed junctions against none

pass() { echo "PASS lna_junctions.$1"; }
fail() { echo "FAIL lna_junctions.$1: $2"; }

source "$root/tests/lib/ngspice.sh"

tcl_cases="row_of_8 two_rows one_finger refusals"
extract_cases="junctions_lna_unit_nfet junctions_lna_unit_pfet"
spice_cases="junctions_raise_drain_cap suffixed_junctions_vanish"

# "ad as pd ps" written by the Tcl part to FILE, or "! why"
junctions() {
    [[ -s $1 ]] || { echo "! no file $1"; return; }
    awk -v file="$1" '
        { n++; line = $0 }
        END {
            number = "^([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
            ok = (n == 1)
            if (ok) {
                k = split(line, value, " ")
                ok = (k == 4)
                for (i = 1; ok && i <= 4; i++) ok = (value[i] ~ number)
            }
            if (ok) print line
            else print "! no junctions in " file
        }
    ' "$1"
}

# EXTRACTED JUNCTIONS
# "d_area d_perimeter s_area s_perimeter" summed over every MOS of CELL in NETLIST,
# or "! why". The terminal of a dummy on net s counts to s, and the body net b is left out.
sums() {
    [[ -s $1 ]] || { echo "! no file $1"; return; }
    awk -v cell="$2" '
        function add(net, a, p) {
            if (net == "b") return
            if (net != "d" && net != "s") { bad = "diffusion on net " net ": " $0; exit }
            area[net] += a; perimeter[net] += p
        }
        BEGIN { number = "^([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$" }
        tolower($1) == ".subckt" && $2 == cell { inside = 1; next }
        !inside { next }
        tolower($1) == ".ends" { done = 1; exit }
        /^[[:space:]]*$/ || /^\*/ || $1 ~ /^(Cw|Rfloat|Rsubstrate)[0-9]*$/ { next }
        $1 ~ /^X/ && $6 ~ /^sky130_fd_pr__[np]fet_01v8$/ {
            split("", value)
            for (k = 7; k <= NF; k++) {
                if (split($k, part, "=") != 2 || part[2] !~ number) { bad = "garbled line: " $0; exit }
                value[part[1]] = part[2]
            }
            if (!("ad" in value && "as" in value && "pd" in value && "ps" in value)) { bad = "no junctions: " $0; exit }
            add($2, value["ad"], value["pd"])
            add($4, value["as"], value["ps"])
            n++
            next
        }
        { bad = "unparsed line: " $0; exit }
        END {
            if (bad != "") print "! " bad
            else if (!done) print "! no subcircuit " cell
            else if (n == 0) print "! no MOS in " cell
            else printf "%.6g %.6g %.6g %.6g\n", area["d"], perimeter["d"], area["s"], perimeter["s"]
        }
    ' "$1"
}

# empty when VALUE is within PCT % of REFERENCE, else why
within() {
    awk -v pct="$1" -v value="$2" -v reference="$3" -v name="${4:-value}" 'BEGIN {
        e = 100 * (value / reference - 1)
        if (e > pct || e < -pct) printf "%s %s, not %s (%.3f %%)\n", name, value, reference, e
    }'
}

# empty when the four SUMS agree with the per-finger JUNCTIONS times FINGERS, else why
agree() {
    local sums=$1 junctions=$2 fingers=$3 why=""
    read -r d_area d_perimeter s_area s_perimeter <<<"$sums"
    read -r ad as pd ps <<<"$junctions"
    for item in "d_area $d_area $ad" "d_perimeter $d_perimeter $pd" "s_area $s_area $as" "s_perimeter $s_perimeter $ps"; do
        read -r name value each <<<"$item"
        reason=$(within "$agreement_pct" "$value" "$(awk -v e="$each" -v n="$fingers" 'BEGIN { printf "%.6g", e * n }')" "$name")
        [[ -n $reason ]] && why+="${why:+; }$reason"
    done
    echo "$why"
}

# CHECKER CASES
# lna_unit_nfet as Magic extracts it, 8 fingers and two dummies
cat >"$work/good.spice" <<'EOF'
* lna_unit_nfet, extracted by Magic
.subckt lna_unit_nfet d g s b
X0 s g d b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X2 s g d b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X3 s g d b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X4 d g s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X5 d g s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X6 s b b b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.56 ps=4.56 w=2 l=0.15
X7 b b s b sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.28 ps=2.28 w=2 l=0.15
X8 d g s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X9 d g s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
Cw0 b d 5.8714e-16
.ends lna_unit_nfet
EOF
row="0.28 0.35 2.28 2.85"
bad=""
[[ -z $(within 1 1.0099 1) && -z $(within 1 0.9901 1) ]] || bad="refused 0.99 %"
[[ -n $(within 1 1.0101 1) && -n $(within 1 0.9899 1) ]] || bad="${bad:+$bad, }accepted 1.01 %"
[[ $(sums "$work/good.spice" lna_unit_nfet) == "2.24 18.24 2.8 22.8" ]] \
    || bad="${bad:+$bad, }good netlist summed to '$(sums "$work/good.spice" lna_unit_nfet)'"
[[ -z $(agree "$(sums "$work/good.spice" lna_unit_nfet)" "$row" 8) ]] || bad="${bad:+$bad, }good netlist refused"
[[ -z $bad ]] && pass checker_limits || fail checker_limits "$bad"

sed 's/^X4 d g s b sky130_fd_pr__nfet_01v8 ad=0.28/X4 d g s b sky130_fd_pr__nfet_01v8 ad=0.28p/' "$work/good.spice" >"$work/suffix.spice"
sed 's/^X5 d g s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 /X5 d g s b sky130_fd_pr__nfet_01v8 ad=0.28 pd= /' "$work/good.spice" >"$work/empty_value.spice"
sed 's/^X6 s b b b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 /X6 s b b b sky130_fd_pr__nfet_01v8 /' "$work/good.spice" >"$work/no_drain.spice"
sed 's/^X1 s g d b/X1 s g/' "$work/good.spice" >"$work/short_line.spice"
sed 's/^X2 s g d b/X2 s g x1_n b/' "$work/good.spice" >"$work/other_net.spice"
sed '/^\.ends/d' "$work/good.spice" >"$work/unended.spice"
bad=""
for file in suffix empty_value no_drain short_line other_net unended missing; do
    [[ $(sums "$work/$file.spice" lna_unit_nfet) == !* ]] || bad="$bad $file"
done
[[ $(sums "$work/good.spice" lna_unit_pfet) == !* ]] || bad="$bad other_cell"
[[ $(junctions "$work/missing.txt") == !* ]] || bad="$bad missing_junctions"
[[ -z $bad ]] && pass checker_rejects_garbled || fail checker_rejects_garbled "accepted:$bad"

# one drain finger 0.0448 um2 high (2 % of 2.24), one source perimeter 0.456 um low (2 % of 22.8)
sed 's/^X4 d g s b sky130_fd_pr__nfet_01v8 ad=0.28/X4 d g s b sky130_fd_pr__nfet_01v8 ad=0.3248/' "$work/good.spice" >"$work/d_high.spice"
sed 's/^X7 b b s b sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.28 ps=2.28/X7 b b s b sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.28 ps=1.824/' "$work/good.spice" >"$work/s_low.spice"
bad=""
for file in d_high s_low; do
    summed=$(sums "$work/$file.spice" lna_unit_nfet)
    [[ $summed != !* && -n $(agree "$summed" "$row" 8) ]] || bad="$bad $file"
done
[[ -z $bad ]] && pass checker_rejects_2pct || fail checker_rejects_2pct "accepted:$bad"

if ! command -v tclsh >/dev/null; then
    for name in $tcl_cases $extract_cases $spice_cases; do
        fail "$name" "not run: tclsh is not on PATH"
    done
    echo END
    exit 0
fi

# RFC::MOS_JUNCTIONS
# Hand values count the columns of 0.28 um by w that Magic extracts: a row of 8
# fingers has 4 drain and 5 source columns.
TMPDIR=$work ROOT=$root tclsh >"$work/tcl.out" 2>&1 <<'TCL'
set root $env(ROOT)
set work $env(TMPDIR)
set test_group lna_junctions
source [file join $root tests lib harness.tcl]
namespace eval rfc {}
foreach part {rules mos} {
    source [file join $root lib $part.tcl]
}

# message of the error that BODY raises, or an error if it raises none
proc failure {body} {
    if {[catch {uplevel 1 $body} message]} {
        return $message
    }
    error "no error from: [string trim $body]"
}

# {ad as pd ps} per finger of DRAINS and SOURCES columns over FINGERS, by hand
proc hand {w drains sources fingers} {
    set area [expr {0.28 * $w}]
    set perimeter [expr {2 * (0.28 + $w)}]
    return [list [expr {$drains * $area / $fingers}] [expr {$sources * $area / $fingers}] \
        [expr {$drains * $perimeter / $fingers}] [expr {$sources * $perimeter / $fingers}]]
}

proc same {got want} {
    foreach a $got b $want {
        if {![string is double -strict $a] || abs($a - $b) > 1e-9} {
            error "got {$got}, not {$want}"
        }
    }
}

# values for the extraction and ngspice checks, in the schematic generator's format
proc written {values} {
    return "[join [lmap value $values {format %.6g $value}]]\n"
}
write_text [file join $work row.txt] [written [rfc::mos_junctions 2 8 8]]
write_text [file join $work finger.txt] [written [rfc::mos_junctions 2 1]]

check row_of_8 {
    same [rfc::mos_junctions 2 8 8] [hand 2 4 5 8]
    same [rfc::mos_junctions 2 8] [hand 2 4 5 8]
}

check two_rows {
    same [rfc::mos_junctions 2 9 8] [hand 2 5 6 9]
}

check one_finger {
    same [rfc::mos_junctions 2 1] [hand 2 1 1 1]
}

check refusals {
    foreach arguments {{2 0} {2 1.5} {-1 8} {0 8} {2 8 0} {2 -3}} {
        set message [failure [list rfc::mos_junctions {*}$arguments]]
        expect {[string match "mos_junctions: *" $message]} "$arguments: $message"
    }
}

puts DONE
TCL
status=$?
grep -v '^DONE$' "$work/tcl.out"
if [[ $status -ne 0 ]] || ! grep -qx DONE "$work/tcl.out"; then
    fail tcl_cases "tclsh exit $status: $(tail -n 3 "$work/tcl.out" | tr '\n' ' ')"
fi

# EXTRACTED ARRAYS AGAINST RFC::MOS_JUNCTIONS
# signoff/primitives.toml reads the layouts from build/gds, which make writes. The netlists go
# to the test's own folder, because blocks/lna/couplings.sh (lna_couplings.sh) writes its
# own extraction of the same cell names to build/extracted.
extracted=$work/extracted
missing=""
command -v signoff >/dev/null || missing="signoff is not on PATH"
for cell in $cells; do
    [[ -s $root/build/gds/$cell.gds ]] || missing="${missing:+$missing, }no built layout build/gds/$cell.gds (run make first)"
    [[ -s $root/views/spice/$cell.spice ]] || missing="${missing:+$missing, }no schematic views/spice/$cell.spice"
done
row=$(junctions "$work/row.txt")
[[ $row == !* ]] && missing="${missing:+$missing, }${row#! }"
if [[ -z $missing ]]; then
    if ! (cd "$root" && timeout 120 signoff extract signoff/primitives.toml $cells --to "$extracted") >"$work/extract.log" 2>&1; then
        missing="signoff extract failed: $(tail -n 2 "$work/extract.log" | tr '\n' ' ')"
    fi
fi
for cell in $cells; do
    if [[ -n $missing ]]; then
        fail "junctions_$cell" "$missing"
        continue
    fi
    summed=$(sums "$extracted/$cell.spice" "$cell")
    if [[ $summed == !* ]]; then
        fail "junctions_$cell" "${summed#! }"
        continue
    fi
    why=$(agree "$summed" "$row" 8)
    [[ -z $why ]] && pass "junctions_$cell" || fail "junctions_$cell" "$why"
done

# ONE FINGER IN NGSPICE
# Three copies of one nfet finger at VDS 0.9 V with gate and source at AC ground:
# no junctions, rfc::mos_junctions 2 1 unitless, and the same with p and u suffixes.
missing=""
command -v ngspice >/dev/null || missing="ngspice is not on PATH"
[[ -s $models ]] || missing="${missing:+$missing, }no file $models"
finger=$(junctions "$work/finger.txt")
[[ $finger == !* ]] && missing="${missing:+$missing, }${finger#! }"
if [[ -n $missing ]]; then
    for name in $spice_cases; do
        fail "$name" "not run: $missing"
    done
    echo END
    exit 0
fi
read -r ad as pd ps <<<"$finger"
cat >"$work/finger.sp" <<EOF
* one nfet finger, drain capacitance with and without junctions
.lib $models tt
.temp 27
Vg g 0 dc 0.9
Vbare bare 0 dc 0.9 ac 1
Vunitless unitless 0 dc 0.9 ac 1
Vsuffixed suffixed 0 dc 0.9 ac 1
Xbare bare g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xunitless unitless g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=$ad as=$as pd=$pd ps=$ps
Xsuffixed suffixed g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=${ad}p as=${as}p pd=${pd}u ps=${ps}u
.control
ac lin 1 $frequency $frequency
let bare_ff = 1e15 * abs(imag(i(vbare))) / (2 * pi * $frequency)
let unitless_ff = 1e15 * abs(imag(i(vunitless))) / (2 * pi * $frequency)
let suffixed_ff = 1e15 * abs(imag(i(vsuffixed))) / (2 * pi * $frequency)
echo "bare_ff = \$&bare_ff"
echo "unitless_ff = \$&unitless_ff"
echo "suffixed_ff = \$&suffixed_ff"
.endc
.end
EOF
simulate "$work/finger.sp" "$work/finger.log"
why=$(log_fault "$work/finger.log")
if [[ -z $why ]]; then
    bare=$(figure "$work/finger.log" bare_ff 1 1)
    unitless=$(figure "$work/finger.log" unitless_ff 1 1)
    suffixed=$(figure "$work/finger.log" suffixed_ff 1 1)
    for value in "$bare" "$unitless" "$suffixed"; do
        [[ $value == !* && -z $why ]] && why=${value#! }
    done
fi
if [[ -n $why ]]; then
    for name in $spice_cases; do
        fail "$name" "$why"
    done
    echo END
    exit 0
fi
echo "note lna_junctions.one_finger: drain capacitance $bare fF bare, $unitless fF with ad=$ad pd=$pd, $suffixed fF with ad=${ad}p pd=${pd}u (tt, 27 C, ngspice)"

# empty when GROWN is more than PCT % above BASE, else why
grown() {
    awk -v pct="$1" -v grown="$2" -v base="$3" 'BEGIN {
        e = 100 * (grown / base - 1)
        if (!(e > pct)) printf "%s fF is %.2f %% above %s fF, not more than %s %%\n", grown, e, base, pct
    }'
}

bad=""
[[ -z $(grown 10 1.1001 1) ]] || bad="refused 10.01 %"
[[ -n $(grown 10 1.0999 1) && -n $(grown 10 1 1.2) ]] || bad="${bad:+$bad, }accepted 9.99 % or a fall"
[[ -z $(within 0.5 1.0049 1) && -z $(within 0.5 0.9951 1) ]] || bad="${bad:+$bad, }refused 0.49 %"
[[ -n $(within 0.5 1.0051 1) && -n $(within 0.5 0.9949 1) ]] || bad="${bad:+$bad, }accepted 0.51 %"
if [[ -n $bad ]]; then
    for name in $spice_cases; do
        fail "$name" "checker: $bad"
    done
    echo END
    exit 0
fi

why=$(grown "$growth_pct" "$unitless" "$bare")
[[ -z $why ]] && pass junctions_raise_drain_cap || fail junctions_raise_drain_cap "$why"

why=$(within "$vanish_pct" "$suffixed" "$bare" suffixed_ff)
[[ -z $why ]] && pass suffixed_junctions_vanish || fail suffixed_junctions_vanish "$why"

echo END
