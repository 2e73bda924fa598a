# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-lna-allowance-XXXXXX)
trap 'rm -rf "$work"' EXIT
cases=$root/tests/cases
script=$root/blocks/lna/allowance.tcl

pass() { echo "PASS lna_allowance.$1"; }
fail() { echo "FAIL lna_allowance.$1: $2"; }

# STAND-IN OUTPUTS
# a copy of the stand-in signoff output in $work/NAME, laid out as the script leaves a run
copy_case() {
    mkdir -p "$work/$1/signoff/spec"
    cp "$cases/allowance_sim.out" "$work/$1/sim.out"
    cp "$cases/allowance_values.csv" "$work/$1/signoff/spec/values.csv"
}

# set FIGURE of the BENCH line at LABEL in case NAME to VALUE; prints why when nothing changed
set_figure() {
    local name=$1 bench=$2 label=$3 figure=$4 value=$5
    sed -E -i "/^$bench $label: /s/([:,] )$figure=[^,]*/\1$figure=$value/" "$work/$name/sim.out"
    grep -qE "^$bench $label: (.*, )?$figure=$value(,|$)" "$work/$name/sim.out" \
        || echo "the edit $bench $label $figure=$value did not apply"
}

set_sample() {
    local name=$1 index=$2 value=$3
    sed -i "s/^idd_mc,tt sample $index,[^,]*,/idd_mc,tt sample $index,$value,/" "$work/$name/signoff/spec/values.csv"
    grep -q "^idd_mc,tt sample $index,$value," "$work/$name/signoff/spec/values.csv" \
        || echo "the edit of sample $index did not apply"
}

# check case NAME: $status and $out, with the spaces of the report squeezed
check() {
    tclsh "$script" --from "$work/$1" --report "$work/$1/report.txt" --strict >"$work/$1/out" 2>&1
    status=$?
    out=$(tr -s ' ' <"$work/$1/out")
}

# empty when case NAME ran with STATUS and its output holds every further line exactly
expect() {
    local name=$1 wanted=$2 line
    shift 2
    check "$name"
    [[ $status -eq $wanted ]] || { echo "exit $status, not $wanted: $(tail -n 2 <<<"$out" | tr '\n' ' ')"; return; }
    for line in "$@"; do
        grep -qxF "$line" <<<"$out" || { echo "no line '$line'"; return; }
    done
}

# empty when case NAME stopped with exit 2 and a message holding TEXT, and removed the
# report of an earlier run
refused() {
    echo "allowance: 0 margins missed" >"$work/$1/report.txt"
    check "$1"
    if [[ $status -ne 2 ]]; then
        echo "exit $status, not 2: $(tail -n 1 <<<"$out")"
    elif [[ $out != *"$2"* ]]; then
        echo "message '$out' does not say '$2'"
    elif [[ -e $work/$1/report.txt ]]; then
        echo "a report was left"
    fi
}

result() {
    [[ -z $2 ]] && pass "$1" || fail "$1" "$2"
}

missing=""
for tool in tclsh signoff ngspice; do
    command -v "$tool" >/dev/null || missing="${missing:+$missing, }$tool"
done
if [[ -n $missing ]]; then
    for name in base corner_s11_met corner_s11_missed corner_nf_met corner_nf_missed corner_gain_met \
            corner_gain_missed corner_idd_met corner_idd_missed corner_settle_met corner_settle_missed \
            crossing_s11_met crossing_s11_missed crossing_nf_met crossing_nf_missed crossing_gain_met \
            crossing_gain_missed crossing_settle_met crossing_settle_missed mismatch_met mismatch_missed \
            mismatch_missed_low shared_ss_cold worst_gain worst_gain_reversed worst_nf worst_nf_reversed \
            worst_crossing_s11 worst_crossing_s11_reversed worst_ratio worst_ratio_reversed worst_settle \
            worst_settle_reversed worst_crossing_settle worst_crossing_settle_reversed worst_tran \
            worst_tran_reversed worst_deviation worst_deviation_reversed missing_figure garbled_number \
            garbled_nan missing_settle missing_tran garbled_settle garbled_settle_none missing_corner \
            missing_bench_line missing_wake_line failed_bench failed_wake missing_sample garbled_sample \
            no_output standin_s11 standin_gain standin_nf standin_supply standin_settle standin_misses \
            real_strict; do
        fail "$name" "not run: $missing not on PATH"
    done
    echo END
    exit 0
