#!/usr/bin/env bash
# Installs what the project uses on a fresh machine of this kind, and fails if a tool cannot be had.
set -euo pipefail

# DEBIAN PACKAGES
if command -v apt-get >/dev/null; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq make coreutils >/dev/null
fi

# PYTHON PACKAGES
# matplotlib draws the datasheet plots, and numpy carries the model and its tests. A Python that is
# managed by the distribution refuses pip, so its own packages are taken from apt instead.
python_packages() { python3 -c "import numpy, matplotlib" 2>/dev/null; }
if ! python_packages; then
  python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib numpy \
    || { command -v apt-get >/dev/null && apt-get install -y -qq python3-numpy python3-matplotlib >/dev/null; } \
    || true
fi
if ! python_packages; then
  echo "setup: python3 has no numpy or matplotlib, and neither pip nor apt could install them" >&2
  exit 1
fi

# TOOLS THAT COME WITH THE MACHINE
# ngspice with d_cosim, Icarus Verilog with libvvp, Magic, Netgen, KLayout, Yosys, OpenROAD and the
# OpenROAD flow scripts are built for this machine, and signoff is its sign-off command. None has a
# package, so their absence stops the set-up here.
missing=0
for tool in ngspice iverilog vvp magic netgen klayout yosys openroad signoff; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not installed" >&2
    missing=1
  fi
done
# The code models lie beside ngspice's own installation, in lib/ngspice under its prefix.
code_models=$(dirname "$(command -v ngspice 2>/dev/null || echo .)")/../lib/ngspice
for library in ivlng.so ivlng.vpi; do
  if [ ! -f "$code_models/$library" ]; then
    echo "setup: ngspice's $library for d_cosim is not installed" >&2
    missing=1
  fi
done
if ! "${PYTHON_EXE:-python3}" -c "import klayout.db" 2>/dev/null; then
  echo "setup: ${PYTHON_EXE:-python3} has no klayout module" >&2
  missing=1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "setup: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
  missing=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "setup: PDK_ROOT does not hold sky130A" >&2
  missing=1
fi
exit $missing
