#!/usr/bin/env bash
# rx_ctrl through the stock ORFS flow on asap7, then each corner's timing on its own
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work="$SIGNOFF_DIR/orfs"
else
    work="$root/build/flow"
fi
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work"
cd "$work"

orfs=(make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      CIEQ_ROOT="$root" NUM_CORES="${FLOW_CORES:-4}")

start=$(date +%s)
"${orfs[@]}" > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow: ORFS failed, see $work/flow.log" >&2; exit 1; }
echo "flow: ORFS took $(( $(date +%s) - start )) s" | tee -a "$work/flow.log"

# corner timing
results="$work/results/asap7/rx_ctrl/base"
reports="$work/reports/asap7/rx_ctrl/base"
for corner in slow fast; do
    variable="${corner^^}_LIB_FILES"
    libs="$("${orfs[@]}" "print-$variable" | sed -n "s/^$variable: //p")"
    [[ -n "$libs" ]] || { echo "flow: no $variable from ORFS" >&2; exit 1; }
    TIMING_LIBS="$libs" TIMING_RESULTS="$results" TIMING_CORNER="$corner" \
        TIMING_REPORT="$reports/rx_ctrl_$corner.rpt" RX_CTRL_SDC="$root/flow/rx_ctrl.sdc" CIEQ_ROOT="$root" \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || { tail -n 40 "$work/timing_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done
echo "flow: done in $(( $(date +%s) - start )) s" | tee -a "$work/flow.log"
