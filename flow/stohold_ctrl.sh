#!/usr/bin/env bash
# Stohold controller through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${STOHOLD_FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# Start clean, so that no stage is taken from an earlier run
for stage in logs objects reports results; do
  rm -rf "$work/$stage/sky130hd/stohold_ctrl"
done
mkdir -p "$work"
echo "flow: stohold_ctrl on sky130hd in $work"

# Run on one thread, beside the simulations
TIMEFORMAT='flow: %0R s wall, %0U s user and %0S s system CPU'
if ! { time make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
         WORK_HOME="$work" NUM_CORES=1 finish > "$work/make.log" 2>&1; } 2>&1; then
  tail -n 40 "$work/make.log" >&2
  echo "flow: failed, see $work/make.log" >&2
  exit 1
fi
echo "flow: finished"
