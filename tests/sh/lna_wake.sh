# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-lna-wake-XXXXXX)
trap 'rm -rf "$work"' EXIT
settle=$root/benches/settle.py
cycle_ns=1.093
wake_ns=2.051
target_db=19.5

pass() { echo "PASS lna_wake.$1"; }
fail() { echo "FAIL lna_wake.$1: $2"; }

source "$root/tests/lib/ngspice.sh"

# TOLERANCE HELPER
# just inside and just past the tolerance on both sides, then inputs that are no number
why=""
[[ -z $(near_absolute 100.9 100 1 x) && -z $(near_absolute 99.1 100 1 x) ]] || why="a value inside the tolerance was refused"
[[ -n $(near_absolute 101.1 100 1 x) && -n $(near_absolute 98.9 100 1 x) ]] || why="${why:+$why, }a value past the tolerance was taken"
for garbled in "" abc "1.0.0" "!no figure"; do
    [[ -n $(near_absolute "$garbled" 0 1 x) ]] || why="${why:+$why, }\"$garbled\" was taken as a number"
done
[[ -z $why ]] && pass near_absolute || fail near_absolute "$why"

# PREREQUISITES
if ! command -v python3 >/dev/null || [[ ! -s $settle ]]; then
    for name in rise fall rise_ramp fall_ramp again_big_first again_small_first end_low_in end_high_in \
        end_low_out end_high_out signoff_dir garbled_value garbled_row garbled_bytes empty header_only missing \
        no_target target_no_number target_nan times_not_rising no_wake_edge bias_en_always_high no_tone \
        no_tone_dc no_tone_ramp no_trantime garbled_trantime amplitude_hand real_run_tt; do
        fail "$name" "not run: python3 or benches/settle.py is missing"
    done
    echo END
    exit 0
fi

# SYNTHETIC WAVEFORMS
# FOLDER PROFILE DRIFT: the bench's columns over 300 ns, with the gain (dB) linear between the
# PROFILE points "ns:dB,..." and a 40 ns sine of DRIFT volts on the rf_out level after wake.
# Two points at one time make a step. The time step varies between 21 and 39 ps, as ngspice's does.
cat >"$work/synthetic.py" <<'EOF'
import math
import sys

folder, target, profile, drift = sys.argv[1], float(sys.argv[2]), sys.argv[3], float(sys.argv[4])
points = [tuple(float(value) for value in pair.split(":")) for pair in profile.split(",")]
frequency = 915e6
emf = 6.325e-3
wake = 2.051


def gain_db(ns):
    if ns < points[0][0]:
        return points[0][1]
    for (t0, g0), (t1, g1) in zip(points, points[1:]):
        if t0 <= ns < t1:
            return g0 + (g1 - g0) * (ns - t0) / (t1 - t0)
    return points[-1][1]


def enable(ns, edge):
    return 1.8 * min(max((ns - edge) / 0.1, 0.0), 1.0)


with open(f"{folder}/wake.txt", "w") as out:
    out.write(" time v(src) v(rf_out) v(xdut.g) v(xdut.pb) v(bias_en) v(slice_en0)\n")
    time = 0.0
    index = 0
    while time <= 300e-9:
        ns = time * 1e9
        phase = 2 * math.pi * frequency * time
        level = 0.3 + (drift * math.sin(2 * math.pi * (ns - wake) / 40) if ns > wake else 0.0)
        pb = 1.8 - (0.85 * (1 - math.exp(-(ns - wake) / 40)) if ns > wake else 0.0)
        rf_out = level + emf / 2 * 10 ** (gain_db(ns) / 20) * math.sin(phase + 2.6)
        out.write(f" {time:.10e} {emf * math.sin(phase):.10e} {rf_out:.10e} {level - 0.15:.10e} {pb:.10e}"
                  f" {enable(ns, 2.001):.10e} {enable(ns, 96.001):.10e}\n")
        time += 30e-12 * (1 + 0.3 * math.sin(0.7 * index))
        index += 1

with open(f"{folder}/target.txt", "w") as out:
    out.write(f"hg_gain_db = {target}\n")
