#!/bin/bash
# Encoder through the stock OpenROAD flow (sky130hd, 250 MHz), then timing of the routed result
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
results=$work/results/sky130hd/glevo_encoder/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"

# We stop at finish (routed, filled, GDS written) and leave out the stock lvs target, because it
# fails as installed: KLayout cannot read the tie cell's resistors in the platform's CDL, whose value
# is the word short.
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" GLEVO_ROOT="$root" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow failed"; exit 1; }

FLOW_RESULTS=$results GLEVO_ROOT=$root SLOW_LIB=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib \
    FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -exit -no_init -threads 2 "$root/flow/encoder_sta.tcl" > "$work/timing.log" 2>&1 \
    || { tail -40 "$work/timing.log"; echo "timing failed"; exit 1; }
