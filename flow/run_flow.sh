#!/usr/bin/env bash
# pll_ctrl through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
config=$root/flow/pll_ctrl/config.mk

# check the flow, the kit and the tools
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
for file in "$FLOW_HOME/Makefile" "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"; do
    [ -f "$file" ] || { echo "run_flow: missing $file" >&2; exit 1; }
done
for tool in make openroad yosys; do
    command -v "$tool" > /dev/null || { echo "run_flow: missing tool $tool" >&2; exit 1; }
done

# start from an empty work folder
# Every output of the flow goes under the work folder, and the flow runs from there, because the final report
# writes a scratch file into its current folder.
case "$work" in
    / | "$root" | "$HOME") echo "run_flow: refusing to empty $work" >&2; exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# run to the final report, leaving out the GDS, and name each stage as it starts
# abc can hang under a long TMPDIR.
report=$work/logs/sky130hd/pll_ctrl/base/6_report.log
echo "run_flow: synthesis to final report in $work"
start=$(date +%s)
set +e
TMPDIR=/tmp make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$config" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" "$report" 2>&1 \
    | tee "$work/flow.log" | sed -n -u 's/^Running \(.*\)\.tcl, stage \(.*\)$/run_flow: stage \2 (\1)/p'
status=${PIPESTATUS[0]}
set -e
end=$(date +%s)
echo "run_flow: flow took $(( end - start )) s, exit $status, log $work/flow.log"
if [ "$status" != 0 ]; then
    tail -30 "$work/flow.log" >&2
    exit "$status"
fi
[ -s "$report" ] || { echo "run_flow: the flow ended without $report" >&2; exit 1; }
