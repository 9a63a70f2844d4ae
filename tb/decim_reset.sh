#!/usr/bin/env bash
# Hosta sinc3 reset test
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/decim_reset}
mkdir -p "$out"

echo "decim_reset: compiling" >&2
iverilog -g2012 -Wall -Wno-timescale -o "$out/reset.vvp" -s hosta_sinc3_reset_tb \
  rtl/hosta_sinc3.sv tb/hosta_sinc3_reset_tb.sv

echo "decim_reset: running" >&2
vvp -n "$out/reset.vvp" | tee "$out/reset.log"

# Fail when the test printed no figure
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/reset.log"
