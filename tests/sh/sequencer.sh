# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-sequencer-XXXXXX)
trap 'rm -rf "$work"' EXIT
rtl=$root/blocks/lna/rtl/sequencer.v
bench=$root/tests/rtl/sequencer_tb.v
faults=(no_hold break_before_make)

pass() { echo "PASS sequencer.$1"; }
fail() { echo "FAIL sequencer.$1: $2"; }

# the testbench built and run in DIR against RTL (output in DIR/run.out); empty when it ran to END, else why
simulate() {
    local dir=$1 status=0
    if ! iverilog -g2005 -Wall -Wno-timescale -o "$dir/bench.vvp" "$bench" "$2" >"$dir/compile.out" 2>&1; then
        echo "iverilog: $(head -n 1 "$dir/compile.out")"
        return
    fi
    timeout 20 vvp -n "$dir/bench.vvp" >"$dir/run.out" 2>&1 || status=$?
    if [[ $status -ne 0 ]]; then
        echo "vvp exit $status: $(tail -n 1 "$dir/run.out")"
    elif ! grep -qx END "$dir/run.out"; then
        echo "the testbench stopped before END: $(tail -n 1 "$dir/run.out")"
    elif ! grep -qE '^(PASS|FAIL) sequencer\.' "$dir/run.out"; then
        echo "the testbench ran no case"
    fi
}

missing=""
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || missing="${missing:+$missing, }$tool is not on PATH"
done
for file in "$rtl" "$bench"; do
    [[ -s $file ]] || missing="${missing:+$missing, }no file $file"
done
if [[ -n $missing ]]; then
    fail testbench "not run: $missing"
    for fault in "${faults[@]}"; do
        fail "fault_${fault}_caught" "not run: $missing"
    done
    echo END
    exit 0
fi

# TESTBENCH
mkdir "$work/source"
why=$(simulate "$work/source" "$rtl")
grep -vxE 'END|.*\$finish called at.*' "$work/source/run.out" 2>/dev/null
[[ -z $why ]] || fail testbench "$why"

# PLANTED FAULTS
# Each patch is applied to a copy, and it is caught when the testbench runs to its end
# with at least one case failing.
for fault in "${faults[@]}"; do
    copy=$work/$fault
    mkdir -p "$copy/blocks/lna/rtl"
    cp "$rtl" "$copy/blocks/lna/rtl/"
    if ! command -v patch >/dev/null; then
        fail "fault_${fault}_caught" "not run: patch is not on PATH"
        continue
    elif [[ ! -s $root/tests/faults/sequencer_$fault.patch ]]; then
        fail "fault_${fault}_caught" "not run: no file $root/tests/faults/sequencer_$fault.patch"
        continue
    elif ! patch --fuzz=0 -s -p1 -d "$copy" <"$root/tests/faults/sequencer_$fault.patch" >"$copy/patch.out" 2>&1; then
        fail "fault_${fault}_caught" "the patch does not apply: $(head -n 1 "$copy/patch.out")"
        continue
    fi
    why=$(simulate "$copy" "$copy/blocks/lna/rtl/sequencer.v")
    caught=$(grep -c '^FAIL sequencer\.' "$copy/run.out" 2>/dev/null)
    if [[ -n $why ]]; then
        fail "fault_${fault}_caught" "$why"
    elif [[ $caught -gt 0 ]]; then
        pass "fault_${fault}_caught"
    else
        fail "fault_${fault}_caught" "every case passes on the patched copy"
    fi
done

# THIS SCRIPT ON BROKEN INPUTS
# Copies of the files it reads, with one thing broken in each copy, and the script run
# there with the argument "nested", which skips this section.
if [[ ${1:-} == nested ]]; then
    echo END
    exit 0
fi

# a copy of the files in DIR
copy_tree() {
    mkdir -p "$1/tests/sh" "$1/tests/rtl" "$1/tests/faults" "$1/blocks/lna/rtl"
    cp "$root/tests/sh/sequencer.sh" "$1/tests/sh/"
    cp "$bench" "$1/tests/rtl/"
    cp "$rtl" "$1/blocks/lna/rtl/"
    cp "$root"/tests/faults/sequencer_*.patch "$1/tests/faults/"
}

