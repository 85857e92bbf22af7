#!/bin/sh
# ---------------------------------------------------------------------------
# setup.sh  installs the packages that duclna's builds and tests use
# ---------------------------------------------------------------------------
set -eu

# system packages
if command -v apt-get >/dev/null 2>&1; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq make patch >/dev/null
fi

# python packages, pinned
# Newer numpy or scipy move the fitted load model in its seventh digit.
python3 -m pip install -q --disable-pip-version-check \
    numpy==2.4.6 scipy==1.17.1 pytest==9.2.0 matplotlib==3.11.2 klayout==0.30.12

# tools the project needs: present or fail
for tool in ngspice iverilog signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done

# Icarus 12, Debian's, cannot read the model's parameters file ($fgets into a string)
iverilog -V 2>/dev/null | head -n 1 | grep -Eq "version (1[3-9]|[2-9][0-9])\." \
    || { echo "setup: the model needs Icarus Verilog 13 or newer" >&2; exit 1; }
