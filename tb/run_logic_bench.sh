#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_logic_bench.sh  decoder testbench and level shifter co-simulation
# ---------------------------------------------------------------------------

set -uo pipefail

cd "$(dirname "$0")/.."
out=build/tb
mkdir -p "$out"

fail() {
  echo "$1" >&2
  exit 1
}

# ===========================================================================
# RTL testbench
# ===========================================================================

if ! iverilog -g2012 -o "$out/ctrl_tb.vvp" -s ctrl_tb rtl/*.sv tb/ctrl_tb.sv \
     > "$out/ctrl_tb.compile.log" 2>&1; then
  fail "ctrl_tb: compile failed, see $out/ctrl_tb.compile.log"
fi

vvp -n "$out/ctrl_tb.vvp" > "$out/ctrl_tb.log" 2>&1
status=$?

rtl_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/ctrl_tb.log" | tail -1)
rtl_vectors=$(sed -n 's/^vectors = \([0-9][0-9]*\)$/\1/p' "$out/ctrl_tb.log" | tail -1)

if [ "$status" -ne 0 ] || [ -z "$rtl_failures" ] || [ -z "$rtl_vectors" ]; then
  fail "ctrl_tb: simulation did not finish, see $out/ctrl_tb.log"
fi
[ "$rtl_vectors" -gt 0 ] || fail "ctrl_tb: no vector was checked"

# ===========================================================================
# decoder through the level shifters
# ===========================================================================

for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDL PDK_ROOT; do
  [ -n "${!name:-}" ] || fail "logic_ls: $name is not set, run the bench through signoff"
done

run=$SIGNOFF_DIR
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
decoder=build/rtl/ctrl.vvp

for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$stdcells" "$decoder" \
            benches/logic_ls.sp spice/ctrl.spice; do
  [ -f "$file" ] || fail "logic_ls: missing $file"
done
for source in rtl/*.sv; do
  [ "$decoder" -nt "$source" ] || fail "logic_ls: $decoder is older than $source, run make rtl"
done
mkdir -p "$run" || fail "logic_ls: cannot make $run"

# ---- sequence -------------------------------------------------------------
# Each line holds its inputs for a number of clocks. Codes under a low
# strobe must be ignored, so they are not left at zero.
#
#  clocks  rst_n  upd  dcode  acode  tcode
sequence='
   2       0      1     9      3      5      reset, strobe ignored
   1       1      1    16     12      2      full delay walk
  17       1      0     3     27      6
   1       1      1     5     21      7      walk down
  12       1      0     0      0      0
   1       1      1    23      0      0      bad code, clamps to 16
  11       1      0    31     31      7
   1       1      1     0     10      1      error cleared, walk down
   3       1      0    16      5      3
   1       1      1    14     17      3      reversal mid-walk
   3       1      0     2      9      0
   1       1      1     2      8      6
   2       1      0    11      4      2
   2       0      0    16     22      5      reset mid-walk
   1       1      1     4     14      4      load after reset
   5       1      0    30     19      1
'

printf '%s\n' "$sequence" | awk '
  NF >= 6 {
    for (k = 0; k < $1; k++)
      print cycle++, $2, $3, $4, $5, $6
  }' > "$run/logic_ls.cycles"

cycles=$(wc -l < "$run/logic_ls.cycles")
[ "$cycles" -gt 0 ] || fail "logic_ls: empty sequence"

# ---- stimulus: 50 ohm sources, 100 ps edges -------------------------------
# Inputs change 5 ns before the rising edge that takes them, not at the
# falling edge. The level shifters then have 14 ns to settle before the
# sample, and a reset never reaches the sample of the clock before it.
awk -v cycles="$cycles" '
  function bit(value, position) { return int(value / 2 ^ position) % 2 }
  {
    level["rst_n", $1] = $2
    level["upd", $1] = $3
    for (j = 0; j < 5; j++) level["dc" j, $1] = bit($4, j)
    for (j = 0; j < 5; j++) level["ac" j, $1] = bit($5, j)
    for (j = 0; j < 3; j++) level["tc" j, $1] = bit($6, j)
  }
  END {
    split("rst_n upd dc0 dc1 dc2 dc3 dc4 ac0 ac1 ac2 ac3 ac4 tc0 tc1 tc2", nets, " ")
    for (n = 1; n <= 15; n++) {
      net = nets[n]
      wave = "0 " volts(level[net, 0])
      for (k = 1; k < cycles; k++)
        if (level[net, k] != level[net, k - 1])
          wave = wave sprintf(" %dp %s %dp %s", 20000 * k + 5000, volts(level[net, k - 1]),
                              20000 * k + 5100, volts(level[net, k]))
      printf "V%s %s_src 0 pwl(%s)\n", toupper(net), net, wave
      printf "R%s %s_src %s 50\n", toupper(net), net, net
    }
    printf ".csparam cycles = %d\n", cycles
    printf ".csparam tstop = %de-9\n", 20 * cycles + 10
  }
  function volts(value) { return value ? "{vddl}" : "0" }
' "$run/logic_ls.cycles" > "$run/stimulus.spice"

# ---- expected outputs: reference model of the decoder ---------------------
# The thermometer walks one unit a clock toward the last loaded code, which
# is clamped to 16. Reset gives delay 0, attenuation 31 and trim 4.
awk '
  function bit(value, position) { return int(value / 2 ^ position) % 2 }
  {
    if (!$2) {
      target = 0; delay = 0; atten = 31; trim = 4; error = 0
    } else {
      if ($3) {
        target = ($4 > 16) ? 16 : $4
        atten = $5; trim = $6; error = ($4 > 16)
      }
      if (delay < target) delay++
      else if (delay > target) delay--
    }
    for (j = 0; j < 16; j++) print $1, "u" j, (delay > j)
    for (j = 0; j < 5; j++) print $1, "a" j, bit(atten, j)
    for (j = 0; j < 3; j++) print $1, "t" j, bit(trim, j)
    print $1, "code_err", error
  }' "$run/logic_ls.cycles" > "$run/logic_ls.expected"

# ---- deck and decoder in the run folder -----------------------------------
# spice/ctrl.spice loads ctrl.vvp from the folder ngspice runs in, because
# ngspice lowercases the model line and an absolute path could not be found.
escape() { printf '%s' "$1" | sed 's/[&|\\]/\\&/g'; }

sed -e "s|\$SIGNOFF_HEADER|$(escape "$SIGNOFF_HEADER")|" \
    -e "s|\$SIGNOFF_NETLIST|$(escape "$SIGNOFF_NETLIST")|" \
    -e "s|\$PDK_ROOT|$(escape "$PDK_ROOT")|" \
    benches/logic_ls.sp > "$run/logic_ls.sp"
cp spice/ctrl.spice "$run/ctrl.spice"
cp "$decoder" "$run/ctrl.vvp"

if grep -q '^\.include .*\$' "$run/logic_ls.sp"; then
  fail "logic_ls: unexpanded include in $run/logic_ls.sp"
fi
if ! grep -qF 'sim_args=["ctrl.vvp"]' "$run/ctrl.spice"; then
  fail "logic_ls: spice/ctrl.spice does not load ctrl.vvp"
fi

# ---- simulation -----------------------------------------------------------
(cd "$run" && timeout 1200 ngspice -b logic_ls.sp > logic_ls.log 2>&1)
status=$?
[ "$status" -eq 0 ] || fail "logic_ls: ngspice exited with $status, see $run/logic_ls.log"

# A missing or unreadable .vvp is only a warning to ngspice, and the decoder
# outputs then sit at 0 V, so its messages are errors here.
if grep -Eiq 'error|fail|unable to open|mismatched|too small|abort' "$run/logic_ls.log"; then
  grep -Ei 'error|fail|unable to open|mismatched|too small|abort' "$run/logic_ls.log" | head -5 >&2
  fail "logic_ls: simulation or measure failed, see $run/logic_ls.log"
fi

# ---- comparison -----------------------------------------------------------
# A level shifter output above 0.9 of the drive rail is 1 and below 0.1 of
# it is 0, and CODE_ERR is judged the same way against VDDL. Anything
# between fails.
rail=$(sed -n 's/^rail_level *= *\([-+0-9.eE]*\).*$/\1/p' "$run/logic_ls.log" | tail -1)
[ -n "$rail" ] || fail "logic_ls: no rail level in $run/logic_ls.log"

awk -v rail="$rail" -v vddl="$SIGNOFF_VDDL" '
  FNR == NR { want[$1 " " $2] = $3; cycle[$1] = 1; next }
  $1 != "sample" { next }
  {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (NF != 4 || $2 !~ number || $4 !~ number || !(int($2) " " $3 in want)) {
      unparsed++
      print "unparsed: " $0
      next
    }
    key = int($2) " " $3
    if (key in seen) { unparsed++; print "repeated: " $0; next }
    seen[key] = 1
    supply = ($3 == "code_err") ? vddl : rail
    if ($4 > 0.9 * supply) got = 1
    else if ($4 < 0.1 * supply) got = 0
    else got = "x"
    if (got != want[key]) {
      wrong[int($2)]++
      print "mismatch: cycle " int($2) " " $3 " " $4 " V, read " got ", want " want[key]
    }
  }
  END {
    for (key in want)
      if (!(key in seen)) { missing++; print "missing: " key }
    for (k in cycle) {
      vectors++
      if (k in wrong) failures++
    }
    printf "unparsed %d\nmissing %d\nvectors %d\nfailures %d\n", unparsed, missing, vectors, failures
  }' "$run/logic_ls.expected" "$run/logic_ls.log" > "$run/logic_ls.check"

summary() { sed -n "s/^$1 \([0-9][0-9]*\)$/\1/p" "$run/logic_ls.check"; }
unparsed=$(summary unparsed)
missing=$(summary missing)
ls_vectors=$(summary vectors)
ls_failures=$(summary failures)

if [ -z "$unparsed" ] || [ -z "$missing" ] || [ -z "$ls_vectors" ] || [ -z "$ls_failures" ]; then
  fail "logic_ls: comparison did not finish, see $run/logic_ls.check"
fi
if [ "$unparsed" -ne 0 ] || [ "$missing" -ne 0 ]; then
  fail "logic_ls: $unparsed unparsed and $missing missing samples, see $run/logic_ls.check"
fi
[ "$ls_vectors" -gt 0 ] || fail "logic_ls: no vector was checked"

# ===========================================================================
# figures
# ===========================================================================

echo "ctrl_tb: $rtl_failures of $rtl_vectors vectors failed" >&2
echo "logic_ls: $ls_failures of $ls_vectors sampled clocks failed, see $run/logic_ls.check" >&2

echo "failures = $((rtl_failures + ls_failures))"
echo "vectors = $((rtl_vectors + ls_vectors))"
