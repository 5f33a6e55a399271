#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# fsm_check.sh    compile and run the self-checking FSM bench in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

folder="${SIGNOFF_DIR:-build/tb}"
mkdir -p "$folder"

iverilog -g2012 -Wall -Wno-timescale -o "$folder/fsm_check.vvp" \
  tb/fsm_check_tb.sv model/cricyc_model.sv rtl/cyclic_fsm.sv
vvp -n "$folder/fsm_check.vvp" | tee "$folder/fsm_check.log"

# vvp exits 0 when its events run out early, so the figure must be there.
grep -q '^failures = [0-9][0-9]*$' "$folder/fsm_check.log" \
  || { echo "fsm_check: the bench ended without its figure" >&2; exit 1; }
