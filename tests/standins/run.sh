#!/usr/bin/env bash
# Runs one bench of bench/wurrel.tcl outside signoff, on the behavioural stand-ins or on the
# transistor blocks, at the typical corner, for debugging the bench itself.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bench=${1:?usage: tests/standins/run.sh BENCH [standins|blocks]}
netlist_kind=${2:-standins}
folder=$root/build/standins/$bench-${netlist_kind//[:,]/_}
rm -rf "$folder"
mkdir -p "$folder"
cat > "$folder/header.spice" <<HEADER
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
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
SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=0.7 SIGNOFF_TEMP=25 SIGNOFF_RSCALE=1.0 SIGNOFF_CSCALE=1.0 \
  tclsh bench/wurrel.tcl "$bench"
