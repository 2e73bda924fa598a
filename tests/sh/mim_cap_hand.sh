# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-mim-XXXXXX)
trap 'rm -rf "$work"' EXIT
combined=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/combined
models=$combined/sky130.lib.spice
cell=mim_10p_d
# signoff extract reads the built layout (from make) and the committed schematic
layout=$root/build/gds/$cell.gds
schematic=$root/views/spice/$cell.spice
netlist=$root/build/extracted/$cell.spice
frequency=1e6

pass() { echo "PASS mim_cap_hand.$1"; }
fail() { echo "FAIL mim_cap_hand.$1: $2"; }

source "$root/tests/lib/ngspice.sh"

# the one positive value printed as "NAME = number" in LOG, or "! why"
positive_figure() {
    awk -v name="$2" '
        $1 == name && $2 == "=" {
            n++
            if (NF == 3 && $3 ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ && $3 + 0 > 0) value = $3
            else if (bad == "") bad = $0
        }
        END {
            if (bad != "") print "! garbled line: " bad
            else if (n != 1) printf "! %d lines %s, not 1\n", n, name
            else print value
        }
    ' "$1"
}

# MODEL FILES
# the file of the tt section of LIB whose name matches PATTERN, or "! why"
tt_include() {
    [[ -s $1 ]] || { echo "! no file $1"; return; }
    awk -v pattern="$2" -v dir="$(dirname "$1")" '
        $1 == ".lib" && $2 == "tt" { inside = 1; next }
        inside && $1 == ".endl" { exit }
        inside && $1 == ".include" && $2 ~ pattern { n++; path = $2 }
        END {
            if (n != 1) printf "! %d includes matching %s in the tt section\n", n, pattern
            else print dir "/" path
        }
    ' "$1"
}

# value of .param NAME = {A+corner_factor*B} in FILE, which must have B = 0, or "! why"
coefficient() {
    [[ -s $1 ]] || { echo "! no file $1"; return; }
    awk -v name="$2" '
        $1 == ".param" && $2 == name {
            n++
            number = "[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?"
            if (match($0, "= *\\{" number "\\+corner_factor\\*" number "\\}")) {
                text = substr($0, RSTART, RLENGTH)
                gsub(/[={} ]/, "", text)
                split(text, part, /\+corner_factor\*/)
                if (part[2] + 0 != 0) bad = "corner term " part[2] " in " name
                else value = part[1]
            } else bad = "unparsed: " $0
        }
        END {
            if (n != 1) printf "! %d lines .param %s\n", n, name
            else if (bad != "") print "! " bad
            else print value
        }
    ' "$1"
}

# The hand formula needs C = ca (w + dw)(l + dw). Empty when the kit subcircuit has
# that form, else why not.
model_form() {
    [[ -s $1 ]] || { echo "no file $1"; return; }
    awk '
        $1 == ".subckt" && $2 == "sky130_fd_pr__cap_mim_m3_1" { inside = 1 }
        inside { gsub(/[ \t]/, ""); text = text $0 }
        inside && /^\.ends/ { exit }
        END {
            if (text == "") { print "no subcircuit sky130_fd_pr__cap_mim_m3_1"; exit }
            split("wc={w+sw_cap_mim_dw*1e6}|lc={l+sw_cap_mim_dw*1e6}|carea={sw_cap_mim_ca*wc*lc*|c1c0c1c={carea}", want, "|")
            for (k = 1; k <= 4; k++) if (index(text, want[k]) == 0) { print "no " want[k]; exit }
        }
    ' "$1"
}

