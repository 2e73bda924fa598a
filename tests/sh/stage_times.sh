# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
stage=$root/scripts/stage.sh
work=$(mktemp -d /tmp/rfc-stage-XXXXXX)
trap 'rm -rf "$work"' EXIT

pass() { echo "PASS stage_times.$1"; }
fail() { echo "FAIL stage_times.$1: $2"; }

# runs the wrapper, leaving its output in $work/out and its exit status in $status
run() {
    status=0
    bash "$stage" "$@" >"$work/out" 2>&1 || status=$?
}

# CASES
run build echo built
if [[ $status -eq 0 && $(sed -n 1p "$work/out") == built ]] && [[ $(sed -n '2,$p' "$work/out") =~ ^stage\ build:\ [01]\ s$ ]]; then
    pass passing_stage
else
    fail passing_stage "exit $status, output: $(tr '\n' '|' <"$work/out")"
fi

run tests bash -c 'exit 3'
if [[ $status -eq 3 ]] && grep -qx "stage tests: [01] s, exit 3" "$work/out"; then
    pass failing_stage
else
    fail failing_stage "exit $status, output: $(tr '\n' '|' <"$work/out")"
fi

run slow sleep 2
seconds=$(sed -n 's/^stage slow: \([0-9]*\) s$/\1/p' "$work/out")
if [[ $status -eq 0 && -n $seconds && $seconds -ge 2 && $seconds -le 4 ]]; then
    pass wall_time
else
    fail wall_time "exit $status, output: $(tr '\n' '|' <"$work/out")"
fi

run missing /nonexistent/command
if [[ $status -eq 127 ]] && grep -qx "stage missing: [0-9]* s, exit 127" "$work/out"; then
    pass missing_command
else
    fail missing_command "exit $status, output: $(tr '\n' '|' <"$work/out")"
fi

run lonely
if [[ $status -eq 2 ]] && grep -q "^usage:" "$work/out"; then
    pass no_command
else
    fail no_command "exit $status, output: $(tr '\n' '|' <"$work/out")"
fi

# arguments with spaces reach the command unchanged
run quoted printf '%s|' 'a b' c
if [[ $status -eq 0 ]] && grep -qx "a b|c|stage quoted: [0-9]* s" "$work/out"; then
    pass arguments_kept
else
    fail arguments_kept "exit $status, output: $(tr '\n' '|' <"$work/out")"
fi

# make stops at a failing stage and passes its failure on
cat >"$work/Makefile" <<MAKE
test:
	@bash $stage first true
	@bash $stage second false
	@bash $stage third true
MAKE
status=0
make -s -C "$work" test >"$work/out" 2>&1 || status=$?
if [[ $status -ne 0 ]] && grep -qx "stage first: [0-9]* s" "$work/out" \
    && grep -qx "stage second: [0-9]* s, exit 1" "$work/out" && ! grep -q "stage third" "$work/out"; then
    pass make_stops
else
    fail make_stops "exit $status, output: $(tr '\n' '|' <"$work/out")"
fi

echo END
