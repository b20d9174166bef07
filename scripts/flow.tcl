#!/usr/bin/env tclsh
# kniq_ctrl through the stock OpenROAD-flow-scripts flow of $FLOW_HOME on ASAP7, then its own
# timing of the routed block at the kit's slow and fast Liberty, one corner at a time.
#
#   tclsh scripts/flow.tcl ?OUT?          OUT defaults to build/flow
#
# Writes OUT/config.mk (the design config below), runs `make -f $FLOW_HOME/Makefile` on it with
# WORK_HOME = OUT (synthesis, floorplan, placement, clock tree, routing, finish; log in
# OUT/flow.log), then scripts/flow_timing.tcl in openroad once for each corner, on 6_final.odb
# with the flow's extracted 6_final.spef and its final SDC: OUT/timing/CORNER.rpt (the figures
# that benches/flow.py reads) and OUT/timing/CORNER_paths.rpt (the worst paths).
# The constraints are scripts/kniq_ctrl.sdc. NUM_CORES comes from the environment (default 4: the
# detailed router of the per-phase logic's 8700 cells took some 29 of a 40-minute run at 2).
#
# Left out: the flow's `make lvs`, which fails as installed on this machine, so the layout is not
# compared with the netlist here; `make drc` (KLayout's deck) is not run either. Exits non-zero
# when any step fails or a report is missing.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]

if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
  puts stderr "flow: FLOW_HOME does not hold OpenROAD-flow-scripts' Makefile"
  exit 1
}
set flow_home $::env(FLOW_HOME)
set ::env(NUM_CORES) [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 4}]
set ::env(TMPDIR) /tmp
set ::env(WORK_HOME) $out
# The flow runs as a make of its own: nothing of a calling make's options or variables reaches it.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
  unset -nocomplain ::env($name)
}

# The sources: the one list rtl/kniq_ctrl.f (compile order; scripts/rtl.tcl and benches/logic.py
# read it too), one file a line, relative to rtl/, // comments and blank lines skipped.
source [file join $root scripts source_list.tcl]
set sources {}
foreach f [kniq_source_list $root flow] {
  lappend sources [file join $root $f]
}

# The design config, in the stock asap7 designs' form. CORNER = WC: synthesis maps to the slow
# Liberty (the platform's default is the fast one). CORNERS: the placer, the tree and the router's
# repairs time slow and fast together. HOLD_SLACK_MARGIN (ps) keeps hold repair clear of the
# small gap between the flow's multi-corner timing and the one-corner timing below. Floorplan:
# 45 % of the core for the cells and a placement density of 0.55, with one site of padding on
# each side of every cell in global and detailed placement: the router's pin access on ASAP7's M1
# and M2 took a fifth of the time that it took without padding at 55 % (design note "Layout: the
# detailed router's time"). ADDER_MAP_FILE empty: the adders are built of the kit's plain gates,
# not mapped to its FAx1 and HAxp5 cells, whose inverted outputs the hold repair's buffer insertion
# does not follow (it stopped with ODB-1200 on kniq_trim alone) and which were slower there (design
# note "Layout: the flow's hold repair stopped on a kit adder cell (ODB-1200)").
set settings [list \
  PLATFORM                           asap7 \
  DESIGN_NAME                        kniq_ctrl \
  VERILOG_FILES                      [join $sources] \
  VERILOG_INCLUDE_DIRS               [file join $root rtl] \
  SYNTH_HDL_FRONTEND                 slang \
  SDC_FILE                           [file join $root scripts kniq_ctrl.sdc] \
  CORNER                             WC \
  CORNERS                            {slow fast} \
  SLOW_LIB_FILES                     {$(WC_NLDM_LIB_FILES)} \
  FAST_LIB_FILES                     {$(BC_NLDM_LIB_FILES)} \
  HOLD_SLACK_MARGIN                  30 \
  ADDER_MAP_FILE                     {} \
  CORE_UTILIZATION                   45 \
  PLACE_DENSITY                      0.55 \
  CELL_PAD_IN_SITES_GLOBAL_PLACEMENT 1 \
  CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1]
set config ""
foreach {name value} $settings {
  append config [format "export %-34s ?= %s\n" $name $value]
}

# Every run starts afresh: no stage of an earlier run in OUT is reused.
foreach sub {results logs reports objects timing} {
  file delete -force [file join $out $sub]
}
file mkdir $out
set cfg [file join $out config.mk]
set fh [open $cfg w]
puts -nonewline $fh $config
close $fh

set make [list make -f [file join $flow_home Makefile] DESIGN_CONFIG=$cfg WORK_HOME=$out]

proc tail {path n} {
  if {![file exists $path]} { return "" }
  set fh [open $path]
  set lines [split [string trimright [read $fh] \n] \n]
  close $fh
  return [join [lrange $lines end-[expr {$n - 1}] end] \n]
}

# Runs a command with its output in LOG; on failure prints the log's end and exits 1.
proc run {what log args} {
  puts "flow: $what (log [file tail $log])"
  if {[catch {exec {*}$args >& $log} msg]} {
    puts stderr "flow: $what failed: [lindex [split $msg \n] 0]"
    puts stderr [tail $log 40]
    exit 1
  }
}

set t0 [clock seconds]
run "stock flow on kniq_ctrl, NUM_CORES $::env(NUM_CORES)" [file join $out flow.log] {*}$make
puts "flow: stock flow done in [expr {[clock seconds] - $t0}] s"

# The Liberty lists of the two corners, as the flow expanded them.
set libs {}
foreach corner {slow fast} {
  set var [string toupper $corner]_LIB_FILES
  if {[catch {exec {*}$make print-$var 2>@1} msg] || ![regexp -line "^$var: (.+)\$" $msg -> files]} {
    puts stderr "flow: cannot read $var from the flow: $msg"
    exit 1
  }
  dict set libs $corner [string trim $files]
}

set results [file join $out results asap7 kniq_ctrl base]
foreach f {6_final.odb 6_final.sdc 6_final.spef 6_final.gds} {
  if {![file exists [file join $results $f]]} {
    puts stderr "flow: the flow left no $f in $results"
    exit 1
  }
}

set timing [file join $out timing]
file mkdir $timing
foreach corner {slow fast} {
  set ::env(KNIQ_TIMING_CORNER) $corner
  set ::env(KNIQ_TIMING_LIBS) [dict get $libs $corner]
  set ::env(KNIQ_TIMING_RESULTS) $results
  set ::env(KNIQ_TIMING_OUT) $timing
  run "timing of the routed block at the $corner corner alone" [file join $timing $corner.log] \
    openroad -no_init -no_splash -exit [file join $root scripts flow_timing.tcl]
  if {![file exists [file join $timing $corner.rpt]]} {
    puts stderr "flow: no timing report for the $corner corner"
    exit 1
  }
}
puts "flow: done in [expr {[clock seconds] - $t0}] s; reports in [file join $out timing]"
exit 0
