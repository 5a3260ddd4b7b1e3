#!/usr/bin/env tclsh
# Resistor body capacitance onto segment ends

# Usage: tclsh scripts/rsil_body.tcl EXT SPICE OUTPUT NAME PORT...
# Magic's capacitance-only extraction leaves each poly resistor body on a node of its own that no
# resistor terminal touches. This moves every capacitance of such a body half onto each end of its
# segment, and writes the netlist as subcircuit NAME with the given ports.

namespace eval rsil_body {
    variable models {rsil rppd rhigh}
    variable scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9}
}

proc rsil_body::read_text {path} {
    if {![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read the resistor segments from Magic's .ext file
# A resistor device line reads: device rsubckt MODEL x y x y PARAMETERS "substrate" "body" 0 0
# "end" length attributes "end" length attributes. The result maps each body node to its two ends.
proc rsil_body::read_segments {path} {
    variable models
    set segments [dict create]
    set row 0
    foreach line [split [read_text $path] \n] {
        incr row
        if {![regexp {^device\s+rsubckt\s+(\S+)} $line -> model] || $model ni $models} {
            continue
        }
        set fields [regexp -all -inline {"[^"]*"|\S+} $line]
        set quoted [lsearch -all -regexp $fields {^"}]
        if {[llength $quoted] != 4} {
            error "$path:$row: resistor line has [llength $quoted] nodes, not substrate, body and two ends"
        }
        lassign $quoted substrate body first second
        if {$first != $body + 3 || $second != $first + 3 || [llength $fields] != $second + 3} {
            error "$path:$row: resistor line is not body, end, end with length and attributes"
        }
        set names {}
        foreach index [list $body $first $second] {
            lappend names [string trim [lindex $fields $index] \"]
        }
        lassign $names body_node first_node second_node
        if {[dict exists $segments $body_node]} {
            error "$path:$row: body $body_node belongs to two resistor lines"
        }
        if {$first_node eq $second_node} {
            error "$path:$row: both ends of body $body_node are $first_node"
        }
        dict set segments $body_node [list $first_node $second_node]
    }
    if {![dict size $segments]} {
        error "$path: no resistor line of [join $models {, }]"
    }
    return $segments
}

# Read a capacitance value with its unit letter
proc rsil_body::farads {text} {
    variable scale
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?([afpn]?)$} $text -> mantissa exponent unit]} {
        error "not a capacitance: '$text'"
    }
    set value [expr {double("$mantissa$exponent")}]
    if {$unit ne ""} {
        set value [expr {$value * [dict get $scale $unit]}]
    }
    return $value
}

# Read the extracted netlist
# Returns the device lines, the capacitors as {name node node farads}, and the nodes that device
# terminals touch.
proc rsil_body::read_netlist {path} {
    set devices {}
    set capacitors {}
    set terminals [dict create]
    set subcircuit 0
    set row 0
    foreach line [split [read_text $path] \n] {
        incr row
        # Drop an inline comment, such as Magic's "$ **FLOATING" on substrate capacitance
        regsub {\s\$.*$} $line "" line
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        set kind [string tolower [string index [lindex $fields 0] 0]]
        set word [string tolower [lindex $fields 0]]
        if {$word eq ".subckt"} {
            incr subcircuit
        } elseif {$word eq ".ends"} {
            continue
        } elseif {$kind eq "c"} {
            if {[llength $fields] != 4} {
                error "$path:$row: capacitor line has [llength $fields] fields, not 4"
            }
            lassign $fields name first second value
            if {[catch {farads $value} farad]} {
                error "$path:$row: $farad"
            }
            lappend capacitors [list $name $first $second $farad]
        } elseif {$kind eq "x"} {
            set nodes {}
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] < 0} {
                    lappend nodes $field
                }
            }
            if {[llength $nodes] < 3} {
                error "$path:$row: device line has no model after its nodes"
            }
            foreach node [lrange $nodes 0 end-1] {
                dict set terminals $node 1
            }
            lappend devices $line
        } else {
            error "$path:$row: unexpected line '$line'"
        }
    }
    if {$subcircuit != 1} {
        error "$path: $subcircuit subcircuits, not one"
    }
    if {![llength $devices]} {
        error "$path: no device"
    }
    list $devices $capacitors $terminals
}

# Move each body's capacitance onto its segment's ends
# Returns the new capacitors and the totals moved, in farads: to other nodes, between bodies, and
# lost because both ends of a split landed on one node.
proc rsil_body::attach {segments capacitors terminals} {
    dict for {body ends} $segments {
        if {[dict exists $terminals $body]} {
            error "body $body is also a device terminal"
        }
    }

    # Refuse any other floating node
    set floating [dict create]
    foreach capacitor $capacitors {
        foreach node [lrange $capacitor 1 2] {
            if {![dict exists $terminals $node] && ![dict exists $segments $node]} {
                dict set floating $node 1
            }
        }
    }
    if {[dict size $floating]} {
        error "[dict size $floating] floating nodes are no resistor body: [join [lrange [dict keys $floating] 0 4] {, }]"
    }

    # Split each capacitor
    set result {}
    set outside 0.0
    set between 0.0
    set lost 0.0
    foreach capacitor $capacitors {
        lassign $capacitor name first second value
        set sides {}
        foreach node [list $first $second] {
            if {[dict exists $segments $node]} {
                lappend sides [lmap end [dict get $segments $node] {list $end 0.5}]
            } else {
                lappend sides [list [list $node 1.0]]
            }
        }
        set bodies [expr {[dict exists $segments $first] + [dict exists $segments $second]}]
        if {$bodies == 2} {
            set between [expr {$between + $value}]
        } elseif {$bodies == 1} {
            set outside [expr {$outside + $value}]
        }
        set part 0
        foreach a [lindex $sides 0] {
            foreach b [lindex $sides 1] {
                set share [expr {$value * [lindex $a 1] * [lindex $b 1]}]
                if {[lindex $a 0] eq [lindex $b 0]} {
                    set lost [expr {$lost + $share}]
                    continue
                }
                set label [expr {$bodies ? "${name}_$part" : $name}]
                lappend result [list $label [lindex $a 0] [lindex $b 0] $share]
                incr part
            }
        }
    }
    list $result $outside $between $lost
}

# Mark the MOS devices as extracted
# The kit's MOS models add an estimate of the wiring's fringe and overlap until pre_layout is 0,
# which the extraction already holds, as the sign-off tool sets it on its extracted netlists.
proc rsil_body::mark_extracted {devices} {
    lmap line $devices {
        set fields [regexp -all -inline {\S+} $line]
        set model [lindex [lsearch -all -inline -not -glob [lrange $fields 1 end] *=*] end]
        if {[regexp {^sg13_(hv|lv)_(nmos|pmos)$} $model] && ![regexp {\mpre_layout=} $line]} {
            set line "$line pre_layout=0"
        }
        set line
    }
}

# Write the netlist as one subcircuit
proc rsil_body::write {path name ports devices capacitors terminals} {
    set nodes $terminals
    foreach capacitor $capacitors {
        foreach node [lrange $capacitor 1 2] {
            dict set nodes $node 1
        }
    }
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "port $port is on no node of the extracted netlist"
        }
    }
    set handle [open $path w]
    puts $handle "* $name, extracted by Magic, resistor bodies on their segments' ends (scripts/rsil_body.tcl)"
    puts $handle ".subckt $name [join $ports]"
    foreach line $devices {
        puts $handle $line
    }
    foreach capacitor $capacitors {
        lassign $capacitor label first second value
        puts $handle [format "%s %s %s %.6e" $label $first $second $value]
    }
    puts $handle ".ends $name"
    close $handle
}

# Run the whole edit
proc rsil_body::run {ext spice output name ports} {
    set segments [read_segments $ext]
    lassign [read_netlist $spice] devices capacitors terminals
    lassign [attach $segments $capacitors $terminals] moved outside between lost
    write $output $name $ports [mark_extracted $devices] $moved $terminals
    dict create bodies [dict size $segments] outside_ff [expr {$outside * 1e15}] \
        between_ff [expr {$between * 1e15}] lost_ff [expr {$lost * 1e15}]
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh scripts/rsil_body.tcl EXT SPICE OUTPUT NAME PORT..."
        exit 2
    }
    lassign $argv ext spice output name
    if {[catch {rsil_body::run $ext $spice $output $name [lrange $argv 4 end]} summary]} {
        puts stderr "rsil_body: $summary"
        exit 1
    }
    puts [format "%d resistor bodies: %.2f fF to other nodes, %.2f fF between bodies, %.2f fF lost within one node" \
        [dict get $summary bodies] [dict get $summary outside_ff] [dict get $summary between_ff] [dict get $summary lost_ff]]
    puts "wrote $output"
}
