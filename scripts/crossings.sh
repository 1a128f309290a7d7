#!/usr/bin/env bash
# Irisum crossed-corner runs
set -u
cd "$(dirname "$0")/.."

config=crossings/irisum_crossings.toml
corners="ss_cold_rclow ff_hot_lowsupply ff_hot_rchigh sf_cold sf_hot fs_cold fs_hot"
benches="${BENCHES:-startup ota1_loop ota2_loop comp clkgen cte sleep int3 sum dsel}"
jobs="${JOBS:-2}"
out=build/crossings
mkdir -p "$out"

# Run every bench at every crossing, one ngspice a job
for bench in $benches; do
  for corner in $corners; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -L 1 sh -c '
  run="'"$out"'/$0_$1"
  rm -rf "$run"
  echo "start $0 at $1"
  start=$(date +%s)
  signoff sim '"$config"' "$0" --corner "$1" --out "$run" > "$run.log" 2>&1
  status=$?
  echo "$status $(( $(date +%s) - start ))" > "$run.status"
  echo "done $0 at $1, exit $status, $(( $(date +%s) - start )) s"
'

# Summarise the rows and figures of each run
failed=0
for bench in $benches; do
  for corner in $corners; do
    run="$out/${bench}_${corner}"
    read -r status seconds < "$run.status" || { status=missing; seconds=0; }
    echo "== $bench at $corner: exit $status, $seconds s"
    grep -E "^$bench $corner:|^row " "$run.log" || echo "no figures printed"
    [ "$status" = 0 ] || failed=1
  done
done
exit "$failed"
