#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:=/opt/orfs/flow}" "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/cfd_trim/base
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

fail() {
  echo "flow: $*" >&2
  exit 1
}

# FLOW
rm -rf "$work"
mkdir -p "$work"
"${orfs[@]}" NUM_CORES=2 >"$work/flow.log" 2>&1 ||
  { tail -n 30 "$work/flow.log" >&2; fail "the flow failed, see build/flow/flow.log"; }

for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "$file is missing"
done

# CHECKS ON THE FINAL DESIGN
# Each corner is judged in a session of its own with only its Liberty loaded.
cat >"$work/check.tcl" <<'EOF'
read_liberty $::env(CHECK_LIBERTY)
read_db $::env(CHECK_RESULTS)/6_final.odb
read_spef $::env(CHECK_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(CHECK_SDC)

# The SDC's port loads are timed wrongly until the SPEF is read again
read_spef $::env(CHECK_RESULTS)/6_final.spef

with_output_to_variable unchecked check_setup -verbose
if {[string trim $unchecked] ne ""} { error "check_setup: $unchecked" }

set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} { error "no setup or no hold check was timed" }
puts "CHECK slack [expr {min($setup, $hold)}]"

# ROUTING
if {$::env(CHECK_CORNER) eq "slow"} {
  set block [ord::get_db_block]
  set markers [$block findMarkerCategory DRC]
  if {$markers eq "NULL"} { error "6_final.odb holds no result of detailed routing" }

  set unrouted 0
  foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
  }

  # A routed net whose extracted network misses one of its pins is open
  with_output_to_variable annotation report_parasitic_annotation
  if {![regexp {Found (\d+) partially unannotated drivers} $annotation -> open]} {
    error "no count of partially annotated drivers in: $annotation"
  }
  puts "CHECK violations [expr {[$markers getMarkerCount] + $unrouted + $open}]"

  # CLOCK GATE
  # Each flop's clock is traced back through the single-input cells of the tree to a port or
  # to a clock gate, and a gate's enable to its port. A flop that CLK reaches without a gate
  # whose enable is TEST is counted; the ARM catcher's toggle traces to ARM.
  proc clock_source {iterm} {
    set net [$iterm getNet]
    if {$net eq "NULL"} { error "[[$iterm getInst] getName]/[[$iterm getMTerm] getName] is not connected" }
    foreach bterm [$net getBTerms] {
      if {[$bterm getIoType] eq "INPUT"} { return [list port [$bterm getName]] }
    }
    foreach driver [$net getITerms] {
      if {![$driver isOutputSignal]} continue
      set inst [$driver getInst]
      set master [[$inst getMaster] getName]
      if {[string match sky130_fd_sc_hd__dlclkp_* $master]} {
        return [list gate [lindex [clock_source [$inst findITerm GATE]] 1] [clock_source [$inst findITerm CLK]]]
      }
      set inputs {}
      foreach input [$inst getITerms] {
        if {[$input isInputSignal]} { lappend inputs $input }
      }
      if {[llength $inputs] != 1} { error "the clock of a flop passes [$inst getName] ($master)" }
      return [clock_source [lindex $inputs 0]]
    }
    error "net [$net getName] has no driver"
  }

  set flops 0
  set ungated 0
  foreach inst [$block getInsts] {
    if {![regexp {^sky130_fd_sc_hd__(sdf|edf|df)} [[$inst getMaster] getName]]} continue
    incr flops
    set source [clock_source [$inst findITerm CLK]]
    if {$source eq {port ARM}} continue
    if {$source ne {gate TEST {port CLK}}} { incr ungated }
  }
  if {$flops == 0} { error "the final netlist holds no flop" }
  puts "CHECK ungated_flops $ungated"
}
EOF

declare -A figure
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -s "$liberty" ] || fail "no Liberty for the $corner corner"

  log=$work/check_$corner.log
  CHECK_CORNER=$corner CHECK_LIBERTY=$liberty CHECK_RESULTS=$results \
    CHECK_SDC=$root/flow/cfd_trim.sdc \
    openroad -no_init -threads 1 -exit "$work/check.tcl" >"$log" 2>&1 ||
    { tail -n 20 "$log" >&2; fail "the check at the $corner corner failed"; }

  figure[slack_${corner}_ns]=$(awk '$1 == "CHECK" && $2 == "slack" {print $3}' "$log")
  if [ $corner = slow ]; then
    for name in violations ungated_flops; do
      figure[$name]=$(awk -v name=$name '$1 == "CHECK" && $2 == name {print $3}' "$log")
    done
  fi
done

names=(violations slack_slow_ns slack_fast_ns ungated_flops)
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
for name in "${names[@]}"; do
  [[ ${figure[$name]:-} =~ $number ]] || fail "no number for $name"
done
for name in "${names[@]}"; do
  echo "$name = ${figure[$name]}"
done
