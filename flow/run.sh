#!/usr/bin/env bash
set -euo pipefail
flow=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: flow/run.sh WORK_FOLDER [TARGET [VARIABLE=VALUE ...]]}
target=${2:-finish}
shift $(( $# > 1 ? 2 : 1 ))
[ -n "${FLOW_HOME:-}" ] || { echo "FLOW_HOME is not set, so OpenROAD-flow-scripts cannot be found"; exit 1; }
mkdir -p "$work"
work=$(cd "$work" && pwd)

# make runs in the work folder, so that nothing is written under FLOW_HOME
cd "$work"
exec make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=8 "$target" "$@"
