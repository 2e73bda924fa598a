#!/usr/bin/env bash
# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$root/build/couplings
out=$root/blocks/lna/array_couplings.txt
config=build/couplings/couplings.toml
# the header row takes its length from the sizing, so the table follows sh_l
sizing=$root/blocks/lna/lna.sizing
header_l=$(awk '$1 == "sh_l" && NF == 2 { print $2 }' "$sizing" 2>/dev/null)
[[ $header_l =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "couplings: no sh_l in $sizing" >&2; exit 1; }
header_params="device pfet_01v8 w 2 l $header_l fingers 8 multiplier 1 dummies 1 ring nwell"
fingers_per_row=8

# ROLES
roles=(nfet_l0p15 pfet_l0p15 header)
declare -A cell=([nfet_l0p15]=lna_unit_nfet [pfet_l0p15]=lna_unit_pfet [header]=lna_unit_header)

die() {
    echo "couplings: $*" >&2
    exit 1
}

# Table rows "ROLE A B FF FINGERS" of every Cw of FILE, or an error on stderr and
# exit 1. A line that is not a comment, the subcircuit's ends, a device, a Cw or
# Magic's substrate resistors makes the file unparsable.
parse() {
    local role=$1 file=$2
    [[ -s $file ]] || { echo "couplings: no extracted file $file" >&2; return 1; }
    awk -v role="$role" -v fingers="$fingers_per_row" -v file="$file" '
        function fail(why) { print "couplings: " file ": " why > "/dev/stderr"; bad = 1; exit 1 }
        function terminal(net) {
            if (net ~ /^[dgsb]$/) return net
            if (net == "untied_substrate") return "sub"
            fail("Cw to net " net " outside d g s b and the substrate: " $0)
        }
        BEGIN {
            number = "^([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
        }
        /^[[:space:]]*$/ || /^\*/ { next }
        $1 == ".subckt" {
            if (NF != 6 || $3 != "d" || $4 != "g" || $5 != "s" || $6 != "b") fail("ports are not d g s b: " $0)
            inside = 1; next
        }
        $1 == ".ends" { ended = 1; next }
        !inside || ended { fail("line outside the subcircuit: " $0) }
        $1 ~ /^X[0-9]+$/ && $6 ~ /^sky130_fd_pr__[np]fet_01v8$/ { devices++; next }
        $1 ~ /^Cw[0-9]+$/ {
            if (NF != 4 || $4 !~ number) fail("unparsed coupling: " $0)
            a = terminal($2); b = terminal($3)
            if (a == b) fail("coupling of a net to itself: " $0)
            if (a > b) { t = a; a = b; b = t }
            if (!((a " " b) in ff)) order[++pairs] = a " " b
            ff[a " " b] += 1e15 * $4
            next
        }
        $1 ~ /^R(float|substrate)[0-9]*$/ && $2 == "untied_substrate" && $3 == "0" { next }
        { fail("unparsed line: " $0) }
        END {
            if (bad) exit 1
            if (!inside || !ended) fail("no complete subcircuit")
            if (devices == 0) fail("no MOS device")
            if (pairs == 0) fail("no Cw coupling")
            for (k = 1; k <= pairs; k++) printf "%-11s %-3s %-3s %8.4f %2d\n", role, substr(order[k], 1, index(order[k], " ") - 1), substr(order[k], index(order[k], " ") + 1), ff[order[k]], fingers
        }
    ' "$file" | sort -k1,1 -k2,2 -k3,3
    [[ ${PIPESTATUS[0]} -eq 0 ]]
}

# PARSE ONLY
if [[ ${1:-} == --parse ]]; then
    shift
    [[ $# -gt 0 ]] || die "--parse needs ROLE=FILE arguments"
    for pair in "$@"; do
        parse "${pair%%=*}" "${pair#*=}" || exit 1
    done
    exit 0
fi
if [[ ${1:-} == --out ]]; then
    [[ $# -eq 2 ]] || die "--out needs one file"
    out=$2
elif [[ $# -gt 0 ]]; then
    die "unknown argument $1"
fi

# TOOLS
for tool in magic signoff awk sort; do
    command -v "$tool" >/dev/null || die "$tool is not on PATH"
done
rcfile=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/magic/sky130A.magicrc
[[ -s $rcfile ]] || die "no Magic startup file $rcfile"
magic_run() {
    (cd "$scratch" && timeout 300 magic -dnull -noconsole -rcfile "$rcfile" "$@" </dev/null) >>"$scratch/magic.log" 2>&1
}

# DRAW THE ROWS
# The two catalogue units are drawn by the catalogue's own build script, the
# header row (not in the catalogue) by a scratch script with the same calls.
rm -rf "$scratch"
mkdir -p "$scratch" || die "cannot make $scratch"
RFC_OUT=$scratch RFC_CELLS="${cell[nfet_l0p15]} ${cell[pfet_l0p15]}" magic_run "$root/scripts/build.tcl" \
    || die "catalogue build failed, see $scratch/magic.log"

cat >"$scratch/header.tcl" <<EOF
source [file join {$root} lib rfcells.tcl]
if {[catch {
    set info [rfc::mos_array ${cell[header]} {$header_params}]
    rfc::write_views ${cell[header]} \$info {$scratch}
} message]} {
    puts stderr "header: \$message"
    exit 1
}
puts "build: ${cell[header]}"
exit 0
EOF
magic_run "$scratch/header.tcl" || die "header row build failed, see $scratch/magic.log"

RFC_OUT=$scratch RFC_CELLS="${cell[*]}" magic_run "$root/scripts/gds.tcl" \
    || die "GDS write failed, see $scratch/magic.log"

# EXTRACT
cat >"$scratch/couplings.toml" <<EOF
kind = "analog"
kit = "sky130"

[library]
cells = ["${cell[nfet_l0p15]}", "${cell[pfet_l0p15]}", "${cell[header]}"]
layout = "build/couplings/gds/{cell}.gds"
schematic = "build/couplings/spice/{cell}.spice"
parasitics = "c"
EOF
command_line="signoff extract $config ${cell[nfet_l0p15]} ${cell[pfet_l0p15]} ${cell[header]}"
for role in "${roles[@]}"; do
    rm -f "$root/build/extracted/${cell[$role]}.spice"
done
(cd "$root" && timeout 300 $command_line) >"$scratch/extract.log" 2>&1 \
    || die "$command_line failed: $(tail -n 3 "$scratch/extract.log" | tr '\n' ' ')"

# TABLE
rows=""
for role in "${roles[@]}"; do
    table=$(parse "$role" "$root/build/extracted/${cell[$role]}.spice") || exit 1
    rows+=$table$'\n'
done
{
    echo "# Generated by blocks/lna/couplings.sh from: $command_line"
    echo "# Couplings inside the LNA's MOS arrays, one row of $fingers_per_row fingers of w 2 um with one dummy at"
    echo "# each end, inside its ring, as Magic extracts the layout with parasitics \"c\". Every Cw of the"
    echo "# extracted cell is listed. Rerun the script after a change to lib/mos.tcl or the ring generator."
    echo "#"
    echo "# nfet_l0p15  lna_unit_nfet    nfet_01v8 l 0.15, ring ptap (Mn, Mc and the LG switch rows)"
    echo "# pfet_l0p15  lna_unit_pfet    pfet_01v8 l 0.15, ring nwell (Mp rows)"
    echo "# header      lna_unit_header  pfet_01v8 l $header_l (sh_l of blocks/lna/lna.sizing), ring nwell (Sh rows)"
    echo "#"
    echo "# Terminals are the array's ports d g s b. sub is the p-substrate under an nwell row, which"
    echo "# Magic leaves untied (untied_substrate) and which is vss in the LNA."
    echo "#"
    echo "# role_cell terminal_a terminal_b ff_per_row fingers_per_row"
    printf '%s' "$rows"
} >"$out.tmp" || die "cannot write $out.tmp"
mv "$out.tmp" "$out" || die "cannot write $out"
echo "couplings: wrote $out"
