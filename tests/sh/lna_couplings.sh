# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-lna-couplings-XXXXXX)
trap 'rm -rf "$work"' EXIT
cases=$root/tests/cases
script=$root/blocks/lna/couplings.sh

pass() { echo "PASS lna_couplings.$1"; }
fail() { echo "FAIL lna_couplings.$1: $2"; }

# PARSER
# a pair is sorted by terminal and read in fF per row
if out=$(bash "$script" --parse "nfet_l0p15=$cases/couplings_two.spice" 2>&1); then
    expected=$'nfet_l0p15  b   g     1.0000  8\nnfet_l0p15  d   s     2.5000  8'
    [[ $out == "$expected" ]] && pass parse_two || fail parse_two "got: $out"
else
    fail parse_two "refused: $out"
fi

for input in couplings_garbled.spice no_such_file.spice; do
    name=refuses_${input%.spice}
    if out=$(bash "$script" --parse "nfet_l0p15=$cases/$input" 2>&1); then
        fail "$name" "accepted: $out"
    else
        pass "$name"
    fi
done

# ALLOWANCE WITH AN LG PFET
# the extraction holds no pfet switch row, so the wrapper must refuse rather than leave it out
sed 's/^lg_pfet_fingers 0$/lg_pfet_fingers 16/' "$root/blocks/lna/lna.sizing" >"$work/pfet.sizing"
if ! grep -q '^lg_pfet_fingers 16$' "$work/pfet.sizing"; then
    fail refuses_lg_pfet "blocks/lna/lna.sizing has no line lg_pfet_fingers 0 to change"
elif out=$(tclsh "$root/blocks/lna/schematic.tcl" --sizing "$work/pfet.sizing" --allowance "$work/pfet.spice" 2>&1); then
    fail refuses_lg_pfet "wrote an allowance netlist: $out"
elif [[ $out == *"no couplings for an LG pfet"* && ! -e $work/pfet.spice ]]; then
    pass refuses_lg_pfet
else
    fail refuses_lg_pfet "wrong refusal: $out"
fi

# REBUILT TABLE
# the committed table against a fresh extraction of the same rows
if bash "$script" --out "$work/array_couplings.txt" >"$work/rebuild.log" 2>&1; then
    if cmp -s "$work/array_couplings.txt" "$root/blocks/lna/array_couplings.txt"; then
        pass rebuilds
    else
        fail rebuilds "blocks/lna/array_couplings.txt differs from a fresh run of blocks/lna/couplings.sh: $(diff "$work/array_couplings.txt" "$root/blocks/lna/array_couplings.txt" | head -n 4 | tr '\n' ' ')"
    fi
else
    fail rebuilds "blocks/lna/couplings.sh failed: $(tail -n 2 "$work/rebuild.log" | tr '\n' ' ')"
fi
echo END
