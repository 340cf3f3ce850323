#!/usr/bin/env bash
# Sequencer flow run
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
work="$PWD/build/flow"
results="$work/results/ihp-sg13g2/tidbuf_seq/base"
log="$work/flow.log"

# Start from source
# The flow tracks no change of config.mk, so every run begins with an empty folder.
rm -rf "$work"
mkdir -p "$work"

# Run every step from synthesis to the final report
# A parent make's -j reaches the flow through MAKEFLAGS, and its floorplan
# steps then race (no rule for 2_1_floorplan.sdc), so the flow runs serially.
echo "flow: running the OpenROAD flow on tidbuf_seq, log in $log"
start=$(date +%s)
if ! env -u MAKEFLAGS -u MFLAGS make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" >"$log" 2>&1; then
  tail -n 40 "$log"
  echo "flow: FAILED, see $log"
  exit 1
fi

# Check the files that timing reads
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
  if [ ! -s "$results/$file" ]; then
    echo "flow: FAILED, no $file in $results"
    exit 1
  fi
done
echo "flow: done in $(( $(date +%s) - start )) s"
