#!/usr/bin/env bash
# ============================================================================
# run_flow.sh  stock OpenROAD flow on the sequencer
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Every run starts from synthesis, so a stale result never stands in.
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "flow failed, see $work/flow.log" >&2
    exit 1
  }

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 "$root/scripts/flow_report.py" \
  --logs    "$work/logs/ihp-sg13g2/ctrl/base" \
  --reports "$work/reports/ihp-sg13g2/ctrl/base" \
  --rtl     "$root/rtl/ctrl.sv" \
  --netlist "$work/results/ihp-sg13g2/ctrl/base/6_final.v" \
  --sdc     "$root/flow/ctrl.sdc"
