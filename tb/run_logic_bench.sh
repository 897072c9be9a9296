#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_logic_bench.sh  compile and run the decoder testbench
# ---------------------------------------------------------------------------

set -uo pipefail

cd "$(dirname "$0")/.."
out=build/tb
mkdir -p "$out"

if ! iverilog -g2012 -o "$out/ctrl_tb.vvp" -s ctrl_tb rtl/*.sv tb/ctrl_tb.sv \
     > "$out/ctrl_tb.compile.log" 2>&1; then
  echo "ctrl_tb: compile failed, see $out/ctrl_tb.compile.log" >&2
  exit 1
fi

vvp -n "$out/ctrl_tb.vvp" > "$out/ctrl_tb.log" 2>&1
status=$?

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/ctrl_tb.log" | tail -1)
vectors=$(sed -n 's/^vectors = \([0-9][0-9]*\)$/\1/p' "$out/ctrl_tb.log" | tail -1)

if [ "$status" -ne 0 ] || [ -z "$failures" ] || [ -z "$vectors" ]; then
  echo "ctrl_tb: simulation did not finish, see $out/ctrl_tb.log" >&2
  exit 1
fi

echo "failures = $failures"
echo "vectors = $vectors"

if [ "$vectors" -eq 0 ]; then
  echo "ctrl_tb: no vector was checked" >&2
  exit 1
fi