# "count w l" of the units of CELL in NETLIST whose top plate is top, or "! why"
units() {
    [[ -s $1 ]] || { echo "! no file $1"; return; }
    awk -v cell="$2" '
        tolower($1) == ".subckt" && $2 == cell { inside = 1; next }
        inside && tolower($1) == ".ends" { done = 1; exit }
        inside && $1 ~ /^X/ && $4 == "sky130_fd_pr__cap_mim_m3_1" {
            w = ""; l = ""
            for (k = 5; k <= NF; k++) {
                if ($k ~ /^w=[0-9.]+$/) w = substr($k, 3)
                else if ($k ~ /^l=[0-9.]+$/) l = substr($k, 3)
            }
            if (w == "" || l == "") { bad = "unparsed: " $0; exit }
            if ($2 != "top" || $3 != "bot") next
            if (n > 0 && (w != w0 || l != l0)) { bad = "units of two sizes"; exit }
            n++; w0 = w; l0 = l
        }
        END {
            if (bad != "") print "! " bad
            else if (!done) print "! no subcircuit " cell
            else if (n == 0) print "! no unit between top and bot"
            else print n, w0, l0
        }
    ' "$1"
}

# hand capacitance in fF: COUNT x (ca w l + cp 2 (w + l)), with ca in F/um2 and dw in m.
# The model's corner term ca dw^2 (0.045 fF a unit) is left out, as in the usual
# area-and-perimeter form.
hand_ff() {
    awk -v n="$1" -v w="$2" -v l="$3" -v ca="$4" -v dw="$5" 'BEGIN {
        area = 1e15 * ca
        perimeter = area * 1e6 * dw / 2
        printf "%.6g\n", n * (area * w * l + perimeter * 2 * (w + l))
    }'
}

# empty when SIMULATED is within 5 % of HAND, else why not
apart() {
    awk -v s="$1" -v h="$2" 'BEGIN {
        e = 100 * (s / h - 1)
        if (e > 5 || e < -5) printf "%.3f %% apart\n", e
    }'
}

# CHECKER CASES
printf '.param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + x\n' >"$work/good.param"
printf '.param sw_cap_mim_ca = {two+corner_factor*0.0}\n' >"$work/garbled.param"
printf '.param sw_cap_mim_ca = {2e-15+corner_factor*-2.2e-16}\n' >"$work/corner.param"
printf '.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n' >"$work/other.param"
[[ $(coefficient "$work/good.param" sw_cap_mim_ca) == 2e-15 ]] \
    && pass checker_reads_coefficient || fail checker_reads_coefficient "2e-15 not read"
bad=""
for file in garbled corner other missing; do
    [[ $(coefficient "$work/$file.param" sw_cap_mim_ca) == !* ]] || bad="$bad $file"
done
[[ -z $bad ]] && pass checker_rejects_bad_coefficient || fail checker_rejects_bad_coefficient "accepted:$bad"

printf '.subckt mim_x top bot\nX0 top bot sky130_fd_pr__cap_mim_m3_1 l=11 w=11\nX1 bot bot sky130_fd_pr__cap_mim_m3_1 l=11 w=11\nX2 top bot sky130_fd_pr__cap_mim_m3_1 l=11 w=11\n.ends mim_x\n' >"$work/good.spice"
sed 's/w=11$/w=eleven/' "$work/good.spice" >"$work/garbled.spice"
sed '2s/w=11/w=10/' "$work/good.spice" >"$work/mixed.spice"
[[ $(units "$work/good.spice" mim_x) == "2 11 11" ]] \
    && pass checker_counts_units || fail checker_counts_units "got '$(units "$work/good.spice" mim_x)'"
bad=""
for file in garbled mixed missing; do
    [[ $(units "$work/$file.spice" mim_x) == !* ]] || bad="$bad $file"
done
[[ $(units "$work/good.spice" mim_y) == !* ]] || bad="$bad other_cell"
[[ -z $bad ]] && pass checker_rejects_bad_netlist || fail checker_rejects_bad_netlist "accepted:$bad"

bad=""
[[ -z $(apart 104.9 100) && -z $(apart 95.1 100) ]] || bad="refused 4.9 %"
[[ -n $(apart 105.1 100) && -n $(apart 94.9 100) ]] || bad="${bad:+$bad, }accepted 5.1 %"
[[ $(hand_ff 2 11 11 2e-15 1.5e-07) == 497.2 ]] || bad="${bad:+$bad, }hand of 2 units is $(hand_ff 2 11 11 2e-15 1.5e-07), not 497.2"
[[ -z $bad ]] && pass checker_limits || fail checker_limits "$bad"

