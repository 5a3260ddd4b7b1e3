#!/usr/bin/env tclsh
# Logic view port check

set root [file dirname [file dirname [file normalize [info script]]]]
set options [dict create \
    -view $root/spice/ldo_top_logic.sp \
    -logic $root/build/seq/ldo_seq.vvp]

proc refuse {message} {
    error "logic_ports: $message"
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

# Read the top module's ports in their order of declaration
# d_cosim passes the inputs, then the outputs, in this order and one bit each.
proc read_ports {path} {
    set ports [dict create input {} output {}]
    set count 0
    set tops {}
    set in_top 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {\.scope\s+(\w+),\s*"([^"]*)"\s+"[^"]*"([^;]*);} $line -> kind name rest]} {
            set in_top [expr {$kind eq "module" && ![regexp {,\s*S_\w+\s*$} $rest]}]
            if {$in_top} {
                lappend tops $name
            }
            continue
        }
        if {!$in_top || ![regexp {^\s*\.port_info} $line]} {
            continue
        }
        if {![regexp {^\s*\.port_info\s+\d+\s+/(\w+)\s+(\d+)\s+"(\w+)"} $line -> direction width name]} {
            refuse "$path: unparsed line: [string trim $line]"
        }
        if {$width != 1} {
            refuse "$path: port $name is $width bits wide"
        }
        switch -- $direction {
            INPUT { dict lappend ports input $name }
            OUTPUT { dict lappend ports output $name }
            default { refuse "$path: port $name is $direction" }
        }
        incr count
    }
    if {[llength $tops] != 1} {
        refuse "$path: [llength $tops] top modules ([join $tops {, }]), d_cosim needs one"
    }
    if {!$count} {
        refuse "$path: no port"
    }
    return $ports
}

# Read the view's XSPICE instances, continuation lines joined
proc read_instances {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set models [dict create]
    set instances {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.model\s+(\S+)\s+(\w+)} $line -> name kind]} {
            dict set models [string tolower $name] [string tolower $kind]
        } elseif {[regexp -nocase {^\s*(a\S*)\s+\[([^\]]*)\]\s*\[([^\]]*)\]\s*(\S+)\s*$} $line -> name in out model]} {
            lappend instances [list $name $in $out [string tolower $model]]
        } elseif {[regexp -nocase {^\s*a} $line]} {
            refuse "$path: unparsed instance: [string trim $line]"
        }
    }
    set found [dict create]
    foreach instance $instances {
        lassign $instance name in out model
        if {![dict exists $models $model]} {
            refuse "$path: $name uses model $model, which the file does not define"
        }
        set kind [dict get $models $model]
        if {[dict exists $found $kind]} {
            refuse "$path: more than one $kind instance"
        }
        dict set found $kind [list $name $in $out]
    }
    foreach kind {adc_bridge d_cosim dac_bridge} {
        if {![dict exists $found $kind]} {
            refuse "$path: no $kind instance"
        }
    }
    return $found
}

# Name the analog node of each %vd(NODE VSS) entry
proc analog_nodes {path instance list} {
    set nodes {}
    foreach entry [regexp -all -inline {%vd\s*\([^)]*\)|\S+} $list] {
        if {![regexp -nocase {^%vd\s*\(\s*(\S+)\s+vss\s*\)$} $entry -> node]} {
            refuse "$path: $instance: '$entry' is not %vd(NODE VSS)"
        }
        lappend nodes [string toupper $node]
    }
    return $nodes
}

proc expect {path what got want} {
    if {$got ne $want} {
        refuse "$path: $what: \[$got\], the RTL needs \[$want\]"
    }
}

proc check {view logic} {
    set ports [read_ports $logic]
    set inputs [lmap port [dict get $ports input] {string toupper $port}]
    set outputs [lmap port [dict get $ports output] {string toupper $port}]
    set digital_in [lmap port $inputs {string cat $port _D}]
    set digital_out [lmap port $outputs {string cat $port _D}]
    set found [read_instances $view]

    # Logic instance
    lassign [dict get $found d_cosim] name in out
    expect $view "$name's inputs" [string toupper [join $in]] [join $digital_in]
    expect $view "$name's outputs" [string toupper [join $out]] [join $digital_out]

    # Input bridge
    lassign [dict get $found adc_bridge] name in out
    expect $view "$name's analog nodes" [join [analog_nodes $view $name $in]] [join $inputs]
    expect $view "$name's digital nodes" [string toupper [join $out]] [join $digital_in]

    # Output bridge
    lassign [dict get $found dac_bridge] name in out
    expect $view "$name's digital nodes" [string toupper [join $in]] [join $digital_out]
    set sources [lmap port $outputs {string cat $port _SOURCE}]
    expect $view "$name's analog nodes" [join [analog_nodes $view $name $out]] [join $sources]

    # Output resistors
    set text [read_text $view]
    foreach port $outputs {
        if {![regexp -nocase -line "^\\s*R\\S+\\s+${port}_SOURCE\\s+$port\\s" $text]} {
            refuse "$view: no resistor from ${port}_SOURCE to $port"
        }
    }
    return [list [llength $inputs] [llength $outputs]]
}

# Read the options
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh logic_ports.tcl ?-view FILE? ?-logic FILE?"
    exit 2
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "logic_ports: unknown option $option"
        exit 2
    }
    dict set options $option $value
}
set view [dict get $options -view]
set logic [dict get $options -logic]
if {[catch {check $view $logic} counts]} {
    puts stderr $counts
    exit 1
}
puts "logic_ports: [lindex $counts 0] inputs and [lindex $counts 1] outputs of [file tail $logic] match [file tail $view]"
