#!/usr/bin/env bash
# Stock OpenROAD flow of ss_control on sky130hd, into the folder given (build/flow by default)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# OpenROAD takes every core unless told; the machine is shared.
make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" SOURCE_HOME="$root" NUM_CORES="${FLOW_CORES:-2}" finish
