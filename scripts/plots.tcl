#!/usr/bin/env tclsh
# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set run [file join build signoff notaf_ldo.sim.wake+loop+psrr spec]
set out [file join doc img]

# Run the benches at tt
puts "running wake, loop and psrr at tt"
if {[catch {exec signoff sim signoff/notaf_ldo.toml wake loop psrr --corner tt >@ stdout 2>@ stderr}]} {
    puts stderr "plots: a bench failed at tt"
    exit 1
}

# Check the data
foreach file {wake/tt/wake.dat psrr/tt/psrr_vin.dat psrr/tt/psrr_vref.dat
              loop/tt_iload_1e-05/loop_gain.dat loop/tt_iload_0.0002/loop_gain.dat loop/tt_iload_0.002/loop_gain.dat} {
    if {![file exists [file join $run $file]]} {
        puts stderr "plots: $file is missing from $run"
        exit 1
    }
}

# Draw
file mkdir $out
exec gnuplot -e "run='$run'; out='$out'" scripts/plots.gp >@ stdout 2>@ stderr
puts "plots written to $out"
