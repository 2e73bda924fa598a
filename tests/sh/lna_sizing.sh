# SET-UP
root=$(cd "$(dirname "$0")/../.." && pwd)
if ! command -v tclsh >/dev/null; then
    echo "FAIL lna_sizing.tclsh: tclsh is not on PATH"
    echo END
    exit 0
fi
# the model against the schematic needs signoff and the passives of make charact
for tool in signoff ngspice; do
    command -v "$tool" >/dev/null || echo "note: $tool is not on PATH, so the model_schematic cases fail"
done
[[ -s $root/build/charact/passives_tt.tcl ]] || echo "note: no build/charact/passives_tt.tcl (make charact), so the model cases fail"
# Magic's interpreter has no clock command, which the noise-parameter driver needs
exec tclsh "$root/tests/tclsh/lna_sizing.tcl"
