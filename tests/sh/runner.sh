# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-runner-XXXXXX)
trap 'rm -rf "$work"' EXIT

pass() { echo "PASS runner.$1"; }
fail() { echo "FAIL runner.$1: $2"; }

# TEST TREE
# A copy of tests/run beside scripts that log their start and end, print one pass and one
# failure, and sleep for SECONDS. a.sh sleeps longest, so b.sh ends first; lna_bias.sh is
# one of the scripts that run alone.
tree=$work/tests
mkdir -p "$tree/sh" "$tree/tcl"
cp "$root/tests/run" "$tree/run"
printf 'b.x a known miss\n' >"$tree/misses"
: >"$tree/tcl/one.tcl"

script() {
    local name=$1 seconds=$2 ending=$3
    cat >"$tree/sh/$name.sh" <<EOF
echo "start $name \$(date +%s.%N)" >>"$work/times"
sleep $seconds
echo "PASS $name.ok"
echo "FAIL $name.x: bad $name"
echo "end $name \$(date +%s.%N)" >>"$work/times"
$ending
EOF
}
script a 0.8 "echo END"
script b 0.2 "echo END"
script c 0.2 "exit 4"
script d 0.2 ""
script lna_bias 0.2 "echo END"

# RUN
# no Magic startup file, so one.tcl fails without a run
status=0
PDK_ROOT=$work/nokit bash "$tree/run" >"$work/out" 2>&1 || status=$?

expected="FAIL one.tcl: no Magic startup file at $work/nokit/sky130A/libs.tech/magic/sky130A.magicrc
FAIL a.x: bad a
MISS b.x: a known miss
FAIL c.x: bad c
FAIL c.sh: crashed (exit 4, 2 results): PASS c.ok FAIL c.x: bad c
FAIL d.x: bad d
FAIL d.sh: crashed (exit 0, 2 results): PASS d.ok FAIL d.x: bad d
FAIL lna_bias.x: bad lna_bias
1 known misses
5 passed, 8 failed"
# the crash lines end in a space, which the comparison drops
[[ $(sed 's/ *$//' "$work/out") == "$expected" ]] && pass tally_in_name_order || fail tally_in_name_order "got: $(tr '\n' '|' <"$work/out")"
[[ $status -eq 1 ]] && pass unknown_failure_fails || fail unknown_failure_fails "exit $status"

# start and end of NAME in the log, "START END"
span() {
    awk -v name="$1" '$2 == name && $1 == "start" { s = $3 } $2 == name && $1 == "end" { e = $3 } END { print s, e }' "$work/times"
}

# empty when the runs of A and B overlap in time, else why
overlap() {
    read -r a_start a_end <<<"$(span "$1")"
    read -r b_start b_end <<<"$(span "$2")"
    awk -v as="$a_start" -v ae="$a_end" -v bs="$b_start" -v be="$b_end" -v a="$1" -v b="$2" \
        'BEGIN { if (as == "" || bs == "") print "no times for " a " or " b; else if (!(as < be && bs < ae)) print a " and " b " ran apart" }'
}

why=$(overlap a b)
[[ -z $why ]] && pass two_at_a_time || fail two_at_a_time "$why"

why=""
for name in a b c d; do
    [[ -z $(overlap lna_bias $name) ]] && why="${why:+$why, }lna_bias ran beside $name"
done
[[ -n $(span lna_bias | tr -d ' ') ]] || why="lna_bias did not run"
[[ -z $why ]] && pass alone_runs_alone || fail alone_runs_alone "$why"

# only known misses left: exit 0
rm -f "$tree/sh/"{a,c,d}.sh "$tree/tcl/one.tcl"
status=0
PDK_ROOT=$work/nokit bash "$tree/run" >"$work/out" 2>&1 || status=$?
[[ $status -eq 1 ]] && grep -qx "FAIL lna_bias.x: bad lna_bias" "$work/out" \
    && pass still_fails || fail still_fails "exit $status: $(tr '\n' '|' <"$work/out")"
script lna_bias 0 "echo END"
sed -i '/^echo "FAIL/d' "$tree/sh/lna_bias.sh"
status=0
PDK_ROOT=$work/nokit bash "$tree/run" >"$work/out" 2>&1 || status=$?
[[ $status -eq 0 ]] && grep -qx "MISS b.x: a known miss" "$work/out" && grep -qx "2 passed, 1 failed" "$work/out" \
    && pass known_miss_passes || fail known_miss_passes "exit $status: $(tr '\n' '|' <"$work/out")"

echo END
