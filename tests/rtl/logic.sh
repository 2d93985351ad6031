#!/usr/bin/env bash
# The controller's two Icarus benches, as signoff's logic bench. A bench may exit non-zero
# only when it has printed its own count of faults, which signoff then judges.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"

run() {
  local name=$1 figure=$2
  shift 2
  vvp -n "$out/$name.vvp" "$@" >"$out/$name.log" 2>&1 || grep -q "^$figure = [1-9]" "$out/$name.log"
  grep -E "^$figure = [0-9]+$" "$out/$name.log" | tail -n 1
}

# reset test
iverilog -g2012 -o "$out/tb_reset.vvp" rtl/sar_controller.sv tests/rtl/tb_reset.sv
run tb_reset reset_unknowns

# controller around the model, on an ideal and a mismatched parameter set
iverilog -g2012 -o "$out/tb_sar_controller_model.vvp" rtl/sar_controller.sv model/jurel_gauge_model.sv \
  tests/rtl/tb_sar_controller_model.sv
ideal=$(run tb_sar_controller_model failures +params=tests/cases/model_ideal.params)
cp "$out/tb_sar_controller_model.log" "$out/tb_sar_controller_model_ideal.log"
mismatch=$(run tb_sar_controller_model failures +params=tests/cases/model_mismatch.params)
echo "failures = $(( ${ideal##* } + ${mismatch##* } ))"
