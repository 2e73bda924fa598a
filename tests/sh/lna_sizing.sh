# SET-UP
root=$(cd "$(dirname "$0")/../.." && pwd)
if ! command -v tclsh >/dev/null; then
    echo "FAIL lna_sizing.tclsh: tclsh is not on PATH"
    echo END
    exit 0
fi
# Magic's interpreter has no clock command, which the noise-parameter driver needs
exec tclsh "$root/tests/tclsh/lna_sizing.tcl"
