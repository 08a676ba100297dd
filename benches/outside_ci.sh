#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

runs=${1:-crossings}
config=benches/outside_ci.toml
out=build/$runs
jobs=${JOBS:-6}  # ngspice runs at once, one thread each
rm -rf "$out"
mkdir -p "$out"
started=$(date -u +%Y-%m-%dT%H:%MZ)
commit="$(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' with uncommitted changes')"

# JOB LIST
# One line a run: bench, corner and its parameters ("-" for none, ";" between)
jobs_crossings() {
  for corner in ff_hot_low ss_cold_high ss_hot_low ff_cold_high; do
    for bench in bias_dc cell_trim integ_wakeup comp_wakeup comp_decision stability; do
      echo "$bench $corner -"
    done
    for iin in -180e-9 0 180e-9; do
      echo "conversion $corner iin=$iin"
    done
  done
  for corner in tt_mim_high tt_mim_low; do
    echo "wakeup $corner -"
    echo "stability $corner -"
    echo "conversion $corner iin=0"
  done
}

jobs_overrange() {
  for corner in tt ff_hot; do
    echo "conversion $corner iin=250e-9"
    echo "conversion $corner iin=-250e-9"
    echo "overrange $corner iin=90e-9;iin_before=-250e-9;step_after=1;conversions=3"
    echo "overrange $corner iin=90e-9;iin_before=250e-9;step_after=1;conversions=3"
  done
}

# Code-centre inputs, so that any move of the code is the ripple's
jobs_ripple() {
  for hz in 1k 7k 30k 100k 300k 1Meg; do
    echo "conversion tt iin=0;ripple=10m;ripple_hz=$hz;conversions=3"
    echo "conversion tt iin=90.625e-9;ripple=10m;ripple_hz=$hz;conversions=3"
    echo "conversion ss_cold iin=90.625e-9;ripple=10m;ripple_hz=$hz;conversions=3"
  done
  for hz in 7k 100k 1Meg; do
    echo "conversion tt iin=0;ripple=20m;ripple_hz=$hz;conversions=3"
  done
}

jobs_model() {
  for corner in tt ss_cold ff_hot; do
    echo "model_linearity $corner -"
    echo "model_spectrum $corner -"
  done
}

case "$runs" in
  crossings) jobs_crossings ;;
  overrange) jobs_overrange ;;
  ripple) jobs_ripple ;;
  model) jobs_model ;;
  *) echo "unknown set of runs: $runs"; exit 2 ;;
esac > "$out/jobs.txt"

run_one() {
  local bench=$1 corner=$2 at=$3 name
  local options=()
  if [ "$at" != "-" ]; then
    IFS=';' read -ra pairs <<< "$at"
    for pair in "${pairs[@]}"; do
      options+=(--at "$pair")
    done
  fi
  name="${bench}_${corner}"
  [ "$at" = "-" ] || name="${name}_${at//[=;]/_}"
  signoff sim "$config" "$bench" --corner "$corner" "${options[@]}" -j 1 --out "$out/$name" > "$out/$name.log" 2>&1
  echo "$name exit $?" >> "$out/status.txt"
}
export -f run_one
export config out

xargs -P "$jobs" -L 1 bash -c 'run_one "$0" "$1" "$2"' < "$out/jobs.txt"

# SUMMARY
{
  echo "date $started to $(date -u +%Y-%m-%dT%H:%MZ)"
  echo "commit $commit"
} > "$out/summary.txt"
for log in "$out"/*.log; do
  echo "== $(basename "$log" .log)"
  grep -v '^Not a sign-off' "$log"
done >> "$out/summary.txt"
sort "$out/status.txt"
if grep -qv ' exit 0$' "$out/status.txt"; then
  echo "some runs failed, see $out/summary.txt"
  exit 1
fi
echo "all runs finished, see $out/summary.txt"
