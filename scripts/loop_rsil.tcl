#!/usr/bin/env tclsh
# Loop bench on ldo_ea with its resistor bodies attached

# Usage: tclsh scripts/loop_rsil.tcl (after make layout)
# Extracts build/layout/ldo_ea with Magic as the sign-off tool does (GDS, flattened, capacitance
# only), then runs benches/loop.sp at the typical corner on two views of that extraction: as
# extracted, with the rsil bodies on floating nodes, and with each body's capacitance moved onto
# its segment's ends by scripts/rsil_body.tcl. Prints the margin at each load from scripts/tian.tcl.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rsil_body.tcl]
set loads {10e-6 200e-6 2e-3}
set ports {VREFS VREFH FB VSENSE GATE IB VIN VSS}
set layout [file join $root build layout ldo_ea]
set work [file join $root build loop_rsil]
set init [file join $root build sim]
if {![info exists env(PDK_ROOT)]} {
    puts stderr "loop_rsil: PDK_ROOT is not set"
    exit 2
}
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc fail {message} {
    puts stderr "loop_rsil: $message"
    exit 1
}

# Check inputs
if {![file exists [file join $layout ldo_ea.mag]]} {
    fail "missing build/layout/ldo_ea/ldo_ea.mag: run make layout first"
}
if {![file exists [file join $init .spiceinit]]} {
    exec make -C $root spiceinit >@ stdout
}
file delete -force $work
set extract [file join $work extract]
file mkdir $extract

# Write the GDS from the drawn cell
puts "extracting ldo_ea with Magic into build/loop_rsil/extract"
write_text [file join $extract gds.tcl] "crashbackups stop
drc off
addpath [list $layout]
load ldo_ea
gds write layout.gds
quit -noprompt
"

# Flatten and extract as the sign-off tool does
write_text [file join $extract extract.tcl] {crashbackups stop
drc off
gds read layout.gds
load ldo_ea
flatten -dotoplabels flat
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
puts "EXTRACTION FINISHED"
quit -noprompt
}
cd $extract
foreach step {gds extract} {
    if {[catch {exec {*}$magic $step.tcl < /dev/null > $step.log 2>@1} message]} {
        fail "Magic failed in $step.tcl: see build/loop_rsil/extract/$step.log"
    }
}
if {[string first "EXTRACTION FINISHED" [rsil_body::read_text extract.log]] < 0} {
    fail "Magic's extraction did not finish: see build/loop_rsil/extract/extract.log"
}
cd $root

# Write both views of the extraction
set views {extracted attached}
if {[catch {
    lassign [rsil_body::read_netlist [file join $extract flat.spice]] devices capacitors terminals
    rsil_body::write [file join $work extracted.spice] ldo_ea $ports \
        [rsil_body::mark_extracted $devices] $capacitors $terminals
    set summary [rsil_body::run [file join $extract flat.ext] [file join $extract flat.spice] \
        [file join $work attached.spice] ldo_ea $ports]
} message]} {
    fail $message
}
puts [format "%d rsil bodies: %.2f fF to other nodes and %.2f fF between bodies moved onto segment ends, %.2f fF lost within one node" \
    [dict get $summary bodies] [dict get $summary outside_ff] [dict get $summary between_ff] [dict get $summary lost_ff]]

# Typical corner, as the sign-off tool sets it
set models {}
foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
        cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
    lappend models ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $file] $section"
}
set models [join $models \n]

# Run each view at each load
set margins [dict create]
foreach view $views {
    set folder [file join $work $view]
    file mkdir [file join $folder spice] [file join $folder benches]
    foreach file [glob [file join $root spice *.sp]] {
        file copy $file [file join $folder spice]
    }
    file copy -force [file join $work $view.spice] [file join $folder spice ldo_ea.sp]
    foreach file [glob [file join $root benches *.inc] [file join $root benches loop.sp]] {
        file copy $file [file join $folder benches]
    }

    # Move the fixture's models to the top of each deck
    # ngspice here loses cap_cmim when the fixture's .lib lines are read from an included file.
    set fixture [file join $folder benches fixture.inc]
    set text [rsil_body::read_text $fixture]
    if {![regsub -all -line {^\.lib .*$} $text "" text]} {
        fail "benches/fixture.inc has no .lib line"
    }
    write_text $fixture $text
    foreach load $loads {
        set run [file join $folder run_$load]
        file mkdir $run
        set deck [rsil_body::read_text [file join $folder benches loop.sp]]
        if {![regsub {\.param iload=\S+} $deck ".param iload=$load" deck]} {
            fail "benches/loop.sp has no .param iload"
        }
        regsub -all {\.include ([a-z_]+\.inc)} $deck ".include ../benches/\\1" deck
        regsub {\.include \.\./spice/} $deck ".include ../spice/" deck
        set title [string range $deck 0 [string first \n $deck]]
        set deck "$title$models\n.temp 27\n[string range $deck [string length $title] end]"
        write_text [file join $run loop.sp] $deck
        puts "running loop.sp on the $view view at $load A, tt"
        cd $run
        set ::env(SPICE_USERINIT_DIR) $init
        if {[catch {exec ngspice -b loop.sp > run.log 2>@1}]} {
            fail "ngspice failed on the $view view at $load A: see [file join $run run.log]"
        }
        if {[catch {exec tclsh [file join $root scripts tian.tcl] $run} output]} {
            fail "no margin on the $view view at $load A: $output"
        }
        if {![regexp {pm_deg = (\S+)} $output -> margin]} {
            fail "tian.tcl printed no pm_deg on the $view view at $load A"
        }
        dict set margins $view $load $margin
        cd $root
    }
}

# Print the margins
puts [format "%-10s %10s %10s %10s %10s" view pm_10u pm_200u pm_2m worst]
foreach view $views {
    set row [dict values [dict get $margins $view]]
    puts [format "%-10s %10s %10s %10s %10.2f" $view {*}$row [tcl::mathfunc::min {*}$row]]
}
