# KNIQ's one RTL source list, rtl/kniq_ctrl.f, as scripts/rtl.tcl and scripts/flow.tcl read it
# (benches/logic.py reads the same file in Python): one file a line, relative to rtl/, in compile
# order, kniq_pkg.sv first; // comments and blank lines skipped.
#
#   source [file join $root scripts source_list.tcl]
#   set files [kniq_source_list $root WHO]     ;# paths relative to the root: rtl/NAME
#
# WHO names the caller in its messages. A missing list, a line that is not one file name, a file
# that does not exist, or a list that does not start with kniq_pkg.sv: a message and exit 1.
proc kniq_source_list {root who} {
  set path [file join $root rtl kniq_ctrl.f]
  if {![file exists $path]} {
    puts stderr "$who: missing source list rtl/kniq_ctrl.f"
    exit 1
  }
  set fh [open $path]
  set text [read $fh]
  close $fh
  set files {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [string match "//*" $line]} { continue }
    if {[llength $line] != 1 || ![file exists [file join $root rtl $line]]} {
      puts stderr "$who: rtl/kniq_ctrl.f: not a source file: $line"
      exit 1
    }
    lappend files rtl/$line
  }
  if {[lindex $files 0] ne "rtl/kniq_pkg.sv"} {
    puts stderr "$who: rtl/kniq_ctrl.f must start with kniq_pkg.sv"
    exit 1
  }
  return $files
}
