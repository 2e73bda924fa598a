# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-lna-parasitics-XXXXXX)
trap 'rm -rf "$work"' EXIT
cases=$root/tests/cases
script=$root/blocks/lna/parasitics.py
base=$cases/parasitics_base.spice
sizing=$cases/parasitics.sizing
couplings=$cases/parasitics_couplings.txt
rcfile=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/magic/sky130A.magicrc
tech=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/magic/sky130A.tech

figures=32     # figures of the base case that have an allowance
hand_pct=5     # the extracted strip against the tech file's coefficients

pass() { echo "PASS lna_parasitics.$1"; }
fail() { echo "FAIL lna_parasitics.$1: $2"; }

result() {
    [[ -z $2 ]] && pass "$1" || fail "$1" "$2"
}

# RUNS
# The report on case NAME ($work/NAME.spice) with the cases' sizing and couplings, into
# $work/NAME.txt; further arguments are passed on.
run_case() {
    local name=$1
    shift
    python3 "$script" --netlist "$work/$name.spice" --sizing "$sizing" --couplings "$couplings" \
        --out "$work/$name.txt" "$@" >"$work/$name.stdout" 2>"$work/$name.err"
}

# case NAME as the base netlist edited by the sed SCRIPT, which must change it
make_case() {
    sed -E "$2" "$base" >"$work/$1.spice" && ! cmp -s "$base" "$work/$1.spice"
}

# "RATIO VERDICT EXTRACTED ALLOWANCE" of FIGURE in the worst-first list of case NAME, or "! why"
figure() {
    [[ -s $work/$1.txt ]] || { echo "! no report"; return; }
    awk -v figure="$2" '
        /^AGAINST THE ALLOWANCE/ { inside = 1; getline; next }
        inside && /^$/ { exit }
        inside {
            name = $3
            for (i = 4; i <= NF - 4; i++) name = name " " $i
            if (name == figure) { n++; found = $1 " " $2 " " $(NF - 3) " " $(NF - 1) }
        }
        END { if (n == 1) print found; else printf "! %d lines for %s\n", n, figure }
    ' "$work/$1.txt"
}

# the figure names of the worst-first list of case NAME, one a line
order() {
    awk '
        /^AGAINST THE ALLOWANCE/ { inside = 1; getline; next }
        inside && /^$/ { exit }
        inside { name = $3; for (i = 4; i <= NF - 4; i++) name = name " " $i; print name }
    ' "$work/$1.txt"
}

# ohm of FEED in the feed list of case NAME, or "! why"
feed() {
    [[ -s $work/$1.txt ]] || { echo "! no report"; return; }
    awk -v feed="$2" '
        /^FEED RESISTANCE/ { inside = 1; next }
        inside && /^$/ { exit }
        inside {
            for (i = 2; i <= NF && $i != "ohm"; i++) {}
            name = $1
            for (k = 2; k < i - 1; k++) name = name " " $k
            if (name == feed) { n++; found = $(i - 1) }
        }
        END { if (n == 1) print found; else printf "! %d lines for %s\n", n, feed }
    ' "$work/$1.txt"
}

# the nets listed under NET in the capacitance list of case NAME, one a line
listed() {
    awk -v net="$2" '
        /^[^ ]/ { inside = ($1 == net ":"); next }
        inside && /^    / { print $1 }
    ' "$work/$1.txt"
}

over_line() {
    echo "$1 of $figures figures over their allowance"
}

# empty when case NAME ran with FIGURE over and COUNT figures over in all, else why
over() {
    local name=$1 figure=$2 count=$3 got last
    run_case "$name" || { echo "refused: $(head -c 300 "$work/$name.err")"; return; }
    got=$(figure "$name" "$figure")
    last=$(tail -n 1 "$work/$name.txt")
    if [[ $got != *" OVER "* ]]; then
        echo "$figure: $got"
    elif [[ $last != "$(over_line "$count")" ]]; then
        echo "last line: $last"
    fi
}

