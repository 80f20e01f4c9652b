#!/usr/bin/env bash
# dubcp_logic through the stock OpenROAD flow, then post-route timing at slow and fast
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

fail() {
  echo "flow: $*" >&2
  exit 1
}

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
[ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow at $FLOW_HOME"
[ -d "$platform" ] || fail "no ihp-sg13g2 platform under $FLOW_HOME"
openroad=$(command -v openroad) || fail "openroad is not installed"
yosys=$(command -v yosys) || fail "yosys is not installed"

# Every run starts from the sources.
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work/timing"

# The platform's tracks miss the cells' 0.48 by 0.42 um grid, which slows pin access.
cat > "$work/tracks.tcl" <<'TRACKS'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TRACKS

# stock flow through detailed routing
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  MAKE_TRACKS="$work/tracks.tcl" NUM_CORES=2 OPENROAD_EXE="$openroad" YOSYS_EXE="$yosys" \
  route > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" >&2; fail "stock flow failed, see $work/flow.log"; }
flow_seconds=$(( $(date +%s) - start ))

design=ihp-sg13g2/dubcp_logic/base
results=$work/results/$design
logs=$work/logs/$design
reports=$work/reports/$design
[ -f "$results/5_route.odb" ] || fail "no routed design $results/5_route.odb"

# One corner is loaded at a time, so no clock latency mixes the two.
for corner in slow fast; do
  case $corner in
    slow) libs=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libs=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  TIMING_CORNER=$corner TIMING_LIBS=$libs TIMING_ODB=$results/5_route.odb \
    TIMING_SDC=$root/flow/constraint.sdc TIMING_OUT=$work/timing RCX_RULES=$platform/rcx_patterns.rules \
    "$openroad" -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1 \
    || { tail -n 20 "$work/timing/$corner.log" >&2; fail "timing at $corner failed"; }
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
  mkdir -p "$SIGNOFF_DIR/flow"
  cp -r "$work/timing" "$SIGNOFF_DIR/flow/"
  cp "$work/flow.log" "$logs"/*.log "$SIGNOFF_DIR/flow/" 2>/dev/null || true
  cp "$reports"/5_route_drc.rpt "$reports"/synth_stat.txt "$SIGNOFF_DIR/flow/" 2>/dev/null || true
fi

echo "flow: stock flow $flow_seconds s, logs in $work" >&2

# Gray bits into clk_dig: the rise and fall counters of fb (12 each) and the monitor's (15)
python3 "$root/flow/report.py" --slack "$work/timing/slow_slack.rpt" "$work/timing/fast_slack.rpt" \
  --crossing "$work/timing/slow_crossing.rpt" "$work/timing/fast_crossing.rpt" \
  --gray-bits fb=24 fb_monitor=15 \
  --check "$work"/timing/{slow,fast}_{check_setup,electrical}.rpt \
  --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt" --synth "$reports/synth_stat.txt"
