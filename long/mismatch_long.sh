#!/usr/bin/env bash
# VREF at 27 C and the temperature sweep over 200 mismatch samples at each of the three corners.
# A sample row that misses its limit is part of the record, so every step runs; the exit status is the worst.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/mismatch_long
mkdir -p $out
status=0
corners=tt,slow_cold,fast_hot

signoff sim signoff/descurve.toml mismatch tc --corner $corners --samples 200 -j ${JOBS:-4} --out $out/run | tee $out/run.log || status=1

: > $out/stats.log
for corner in ${corners//,/ }; do
  python3 long/mismatch_stats.py $out/run/spec/mismatch $corner vref_mv 200 1-40 1-200 | tee -a $out/stats.log || status=1
  python3 long/mismatch_stats.py $out/run/spec/tc $corner tc_ppm 200 1-30 1-200 --above 60 | tee -a $out/stats.log || status=1
done
exit $status
