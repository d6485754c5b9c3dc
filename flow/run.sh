#!/usr/bin/env bash
# alric_ctrl through the stock OpenROAD flow into a folder (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Yosys's abc hangs under a long TMPDIR or a dumb or missing terminal type.
export TMPDIR=/tmp
case ${TERM:-dumb} in
  dumb) export TERM=xterm ;;
esac

cd "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" finish
