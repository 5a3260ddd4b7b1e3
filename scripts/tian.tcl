#!/usr/bin/env tclsh
# Tian loop-gain measurement

namespace eval tian {
    variable pi [expr {acos(-1.0)}]
    variable columns {v(vout) v(vsense) i(vinj)}
}

# Read one wrdata file
# Complex vectors come as two columns of the same name, real then imaginary.
proc tian::read_file {path} {
    variable columns
    if {![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "$path holds no data"
    }

    # Locate columns
    set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[lindex $header 0] ne "frequency"} {
        error "$path: first column is '[lindex $header 0]', not frequency"
    }
    set where {}
    foreach name $columns {
        set first [lsearch -exact $header $name]
        if {$first < 0 || [lindex $header $first+1] ne $name} {
            error "$path: column $name (real and imaginary) is missing"
        }
        dict set where $name $first
    }

    # Read rows
    set data [dict create frequency {}]
    foreach name $columns {
        dict set data $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path:$row: [llength $fields] fields, header has [llength $header]"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$path:$row: not a number: '$field'"
            }
        }
        dict lappend data frequency [lindex $fields 0]
        dict for {name column} $where {
            dict lappend data $name [list [lindex $fields $column] [lindex $fields $column+1]]
        }
    }
    return $data
}

proc tian::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc tian::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc tian::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

# Read both runs from a folder
proc tian::read_runs {folder} {
    set voltage [read_file [file join $folder tian_v.dat]]
    set current [read_file [file join $folder tian_i.dat]]
    set frequencies [dict get $voltage frequency]
    if {[llength $frequencies] != [llength [dict get $current frequency]]} {
        error "tian_v.dat and tian_i.dat have different lengths"
    }
    foreach f $frequencies g [dict get $current frequency] {
        if {$f <= 0 || abs($f - $g) > 1e-9 * $f} {
            error "tian_v.dat and tian_i.dat differ in frequency at $f Hz"
        }
    }
    list $voltage $current
}

# Compute the loop gain by Tian's formula
# The method is that of M. Tian, V. Visvanathan, J. Hantgan and K. Kundert,
# "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001.
# T = (A C - A - B C)/(B + B C - A C), A = v(vout) and B = v(vsense) of the voltage run, C = i(vinj) of the current run (1 A into VOUT); T is the return ratio with its minus sign removed, so 1 + T = 0 at the closed-loop poles and PM = 180 + phase(T) at |T| = 1.
proc tian::loop_gain {voltage current} {
    set gains {}
    foreach a [dict get $voltage v(vout)] b [dict get $voltage v(vsense)] c [dict get $current i(vinj)] {
        set ac [cmul $a $c]
        set bc [cmul $b $c]
        set numerator [csub [csub $ac $a] $bc]
        set denominator [csub [list [expr {[lindex $b 0] + [lindex $bc 0]}] [expr {[lindex $b 1] + [lindex $bc 1]}]] $ac]
        lappend gains [cdiv $numerator $denominator]
    }
    return $gains
}

# Compute the single-injection estimate for comparison
proc tian::voltage_only {voltage} {
    set gains {}
    foreach a [dict get $voltage v(vout)] b [dict get $voltage v(vsense)] {
        lappend gains [cdiv [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]] $b]
    }
    return $gains
}

