# SIZING TESTS IN TCLSH
# The cross-check starts ngspice through the noise-parameter driver, which needs Tcl's
# clock command, and Magic's interpreter has none, so these run in tclsh.
root=$(cd "$(dirname "$0")/../.." && pwd)
if ! command -v tclsh >/dev/null; then
    echo "FAIL lna_sizing.tclsh: tclsh is not on PATH"
    echo END
    exit 0
fi
exec tclsh "$root/tests/tclsh/lna_sizing.tcl"
