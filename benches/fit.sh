#!/bin/sh
# ---------------------------------------------------------------------------
# fit.sh  inductor fit bench, committed model left alone
# ---------------------------------------------------------------------------
set -eu
cd "$(dirname "$0")/.."

if [ -n "${SIGNOFF_DIR:-}" ]; then
    folder=$SIGNOFF_DIR
else
    folder=$(mktemp -d)
    trap 'rm -rf "$folder"' EXIT
fi

python3 inductor/fit.py inductor/ind2xm1.csv "$folder/load_inductor.spice"
