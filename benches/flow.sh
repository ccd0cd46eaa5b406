#!/bin/sh
# Calibration logic through the stock OpenROAD flow on sky130_fd_sc_hd, then slack at the slow and fast corners.
set -eu
root=$(pwd)
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
derate=5

make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" COCARA_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=2 >"$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; exit 1; }

results="$work/results/sky130hd/cal_fsm/base"
logs="$work/logs/sky130hd/cal_fsm/base"

# ROUTING
python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
missing = [key for key in keys if key not in metrics]
if missing:
    sys.exit(f"flow: no {', '.join(missing)} in the route metrics")
print(f"violations = {sum(int(metrics[key]) for key in keys)}")
PY

# TIMING
for corner in ss_100C_1v60 ff_n40C_1v95; do
  FLOW_RESULTS="$results" DERATE_PCT=$derate CORNER_LIB="$libs/sky130_fd_sc_hd__$corner.lib" \
    openroad -exit -no_init -no_splash "$root/flow/report.tcl" >"$work/slack_$corner.log" 2>&1
  grep '^slack ' "$work/slack_$corner.log" || { echo "flow: no slack at $corner" >&2; exit 1; }
done | awk -v derate=$derate '
  { setup = (NR == 1 || $2 < setup) ? $2 : setup; hold = (NR == 1 || $3 < hold) ? $3 : hold }
  END {
    if (NR != 2) exit 1
    printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\ncorners = %d\nderate_pct = %d\n", setup, hold, NR, derate
  }'
