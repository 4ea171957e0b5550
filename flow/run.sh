#!/bin/sh
# flow/run.sh TOP WORK CORES ROUTE_CORES: one logic top from synthesis to
# detailed route with the stock OpenROAD-flow-scripts, on CORES threads up to
# global routing and ROUTE_CORES after it, then the worst slack at each library
# corner on its own. WORK is emptied first and holds every result, log and
# report of the run.
set -eu

: "${FLOW_HOME:?FLOW_HOME is not set}"
export TMPDIR=${TMPDIR:-/tmp}

rm -rf "$2"
mkdir -p "$2"
export TOP="$1"
export WORK_HOME="$(cd "$2" && pwd)"
export NUM_CORES="$3"
export ARCPLATE_ROOT="$(cd "$(dirname "$0")/.." && pwd)"
export DESIGN_CONFIG="$ARCPLATE_ROOT/flow/config.mk"

# layer adjustments of the global router, with their values from flow/config.mk
cat > "$WORK_HOME/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment M2 $::env(M2_ROUTING_ADJUSTMENT)
set_global_routing_layer_adjustment M3-$::env(MAX_ROUTING_LAYER) $::env(ROUTING_LAYER_ADJUSTMENT)
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# The stages up to global routing skip the flow's metric reports, which the
# bench does not read and which took a fifth of the transmit top's time before
# detailed routing; the final stage keeps them, for the cell count and area.
# The final stage runs no IR-drop analysis of the logic's power grid, whose
# figures no bench reads.
SKIP_REPORT_METRICS=1 make -C "$FLOW_HOME" grt
NUM_CORES="$4" PWR_NETS_VOLTAGES= GND_NETS_VOLTAGES= make -C "$FLOW_HOME" finish

# the flow's run target logs no time, so each corner's log gets the time line
# of the flow's own steps
logs="$WORK_HOME/logs/asap7/$TOP/base"
for corner in slow fast; do
  env time -a -o "$logs/6_slack_$corner.log" \
    -f 'Elapsed time: %E[h:]min:sec. CPU time: user %U sys %S (%P). Peak memory: %MKB.' \
    make -C "$FLOW_HOME" run RUN_SCRIPT="$ARCPLATE_ROOT/flow/corner_slack.tcl" \
    SLACK_CORNER=$corner RUN_LOG_NAME_STEM=6_slack_$corner
done
