#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow_bench}

fail() {
  echo "flow: $1" >&2
  exit 1
}

# a result left from an earlier run must not be read
flow=$work/flow
rm -rf "$flow"
mkdir -p "$work"

bash "$root/flow/run.sh" "$flow" > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log" >&2; fail "the flow stopped with an error ($work/flow.log)"; }

# each corner alone, with the Liberty that the flow repaired against
setting() {
  make -s -f "$root/flow/config.mk" --eval 'print-%: ; @echo $($*)' "print-$1"
}
results=$flow/results/sky130hd/adc_logic/base
for corner in slow fast; do
  lib=$(setting "${corner^^}_LIB_FILES") || fail "config.mk gives no ${corner^^}_LIB_FILES"
  [ -s "$lib" ] || fail "no Liberty for the $corner corner: '$lib'"
  LOGIC_LIB=$lib LOGIC_ODB=$results/6_final.odb LOGIC_SPEF=$results/6_final.spef \
    LOGIC_SDC=$root/flow/constraint.sdc \
    openroad -no_init -threads 2 -exit "$root/flow/time.tcl" > "$work/time_$corner.log" 2>&1 \
    || { tail -n 20 "$work/time_$corner.log" >&2; fail "timing at the $corner corner stopped with an error"; }
done

cat "$flow/flow.time" 2>/dev/null || fail "the flow left no time record"
python3 "$root/flow/reports.py" "$flow" --timing "slow=$work/time_slow.log" "fast=$work/time_fast.log" \
  || fail "the flow's reports could not be read"
