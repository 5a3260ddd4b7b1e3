#!/usr/bin/env tclsh
# Sequencer SPICE netlist

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set options [dict create \
    -netlist $root/build/seq/ldo_seq.v \
    -cells $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
    -output $root/build/seq/ldo_seq.sp]

set identifier {(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)}

proc refuse {message} {
    error "seq_netlist: $message"
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        refuse "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read cell port orders
proc read_cells {path} {
    set cells [dict create]
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set pins {}
            foreach port $ports {
                if {[string first = $port] >= 0} {
                    break
                }
                lappend pins $port
            }
            dict set cells $name $pins
        }
    }
    if {![dict size $cells]} {
        refuse "no .subckt line in $path"
    }
    return $cells
}

# Turn a Verilog name into a SPICE node
proc spice_name {name} {
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# Blank out comments, keeping line numbers
proc strip_comments {text} {
    while {[regexp -indices {/\*.*?\*/} $text span]} {
        lassign $span first last
        set comment [string range $text $first $last]
        set text [string replace $text $first $last [regsub -all {[^\n]} $comment " "]]
    }
    if {[string first /* $text] >= 0} {
        refuse "unterminated comment"
    }
    return [regsub -all -line {//.*$} $text ""]
}

# Split the netlist into statements
proc read_statements {path} {
    set statements {}
    set buffer ""
    set start 0
    set number 0
    foreach line [split [strip_comments [read_text $path]] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$buffer eq "" && $line eq "endmodule"} {
            lappend statements [list $number endmodule]
            continue
        }
        if {$buffer eq ""} {
            set start $number
        }
        append buffer " " $line
        while {[set end [string first ";" $buffer]] >= 0} {
            lappend statements [list $start [string trim [string range $buffer 0 [expr {$end - 1}]]]]
            set buffer [string range $buffer [expr {$end + 1}] end]
            set start $number
        }
    }
    if {[string trim $buffer] ne ""} {
        refuse "$path:$start: unterminated statement: [string trim $buffer]"
    }
    return $statements
}

# Parse the mapped netlist
proc read_netlist {path cells} {
    set id $::identifier
    set module ""
    set ports {}
    set directions [dict create]
    set nets [dict create]
    set instances {}
    set ended 0
    foreach statement [read_statements $path] {
        lassign $statement line text
        set text [regsub -all {\s+} $text " "]
        set where "$path:$line"
        if {$ended} {
            refuse "$where: text after endmodule: $text"
        }
        if {[regexp "^module ($id) ?\\((.*)\\)\$" $text -> name list]} {
            if {$module ne ""} {
                refuse "$where: second module $name"
            }
            set module $name
            foreach port [split $list ,] {
                set port [string trim $port]
                if {![regexp "^$id\$" $port]} {
                    refuse "$where: unparsed port '$port'"
                }
                lappend ports $port
            }
        } elseif {$text eq "endmodule"} {
            set ended 1
        } elseif {$module eq ""} {
            refuse "$where: unparsed line before module: $text"
        } elseif {[regexp "^(input|output|inout|wire) ($id)\$" $text -> kind name]} {
            if {$kind ne "wire"} {
                dict set directions $name $kind
            }
            dict set nets $name 1
        } elseif {[regexp "^($id) ($id) ?\\((.*)\\)\$" $text -> cell instance list]} {
            if {![dict exists $cells $cell]} {
                refuse "$where: unknown cell $cell (instance $instance)"
            }
            set pins [dict create]
            foreach connection [split $list ,] {
                set connection [string trim $connection]
                if {[regexp "^\\.($id) ?\\( ?\\)\$" $connection -> pin]} {
                    refuse "$where: pin $pin of $instance is not connected"
                }
                if {![regexp "^\\.($id) ?\\( ?($id) ?\\)\$" $connection -> pin net]} {
                    refuse "$where: unparsed connection '$connection' on $instance"
                }
                if {[dict exists $pins $pin]} {
                    refuse "$where: pin $pin of $instance connected twice"
                }
                dict set pins $pin $net
            }
            lappend instances [list $line $cell $instance $pins]
        } else {
            refuse "$where: unparsed line: $text"
        }
    }
    if {$module eq "" || !$ended} {
        refuse "$path: no complete module"
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            refuse "$path: port $port has no direction"
        }
    }
    return [dict create module $module ports $ports directions $directions \
        nets $nets instances $instances]
}

# Estimate a wire load
# Each net gets 1 fF of routing plus 0.5 fF per pin it reaches, a placeholder
# until the block is placed and extracted.
proc wire_load {pins} {
    return [format %.1ff [expr {1.0 + 0.5 * $pins}]]
}

# Write the subcircuit
proc write_spice {design cells source script} {
    set module [dict get $design module]
    set used [dict create VDDD VDD VSS VSS]
    set names [dict create]
    foreach net [dict keys [dict get $design nets]] {
        set node [spice_name $net]
        if {[dict exists $used [string toupper $node]]} {
            refuse "net $net clashes with node $node"
        }
        dict set used [string toupper $node] $net
        dict set names $net $node
    }

    set body {}
    set pin_count [dict create]
    set instance_names [dict create]
    foreach entry [dict get $design instances] {
        lassign $entry line cell instance pins
        set name X[spice_name $instance]
        if {[dict exists $instance_names [string toupper $name]]} {
            refuse "instance $instance clashes with $name"
        }
        dict set instance_names [string toupper $name] 1
        set nodes {}
        foreach port [dict get $cells $cell] {
            switch -- $port {
                VDD { lappend nodes VDDD }
                VSS { lappend nodes VSS }
                default {
                    if {![dict exists $pins $port]} {
                        refuse "$source:$line: pin $port of $instance ($cell) is missing"
                    }
                    set net [dict get $pins $port]
                    if {![dict exists $names $net]} {
                        refuse "$source:$line: net $net on $instance is not declared"
                    }
                    lappend nodes [dict get $names $net]
                    dict incr pin_count $net
                    dict unset pins $port
                }
            }
        }
        if {[dict size $pins]} {
            refuse "$source:$line: $cell has no pin [join [dict keys $pins] {, }] (instance $instance)"
        }
        lappend body "$name [join $nodes] $cell"
    }

    set ports {}
    foreach port [dict get $design ports] {
        lappend ports [dict get $names $port]
    }
    set loads {}
    foreach net [lsort [dict keys [dict get $design nets]]] {
        if {![dict exists $pin_count $net]} {
            continue
        }
        set node [dict get $names $net]
        lappend loads "XCw_$node $node VSS cparasitic c=[wire_load [dict get $pin_count $net]]"
    }

    set lines [list \
        "* $module netlist generated by $script from $source" \
        "" \
        ".subckt $module [join $ports] VDDD VSS" \
        "" \
        "* Kit cells" {*}$body \
        "" \
        "* Estimated wire loads" {*}$loads \
        "" \
        ".ends $module"]
    return [join $lines \n]\n
}

# Read the options
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh seq_netlist.tcl ?-netlist FILE? ?-cells FILE? ?-output FILE?"
    exit 2
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "seq_netlist: unknown option $option"
        exit 2
    }
    dict set options $option $value
}
set netlist [dict get $options -netlist]
set output [dict get $options -output]

# Convert, removing a stale output on failure
if {[catch {
    puts "seq_netlist: reading cells from [dict get $options -cells]"
    set cells [read_cells [dict get $options -cells]]
    puts "seq_netlist: reading $netlist"
    set design [read_netlist $netlist $cells]
    set source [file normalize $netlist]
    if {[string first $root/ $source] == 0} {
        set source [string range $source [string length $root/] end]
    }
    set text [write_spice $design $cells $source scripts/seq_netlist.tcl]
} message]} {
    file delete -force $output
    puts stderr $message
    exit 1
}
file mkdir [file dirname $output]
set channel [open $output w]
puts -nonewline $channel $text
close $channel
puts "seq_netlist: wrote $output ([llength [dict get $design instances]] cells)"
