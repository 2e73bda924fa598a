# NGSPICE FOR THE BENCH TESTS
# ngspice started as signoff starts it, reading nothing from HOME
cat >"$work/.spiceinit" <<EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
EOF

# DECK with the tt models and NETLIST in place of the cells that signoff supplies
# (work and models are set by the sourcing script)
at_tt() {
    {
        head -n 1 "$1"
        echo ".lib $models tt"
        echo ".temp 27"
        echo ".include $2"
        tail -n +2 "$1"
    } >"$3"
}

simulate() {
    (cd "$work" && HOME=$work SPICE_USERINIT_DIR=$work OMP_NUM_THREADS=1 timeout 60 ngspice -b "$1") >"$2" 2>&1
}

# empty when LOG holds a finished run with no error or failed measure
log_fault() {
    [[ -s $1 ]] || { echo "no ngspice output"; return; }
    local bad
    bad=$(grep -m 1 -iE '^[[:space:]]*(error|fatal)|failed!|warning from checkvalid|timestep too small|unable to open|no such|aborted' "$1")
    if [[ -n $bad ]]; then
        echo "ngspice: $bad"
    elif ! grep -q 'Doing analysis at TEMP' "$1"; then
        echo "ngspice ran no analysis"
    fi
}

# value WHICH of exactly COUNT lines "NAME = number" in LOG, or "! why"
figure() {
    awk -v name="$2" -v count="$3" -v which="$4" '
        $1 == name && $2 == "=" {
            n++
            if (NF == 3 && $3 ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) value[n] = $3
            else if (bad == "") bad = $0
        }
        END {
            if (bad != "") print "! garbled line: " bad
            else if (n != count) printf "! %d lines %s, not %d\n", n, name, count
            else print value[which]
        }
    ' "$1"
}

# empty when VALUE is within TOLERANCE (absolute) of HAND, else why
near_absolute() {
    awk -v value="$1" -v hand="$2" -v tolerance="$3" -v name="$4" 'BEGIN {
        if (value ~ /^!/) print name ": " value
        else if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) print name ": not a number: " value
        else if (!(value - hand <= tolerance && hand - value <= tolerance)) print name " " value ", not " hand
    }'
}
