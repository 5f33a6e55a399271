#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# fsm_reset.sh    compile and run the FSM reset bench in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

folder="${SIGNOFF_DIR:-build/tb}"
mkdir -p "$folder"

iverilog -g2012 -Wall -Wno-timescale -o "$folder/fsm_reset.vvp" \
  tb/fsm_reset_tb.sv rtl/cyclic_fsm.sv
vvp -n "$folder/fsm_reset.vvp" | tee "$folder/fsm_reset.log"

# vvp exits 0 when its events run out early, so the figure must be there.
tail -n 2 "$folder/fsm_reset.log" | grep -q '^unknown_outputs = [0-9][0-9]*$' \
  || { echo "fsm_reset: the bench ended without its figure" >&2; exit 1; }
