#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : pg_logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
#
# Started in the project root, as `bash flow/run.sh [FOLDER]`. The flow runs in
# FOLDER, or in $SIGNOFF_DIR when signoff starts it, and prints the figures
# violations, slack_slow_ns and slack_fast_ns.

set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ---- Folders and tools ----------------------------------------------------------
root=$(pwd)
work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || fail "give a run folder or set SIGNOFF_DIR"
[ -f "$root/rtl/pg_logic.sv" ] || fail "start in the project root"

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow in $FLOW_HOME"
for tool in make yosys openroad klayout tclsh; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

stdcell_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
slow_lib=$stdcell_lib/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$stdcell_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
for lib in "$slow_lib" "$fast_lib"; do
    [ -f "$lib" ] || fail "no Liberty $lib"
done

mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"

# ---- Stock flow ---------------------------------------------------------------------
# Earlier results are removed first, because the flow's make would keep them
# after a change of the configuration.
rm -rf logs objects reports results
started=$SECONDS
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    PG_LOGIC_ROOT="$root" \
    NUM_CORES=2 > flow.log 2>&1 \
    || { tail -n 30 flow.log >&2; fail "the stock flow failed, see $work/flow.log"; }
echo "flow: stock flow took $((SECONDS - started)) s" >&2

results=$work/results/ihp-sg13g2/pg_logic/base
for file in 6_final.odb 6_final.v 6_final.spef; do
    [ -f "$results/$file" ] || fail "the flow wrote no $file"
done

# ---- Timing, one corner at a time -------------------------------------------------
for corner in slow fast; do
    lib_var=${corner}_lib
    REPORT_RESULTS=$results REPORT_LIB=${!lib_var} REPORT_SDC=$root/flow/pg_logic.sdc \
        openroad -exit -no_init "$root/flow/report.tcl" > "timing_$corner.rpt" 2>&1 \
        || fail "OpenROAD failed on the $corner corner, see $work/timing_$corner.rpt"
done

# ---- SPICE of the routed gate ------------------------------------------------------
tclsh "$root/flow/netlist_spice.tcl" "$results/6_final.v" "$work/pg_logic.spice"

# ---- Figures -----------------------------------------------------------------------
tclsh "$root/flow/figures.tcl" timing_slow.rpt timing_fast.rpt \
    "$work/logs/ihp-sg13g2/pg_logic/base/5_2_route.log"
