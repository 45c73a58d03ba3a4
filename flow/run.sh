#!/bin/sh
# Runs rx_logic through ORFS. Logs, objects, reports and results go to
# build/flow/KIND/sky130hd/rx_logic/VARIANT.
# usage: [FLOW_VARIANT=nominal CLK250_PERIOD_NS=3.636] flow/run.sh [make target]
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
variant=${FLOW_VARIANT:-base}

exec make -C "${FLOW_HOME:?FLOW_HOME is not set}" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$root/build/flow" \
  FLOW_VARIANT="$variant" \
  "$@"
