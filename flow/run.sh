#!/bin/sh
# alsring logic through the stock ORFS flow on sky130hd, then each corner's slack on the result
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES="${NUM_CORES:-2}"

orfs() {
    make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# every run starts from the RTL
mkdir -p "$work"
orfs clean_all >/dev/null
orfs finish

# The flow's run target pipes openroad into tee and drops its status, so each report is
# checked for its last line instead.
reports=$(orfs print-REPORTS_DIR | sed -n 's/^REPORTS_DIR: //p')
for corner in slow fast; do
    rm -f "$reports/7_corner_$corner.rpt"
    ALSRING_CORNER=$corner orfs run RUN_SCRIPT="$root/flow/corners.tcl" RUN_LOG_NAME_STEM="7_corner_$corner"
    if ! tail -n 1 "$reports/7_corner_$corner.rpt" 2>/dev/null | grep -q '^== end$'; then
        echo "run.sh: the $corner corner's timing report is missing or cut short" >&2
        exit 1
    fi
done
