#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
orfs=(make -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=3)

# TOOLS
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing"; exit 1; }
done

# ORFS PATHS
setting() {
  local value
  value=$("${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p" | xargs)
  [ -n "$value" ] || { echo "flow: ORFS gives no $1" >&2; exit 1; }
  echo "$value"
}
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
slow_libs=$(setting SLOW_LIB_FILES)
fast_libs=$(setting FAST_LIB_FILES)

# each stage's output goes to one log, and its tail is printed if the stage fails
stage() {
  local name=$1
  shift
  if ! "${orfs[@]}" "$@" >"$work/$name.log" 2>&1; then
    tail -n 40 "$work/$name.log"
    echo "flow: $name failed, see $work/$name.log"
    exit 1
  fi
}

rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

# SYNTHESIS
stage synth synth
python3 flow/figures.py fsm \
  --rtlil "$results/1_1_yosys_canonicalize.rtlil" \
  --log "$logs/1_2_yosys.log" \
  --netlist "$results/1_2_yosys.v"

# PLACE AND ROUTE
stage finish finish
for file in 6_final.odb 6_final.spef 6_final.sdc 6_final.gds; do
  [ -s "$results/$file" ] || { echo "flow: $file is missing"; exit 1; }
done
echo "flow: ORFS took $((SECONDS - start)) s"

# TIMING AT BOTH CORNERS
SEQ_RESULTS_DIR=$results SEQ_SLOW_LIBS=$slow_libs SEQ_FAST_LIBS=$fast_libs \
  openroad -no_init -exit flow/slack.tcl >"$work/slack.log" 2>&1 \
  || { tail -n 20 "$work/slack.log"; echo "flow: timing read failed"; exit 1; }

# FIGURES
python3 flow/figures.py figures \
  --route-log "$logs/5_2_route.log" \
  --slack "$work/slack.log" \
  --sdc "$results/6_final.sdc"
