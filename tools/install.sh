#!/usr/bin/env bash
# Installs what botdelta uses on a fresh machine of this project's kind (Debian, run as root).
# The tools that come with the machine (ngspice, Magic, Netgen, KLayout, Icarus Verilog, the SKY130
# kit under PDK_ROOT, and `signoff`) are checked for; a missing one fails here, loudly, rather than
# later as a skipped check.
set -euo pipefail
need_apt=()
for tool in make patch rsync; do
  command -v "$tool" >/dev/null 2>&1 || need_apt+=("$tool")
done
# the stock OpenROAD flow times each step with GNU time
[ -x /usr/bin/time ] || need_apt+=(time)
if ((${#need_apt[@]})); then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi
# the model's and the plots' Python packages, from PyPI
python3 -c "import numpy, scipy, matplotlib" 2>/dev/null ||
  python3 -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib
missing=()
for tool in ngspice signoff magic netgen klayout iverilog vvp openroad yosys python3; do
  command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
[ -n "${PDK_ROOT:-}" ] && [ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || missing+=("the SKY130 kit under PDK_ROOT")
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || missing+=("OpenROAD-flow-scripts under FLOW_HOME")
yosys -q -p "plugin -i slang" >/dev/null 2>&1 || missing+=("the slang plugin of yosys")
if ((${#missing[@]})); then
  echo "install: missing ${missing[*]}: this machine is not of the project's kind" >&2
  exit 1
fi
echo "install: make patch rsync time ngspice signoff magic netgen klayout iverilog vvp openroad yosys (slang) python3, numpy scipy matplotlib, ORFS and the SKY130 kit are present"
