#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold the ORFS flow" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "flow: PDK_ROOT does not hold sky130A" >&2; exit 1; }

mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"

# Every output goes under WORK_HOME, and make runs here, so that nothing is
# written into FLOW_HOME. Two threads, since the machine is shared.
export PYTHONDONTWRITEBYTECODE=1
/usr/bin/time -f 'flow time: %e s wall, %U s user, %S s sys' -o "$work/flow.time" \
  make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 all drc
cat "$work/flow.time"
