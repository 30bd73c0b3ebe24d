#!/usr/bin/env bash
# thetasf_sar through the stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform
# ihp-sg13g2), synthesised, placed, clock tree built, routed and finished, timed at the flow's
# slow and fast corners with a 5 % derate (flow/config.mk, flow/thetasf_sar.sdc); then the
# flow's KLayout DRC on the final GDS, and the figures read from the flow's reports
# (flow/figures.py). Everything the flow writes goes under OUTDIR (its WORK_HOME).
# Usage: flow/run.sh OUTDIR
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: flow/run.sh OUTDIR" >&2; exit 2; }
here="$(cd "$(dirname "$0")" && pwd)"
mkdir -p "$1"
out="$(cd "$1" && pwd)"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no stock flow at FLOW_HOME=$FLOW_HOME" >&2; exit 1; }

# a fresh run: no report of an earlier run is ever read
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/flow.log"
# The flow runs in a clean environment (only PATH, HOME and FLOW_HOME), so that no variable
# of the caller's changes a setting of flow/config.mk or of the flow's defaults; two threads
# always: the same result on any machine, and room on a two-core one.
cd "$out"
TIMEFORMAT='flow: %R s elapsed, %U s user + %S s system CPU (the stock flow and its DRC)'
set +e
{ time env -i PATH="$PATH" HOME="${HOME:-$out}" FLOW_HOME="$FLOW_HOME" make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" NUM_CORES=2 finish drc \
    > "$out/flow.log" 2>&1; } 2>&1
rc=$?
set -e
if [ $rc -ne 0 ]; then
  tail -40 "$out/flow.log"
  echo "flow: the stock flow failed (exit $rc); its log is $out/flow.log" >&2
  exit 1
fi
# The kit's clock gates in the final netlist: the design's two instances of sg13g2_lgcp_1 (not
# a model synthesised into a latch and a gate: no latch cell at all)
net="$out/results/ihp-sg13g2/thetasf_sar/base/6_final.v"
[ -f "$net" ] || { echo "flow: no final netlist $net" >&2; exit 1; }
ngates=$(grep -cE '^ *sg13g2_lgcp_1 +u_cg_(state|period) ' "$net" || true)
nlatch=$(grep -cE '^ *sg13g2_(dl[hl]|dll)[a-z0-9_]* ' "$net" || true)
[ "$ngates" = 2 ] && [ "$nlatch" = 0 ] \
  || { echo "flow: $ngates of the kit's clock gates (u_cg_state, u_cg_period) and $nlatch latch cells in $net (2 and 0 expected)" >&2; exit 1; }
echo "flow: the kit's clock gate sg13g2_lgcp_1 in the final netlist: u_cg_state, u_cg_period"
python3 "$here/figures.py" "$out"