# empty when case NAME is refused with a message holding TEXT and no report is left, else why
refused() {
    local name=$1 text=$2 status=0
    shift 2
    echo stale >"$work/$name.txt"
    run_case "$name" "$@" || status=$?
    if [[ $status -eq 0 ]]; then
        echo "accepted: $(tail -n 1 "$work/$name.stdout")"
    elif [[ $(cat "$work/$name.err") != "parasitics: "*"$text"* ]]; then
        echo "message does not say '$text': $(head -c 300 "$work/$name.err")"
    elif [[ -e $work/$name.txt ]]; then
        echo "a report was left"
    fi
}

# empty when NUMBER is within PCT % of HAND, else why
near() {
    awk -v got="$1" -v hand="$2" -v pct="$3" 'BEGIN {
        number = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
        if (got !~ number || hand !~ number || hand + 0 <= 0) print "no number: " got " against " hand
        else if (got / hand - 1 > pct / 100 || 1 - got / hand > pct / 100) printf "%s against %s by hand, off by more than %s %%\n", got, hand, pct
    }'
}

missing=""
for tool in python3 tclsh; do
    command -v "$tool" >/dev/null || missing="${missing:+$missing, }$tool"
done
[[ -z $missing ]] && ! python3 -c "import numpy" 2>/dev/null && missing="numpy"
if [[ -n $missing ]]; then
    for name in base allowance_composed feeds_by_hand x_by_topology g_vss_over g_feed_over g_rf_out_over \
            rf_out_vss_over rf_in_vss_over x_vss_over x_rf_out_over x_gc_over sp_rf_out_over bank_over \
            sp_feed_over mn_source_over mn_sources_all_over worst_first worst_first_reversed largest_first \
            largest_first_reversed missing_file garbled_value unparsed_line missing_net missing_cb no_path \
            resistor_between_nets c_extraction node_zero x_mislabelled missing_couplings no_subckt_end \
            make_missing_netlist strip_capacitance strip_resistance; do
        fail "$name" "not run: $missing missing"
    done
    echo END
    exit 0
fi

# BASE
# Every figure just under its allowance. With 0.1 fF per finger for each coupling of the
# cases' table, g to vss is allowed 100 fF + 4 units x 56 Mn fingers x (b-g + g-s) = 144.8 fF,
# each x to vss 20 fF + 56 x 0.1 fF, and rf_in to vss 80 MiM units x 2 fF.
cp "$base" "$work/base.spice"
if run_case base; then
    last=$(tail -n 1 "$work/base.txt")
    [[ $last == "$(over_line 0)" ]] && pass base || fail base "last line: $last"
else
    fail base "refused: $(head -c 300 "$work/base.err")"
fi

why=""
for expected in "g to vss|0.9965 ok 144.30 144.80" "x2 to vss|0.9805 ok 25.10 25.60" \
        "rf_in to vss|0.9969 ok 159.50 160.00" "rf_out to vss|0.9917 ok 59.50 60.00" \
        "g to rf_out|0.7500 ok 1.50 2.00" "rf_out to lg2_bank|0.8929 ok 5.00 5.60" \
        "rf_out to sp1|0.9375 ok 3.00 3.20" "x3 to gc3|0.9375 ok 3.00 3.20" \
        "vss feed of Mn sources, all units|0.9667 ok 0.0725 0.0750"; do
    got=$(figure base "${expected%%|*}")
    [[ $got == "${expected#*|}" ]] || why+="${expected%%|*}: $got, not ${expected#*|}; "
done
result allowance_composed "$why"

