#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?must name the OpenROAD-flow-scripts flow directory}"
work="$PWD/build/flow"
start=$(date +%s)

# FLOW
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
python3 flow/figures.py "$work"

# times runs in this shell, because a command substitution would report its own, empty, children
times > "$work/times.txt"
awk 'END { total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] }
           printf "cpu_time_s = %.0f\n", total }' "$work/times.txt"
echo "wall_time_s = $(( $(date +%s) - start ))"
