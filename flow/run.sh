#!/usr/bin/env bash
# trim_sar through the kit's stock OpenROAD flow, in build/flow; prints the routed design's figures
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
design="ihp-sg13g2/trim_sar/base"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
  echo "flow: no OpenROAD-flow-scripts with the ihp-sg13g2 platform at FLOW_HOME='${FLOW_HOME:-}'" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The flow's log goes to a file; its tail is shown if a step fails.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

python3 "$root/tools/flow_figures.py" --logs "$work/logs/$design" --reports "$work/reports/$design"
