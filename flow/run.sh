#!/usr/bin/env bash
set -uo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

design=${1:-soplar_dec}
rate=${2:-20}
[ $# -le 2 ] || fail "usage: bash flow/run.sh [soplar_dec|soplar_enc] [20|40]"
case $design in
  soplar_dec|soplar_enc) ;;
  *) fail "no design $design, only soplar_dec or soplar_enc" ;;
esac
case $rate in
  20|40) ;;
  *) fail "no rate $rate, only 20 or 40" ;;
esac

root=$PWD
[ -f "$root/flow/config.mk" ] || fail "run from the project root (flow/config.mk not found)"
flow_home=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$flow_home/Makefile" ] || fail "no ORFS Makefile under $flow_home"
libraries=$flow_home/platforms/ihp-sg13g2/lib

work=${SIGNOFF_DIR:-build/flow/$design$rate}
mkdir -p "$work" || fail "cannot create $work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
cd "$work" || fail "cannot enter $work"

results=results/ihp-sg13g2/$design$rate/base
logs=logs/ihp-sg13g2/$design$rate/base
reports=reports/ihp-sg13g2/$design$rate/base
sdc=$root/flow/${design#soplar_}.sdc

# synthesis to final
start=$(date +%s)
echo "flow: $design at RATE $rate in $work"
if ! SOPLAR_DESIGN=$design SOPLAR_RATE=$rate make -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME=. finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  fail "ORFS stopped, see $work/flow.log"
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s"
for file in "$results/6_final.odb" "$logs/5_2_route.json" "$logs/6_report.json" \
    "$reports/5_route_drc.rpt" "$reports/6_finish.rpt"; do
  [ -f "$file" ] || fail "ORFS left no $work/$file"
done

# routing
metric() {
  python3 - "$1" "$2" <<'PY' || fail "no $2 in $work/$1"
import json, sys
value = json.load(open(sys.argv[1]))[sys.argv[2]]
if not isinstance(value, (int, float)):
    sys.exit(1)
print(value)
PY
}
violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors) || exit 1

# timing, one library corner at a time
mkdir -p timing
setup=""
hold=""
for corner in slow fast; do
  case $corner in
    slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib scale=1.12 ;;
    fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib scale=0.88 ;;
  esac
  [ -f "$liberty" ] || fail "no Liberty at $liberty"
  if ! TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_RC_SCALE=$scale \
      TIMING_RESULTS=$results TIMING_DIR=timing TIMING_SDC=$sdc \
      RCX_RULES=$flow_home/platforms/ihp-sg13g2/rcx_patterns.rules \
      openroad -no_init -no_splash -exit -threads 2 "$root/flow/slack.tcl" \
      > "timing/$corner.log" 2>&1; then
    grep '^flow:\|Error' "timing/$corner.log" >&2
    fail "timing at the $corner corner stopped, see $work/timing/$corner.log"
  fi
  for check in setup hold; do
    value=$(awk -v c="$corner" -v k="$check" '$1 == "slack" && $2 == c && $3 == k { print $4 }' \
      "timing/$corner.log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack in $work/timing/$corner.log"
    echo "flow: $corner $check slack $value ns"
    if [ "$check" = setup ]; then
      setup=$(awk -v a="$value" -v b="${setup:-$value}" 'BEGIN { print (a < b) ? a : b }')
    else
      hold=$(awk -v a="$value" -v b="${hold:-$value}" 'BEGIN { print (a < b) ? a : b }')
    fi
  done
done

# power, area and cells
# Power is the flow's report_power at the fast corner (1.32 V, -40 C), the higher
# of its two, with OpenSTA's default activity (0.1 at the inputs, clocks at their rate).
power=$(awk '/report_power/ { found = 1 } found && /^Corner:/ { corner = $2 }
  found && corner == "fast" && $1 == "Total" { printf "%.4f", $5 * 1e3; exit }' \
  "$reports/6_finish.rpt")
[[ $power =~ ^[0-9]+\.[0-9]+$ ]] || fail "no fast-corner power in $work/$reports/6_finish.rpt"
area=$(metric "$logs/6_report.json" finish__design__core__area) || exit 1
cells=$(metric "$logs/6_report.json" finish__design__instance__count) || exit 1

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "power_mw = $power"
echo "core_area_um2 = $area"
echo "cell_count = $cells"
