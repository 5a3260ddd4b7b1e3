#!/usr/bin/env tclsh
# Sequencer start state

# Writes .ic lines that start every register of the kit-cell sequencer in GOOD, for a bench that
# begins in regulation: each flip-flop's slave and master latch is set to the value that its register
# holds there (the low-cycle counter and FAULT at 0, every other register at 1) with the clock low.

set root [file dirname [file dirname [file normalize [info script]]]]
set options [dict create \
    -netlist $root/build/seq/ldo_seq.sp \
    -instance xseq \
    -output $root/build/seq/ldo_seq_good.ic]

proc refuse {message} {
    error "seq_state: $message"
}

# Value of each register in GOOD
proc good_value {register} {
    if {[regexp {^(low_count_\d+_|FAULT)$} $register]} {
        return 0
    }
    return 1
}

# Internal nodes of the kit's flip-flop with the clock low: the slave holds net5 (Q), net2 and net1
# are its complements; the master passes D, so db and net6 are the complement and net4 the value.
proc flop_lines {prefix instance value} {
    set one "{vddd}"
    set high [expr {$value ? $one : 0}]
    set low [expr {$value ? 0 : $one}]
    set nodes {}
    foreach {node level} [list net5 $high net2 $low net1 $low net4 $high net6 $low db $low] {
        lappend nodes "v($prefix.[string tolower $instance].$node)=$level"
    }
    return ".ic [join $nodes { }]"
}

# Read the netlist's flip-flops
proc read_flops {path} {
    if {![file isfile $path] || ![file readable $path]} {
        refuse "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set flops {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*(x\S+)\s+(.*\S)\s*$} $line -> instance rest]} {
            continue
        }
        set cell [lindex $rest end]
        if {![string match -nocase sg13g2_*df* $cell] && ![string match -nocase sg13g2_*dl* $cell]} {
            continue
        }
        if {![string match -nocase sg13g2_dfrbpq_* $cell]} {
            refuse "register cell $cell of $instance has no known internal nodes"
        }
        lappend flops $instance [lindex $rest 0]
    }
    if {![llength $flops]} {
        refuse "no flip-flop in $path"
    }
    return $flops
}

# Parse options
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        refuse "unknown option $option"
    }
    dict set options $option $value
}

# Write the start state
set flops [read_flops [dict get $options -netlist]]
set lines [list "* GOOD state of the sequencer's registers, written by scripts/seq_state.tcl"]
foreach {instance register} $flops {
    lappend lines "* $register"
    lappend lines [flop_lines [dict get $options -instance] $instance [good_value $register]]
}
set channel [open [dict get $options -output] w]
puts $channel [join $lines \n]
close $channel
puts "seq_state: [expr {[llength $flops] / 2}] registers written to [dict get $options -output]"
