#!/usr/bin/env bash
# installs what the project's make targets use, then runs make with the given targets
set -euo pipefail
cd "$(dirname "$0")/.."

export DEBIAN_FRONTEND=noninteractive
if [ "$(id -u)" -eq 0 ]; then
    apt-get update -qq
    apt-get install -y -qq make rsync patch >/dev/null
else
    sudo apt-get update -qq
    sudo apt-get install -y -qq make rsync patch >/dev/null
fi
python3 -m pip install -q -r requirements.txt

# ngspice, openvaf, verilator, iverilog and signoff come with the machine, not from a registry
for tool in ngspice openvaf verilator iverilog signoff; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

exec make "$@"
