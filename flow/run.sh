#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$root/build/flow
platform=ihp-sg13g2
results=$work/results/$platform/ridvane_trim/base
reports=$work/reports/$platform/ridvane_trim/base

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || {
  echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 1
}
libraries=$FLOW_HOME/platforms/$platform/lib
slow_liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib
fast_liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOW
# Every run starts from an empty folder, so no result of an earlier run can stand in.
rm -rf "$work"
mkdir -p "$work"

# CPU TIME
# times reports the user and system time of every child that this shell waited for. It must run in this shell,
# because in a command substitution or a pipeline it would report a subshell's children.
times > "$work/cpu_before"
export RIDVANE_ROOT=$root
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the flow stopped, see build/flow/flow.log" >&2
  exit 1
fi

# ROUTING VIOLATIONS
# The detailed router's final report lists each violation under a 'violation type' line, and its log ends with
# the count. Both must be there and agree.
drc_report=$reports/5_route_drc.rpt
route_log=$work/logs/$platform/ridvane_trim/base/5_2_route.log
[ -f "$drc_report" ] || { echo "flow: no report of the detailed router ($drc_report)" >&2; exit 1; }
violations=$(grep -c 'violation type' "$drc_report" || true)
logged=$(sed -nE 's/.*DRT-0199\] +Number of violations = ([0-9]+)\.?$/\1/p' "$route_log" | tail -n 1)
if [ -z "$logged" ] || [ "$logged" != "$violations" ]; then
  echo "flow: the router's report lists $violations violations and its log '${logged:-nothing}'" >&2
  exit 1
fi
echo "route_violations = $violations"

# SLACK
# One corner in each OpenROAD run, with the 5% derate on both edges.
for corner in slow fast; do
  liberty_name=${corner}_liberty
  log=$work/slack_$corner.log
  RIDVANE_LIBERTY=${!liberty_name} RIDVANE_RESULTS=$results \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/slack.tcl" > "$log" 2>&1 || {
    tail -n 20 "$log" >&2
    echo "flow: timing at the $corner corner stopped, see build/flow/slack_$corner.log" >&2
    exit 1
  }
  for check in setup hold; do
    value=$(sed -nE "s/^$check""_slack = (-?[0-9]+\.[0-9]+)$/\1/p" "$log")
    if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
      echo "flow: no single $check slack in build/flow/slack_$corner.log" >&2
      exit 1
    fi
    # a slack beyond one period means that no path was timed
    awk -v slack="$value" 'BEGIN { exit !(slack < 100 && slack > -100) }' || {
      echo "flow: $check slack $value ns at the $corner corner times no path" >&2
      exit 1
    }
    echo "${check}_slack_${corner}_ns = $value"
  done
done

# ROUTED NETLIST IN THE ENGINE'S BENCHES
# The engine bench and the reset test run again on the routed gates with the kit's cell models. Their two
# counts add up to one figure.
gates_log=$work/gates.log
SIGNOFF_DIR=$work bash benches/trim_engine/run.sh "$results/6_final.v" > "$gates_log" 2>&1 || {
  tail -n 20 "$gates_log" >&2
  echo "flow: the engine's benches on the routed netlist stopped, see build/flow/gates.log" >&2
  exit 1
}
gate_total=0
for figure in failures reset_unknowns; do
  value=$(sed -nE "s/^$figure = ([0-9]+)$/\1/p" "$gates_log")
  if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
    echo "flow: no single $figure count in build/flow/gates.log" >&2
    exit 1
  fi
  echo "gates_$figure = $value"
  gate_total=$((gate_total + value))
done
echo "gate_failures = $gate_total"

times > "$work/cpu_after"
awk 'FNR == 2 {
  sign = (NR == FNR) ? -1 : 1
  for (field = 1; field <= 2; field++) {
    split($field, part, "m"); sub("s", "", part[2])
    total += sign * (part[1] * 60 + part[2])
  }
}
END { printf "flow: %.1f CPU minutes (user and system, synthesis to timing)\n", total / 60 }' \
  "$work/cpu_before" "$work/cpu_after"
