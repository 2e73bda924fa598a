# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-lna-ac-XXXXXX)
trap 'rm -rf "$work"' EXIT
models=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/combined/sky130.lib.spice
cases=$root/tests/cases

pass() { echo "PASS lna_ac_noise.$1"; }
fail() { echo "FAIL lna_ac_noise.$1: $2"; }

source "$root/tests/lib/ngspice.sh"

# BENCH on stand-in CASE at TEMP, log in $work/BENCH_CASE_TEMP.log
run() {
    {
        head -n 1 "$root/benches/$1.sp"
        echo ".lib $models tt"
        echo ".temp $3"
        echo ".include $cases/lna_standin_$2.spice"
        tail -n +2 "$root/benches/$1.sp"
    } >"$work/$1_$2_$3.sp"
    simulate "$work/$1_$2_$3.sp" "$work/$1_$2_$3.log"
}

# empty when VALUE is within TOLERANCE (absolute) of HAND, else why
near() {
    awk -v value="$1" -v hand="$2" -v tolerance="$3" -v name="$4" 'BEGIN {
        if (value ~ /^!/) print name ": " value
        else if (!(value - hand <= tolerance && hand - value <= tolerance)) print name " " value ", not " hand
    }'
}

# |S11| in dB of R in series with L and with a capacitor CS (0 for none), all across C, at F
s11_hand() {
    awk -v r="$1" -v l="$2" -v c="$3" -v f="$4" -v cs="${5:-0}" 'BEGIN {
        w = 2 * 3.141592653589793 * f
        zr = r; zi = w * l - (cs > 0 ? 1 / (w * cs) : 0)
        d = (1 - w * c * zi) ^ 2 + (w * c * zr) ^ 2
        re = (zr * (1 - w * c * zi) - zi * (-w * c * zr)) / d
        im = (zi * (1 - w * c * zi) + zr * w * c * zr) / d
        nr = re - 50; ni = im; pr = re + 50; pi = im
        printf "%.6f", 10 * log(((nr * nr + ni * ni) / (pr * pr + pi * pi))) / log(10)
    }'
}

missing=""
command -v ngspice >/dev/null || missing="ngspice is not on PATH"
for file in "$models" "$root/benches/ac.sp" "$root/benches/noise.sp"; do
    [[ -s $file ]] || missing="${missing:+$missing, }no file $file"
done
if [[ -n $missing ]]; then
    for name in nf_matched_27 nf_matched_85 gain_divider s11_100_ohm s11_worst_high s11_worst_low no_figure; do
        fail "$name" "not run: $missing"
    done
    echo END
    exit 0
fi

run noise shunt50 27 &
run noise shunt50 85 &
run ac shunt100 27 &
run ac s11_high 27 &
run ac s11_low 27 &
wait

# NF BY HAND
# a matched 50 ohm shunt at the circuit temperature T gives F = 1 + T / 290
for temp in 27 85; do
    log=$work/noise_shunt50_$temp.log
    why=$(log_fault "$log")
    hand=$(awk -v t="$temp" 'BEGIN { printf "%.6f", 10 * log(1 + (t + 273.15) / 290) / log(10) }')
    [[ -z $why ]] && why=$(near "$(figure "$log" nf_db 1 1)" "$hand" 0.005 nf_db)
    [[ -z $why ]] && pass "nf_matched_$temp" || fail "nf_matched_$temp" "$why"
done

# GAIN AND S11 BY HAND
# 100 ohm at the input wired to rf_out: v(rf_out) is 2/3 of the EMF, a gain of 4/3
log=$work/ac_shunt100_27.log
why=$(log_fault "$log")
[[ -z $why ]] && why=$(near "$(figure "$log" gain_db 1 1)" 2.498775 0.005 gain_db)
[[ -z $why ]] && pass gain_divider || fail gain_divider "$why"

# the worst of the band is at 0.8 GHz here, where the 100 fF load matters least
hand=$(s11_hand 100 0 100e-15 0.8e9)
why=$(log_fault "$log")
[[ -z $why ]] && why=$(near "$(figure "$log" s11_db 1 1)" "$hand" 0.01 s11_db)
[[ -z $why ]] && pass s11_100_ohm || fail s11_100_ohm "$why ($hand dB by hand, -9.54 dB without the load)"

# WORST OVER THE BAND AT EITHER END
log=$work/ac_s11_high_27.log
hand=$(s11_hand 100 5e-9 0 1.0e9)
why=$(log_fault "$log")
[[ -z $why ]] && why=$(near "$(figure "$log" s11_db 1 1)" "$hand" 0.01 s11_db)
[[ -z $why ]] && pass s11_worst_high || fail s11_worst_high "$why (1.0 GHz end by hand)"

log=$work/ac_s11_low_27.log
hand=$(s11_hand 50 0 0 0.8e9 10e-12)
why=$(log_fault "$log")
[[ -z $why ]] && why=$(near "$(figure "$log" s11_db 1 1)" "$hand" 0.01 s11_db)
[[ -z $why ]] && pass s11_worst_low || fail s11_worst_low "$why (0.8 GHz end by hand)"

grep -v '^nf_db' "$work/noise_shunt50_27.log" >"$work/short.log"
[[ $(figure "$work/short.log" nf_db 1 1) == !* ]] && pass no_figure || fail no_figure "a log without nf_db gave a figure"

echo END
