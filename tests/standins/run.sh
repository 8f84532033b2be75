#!/usr/bin/env bash
# Runs one bench of bench/wurrel.tcl outside signoff, on the behavioural stand-ins or on the
# transistor blocks, at the typical corner, for debugging the bench itself.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bench=${1:?usage: tests/standins/run.sh BENCH [standins|blocks|swap:CELL,CELL] [tt|ss|ff]}
netlist_kind=${2:-standins}
corner=${3:-tt}
case $corner in
  tt) process=TT vdd=0.70 temp=25 scale=1.0 ;;
  ss) process=SS vdd=0.665 temp=105 scale=1.2 ;;
  ff) process=FF vdd=0.735 temp=0 scale=0.8 ;;
  *) echo "unknown corner $corner: tt, ss or ff" >&2; exit 2 ;;
esac
folder=$root/build/standins/$bench-${netlist_kind//[:,]/_}-$corner
rm -rf "$folder"
mkdir -p "$folder"
cat > "$folder/header.spice" <<HEADER
.include $PDK_ROOT/asap7/models/ngspice/7nm_$process.pm
.option seed=1
.temp $temp
.param vdd=$vdd
.param rscale=$scale
.param cscale=$scale
HEADER
# ngspice keeps the first definition of a subcircuit, so the transistor blocks named in
# "swap:rx_a,rx_b" come ahead of the stand-ins and replace them.
case $netlist_kind in
  standins) echo ".include $root/tests/standins/standins.sp" > "$folder/cells.spice" ;;
  blocks) for cell in rx_term rx_ctle rx_summer rx_slicer rx_errslicer rx_demux rx_clkbuf; do
            cat "$root/blocks/$cell.sp"; done > "$folder/cells.spice" ;;
  swap:*) IFS=, read -r -a swapped <<< "${netlist_kind#swap:}"
          for cell in "${swapped[@]}"; do
            [ -f "$root/blocks/$cell.sp" ] || { echo "no block $cell" >&2; exit 2; }
            cat "$root/blocks/$cell.sp"
          done > "$folder/cells.spice"
          echo ".include $root/tests/standins/standins.sp" >> "$folder/cells.spice" ;;
  *) echo "unknown netlist kind $netlist_kind: standins, blocks or swap:CELL,CELL" >&2; exit 2 ;;
esac
printf 'set num_threads=1\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$folder/.spiceinit"
cd "$root"
SPICE_USERINIT_DIR=$folder SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=${process,,} SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_RSCALE=$scale SIGNOFF_CSCALE=$scale \
  tclsh bench/wurrel.tcl "$bench"