fi

# BASE
# every margin met, worst corners as the stand-in values were laid out
copy_case base
result base "$(expect base 0 \
    'corners s11_db at most -11 worst -12 at tt, met' \
    'crossings gain_db at least 15 worst 16 at ff_hot_low_vdd, met' \
    'corners settle_ns at most 180 worst 150 at fs_hot, met' \
    'crossings settle_ns at most 180 worst 164 at ss_hot_rc_low, met' \
    'mismatch idd_ma within 5 % of the mean over 30 samples at tt: mean 3.3, least 3.27, greatest 3.33, largest deviation 0.909 %, met' \
    'allowance: 0 margins missed')"

# MARGINS ON BOTH SIDES
# case figure bench label value, then the margin line's start and its worst
margin() {
    local name=$1 bench=$2 label=$3 figure=$4 value=$5 head=$6 verdict=$7 why
    copy_case "$name"
    why=$(set_figure "$name" "$bench" "$label" "$figure" "$value")
    if [[ $verdict == met ]]; then
        [[ -z $why ]] && why=$(expect "$name" 0 "$head worst $value at $label, met" 'allowance: 0 margins missed')
    else
        [[ -z $why ]] && why=$(expect "$name" 1 "$head worst $value at $label, missed" 'allowance: 1 margins missed')
    fi
    result "$name" "$why"
}
margin corner_s11_met ac ff_hot s11_db -11.001 'corners s11_db at most -11' met
margin corner_s11_missed ac ff_hot s11_db -10.999 'corners s11_db at most -11' missed
margin corner_nf_met noise ss_hot nf_db 4.199 'corners nf_db at most 4.2' met
margin corner_nf_missed noise ss_hot nf_db 4.201 'corners nf_db at most 4.2' missed
margin corner_gain_met ac ff_cold gain_db 16.001 'corners gain_db at least 16' met
margin corner_gain_missed ac ff_cold gain_db 15.999 'corners gain_db at least 16' missed
margin corner_idd_met op ff_hot idd_ma 3.699 'corners idd_ma at most 3.7' met
margin corner_idd_missed op ff_hot idd_ma 3.701 'corners idd_ma at most 3.7' missed
margin corner_settle_met wake sf_hot settle_ns 179.999 'corners settle_ns at most 180' met
margin corner_settle_missed wake sf_hot settle_ns 180.001 'corners settle_ns at most 180' missed
margin crossing_s11_met ac ff_hot_rc_high s11_db -10.301 'crossings s11_db at most -10.3' met
margin crossing_s11_missed ac ff_hot_rc_high s11_db -10.299 'crossings s11_db at most -10.3' missed
margin crossing_nf_met noise ss_hot_rc_low nf_db 4.399 'crossings nf_db at most 4.4' met
margin crossing_nf_missed noise ss_hot_rc_low nf_db 4.401 'crossings nf_db at most 4.4' missed
margin crossing_gain_met ac ff_hot_low_vdd gain_db 15.001 'crossings gain_db at least 15' met
margin crossing_gain_missed ac ff_hot_low_vdd gain_db 14.999 'crossings gain_db at least 15' missed
margin crossing_settle_met wake ff_cold_rc_high settle_ns 179.999 'crossings settle_ns at most 180' met
margin crossing_settle_missed wake ff_cold_rc_high settle_ns 180.001 'crossings settle_ns at most 180' missed