# Find unity crossings and the gain margin
# The phase is unwrapped from the first point. Crossings of |T| = 1 in either
# direction are listed; the gain margin is read where the phase first falls
# through -180 degrees above the last unity crossing.
proc tian::analyse {frequencies gains} {
    variable pi
    set gain_db {}
    set phase_deg {}
    set previous {}
    foreach f $frequencies t $gains {
        lassign $t re im
        set magnitude [expr {hypot($re, $im)}]
        if {!($magnitude > 0)} {
            error "loop gain is zero at $f Hz"
        }
        set raw [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous eq ""} {
            set phase $raw
        } else {
            set step [expr {$raw - $previous}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            if {abs($step) > 90} {
                error "phase steps by [format %.0f $step] degrees near $f Hz, too far to unwrap (a zero close to the axis or too coarse a grid)"
            }
            set phase [expr {$previous + $step}]
        }
        lappend gain_db [expr {20 * log10($magnitude)}]
        lappend phase_deg $phase
        set previous $phase
    }

    # Interpolate on log frequency
    set crossings {}
    set phase_crossings {}
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f0 [lindex $frequencies $i-1]
        set f1 [lindex $frequencies $i]
        set g0 [lindex $gain_db $i-1]
        set g1 [lindex $gain_db $i]
        set p0 [lindex $phase_deg $i-1]
        set p1 [lindex $phase_deg $i]
        if {($g0 > 0) != ($g1 > 0)} {
            set x [expr {$g0 / ($g0 - $g1)}]
            lappend crossings [list [expr {$f0 * ($f1 / $f0) ** $x}] [expr {180.0 + $p0 + $x * ($p1 - $p0)}] $i]
        }
        if {($p0 > -180) != ($p1 > -180)} {
            set x [expr {(-180.0 - $p0) / ($p1 - $p0)}]
            lappend phase_crossings [list [expr {$f0 * ($f1 / $f0) ** $x}] [expr {-($g0 + $x * ($g1 - $g0))}] $i]
        }
    }
    dict create t_dc_db [lindex $gain_db 0] crossings $crossings phase_crossings $phase_crossings \
        low [lindex $frequencies 0] high [lindex $frequencies end] gain_db $gain_db phase_deg $phase_deg
}

# Report margins from a run folder
# Two or more unity crossings are listed and the last one's margin is named,
# but the measurement fails, since a margin that depends on which crossing
# is read needs a look at the whole plot.
proc tian::report {folder} {
    puts "reading tian_v.dat and tian_i.dat in $folder"
    lassign [read_runs $folder] voltage current
    set result [analyse [dict get $voltage frequency] [loop_gain $voltage $current]]

    # Write the loop gain for plots
    set handle [open [file join $folder loop_gain.dat] w]
    puts $handle "frequency gain_db phase_deg"
    foreach f [dict get $voltage frequency] g [dict get $result gain_db] p [dict get $result phase_deg] {
        puts $handle [format "%.6e %.4f %.3f" $f $g $p]
    }
    close $handle
    set crossings [dict get $result crossings]
    if {![llength $crossings]} {
        error [format "no unity crossing between %.4g and %.4g Hz (|T| at the first point %.1f dB)" \
            [dict get $result low] [dict get $result high] [dict get $result t_dc_db]]
    }
    if {[llength $crossings] > 1} {
        foreach crossing $crossings {
            puts [format "unity crossing at %.4g Hz, margin %.2f deg" {*}[lrange $crossing 0 1]]
        }
        error [format "%d unity crossings; the last one, at %.4g Hz, gives %.2f deg" [llength $crossings] \
            {*}[lrange [lindex $crossings end] 0 1]]
    }
    lassign [lindex $crossings 0] ugf pm index
    puts [format "pm_deg = %.2f" $pm]
    puts [format "ugf_hz = %.4g" $ugf]
    set margin {}
    foreach crossing [dict get $result phase_crossings] {
        if {[lindex $crossing 2] >= $index && [lindex $crossing 0] > $ugf} {
            set margin $crossing
            break
        }
    }
    if {$margin eq ""} {
        puts [format "no gain margin: the phase stays above -180 deg from the unity crossing up to %.4g Hz" [dict get $result high]]
    } else {
        puts [format "gain_margin_db = %.2f" [lindex $margin 1]]
        puts [format "phase crossover at %.4g Hz" [lindex $margin 0]]
    }
    puts [format "t_dc_db = %.2f" [dict get $result t_dc_db]]
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh scripts/tian.tcl FOLDER (or set SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {tian::report $folder} message]} {
        puts stderr "tian: $message"
        exit 1
    }
}
