#!/bin/bash
# One long run of the review cases: records/run.sh CASE BENCH CORNER [signoff sim options].
# Keeps the log, exit code, times and tables under build/records/CASE/BENCH-CORNER, and fails
# when the run judged nothing or left a row without a value.
# JOBS sets the parallel runs of the one signoff sim (2).
set -u
cd "$(dirname "$0")/.."
case=$1 bench=$2 corner=$3
jobs=${JOBS:-2}
shift 3
out=build/signoff/crossings-$case-$bench-$corner
keep=build/records/$case/$bench-$corner
rm -rf "$keep"
mkdir -p "$keep"
TIMEFORMAT="wall %R s, cpu %U s user %S s system"
echo "records: $case, $bench at $corner $*"
{ time signoff sim records/vitrim.toml "$bench" --corner "$corner" -j "$jobs" --out "$out" "$@" \
    > "$keep/sim.log" 2>&1; echo $? > "$keep/exit"; } 2> "$keep/time"
cp "$out/spec/table.md" "$out/spec/values.csv" "$keep/" 2> /dev/null
grep -E "^$bench |^row " "$keep/sim.log"
cat "$keep/time"
# signoff names the failed run's log on the bench's line, and a row without a value as such
if grep -qE "^$bench .*; see |not measured|gave no value" "$keep/sim.log"; then
  echo "records: $bench at $corner left a figure without a value; see $keep/sim.log"
  exit 1
fi
grep -q "^$bench " "$keep/sim.log" || { echo "records: $bench at $corner printed no figure"; exit 1; }