# g: two Cin plates at 0.98 ohm in parallel, then four Mn gates at 2 ohm (one of them as two
# 4 ohm resistors), with the Cp plate 0.1 ohm off the hub in neither set. rf_out: 0.1 ohm,
# then eight drains at 0.8 ohm. Unit 1's Mn and Mp are written source first.
why=""
for expected in "g feed|0.9900" "rf_in feed|0.1300" "rf_out feed|0.2000" "sp1 feed|0.2900" \
        "vss feed of Mn sources, unit 1|0.2900" "vss feed of Mn sources, all units|0.0725" "x1 feed|0.6000"; do
    got=$(feed base "${expected%%|*}")
    [[ $got == "${expected#*|}" ]] || why+="${expected%%|*}: $got, not ${expected#*|}; "
done
result feeds_by_hand "$why"

line=$(grep "^x nets:" "$work/base.txt")
expected="x nets: x0 = x0, x1 = x1, x2 = net_10_20, x3 = net_30_40"
[[ $line == "$expected" ]] && pass x_by_topology || fail x_by_topology "got: $line"

# JUST PAST EACH ALLOWANCE
# case|sed script|figure|figures over
while IFS='|' read -r name edit figure count; do
    if make_case "$name" "$edit"; then
        result "$name" "$(over "$name" "$figure" "$count")"
    else
        fail "$name" "the edit left the base netlist as it was"
    fi
done <<'EOF'
g_vss_over|s/^(Cw1 g__h vss) .*/\1 1.453e-13/|g to vss|1
g_feed_over|s/^(Rw[12] g__c[12] g__h) .*/\1 1.02/|g feed|1
g_rf_out_over|s/^(Cw2 g__h rf_out__h) .*/\1 2.05e-15/|g to rf_out|1
rf_out_vss_over|s/^(Cw6 rf_out__h vss) .*/\1 6.05e-14/|rf_out to vss|1
rf_in_vss_over|s/^(Cw7 rf_in__c1 vss) .*/\1 1.605e-13/|rf_in to vss|1
x_vss_over|s/^(Cw10 net_10_20__a vss__b) .*/\1 2.61e-14/|x2 to vss|1
x_rf_out_over|s/^(Cw15 net_30_40__a rf_out__d3) .*/\1 3.25e-15/|rf_out to x3|1
x_gc_over|s/^(Cw17 x1__a gc1__a) .*/\1 3.25e-15/|x1 to gc1|1
sp_rf_out_over|s/^(Cw21 rf_out__p1 sp1__m) .*/\1 3.25e-15/|rf_out to sp1|1
bank_over|s/^(Cw25 rf_out__l2 lg2_bank__a) .*/\1 5.65e-15/|rf_out to lg2_bank|1
sp_feed_over|s/^(Rw25 sp1__m sp1__c) .*/\1 0.31/|sp1 feed|1
mn_source_over|s/^(Rw29 vss__m1 vss) .*/\1 0.31/|vss feed of Mn sources, unit 1|1
EOF

# Each unit's sources at 0.2 ohm from a hub 0.09 ohm from the port: 0.29 ohm per unit, under
# 0.3 ohm, and 0.05 + 0.09 ohm for all four, over 0.075 ohm.
if make_case mn_sources_all_over 's/^(Rw(28|29|30|31) vss__m[0-3]) vss 0.29/\1 vss__h 0.2/
/^Rw31 /a Rw37 vss__h vss 0.09'; then
    result mn_sources_all_over "$(over mn_sources_all_over "vss feed of Mn sources, all units" 1)"
else
    fail mn_sources_all_over "the edit left the base netlist as it was"
fi

# WORST AND LARGEST FIRST, IN BOTH ORDERS
for name in worst_first worst_first_reversed; do
    if [[ $name == worst_first ]]; then
        edit='s/^(Rw25 sp1__m sp1__c) .*/\1 0.31/; s/^(Rw26 sp2__m sp2__c) .*/\1 0.32/'
        expected=$'sp2 feed\nsp1 feed'
    else
        edit='s/^(Rw25 sp1__m sp1__c) .*/\1 0.32/; s/^(Rw26 sp2__m sp2__c) .*/\1 0.31/'
        expected=$'sp1 feed\nsp2 feed'
    fi
    if ! make_case "$name" "$edit"; then
        fail "$name" "the edit left the base netlist as it was"
    elif ! run_case "$name"; then
        fail "$name" "refused: $(head -c 300 "$work/$name.err")"
    else
        got=$(order "$name" | head -n 2)
        [[ $got == "$expected" ]] && pass "$name" || fail "$name" "first figures: $(echo $got)"
    fi
