# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-lna-benches-XXXXXX)
trap 'rm -rf "$work"' EXIT
models=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/combined/sky130.lib.spice
cases=$root/tests/cases

pass() { echo "PASS lna_benches.$1"; }
fail() { echo "FAIL lna_benches.$1: $2"; }

source "$root/tests/lib/ngspice.sh"

# BENCH ON A STAND-IN
# run BENCH (op or pd) on stand-in CASE, log in $work/BENCH_CASE.log
run() {
    at_tt "$root/benches/$1.sp" "$cases/lna_standin_$2.spice" "$work/$1_$2.sp"
    simulate "$work/$1_$2.sp" "$work/$1_$2.log"
}

# empty when VALUE is within RELATIVE of HAND, else why
near() {
    awk -v value="$1" -v hand="$2" -v relative="$3" -v name="$4" 'BEGIN {
        if (value ~ /^!/) print name ": " value
        else if (!(value - hand <= relative * hand && hand - value <= relative * hand)) print name " " value ", not " hand
    }'
}

# PREREQUISITES
missing=""
command -v ngspice >/dev/null || missing="ngspice is not on PATH"
for file in "$models" "$root/benches/op.sp" "$root/benches/pd.sp"; do
    [[ -s $file ]] || missing="${missing:+$missing, }no file $file"
done
if [[ -n $missing ]]; then
    for name in idd_resistor ratios_steps ratios_reversed ipd_resistor ipd_ibias no_operating_point no_figure; do
        fail "$name" "not run: $missing"
    done
    for name in r1_tt r1_ss_cold r1_ss_hot r1_ff_cold r1_ff_hot pd_state_rebuilds pd_state_no_netlist pd_state_garbled; do
        fail "$name" "not run: $missing"
    done
    echo END
    exit 0
fi

# two runs at a time, because each spends seconds reading the models
run op resistor & run op steps &
wait
run op reversed & run op singular &
wait
run pd resistor & run pd steps &
wait

# SUPPLY CURRENT BY HAND
# 1.8 V over 1.2 kohm is 1.5 mA in every mode, and ibias is open
why=$(log_fault "$work/op_resistor.log")
[[ -z $why ]] && why=$(near "$(figure "$work/op_resistor.log" idd_ma 1 1)" 1.5 1e-4 idd_ma)
[[ -z $why ]] && why=$(near "$(figure "$work/op_resistor.log" lg1_current_ratio 1 1)" 1 1e-4 lg1_current_ratio)
[[ -z $why ]] && pass idd_resistor || fail idd_resistor "$why"

# RATIOS IN BOTH ORDERS
# steps: 1, 0.5 and 0.25 mA plus about 20 uA that the bench mirror pushes into 20 kohm
# on ibias, so the ratios are 0.52 / 1.02 and 0.27 / 1.02
why=$(log_fault "$work/op_steps.log")
[[ -z $why ]] && why=$(near "$(figure "$work/op_steps.log" idd_ma 1 1)" 1.02 2e-3 idd_ma)
[[ -z $why ]] && why=$(near "$(figure "$work/op_steps.log" lg1_current_ratio 1 1)" 0.509804 2e-3 lg1_current_ratio)
[[ -z $why ]] && why=$(near "$(figure "$work/op_steps.log" lg2_current_ratio 1 1)" 0.264706 2e-3 lg2_current_ratio)
[[ -z $why ]] && pass ratios_steps || fail ratios_steps "$why"

# reversed: LG1 draws twice HG, LG2 half of it
why=$(log_fault "$work/op_reversed.log")
[[ -z $why ]] && why=$(near "$(figure "$work/op_reversed.log" lg1_current_ratio 1 1)" 2 1e-4 lg1_current_ratio)
[[ -z $why ]] && why=$(near "$(figure "$work/op_reversed.log" lg2_current_ratio 1 1)" 0.5 1e-4 lg2_current_ratio)
[[ -z $why ]] && pass ratios_reversed || fail ratios_reversed "$why"

# POWER-DOWN CURRENT
why=$(log_fault "$work/pd_resistor.log")
[[ -z $why ]] && why=$(near "$(figure "$work/pd_resistor.log" ipd_ua 1 1)" 1500 1e-4 ipd_ua)
[[ -z $why ]] && pass ipd_resistor || fail ipd_resistor "$why"

