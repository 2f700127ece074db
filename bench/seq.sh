#!/usr/bin/env bash
set -uo pipefail
out=${SIGNOFF_DIR:-}
if [ -z "$out" ]; then
  out=$(mktemp -d) || exit 1
fi
mkdir -p "$out" && out=$(cd "$out" && pwd) || exit 1
cd "$(dirname "$0")/.." || exit 1

# TOOLS
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "seq: $tool is missing"; exit 1; }
done

# ONE BENCH: compile, run, pick its figure line
# name, top module, figure, sources
run() {
  local name=$1 top=$2 figure=$3
  shift 3
  if ! iverilog -g2012 -o "$out/$name.vvp" -s "$top" "$@" >"$out/$name.compile.log" 2>&1; then
    echo "seq: $name does not compile (log in $out/$name.compile.log)"
    tail -n 20 "$out/$name.compile.log"
    return 1
  fi
  if ! vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1; then
    echo "seq: $name stopped with an error (log in $out/$name.log)"
    tail -n 20 "$out/$name.log"
    return 1
  fi
  grep -E '^(FAIL|UNKNOWN) ' "$out/$name.log" | head -n 50
  local lines count
  lines=$(grep -E "^$figure = [0-9]+$" "$out/$name.log")
  count=$(grep -cE "^$figure = " "$out/$name.log")
  if [ "$count" -ne 1 ] || [ -z "$lines" ]; then
    echo "seq: $name printed $count lines of $figure, expected one with a count (log in $out/$name.log)"
    return 1
  fi
  echo "$lines"
}

# BENCH AND RESET TEST
status=0
run seq_tb seq_tb failures bench/seq_tb.sv model/descurve_model.sv rtl/descurve_seq.sv || status=1
run seq_reset_tb seq_reset_tb unknown_outputs bench/seq_reset_tb.sv rtl/descurve_seq.sv || status=1
exit $status
