#!/usr/bin/env bash
# Stock OpenROAD flow for the band search on sky130hd, in $SIGNOFF_DIR or the folder given
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$root"

# under signoff, the macro it runs must carry the pins that the routed logic drives
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  python3 bench/logic/pins.py "$SIGNOFF_NETLIST"
fi

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/vco_band_search/base
reports=$work/reports/sky130hd/vco_band_search/base

# Yosys and KLayout keep state in the home folder, and the tools write some files into the
# current folder, so both are moved into the work folder.
export XDG_STATE_HOME=$work/state
export KLAYOUT_HOME=$work/klayout
mkdir -p "$XDG_STATE_HOME" "$KLAYOUT_HOME"

# flow
# Make would take an earlier run's results as up to date, so every run starts clean.
cd "$work"
rm -rf logs objects reports results
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# figures at each corner
for corner in slow fast; do
  case $corner in
    slow) liberty=$liberty_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) liberty=$liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  if ! FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
      FLOW_SDC=$root/flow/constraint.sdc \
      openroad -no_init -exit -threads 2 "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1; then
    tail -30 "$work/report_$corner.log" >&2
    echo "report at the $corner corner failed, see $work/report_$corner.log" >&2
    exit 1
  fi
done

# One line for each figure, taken from the log that must hold it.
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$log" || true)
  if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
    echo "$name: not read from $log" >&2
    exit 1
  fi
  echo "$lines"
}

# The router writes its report even when it is clean, so a missing one is a failure. Its count
# must agree with the last one in the router's log.
drc_report=$reports/5_route_drc.rpt
route_log=$work/logs/sky130hd/vco_band_search/base/5_2_route.log
if [ ! -f "$drc_report" ]; then
  echo "no route DRC report at $drc_report" >&2
  exit 1
fi
drc=$(grep -c '^ *violation type' "$drc_report" || true)
logged=$(grep -oE 'Number of violations = [0-9]+' "$route_log" | tail -1 | grep -oE '[0-9]+$' || true)
if [ "$drc" != "$logged" ]; then
  echo "route DRC report holds $drc violations, the router's log ${logged:-none}" >&2
  exit 1
fi
echo "flow_drc_violations = $drc"

figure flow_antenna_violations "$work/report_slow.log"
figure flow_setup_slack_slow_ns "$work/report_slow.log"
figure flow_hold_slack_slow_ns "$work/report_slow.log"
figure flow_setup_slack_fast_ns "$work/report_fast.log"
figure flow_hold_slack_fast_ns "$work/report_fast.log"
figure flow_cells "$work/report_slow.log"
figure flow_core_area_um2 "$work/report_slow.log"
