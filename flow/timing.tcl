# Sign-off timing of the routed sequencer at one corner
foreach name {TIMING_LIBERTY TIMING_NETLIST TIMING_SPEF TIMING_SDC TIMING_DERATE} {
  if {![info exists ::env($name)]} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}

proc fail {message} {
  puts stderr "timing.tcl: $message"
  exit 1
}

# report text of a command run in the caller's scope
proc capture {command} {
  sta::redirect_string_begin
  set code [catch {uplevel 1 $command} result]
  set text [sta::redirect_string_end]
  if {$code} {
    fail "$command: $result"
  }
  return $text
}

proc ns {seconds} {
  return [format %.4f [expr {$seconds * 1e9}]]
}

# Design and parasitics
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design wake_sequencer
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

set sta_gated_clock_checks_enabled 1
set sta_report_default_digits 4
set early [expr {1.0 - $::env(TIMING_DERATE) / 100.0}]
set late [expr {1.0 + $::env(TIMING_DERATE) / 100.0}]
set_timing_derate -early $early
set_timing_derate -late $late
puts "derate: early $early late $late"

# Coverage
set annotation [capture report_parasitic_annotation]
puts $annotation
if {![regexp {Found 0 unannotated drivers} $annotation]} {
  fail "some nets have no parasitics"
}
set registers [llength [get_cells [all_registers]]]
set clocked [llength [get_cells [all_registers -clock clk]]]
puts "registers: $registers, clocked by clk: $clocked"
if {$registers == 0 || $registers != $clocked} {
  fail "registers without a clock"
}

# OpenSTA breaks the loop from the flops through busy and the clock gate back into the
# clock tree at the NOR's busy input. Any other broken edge would leave paths untimed.
set disabled [capture report_disabled_edges]
puts $disabled
set loops [regexp -all -line -inline {^.* loop$} $disabled]
if {$loops ne [list "clock_gate_enable B Y loop"]} {
  fail "unexpected timing loop breaks: $loops"
}

# Flop checks
report_checks -path_delay max -fields {slew cap} -format full_clock_expanded
report_checks -path_delay min -fields {slew cap} -format full_clock_expanded
report_checks -path_delay min_max -format end -group_path_count 100
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]

# Clock gate enable
# Because of that loop break, no arrival from busy reaches the inferred gating check at
# clock_gate/B, so the same pair of edges is timed here. busy must reach clock_gate/B
# before clk falls there and must not change before the next rising edge. The NOR's
# busy arc and the wire behind it are added to the arrival at its input, derated here
# because report_dcalc and report_edges give them plain.
proc nor_arc_delays {min_max} {
  set text [capture {report_dcalc -from [get_pins clock_gate_enable/B] \
    -to [get_pins clock_gate_enable/Y] -$min_max -digits 6}]
  set arcs [regexp -all -inline {B ([v^]) -> Y [v^]} $text]
  set delays [regexp -all -inline {Delay = ([0-9.e+-]+)} $text]
  if {[llength $arcs] != 4 || [llength $delays] != 4} {
    fail "report_dcalc of the NOR's busy arc not read"
  }
  return [dict create [lindex $arcs 1] [lindex $delays 1] [lindex $arcs 3] [lindex $delays 3]]
}

proc wire_delay {from to min_max} {
  set text [capture {report_edges -from $from -to $to}]
  set pairs [regexp -all -inline {[0-9.]+:[0-9.]+} $text]
  if {![regexp { wire} $text] || [llength $pairs] != 2} {
    fail "wire delay to [get_full_name $to] not read"
  }
  set delays [lsort -real [split [join $pairs :] :]]
  return [expr {$min_max eq "max" ? [lindex $delays end] : [lindex $delays 0]}]
}

proc arrival_at {pin transition min_max} {
  set ends [find_timing_paths -${transition}_to $pin -unconstrained -path_delay $min_max]
  if {[llength $ends] != 1} {
    fail "no $min_max $transition arrival at [get_full_name $pin]"
  }
  set point [lindex [get_property [lindex $ends 0] points] end]
  return [get_property $point arrival]
}

set nor_input [get_pins clock_gate_enable/B]
set nor_output [get_pins clock_gate_enable/Y]
set gate_clock [get_pins clock_gate/A]
set gate_enable [get_pins clock_gate/B]
set period [get_property [get_clocks clk] period]

set clock_fall [expr {$period / 2 + $early * [wire_delay [get_ports clk] $gate_clock min]}]
set clock_rise [expr {$late * [wire_delay [get_ports clk] $gate_clock max]}]
set nor_max [nor_arc_delays max]
set nor_min [nor_arc_delays min]
set wire_max [expr {$late * [wire_delay $nor_output $gate_enable max]}]
set wire_min [expr {$early * [wire_delay $nor_output $gate_enable min]}]

set latest 0.0
set earliest $period
foreach transition {rise fall} symbol {^ v} {
  set latest [expr {max($latest, [arrival_at $nor_input $transition max] \
    + $late * [dict get $nor_max $symbol] + $wire_max)}]
  set earliest [expr {min($earliest, [arrival_at $nor_input $transition min] \
    + $early * [dict get $nor_min $symbol] + $wire_min)}]
}
set gate_setup [expr {$clock_fall - $latest}]
set gate_hold [expr {$earliest - $clock_rise}]
puts [format "clock gate enable: latest %.4f ns against clk falling at %.4f ns,\
  earliest %.4f ns against clk rising at %.4f ns" $latest $clock_fall $earliest $clock_rise]

# Results
set setup_ns [ns $setup]
set hold_ns [ns $hold]
set slack [expr {min($setup_ns, $hold_ns, $gate_setup, $gate_hold)}]
puts "result: setup $setup_ns hold $hold_ns gate_setup [format %.4f $gate_setup]\
  gate_hold [format %.4f $gate_hold] worst [format %.4f $slack]"
exit 0
