#!/usr/bin/env tclsh
# C_HP sweep of the loop bench

# Usage: tclsh scripts/chp_sweep.tcl ?C_HP in pF ...?
# Runs benches/loop.sp at the typical corner (the fixture's own models) for each C_HP, with
# R_HP unchanged, and prints the margin at each load from scripts/tian.tcl.

set root [file dirname [file dirname [file normalize [info script]]]]
set values [expr {[llength $argv] ? $argv : {0.5 0.75 1.0 1.25 1.5 2.0}}]
set loads {10e-6 200e-6 2e-3}
set farad_per_um2 1.5e-15
set work [file join $root build sweep chp]
set init [file join $root build sim]

# Check inputs
foreach value $values {
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "chp_sweep: C_HP must be a positive number of pF, not '$value'"
        exit 2
    }
}
if {![file exists [file join $init .spiceinit]]} {
    exec make -C $root spiceinit >@ stdout
}
set source [file join $root spice ldo_ea.sp]
set handle [open $source]
set ea [read $handle]
close $handle
set pattern {(XCHP CP VSENSE cap_cmim) w=[0-9.]+u l=[0-9.]+u}
if {![regexp $pattern $ea]} {
    puts stderr "chp_sweep: no C_HP line in $source"
    exit 2
}

puts [format "%8s %8s %10s %10s %10s" c_hp_pf side_um pm_10u pm_200u pm_2m]
foreach value $values {
    set folder [file join $work $value]
    file delete -force $folder
    file mkdir [file join $folder spice] [file join $folder benches]

    # Copy the circuit with this C_HP
    foreach file [glob [file join $root spice *.sp]] {
        file copy $file [file join $folder spice]
    }
    set side [format %.2f [expr {sqrt($value * 1e-12 / $farad_per_um2)}]]
    set drawn [expr {$side * $side * $farad_per_um2 * 1e12}]
    if {abs($drawn - $value) > 0.01 * $value} {
        puts stderr "chp_sweep: a ${side} um square gives $drawn pF, not $value pF"
        exit 1
    }
    set handle [open [file join $folder spice ldo_ea.sp] w]
    puts -nonewline $handle [regsub $pattern $ea "\\1 w=${side}u l=${side}u"]
    close $handle
    foreach file [glob [file join $root benches *.inc] [file join $root benches loop.sp]] {
        file copy $file [file join $folder benches]
    }

    # Move the fixture's models to the top of each deck
    # ngspice here loses cap_cmim when the fixture's .lib lines are read from an included file.
    set fixture [file join $folder benches fixture.inc]
    set handle [open $fixture]
    set text [read $handle]
    close $handle
    set models [join [regexp -all -inline -line {^\.lib .*$} $text] \n]
    if {$models eq ""} {
        puts stderr "chp_sweep: benches/fixture.inc has no .lib line"
        exit 2
    }
    regsub -all -line {^\.lib .*$} $text "" text
    set handle [open $fixture w]
    puts -nonewline $handle $text
    close $handle
    file mkdir [file join $folder build seq]

    # Run each load
    set row [list $value $side]
    foreach load $loads {
        set run [file join $folder run_$load]
        file mkdir $run
        set handle [open [file join $folder benches loop.sp]]
        set deck [read $handle]
        close $handle
        regsub {\.param iload=\S+} $deck ".param iload=$load" deck
        regsub -all {\.include ([a-z_]+\.inc)} $deck ".include ../benches/\\1" deck
        regsub {\.include \.\./spice/} $deck ".include ../spice/" deck
        set title [string range $deck 0 [string first \n $deck]]
        set deck "$title[string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $models]\n[string range $deck [string length $title] end]"
        set handle [open [file join $run loop.sp] w]
        puts -nonewline $handle $deck
        close $handle
        cd $run
        set ::env(SPICE_USERINIT_DIR) $init
        if {[catch {exec ngspice -b loop.sp > run.log 2>@1} message]} {
            puts stderr "chp_sweep: ngspice failed at C_HP $value pF, load $load: see $run/run.log"
            exit 1
        }
        if {[catch {exec tclsh [file join $root scripts tian.tcl] $run} output]} {
            puts stderr "chp_sweep: no margin at C_HP $value pF, load $load: $output"
            exit 1
        }
        if {![regexp {pm_deg = (\S+)} $output -> margin]} {
            puts stderr "chp_sweep: tian.tcl printed no pm_deg at C_HP $value pF, load $load"
            exit 1
        }
        lappend row $margin
        cd $root
    }
    puts [format "%8s %8s %10s %10s %10s" {*}$row]
    flush stdout
}
