#!/usr/bin/env tclsh
# Crossing corners of every block's shortest bench

# Usage: tclsh scripts/crossings.tcl ?bench ...?
# Runs each bench at each corner of crossings/notaf_ldo_crossings.toml with signoff sim, one
# corner after the other for a bench (they share a run folder) and the benches side by side,
# then prints each run's row lines. A run that prints no row line counts as a failure.

set root [file dirname [file dirname [file normalize [info script]]]]
set config crossings/notaf_ldo_crossings.toml
set corners {ss_cold ff_hot_low sf_cold ss_hot_bcs ff_cold_wcs}
set benches [expr {[llength $argv] ? $argv : {bias hold pgood lvlshift uvlo loop}}]
set logs [file join $root build crossings]
cd $root
file mkdir $logs

# Start one chain of corners for each bench
set running {}
foreach bench $benches {
    set script {}
    foreach corner $corners {
        lappend script "signoff sim $config $bench --corner $corner > [file join $logs ${bench}_$corner.log] 2>&1"
    }
    set handle [open "|bash -c [list [join $script {; }]] 2>@1" r]
    dict set running $bench $handle
    puts "crossings: started $bench at [join $corners {, }]"
    flush stdout
}

# Wait for every chain
dict for {bench handle} $running {
    read $handle
    catch {close $handle}
    puts "crossings: $bench done"
    flush stdout
}

# Report each run's rows
set missing 0
puts [format "%-10s %-12s %s" bench corner row]
foreach bench $benches {
    foreach corner $corners {
        set log [file join $logs ${bench}_$corner.log]
        set rows {}
        if {[file exists $log]} {
            set handle [open $log]
            set rows [regexp -all -inline -line {^row .*$} [read $handle]]
            close $handle
        }
        if {![llength $rows]} {
            puts [format "%-10s %-12s %s" $bench $corner "no row line; see $log"]
            incr missing
        }
        foreach row $rows {
            puts [format "%-10s %-12s %s" $bench $corner $row]
        }
    }
}
exit [expr {$missing ? 1 : 0}]
