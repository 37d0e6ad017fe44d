#!/bin/bash
# ------------------------------------------------------------------------------------------
# run.sh -- pll_ctrl through OpenROAD-flow-scripts on sky130hd
# ------------------------------------------------------------------------------------------
# make finish: synthesis (read_slang) to the routed, filled and extracted design and its final
# reports, in $SIGNOFF_DIR (else build/flow), never committed. The flow's `make lvs` is left
# out: as installed it stops in KLayout's netlist reader, since the platform's CDL writes the
# tie cell sky130_fd_sc_hd__conb_1 with two resistors that have no value ("short").
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
mkdir -p "$work"
# two threads: the machine's cores are shared
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; exit 1; }
