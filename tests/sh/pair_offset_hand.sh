# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-pair-XXXXXX)
trap 'rm -rf "$work"' EXIT
models=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/combined/sky130.lib.spice
deck=$root/benches/pair.sp
cells=$root/tests/cases/bench_cells.spice
imbalanced=$root/tests/cases/pair_imbalanced.spice

pass() { echo "PASS pair_offset_hand.$1"; }
fail() { echo "FAIL pair_offset_hand.$1: $2"; }

source "$root/tests/lib/ngspice.sh"

# empty when A and B agree within LIMIT percent of B, else the difference
relative_mismatch() {
    awk -v a="$1" -v b="$2" -v limit="$3" 'BEGIN {
        if (b == 0) { print "reference is zero"; exit }
        e = 100 * (a - b) / b
        if (e < 0) e = -e
        if (e > limit) printf "%.2f %% apart\n", e
    }'
}

# CHECKER CASES
printf 'Doing analysis at TEMP = 27.000000\noffset_mv = 0.25\noffset_mv = 1.5e-3\n' >"$work/good.log"
[[ -z $(log_fault "$work/good.log") && $(figure "$work/good.log" offset_mv 2 2) == 1.5e-3 ]] \
    && pass checker_accepts_good || fail checker_accepts_good "a clean log was refused"
: >"$work/empty.log"
[[ -n $(log_fault "$work/empty.log") && $(figure "$work/empty.log" offset_mv 2 1) == !* ]] \
    && pass checker_rejects_empty || fail checker_rejects_empty "an empty log was accepted"
printf 'Doing analysis at TEMP = 27.000000\n meas dc crossing_n when unbalance_n=0 failed!\noffset_mv = \noffset_mv = 0.1\n' >"$work/unmet.log"
[[ -n $(log_fault "$work/unmet.log") && $(figure "$work/unmet.log" offset_mv 2 2) == !* ]] \
    && pass checker_rejects_failed_measure || fail checker_rejects_failed_measure "a failed measure was accepted"
printf 'Doing analysis at TEMP = 27.000000\noffset_mv = 0.2x5\noffset_mv = 0.1\n' >"$work/garbled.log"
[[ $(figure "$work/garbled.log" offset_mv 2 2) == !* ]] \
    && pass checker_rejects_garbled || fail checker_rejects_garbled "a garbled value was accepted"
printf 'Doing analysis at TEMP = 27.000000\noffset_mv = 0.1\n' >"$work/short.log"
[[ $(figure "$work/short.log" offset_mv 2 1) == !* ]] \
    && pass checker_rejects_missing_line || fail checker_rejects_missing_line "a missing line was accepted"

# PREREQUISITES
missing=""
command -v ngspice >/dev/null || missing="ngspice is not on PATH"
for file in "$models" "$deck" "$cells" "$imbalanced"; do
    [[ -s $file ]] || missing="${missing:+$missing, }no file $file"
done
if [[ -n $missing ]]; then
    fail prerequisites "$missing"
    for name in balanced_zero imbalanced_sign hand_operating_point hand_offset; do
        fail "$name" "not run: $missing"
    done
    echo END
    exit 0
fi
pass prerequisites

