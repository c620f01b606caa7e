#!/usr/bin/env bash
# routes cal_sar with the stock flow, then counts violations and times the final database at both corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/cal_sar/base
reports=$work/reports/ihp-sg13g2/cal_sar/base
logs=$work/logs/ihp-sg13g2/cal_sar/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

cores=$(nproc)
if (( cores > 4 )); then cores=4; fi

# fresh run, so no stale report is read
rm -rf "$work"
mkdir -p "$work"

export TMPDIR=/tmp
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "ORFS failed, see $work/flow.log"
fi

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
    "$reports/drt_antennas.log" "$logs/5_2_route.log"; do
  [[ -f $file ]] || fail "missing $file"
done

# detailed-route markers, from the report and the last iteration of the log
drc_report=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
drc_log=$( (grep 'DRT-0199' "$logs/5_2_route.log" || true) | tail -n 1 | sed -nE 's/.*violations = ([0-9]+).*/\1/p')
[[ $drc_log =~ ^[0-9]+$ ]] || fail "no violation count in 5_2_route.log"
drc=$(( drc_report > drc_log ? drc_report : drc_log ))

# antenna nets from the flow's last check after routing
antenna_log=$( (grep 'ANT-0002' "$logs/5_2_route.log" || true) | tail -n 1 | sed -nE 's/.*Found ([0-9]+) net violations.*/\1/p')
[[ $antenna_log =~ ^[0-9]+$ ]] || fail "no antenna count in 5_2_route.log"

# placement, routing, antennas and timing of the final database, both corners
cat > "$work/final_check.tcl" <<TCL
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $stdcell/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $stdcell/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set block [ord::get_db_block]
set unplaced 0
foreach inst [\$block getInsts] {
  if { ![\$inst isPlaced] } { incr unplaced }
}
set unrouted 0
foreach net [\$block getNets] {
  if { [\$net isSpecial] || [\$net getSigType] in {POWER GROUND} } { continue }
  set pins [expr {[llength [\$net getITerms]] + [llength [\$net getBTerms]]}]
  if { \$pins > 1 && [\$net getWire] eq "NULL" } { incr unrouted }
}

set figures [open $work/final_check.txt w]
puts \$figures "unplaced \$unplaced"
puts \$figures "unrouted \$unrouted"
puts \$figures "antennas [check_antennas]"
puts \$figures "setup [sta::worst_slack -max]"
puts \$figures "hold [sta::worst_slack -min]"
close \$figures
TCL
openroad -exit -no_init "$work/final_check.tcl" > "$work/final_check.log" 2>&1 \
  || fail "final check failed, see $work/final_check.log"

value() {
  local found
  found=$(awk -v key="$1" '$1 == key { print $2 }' "$work/final_check.txt")
  [[ $found =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $1 in final check"
  echo "$found"
}
unplaced=$(value unplaced)
unrouted=$(value unrouted)
antenna_final=$(value antennas)
setup=$(value setup)
hold=$(value hold)

(( unplaced == 0 )) || fail "$unplaced unplaced instances"
(( unrouted == 0 )) || fail "$unrouted unrouted nets"

antennas=$(( antenna_log > antenna_final ? antenna_log : antenna_final ))

echo "route_violations = $(( drc + antennas ))"
printf 'setup_slack_ns = %.4f\n' "$setup"
printf 'hold_slack_ns = %.4f\n' "$hold"
