#!/usr/bin/env bash
# Each block's shortest bench and the whole-circuit rows at the six crossing corners of long/crossings.toml.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p $out

corners=slow_hot,fast_cold,fast_hot_low,slow_cold_high,ss_bcs,ff_wcs
signoff sim long/crossings.toml bias_dc ota_ac kuijk_dc nl_dc ls_tran startup tc wake psrr loop pd \
  --corner $corners --samples 0 -j ${JOBS:-4} --out $out/run | tee $out/run.log
