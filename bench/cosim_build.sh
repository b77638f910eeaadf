#!/bin/bash
# d_cosim library of the controller
# usage: bash bench/cosim_build.sh DIR, which writes DIR/dll_ctrl_cosim.so
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
fail() {
    echo "cosim build: $*" >&2
    exit 1
}
[ $# -eq 1 ] || fail "usage: bash bench/cosim_build.sh DIR"
for tool in ngspice verilator g++; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
for source in rtl/dll_ctrl_cosim.sv rtl/dll_ctrl.sv; do
    [ -f "$root/$source" ] || fail "$source is missing"
done
mkdir -p "$1" && cd "$1" || fail "cannot enter $1"

# Widen the shifts of ngspice's Verilator shim
# The stock shim sets and reads port bits with (1 << bit) on an int, which is undefined from bit
# 32 on and sign-extends bit 31 into the upper word, so din[33:0] would scramble clk, rst_n and
# enable. vlnggen takes the shim from ./src before its own, so a copy with 64-bit shifts goes there.
shim_dir=$(dirname "$(dirname "$(command -v ngspice)")")/share/ngspice/scripts/src
[ -f "$shim_dir/verilator_shim.cpp" ] || fail "no verilator_shim.cpp under $shim_dir"
echo "cosim build: copying the Verilator shim from $shim_dir with 64-bit bit shifts" >&2
rm -rf src
mkdir -p src
cp -r "$shim_dir/ngspice" "$shim_dir/verilator_main.cpp" src/ || fail "cannot copy the shim's sources"
sed 's/(1 << /((uint64_t)1 << /g' "$shim_dir/verilator_shim.cpp" > src/verilator_shim.cpp
widened=$(grep -c '(uint64_t)1 << ' src/verilator_shim.cpp)
[ "$widened" -gt 0 ] || fail "the shim's bit shifts were not found, so the widening no longer applies"
! grep -q '[^)]1 << ' src/verilator_shim.cpp || fail "an int shift is left in src/verilator_shim.cpp"

# Build the model library
# vlnggen names the library after the first argument ending in .v, hence the link.
echo "cosim build: building dll_ctrl_cosim.so with ngspice vlnggen in $(pwd)" >&2
rm -rf dll_ctrl_cosim_obj_dir dll_ctrl_cosim.so
ln -sf "$root/rtl/dll_ctrl_cosim.sv" dll_ctrl_cosim.v
ngspice vlnggen -- -j 1 --top-module dll_ctrl_cosim dll_ctrl_cosim.v "$root/rtl/dll_ctrl.sv" \
    > vlnggen.log 2>&1 || fail "vlnggen failed, see $(pwd)/vlnggen.log"
[ -f dll_ctrl_cosim.so ] || fail "vlnggen wrote no dll_ctrl_cosim.so, see $(pwd)/vlnggen.log"
grep -q -- "-I\.\./\./src" vlnggen.log || fail "vlnggen did not build with the widened shim in $(pwd)/src"
