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
# The violation counts crash OpenSTA 3.1.0 unless report_check_types has run before them,
# so the order of the last lines matters. check_setup checks only what it is asked for
# once any option is given, so every option is listed.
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
set setup_clean [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay -loops -generated_clocks]
foreach clock [all_clocks] {
  puts "clock [get_name \$clock] period [get_property \$clock period] sources [llength [get_property \$clock sources]]"
}
puts "check_setup clean \$setup_clean"
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"
puts "worst setup [worst_slack -max]"
puts "worst hold [worst_slack -min]"
puts "end of timing"
EOF
  sta -no_init -exit "$out/sta_$corner.tcl" > "$out/sta_$corner.log" 2>&1 || fail "OpenSTA failed at the $corner corner"
done

# ANTENNAS
cat > "$out/antenna.tcl" <<EOF
read_db $results/6_final.odb
puts "antenna violations [check_antennas]"
EOF
openroad -no_init -exit "$out/antenna.tcl" > "$out/antenna.log" 2>&1 || fail "antenna check failed"

# JUDGEMENT
python3 "$here/judge.py" "$out/sta_slow.log" "$out/sta_fast.log" "$logs/5_2_route.json" "$out/antenna.log" \
  || fail "timing or violations not judged, logs in $out"
