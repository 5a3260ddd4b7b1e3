# Flow report readers

namespace eval flow {}

proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Pick one number from a line that must occur exactly once
proc flow::single_number {text pattern what path} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        error "$path: no $what"
    }
    if {[llength $matches] != 2} {
        error "$path: $what occurs more than once"
    }
    set value [lindex $matches 1]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
        error "$path: $what is not a number ($value)"
    }
    return $value
}

# Setup and hold worst slack of one corner
# The slacks count only with every driver annotated from the SPEF.
proc flow::corner_slack {path} {
    set text [read_report $path]
    set unannotated [single_number $text {^Found (\S+) unannotated drivers\.$} "annotation count" $path]
    set partial [single_number $text {^Found (\S+) partially unannotated drivers\.$} "partial annotation count" $path]
    if {$unannotated != 0 || $partial != 0} {
        error "$path: $unannotated drivers without parasitics, $partial partly without"
    }
    set setup [single_number $text {^worst slack max (\S+)$} "setup slack" $path]
    set hold [single_number $text {^worst slack min (\S+)$} "hold slack" $path]
    return [dict create setup $setup hold $hold]
}

# Lowest of a list of slacks
proc flow::worst_slack {values} {
    if {![llength $values]} {
        error "no slack to judge"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
            error "slack is not a number ($value)"
        }
    }
    return [tcl::mathfunc::min {*}$values]
}

# Slack figures over the corners
# Takes a dict of corner name and report path, returns each corner's setup
# and hold slack and the worst of them all.
proc flow::slack_figures {reports} {
    set figures [dict create]
    set slacks {}
    dict for {corner path} $reports {
        set slack [corner_slack $path]
        dict set figures setup_${corner}_ns [dict get $slack setup]
        dict set figures hold_${corner}_ns [dict get $slack hold]
        lappend slacks [dict get $slack setup] [dict get $slack hold]
    }
    dict set figures slack_ns [worst_slack $slacks]
    return $figures
}

# Detailed router's DRC count
# An empty report is the router's clean result, so its log must give the
# same count before the report is believed.
proc flow::drc_count {report log} {
    set markers 0
    set boxes 0
    foreach line [split [read_report $report] \n] {
        if {[string trim $line] eq ""} {
            continue
        } elseif {[regexp {^violation type: \S} $line]} {
            incr markers
        } elseif {[regexp {^\s+srcs:} $line]} {
            continue
        } elseif {[regexp {^\s+bbox = \(.*\) - \(.*\) on Layer \S+$} $line]} {
            incr boxes
        } else {
            error "$report: unparsed line: $line"
        }
    }
    if {$markers != $boxes} {
        error "$report: $markers violations but $boxes boxes"
    }
    set counts [regexp -all -inline -line {Number of violations = ([0-9]+)\.$} [read_report $log]]
    if {![llength $counts]} {
        error "$log: no violation count"
    }
    set logged [lindex $counts end]
    if {$logged != $markers} {
        error "$report lists $markers violations, $log ends with $logged"
    }
    return $markers
}

# Antenna violations, nets and pins
proc flow::antenna_count {path} {
    set text [read_report $path]
    set nets [single_number $text {^\[INFO ANT-0002\] Found (\S+) net violations\.$} "net violation count" $path]
    set pins [single_number $text {^\[INFO ANT-0001\] Found (\S+) pin violations\.$} "pin violation count" $path]
    if {![string is digit -strict $nets] || ![string is digit -strict $pins]} {
        error "$path: antenna counts are not whole numbers ($nets, $pins)"
    }
    return [dict create nets $nets pins $pins]
}

# Sum of router DRC and antenna violations
# A net is counted once for itself and once for each of its violating pins.
proc flow::violations {drc antenna} {
    return [expr {$drc + [dict get $antenna nets] + [dict get $antenna pins]}]
}