done

# g to pg1 is 1.2 fF and g to pg0 1.0 fF in the base, 1.4 fF in the reversed case
got=$(listed base g | grep '^pg' | tr '\n' ' ')
[[ $got == "pg1 pg0 " ]] && pass largest_first || fail largest_first "g lists $got"
if ! make_case largest_first_reversed 's/^(Cw4 g__p0 pg0__a) .*/\1 1.4e-15/'; then
    fail largest_first_reversed "the edit left the base netlist as it was"
elif ! run_case largest_first_reversed; then
    fail largest_first_reversed "refused: $(head -c 300 "$work/largest_first_reversed.err")"
else
    got=$(listed largest_first_reversed g | grep '^pg' | tr '\n' ' ')
    [[ $got == "pg0 pg1 " ]] && pass largest_first_reversed || fail largest_first_reversed "g lists $got"
fi

# REFUSALS
result missing_file "$(refused missing_file "no extracted netlist")"
while IFS='|' read -r name text edit; do
    if make_case "$name" "$edit"; then
        result "$name" "$(refused "$name" "$text")"
    else
        fail "$name" "the edit left the base netlist as it was"
    fi
done <<'EOF'
garbled_value|unparsed value|s/^(Cw6 rf_out__h vss) .*/\1 5.95e-1x4/
unparsed_line|unparsed line|s/^(Cw26 .*)/\1\nL1 rf_out__h vss 1e-9/
missing_net|no net lg2_bank|/lg2_bank/d
missing_cb|no Cb device in unit 3|/^X43 /d
no_path|no resistive path|/^Rw28 /d
resistor_between_nets|resistor between nets|s/^Rw32 vss__b vss /Rw32 vss__b g__h /
c_extraction|no wiring resistor|/^Rw/d; s/__[a-z0-9]+( |$)/\1/g
node_zero|node 0|s/^(Cw6 rf_out__h) vss/\1 0/
x_mislabelled|labelled x3|s/net_10_20/x3/g
no_subckt_end|no complete subcircuit|/^\.ends/d
EOF
cp "$base" "$work/missing_couplings.spice"
result missing_couplings "$(refused missing_couplings "no array couplings" --couplings "$work/none.txt")"

# MAKE TARGET
if make -s -C "$root" parasitics LNA_NETLIST="$work/none.spice" PARASITICS_REPORT="$work/make.txt" \
        >"$work/make.log" 2>&1; then
    fail make_missing_netlist "make parasitics passed without a netlist"
elif [[ -e $work/make.txt ]]; then
    fail make_missing_netlist "a report was written"
else
    pass make_missing_netlist
fi

# HAND CALCULATIONS
# A met4 strip g of 100 x 2 um alone over the substrate, against area x areacap plus perimeter
# x perimeter capacitance, and a strip f of 200 x 0.5 um from its port to a MiM's top plate,
# against sheet resistance x length / width. The strips are drawn by tests/cases/parasitics_strip.tcl,
# extracted with parasitics "rc" by signoff extract, and the coefficients are read from the
# nominal variant of the tech file's extract section.
g_length=100
g_width=2
f_length=200
f_width=0.5
strip=$work/strip

