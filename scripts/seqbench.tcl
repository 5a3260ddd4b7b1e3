#!/usr/bin/env tclsh
# Sequencer benches in Icarus

# Usage: tclsh scripts/seqbench.tcl ?-rtl FILE? ?-netlist FILE? ?-model FILE?

namespace eval seqbench {
    variable counts {checks failures unknown_outputs}
}

# Read one bench log
# Returns a dict with the three counts and the names of the failed checks.
proc seqbench::parse_log {text} {
    variable counts
    set found {}
    set lines 0
    set failed {}
    foreach line [split $text \n] {
        if {[regexp {^check (\S+) ok$} $line]} {
            incr lines
        } elseif {[regexp {^check (\S+) FAILED: \S} $line -> name]} {
            incr lines
            lappend failed $name
        } elseif {[regexp {^check\M} $line]} {
            error "garbled check line '$line'"
        } elseif {[regexp {timed out} $line]} {
            error "bench timed out: $line"
        } elseif {[regexp {^(checks|failures|unknown_outputs)\M} $line -> key]} {
            if {[dict exists $found $key]} {
                error "second '$key' line"
            }
            if {![regexp "^$key = (\\d+)\$" $line -> value]} {
                error "garbled count line '$line'"
            }
            dict set found $key [scan $value %d]
        }
    }
    foreach key $counts {
        if {![dict exists $found $key]} {
            error "no '$key = N' line"
        }
    }
    if {$lines == 0} {
        error "no check line"
    }
    if {$lines != [dict get $found checks]} {
        error "$lines check lines, bench reports checks = [dict get $found checks]"
    }
    if {[llength $failed] != [dict get $found failures]} {
        error "[llength $failed] FAILED lines, bench reports failures = [dict get $found failures]"
    }
    dict set found failed $failed
    return $found
}

# Copy the kit models for Icarus
# Icarus cannot parse the kit's ifnone edge paths, so a copy without them is
# used. Every path delay in the models is zero, so no timing is lost.
proc seqbench::icarus_cells {kit_cells output} {
    set channel [open $kit_cells r]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set dropped 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[regexp {^\s*ifnone\s*$} [lindex $lines $index]]} {
            incr index
            incr dropped
            continue
        }
        lappend kept [lindex $lines $index]
    }
    if {[regexp {\mifnone\M} [join $kept \n]] || $dropped == 0} {
        error "ifnone paths left or none found in $kit_cells"
    }
    set channel [open $output w]
    puts $channel [join $kept \n]
    close $channel
    puts "seqbench: dropped $dropped ifnone paths from $kit_cells"
}

# Compile, run and read one bench
proc seqbench::run_bench {name top directory sources} {
    set binary [file join $directory $name.vvp]
    set log [file join $directory $name.log]
    puts "seqbench: compiling $name: [join $sources]"
    flush stdout
    if {[catch {exec iverilog -g2012 -s $top -o $binary {*}$sources 2>@1} message]} {
        error "$name does not compile: [lindex [split $message \n] 0]"
    }
    puts "seqbench: running $name"
    flush stdout
    set status [catch {exec vvp -n $binary 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        error "$name run failed, see $log: [lindex [split $output \n] end]"
    }
    if {[catch {parse_log $output} result]} {
        error "$name: $result (log $log)"
    }
    puts [format "seqbench: %s: %d checks, %d failed, %d unknown outputs" $name \
              [dict get $result checks] [dict get $result failures] \
              [dict get $result unknown_outputs]]
    foreach check [dict get $result failed] {
        puts "seqbench:   failed $check"
    }
    return $result
}

# Kit cell models for Icarus
# Returns the model files that a netlist of kit cells compiles with.
proc seqbench::cell_models {directory} {
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk_root $::env(PDK_ROOT)
    } else {
        set pdk_root /opt/pdk
    }
    set models $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    foreach path [list $models/sg13g2_stdcell.v $models/sg13g2_udp.v] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set cells [file join $directory sg13g2_stdcell_icarus.v]
    icarus_cells $models/sg13g2_stdcell.v $cells
    return [list $cells $models/sg13g2_udp.v]
}

# Run the model bench and the reset test on one view
# The view is the RTL or a netlist with its cell models. Returns the sums of
# the two benches' counts.
proc seqbench::run_view {view directory model sources} {
    foreach path [list benches/seq/seqbench.sv benches/seq/reset.sv $model {*}$sources] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set sums [dict create checks 0 failures 0 unknown_outputs 0]
    foreach {bench top files} [list \
        model seqbench [list benches/seq/seqbench.sv $model {*}$sources] \
        reset reset_test [list benches/seq/reset.sv {*}$sources]] {
        set result [run_bench ${bench}_$view $top $directory $files]
        foreach key {checks failures unknown_outputs} {
            dict incr sums $key [dict get $result $key]
        }
    }
    return $sums
}

# Run every bench and print the figures
# A bench that does not finish cleanly raises an error before any figure is printed.
proc seqbench::main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set options [dict create -rtl rtl/ldo_seq.sv -netlist build/seq/ldo_seq.v \
                     -model model/ldo_top.sv]
    if {[llength $arguments] % 2} {
        error "usage: tclsh scripts/seqbench.tcl ?-rtl FILE? ?-netlist FILE? ?-model FILE?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory build/seqbench
    }
    file mkdir $directory

    # Check the inputs
    set rtl [dict get $options -rtl]
    set netlist [dict get $options -netlist]
    set model [dict get $options -model]
    foreach path [list $rtl $model $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }

    # Refuse a netlist older than the RTL it is made from
    if {![dict exists $arguments -rtl] && ![dict exists $arguments -netlist]
            && [file mtime $netlist] < [file mtime $rtl]} {
        error "$netlist is older than $rtl, run make seq"
    }
    set cells [cell_models $directory]

    # Run the benches on both views
    set totals [dict create checks 0 failures 0 unknown_outputs 0]
    foreach {view sources} [list rtl [list $rtl] netlist [list $netlist {*}$cells]] {
        set sums [run_view $view $directory $model $sources]
        foreach key {checks failures unknown_outputs} {
            dict incr totals $key [dict get $sums $key]
        }
    }

    # Report the figures
    foreach key {checks failures unknown_outputs} {
        puts "$key = [dict get $totals $key]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {seqbench::main $argv} message]} {
        puts "seqbench: error: $message"
        exit 1
    }
}
