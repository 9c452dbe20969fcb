#!/usr/bin/env bash
# eucvec_dec through the kit's stock ORFS flow on sky130hd (flow/config.mk, flow/eucvec_dec.sdc),
# then the routed netlist timed with its parasitics at each Liberty view alone (flow/sta.tcl), and
# the figures printed as "name = number" by meas.flow. The slow corner is ss at 1.60 V, hot and
# cold; the fast corner ff at 1.95 V, cold and hot: each figure is the worse of its two views.
# usage: flow/run.sh [WORK]   (WORK: the flow's folder under build/, build/flow by default; emptied)
# A failed step, or a missing or garbled report, exits non-zero with no figure printed.
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(realpath -m "${1:-build/flow}")
case $work in "$PWD"/build/?*) ;; *) echo "flow: $work is not under build/" >&2; exit 1 ;; esac
: "${FLOW_HOME:?is not set}" "${PDK_ROOT:?is not set}"
for tool in make yosys openroad sta klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on this machine" >&2; exit 1; }
done
rm -rf "$work"
mkdir -p "$work/sta"
start=$(date +%s)

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the ORFS flow failed (log: $work/flow.log)" >&2
  exit 1
fi

results=$work/results/sky130hd/eucvec_dec/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow=(ss_100C_1v60 ss_n40C_1v60)
fast=(ff_n40C_1v95 ff_100C_1v95)
for view in "${slow[@]}" "${fast[@]}"; do
  if ! STA_LIB=$lib/sky130_fd_sc_hd__$view.lib STA_RESULTS=$results STA_REPORT=$work/sta/$view.rpt \
      sta -no_init -no_splash -exit flow/sta.tcl > "$work/sta/$view.log" 2>&1; then
    tail -n 20 "$work/sta/$view.log" >&2
    echo "flow: timing at $view failed (log: $work/sta/$view.log)" >&2
    exit 1
  fi
done
echo "flow: wall time $(( $(date +%s) - start )) s, in $work" >&2

slow_reports=() fast_reports=()
for view in "${slow[@]}"; do slow_reports+=("$work/sta/$view.rpt"); done
for view in "${fast[@]}"; do fast_reports+=("$work/sta/$view.rpt"); done
python3 -m meas.flow --reports "$work/reports/sky130hd/eucvec_dec/base" --logs "$work/logs/sky130hd/eucvec_dec/base" \
  --slow "${slow_reports[@]}" --fast "${fast_reports[@]}"
