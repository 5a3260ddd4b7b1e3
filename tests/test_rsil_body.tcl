# Resistor body netlist edit tests
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. scripts rsil_body.tcl]

set root [pwd]
set cases [file join $root tests cases]
set scratch [file join $root build tests rsil_body]
file delete -force $scratch
file mkdir $scratch
set ports {A B OUT VSS}

# Edit one case
proc edit {ext spice {ports {A B OUT VSS}}} {
    set output [file join $::scratch [file rootname $spice].sp]
    set summary [rsil_body::run [file join $::cases $ext] [file join $::cases $spice] $output two $ports]
    list $summary $output
}

# Read a pair's sum, or none
proc pair {sums key} {
    expr {[dict exists $sums $key] ? [dict get $sums $key] : "none"}
}

# Sum the written capacitance of each node pair in fF
proc pairs {path} {
    set sums [dict create]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> first second value]} {
            set key [join [lsort [list $first $second]] -]
            if {![dict exists $sums $key]} {
                dict set sums $key 0.0
            }
            dict set sums $key [expr {[dict get $sums $key] + $value * 1e15}]
        }
    }
    close $handle
    return $sums
}

puts "editing tests/cases/rsil_body_two.spice"
lassign [edit rsil_body_two.ext rsil_body_two.spice] summary output
set sums [pairs $output]

# Each body splits half and half onto its own segment's ends
# Segment one (A to M) carries 10 fF to VSS and segment two (M to B) 20 fF, so a swap of the segments or
# a whole share on one end moves these by 5 fF or more.
near body_a_vss [pair $sums A-VSS] 5.0 0.01
near body_m_vss [pair $sums M-VSS] 15.0 0.01
near body_b_vss [pair $sums B-VSS] 10.0 0.01

# Body to body splits in four, and each share between one node is lost
near bodies_a_m [pair $sums A-M] 1.0 0.01
near bodies_a_b [pair $sums A-B] 1.0 0.01
near bodies_and_end_m_b [pair $sums B-M] 4.0 0.01

# Body to a net, and a plain capacitor kept
near body_and_plain_a_out [pair $sums A-OUT] 2.0 0.01
near body_m_out [pair $sums M-OUT] 1.0 0.01

# Totals
near count_bodies [dict get $summary bodies] 2 0
near moved_outside [dict get $summary outside_ff] 38.0 0.01
near moved_between [dict get $summary between_ff] 4.0 0.01
near lost_within_node [dict get $summary lost_ff] 4.0 0.01

# Ports and extracted MOS devices
set handle [open $output]
set text [read $handle]
close $handle
if {[regexp -line {^\.subckt two A B OUT VSS$} $text]} {
    pass subcircuit_ports
} else {
    fail subcircuit_ports "no '.subckt two A B OUT VSS' line"
}
if {[regexp -line {^X2 .* pre_layout=0$} $text] && ![regexp -line {^X[01] .*pre_layout} $text]} {
    pass mos_marked_extracted
} else {
    fail mos_marked_extracted "pre_layout=0 is not on the MOS device alone"
}
if {![regexp {a_[0-9]+_[0-9]+#} $text]} {
    pass no_body_left
} else {
    fail no_body_left "a body node is still in the netlist"
}

# Inputs that must fail
refuses missing_ext {edit rsil_body_none.ext rsil_body_two.spice}
refuses missing_spice {edit rsil_body_two.ext rsil_body_none.spice}
refuses resistor_line_short {edit rsil_body_short_line.ext rsil_body_two.spice}
refuses no_resistor {edit rsil_body_no_resistor.ext rsil_body_two.spice}
refuses garbled_value {edit rsil_body_two.ext rsil_body_bad_value.spice}
refuses stray_floating_node {edit rsil_body_two.ext rsil_body_stray_node.spice}
refuses body_on_device {edit rsil_body_two.ext rsil_body_body_terminal.spice}
refuses missing_port {edit rsil_body_two.ext rsil_body_two.spice {A B OUT VSS VDD}}

done
