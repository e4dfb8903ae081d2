#!/usr/bin/env bash
# Stock OpenROAD flow of test_control, then its routing violations and slacks at each corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-${1:?give a run folder outside the repository}}
mkdir -p "$run"
run=$(cd "$run" && pwd)

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NUM_CORES=${NUM_CORES:-2}
# yosys-abc can hang when TMPDIR points elsewhere
export TMPDIR=/tmp

work="$run/orfs"
logs="$work/logs/ihp-sg13g2/test_control/base"
results="$work/results/ihp-sg13g2/test_control/base"

# flow
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$run/flow.log" 2>&1; then
  tail -40 "$run/flow.log"
  echo "the OpenROAD flow failed; see $run/flow.log"
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"

# sign-off timing, one corner loaded at a time
platform="$FLOW_HOME/platforms/ihp-sg13g2"
for corner in slow fast; do
  case $corner in
    slow) lib="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  CORNER=$corner LIBERTY="$lib" ODB="$results/6_final.odb" SDC="$results/6_final.sdc" \
    SPEF="$results/6_final.spef" \
    openroad -exit -no_init "$root/flow/timing.tcl" > "$run/timing_$corner.log" 2>&1 || {
      tail -20 "$run/timing_$corner.log"
      echo "timing at the $corner corner failed"
      exit 1
    }
done

python3 -m karif.flow_figures "$logs/5_2_route.log" "$run/timing_slow.log" "$run/timing_fast.log"
