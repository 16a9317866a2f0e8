#!/usr/bin/env bash
# rx_logic through the stock asap7 flow, then timed on its routed parasitics at each corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"

orfs=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
results=$work/results/asap7/rx_logic/base
reports=$work/reports/asap7/rx_logic/base

fail() { echo "flow: $*" >&2; exit 1; }
figure() { [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$1: '$2' is not a number"; echo "$1 = $2"; }
setting() { "${orfs[@]}" -s "print-$1" | sed -n "s|^$1: ||p"; }

# CPU time of every child this script waited for; times must run in this shell
cpu_figure() {
  times > "$work/times.txt"
  cpu=$(sh "$root/scripts/times_cpu.sh" "$work/times.txt") || fail "no CPU time read from $work/times.txt"
  figure cpu_s "$(printf '%.0f' "$cpu")"
}

# A global route that ends in congestion is a measured result: the layout does not route.
# The router's total overflow then stands for the routing violations, no slack is printed, and
# the slack rows fail as not measured. Any other failure of the stock flow is a crash.
congestion_stop() {
  local log=$work/logs/asap7/rx_logic/base/5_1_grt.log
  [ -f "$log" ] && grep -q '^\[ERROR GRT-0116\] Global routing finished with congestion' "$log" \
    || fail "stock flow failed, see $work/flow.log"
  local overflow
  overflow=$(awk '
    /GRT-0096\] Final congestion report/ { table = 1; total = ""; next }
    table && $1 == "Total" { total = $NF; table = 0 }
    END { print total }' "$log")
  [[ $overflow =~ ^[0-9]+$ ]] && [ "$overflow" -gt 0 ] \
    || fail "global route stopped on congestion but no overflow was read from $log"
  echo "flow: global route ended in congestion, see $log" >&2
  figure route_violations "$overflow"
  cpu_figure
  exit 0
}

# stock flow from scratch, so that every figure comes from this run
rm -rf "$work"
mkdir -p "$work"
commit=$(git -C "$root" describe --always --dirty)
echo "flow/run.sh at commit $commit" > "$work/run.txt"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  congestion_stop
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "no $file in $results"
done

# the detailed router's final report
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || fail "no detailed routing report $drc"
violations=$(grep -c '^violation type' "$drc" || true)
figure route_violations "$violations"

# routed timing, one corner a session
openroad=$(setting OPENROAD_EXE)
[ -x "$openroad" ] || fail "no OpenROAD at '$openroad'"
declare -A slack
for corner in slow fast; do
  libs=$(setting "${corner^^}_LIB_FILES")
  [ -n "$libs" ] || fail "no Liberty files for the $corner corner"
  log=$work/timing_$corner.log
  JELVAR_CORNER=$corner JELVAR_LIBS=$libs JELVAR_RESULTS=$results JELVAR_OUT=$work \
  JELVAR_SDC=$root/flow/constraint.sdc JELVAR_FLOW_DIR=$root/flow \
    "$openroad" -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$log" 2>&1 \
    || fail "timing at the $corner corner failed, see $log"
  for kind in setup hold; do
    value=$(sed -n "s/^slack $kind $corner = //p" "$log")
    figure "${kind}_slack_${corner}_ps" "$value"
    slack[$kind.$corner]=$value
  done
done
worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
figure setup_slack_ps "$(worst "${slack[setup.slow]}" "${slack[setup.fast]}")"
figure hold_slack_ps "$(worst "${slack[hold.slow]}" "${slack[hold.fast]}")"

# derate as the timer held it: the smaller of early and late, and both must be there
derate=$(awk '
  /^set_timing_derate/ {
    early = 0; late = 0
    for (i = 2; i <= NF; i++) {
      if ($i == "-early") early = 1
      if ($i == "-late") late = 1
    }
    if (early == late) { bad = 1; exit }
    pct = early ? (1 - $NF) * 100 : ($NF - 1) * 100
    if (early) seen_early = 1; else seen_late = 1
    if (!counted++ || pct < least) least = pct
  }
  END {
    if (bad || !seen_early || !seen_late) exit 1
    printf "%.1f\n", least
  }' "$work/constraints_slow.sdc") || fail "no early and late derate read back from $work/constraints_slow.sdc"
figure derate_pct "$derate"

# layout
for name in cells core_area_um2 utilisation_pct; do
  value=$(sed -n "s/^$name = //p" "$work/timing_slow.log")
  figure "$name" "$value"
done

cpu_figure
