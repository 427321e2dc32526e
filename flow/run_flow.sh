#!/usr/bin/env bash
# tdc_engine through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export FLOW_HOME=$flow_home
base=ihp-sg13g2/tdc_engine/base
results=$work/results/$base
lib=$flow_home/platforms/ihp-sg13g2/lib
sta=$work/sta

# Run the flow to the routed database on two cores
echo "flow: running ORFS in $work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$sta"
mkdir -p "$sta"
status=0
TIMEFORMAT='wall %R s, user %U s, sys %S s'
{ time make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish >"$work/flow.log" 2>&1 || status=$?; } 2>"$work/flow_time.txt"
if [ "$status" -ne 0 ] || [ ! -s "$results/6_final.odb" ] || [ ! -s "$results/6_final.spef" ]; then
  tail -n 30 "$work/flow.log"
  echo "flow: ORFS failed (status $status)" >&2
  exit 1
fi
echo "flow: ORFS took $(cat "$work/flow_time.txt")"

export ODB=$results/6_final.odb
export SDC=$root/flow/tdc_engine.sdc
export OUT=$sta

# Scale the nominal extraction to max and min RC
# Capacitance x1.12 at slow and x0.88 at fast, resistance as extracted, as sign-off scales it.
for scale in 1.12 0.88; do
  sed "0,/^\*C_UNIT 1 PF/s//*C_UNIT $scale PF/" "$results/6_final.spef" >"$sta/c$scale.spef"
  grep -q "^\*C_UNIT $scale PF" "$sta/c$scale.spef" || { echo "flow: no C_UNIT line in the SPEF" >&2; exit 1; }
done

# Time each corner in its own session
for corner in slow fast; do
  case $corner in
    slow) export CORNER_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib SPEF=$sta/c1.12.spef ;;
    fast) export CORNER_LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib SPEF=$sta/c0.88.spef ;;
  esac
  echo "flow: timing the $corner corner"
  CORNER_NAME=$corner openroad -no_init -no_splash -threads 2 -exit "$root/flow/corner.tcl" \
    >"$sta/$corner.log" 2>&1 || { tail -n 20 "$sta/$corner.log"; echo "flow: $corner timing failed" >&2; exit 1; }
  grep -E '^(corner|mean clock|worst slack|tns)' "$sta/$corner.log"
done

# Record the engine's run-mode activity
echo "flow: simulating run mode for activity"
iverilog -g2012 -Wall -Wno-timescale -o "$sta/run_mode_tb.vvp" \
  "$root/rtl/tdc_engine.sv" "$root/rtl/tdc_clock_gate.sv" "$root/flow/run_mode_tb.sv"
vvp -n "$sta/run_mode_tb.vvp" +vcd="$sta/run_mode.vcd" >"$sta/run_mode.log" 2>&1 \
  || { cat "$sta/run_mode.log"; echo "flow: run-mode simulation failed" >&2; exit 1; }
grep '^run_mode_tb' "$sta/run_mode.log"

# Report run-mode power at typical with nominal RC
echo "flow: run-mode power at the typical corner"
CORNER_LIB=$lib/sg13g2_stdcell_typ_1p20V_25C.lib SPEF=$results/6_final.spef \
VCD=$sta/run_mode.vcd VCD_SCOPE=run_mode_tb/dut \
  openroad -no_init -no_splash -threads 2 -exit "$root/flow/power.tcl" >"$sta/power.log" 2>&1 \
  || { tail -n 20 "$sta/power.log"; echo "flow: power report failed" >&2; exit 1; }
grep -E '^(vcd|unannotated|cells|fill cells|Design area|Sequential|Combinational|Clock|Total)' "$sta/power.log"

# Print the figures
cd "$root"
python3 -m flow.figures \
  --corner slow "$sta/slow.log" --corner fast "$sta/fast.log" \
  --drc "$work/reports/$base/5_route_drc.rpt" --route-log "$work/logs/$base/5_2_route.log" \
  --power "$sta/power.log" \
  --activity "run-mode simulation of 2000 random codes on the main line with a table loaded"