# BALANCED STAND-IN
at_tt "$deck" "$cells" "$work/balanced.sp"
simulate "$work/balanced.sp" "$work/balanced.log"
why=$(log_fault "$work/balanced.log")
for name in offset_signed_mv_cc_nfet_2x20_l1 offset_signed_mv_cc_pfet_2x20_l2 offset_mc_mv; do
    [[ -z $why ]] || break
    value=$(figure "$work/balanced.log" "$name" 1 1)
    if [[ $value == !* ]]; then
        why=${value#! }
    elif awk -v v="$value" 'BEGIN { exit !(v > 1e-3 || v < -1e-3) }'; then
        why="$name = $value mV, not under 1 uV"
    fi
done
[[ -z $why ]] && pass balanced_zero || fail balanced_zero "$why"

# IMBALANCED NFET PAIR
# Its own cc_nfet_2x20_l1, then every other stand-in.
{
    cat "$imbalanced"
    awk '/^\.subckt cc_nfet_2x20_l1 / { skip = 1 } !skip { print } skip && /^\.ends/ { skip = 0 }' "$cells"
} >"$work/imbalanced.spice"
at_tt "$deck" "$work/imbalanced.spice" "$work/imbalanced.sp"
simulate "$work/imbalanced.sp" "$work/imbalanced.log"
simulated=""
why=$(log_fault "$work/imbalanced.log")
if [[ -z $why ]]; then
    simulated=$(figure "$work/imbalanced.log" offset_signed_mv_cc_nfet_2x20_l1 1 1)
    unsigned=$(figure "$work/imbalanced.log" offset_mv 2 1)
    if [[ $simulated == !* ]]; then
        why=${simulated#! }
        simulated=""
    elif [[ $unsigned == !* ]]; then
        why=${unsigned#! }
    elif [[ -n $(relative_mismatch "$unsigned" "${simulated#-}" 0.001) ]]; then
        why="offset_mv $unsigned is not the size of the signed $simulated"
    fi
fi
# The signed figure is ga - gb at equal currents, so the wider A needs the lower gate.
if [[ -n $why ]]; then
    fail imbalanced_sign "$why"
elif [[ $simulated != -* ]]; then
    fail imbalanced_sign "A is wider, yet the offset is $simulated mV, not negative"
else
    pass imbalanced_sign
fi

# HAND CALCULATION
# Widths of the A and B fingers as drawn in the imbalanced case; dummies beside a
# drain column have their gate on b and are left out
read -r width_a width_b < <(awk '
    /^\.subckt cc_nfet_2x20_l1 / { inside = 1; next }
    inside && /^\.ends/ { inside = 0 }
    inside && (($2 == "da" && $3 == "ga") || ($2 == "db" && $3 == "gb")) {
        for (k = 6; k <= NF; k++) if ($k ~ /^w=/) {
            width = substr($k, 3)
            if (!(($2, width) in seen)) { seen[$2, width] = 1; kinds[$2]++; last[$2] = width }
        }
    }
    END { if (kinds["da"] == 1 && kinds["db"] == 1) print last["da"], last["db"] }
' "$imbalanced")
# Operating point of the balanced pair at the bench's bias
fingers=$(awk '
    /^\.subckt cc_nfet_2x20_l1 / { inside = 1; next }
    inside && /^\.ends/ { exit }
    inside && $2 == "da" && $3 == "ga" { print tolower($1) }
' "$cells")
first_finger=${fingers%%$'\n'*}
gm_sum=$(for finger in $fingers; do printf '@m.xcc_nfet_2x20_l1.%s.msky130_fd_pr__nfet_01v8[gm] + ' "$finger"; done)
{
    head -n 1 "$deck"
    echo ".lib $models tt"
    echo ".temp 27"
    echo ".include $cells"
    sed -n '2,/^\.control/p' "$deck" | sed '$d'
    cat <<EOF
.control
op
let tail = i(Vda_n) + i(Vdb_n)
let gm = ${gm_sum% + }
let weff = @m.xcc_nfet_2x20_l1.$first_finger.msky130_fd_pr__nfet_01v8[weff]
echo "tail_a = \$&tail"
echo "gm_s = \$&gm"
echo "weff_m = \$&weff"
.endc
.end
EOF
} >"$work/operating_point.sp"
simulate "$work/operating_point.sp" "$work/operating_point.log"
why=$(log_fault "$work/operating_point.log")
[[ -n $width_a && -n $width_b ]] || why="${why:+$why, }the A or B fingers of $imbalanced have no single width"
if [[ -z $why ]]; then
    for name in tail_a gm_s weff_m; do
        value=$(figure "$work/operating_point.log" "$name" 1 1)
        [[ $value == !* ]] && { why=${value#! }; break; }
        declare "$name=$value"
    done
fi
[[ -z $why ]] && pass hand_operating_point || fail hand_operating_point "$why"

# Vos = (Itail / 2) (dW / W) / gm, with W the effective width of the kit's model
# (@m[weff], 1.956 um for 2 um drawn at tt). With the drawn width the hand figure
# was 8.6 % under the simulated one in this test's runs at tt, and with Weff 6.2 %.
if [[ -n $why ]]; then
    fail hand_offset "not computed: $why"
elif [[ -z $simulated ]]; then
    fail hand_offset "no simulated offset to compare"
else
    hand=$(awk -v i="$tail_a" -v gm="$gm_s" -v weff="$weff_m" -v a="$width_a" -v b="$width_b" \
        'BEGIN { printf "%.6g", 1000 * (i / 2) * ((a - b) * 1e-6 / weff) / gm }')
    echo "imbalanced offset $simulated mV (ga - gb), hand $hand mV (size), tail $tail_a A, gm $gm_s S, weff $weff_m m"
    why=$(relative_mismatch "${simulated#-}" "$hand" 10)
    [[ -z $why ]] && pass hand_offset || fail hand_offset "simulated ${simulated#-} mV, hand $hand mV, $why"
fi

echo END
