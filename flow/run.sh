#!/usr/bin/env bash
set -euo pipefail
[ $# -le 1 ] || { echo "usage: flow/run.sh [FOLDER], build/flow by default" >&2; exit 1; }

here=$(cd "$(dirname "$0")" && pwd)
folder=${1:-build/flow}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)

# A fresh run every time, because the stock flow does not rebuild on a changed setting.
cd "$folder"
rm -rf logs objects reports results flow.log

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$folder" \
  NUM_CORES="${NUM_CORES:-2}" > flow.log 2>&1 || { tail -30 flow.log; exit 1; }
