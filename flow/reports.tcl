# Flow report readers

namespace eval flow {
    # The 5 % derate of the specification, early and late
    variable derate {early 0.95 late 1.05}
}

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

# Refuse warnings and unconstrained endpoints
# A worst slack is still printed when endpoints are unconstrained or
# unclocked, so any such line voids the report.
proc flow::clean_report {text path} {
    foreach line [split $text \n] {
        if {[regexp -nocase {warning|\[error|unconstrained|unclocked} $line]} {
            error "$path: [string trim $line]"
        }
    }
}

# Derate stated in a report
# Exactly one early and one late derate, for every cell and net, at the
# specification's values.
proc flow::check_derate {text path} {
    variable derate
    set stated [regexp -all -inline -line {^derate in force: (.*)$} $text]
    if {![llength $stated]} {
        error "$path: no derate stated"
    }
    set found [dict create]
    foreach {whole line} $stated {
        if {![regexp {^set_timing_derate -(early|late) ([0-9]+(\.[0-9]+)?)$} $line -> side value]} {
            if {$line eq "none"} {
                error "$path: no derate in force"
            }
            error "$path: derate '$line' is not one of the specification's"
        }
        if {[dict exists $found $side]} {
            error "$path: $side derate stated twice"
        }
        dict set found $side $value
    }
    dict for {side want} $derate {
        if {![dict exists $found $side]} {
            error "$path: no $side derate"
        }
        if {abs([dict get $found $side] - $want) > 1e-6} {
            error "$path: $side derate [dict get $found $side], want $want"
        }
    }
}

# Setup and hold worst slack of one corner
# The slacks count only with every driver annotated from the SPEF, the
# specification's derate in force and no warning in the report.
proc flow::corner_slack {path} {
    set text [read_report $path]
    clean_report $text $path
    check_derate $text $path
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
