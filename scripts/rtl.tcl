#!/usr/bin/env tclsh
# Builds the RTL from source with Icarus Verilog (iverilog -g2012), and with the argument "test"
# runs the self-checking benches too.
#
#   tclsh scripts/rtl.tcl          build every image below into build/rtl/
#   tclsh scripts/rtl.tcl test     build, then run each bench; exit 1 on any failed bench
#   tclsh scripts/rtl.tcl image NAME OUTDIR ?-top TOP? ?Param=Value ...?
#                                  build one image, OUTDIR/NAME.vvp (log OUTDIR/NAME.log), of the
#                                  d_cosim wrapper kniq_ctrl_cosim (or of TOP: kniq_ctrl_cosim or
#                                  tb_kniq_ctrl_cosim) with each Param overridden (iverilog -P):
#                                  the closed-loop deck builds its corner's image so, in its run
#                                  folder. NAME and OUTDIR must be lowercase (ngspice lowercases
#                                  the file names of d_cosim's sim_args: an image under a capital
#                                  letter is not found, and the run goes on without the logic).
#                                  Param is one of the wrapper's parameters (BiasWaitCycles,
#                                  LockWindowCycles, LockQuietWindows, TrimWaitCycles,
#                                  TrimMeasCycles, DutyStepInit, ShiftStepInit, DutyStart,
#                                  SpaceStart, SkipSearch, StartBand), Value a decimal integer or
#                                  a sized literal (36'h..., 1'b1); anything else is refused.
#
# The sources are the one list rtl/kniq_ctrl.f (compile order; benches/logic.py and
# scripts/flow.tcl read it too). An image's sources: kniq_pkg.sv (the modules import it), then its
# top's file (the one with a `timescale, so that the files that have none inherit it), then the
# rest of the list; rtl/ is on the include path (kniq_pkg includes kniq_icp_table.svh).
#   kniq_ctrl_cosim        kniq_ctrl for d_cosim (rtl/kniq_ctrl_cosim.sv), full schedule
#   kniq_ctrl_cosim_short  the same with the short schedule SHORT below: no band search, start at
#                          band 3, short waits and windows, the trim's first steps 1 (bench
#                          cosim_ctrl's image and tests/test_cosim_path.py's)
#   tb_kniq_ctrl           the plain-Icarus bench of kniq_ctrl (tests/rtl/tb_kniq_ctrl.sv)
#   tb_kniq_ctrl_cosim     the short schedule's timeline and vector order (tests/rtl/
#                          tb_kniq_ctrl_cosim.sv), on SHORT with StartBand 5
# The compiler's messages go to NAME.log; Icarus prints "sorry" notes for constant selects inside
# always_comb and for the unique qualifier, which it ignores: the log keeps them and the summary
# counts them. The closed-loop bench around the model is benches/logic.py (cocotb), which builds
# its own image from the same list.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build rtl]

source [file join $root scripts source_list.tcl]
set ctrl_list [kniq_source_list $root rtl]
# Sources of an image whose top is in TOPFILES (files with a `timescale): the package, the top's
# files, the rest of the list.
proc image_sources {ctrl_list topfiles} {
  return [concat [lindex $ctrl_list 0] $topfiles [lrange $ctrl_list 1 end]]
}

# The short schedule (the closed-loop deck's kind of image): no band search, short waits and
# windows, the trim's first steps one code.
set short [list BiasWaitCycles=4 LockWindowCycles=2 LockQuietWindows=1 TrimWaitCycles=16'h2222 \
  TrimMeasCycles=2 DutyStepInit=1 ShiftStepInit=1 SkipSearch=1]

set tops [dict create \
  kniq_ctrl_cosim    {rtl/kniq_ctrl_cosim.sv} \
  tb_kniq_ctrl_cosim {tests/rtl/tb_kniq_ctrl_cosim.sv rtl/kniq_ctrl_cosim.sv} \
  tb_kniq_ctrl       {tests/rtl/tb_kniq_ctrl.sv}]
set cosim_params {BiasWaitCycles LockWindowCycles LockQuietWindows TrimWaitCycles TrimMeasCycles
  DutyStepInit ShiftStepInit DutyStart SpaceStart SkipSearch StartBand}

set images [list \
  [list kniq_ctrl_cosim kniq_ctrl_cosim {}] \
  [list kniq_ctrl_cosim_short kniq_ctrl_cosim [concat $short StartBand=3]] \
  [list tb_kniq_ctrl tb_kniq_ctrl {}] \
  [list tb_kniq_ctrl_cosim tb_kniq_ctrl_cosim [concat $short StartBand=5]]]

# Benches run by "test": image name.
set benches {tb_kniq_ctrl tb_kniq_ctrl_cosim}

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
  file delete -force $vvp
  set rc [catch {exec iverilog -g2012 -I [file join $root rtl] -s $top {*}$defs -o $vvp {*}$files 2>@1} msg]
  set fh [open $log w]
  puts $fh $msg
  close $fh
  set sorry [regexp -all -line {sorry:} $msg]
  if {$rc || ![file exists $vvp]} {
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
  puts "rtl: built $vvp (top $top$with, [llength $files] files, $sorry sorry notes)"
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
if {$mode eq "image"} {
  set args [lrange $argv 1 end]
  if {[llength $args] < 2} {
    puts stderr "usage: tclsh scripts/rtl.tcl image NAME OUTDIR ?-top TOP? ?Param=Value ...?"
    exit 2
  }
  lassign $args name dir
  set args [lrange $args 2 end]
  set top kniq_ctrl_cosim
  if {[lindex $args 0] eq "-top"} {
    set top [lindex $args 1]
    set args [lrange $args 2 end]
    if {$top ni {kniq_ctrl_cosim tb_kniq_ctrl_cosim}} {
      puts stderr "rtl: image: top $top is not kniq_ctrl_cosim or tb_kniq_ctrl_cosim"
      exit 2
    }
  }
  if {![regexp {^[a-z0-9_]+$} $name]} {
    puts stderr "rtl: image: NAME must be lowercase letters, digits and _: $name"
    exit 2
  }
  set dir [file normalize $dir]
  if {$dir ne [string tolower $dir]} {
    puts stderr "rtl: image: OUTDIR has a capital letter, which d_cosim's sim_args cannot reach: $dir"
    exit 2
  }
  set seen {}
  foreach p $args {
    if {![regexp {^([A-Za-z]+)=([0-9]+|[0-9]+'[bdh][0-9a-fA-F_]+)$} $p -> key value]} {
      puts stderr "rtl: image: not Param=Value: $p"
      exit 2
    }
    if {$key ni $cosim_params} {
      puts stderr "rtl: image: $key is not a parameter of kniq_ctrl_cosim ([join $cosim_params {, }])"
      exit 2
    }
    if {$key in $seen} {
      puts stderr "rtl: image: $key given twice"
      exit 2
    }
    lappend seen $key
  }
  file mkdir $dir
  build $root $dir $name $top [image_sources $ctrl_list [dict get $tops $top]] $args
  exit 0
}
if {$mode ni {"" build test}} {
  puts stderr "usage: tclsh scripts/rtl.tcl ?build|test|image NAME OUTDIR ?-top TOP? ?Param=Value ...??"
  exit 2
}

file mkdir $out
foreach image $images {
  lassign $image name top params
  build $root $out $name $top [image_sources $ctrl_list [dict get $tops $top]] $params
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
