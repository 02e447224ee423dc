#!/bin/bash
# Benches at the crossing corners, one signoff sim at a time, each in its own folder.
# CORNERS and BENCHES narrow the run, JOBS sets the parallel runs of one signoff sim (2); each run keeps its log, exit code, times and tables
# under build/crossings/CORNER/BENCH.
set -u
cd "$(dirname "$0")/.."
corners=${CORNERS:-"ss_bcs ff_wcs ff_hot_3v0 ss_cold_3v6 ss_cold"}
benches=${BENCHES:-"startup a1_gain stb ac dc cutoff trim settle supply function"}
# the trimmed row already sweeps 0-70 C and 3.0-3.6 V at each process corner in CI, so trim
# runs only where process and passives are crossed
trim_corners=${TRIM_CORNERS:-"ss_bcs ff_wcs"}
jobs=${JOBS:-2}
TIMEFORMAT="wall %R s, cpu %U s user %S s system"

for corner in $corners; do
  for bench in $benches; do
    if [ "$bench" = trim ] && [[ " $trim_corners " != *" $corner "* ]]; then
      continue
    fi
    out=build/signoff/crossings-$corner-$bench
    keep=build/crossings/$corner/$bench
    rm -rf "$keep"
    mkdir -p "$keep"
    echo "crossings: $bench at $corner"
    { time signoff sim crossings/vitrim.toml "$bench" --corner "$corner" --samples 0 -j "$jobs" \
        --out "$out" > "$keep/sim.log" 2>&1; echo $? > "$keep/exit"; } 2> "$keep/time"
    cp "$out/spec/table.md" "$out/spec/values.csv" "$keep/" 2> /dev/null
    cat "$keep/time"
  done
done
