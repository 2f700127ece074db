#!/usr/bin/env bash
# The VREF and TC sigma by device group, on the schematic: for each group a copy of the sources in
# build/mismatch_groups/GROUP/ whose ip/*.spice give every kit device outside the group mm_ok=0
# (long/mismatch_groups.py rewrite), then tc and mismatch over 30 fixed-seed samples (seeds 1-30) at
# tt and slow_cold in that copy. First a copy with every group off over 3 samples, which must give one
# VREF and one TC for all of them; last one table of all the groups (build/mismatch_groups/table.md).
# --at vdd=3.3 as the tc rows; --at temp=27 so the mismatch bench's VREF is at 27 C at slow_cold too
# (the tc bench sweeps its own temperature).
# signoff sim's exit status is not the record's: the 30-sample rows miss their own limits by design
# (vref_sigma_mv), so it is logged; a sample with no figure fails the reduction instead.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/mismatch_groups
samples=${SAMPLES:-30}
groups="all array nl ota mp resistors bias rest"
rm -rf $out
mkdir -p $out

run() {  # group, samples
  local group=$1 count=$2 copy=$out/$1
  mkdir -p $copy
  cp -r ip bench signoff $copy/
  python3 long/mismatch_groups.py rewrite $copy $group > $copy/rewrite.log 2>&1
  local status=$?
  cat $copy/rewrite.log
  [ $status -eq 0 ] || return 1
  echo "$group: signoff sim, $count samples, started $(date +%T)"
  (cd $copy && signoff sim signoff/descurve.toml tc mismatch --schematic --samples $count \
     --corner tt,slow_cold --at vdd=3.3 --at temp=27 -j 2 --out build/sim) > $copy/sim.log 2>&1
  echo "$group: signoff sim exit $? (log $copy/sim.log), done $(date +%T)"
}

run none 3 || exit 1
python3 long/mismatch_groups.py zero $out/none 3 | tee $out/zero.log
[ ${PIPESTATUS[0]} -eq 0 ] || { echo "every group off does not give one VREF and one TC: stopped"; exit 1; }

for group in $groups; do
  run $group $samples || exit 1
done

python3 long/mismatch_groups.py reduce $out $samples | tee $out/stats.log
exit ${PIPESTATUS[0]}