with open(f"{folder}/trantime.txt", "w") as out:
    out.write("Transient analysis time = 1.25\n")
EOF

# NAME PROFILE: a synthetic run in $work/NAME with 0.25 V of drift (peak slope 39 mV/ns)
synthetic() {
    mkdir -p "$work/$1"
    python3 "$work/synthetic.py" "$work/$1" "$target_db" "$2" 0.25
}

# NAME KNOWN_NS FINAL_DB: settle.py on $work/NAME gives settle_ns within one cycle of KNOWN_NS
# and final_gain_db within 0.02 dB of FINAL_DB
settles() {
    local out=$work/$1.out why
    if ! python3 "$settle" "$work/$1" >"$out" 2>"$work/$1.err"; then
        fail "$1" "refused: $(tr '\n' ' ' <"$work/$1.err")"
        return
    fi
    why=$(near_absolute "$(figure "$out" settle_ns 1 1)" "$2" "$cycle_ns" settle_ns)
    [[ -z $why ]] && why=$(near_absolute "$(figure "$out" final_gain_db 1 1)" "$3" 0.02 final_gain_db)
    [[ -z $why ]] && why=$(near_absolute "$(figure "$out" wake_ns 1 1)" "$wake_ns" 0.001 wake_ns)
    [[ -z $why ]] && why=$(near_absolute "$(figure "$out" tran_s 1 1)" 1.25 0.005 tran_s)
    [[ -z $why ]] && pass "$1" || fail "$1" "$why"
}

# NAME PHRASE: settle.py on $work/NAME must exit non-zero, print no figure and say PHRASE
refuses() {
    local status=0
    python3 "$settle" "$work/$1" >"$work/$1.out" 2>"$work/$1.err" || status=$?
    if [[ $status -eq 0 ]]; then
        fail "$1" "accepted: $(tr '\n' ' ' <"$work/$1.out")"
    elif [[ -s $work/$1.out ]]; then
        fail "$1" "exit $status but printed: $(tr '\n' ' ' <"$work/$1.out")"
    elif ! grep -q "^settle: .*$2" "$work/$1.err"; then
        fail "$1" "exit $status without \"$2\": $(head -c 300 "$work/$1.err" | tr '\n' ' ')"
    else
        pass "$1"
    fi
}

# KNOWN SETTLING TIMES
# Before the slices are on the gain is 0.5 dB (the feedback path), 19 dB below the target.
off="0:0.5,96.1:0.5"
synthetic rise "$off,96.1:8,140:18.2,140:19.2,300:19.4"
settles rise "$(awk -v w=$wake_ns 'BEGIN { print 140 - w }')" 19.4
synthetic fall "$off,96.1:30,130:21,130:20.2,300:19.7"
settles fall "$(awk -v w=$wake_ns 'BEGIN { print 130 - w }')" 19.7

# a ramp in dB through the window edge, at 18.5 dB and 20.5 dB
synthetic rise_ramp "$off,96.1:10,180:19.5,300:19.5"
settles rise_ramp "$(awk -v w=$wake_ns 'BEGIN { print 96.1 + 83.9 * 8.5 / 9.5 - w }')" 19.5
synthetic fall_ramp "$off,96.1:30,180:19.5,300:19.5"
settles fall_ramp "$(awk -v w=$wake_ns 'BEGIN { print 96.1 + 83.9 * 9.5 / 10.5 - w }')" 19.5

# LAST EXIT IN BOTH ORDERS
# a 3.5 dB dip of 10 ns and a 1.2 dB rise of 5 ns after the gain has first settled at 110 ns
synthetic again_big_first "$off,96.1:15,110:15,110:19.4,150:19.4,150:16,160:16,160:19.4,200:19.4,200:20.7,205:20.7,205:19.6,300:19.6"
settles again_big_first "$(awk -v w=$wake_ns 'BEGIN { print 205 - w }')" 19.6
synthetic again_small_first "$off,96.1:15,110:15,110:19.4,150:19.4,150:20.7,155:20.7,155:19.4,200:19.4,200:16,210:16,210:19.6,300:19.6"
settles again_small_first "$(awk -v w=$wake_ns 'BEGIN { print 210 - w }')" 19.6

