#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/seq_flow}")
orfs=$work/orfs
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A liberty=(
  [slow]=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
)
results=$orfs/results/ihp-sg13g2/sequencer/base
reports=$orfs/reports/ihp-sg13g2/sequencer/base
logs=$orfs/logs/ihp-sg13g2/sequencer/base

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

rm -rf "$orfs"
mkdir -p "$orfs"

# FLOW
make -C "$orfs" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
  NUM_CORES=2 > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }
test -s "$results/6_final.odb" -a -s "$results/6_final.spef" || fail "no routed result in $results"

# ROUTING DRC
# The router's last count and its report must agree.
test -f "$reports/5_route_drc.rpt" || fail "no routing DRC report"
drc_logged=$(grep -oP 'Number of violations = \K[0-9]+' "$logs/5_2_route.log" | tail -1) || true
test -n "$drc_logged" || fail "no violation count in $logs/5_2_route.log"
drc_listed=$(grep -cE '^\s*violation type' "$reports/5_route_drc.rpt") || true
test "$drc_logged" -eq "$drc_listed" || fail "route log counts $drc_logged violations, its report lists $drc_listed"

# ANTENNAS
openroad -no_init -no_splash -exit <(printf 'read_db %s/6_final.odb\ncheck_antennas\n' "$results") \
  > "$work/antenna.log" 2>&1 || fail "antenna check failed, see $work/antenna.log"
antenna_nets=$(grep -oP 'Found \K[0-9]+(?= net violations)' "$work/antenna.log" | tail -1) || true
test -n "$antenna_nets" || fail "no antenna count in $work/antenna.log"

# TIMING
for corner in slow fast; do
  SEQ_FLOW_CORNER=$corner SEQ_FLOW_LIB=${liberty[$corner]} SEQ_FLOW_RESULTS=$results SEQ_FLOW_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit "$root/flow/corner_sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || fail "timing at $corner failed, see $work/sta_$corner.log"
  for name in setup hold; do
    grep -qE "^${name}_slack_${corner}_ns = -?[0-9.]+$" "$work/sta_$corner.log" || fail "no $name slack at $corner"
  done
done

# FIGURES
echo "drc_violations = $drc_logged"
echo "antenna_violations = $antenna_nets"
grep -hE '^(setup|hold)_slack_(slow|fast)_ns = ' "$work/sta_slow.log" "$work/sta_fast.log"

# PROCESSOR TIME
sh "$root/benches/cpu_seconds.sh" seq_flow.sh
