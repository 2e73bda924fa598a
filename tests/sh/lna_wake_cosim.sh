# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-lna-wake-cosim-XXXXXX)
decks=$root/build/wake_cosim
trap 'rm -rf "$work" "$decks"' EXIT
# wake 1 ps after an edge, three 31.25 ns edges to the slices, and about 50 ps of bridges
sequencer_hand=93.80

pass() { echo "PASS lna_wake_cosim.$1"; }
fail() { echo "FAIL lna_wake_cosim.$1: $2"; }

source "$root/tests/lib/ngspice.sh"

# PREREQUISITES
cases="verilator_run icarus_run routes_agree missing_library_fails"
missing=""
for tool in signoff ngspice iverilog; do
    command -v "$tool" >/dev/null || missing="${missing:+$missing, }$tool is not on PATH"
done
for file in "$root/benches/wake.sp" "$root/build/rtl/sequencer.so" "$root/build/rtl/sequencer.vvp"; do
    [[ -s $file ]] || missing="${missing:+$missing, }no file $file (make builds the sequencer)"
done
if [[ -n $missing ]]; then
    for name in $cases; do
        fail "$name" "not run: $missing"
    done
    echo END
    exit 0
fi

# DECKS
# The Icarus deck is the bench with the sequencer's model on ngspice's VPI route.
mkdir -p "$decks"
verilator_model='simulation="$ROOT/build/rtl/sequencer.so"'
icarus_model='simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]'
grep -qF "$verilator_model" "$root/benches/wake.sp" || {
    for name in $cases; do
        fail "$name" "benches/wake.sp does not name the sequencer's library as $verilator_model"
    done
    echo END
    exit 0
}
awk -v from="$verilator_model" -v to='simulation="$ROOT/build/rtl/nosuchlibrary.so"' '{ i = index($0, from); if (i) $0 = substr($0, 1, i - 1) to substr($0, i + length(from)); print }' \
    "$root/benches/wake.sp" >"$decks/wake_missing.sp"

# run NAME DECK: the figures of one wake run at tt in $work/NAME.out, or a line starting with !
run() {
    cat >"$work/$1.toml" <<EOF
include = "signoff/lna.limits.toml"
name = "test_wake_$1"
[library]
cells = ["lna"]
layout = ""
schematic = "views/spice/lna.spice"
[[bench]]
name = "wake"
deck = "$2"
post = "python3 benches/settle.py"
EOF
    local status=0 line
    (cd "$root" && timeout 240 signoff sim "$work/$1.toml" wake --corner tt -j 1) >"$work/$1.log" 2>&1 || status=$?
    line=$(grep -m 1 '^wake tt: [a-z_]* *=' "$work/$1.log")
    if [[ -z $line ]] || grep -q '^wake tt: .*\(found nothing\|failed\|error\)' "$work/$1.log"; then
        echo "! signoff sim (exit $status) gave no figures: $(tail -n 2 "$work/$1.log" | tr '\n' ' ')" >"$work/$1.out"
    else
        echo "$line" | sed 's/^wake tt: //; s/, /\n/g; s/=/ = /g' >"$work/$1.out"
    fi
}

# libvvp runs one simulation per process, and each analysis starts the model again, so the
# Icarus deck runs the transient alone, with the Verilator run's .ac gain as its target.
icarus_deck() {
    local target=$root/build/signoff/test_wake_verilator.sim.wake/spec/wake/tt/target.txt hg
    hg=$(figure "$target" hg_gain_db 1 1 2>/dev/null)
    [[ -s $target && $hg != !* ]] || return 1
    awk -v from="$verilator_model" -v to="$icarus_model" -v hg="$hg" '
        { i = index($0, from); if (i) $0 = substr($0, 1, i - 1) to substr($0, i + length(from)) }
        /^(op|ac lin .*|let hg_gain .*|echo "hg_gain_db.*|let half_vdd .*|set half .*)$/ { dropped++; next }
        /^set num_threads=1$/ { print; print "set half = 0.9"; print "echo \"hg_gain_db = " hg "\" > target.txt"; next }
        { print }
        END { if (dropped != 6) exit 1 }' "$root/benches/wake.sp" >"$decks/wake_icarus.sp"
}

run verilator benches/wake.sp
run missing build/wake_cosim/wake_missing.sp
if icarus_deck; then
    run icarus build/wake_cosim/wake_icarus.sp
else
    echo "! the Icarus deck could not be written from benches/wake.sp and the Verilator run" >"$work/icarus.out"
fi

# CASES
for route in verilator icarus; do
    if grep -q '^!' "$work/$route.out"; then
        fail ${route}_run "$(cat "$work/$route.out")"
        continue
    fi
    settle=$(figure "$work/$route.out" settle_ns 1 1)
    sequencer=$(figure "$work/$route.out" sequencer_ns 1 1)
    why=$(near_absolute "$sequencer" "$sequencer_hand" 0.2 sequencer_ns)
    [[ -z $why && $settle == !* ]] && why="settle_ns: $settle"
    if [[ -z $why ]]; then
        echo "$route route at tt: settle_ns $settle, sequencer_ns $sequencer"
        pass ${route}_run
    else
        fail ${route}_run "$why"
    fi
done

if grep -q '^!' "$work/verilator.out" "$work/icarus.out"; then
    fail routes_agree "a route gave no figures"
else
    why=$(near_absolute "$(figure "$work/icarus.out" settle_ns 1 1)" "$(figure "$work/verilator.out" settle_ns 1 1)" 0.5 "settle_ns by Icarus against Verilator")
    [[ -z $why ]] && why=$(near_absolute "$(figure "$work/icarus.out" sequencer_ns 1 1)" "$(figure "$work/verilator.out" sequencer_ns 1 1)" 0.05 "sequencer_ns by Icarus against Verilator")
    [[ -z $why ]] && pass routes_agree || fail routes_agree "$why"
fi

if grep -q '^!' "$work/missing.out"; then
    pass missing_library_fails
else
    fail missing_library_fails "a deck naming no sequencer library gave figures: $(tr '\n' ' ' <"$work/missing.out")"
fi
echo END