# END OF THE RUN AGAINST THE .AC GAIN
# 0.05 dB either side of the 1 dB window, below and above the target
known=$(awk -v w=$wake_ns 'BEGIN { print 130 - w }')
for end in low_in:18.55 high_in:20.45 low_out:18.45 high_out:20.55; do
    name=end_${end%%:*}
    synthetic "$name" "$off,96.1:10,130:10,130:${end#*:},300:${end#*:}"
done
settles end_low_in "$known" 18.55
settles end_high_in "$known" 20.45
refuses end_low_out "last cycle is 18.4"
refuses end_high_out "last cycle is 20.5"

# FOLDER FROM SIGNOFF_DIR
out=$(cd "$work" && SIGNOFF_DIR=$work/rise python3 "$settle" 2>&1)
if [[ $out == "$(cat "$work/rise.out")" ]]; then
    pass signoff_dir
else
    fail signoff_dir "with SIGNOFF_DIR: $(echo "$out" | tr '\n' ' ')"
fi

# BAD INPUTS
# each a copy of the rise case with one file damaged
damaged() {
    rm -rf "$work/$1"
    cp -r "$work/rise" "$work/$1"
}

damaged garbled_value
awk 'NR == 2000 { $3 = "0.3x" } { print }' "$work/rise/wake.txt" >"$work/garbled_value/wake.txt"
refuses garbled_value "line 2000 is garbled"

damaged garbled_row
awk 'NR == 2000 { NF = 6 } { print }' "$work/rise/wake.txt" >"$work/garbled_row/wake.txt"
refuses garbled_row "line 2000 is garbled"

damaged garbled_bytes
awk 'NR == 2000 { printf "\377\376" } { print }' "$work/rise/wake.txt" >"$work/garbled_bytes/wake.txt"
refuses garbled_bytes "line 2000 is garbled"

damaged empty
: >"$work/empty/wake.txt"
refuses empty "holds no samples"

damaged header_only
head -n 1 "$work/rise/wake.txt" >"$work/header_only/wake.txt"
refuses header_only "holds no samples"

damaged missing
rm "$work/missing/wake.txt"
refuses missing "no waveform file"

damaged no_target
rm "$work/no_target/target.txt"
refuses no_target "no target file"

damaged target_no_number
echo "hg_gain_db =" >"$work/target_no_number/target.txt"
refuses target_no_number "no single hg_gain_db"

damaged target_nan
echo "hg_gain_db = nan" >"$work/target_nan/target.txt"
refuses target_nan "no single hg_gain_db"

damaged times_not_rising
awk 'NR == 2000 { held = $0; next } NR == 2001 { print; print held; next } { print }' \
    "$work/rise/wake.txt" >"$work/times_not_rising/wake.txt"
refuses times_not_rising "times that do not rise"

damaged no_wake_edge
awk 'NR > 1 { $6 = "0.0000000000e+00" } { print }' "$work/rise/wake.txt" >"$work/no_wake_edge/wake.txt"
refuses no_wake_edge "bias_en stays at zero"

damaged bias_en_always_high
awk 'NR > 1 { $6 = "1.8000000000e+00" } { print }' "$work/rise/wake.txt" >"$work/bias_en_always_high/wake.txt"
refuses bias_en_always_high "bias_en never rises"

# no tone: a source at zero, one held at a DC level, and one that ramps
damaged no_tone
awk 'NR > 1 { $2 = "0.0000000000e+00" } { print }' "$work/rise/wake.txt" >"$work/no_tone/wake.txt"
refuses no_tone "no source tone"

damaged no_tone_dc
awk 'NR > 1 { $2 = "5.0000000000e-01" } { print }' "$work/rise/wake.txt" >"$work/no_tone_dc/wake.txt"
refuses no_tone_dc "no source tone"