# with every enable low the stand-in's load is off, and only the mirror's 20 uA into ibias flows
why=$(log_fault "$work/pd_steps.log")
[[ -z $why ]] && why=$(near "$(figure "$work/pd_steps.log" ipd_ua 1 1)" 20 1e-2 ipd_ua)
[[ -z $why ]] && pass ipd_ibias || fail ipd_ibias "$why"

# FAILED RUNS
# a stand-in with no operating point must leave a fault in the log and no figure
why=""
[[ -n $(log_fault "$work/op_singular.log") ]] || why="the log of a failed operating point shows no fault"
[[ $(figure "$work/op_singular.log" idd_ma 1 1) == !* ]] || why="${why:+$why, }a failed run gave idd_ma"
[[ -z $why ]] && pass no_operating_point || fail no_operating_point "$why"

grep -v '^idd_ma' "$work/op_steps.log" >"$work/short.log"
[[ $(figure "$work/short.log" idd_ma 1 1) == !* ]] && pass no_figure || fail no_figure "a log without idd_ma gave a figure"

# R1 ON THE SCHEMATIC
# With only slice 0 on (LG2), pb and every Mp gate stay within 10 mV of their HG values,
# at tt and at the ss and ff corners.
netlist=$root/views/spice/lna.spice
declare -A temps=([tt]=27 [ss_cold]=-40 [ss_hot]=85 [ff_cold]=-40 [ff_hot]=85)
for corner in tt ss_cold ss_hot ff_cold ff_hot; do
    {
        head -n 1 "$root/benches/op.sp"
        echo ".lib $models ${corner%_*}"
        echo ".temp ${temps[$corner]}"
        echo ".include $netlist"
        tail -n +2 "$root/benches/op.sp"
    } >"$work/r1_$corner.sp"
    simulate "$work/r1_$corner.sp" "$work/r1_$corner.log" &
done
wait
for corner in tt ss_cold ss_hot ff_cold ff_hot; do
    why=$(log_fault "$work/r1_$corner.log")
    for name in r1_pb_shift_mv r1_pg_shift_mv; do
        [[ -n $why ]] && break
        value=$(figure "$work/r1_$corner.log" $name 1 1)
        why=$(awk -v value="$value" -v name="$name" 'BEGIN {
            if (value ~ /^!/) print name ": " value
            else if (!(value >= 0 && value < 10)) print name " " value " mV, not below 10 mV"
        }')
    done
    [[ -z $why ]] && pass "r1_$corner" || fail "r1_$corner" "$why"
done

# POWER-DOWN STATE
# the committed fixture is what its generator writes now, and bad inputs stop it
driver=$root/blocks/lna/pd_state.tcl
if TMPDIR=$work tclsh "$driver" --out "$work/state.ic" >/dev/null 2>"$work/state.err" \
        && cmp -s "$work/state.ic" "$root/benches/lna_pd_state.ic"; then
    pass pd_state_rebuilds
else
    fail pd_state_rebuilds "the rebuilt state differs or failed: $(head -c 200 "$work/state.err")"
fi
out=$(tclsh "$driver" --netlist "$work/none.spice" --out "$work/none.ic" 2>&1)
[[ $? -ne 0 && $out == *"no file"*none.spice* && ! -e $work/none.ic ]] \
    && pass pd_state_no_netlist || fail pd_state_no_netlist "$out"
printf 'xdut.pb = 1.75\nxdut.vcas = abc\n' >"$work/garbled.log"
printf 'xdut.vcas = 0.17\n' >"$work/short.log"
printf 'xdut.pb = 1.75\nxdut.vcas = 0.17\nError: singular matrix\n' >"$work/failed.log"
out=$(tclsh <<TCL 2>&1
source $driver
foreach log {garbled short failed} {
    if {![catch {rfc::pd_state::nodes $work/\$log.log} message]} {
        puts "accepted \$log"
    } else {
        puts \$message
    }
}
TCL
)
[[ $out == *"garbled line"* && $out == *"no node xdut.pb"* && $out == *"ngspice reports line 3"* && $out != *accepted* ]] \
    && pass pd_state_garbled || fail pd_state_garbled "$out"

echo END
