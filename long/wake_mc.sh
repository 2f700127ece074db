#!/usr/bin/env bash
# The wake bench over 8 mismatch samples at slow_cold and at the 3.6 V cold crossing, with each sample's figures.
# A sample that misses its limit is part of the record, so every step runs; the exit status is the worst.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/wake_mc
mkdir -p $out
status=0

signoff sim long/wake_mc.toml wake --corner slow_cold,slow_cold_high --samples 8 -j ${JOBS:-2} --out $out/run | tee $out/run.log || status=1

: > $out/stats.log
for corner in slow_cold slow_cold_high; do
  for figure in ready_error_mv vref_peak_v wake_us; do
    python3 long/mismatch_stats.py $out/run/spec/wake $corner $figure 8 1-8 --each | tee -a $out/stats.log || status=1
  done
done
exit $status
