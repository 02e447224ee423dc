#!/usr/bin/env bash
# vitrim_wake through the stock ORFS flow on ihp-sg13g2, then its figures
set -euo pipefail
cd "$(dirname "$0")/.."
# the flow's own make must not inherit the flags of a make that runs this script (-j, -k,
# --output-sync), under which it stops after the floorplan
unset MAKEFLAGS MFLAGS MAKELEVEL

work=$PWD/build/flow
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
design=ihp-sg13g2/vitrim_wake/base

# every run starts clean, since the flow's make would keep the last run's results
rm -rf "$work"
mkdir -p "$work"

if ! /usr/bin/time -v -o "$work/time.txt" "${orfs[@]}" finish drc > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  exit 1
fi

figures() {
  if ! "${orfs[@]}" run RUN_SCRIPT="$PWD/flow/$1.tcl" RUN_LOG_NAME_STEM=$2 > "$work/$2.out" 2>&1; then
    tail -n 30 "$work/$2.out" >&2
    exit 1
  fi
}
figures timing timing
LEAKAGE_CORNER=fast figures leakage leakage_fast
LEAKAGE_CORNER=slow figures leakage leakage_slow

python3 -m vitrim.flow "$work/reports/$design" "$work/logs/$design"
