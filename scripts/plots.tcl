#!/usr/bin/env tclsh
# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set benches {wake loop psrr step por model}
set out [file join doc img]
set scratch [file join build plots]

# Name the source of the figures
set commit [string trim [exec git rev-parse --short HEAD]]
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    append commit " with changes"
}

# Take a finished run, or run the benches at tt
# With "-from FOLDER" the spec folder of a whole signoff run of this commit is drawn instead.
if {[lindex $argv 0] eq "-from" && [llength $argv] == 2} {
    set run [lindex $argv 1]
    puts "drawing the tt runs in $run on $commit"
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh scripts/plots.tcl ?-from FOLDER?"
    exit 1
} else {
    set run [file join build signoff notaf_ldo.sim.[join $benches +] spec]
    puts "running [join $benches {, }] at tt on $commit"
    if {[catch {exec signoff sim signoff/notaf_ldo.toml {*}$benches --corner tt >@ stdout 2>@ stderr}]} {
        puts stderr "plots: a bench failed at tt"
        exit 1
    }
}

# Rerun the step deck with its waveforms written
# The bench itself writes none, so its deck from the run above is run once more with wrdata.
puts "writing the step waveforms"
file delete -force $scratch
file mkdir $scratch
set deck [open [file join $run step tt run.sp] r]
set text [read $deck]
close $deck
if {![regsub {\n\.end\s*$} $text "\n.control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata step.dat v(vout) v(cmp)\n.endc\n.end\n" text]} {
    puts stderr "plots: the step deck does not end with .end"
    exit 1
}
set deck [open [file join $scratch step.sp] w]
puts -nonewline $deck $text
close $deck
file copy [file join $run step tt cells.spice] [file join $scratch cells.spice]
file copy [file join build sim .spiceinit] [file join $scratch .spiceinit]
if {[catch {exec sh -c "cd $scratch && ngspice -b step.sp > step.log 2>&1"}]} {
    puts stderr "plots: the step rerun failed, see $scratch/step.log"
    exit 1
}
set step_data [file join $scratch step.dat]

# Check the data
foreach file {wake/tt/wake.dat psrr/tt/psrr_vin.dat psrr/tt/psrr_vref.dat por/tt/por.dat
              model/tt/wake.dat model/tt/model_wake.dat
              loop/tt_iload_1e-05/loop_gain.dat loop/tt_iload_0.0002/loop_gain.dat loop/tt_iload_0.002/loop_gain.dat} {
    if {![file exists [file join $run $file]]} {
        puts stderr "plots: $file is missing from $run"
        exit 1
    }
}

# Draw
file mkdir $out
exec gnuplot -e "run='$run'; step='$step_data'; out='$out'; commit='$commit'" scripts/plots.gp >@ stdout 2>@ stderr
puts "plots written to $out"
