#!/bin/sh
# Calibration engine testbench run
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/engine"
mkdir -p "$out"

echo "compiling tdc_engine testbench"
iverilog -g2012 -Wall -Wno-timescale -o "$out/tb_tdc_engine.vvp" \
  "$root/rtl/tdc_engine.sv" "$root/rtl/tdc_clock_gate.sv" "$root/tests/engine/tb_tdc_engine.sv"

echo "running tdc_engine testbench"
vvp -n "$out/tb_tdc_engine.vvp" | tee "$out/tb_tdc_engine.log"

# The testbench always ends with $finish, so the summary line sets the exit status.
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/tb_tdc_engine.log" | tail -n 1)
case "$summary" in
  *" 0 failed") exit 0 ;;
  *) exit 1 ;;
esac
