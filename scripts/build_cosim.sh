#!/bin/sh
# d_cosim library for the calibration engine
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
scripts=${NGSPICE_SCRIPTS:-$(dirname "$(command -v ngspice)")/../share/ngspice/scripts}
scripts=$(cd "$scripts" && pwd)

echo "preparing $out"
mkdir -p "$out"
rm -rf "$out/shim" "$out/tdc_engine_cosim_obj_dir" "$out/tdc_engine_cosim.so"

# Patched shim
# The stock shim builds its bit masks from an int, which breaks every input above
# bit 31 of the 42-bit vector. Widen the masks to 64 bits in a private copy and put
# it ahead of the installed one on the ngspice source path.
echo "patching the verilator shim from $scripts/src"
mkdir -p "$out/shim"
cp "$scripts/src/verilator_main.cpp" "$out/shim/"
cp -R "$scripts/src/ngspice" "$out/shim/"
sed 's/(1 << /(1ULL << /g' "$scripts/src/verilator_shim.cpp" >"$out/shim/verilator_shim.cpp"
if grep -q '(1 << ' "$out/shim/verilator_shim.cpp"; then
  echo "shim patch incomplete" >&2
  exit 1
fi
# ngspice lowers the case of a plain set, so a path with capitals would miss the
# patched shim and vlnggen would quietly take the stock one; setcs keeps it.
printf 'setcs sourcepath = ( %s $sourcepath )\n' "$out/shim" >"$out/.spiceinit"

# Drop the caller's compiler flags so that host tuning such as -march=native cannot
# reach the library.
unset CFLAGS CXXFLAGS CPPFLAGS LDFLAGS MAKEFLAGS

# vlnggen names its library after the first .v source it is given, so the wrapper
# is passed under that extension. Verilator reads it as SystemVerilog all the same.
ln -sf "$root/rtl/tdc_engine_cosim.sv" "$out/tdc_engine_cosim.v"

echo "building with vlnggen"
cd "$out"
ngspice vlnggen -- --top-module tdc_engine_cosim --build-jobs 2 \
  tdc_engine_cosim.v "$root/rtl/tdc_engine.sv" "$root/rtl/tdc_clock_gate.sv" </dev/null >vlnggen.log 2>&1 || true

if [ ! -s tdc_engine_cosim.so ]; then
  cat vlnggen.log
  echo "vlnggen produced no library" >&2
  exit 1
fi
if ! grep -q -- "-c -o verilator_shim.o $out/shim/verilator_shim.cpp" vlnggen.log; then
  cat vlnggen.log
  echo "vlnggen did not compile the patched shim" >&2
  exit 1
fi
echo "built $out/tdc_engine_cosim.so"
