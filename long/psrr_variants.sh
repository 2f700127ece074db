#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/psrr_variants
corners=tt,slow_cold,fast_hot,slow_hot,fast_cold,fast_hot_low,slow_cold_high,ss_bcs,ff_wcs
rm -rf $out
mkdir -p $out

# the extracted core without Magic's VDD-VA and VDD-VB capacitors
python3 long/drop_caps.py build/extracted/descurve_core_sim.spice $out/descurve_core_no_vdd_va_vb.spice VDD:va VDD:vb

signoff sim long/crossings.toml psrr --corner $corners --schematic -j 2 --out $out/schematic | tee $out/schematic.log
signoff sim long/crossings.toml psrr --corner $corners -j 2 --out $out/extracted | tee $out/extracted.log
signoff sim long/crossings.toml psrr --corner $corners -j 2 --out $out/no_vdd_va_vb \
  -D core_extracted=$out/descurve_core_no_vdd_va_vb.spice | tee $out/no_vdd_va_vb.log

python3 long/psrr_table.py $out/schematic/spec/values.csv $out/extracted/spec/values.csv \
  $out/no_vdd_va_vb/spec/values.csv | tee $out/table.md
