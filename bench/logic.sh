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

iverilog -g2012 -Wall -s reset_tb -o "$work/reset_tb.vvp" \
  "$root/rtl/reset_tb.sv" "$root/rtl/adc_logic.sv" > "$work/reset_tb.build.log" 2>&1 \
  || { cat "$work/reset_tb.build.log" >&2; fail "the reset test does not compile"; }

vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log" 2>&1 \
  || { cat "$work/reset_tb.log" >&2; fail "the reset test stopped with an error"; }

# a run that ends without its count, or with an error, is not a pass
grep -q -i -E '^(error|fatal)' "$work/reset_tb.log" && { cat "$work/reset_tb.log" >&2; fail "the reset test reported an error"; }
grep -E '^unknown_outputs = [0-9]+$' "$work/reset_tb.log" || fail "the reset test printed no count"
