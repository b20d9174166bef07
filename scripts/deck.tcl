#!/usr/bin/env tclsh
# Write the corner decks of one KNIQ bench and run it in ngspice, outside the sign-off command.
#
#   tclsh scripts/deck.tcl BENCH CORNER ?WIRE?
#
# BENCH is a [[bench]] of signoff/kniq.toml or benches/sweeps.toml, CORNER a [[corner]] of
# signoff/kniq.limits.toml, WIRE the wire-load factor file signoff/wire_WIRE.inc (default 1). In build/sim/BENCH/CORNER it writes:
#   header.spice  the corner's models, temperature, vdd, r_scale, c_scale, c_wire and wire_k
#   cells.spice   the twelve leaf blocks and the kit cells they use (transistors renamed M to N and
#                 W dropped, as BSIM-CMG through OSDI wants)
#   run.sp        for a deck bench: header, cells and the deck, less its own copies of leaf blocks
# and runs ngspice there (a deck bench) or the bench's command with the SIGNOFF_* variables that the
# sign-off command would give it (a command bench). It prints the figures `name = number` and exits
# non-zero when ngspice reports an error or the command fails. With DECK_TEMP=T in the environment
# the corner runs at T degrees C instead of its own (in build/sim/BENCH/CORNER_tT). It is for designing and for sweeps; the
# sign-off itself is `signoff run signoff/kniq.toml`.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "deck.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# The [[corner]] tables of the limits file: name process vdd temp and the params inline table.
proc corner {limits name} {
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $limits] 0 end] {
        set start [lindex $block 1]
        set rest [string range $limits [expr {$start + 1}] end]
        set stop [string first "\[\[" $rest]
        set body [expr {$stop < 0 ? $rest : [string range $rest 0 [expr {$stop - 1}]]}]
        set c [dict create]
        foreach key {name process vdd temp} {
            if {![regexp -line "^\\s*$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $body -> value]} {
                fail "a \[\[corner\]\] has no $key"
            }
            dict set c $key $value
        }
        set params {}
        if {[regexp -line {^\s*params\s*=\s*\{(.*)\}} $body -> inner]} {
            foreach pair [split $inner ,] {
                if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key value]} { fail "unparsed corner param: $pair" }
                lappend params $key $value
            }
        }
        dict set c params $params
        if {[dict get $c name] eq $name} { return $c }
        lappend names [dict get $c name]
    }
    fail "no corner $name; the corners are: [join $names {, }]"
}

# A [[bench]] of the configuration: a dict with name and deck or command (and cell).
proc bench {config name} {
    foreach piece [lrange [split [string map [list "\[\[bench\]\]" \x01] $config] \x01] 1 end] {
        set stop [string first "\n\[" $piece]
        set body [expr {$stop < 0 ? $piece : [string range $piece 0 $stop]}]
        if {![regexp -line {^\s*name\s*=\s*"([^"]+)"} $body -> found]} { continue }
        if {$found ne $name} { lappend names $found; continue }
        set b [dict create name $name]
        if {[regexp -line {^\s*deck\s*=\s*"([^"]+)"} $body -> deck]} { dict set b deck $deck }
        if {[regexp -line {^\s*command\s*=\s*"((?:[^"\\]|\\.)*)"} $body -> command]} {
            dict set b command [string map {\\\" \"} $command]
        }
        if {[regexp {(?:^|\n)\s*cell\s*=\s*\[([^\]]*)\]} $body -> inner]} {
            dict set b cell [regexp -all -inline {[A-Za-z_]\w*} $inner]
        }
        return $b
    }
    fail "no bench $name in signoff/kniq.toml; the benches are: [join $names {, }]"
}

proc library_cells {config} {
    if {![regexp {cells\s*=\s*\[([^\]]*)\]} $config -> inner]} { fail "signoff/kniq.toml names no library cells" }
    return [regexp -all -inline {[A-Za-z_]\w*} $inner]
}

# The kit's subcircuits that `text` instantiates, and theirs, as ngspice wants them.
proc kit_cells {text kit} {
    set wanted [lsort -unique [regexp -all -inline {\m\w+_ASAP7_75t_R\M} $text]]
    set done [dict create]
    set out {}
    while {[llength $wanted]} {
        set name [lindex $wanted 0]
        set wanted [lrange $wanted 1 end]
        if {[dict exists $done $name]} { continue }
        dict set done $name 1
        set start [string first ".subckt $name " $kit]
        if {$start < 0} { fail "the kit has no cell $name" }
        set stop [string first ".ends" $kit $start]
        set body [string range $kit $start [expr {$stop + 4}]]
        set lines {}
        foreach line [split [string map {"\n+" " "} $body] "\n"] {
            regsub {\s\$.*$} $line {} line
            if {[regexp {^M(\S+)\s+(.*)$} $line -> id rest]} {
                regsub -nocase {\s+W=\S+} $rest {} rest
                set line "NM$id $rest"
            } elseif {[regexp {^x\S*\s.*\s(\S+)\s*$} $line -> sub]} {
                if {![dict exists $done $sub]} { lappend wanted $sub }
            }
            lappend lines $line
        }
        set out [linsert $out 0 [join $lines "\n"]]
    }
    return [join $out "\n"]
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/deck.tcl BENCH CORNER ?WIRE? ?ARGUMENTS OF A COMMAND BENCH?"
    exit 2
}
lassign $argv bench_name corner_name wire
set extra [lrange $argv 3 end]
if {$wire eq ""} { set wire 1 }
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }

