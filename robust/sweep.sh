#!/usr/bin/env bash
# Whole-circuit proofs outside sign-off, at most JOBS at a time. Each run's
# printout, stops included, goes to robust/proof_sweep.txt in a fixed order.
# With RESUME=1 the runs whose printout is already in build/robust are kept and
# only the others run.
set -u
cd "$(dirname "$0")/.."
jobs=${JOBS:-8}
out=build/robust
[ "${RESUME:-0}" = 1 ] || rm -rf "$out"
mkdir -p "$out"

# NAME|ARGUMENTS OF signoff sim
runs=()
for corner in ss_hot_low ff_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs; do
  runs+=("crossed_$corner|robust/sweep.toml proof --corner $corner")
done

# EN at eight points of one CLK period; CLK rises at 30.37 and 80.37 us
for enable in 26u 32.25u 38.5u 44.75u 51u 57.25u 63.5u 69.75u; do
  runs+=("enable_$enable|robust/sweep.toml proof --corner typical --at ten1=$enable")
done

# Bridge-offset pairs other than the locked +-40 mV
for pair in 0.0331,-0.0257 0.0189,-0.0364 0.0062,-0.0118 0.0395,-0.0043 0.0382,-0.0382; do
  runs+=("offset_$pair|robust/sweep.toml proof --corner typical --at voff1=${pair%,*} --at voff2=${pair#*,}")
done

runs+=("pulse_clock|robust/sweep.toml proof_pulse --corner typical")
runs+=("pulse_clock_default_chgtol|robust/sweep.toml proof_pulse_default --corner typical")

for run in "${runs[@]}"; do
  [ -s "$out/${run%%|*}.txt" ] || echo "$run"
done | xargs -P "$jobs" -d '\n' -n 1 bash -c '
  name=${0%%|*}
  signoff sim ${0#*|} --samples 0 --out build/robust/$name -j 1 > build/robust/$name.txt 2>&1' || true

for run in "${runs[@]}"; do
  name=${run%%|*}
  echo "== $name: signoff sim ${run#*|}"
  cat "$out/$name.txt"
done > robust/proof_sweep.txt
