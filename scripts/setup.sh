#!/usr/bin/env bash
# Install what the project uses
set -euo pipefail

# Check the tools that come with the machine
for tool in ngspice signoff yosys iverilog; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not on PATH; the project needs it" >&2
    exit 1
  fi
done
echo "setup: $(ngspice -v 2>&1 | grep -m1 ngspice- | tr -d '*')"

# Install system packages
missing=""
for tool in make patch; do
  command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
  echo "setup: installing$missing"
  apt-get update -q && apt-get install -y -q $missing
fi

# Install Python packages
# A system Python marked as externally managed refuses a plain pip install, so fall back to
# --break-system-packages and then to Debian's own packages.
if ! python3 -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null; then
  python3 -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt \
    || python3 -m pip install -q --no-cache-dir --disable-pip-version-check --break-system-packages -r requirements.txt \
    || { apt-get update -q && apt-get install -y -q python3-numpy python3-scipy python3-pytest python3-matplotlib; }
fi
python3 -c "import numpy, scipy, pytest, matplotlib"
echo "setup: python packages ready ($(python3 --version))"
