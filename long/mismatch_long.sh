#!/usr/bin/env bash
# VREF over 200 mismatch samples at tt, and the temperature sweep over 30 samples at tt and slow_cold.
# A sample row that misses its limit is part of the record, so every step runs; the exit status is the worst.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/mismatch_long
mkdir -p $out
status=0

signoff sim signoff/descurve.toml mismatch --corner tt --samples 200 --out $out/vref | tee $out/vref.log || status=1
signoff sim long/mismatch.toml tc --samples 30 --out $out/tc | tee $out/tc.log || status=1

python3 long/mismatch_stats.py $out/vref/spec/mismatch tt vref_mv 200 1-40 41-200 1-200 | tee $out/stats.log || status=1
python3 long/mismatch_stats.py $out/tc/spec/tc tt tc_ppm 30 1-30 --above 60 | tee -a $out/stats.log || status=1
python3 long/mismatch_stats.py $out/tc/spec/tc slow_cold tc_ppm 30 1-30 --above 60 | tee -a $out/stats.log || status=1
exit $status
