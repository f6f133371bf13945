#!/usr/bin/env bash
# Decision logic through the stock OpenROAD flow, then timed at the slow and fast corners: flow/run.sh [RUN_FOLDER]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-}}
if [ -z "$run" ]; then
    echo "flow/run.sh: give a run folder or set SIGNOFF_DIR" >&2
    exit 2
fi
: "${FLOW_HOME:?is not set}"
: "${PDK_ROOT:?is not set}"
for tool in make openroad yosys klayout tclsh; do
    command -v "$tool" >/dev/null || { echo "flow/run.sh: $tool is not installed" >&2; exit 1; }
done

mkdir -p "$run"
run=$(cd "$run" && pwd)
case "$run/" in
    "$(cd "$FLOW_HOME" && pwd)"/*)
        echo "flow/run.sh: the run folder must lie outside FLOW_HOME" >&2
        exit 2
        ;;
esac

# Yosys's abc hangs where TMPDIR is long and TERM unset
export TMPDIR=/tmp

flow_make() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=1 "$@"
}

# Flow
# A stale result in the run folder would let make skip its step, so the flow's own folders start empty.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/final"
TIMEFORMAT='flow time: %R s wall, %U s user, %S s sys'
status=0
time flow_make finish >"$run/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 "$run/flow.log" >&2
    echo "flow/run.sh: the flow failed (exit $status), see $run/flow.log" >&2
    exit 1
fi

# Final timing
# One openroad session a corner, so that only that corner's Liberty is loaded. Slow goes with the maximum RC
# rules and fast with the minimum.
setting() {
    flow_make --no-print-directory "print-$1" | sed -n "s/^$1: //p"
}
results=$(setting RESULTS_DIR)
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
declare -A extraction=([slow]=max [fast]=min)
mkdir -p "$run/final"
for corner in slow fast; do
    lib=$(setting "${corner^^}_LIB_FILES")
    if [ -z "$lib" ] || [ ! -f "$results/6_final.odb" ]; then
        echo "flow/run.sh: no Liberty for $corner or no routed design in $results" >&2
        exit 1
    fi
    if ! FINAL_ODB="$results/6_final.odb" FINAL_LIB="$lib" FINAL_RULES="$rules.${extraction[$corner]}.calibre" \
        FINAL_SDC="$root/flow/constraint.sdc" FINAL_CORNER="$corner" FINAL_DIR="$run/final" \
        openroad -no_init -exit -threads 1 "$root/flow/final.tcl" >"$run/final/$corner.log" 2>&1; then
        tail -n 20 "$run/final/$corner.log" >&2
        echo "flow/run.sh: the $corner timing failed, see $run/final/$corner.log" >&2
        exit 1
    fi
done

tclsh "$root/flow/figures.tcl" "$run/final" slow fast
