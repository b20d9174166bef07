# Timing of the routed kniq_ctrl at one corner alone, in openroad (run by scripts/flow.tcl).
#
# Reads the corner's Liberty only (KNIQ_TIMING_LIBS), the flow's 6_final.odb, its final SDC
# (6_final.sdc, as the flow wrote it: clocks, port delays, loads and the derate), and the
# parasitics that the flow extracted from the routed layout (6_final.spef); clocks propagated.
# Writes in KNIQ_TIMING_OUT:
#   CORNER.rpt        "name = value" lines that benches/flow.py reads (times in ps, the
#                     Liberty's unit): the clocks with their source and period, the register
#                     count and how many of them the clock reaches, worst setup and hold slack,
#                     their total negative slack and violating endpoints, clock skew, and the
#                     connected drivers that the parasitics miss
#   CORNER_paths.rpt  the worst setup and hold paths, with the clock tree expanded, and
#                     the clock's skew and latency
# Environment: KNIQ_TIMING_CORNER (slow or fast), KNIQ_TIMING_LIBS, KNIQ_TIMING_RESULTS,
# KNIQ_TIMING_OUT.

foreach name {KNIQ_TIMING_CORNER KNIQ_TIMING_LIBS KNIQ_TIMING_RESULTS KNIQ_TIMING_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "flow_timing: $name is not set"
    exit 1
  }
}
set corner  $::env(KNIQ_TIMING_CORNER)
set results $::env(KNIQ_TIMING_RESULTS)
set out     $::env(KNIQ_TIMING_OUT)

foreach lib $::env(KNIQ_TIMING_LIBS) {
  read_liberty $lib
}
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

set lines {}
lappend lines "# kniq_ctrl routed, timed at one corner with the flow's extracted parasitics; ps"
lappend lines "corner = $corner"
foreach lib $::env(KNIQ_TIMING_LIBS) {
  lappend lines "liberty = [file tail $lib]"
}
foreach clk [all_clocks] {
  set sources {}
  foreach src [get_property $clk sources] {
    lappend sources [get_full_name $src]
  }
  lappend lines "clock = [get_name $clk] [join $sources ,] [format %.3f [get_property $clk period]]"
}
# Drivers that the parasitics miss, other than those whose net reaches nothing (a half adder's
# unused output, the clock tree's dummy loads): a count above 0 means the SPEF was not the
# layout's.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation \n] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq ""} {
    # A port (or a name that is not a pin): its net is the layout's and should be annotated.
    incr unannotated
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "" || $net eq "NULL"} continue
  set ends [llength [get_pins -quiet -of_objects $net]]
  if {[get_ports -quiet [get_full_name $net]] ne ""} {
    incr ends
  }
  if {$ends > 1} {
    incr unannotated
  }
}
lappend lines "unannotated_drivers = $unannotated"

set registers [all_registers -edge_triggered]
set clocked [all_registers -edge_triggered -clock [all_clocks]]
lappend lines "registers = [llength $registers]"
lappend lines "registers_clocked = [llength $clocked]"
foreach {side minmax} {setup max hold min} {
  lappend lines "${side}_slack_ps = [format %.3f [sta::worst_slack -$minmax]]"
  lappend lines "${side}_tns_ps = [format %.3f [sta::total_negative_slack -$minmax]]"
  lappend lines "${side}_violators = [sta::endpoint_violation_count $minmax]"
  lappend lines "${side}_skew_ps = [format %.3f [sta::worst_clock_skew -$side]]"
}

set fh [open [file join $out $corner.rpt] w]
puts $fh [join $lines \n]
close $fh

sta::redirect_file_begin [file join $out ${corner}_paths.rpt]
puts "kniq_ctrl routed, $corner corner alone, the flow's extracted parasitics (ps, fF)"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 2
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 2
report_clock_skew -setup -digits 2
report_clock_skew -hold -digits 2
report_clock_latency -digits 2
sta::redirect_file_end
exit 0
