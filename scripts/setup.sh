#!/usr/bin/env bash
# Project set-up
set -euo pipefail

# Check the tools that come with the machine image
missing=0
for tool in ngspice iverilog signoff python3 make; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not on PATH" >&2
    missing=1
  fi
done
if [ ! -e /usr/local/lib/ngspice/ivlng.so ] && [ ! -e /usr/lib/ngspice/ivlng.so ]; then
  echo "setup: ngspice's ivlng.so (d_cosim with Icarus) is missing" >&2
  missing=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "setup: PDK_ROOT must hold ihp-sg13g2" >&2
  missing=1
fi
[ "$missing" = 0 ] || exit 1

# Install the Python packages the project imports
python3 - <<'PY' || python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
import numpy, pytest, matplotlib
PY
echo "setup: tools and packages present"
