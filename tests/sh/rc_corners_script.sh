# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-rc-test-XXXXXX)
trap 'rm -rf "$work"' EXIT
script=$root/charact/rc_corners.sh

pass() { echo "PASS rc_corners_script.$1"; }
fail() { echo "FAIL rc_corners_script.$1: $2"; }

# value of NAME in OUTPUT, or empty
value_of() {
    awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' <<<"$1"
}

# NO KIT
out=$(PDK_ROOT=$work/nokit bash "$script" 2>&1)
status=$?
if [[ $status -ne 0 && $out == *"no file"* && -z $(grep ' = ' <<<"$out") ]]; then
    pass no_kit
else
    fail no_kit "exit $status: $out"
fi

# GARBLED DECKS
# copies of the script beside a deck that prints one figure less, or an ngspice error
mkdir -p "$work/short" "$work/error"
cp "$script" "$work/short/" && grep -v 'echo "r_seg_5um_ohm' "$root/charact/rc_corners.sp" >"$work/short/rc_corners.sp"
cp "$script" "$work/error/" && sed 's/^op$/op\nlet broken = v(nowhere)/' "$root/charact/rc_corners.sp" >"$work/error/rc_corners.sp"
for case in short error; do
    out=$(bash "$work/$case/rc_corners.sh" 2>&1)
    status=$?
    if [[ $status -ne 0 ]]; then
        pass "garbled_$case"
    else
        fail "garbled_$case" "exit 0 from a garbled deck: $(tr '\n' ' ' <<<"$out")"
    fi
done

# FULL RUN
# Every figure at every corner, low below nominal below high.
out=$(bash "$script" 2>&1)
status=$?
why=""
[[ $status -eq 0 ]] || why="exit $status: $(tail -n 3 <<<"$out" | tr '\n' ' ')"
count=$(grep -c ' = ' <<<"$out")
[[ -n $why || $count -eq 15 ]] || why="$count figure lines, not 15"
for name in r_seg_0p5um_ohm r_seg_2um_ohm r_seg_5um_ohm c_mim_ff c_mim_ff_per_um2; do
    [[ -z $why ]] || break
    low=$(value_of "$out" "${name}_ll")
    typical=$(value_of "$out" "${name}_tt")
    high=$(value_of "$out" "${name}_hh")
    awk -v a="$low" -v b="$typical" -v c="$high" 'BEGIN { exit !(a > 0 && a < b && b < c) }' \
        || why="$name reads $low, $typical, $high at ll, tt, hh"
done
if [[ -z $why ]]; then
    area=$(awk -v c="$(value_of "$out" c_mim_ff_tt)" -v d="$(value_of "$out" c_mim_ff_per_um2_tt)" \
        'BEGIN { x = c / 100 - d; if (x < 0) x = -x; if (x > 1e-6 * d) print "per um2 is not the unit over 100 um2" }')
    why=$area
fi
[[ -z $why ]] && pass corners_ordered || fail corners_ordered "$why"

echo END
