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
    # Icarus 13 stands first on this machine's PATH; Debian's release serves where it does not
    command -v iverilog >/dev/null 2>&1 || apt-get install -y -qq iverilog=12.0-2+b1 >/dev/null
fi

# python packages, pinned
# Newer numpy or scipy move the fitted load model in its seventh digit.
python3 -m pip install -q --disable-pip-version-check \
    numpy==2.4.6 scipy==1.17.1 pytest==9.2.0 matplotlib==3.11.2 klayout==0.30.12

# tools the project needs: present or fail
for tool in ngspice iverilog signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
