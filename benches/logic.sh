#!/usr/bin/env bash
# Mode controller testbench around the model, and its reset test, in Icarus.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -s logic_tb -o "$out/logic_tb.vvp" \
    benches/logic_tb.sv rtl/mode_controller.sv model/tiarect_model.sv
iverilog -g2012 -Wall -s logic_reset_tb -o "$out/logic_reset_tb.vvp" \
    benches/logic_reset_tb.sv rtl/mode_controller.sv

# The model runs on the architecture's nominal block figures, because the logic has no corner.
vvp -n "$out/logic_tb.vvp" +model_params=tests/cases/model_nominal.txt | tee "$out/logic_tb.log"
vvp -n "$out/logic_reset_tb.vvp" | tee "$out/logic_reset_tb.log"

# A run that stopped early has no figure line, and must fail.
grep -q '^failures = [0-9]*$' "$out/logic_tb.log"
grep -q '^reset_unknowns = [0-9]*$' "$out/logic_reset_tb.log"
