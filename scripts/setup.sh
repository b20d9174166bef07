#!/usr/bin/env bash
# Install what KNIQ uses on a fresh machine of this kind: Debian packages (Tcl, coreutils' stdbuf)
# and the Python packages of requirements.txt. ngspice, Icarus Verilog, Yosys, OpenROAD and the ASAP7
# kit come with the machine (the README says which); this script checks that they are there.
set -euo pipefail
cd "$(dirname "$0")/.."
missing=()
command -v tclsh >/dev/null || missing+=(tcl)
command -v stdbuf >/dev/null || missing+=(coreutils)
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi
python3 -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
for tool in ngspice iverilog vvp signoff yosys openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH; this machine cannot run KNIQ's benches" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/asap7" ] || { echo "setup: PDK_ROOT does not hold asap7" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/asap7" ] || { echo "setup: FLOW_HOME does not hold OpenROAD-flow-scripts with the asap7 platform" >&2; exit 1; }
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "setup: ngspice's ivlng.so (d_cosim with Icarus) is missing" >&2; exit 1; }
