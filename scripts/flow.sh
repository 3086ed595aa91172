#!/bin/sh
set -eu

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"

for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null 2>&1 || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "no flow under FLOW_HOME" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "no sky130_fd_sc_hd under PDK_ROOT" >&2; exit 1; }

# fresh work folder
rm -rf "$work"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
cd "$work"

# The flow's Makefile is run from the work folder, so that nothing lands in FLOW_HOME.
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-1}" finish > flow.log 2>&1 || {
    echo "stock flow failed, last lines of $work/flow.log:" >&2
    tail -20 flow.log >&2
    exit 1
}
echo "flow took $(( $(date +%s) - start )) s, reports in $work/reports/sky130hd/hko_wake/base"
