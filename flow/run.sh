#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# abc hangs with a long TMPDIR or without TERM
export TMPDIR=/tmp
export TERM=${TERM:-dumb}
export HOME=$work/home
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PROJECT_ROOT=$root
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
mkdir -p "$HOME"

orfs=$work/orfs
rm -rf "$orfs"
reports=$orfs/reports/sky130hd/search/base
logs=$orfs/logs/sky130hd/search/base
start=$(date +%s)
status=0
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
  "$logs/6_report.log" > "$work/flow.log" 2>&1 || status=$?
times > "$work/times"
echo "flow wall time: $(( $(date +%s) - start )) s"
echo "flow processor time, user and system: $(tail -1 "$work/times")"
if [ "$status" -ne 0 ]; then
  tail -40 "$work/flow.log" >&2
  echo "flow failed with status $status, log in $work/flow.log" >&2
  exit 1
fi

python3 flow/figures.py --route-log "$logs/5_2_route.log" \
  --drc-report "$reports/5_route_drc.rpt" --slack-report "$reports/6_corner_slack.rpt"
