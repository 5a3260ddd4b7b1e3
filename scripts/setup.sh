#!/usr/bin/env bash
# Tool set-up from Debian's packages
set -euo pipefail

# Install what is missing
need=()
command -v tclsh >/dev/null || need+=(tcl)
command -v make >/dev/null || need+=(make)
command -v rsync >/dev/null || need+=(rsync)
command -v ngspice >/dev/null || need+=(ngspice)
command -v iverilog >/dev/null || need+=(iverilog)
command -v magic >/dev/null || need+=(magic)
command -v yosys >/dev/null || need+=(yosys)
command -v gnuplot >/dev/null || need+=(gnuplot-nox)
if ((${#need[@]})); then
    echo "installing: ${need[*]}"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need[@]}"
fi

# Check what no package brings
for tool in signoff ngspice yosys iverilog magic tclsh openroad klayout make; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
[[ -d ${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2 ]] || { echo "missing flow: ${FLOW_HOME:-/opt/orfs/flow}"; exit 1; }
[[ -d ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2 ]] || { echo "missing kit: ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2"; exit 1; }
echo "tools ready"
