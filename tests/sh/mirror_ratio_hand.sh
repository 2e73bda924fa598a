# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-mirror-XXXXXX)
trap 'rm -rf "$work"' EXIT
models=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/combined/sky130.lib.spice
deck=$root/benches/mirror.sp
cells=$root/tests/cases/bench_cells.spice
mirrors="cm_nfet_1x4 cm_nfet_ws_1x2 cm_pfet_ws_1x2"
mirror_count=$(wc -w <<<"$mirrors")

pass() { echo "PASS mirror_ratio_hand.$1"; }
fail() { echo "FAIL mirror_ratio_hand.$1: $2"; }

source "$root/tests/lib/ngspice.sh"

# output over input fingers of mirror CELL in NETLIST, from its bottom devices
drawn_ratio() {
    awk -v cell="$2" '
        tolower($1) == ".subckt" && $2 == cell { inside = 1; next }
        inside && tolower($1) == ".ends" { exit }
        inside && $4 == "s" && $2 == "a" { input++ }
        inside && $4 == "s" && $2 == "o" { output++ }
        END { if (input > 0 && output > 0) print output / input }
    ' "$1"
}

# CHECKER CASES
printf 'Doing analysis at TEMP = 27.000000\nratio_error_pct = 0.1\nratio_error_pct = 12.5\n' >"$work/good.log"
[[ -z $(log_fault "$work/good.log") && $(figure "$work/good.log" ratio_error_pct 2 2) == 12.5 ]] \
    && pass checker_accepts_good || fail checker_accepts_good "a clean log was refused"
: >"$work/empty.log"
[[ -n $(log_fault "$work/empty.log") ]] \
    && pass checker_rejects_empty || fail checker_rejects_empty "an empty log was accepted"
printf 'Doing analysis at TEMP = 27.000000\nError: no such vector vout_x\nratio_error_pct = nan\n' >"$work/garbled.log"
[[ -n $(log_fault "$work/garbled.log") && $(figure "$work/garbled.log" ratio_error_pct 1 1) == !* ]] \
    && pass checker_rejects_garbled || fail checker_rejects_garbled "a garbled log was accepted"

# PREREQUISITES
missing=""
command -v ngspice >/dev/null || missing="ngspice is not on PATH"
for file in "$models" "$deck" "$cells"; do
    [[ -s $file ]] || missing="${missing:+$missing, }no file $file"
done
if [[ -n $missing ]]; then
    fail prerequisites "$missing"
    for name in figures_agree balanced_small short_finger; do
        fail "$name" "not run: $missing"
    done
    echo END
    exit 0
fi
pass prerequisites

# BALANCED STAND-INS
# Every ratio error must follow from the currents printed beside it.
at_tt "$deck" "$cells" "$work/balanced.sp"
simulate "$work/balanced.sp" "$work/balanced.log"
why=$(log_fault "$work/balanced.log")
which=0
for cell in $mirrors; do
    [[ -z $why ]] || break
    which=$((which + 1))
    ratio=$(drawn_ratio "$cells" "$cell")
    error=$(figure "$work/balanced.log" ratio_error_pct "$mirror_count" "$which")
    iin=$(figure "$work/balanced.log" "iin_ua_$cell" 1 1)
    iout=$(figure "$work/balanced.log" "iout_ua_$cell" 1 1)
    for value in "$error" "$iin" "$iout"; do
        [[ $value == !* ]] && why=${value#! }
    done
    [[ -n $ratio ]] || why="no ratio for $cell in $cells"
    [[ -z $why ]] || break
    why=$(awk -v e="$error" -v r="$ratio" -v i="$iin" -v o="$iout" -v cell="$cell" 'BEGIN {
        if (i <= 0 || o <= 0) { printf "%s currents %s and %s uA are not positive\n", cell, i, o; exit }
        x = 100 * (o / (r * i) - 1); if (x < 0) x = -x
        d = x - e; if (d < 0) d = -d
        if (d > 1e-3 + 1e-4 * x) printf "%s prints %s %%, its currents give %.6g %%\n", cell, e, x
    }')
    [[ $cell == cm_nfet_1x4 ]] && balanced_error=$error
done
[[ -z $why ]] && pass figures_agree || fail figures_agree "$why"
if [[ -n $why ]]; then
    fail balanced_small "not judged: $why"
elif awk -v e="$balanced_error" 'BEGIN { exit !(e < 0.5) }'; then
    pass balanced_small
else
    fail balanced_small "cm_nfet_1x4 as drawn reads $balanced_error %, not under 0.5 %"
fi

# ONE OUTPUT FINGER SHORT
# The last bottom and last cascode finger of the cm_nfet_1x4 output are left out.
awk '
    /^\.subckt cm_nfet_1x4 / { inside = 1 }
    inside && $2 == "o" && $4 == "s" { bottom = NR }
    inside && $2 == "iout" { cascode = NR }
    inside && /^\.ends/ { inside = 0 }
    { line[NR] = $0 }
    END { for (k = 1; k <= NR; k++) if (k != bottom && k != cascode) print line[k] }
' "$cells" >"$work/short.spice"
at_tt "$deck" "$work/short.spice" "$work/short.sp"
simulate "$work/short.sp" "$work/short.log"
why=$(log_fault "$work/short.log")
nominal=$(drawn_ratio "$cells" cm_nfet_1x4)
drawn=$(drawn_ratio "$work/short.spice" cm_nfet_1x4)
[[ -n $nominal && -n $drawn && $nominal != "$drawn" ]] || why="${why:+$why, }the short copy has ratio '$drawn' against '$nominal'"
if [[ -z $why ]]; then
    error=$(figure "$work/short.log" ratio_error_pct "$mirror_count" 1)
    [[ $error == !* ]] && why=${error#! }
fi
if [[ -n $why ]]; then
    fail short_finger "$why"
else
    hand=$(awk -v n="$nominal" -v d="$drawn" 'BEGIN { x = 100 * (d / n - 1); if (x < 0) x = -x; printf "%.6g", x }')
    echo "ratio $drawn drawn for $nominal: ratio_error_pct $error, hand $hand"
    apart=$(awk -v a="$error" -v b="$hand" 'BEGIN { e = 100 * (a - b) / b; if (e < 0) e = -e; if (e > 10) printf "%.2f %% apart", e }')
    [[ -z $apart ]] && pass short_finger || fail short_finger "printed $error %, hand $hand %, $apart"
fi

echo END