# "RESIST AREACAP PERIMETER" of met4 (milliohm per square, aF/um2, aF/um), or "! why"
coefficients() {
    [[ -s $tech ]] || { echo "! no tech file $tech"; return; }
    awk '
        $1 == "extract" && NF == 1 { inside = 1; nominal = 1; next }
        inside && $1 == "end" && NF == 1 { inside = 0 }
        !inside { next }
        $1 == "variants" { nominal = ($2 == "*" || $2 ~ /(^|,)\(\)(,|$)/); next }
        !nominal { next }
        $1 == "resist" && $2 == "(allm4)/metal4" { n["resist"]++; value["resist"] = $3 }
        ($1 == "defaultareacap" || $1 == "defaultperimeter") && $2 == "allm4" && $3 == "metal4" { n[$1]++; value[$1] = $4 }
        END {
            for (key in n) if (n[key] != 1) { printf "! %d lines %s of metal4\n", n[key], key; exit }
            if (length(n) != 3) { print "! the extract section lacks resist, defaultareacap or defaultperimeter of metal4"; exit }
            print value["resist"], value["defaultareacap"], value["defaultperimeter"]
        }
    ' "$tech"
}

why=""
for tool in magic signoff; do
    command -v "$tool" >/dev/null || why="${why:+$why, }$tool is not on PATH"
done
[[ -z $why && ! -s $rcfile ]] && why="no Magic startup file $rcfile"
if [[ -z $why ]]; then
    values=$(coefficients)
    if [[ $values == !* ]]; then
        why=${values#! }
    else
        read -r resist areacap perimeter <<<"$values"
    fi
fi
if [[ -z $why ]]; then
    mkdir -p "$strip"
    magic -dnull -noconsole -rcfile "$rcfile" "$cases/parasitics_strip.tcl" \
        "$strip" $g_length $g_width $f_length $f_width </dev/null >"$strip/draw.log" 2>&1
    grep -q "^parasitics_strip: written" "$strip/draw.log" \
        || why="the strip was not drawn: $(tail -n 2 "$strip/draw.log" | tr '\n' ' ')"
fi
if [[ -z $why ]]; then
    cat >"$strip/strip.toml" <<'EOF'
kind = "analog"
kit = "sky130"

[library]
cells = ["parasitics_strip"]
layout = "parasitics_strip.gds"
schematic = "parasitics_strip.spice"
parasitics = "rc"
EOF
    printf '.subckt parasitics_strip g f b vss\nX0 f b sky130_fd_pr__cap_mim_m3_1 w=6 l=6\n.ends\n' \
        >"$strip/parasitics_strip.spice"
    (cd "$strip" && timeout 120 signoff extract strip.toml parasitics_strip) >"$strip/extract.log" 2>&1 \
        || why="signoff extract failed: $(tail -n 2 "$strip/extract.log" | tr '\n' ' ')"
fi
if [[ -z $why ]]; then
    python3 "$script" --netlist "$strip/build/extracted/parasitics_strip.spice" --nets g --feeds f \
        >"$strip/report.txt" 2>"$strip/report.err" \
        || why="the report refused the strip: $(head -c 300 "$strip/report.err")"
fi
if [[ -n $why ]]; then
    fail strip_capacitance "$why"
    fail strip_resistance "$why"
else
    extracted=$(awk '$1 == "g:" { inside = 1; next } inside && $1 == "vss" { print $2; exit }' "$strip/report.txt")
    hand=$(awk -v l=$g_length -v w=$g_width -v area=$areacap -v edge=$perimeter \
        'BEGIN { printf "%.4f", (l * w * area + 2 * (l + w) * edge) / 1000 }')
    echo "strip g to vss: $extracted fF extracted, $hand fF by hand"
    result strip_capacitance "$(near "$extracted" "$hand" $hand_pct)"

    extracted=$(awk '$1 == "f" && $2 == "feed:" { print $3 }' "$strip/report.txt")
    hand=$(awk -v l=$f_length -v w=$f_width -v sheet=$resist 'BEGIN { printf "%.4f", sheet / 1000 * l / w }')
    echo "strip f feed: $extracted ohm extracted, $hand ohm by hand"
    result strip_resistance "$(near "$extracted" "$hand" $hand_pct)"
fi
echo END