set limits [slurp [file join $root signoff kniq.limits.toml]]
set config [slurp [file join $root signoff kniq.toml]]
# benches/sweeps.toml: benches too long for CI (quad, duty, det_pp, act, charge), looked up after kniq.toml's
set sweeps [slurp [file join $root benches sweeps.toml]]
set c [corner $limits $corner_name]
set b [bench "$config\n$sweeps" $bench_name]
set wire_inc [file join $root signoff wire_$wire.inc]
if {![file exists $wire_inc]} { fail "no wire-load file $wire_inc" }

# DECK_TEMP=T runs the corner at temperature T instead of its own (the range rows are judged at
# 0 and 100 C at every corner), in build/sim/BENCH/CORNER_tT
set run_name $corner_name
if {[info exists ::env(DECK_TEMP)] && $::env(DECK_TEMP) ne ""} {
    if {![string is double -strict $::env(DECK_TEMP)]} { fail "DECK_TEMP $::env(DECK_TEMP) is not a number" }
    dict set c temp $::env(DECK_TEMP)
    set run_name "${corner_name}_t$::env(DECK_TEMP)"
}
set dir [file join $root build sim $bench_name $run_name]
file delete -force $dir
file mkdir $dir

set header "* $bench_name at $corner_name, wire loads x$wire (written by scripts/deck.tcl)\n"
append header ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_[string toupper [dict get $c process]].pm\n"
append header ".option seed=1\n.temp [dict get $c temp]\n.param vdd=[dict get $c vdd]\n"
foreach {key value} [dict get $c params] { append header ".param $key=$value\n" }
append header ".include $wire_inc\n"
spit [file join $dir header.spice] $header

set leaf {}
set absent {}
foreach name [library_cells $config] {
    set path [file join $root cells $name.sp]
    if {[file exists $path]} { append leaf [slurp $path] "\n" } else { lappend absent $name }
}
# The parents that the bench reads: those its deck includes, or both for a command bench.
set kit [slurp [glob $::env(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.sp]]
set deck_text ""
set parents ""
foreach name {kniq_line kniq_ana} {
    set path [file join $root cells $name.sp]
    if {[dict exists $b deck]} {
        set deck_text [slurp [file join $root [dict get $b deck]]]
        if {![regexp -nocase "\\.inc\\w*\\s+\\S*$name\\.sp" $deck_text]} { continue }
    }
    if {![file exists $path]} { fail "the bench reads the parent $name, which has no file cells/$name.sp" }
    append parents [slurp $path] "\n"
}
foreach name $absent {
    if {[regexp -nocase "\\m$name\\M" "$parents\n$deck_text"]} {
        if {[dict exists $b deck]} { fail "the bench uses $name, which has no file cells/$name.sp" }
        puts stderr "deck.tcl: note: cells/$name.sp does not exist; the command must stand in for it"
    }
}
set netlist "* KNIQ leaf blocks and the kit cells they use (written by scripts/deck.tcl)\n"
set listed [expr {[dict exists $b cell] ? [dict get $b cell] : {}}]
append netlist [kit_cells "$leaf\n$parents\n$deck_text\n$listed" $kit] "\n" $leaf
spit [file join $dir cells.spice] $netlist

set ngspice_init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
append ngspice_init "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n"
spit [file join $dir .spiceinit] $ngspice_init
set ::env(SPICE_USERINIT_DIR) $dir
set ::env(OPENBLAS_NUM_THREADS) 1

if {[dict exists $b deck]} {
    # The deck's own .include of a leaf block is dropped: cells.spice holds every leaf block.
    set body {}
    set first 1
    foreach line [split [string map [list {$ROOT} $root] $deck_text] "\n"] {
        if {$first} { set first 0; lappend body "* [string trimleft $line {* }]"; continue }
        if {[regexp -nocase {^\s*\.inc\w*\s+"?([^"\s]+)"?} $line -> path]} {
            set name [file rootname [file tail $path]]
            if {$name in [library_cells $config]} { continue }
            set line ".include [file normalize [file join $root [file dirname [dict get $b deck]] $path]]"
        }
        lappend body $line
    }
    spit [file join $dir run.sp] "* $bench_name at $corner_name\n.include header.spice\n.include cells.spice\n[join [lrange $body 1 end] \n]\n"
    # in the run folder, as signoff runs a deck: files that the deck writes (wrdata) land there
    cd $dir
    set status [catch {exec -ignorestderr ngspice -b run.sp 2>@1} log]
    spit [file join $dir run.log] $log
} else {
    dict for {key value} [dict get $c params] { set ::env(SIGNOFF_[string toupper $key]) $value }
    foreach {key value} [list CORNER $corner_name PROCESS [dict get $c process] VDD [dict get $c vdd] \
                             TEMP [dict get $c temp] SEED "" DIR $dir NETLIST [file join $dir cells.spice] \
                             HEADER [file join $dir header.spice]] {
        set ::env(SIGNOFF_$key) $value
    }
    cd $root
    set status [catch {exec -ignorestderr bash -e -o pipefail -c "[dict get $b command] $extra" 2>@1} log]
    spit [file join $dir command.log] $log
}
set errors [regexp -all -inline -line {^.*(?:\mError\M|error:|Timestep too small|aborted).*$} $log]
foreach line [split $log "\n"] {
    if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
        puts "$name = $value"
    } elseif {[regexp {^([A-Za-z_]\w*)\s+=\s+(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s} $line -> name value]} {
        puts "$name = $value"
    }
}
if {$status || [llength $errors]} {
    puts stderr "deck.tcl: $bench_name at $corner_name failed; see $dir"
    foreach line [lrange $errors 0 4] { puts stderr "  $line" }
    exit 1
}
