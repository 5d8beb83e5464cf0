#!/usr/bin/env bash
# Set-up on a fresh machine
set -euo pipefail
cd "$(dirname "$0")/.."
venv=build/venv

# install the Debian packages the flow needs
missing=()
command -v make >/dev/null 2>&1 || missing+=(make)
python3 -c "import ensurepip, venv" >/dev/null 2>&1 || missing+=(python3-venv)
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}"
fi

# check the tools the flow runs
for tool in ngspice signoff python3 magic netgen; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
    echo "setup: the IHP SG13G2 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi

# install the Python packages into the project's own environment
# The system python3 of a Debian machine refuses pip installs (PEP 668).
if [ ! -x "$venv/bin/python" ]; then
    echo "setup: creating $venv"
    python3 -m venv "$venv"
fi
echo "setup: installing Python packages into $venv"
"$venv/bin/python" -m pip install --quiet --disable-pip-version-check -r requirements.txt
touch "$venv/installed"
