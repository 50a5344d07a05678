#!/usr/bin/env bash
# Install what the channel and the tests need
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages for tools the machine lacks
# signoff, the IHP kit and the stock OpenROAD flow come with the project's
# machines and are only checked here.
missing=()
for tool in make iverilog verilator ngspice python3; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "install: Debian packages for ${missing[*]}"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq make iverilog verilator ngspice python3 python3-pip
fi
for tool in make iverilog verilator ngspice python3 signoff; do
    command -v "$tool" >/dev/null || { echo "install: $tool is not installed" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "install: the IHP SG13G2 kit is missing" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "install: the stock OpenROAD flow is missing" >&2; exit 1; }

# Python packages of the measurement code and its tests
# A Debian system Python refuses pip, so its own packages are taken there instead.
if ! python3 -c "import numpy, pytest" 2>/dev/null; then
    echo "install: Python packages from requirements.txt"
    if ! python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt; then
        echo "install: pip refused, taking python3-numpy and python3-pytest from Debian"
        export DEBIAN_FRONTEND=noninteractive
        apt-get update -qq
        apt-get install -y -qq python3-numpy python3-pytest
    fi
    python3 -c "import numpy, pytest" || { echo "install: numpy or pytest is still missing" >&2; exit 1; }
fi
echo "install: tools and packages present"
