#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_logic_reset.sh  decoder reset test in Icarus
# ---------------------------------------------------------------------------

set -uo pipefail

cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out"

fail() {
  echo "$1" >&2
  exit 1
}

# ---- compile and run ------------------------------------------------------

if ! iverilog -g2012 -o "$out/ctrl_reset_tb.vvp" -s ctrl_reset_tb rtl/ctrl.sv \
     tb/ctrl_reset_tb.sv > "$out/ctrl_reset_tb.compile.log" 2>&1; then
  fail "ctrl_reset_tb: compile failed, see $out/ctrl_reset_tb.compile.log"
fi

timeout 300 vvp -n "$out/ctrl_reset_tb.vvp" > "$out/ctrl_reset_tb.log" 2>&1
status=$?

# ---- figures --------------------------------------------------------------

unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/ctrl_reset_tb.log" | tail -1)
vectors=$(sed -n 's/^vectors = \([0-9][0-9]*\)$/\1/p' "$out/ctrl_reset_tb.log" | tail -1)

if [ "$status" -ne 0 ] || [ -z "$unknown" ] || [ -z "$vectors" ]; then
  fail "ctrl_reset_tb: simulation did not finish, see $out/ctrl_reset_tb.log"
fi
[ "$vectors" -gt 0 ] || fail "ctrl_reset_tb: no vector was checked"

grep '^unknown ' "$out/ctrl_reset_tb.log" | head -30 >&2

echo "unknown_outputs = $unknown"
echo "vectors = $vectors"
