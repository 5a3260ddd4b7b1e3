#!/usr/bin/env tclsh
# ldo_seq through the stock OpenROAD flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]
source [file join $root scripts seqbench.tcl]

set work [file join $root build flow]
set results [file join $work results ihp-sg13g2 ldo_seq base]
set reports [file join $work reports ihp-sg13g2 ldo_seq base]
set logs [file join $work logs ihp-sg13g2 ldo_seq base]
set make_log [file join $work make.log]

proc say {message} {
    puts "flow: $message"
    flush stdout
}

# Check the flow, the kit and the tools
proc check_setup {} {
    foreach {name default} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
        if {![info exists ::env($name)]} {
            set ::env($name) $default
        }
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![file isdirectory $::env($name)]} {
            error "$name does not name a folder"
        }
    }
    foreach tool {make openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool $tool"
        }
    }
}

# Run one stage of the stock Makefile
# Every output goes under build/flow, and the Makefile runs from there too,
# because some steps write scratch files into the current folder.
proc stage {target} {
    say "make $target"
    set start [clock milliseconds]
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $::root flow config.mk] \
        WORK_HOME=$::work NUM_CORES=1 $target]
    if {[catch {exec {*}$command >>& $::make_log} message]} {
        error "make $target failed, see $::make_log"
    }
    say [format "  %s done in %.0f s" $target [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Run an OpenROAD script of this folder with its settings in the environment
proc openroad_run {script log settings} {
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set command [list openroad -exit -no_init -threads 1 [file join $::root flow $script]]
    if {[catch {exec {*}$command >& $log} message]} {
        error "$script failed, see $log"
    }
}

proc main {} {
    check_setup
    set ::env(TMPDIR) /tmp
    set kit_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set liberty(slow) [file join $kit_lib sg13g2_stdcell_slow_1p08V_125C.lib]
    set liberty(fast) [file join $kit_lib sg13g2_stdcell_fast_1p32V_m40C.lib]

    # Start from an empty run folder
    file delete -force $::work
    file mkdir $::work
    cd $::work

    # Run the stock flow up to the merged GDS
    # Leave out the flow's lvs target: as installed it fails, since the
    # platform names no LVS deck and the target compares nothing.
    foreach target {synth floorplan place cts route finish} {
        stage $target
    }

    # Time each corner alone on the routed database
    set timing [dict create]
    foreach corner {slow fast} {
        say "timing at the $corner corner"
        set report [file join $::work timing_$corner.rpt]
        openroad_run corner_timing.tcl [file join $::work timing_$corner.log] [list \
            FLOW_LIBERTY $liberty($corner) \
            FLOW_ODB [file join $::results 6_final.odb] \
            FLOW_SDC [file join $::root flow ldo_seq.sdc] \
            FLOW_SPEF [file join $::results 6_final.spef] \
            FLOW_REPORT $report]
        dict set timing $corner $report
    }

    # Check antennas on the routed database
    say "antenna check"
    set antenna_report [file join $::work antenna.rpt]
    openroad_run antenna_check.tcl [file join $::work antenna.log] [list \
        FLOW_ODB [file join $::results 6_final.odb] \
        FLOW_REPORT $antenna_report]

    # Read the reports
    set figures [flow::slack_figures $timing]
    set drc [flow::drc_count [file join $::reports 5_route_drc.rpt] [file join $::logs 5_2_route.log]]
    set antenna [flow::antenna_count $antenna_report]

    # Simulate the routed netlist
    # The flow synthesises the RTL again, so the sequencer bench and the reset
    # test run on its own 6_final.v with the kit's cell models.
    say "sequencer benches on the routed netlist"
    cd $::root
    set benches [file join $::work seqbench]
    file mkdir $benches
    set routed [file join $::results 6_final.v]
    set sums [seqbench::run_view routed $benches model/ldo_top.sv \
                  [list $routed {*}[seqbench::cell_models $benches]]]

    # Print the figures
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
    puts "drc_violations = $drc"
    puts "antenna_nets = [dict get $antenna nets]"
    puts "antenna_pins = [dict get $antenna pins]"
    puts "violations = [flow::violations $drc $antenna]"
    foreach key {checks failures unknown_outputs} {
        puts "routed_$key = [dict get $sums $key]"
    }
}

if {[catch main message]} {
    puts stderr "flow: error: $message"
    exit 1
}
say "done"
