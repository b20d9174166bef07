#!/usr/bin/env tclsh
# Builds the RTL from source with Icarus Verilog (iverilog -g2012) into build/rtl/*.vvp, and with
# the argument "test" runs the self-checking benches too.
#
#   tclsh scripts/rtl.tcl          build every image below
#   tclsh scripts/rtl.tcl test     build, then run each bench; exit 1 on any failed bench
#
# Each image: its name (build/rtl/NAME.vvp), its top module, its sources in compile order, and
# parameter overrides of the top module (iverilog -P). kniq_pkg.sv comes first (the modules import
# it), then the file with a `timescale, before the files that have none, so that they inherit it;
# rtl/ is on the include path (kniq_pkg includes kniq_icp_table.svh).
#   kniq_ctrl_cosim              kniq_ctrl for d_cosim (rtl/kniq_ctrl_cosim.sv), full schedule
#   kniq_ctrl_cosim_loop_b0..15  the closed-loop deck's short schedule, no band search, starting at
#                                band N (the wrapper's header gives the timeline)
#   kniq_integ_cosim             the integrators alone for d_cosim (rtl/kniq_integ_cosim.sv)
#   kniq_integ_cosim_short       the same, 2 cycles of wait, 4 of count, first step 5, so that
#                                benches/cosim_integ.sp shows two whole rounds in 110 ns
#   kniq_integ_cosim_loop        the same short schedule with a first step of one code: the
#                                integrators' image of the closed-loop bench (benches/loop.sp)
#   tb_kniq_ctrl                 the plain-Icarus bench of kniq_ctrl (tests/rtl/tb_kniq_ctrl.sv)
# The compiler's messages go to build/rtl/NAME.log; Icarus prints "sorry" notes for constant
# selects of packed structs inside always_comb and for the unique qualifier, which it ignores:
# the log keeps them and the summary counts them. The closed-loop bench around the model is
# benches/logic.py (cocotb), which builds its own image.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build rtl]

set ctrl_srcs {rtl/kniq_integ.sv rtl/kniq_bandsearch.sv rtl/kniq_lockdet.sv rtl/kniq_seq.sv
  rtl/kniq_regs.sv rtl/kniq_ctrl.sv}
set integ_srcs {rtl/kniq_integ.sv}
set loop_params [list BiasWaitCycles=4 LockWindowCycles=2 LockQuietWindows=1 CorrWaitCycles=2 \
  CorrMeasCycles=4 CorrStepInit=1 SkipSearch=1]

set images [list \
  [list kniq_ctrl_cosim kniq_ctrl_cosim [concat rtl/kniq_pkg.sv rtl/kniq_ctrl_cosim.sv $ctrl_srcs] {}] \
  [list kniq_integ_cosim kniq_integ_cosim [concat rtl/kniq_pkg.sv rtl/kniq_integ_cosim.sv $integ_srcs] {}] \
  [list kniq_integ_cosim_short kniq_integ_cosim [concat rtl/kniq_pkg.sv rtl/kniq_integ_cosim.sv $integ_srcs] \
    {WaitCycles=2 MeasCycles=4 StepInit=5}] \
  [list kniq_integ_cosim_loop kniq_integ_cosim [concat rtl/kniq_pkg.sv rtl/kniq_integ_cosim.sv $integ_srcs] \
    {WaitCycles=2 MeasCycles=4 StepInit=1}] \
  [list tb_kniq_ctrl tb_kniq_ctrl [concat rtl/kniq_pkg.sv tests/rtl/tb_kniq_ctrl.sv $ctrl_srcs] {}]]
for {set band 0} {$band < 16} {incr band} {
  lappend images [list kniq_ctrl_cosim_loop_b$band kniq_ctrl_cosim \
    [concat rtl/kniq_pkg.sv rtl/kniq_ctrl_cosim.sv $ctrl_srcs] [concat $loop_params StartBand=$band]]
}

# Benches run by "test": image name.
set benches {tb_kniq_ctrl}

proc build {root out name top sources params} {
  set files {}
  foreach f $sources {
    set path [file join $root $f]
    if {![file exists $path]} {
      puts stderr "rtl: $name: missing source $f"
      exit 1
    }
    lappend files $path
  }
  set vvp [file join $out $name.vvp]
  set log [file join $out $name.log]
  set defs {}
  foreach p $params {
    lappend defs -P$top.$p
  }
  set rc [catch {exec iverilog -g2012 -I [file join $root rtl] -s $top {*}$defs -o $vvp {*}$files 2>@1} msg]
  set fh [open $log w]
  puts $fh $msg
  close $fh
  set sorry [regexp -all -line {sorry:} $msg]
  if {$rc} {
    puts stderr "rtl: $name: iverilog failed (see $log)"
    puts stderr $msg
    exit 1
  }
  set other {}
  foreach line [split $msg \n] {
    if {$line ne "" && ![string match "*sorry:*" $line]} {
      lappend other $line
    }
  }
  set with [expr {[llength $params] ? ", $params" : ""}]
  puts "rtl: built build/rtl/$name.vvp (top $top$with, [llength $files] files, $sorry sorry notes)"
  foreach line $other {
    puts "rtl: $name: $line"
  }
}

proc run_bench {root out name} {
  set vvp [file join $out $name.vvp]
  set rc [catch {exec vvp -n $vvp 2>@1} msg]
  puts $msg
  if {$rc} {
    puts stderr "rtl: bench $name failed"
    return 1
  }
  return 0
}

set mode [lindex $argv 0]
if {$mode ni {"" build test}} {
  puts stderr "usage: tclsh scripts/rtl.tcl ?build|test?"
  exit 2
}

file mkdir $out
foreach image $images {
  lassign $image name top sources params
  build $root $out $name $top $sources $params
}

if {$mode eq "test"} {
  set failed 0
  foreach name $benches {
    incr failed [run_bench $root $out $name]
  }
  if {$failed} {
    exit 1
  }
}
exit 0
