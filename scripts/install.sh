#!/usr/bin/env bash
# ==========================================================================
# install.sh  system packages, tools and the Python environment
# ==========================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# System packages
missing=()
for command in make rsync patch gcc; do
    command -v "$command" >/dev/null 2>&1 || missing+=("$command")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# Tools of the machine image
for tool in ngspice sta yosys signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "install: $tool is not on PATH; the chip machine image provides it" >&2
        exit 1
    fi
done
if [ ! -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "install: sky130 device models not found under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi

# ngspice version, of the executable that PATH names and aldric runs
ngspice_version=$(ngspice --version 2>&1 \
                  | sed -n 's/.*ngspice-\([0-9][0-9]*\).*/\1/p' | head -n 1) || true
if [ "$ngspice_version" != 45 ]; then
    echo "install: ngspice at $(command -v ngspice) is version ${ngspice_version:-unknown};" \
         "ngspice-45 is needed" >&2
    exit 1
fi

# Python environment
python=""
for candidate in python3.11 python3; do
    if command -v "$candidate" >/dev/null 2>&1 && \
       "$candidate" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null; then
        python=$candidate
        break
    fi
done
if [ -z "$python" ]; then
    echo "install: Python 3.11 not found" >&2
    exit 1
fi
if ! "$python" -c 'import os, sys, sysconfig
sys.exit(not os.path.isfile(os.path.join(sysconfig.get_paths()["include"], "Python.h")))'; then
    echo "install: the C headers of $python are missing, so the calculator kernel" \
         "cannot be compiled" >&2
    exit 1
fi
if [ ! -x build/venv/bin/python ]; then
    mkdir -p build
    "$python" -m venv build/venv
fi

# The package, with its calculator kernel compiled in place
build/venv/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"
build/venv/bin/python -c 'from aldric.calculator import kernel; kernel()' || {
    echo "install: the compiled calculator kernel does not load" >&2
    exit 1
}