# ss -40 C is both a corner and a crossing, so -10.5 dB misses the one and meets the other
copy_case shared_ss_cold
why=$(set_figure shared_ss_cold ac ss_cold s11_db -10.5)
[[ -z $why ]] && why=$(expect shared_ss_cold 1 \
    'corners s11_db at most -11 worst -10.5 at ss_cold, missed' \
    'crossings s11_db at most -10.3 worst -10.5 at ss_cold, met' 'allowance: 1 margins missed')
result shared_ss_cold "$why"

# MISMATCH
# Sample 1 is set so that its deviation from the new mean is FRACTION (negative below it):
# with S the sum of the other 29, x = (1 + f) S / (29 - f).
sample_at() {
    awk -F, -v fraction="$2" '
        $1 == "idd_mc" && $2 != "tt sample 1" { sum += $3 }
        END { printf "%.6f", (1 + fraction) * sum / (29 - fraction) }' "$1"
}
mismatch_case() {
    local name=$1 fraction=$2 deviation=$3 verdict=$4 value why
    copy_case "$name"
    value=$(sample_at "$cases/allowance_values.csv" "$fraction")
    why=$(set_sample "$name" 1 "$value")
    [[ -z $why ]] && check "$name"
    local line
    line=$(grep '^mismatch idd_ma' <<<"$out")
    if [[ -z $why && $line != *"largest deviation $deviation %, $verdict" ]]; then
        why="sample 1 at $value: $line"
    fi
    if [[ -z $why ]]; then
        [[ $verdict == met && $status -eq 0 ]] || [[ $verdict == missed && $status -eq 1 ]] \
            || why="exit $status with the margin $verdict"
    fi
    result "$name" "$why"
}
mismatch_case mismatch_met 0.0499 4.990 met
mismatch_case mismatch_missed 0.0501 5.010 missed
mismatch_case mismatch_missed_low -0.0501 5.010 missed

