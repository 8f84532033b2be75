#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
out=${1:-build/logic}
rtl=${RTL_DIR:-rtl}
jobs=${JOBS:-2}

# packages first
sources=$(ls "$rtl"/*_pkg.sv 2>/dev/null || true)
sources="$sources $(ls "$rtl"/*.sv | grep -v '_pkg\.sv$')"
mkdir -p "$out"
out=$(cd "$out" && pwd)
root=$(pwd)
make_flags="OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2"

# FIRMWARE
gcc -O2 -Wall -Werror -std=c11 -c fw/wurrel_fw.c -o "$out/wurrel_fw.o"

# HARNESSES
# The training harness reads the loops' sample enables and held codes inside the logic.
verilator --cc --exe --build -j "$jobs" -O2 --top-module wurrel_dig -Wno-fatal --public-flat-rw \
  -CFLAGS "-std=c++17 -I$root/tb -I$root/fw" \
  -MAKEFLAGS "$make_flags" -Mdir "$out/train" -o "$out/wurrel_train" \
  $sources tb/wurrel_train.cpp tb/dig.cpp tb/lane.cpp tb/model_table.cpp "$out/wurrel_fw.o"
verilator --cc --exe --build -j "$jobs" -O2 --top-module wurrel_dig -Wno-fatal \
  -CFLAGS "-std=c++17 -I$root/tb" \
  -MAKEFLAGS "$make_flags" -Mdir "$out/replay" -o "$out/wurrel_replay" \
  $sources tb/wurrel_replay.cpp tb/dig.cpp

# CHECKS
g++ -O2 -Wall -Wextra -Werror -std=c++17 -Itb tb/lane_test.cpp tb/lane.cpp tb/model_table.cpp -o "$out/lane_test"
python3 tb/selftest.py "$out"