damaged no_tone_ramp
awk 'NR > 1 { $2 = sprintf("%.10e", $1 * 1e6) } { print }' "$work/rise/wake.txt" >"$work/no_tone_ramp/wake.txt"
refuses no_tone_ramp "no source tone"

damaged no_trantime
rm "$work/no_trantime/trantime.txt"
refuses no_trantime "no trantime file"

damaged garbled_trantime
echo "Transient analysis time = 1..25" >"$work/garbled_trantime/trantime.txt"
refuses garbled_trantime "no ngspice time"

# AMPLITUDE FIT BY HAND
# 12.3 mV at 915 MHz on a ramp of 50 mV/ns, 55 mV over the cycle, sampled as settle.py samples
fitted=$(cd "$root/benches" && python3 -B -c '
import math
import settle
period = 1 / settle.FREQUENCY
step = period / settle.SAMPLES_PER_CYCLE
samples = [0.7 + 50e6 * k * step + 12.3e-3 * math.sin(2 * math.pi * k * step / period + 0.7)
           for k in range(settle.SAMPLES_PER_CYCLE)]
print(f"{settle.amplitude(samples, step, period):.6e}")
' 2>&1)
why=$(near_absolute "$fitted" 12.3e-3 "$(awk 'BEGIN { print 0.005 * 12.3e-3 }')" amplitude)
[[ -z $why ]] && pass amplitude_hand || fail amplitude_hand "$why"

# REAL RUN AT TT
# the wake bench on the committed schematic view through signoff, in its own run folder
missing=""
for tool in signoff ngspice; do
    command -v "$tool" >/dev/null || missing="${missing:+$missing, }$tool is not on PATH"
done
for file in "$root/benches/wake.sp" "$root/views/spice/lna.spice" "$root/signoff/lna.limits.toml"; do
    [[ -s $file ]] || missing="${missing:+$missing, }no file $file"
done
if [[ -n $missing ]]; then
    fail real_run_tt "not run: $missing"
    echo END
    exit 0
fi

cat >"$work/test_lna_wake.toml" <<EOF
include = "signoff/lna.limits.toml"
name = "test_lna_wake"
[vars]
netlist = "views/spice/lna.spice"
[library]
cells = ["lna"]
layout = ""
schematic = "\$netlist"
[[bench]]
name = "wake"
deck = "benches/wake.sp"
post = "python3 benches/settle.py"
EOF
run_folder=$root/build/signoff/test_lna_wake.sim.wake/spec/wake/tt
status=0
(cd "$root" && timeout 240 signoff sim "$work/test_lna_wake.toml" wake --corner tt -j 1) >"$work/real.log" 2>&1 || status=$?
line=$(grep -m 1 '^wake tt: ' "$work/real.log")
if [[ -z $line ]]; then
    fail real_run_tt "signoff sim (exit $status) printed no figures: $(tail -n 3 "$work/real.log" | tr '\n' ' ')"
else
    echo "$line" | sed 's/^wake tt: //; s/, /\n/g; s/=/ = /g' >"$work/real.out"
    settle_ns=$(figure "$work/real.out" settle_ns 1 1)
    final_db=$(figure "$work/real.out" final_gain_db 1 1)
    tran_s=$(figure "$work/real.out" tran_s 1 1)
    hg_db="! no file $run_folder/target.txt"
    [[ -s $run_folder/target.txt ]] && hg_db=$(figure "$run_folder/target.txt" hg_gain_db 1 1)
    why=""
    for value in "$settle_ns" "$final_db" "$tran_s" "$hg_db"; do
        [[ $value == !* ]] && why="${why:+$why, }$value"
    done
    [[ -z $why ]] && why=$(near_absolute "$settle_ns" 175 125 settle_ns)
    [[ -z $why ]] && why=$(near_absolute "$final_db" "$hg_db" 1 "final_gain_db against hg_gain_db $hg_db")
    if [[ -z $why ]]; then
        echo "real run at tt: settle_ns $settle_ns, final_gain_db $final_db, hg_gain_db $hg_db, tran_s $tran_s"
        pass real_run_tt
    else
        fail real_run_tt "$why"
    fi
fi
echo END