: >"$work/empty.log"
printf 'Doing analysis at TEMP = 27.000000\nError: no such vector i(vbot)\narray_ff = nan\n' >"$work/garbled.log"
[[ -n $(log_fault "$work/empty.log") && -n $(log_fault "$work/garbled.log") && $(positive_figure "$work/garbled.log" array_ff) == !* ]] \
    && pass checker_rejects_bad_log || fail checker_rejects_bad_log "an empty or garbled log was accepted"

# PREREQUISITES
missing=""
command -v ngspice >/dev/null || missing="ngspice is not on PATH"
command -v signoff >/dev/null || missing="${missing:+$missing, }signoff is not on PATH"
[[ -s $models ]] || missing="${missing:+$missing, }no file $models"
[[ -s $layout ]] || missing="${missing:+$missing, }no built layout $layout (run make first)"
[[ -s $schematic ]] || missing="${missing:+$missing, }no schematic $schematic"
if [[ -n $missing ]]; then
    fail prerequisites "$missing"
    fail hand_agrees "not run: $missing"
    echo END
    exit 0
fi
pass prerequisites

# HAND FIGURE
why=""
parameters=$(tt_include "$models" 'parameters_cap_')
capacitors=$(tt_include "$models" 'models_capacitors')
for value in "$parameters" "$capacitors"; do
    [[ $value == !* ]] && why=${value#! }
done
if [[ -z $why ]]; then
    why=$(model_form "$capacitors")
fi
if [[ -z $why ]]; then
    ca=$(coefficient "$parameters" sw_cap_mim_ca)
    dw=$(coefficient "$parameters" sw_cap_mim_dw)
    for value in "$ca" "$dw"; do
        [[ $value == !* ]] && why=${value#! }
    done
fi

# EXTRACTED ARRAY AT TT
if [[ -z $why ]]; then
    rm -f "$netlist"
    if ! (cd "$root" && timeout 300 signoff extract signoff/primitives.toml "$cell") >"$work/extract.log" 2>&1; then
        why="signoff extract failed: $(tail -n 2 "$work/extract.log" | tr '\n' ' ')"
    fi
fi
if [[ -z $why ]]; then
    counted=$(units "$netlist" "$cell")
    [[ $counted == !* ]] && why=${counted#! }
fi
if [[ -z $why ]]; then
    ports=$(awk -v cell="$cell" '$1 == ".subckt" && $2 == cell { $1 = ""; $2 = ""; print; exit }' "$netlist" | xargs)
    case $ports in
        "top bot") instance="Xarray top bot $cell" ;;
        "top bot b") instance="Xarray top bot 0 $cell" ;;
        *) why="ports '$ports' of $cell" ;;
    esac
fi
if [[ -z $why ]]; then
    cat >"$work/hand.sp" <<EOF
* $cell between top and bot, bottom plate held at ground
.lib $models tt
.temp 27
.include $netlist
Vtop top 0 dc 0 ac 1
Vbot bot 0 0
$instance
.control
ac lin 1 $frequency $frequency
let array_ff = 1e15 * abs(imag(i(vbot))) / (2 * pi * $frequency)
echo "array_ff = \$&array_ff"
.endc
.end
EOF
    simulate "$work/hand.sp" "$work/hand.log"
    why=$(log_fault "$work/hand.log")
fi
if [[ -z $why ]]; then
    simulated=$(positive_figure "$work/hand.log" array_ff)
    [[ $simulated == !* ]] && why=${simulated#! }
fi
if [[ -n $why ]]; then
    fail hand_agrees "$why"
else
    read -r count w l <<<"$counted"
    hand=$(hand_ff "$count" "$w" "$l" "$ca" "$dw")
    echo "$cell: $count units of $w x $l um, ca $ca F/um2, dw $dw m: hand $hand fF, extracted at tt $simulated fF"
    far=$(apart "$simulated" "$hand")
    [[ -z $far ]] && pass hand_agrees || fail hand_agrees "extracted $simulated fF, hand $hand fF, $far"
fi

echo END
