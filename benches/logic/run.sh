#!/usr/bin/env bash
# logic bench: the sequencer in Icarus around a behavioural column
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tdi_ctrl_tb.vvp" rtl/tdi_ctrl.sv benches/logic/tdi_ctrl_tb.sv
vvp -n "$out/tdi_ctrl_tb.vvp" > "$out/tdi_ctrl_tb.log"
grep "^FAIL" "$out/tdi_ctrl_tb.log" || true
grep -E "^(failures|unknown_outputs) = [0-9]+$" "$out/tdi_ctrl_tb.log"
