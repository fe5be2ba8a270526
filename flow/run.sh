#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh    Stock flow on the calibration engine, then its figures
# ------------------------------------------------------------------------------

set -e
cd "$(dirname "$0")/.."

# fresh copy under build
work=build/flow
rm -rf "$work"
mkdir -p "$work/rtl"
cp rtl/*.sv "$work/rtl/"
cp flow/config.mk flow/calibration_engine.sdc flow/post_cts.tcl flow/make_tracks.tcl \
   flow/fastroute.tcl flow/global_route_pre.tcl flow/report.tcl "$work/"
work=$(cd "$work" && pwd)

# Every tool line goes to the log, so only the figures reach stdout.
export FLOW_DIR="$work"
variables="DESIGN_CONFIG=$work/config.mk WORK_HOME=$work NUM_CORES=2"
make -C "$FLOW_HOME" $variables finish > "$work/flow.log" 2>&1 || {
    tail -n 20 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
}

results="$work/results/ihp-sg13g2/calibration_engine/base"
reports="$work/reports/ihp-sg13g2/calibration_engine/base"
RESULTS_DIR="$results" REPORTS_DIR="$reports" ENGINE_SDC="$work/calibration_engine.sdc" \
FIGURES="$work/figures.txt" \
    openroad -exit -no_init -no_splash -threads 2 "$work/report.tcl" > "$work/report.log" 2>&1 || {
    tail -n 20 "$work/report.log" >&2
    exit 1
}

cat "$work/figures.txt"
