#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh  decoder through the stock OpenROAD flow
# ---------------------------------------------------------------------------

set -uo pipefail

cd "$(dirname "$0")/.."
root=$PWD

fail() {
  echo "logic_flow: $1" >&2
  exit 1
}

# ---- tools and run folder -------------------------------------------------

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
for tool in make openroad yosys sta klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work" || fail "cannot make $work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Two threads at most: the decoder gains nothing from more, and other
# benches run beside it.
cores=$(nproc)
[ "$cores" -le 2 ] || cores=2

export CTRL_ROOT=$root
export WORK_HOME=$work
export DESIGN_CONFIG=$root/flow/config.mk
export NUM_CORES=$cores
export OPENROAD_EXE=$(command -v openroad)
export OPENSTA_EXE=$(command -v sta)
export YOSYS_EXE=$(command -v yosys)

results=$work/results/ihp-sg13g2/ctrl/base
reports=$work/reports/ihp-sg13g2/ctrl/base
logs=$work/logs/ihp-sg13g2/ctrl/base

# ---- flow -----------------------------------------------------------------
# Through routing, final and the kit's minimal DRC deck on the final GDS.
# The stock flow's lvs target fails as installed, so it is not run.
(cd "$work" && timeout 600 make -f "$FLOW_HOME/Makefile" finish drc > flow.log 2>&1)
status=$?
[ "$status" -eq 0 ] || fail "stock flow exited with $status, see $work/flow.log"

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
            "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb" "$logs/5_2_route.log"; do
  [ -f "$file" ] || fail "missing $file"
done

# ===========================================================================
# violations
# ===========================================================================

# ---- detailed route -------------------------------------------------------
grep -q 'DRT-0198\] Complete detail routing' "$logs/5_2_route.log" \
  || fail "detailed routing did not complete, see $logs/5_2_route.log"
route_log=$(sed -n 's/.*DRT-0199\]  *Number of violations = \([0-9][0-9]*\)\.$/\1/p' \
            "$logs/5_2_route.log" | tail -1)
route_report=$(grep -c '^violation type:' "$reports/5_route_drc.rpt")
[ -n "$route_log" ] || fail "no violation count in $logs/5_2_route.log"
[ "$route_log" -eq "$route_report" ] \
  || fail "router log gives $route_log violations and its report $route_report"

antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9][0-9]*\) net violations\.$/\1/p' \
          "$logs/5_2_route.log" | tail -1)
[ -n "$antenna" ] || fail "no antenna count in $logs/5_2_route.log"

# ---- final GDS ------------------------------------------------------------
# The global density and 800 um coverage rules judge a filled chip, not a
# block inside the macro, so they are counted apart and left out.
gds_check=$(python3 - "$reports/6_drc.lyrdb" <<'EOF'
import re
import sys
import xml.etree.ElementTree as tree

root = tree.parse(sys.argv[1]).getroot()
if root.tag != "report-database":
    sys.exit("not a report database")

described = {}
for category in root.iter("category"):
    name = category.findtext("name")
    if name is not None:
        described[name] = category.findtext("description") or ""

rules = 0
density = 0
for item in root.iter("item"):
    name = (item.findtext("category") or "").strip("'")
    if name not in described:
        sys.exit(f"item of unknown rule {name}")
    if re.search(r"density|chip area", described[name], re.IGNORECASE):
        density += 1
    else:
        rules += 1
        print(f"rule {name}: {described[name]}", file=sys.stderr)
print(rules, density)
EOF
)
[ "$?" -eq 0 ] || fail "cannot read $reports/6_drc.lyrdb"
read -r gds_rules gds_density <<< "$gds_check"
[ -n "${gds_density:-}" ] || fail "cannot read $reports/6_drc.lyrdb"

# ===========================================================================
# slack, one corner a session
# ===========================================================================
# The final SPEF holds the flow's one RC extraction, and both Liberty
# corners are timed with it.

declare -A slack
for corner in slow fast; do
  case $corner in
    slow) liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  [ -f "$liberty" ] || fail "missing $liberty"

  SLACK_LIBERTY=$liberty SLACK_ODB=$results/6_final.odb SLACK_SDC=$root/flow/ctrl.sdc \
  SLACK_SPEF=$results/6_final.spef \
    timeout 120 openroad -exit -no_init -threads 1 "$root/flow/slack.tcl" \
    > "$work/slack_$corner.log" 2>&1
  status=$?
  [ "$status" -eq 0 ] || fail "timing at $corner exited with $status, see $work/slack_$corner.log"
  if grep -q '^\[ERROR' "$work/slack_$corner.log"; then
    fail "timing at $corner reported an error, see $work/slack_$corner.log"
  fi

  for check in setup hold; do
    value=$(sed -n "s/^${check}_slack \([-0-9.]*\)$/\1/p" "$work/slack_$corner.log" | tail -1)
    # No timed path gives a slack of 1e30 or more.
    awk -v value="$value" 'BEGIN { exit !(value ~ /^-?[0-9]+\.[0-9]+$/ && value > -1000 && value < 1000) }' \
      || fail "no $check slack at $corner, see $work/slack_$corner.log"
    slack[${check}_$corner]=$value
  done
done

# ===========================================================================
# figures
# ===========================================================================

echo "logic_flow: $route_report route, $antenna antenna and $gds_rules final GDS violations," \
     "$gds_density chip density items left out" >&2

echo "drc_violations = $((route_report + antenna + gds_rules))"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${slack[setup_$corner]}"
  echo "hold_slack_${corner}_ns = ${slack[hold_$corner]}"
done
