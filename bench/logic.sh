#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

fail() {
  echo "logic: $1" >&2
  exit 1
}

# build and run one testbench; a run that ends with an error or without its count is not a pass
run_bench() {
  local top=$1 count=$2
  shift 2
  iverilog -g2012 -Wall -s "$top" -o "$work/$top.vvp" "$@" > "$work/$top.build.log" 2>&1 \
    || { cat "$work/$top.build.log" >&2; fail "$top does not compile"; }
  vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 \
    || { cat "$work/$top.log" >&2; fail "$top stopped with an error"; }
  grep -q -i -E '^(error|fatal)' "$work/$top.log" && { cat "$work/$top.log" >&2; fail "$top reported an error"; }
  grep -q -E "^$count = [0-9]+\$" "$work/$top.log" || { cat "$work/$top.log" >&2; fail "$top printed no $count"; }
}

run_bench reset_tb unknown_outputs \
  "$root/rtl/reset_tb.sv" "$root/rtl/clkgen_model.sv" "$root/rtl/adc_logic.sv"
run_bench logic_tb failures \
  "$root/rtl/logic_tb.sv" "$root/rtl/clkgen_model.sv" "$root/rtl/adc_logic.sv" \
  "$root/model/stage.sv" "$root/model/flash.sv" "$root/model/pipeline.sv"

# the failure lines of the self-checking bench go to the log, its counts to the output
grep -E '^logic_tb: ' "$work/logic_tb.log" >&2
grep -E '^unknown_outputs = [0-9]+$' "$work/reset_tb.log"
grep -E '^[a-z_]+ = [-0-9.]+$' "$work/logic_tb.log" | grep -v '^failures = '
grep -E '^failures = [0-9]+$' "$work/logic_tb.log"
