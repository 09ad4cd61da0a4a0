#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${FLOW_WORK:-$root/build/flow}"
mkdir -p "$work"
make -C "${FLOW_HOME:?FLOW_HOME is not set}" \
    DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="${FLOW_CORES:-2}" "${@:-finish}"
