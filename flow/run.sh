#!/usr/bin/env bash
# Run the stock ORFS flow on sar_logic: flow/run.sh WORK_FOLDER [make target]
set -euo pipefail

if [[ $# -lt 1 ]]; then
  echo "usage: $0 WORK_FOLDER [TARGET]" >&2
  exit 2
fi

: "${FLOW_HOME:?must point at OpenROAD-flow-scripts}"

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
target=${2:-finish}

# at most two cores, since the machine is shared
cores=$(nproc)
cores=$(( cores < 2 ? cores : 2 ))

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="$cores" \
  "$target" 2>&1 | tee "$work/flow.log"
