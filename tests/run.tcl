#!/usr/bin/env tclsh
# Test runner

# Each tests/test_*.tcl runs in its own tclsh and prints one line per case,
# "PASS name" or "FAIL name: reason". A script that crashes, exits non-zero
# without a FAIL line, or prints no case at all counts as one failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set scripts [lsort [glob -nocomplain -directory $here "test_${pattern}.tcl"]]
if {![llength $scripts]} {
    puts "no test script matches test_${pattern}.tcl"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
foreach script $scripts {
    set name [file rootname [file tail $script]]
    puts "== $name"
    flush stdout
    set status 0
    if {[catch {exec tclsh $script 2>@1} output options]} {
        set status 1
    }
    set cases 0
    set failures 0
    foreach line [split $output \n] {
        if {[regexp {^PASS (\S+)} $line]} {
            incr cases
            incr passed
            puts "  $line"
        } elseif {[regexp {^FAIL (\S+)} $line]} {
            incr cases
            incr failures
            incr failed
            puts "  $line"
        } elseif {[string trim $line] ne ""} {
            puts "    $line"
        }
    }
    if {$cases == 0} {
        puts "  FAIL $name: printed no case"
        incr failed
    } elseif {$status && !$failures} {
        puts "  FAIL $name: exited with an error after its cases"
        incr failed
    }
    flush stdout
}

puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
