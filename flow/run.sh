#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:=/opt/orfs/flow}"
work=build/flow
stage=ihp-sg13g2/arl_ctrl/base

for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "flow: no ORFS under $FLOW_HOME" >&2; exit 1; }

# Old reports must never be read as this run's.
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

# STOCK FLOW
# make runs inside build/flow, since some steps write to their working folder.
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME=. FLOW_HOME="$FLOW_HOME" NUM_CORES=2 finish) >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: a step of the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: finished in $((SECONDS - start)) s" >&2

# A constraint that names nothing is only a warning to the timer.
if grep '\[WARNING STA-' "$work/flow.log" >&2; then
    echo "flow: the timer warned about the constraints, see $work/flow.log" >&2
    exit 1
fi

# Keep the log and the reports read beside the bench's own log.
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    cp "$work/flow.log" "$work/reports/$stage"/{6_finish.rpt,6_finish_corners.rpt,5_route_drc.rpt} "$SIGNOFF_DIR/"
fi

# FIGURES
PYTHONPATH=python python3 -m arl.flow_reports \
    --logs "$work/logs/$stage" --reports "$work/reports/$stage"
