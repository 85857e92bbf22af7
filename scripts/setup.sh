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

# python packages
python3 -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

# tools that no registry serves: present or fail
for tool in ngspice signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