# empty when the output OUT of a nested run has a line starting with EXPECTED, no line
# starting with UNWANTED (none when empty), and END last, else why
judge() {
    local out=$1 expected=$2 unwanted=$3
    if ! grep -q "^$expected" "$out"; then
        echo "no line \"$expected\" in: $(tr '\n' '|' <"$out")"
    elif [[ -n $unwanted ]] && grep -q "^$unwanted" "$out"; then
        echo "a line \"$unwanted\" in the output"
    elif [[ $(tail -n 1 "$out") != END ]]; then
        echo "the last line is not END"
    fi
}

# iverilog missing, with every other command the script uses on PATH
copy=$work/no_iverilog
copy_tree "$copy"
mkdir "$copy/bin"
for tool in bash cat cp dirname grep head mkdir mktemp patch rm sed tail timeout tr vvp; do
    ln -s "$(command -v "$tool")" "$copy/bin/$tool"
done
PATH=$copy/bin bash "$copy/tests/sh/sequencer.sh" nested >"$copy/out" 2>&1
why=$(judge "$copy/out" "FAIL sequencer.testbench: not run: iverilog is not on PATH" PASS)
[[ -z $why ]] && pass no_iverilog_fails || fail no_iverilog_fails "$why"

# RTL cut off in the middle of the module
copy=$work/garbled
copy_tree "$copy"
head -n 60 "$rtl" >"$copy/blocks/lna/rtl/sequencer.v"
bash "$copy/tests/sh/sequencer.sh" nested >"$copy/out" 2>&1
why=$(judge "$copy/out" "FAIL sequencer.testbench: iverilog: " PASS)
[[ -z $why ]] && pass garbled_rtl_fails || fail garbled_rtl_fails "$why"

# a testbench that stops before its END line
copy=$work/no_end
copy_tree "$copy"
sed -i '/\$display("END");/d' "$copy/tests/rtl/sequencer_tb.v"
bash "$copy/tests/sh/sequencer.sh" nested >"$copy/out" 2>&1
why=$(judge "$copy/out" "FAIL sequencer.testbench: the testbench stopped before END" "PASS sequencer.fault_")
grep -qx "PASS sequencer.wake_hg" "$copy/out" || why="${why:+$why, }the cases that ran were not passed through"
[[ -z $why ]] && pass missing_end_fails || fail missing_end_fails "$why"

# a fault patch whose context no longer matches the RTL
copy=$work/stale
copy_tree "$copy"
sed -i 's/^    \/\/ MODE TABLE$/    \/\/ MODES/' "$copy/blocks/lna/rtl/sequencer.v"
bash "$copy/tests/sh/sequencer.sh" nested >"$copy/out" 2>&1
why=$(judge "$copy/out" "FAIL sequencer.fault_no_hold_caught: the patch does not apply" "PASS sequencer.fault_no_hold")
grep -qx "PASS sequencer.fault_break_before_make_caught" "$copy/out" || why="${why:+$why, }the other fault was not caught"
[[ -z $why ]] && pass stale_patch_fails || fail stale_patch_fails "$why"

# a patch that changes only a comment is not caught
copy=$work/harmless
copy_tree "$copy"
mkdir -p "$copy/a/blocks/lna/rtl" "$copy/b/blocks/lna/rtl"
cp "$rtl" "$copy/a/blocks/lna/rtl/"
sed 's/^    \/\/ SYNCHRONISER$/    \/\/ WAKE SYNCHRONISER/' "$rtl" >"$copy/b/blocks/lna/rtl/sequencer.v"
(cd "$copy" && diff -u a/blocks/lna/rtl/sequencer.v b/blocks/lna/rtl/sequencer.v) >"$copy/tests/faults/sequencer_no_hold.patch"
bash "$copy/tests/sh/sequencer.sh" nested >"$copy/out" 2>&1
why=$(judge "$copy/out" "FAIL sequencer.fault_no_hold_caught: every case passes on the patched copy" "PASS sequencer.fault_no_hold")
[[ -z $why ]] && pass harmless_fault_fails || fail harmless_fault_fails "$why"

echo END
