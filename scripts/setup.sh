#!/usr/bin/env bash
# Set-up on a fresh machine
set -euo pipefail

# install make when absent
if ! command -v make >/dev/null 2>&1; then
    echo "setup: installing make"
    apt-get update -qq
    apt-get install -y -qq make
fi

# check the tools the flow runs
for tool in ngspice signoff python3; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
    echo "setup: the IHP SG13G2 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi

# install the Python packages
echo "setup: installing Python packages"
python3 -m pip install --quiet --disable-pip-version-check -r "$(dirname "$0")/../requirements.txt"
