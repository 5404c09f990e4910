#!/bin/bash
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$project/build/flow}")
mkdir -p "$work"

# The flow's make lvs fails as installed, so it is not called.
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$project/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish
