#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=$PWD/build/flow

# TOOLS
# The machine image keeps OpenROAD-flow-scripts in /opt/orfs when FLOW_HOME is not set.
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not point at the OpenROAD-flow-scripts flow folder" >&2
    exit 1
fi
for tool in make yosys openroad klayout /usr/bin/time python3; do
    command -v "$tool" >/dev/null || { echo "flow: missing tool: $tool" >&2; exit 1; }
done

# Start empty each time, so that no report of an earlier run is read as this one's.
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
if ! /usr/bin/time -f '%U %S' -o "$work/cpu_seconds.txt" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" finish \
        >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the ORFS run failed; its log is $work/flow.log" >&2
    exit 1
fi
read -r user system <"$work/cpu_seconds.txt"
awk -v user="$user" -v kernel="$system" \
    'BEGIN { printf "flow CPU time: %.1f s (user %s s, system %s s)\n", user + kernel, user, kernel }' >&2

# FIGURES
python3 -m pautherm.flow_report "$work"
