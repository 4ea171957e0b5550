#!/bin/sh
# flow/run.sh TOP WORK: synthesis to detailed route of one logic top with the
# stock OpenROAD-flow-scripts, then the worst slack at each library corner on
# its own; results, logs and reports land in WORK
set -eu

top=$1
work=$(mkdir -p "$2" && cd "$2" && pwd)
root=$(cd "$(dirname "$0")/.." && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
export TMPDIR=${TMPDIR:-/tmp}

flow() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" TOP="$top" ARCPLATE_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" "$@"
}

# a top is built again from nothing whenever any of its inputs changed, and
# otherwise its last complete run stands
inputs=$( (echo "$FLOW_HOME"; cd "$root" && cat flow/config.mk "flow/$top.sdc" flow/clock_root_asap7.v \
  flow/corner_slack.tcl flow/run.sh rtl/*.sv) | sha256sum | cut -d' ' -f1)
reports="$work/reports/asap7/$top/base"
logs="$work/logs/asap7/$top/base"
if [ "$(cat "$work/inputs.sha256" 2>/dev/null)" = "$inputs" ] && [ -f "$logs/6_report.json" ] \
    && [ -f "$logs/5_2_route.json" ] && [ -f "$reports/6_slack_slow.rpt" ] && [ -f "$reports/6_slack_fast.rpt" ]; then
  echo "$top: inputs unchanged since the last complete run in $work"
  exit 0
fi
rm -rf "$work"
mkdir -p "$work"

flow finish
for corner in slow fast; do
  flow run RUN_SCRIPT="$root/flow/corner_slack.tcl" SLACK_CORNER=$corner RUN_LOG_NAME_STEM=6_slack_$corner
done
echo "$inputs" > "$work/inputs.sha256"
