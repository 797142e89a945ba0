#!/usr/bin/env bash
# Installs what ELBIQ's build and tests use and the machine may lack: Debian's pytest and NumPy for
# /usr/bin/python3 (and Matplotlib for `make plots`), Icarus and Verilator's compiler needs. The kit's tools (ngspice, Verilator, Icarus,
# signoff) are part of the machine. Nothing is fetched but Debian packages, by name.
set -euo pipefail
need=()
/usr/bin/python3 -c 'import numpy' 2>/dev/null || need+=(python3-numpy)
/usr/bin/python3 -c 'import pytest' 2>/dev/null || need+=(python3-pytest)
/usr/bin/python3 -c 'import matplotlib' 2>/dev/null || need+=(python3-matplotlib)
command -v g++ >/dev/null || need+=(g++)
command -v make >/dev/null || need+=(make)
if [ ${#need[@]} -gt 0 ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${need[@]}"
fi
for tool in ngspice verilator iverilog vvp signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is missing on this machine" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the IHP SG13G2 kit is missing" >&2; exit 1; }
echo "setup: ready"
