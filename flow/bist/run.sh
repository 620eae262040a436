#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
libs=$flow_home/platforms/ihp-sg13g2/lib
out=${SIGNOFF_DIR:-$root/build/bist_flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
results=$out/results/ihp-sg13g2/limnand_bist/base
logs=$out/logs/ihp-sg13g2/limnand_bist/base

fail() {
  echo "bist flow: $*" >&2
  exit 1
}

# FLOW
# Every run starts empty, so that a database left by an earlier run never stands in for a failed step.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
if ! make -C "$flow_home" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" \
    "$logs/6_report.log" > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  fail "OpenROAD flow failed, log in $out/flow.log"
fi

# TIMING, ONE CORNER AT A TIME
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  cat > "$out/sta_$corner.tcl" <<EOF
read_liberty $lib
read_verilog $results/6_final.v
link_design limnand_bist
read_sdc $here/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
report_parasitic_annotation
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "worst setup [format %.3f [worst_slack -max]]"
puts "worst hold [format %.3f [worst_slack -min]]"
EOF
  sta -no_init -exit "$out/sta_$corner.tcl" > "$out/sta_$corner.log" 2>&1 || fail "OpenSTA failed at the $corner corner"
  setup=$(sed -n 's/^worst setup \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$out/sta_$corner.log")
  hold=$(sed -n 's/^worst hold \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$out/sta_$corner.log")
  [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in $out/sta_$corner.log"
  grep -q '^Error' "$out/sta_$corner.log" && fail "OpenSTA reported an error at the $corner corner"
  declare "slack_$corner=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b) ? a : b }')"
done

# ROUTING AND ANTENNAS
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || fail "no routing violation count in $logs/5_2_route.json"
cat > "$out/antenna.tcl" <<EOF
read_db $results/6_final.odb
puts "antenna violations [check_antennas]"
EOF
openroad -no_init -exit "$out/antenna.tcl" > "$out/antenna.log" 2>&1 || fail "antenna check failed"
antenna=$(sed -n 's/^antenna violations \([0-9][0-9]*\)$/\1/p' "$out/antenna.log")
[ -n "$antenna" ] || fail "no antenna count in $out/antenna.log"

echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "violations = $((drc + antenna))"