# WORST CORNER IN BOTH ORDERS
# case, then pairs of "bench label figure value", then the line wanted
worst() {
    local name=$1 wanted=$2 why=""
    shift 2
    copy_case "$name"
    while [[ $# -gt 0 && -z $why ]]; do
        why=$(set_figure "$name" $1)
        shift
    done
    [[ -z $why ]] && why=$(expect "$name" 0 "$wanted")
    result "$name" "$why"
}
worst worst_gain 'gain_db least 16.5 at tt_cold' 'ac tt_cold gain_db 16.5' 'ac sf_hot gain_db 16.6'
worst worst_gain_reversed 'gain_db least 16.5 at sf_hot' 'ac tt_cold gain_db 16.6' 'ac sf_hot gain_db 16.5'
worst worst_nf 'nf_db greatest 4.15 at tt_hot' 'noise tt_hot nf_db 4.15' 'noise fs_cold nf_db 4.1'
worst worst_nf_reversed 'nf_db greatest 4.15 at fs_cold' 'noise tt_hot nf_db 4.1' 'noise fs_cold nf_db 4.15'
worst worst_crossing_s11 's11_db greatest -10.5 at ff_cold_rc_high' \
    'ac ff_cold_rc_high s11_db -10.5' 'ac ss_cold_rc_low s11_db -10.6'
worst worst_crossing_s11_reversed 's11_db greatest -10.5 at ss_cold_rc_low' \
    'ac ff_cold_rc_high s11_db -10.6' 'ac ss_cold_rc_low s11_db -10.5'
worst worst_ratio 'lg1_current_ratio least 0.51 at sf_cold, greatest 0.54 at tt_hot' \
    'op sf_cold lg1_current_ratio 0.51' 'op tt_hot lg1_current_ratio 0.54'
worst worst_ratio_reversed 'lg1_current_ratio least 0.51 at tt_hot, greatest 0.54 at sf_cold' \
    'op sf_cold lg1_current_ratio 0.54' 'op tt_hot lg1_current_ratio 0.51'
worst worst_settle 'settle_ns greatest 170 at tt_cold' 'wake tt_cold settle_ns 170' 'wake ff_hot settle_ns 169.5'
worst worst_settle_reversed 'settle_ns greatest 170 at ff_hot' 'wake tt_cold settle_ns 169.5' 'wake ff_hot settle_ns 170'
worst worst_crossing_settle 'settle_ns greatest 175 at ff_hot_low_vdd' \
    'wake ff_hot_low_vdd settle_ns 175' 'wake ss_cold_rc_low settle_ns 174'
worst worst_crossing_settle_reversed 'settle_ns greatest 175 at ss_cold_rc_low' \
    'wake ff_hot_low_vdd settle_ns 174' 'wake ss_cold_rc_low settle_ns 175'
worst worst_tran 'tran_s greatest 4.5 at ss_hot' 'wake ss_hot tran_s 4.5' 'wake sf_cold tran_s 4.4'
worst worst_tran_reversed 'tran_s greatest 4.5 at sf_cold' 'wake ss_hot tran_s 4.4' 'wake sf_cold tran_s 4.5'

# the largest deviation is the sample farther from the mean, above or below it
deviation_case() {
    local name=$1 high=$2 low=$3 why
    copy_case "$name"
    why=$(set_sample "$name" 1 "$high")
    [[ -z $why ]] && why=$(set_sample "$name" 2 "$low")
    if [[ -z $why ]]; then
        local hand
        hand=$(awk -F, '$1 == "idd_mc" { value[++n] = $3; sum += $3 }
            END {
                mean = sum / n
                for (i = 1; i <= n; i++) { d = value[i] - mean; if (d < 0) d = -d; if (d > top) top = d }
                printf "%.3f", 100 * top / mean
            }' "$work/$name/signoff/spec/values.csv")
        check "$name"
        [[ $(grep '^mismatch idd_ma' <<<"$out") == *"least $low, greatest $high, largest deviation $hand %, met" ]] \
            || why="not $hand % by hand: $(grep '^mismatch' <<<"$out")"
    fi
    result "$name" "$why"
}
deviation_case worst_deviation 3.45 3.17
deviation_case worst_deviation_reversed 3.43 3.15

# GAPS AND GARBLE
copy_case missing_figure
sed -i -E '/^ac ff_hot: /s/, s11_db=[^,]*//' "$work/missing_figure/sim.out"
result missing_figure "$(refused missing_figure 'no s11_db in the ac run at ff_hot')"

copy_case garbled_number
why=$(set_figure garbled_number noise tt nf_db 3.1.5)
result garbled_number "${why:-$(refused garbled_number "garbled figure nf_db='3.1.5' of noise at tt")}"

copy_case garbled_nan
why=$(set_figure garbled_nan ac ss_hot_rc_low gain_db nan)
result garbled_nan "${why:-$(refused garbled_nan "garbled figure gain_db='nan' of ac at ss_hot_rc_low")}"

copy_case missing_settle
sed -i -E '/^wake ff_hot: /s/settle_ns=[^,]*, //' "$work/missing_settle/sim.out"
result missing_settle "$(refused missing_settle 'no settle_ns in the wake run at ff_hot')"

copy_case missing_tran
sed -i -E '/^wake ss_cold_rc_low: /s/, tran_s=[^,]*$//' "$work/missing_tran/sim.out"
result missing_tran "$(refused missing_tran 'no tran_s in the wake run at ss_cold_rc_low')"

copy_case garbled_settle
why=$(set_figure garbled_settle wake tt_hot settle_ns 1.4e)
result garbled_settle "${why:-$(refused garbled_settle "garbled figure settle_ns='1.4e' of wake at tt_hot")}"

# signoff sim prints "none" for a figure that a run did not give
copy_case garbled_settle_none
why=$(set_figure garbled_settle_none wake ff_hot_rc_high settle_ns none)
result garbled_settle_none "${why:-$(refused garbled_settle_none "garbled figure settle_ns='none' of wake at ff_hot_rc_high")}"

copy_case missing_corner
sed -i '/^[a-z]* ff_cold: /d' "$work/missing_corner/sim.out"
result missing_corner "$(refused missing_corner 'no run at ff_cold')"

copy_case missing_bench_line
sed -i '/^op ss_hot_rc_low: /d' "$work/missing_bench_line/sim.out"
result missing_bench_line "$(refused missing_bench_line 'no op run at ss_hot_rc_low')"

copy_case missing_wake_line
sed -i '/^wake sf_cold: /d' "$work/missing_wake_line/sim.out"
result missing_wake_line "$(refused missing_wake_line 'no wake run at sf_cold')"

# the line signoff prints for a run that ngspice stopped
copy_case failed_bench
sed -i 's|^noise fs_cold: .*|noise fs_cold: ngspice: Error: unknown subckt: xdut.xmn0 xdut.x0 xdut.g 0 0, Simulation interrupted due to error! and 1 more; see build/spec/noise/fs_cold/run.log|' \
    "$work/failed_bench/sim.out"
result failed_bench "$(refused failed_bench 'the noise run at fs_cold failed: ngspice: Error')"

# the line for a run whose settle.py exited 1
copy_case failed_wake
sed -i 's|^wake tt_cold: .*|wake tt_cold: the post of bench wake exited with 1: settle: the gain of the last cycle is -9.15 dB, more than 1 dB from the .ac gain of 17.10 dB; see build/lna/allowance/signoff/spec/wake/tt_cold/post.log|' \
    "$work/failed_wake/sim.out"
result failed_wake "$(refused failed_wake 'the wake run at tt_cold failed: the post of bench wake exited with 1')"

copy_case missing_sample
sed -i '/^idd_mc,tt sample 17,/d' "$work/missing_sample/signoff/spec/values.csv"
result missing_sample "$(refused missing_sample 'no idd_mc sample 17 of 30')"

copy_case garbled_sample
why=$(set_sample garbled_sample 9 3.3x)
result garbled_sample "${why:-$(refused garbled_sample "garbled idd_mc sample 9: '3.3x'")}"

mkdir -p "$work/no_output"
result no_output "$(refused no_output 'no file')"

# STAND-IN THROUGH SIGNOFF
# tests/cases/lna_standin_allowance.spice: 50 ohm and 2 pF from rf_in to vss, rf_out a copy of
# rf_in gated by slice_en[0] through 45 kohm and 1 pF, a unity copy in .ac. Z = 50 / (1 + jx) with
# x = w R C gives S11 = -jx / (2 + jx) and a gain of 2 / |2 + jx|, the same at every corner. The
# worst S11 of the band is at 1.0 GHz.
standin=$work/standin
HOME=$work tclsh "$script" --given --netlist "$cases/lna_standin_allowance.spice" --work "$standin" \
    --report "$standin.txt" >"$standin.log" 2>&1
status=$?
s11_hand=$(awk 'BEGIN { x = 2 * 3.141592653589793 * 1e9 * 50 * 2e-12; printf "%.6f", 10 * log(x * x / (4 + x * x)) / log(10) }')
gain_hand=$(awk 'BEGIN { x = 2 * 3.141592653589793 * 915e6 * 50 * 2e-12; printf "%.6f", 20 * log(2 / sqrt(4 + x * x)) / log(10) }')

# every row of the report's tables, "label figure value"
rows=$(awk '
    /^(CORNERS|CROSSINGS)$/ { table = 1; next }
    /^$/ { table = 0; next }
    table && $1 == "corner" { for (i = 2; i <= NF; i++) name[i] = $i; next }
    table { for (i = 2; i <= NF; i++) print $1, name[i], $i }
' "$standin.txt" 2>/dev/null)

# empty when FIGURE is within TOLERANCE of HAND in all 17 rows of the two tables, ss_cold
# being in both (HAND may be an awk expression of the row's temperature t)
every_label() {
    local figure=$1 hand=$2 tolerance=$3
    if [[ $status -ne 0 ]]; then
        echo "the run exited $status: $(tail -n 2 "$standin.log" | tr '\n' ' ')"
        return
    fi
    awk -v figure="$figure" -v tolerance="$tolerance" '
        function temperature(label) { return label ~ /_cold/ ? -40 : label ~ /_hot/ ? 85 : 27 }
        $2 == figure {
            n++
            t = temperature($1)
            hand = '"$hand"'
            d = $3 - hand
            if (d < 0) d = -d
            if (d > tolerance && bad == "") bad = $1 " " $3 ", not " hand
        }
        END {
            if (bad != "") print figure " at " bad
            else if (n != 17) print n " rows of " figure ", not 17"
        }' <<<"$rows"
}
result standin_s11 "$(every_label s11_db "$s11_hand" 0.002)"
result standin_gain "$(every_label gain_db "$gain_hand" 0.002)"

# the 50 ohm source is noiseless and the matched shunt is at the corner's temperature, so
# F = 1 + T / 290 whatever the capacitor
result standin_nf "$(every_label nf_db '10 * log(1 + (t + 273.15) / 290) / log(10)' 0.002)"

# slice_en0 ramps over Tr = 100 ps from 96.001 ns into tau = 45 ns, so after the ramp the gate is
# 1 - (tau / Tr) (1 - exp(-Tr / tau)) exp(-(t - 96.101 ns) / tau). The gain is within 1 dB once the
# gate passes 10^(-1/20). settle.py counts from the bias_en half level at 2.051 ns and ends on a
# cycle boundary, so the hand value is held to 1.5 cycles of 915 MHz.
settle_hand=$(awk 'BEGIN {
    tau = 45; ramp = 0.1; window = 1 - exp(-log(10) / 20)
    printf "%.4f", 96.001 + ramp + tau * log(tau / ramp * (1 - exp(-ramp / tau)) / window) - 2.051 }')
result standin_settle "$(every_label settle_ns "$settle_hand" "$(awk 'BEGIN { printf "%.4f", 1.5e9 / 915e6 }')")"

# At 1.62 V the 1.8 kohm load alone draws 0.1 mA less than at 1.8 V, and the nfet draws less too.
why=$(awk '$2 == "idd_ma" && $1 == "ff_hot" { high = $3 } $2 == "idd_ma" && $1 == "ff_hot_low_vdd" { low = $3 }
    END { if (high == "" || low == "" || high - low < 0.1) print "idd_ma " high " at 1.8 V and " low " at 1.62 V" }' <<<"$rows")
[[ $status -eq 0 ]] || why="the run exited $status"
result standin_supply "$why"

# S11 misses -11 dB at the corners but meets -10.3 dB at the crossings, and gain and the settling
# time near 194 ns miss both (lines in the order of the margins, corners first)
why=""
for line in 'corners s11_db at most -11' 'crossings s11_db at most -10.3' 'corners gain_db at least 16' \
        'crossings gain_db at least 15' 'corners settle_ns at most 180' 'crossings settle_ns at most 180' \
        'allowance: 5 margins missed'; do
    grep -q "^$line" <(tr -s ' ' <"$standin.txt" 2>/dev/null) || why="${why:+$why, }no line '$line'"
done
if [[ -z $why ]]; then
    verdicts=$(tr -s ' ' <"$standin.txt" | grep -E '^(corners|crossings) (s11_db|gain_db|settle_ns) ' \
        | awk '{ print $NF }' | tr '\n' ' ')
    [[ $verdicts == "missed missed missed met missed missed " ]] || why="s11, gain and settling verdicts: $verdicts"
fi
result standin_misses "$why"

# REAL NETLIST
# the allowance run itself, every margin required
real=$work/real
HOME=$work tclsh "$script" --strict --netlist "$real/lna_allowance.spice" --work "$real" --report "$real.txt" \
    >"$real.log" 2>&1
status=$?
grep -E '^(corners|crossings|mismatch) ' "$real.log"
if [[ $status -eq 0 ]]; then
    pass real_strict
else
    fail real_strict "exit $status: $(grep -E 'missed|allowance:' "$real.log" | tr -s ' ' | tr '\n' ';')"
fi

echo END
