#!/usr/bin/env bash
# Runs phase_control through the stock ORFS flow on ihp-sg13g2 and prints the routed slack and violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
threads=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

# CPU of the script and of every process it waited for, printed also when it stops early.
# times must run in this shell, since a subshell starts with no children's time.
cpu_time() {
  local usage
  usage=$(mktemp)
  times >"$usage"
  awk '{ for (i = 1; i <= NF; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } }
       END { printf "flow: %.0f s of CPU\n", total }' "$usage" >&2 || true
  rm -f "$usage"
}
trap cpu_time EXIT

for file in "$root/logic/phase_control.sv" "$root/flow/config.mk" "$root/flow/phase_control.sdc" "$flow_home/Makefile"; do
  [[ -f $file ]] || fail "missing $file"
done
command -v openroad >/dev/null || fail "openroad not found"

# stock flow, from synthesis to the final database
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
     NUM_CORES=$threads finish >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "ORFS failed, see $work/flow.log"
fi

results=$orfs/results/ihp-sg13g2/phase_control/base
reports=$orfs/reports/ihp-sg13g2/phase_control/base
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [[ -f $file ]] || fail "missing $file"
done

# one corner per session, each with its own Liberty only
corner_slack() {
  local check=$1 lib=$2 log=$work/timing_$1.log
  PHASE_CONTROL_ODB=$results/6_final.odb PHASE_CONTROL_SPEF=$results/6_final.spef \
    PHASE_CONTROL_SDC=$root/flow/phase_control.sdc PHASE_CONTROL_LIB=$lib \
    PHASE_CONTROL_CHECK=$check \
    openroad -no_init -no_splash -threads $threads -exit "$root/flow/timing.tcl" >"$log" 2>&1 \
    || fail "timing at the $check corner failed, see $log"
}

number() {
  local name=$1 pattern=$2 value
  value=$(awk -v key="$1" '$1 == key { print $2 }' "$3")
  [[ $(wc -l <<<"$value") -eq 1 && $value =~ $pattern ]] || fail "no $name in $3"
  echo "$value"
}

corner_slack setup "$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
corner_slack hold "$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

real='^-?[0-9]+(\.[0-9]+)?$'
setup_slack=$(number worst_slack_result "$real" "$work/timing_setup.log")
hold_slack=$(number worst_slack_result "$real" "$work/timing_hold.log")
antenna_nets=$(number antenna_nets_result '^[0-9]+$' "$work/timing_setup.log")

# Routing violations are the markers left by the last pass of the detailed router
# (antenna repair runs the router again), plus the nets that fail the antenna check.
# The marker count in the report must agree with the router's own last count in its log.
drc_report=$reports/5_route_drc.rpt
route_log=$orfs/logs/ihp-sg13g2/phase_control/base/5_2_route.log
[[ -f $drc_report ]] || fail "missing $drc_report"
[[ -f $route_log ]] || fail "missing $route_log"
drc_markers=$(grep -c '^violation type:' "$drc_report" || true)
drc_logged=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[[ $drc_logged =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
[[ $drc_markers -eq $drc_logged ]] || fail "$drc_report lists $drc_markers violations, $route_log counts $drc_logged"

echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "route_violations = $((drc_markers + antenna_nets))"
