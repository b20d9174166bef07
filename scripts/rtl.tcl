#!/usr/bin/env tclsh
# Builds the RTL from source with Icarus Verilog (iverilog -g2012) into build/rtl/*.vvp, and with
# the argument "test" runs the self-checking benches too.
#
#   tclsh scripts/rtl.tcl          build every image below
#   tclsh scripts/rtl.tcl test     build, then run each bench; exit 1 on any failed bench
#
# Each image: its name (build/rtl/NAME.vvp), its top module, its sources in compile order, and
# parameter overrides of the top module (iverilog -P). A file with a `timescale comes before the
# files that have none, so that they inherit it. kniq_integ_cosim_short is the d_cosim image with
# a short schedule (2 cycles of wait, 4 of count, steps of 5), so that benches/cosim_integ.sp shows
# two whole rounds in 110 ns of transistor simulation. kniq_integ_cosim_loop is the image of the
# closed-loop bench (benches/loop.sp): the same short schedule with a first step of one code, so
# that its first decision lands within the run and moves each DAC by one code, as near balance.
# The
# compiler's messages go to build/rtl/NAME.log; Icarus prints "sorry" notes for constant selects
# of packed structs inside always_comb and for the unique qualifier, which it ignores: the log
# keeps them and the summary counts them.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build rtl]

set images {
  {kniq_integ_cosim kniq_integ_cosim {rtl/kniq_integ_cosim.sv rtl/kniq_integ.sv} {}}
  {kniq_integ_cosim_short kniq_integ_cosim {rtl/kniq_integ_cosim.sv rtl/kniq_integ.sv}
    {WaitCycles=2 MeasCycles=4 StepInit=5}}
  {kniq_integ_cosim_loop kniq_integ_cosim {rtl/kniq_integ_cosim.sv rtl/kniq_integ.sv}
    {WaitCycles=2 MeasCycles=4 StepInit=1}}
  {tb_kniq_integ tb_kniq_integ
    {tests/rtl/tb_kniq_integ.sv tests/rtl/kniq_integ_plant.sv rtl/kniq_integ.sv} {}}
}

# Benches run by "test": image name.
set benches {tb_kniq_integ}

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
  set rc [catch {exec iverilog -g2012 -s $top {*}$defs -o $vvp {*}$files 2>@1} msg]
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
