# Tian measurement tests
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] .. scripts tian.tcl]

set root [pwd]
set pi [expr {acos(-1.0)}]
set scratch [file join $root build tests tian]
file delete -force $scratch
file mkdir $scratch

use_spiceinit

# Compute the exact margin of the deck's loop
# The network side loads stage two, so its pole is 1/((r2 || rs)(c2 + cs)).
proc closed_form {parameters} {
    dict with parameters {}
    set load $r2
    if {[info exists rs]} {
        set load [expr {$r2 * $rs / ($r2 + $rs)}]
    }
    set gain [expr {$gm1 * $r1 * $gm2 * $load}]
    set p1 [expr {1.0 / ($r1 * $c1)}]
    set p2 [expr {1.0 / ($load * ($c2 + $cs))}]
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $gain * $gain}]
    set w [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    dict create pm_deg [expr {180.0 - (atan($w / $p1) + atan($w / $p2)) * 180.0 / acos(-1.0)}] \
        ugf_hz [expr {$w / (2 * acos(-1.0))}] t_dc_db [expr {20 * log10($gain)}]
}

# Run tian.tcl as the sign-off tool does
proc measure {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::root scripts tian.tcl] 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    set values {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    list $status $values $output
}

# Simulate one deck
proc run_deck {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set deck [file join $::root tests cases tian_$name.sp]
    puts "running ngspice on tests/cases/tian_$name.sp"
    cd $folder
    set status [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $::root
    if {$status || ![file exists [file join $folder tian_i.dat]]} {
        error "ngspice failed on $name: $message"
    }
    return $folder
}

# Read the margin by single voltage injection
proc voltage_reading {folder} {
    lassign [tian::read_runs $folder] voltage current
    set result [tian::analyse [dict get $voltage frequency] [tian::voltage_only $voltage]]
    list [lindex [dict get $result crossings] 0 1] [dict get $result t_dc_db]
}

# Measure the simulated loops
set margins {}
foreach name {two_pole resistive swapped} {
    if {[catch {run_deck $name} folder]} {
        fail tian_$name $folder
        continue
    }
    set want [closed_form [deck_parameters [file join $root tests cases tian_$name.sp]]]
    lassign [measure $folder] status values output
    if {$status || ![dict exists $values pm_deg]} {
        fail tian_$name "tian.tcl failed: $output"
        continue
    }
    puts [format "    %s: closed form %.2f deg at %.4g Hz, Tian %.2f deg" \
        $name [dict get $want pm_deg] [dict get $want ugf_hz] [dict get $values pm_deg]]
    if {[catch {voltage_reading $folder} reading]} {
        puts "    $name: single voltage injection gives no margin ($reading)"
    } else {
        puts [format "    %s: single voltage injection would read %.2f deg, T at DC %.1f dB against %.1f dB" \
            $name {*}$reading [dict get $want t_dc_db]]
    }
    near tian_${name}_margin [dict get $values pm_deg] [dict get $want pm_deg] 1.0
    near tian_${name}_crossover [expr {[dict get $values ugf_hz] / [dict get $want ugf_hz]}] 1.0 0.01
    near tian_${name}_dc_gain [dict get $values t_dc_db] [dict get $want t_dc_db] 0.1
    if {![regexp -line {^no gain margin: } $output] || [dict exists $values gain_margin_db]} {
        fail tian_${name}_no_gain_margin "expected the no-gain-margin statement"
    } else {
        pass tian_${name}_no_gain_margin
    }
    dict set margins $name [dict get $values pm_deg]
}
if {[dict exists $margins two_pole] && [dict exists $margins swapped]} {
    near tian_stage_order [dict get $margins swapped] [dict get $margins two_pole] 0.2
} else {
    fail tian_stage_order "a simulated case failed"
}

# Write a synthetic pair of runs
# A unilateral loop with constant port admittances returns T exactly:
# y_out = 1 mS at VOUT, y_sense = 0.5 mS at VSENSE, transadmittance T (y_out + y_sense).
proc write_runs {folder transfer} {
    file mkdir $folder
    set y_out 1e-3
    set y_sense 0.5e-3
    set header " frequency v(vout) v(vout) v(vsense) v(vsense) i(vinj) i(vinj)"
    set voltage [open [file join $folder tian_v.dat] w]
    set current [open [file join $folder tian_i.dat] w]
    puts $voltage $header
    puts $current $header
    for {set i 0} {$i <= 320} {incr i} {
        set f [expr {10.0 * 10 ** ($i / 40.0)}]
        lassign [{*}$transfer $f] re im
        set total [list [expr {$y_out + $y_sense + ($y_out + $y_sense) * $re}] [expr {($y_out + $y_sense) * $im}]]
        set b [tian::cdiv [list [expr {-$y_out}] 0.0] $total]
        set a [list [expr {[lindex $b 0] + 1.0}] [lindex $b 1]]
        set v [tian::cdiv {1.0 0.0} $total]
        set c [tian::cdiv [list $y_sense 0.0] $total]
        puts $voltage [format " %.8e %.8e %.8e %.8e %.8e %.8e %.8e" $f {*}$a {*}$b {*}[tian::cmul $c {1.0 0.0}]]
        puts $current [format " %.8e %.8e %.8e %.8e %.8e %.8e %.8e" $f {*}$v {*}$v {*}$c]
    }
    close $voltage
    close $current
}

proc three_pole {f} {
    set pole [list 1.0 [expr {$f / 1e5}]]
    tian::cdiv {4.0 0.0} [tian::cmul $pole [tian::cmul $pole $pole]]
}

proc three_crossings {f} {
    set rise [list 1.0 [expr {$f / 1e5}]]
    set fall [list 1.0 [expr {$f / 1e7}]]
    tian::cdiv [tian::cmul {10.0 0.0} [tian::cmul $rise $rise]] \
        [tian::cmul [list 1.0 [expr {$f / 1e3}]] [tian::cmul $fall $fall]]
}

proc below_unity {f} {
    tian::cdiv {0.5 0.0} [list 1.0 [expr {$f / 1e3}]]
}

# Check the gain margin of three equal poles
# 4/(1 + s/p)^3 reaches -180 deg at sqrt(3) p with |T| = 1/2.
puts "checking synthetic runs"
write_runs [file join $scratch three_pole] three_pole
lassign [measure [file join $scratch three_pole]] status values output
set x [expr {sqrt(4.0 ** (2.0 / 3.0) - 1.0)}]
near three_pole_margin [expr {$status ? "failed" : [dict get $values pm_deg]}] [expr {180.0 - 3 * atan($x) * 180.0 / $pi}] 0.2
near three_pole_gain_margin [expr {[dict exists $values gain_margin_db] ? [dict get $values gain_margin_db] : "none"}] \
    [expr {20 * log10(2.0)}] 0.1
near three_pole_crossover [expr {$status ? "failed" : [dict get $values ugf_hz] / ($x * 1e5)}] 1.0 0.005

write_runs [file join $scratch three_crossings] three_crossings
lassign [measure [file join $scratch three_crossings]] status values output
if {$status && [regexp -all -line {^unity crossing at } $output] == 3 && ![dict exists $values pm_deg]} {
    pass several_crossings_fail
    puts "    [lindex [split [string trim $output] \n] end]"
} else {
    fail several_crossings_fail "status $status, output $output"
}

write_runs [file join $scratch below_unity] below_unity
lassign [measure [file join $scratch below_unity]] status values output
if {$status} {
    pass no_crossing_fails
    puts "    [lindex [split [string trim $output] \n] end]"
} else {
    fail no_crossing_fails "accepted: $output"
}

# Refuse broken inputs
proc broken {name edit} {
    set folder [file join $::scratch broken_$name]
    file delete -force $folder
    file copy [file join $::scratch three_pole] $folder
    set path [file join $folder tian_i.dat]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [{*}$edit $text]
    close $handle
    lassign [measure $folder] status values output
    if {$status && ![dict exists $values pm_deg]} {
        pass $name
        puts "    refused as expected: [lindex [split [string trim $output] \n] end]"
    } else {
        fail $name "accepted: $output"
    }
}
proc garble {text} {
    regsub {e-0(\d)} $text {e-0x} text
    return $text
}
proc drop_column {text} {
    set lines {}
    foreach line [split [string trim $text] \n] {
        lappend lines [join [lrange [regexp -all -inline {\S+} $line] 0 4] " "]
    }
    join $lines \n
}
proc short_row {text} {
    set lines [split [string trim $text] \n]
    lset lines 5 [join [lrange [regexp -all -inline {\S+} [lindex $lines 5]] 0 5] " "]
    join $lines \n
}
proc empty {text} {
    return ""
}
proc shift_frequency {text} {
    regsub {\n (\S+)} $text "\n 1.1e+01" text
    return $text
}
broken garbled_number garble
broken missing_column drop_column
broken short_row short_row
broken empty_file empty
broken frequency_mismatch shift_frequency

set folder [file join $scratch missing_file]
file delete -force $folder
file copy [file join $scratch three_pole] $folder
file delete [file join $folder tian_i.dat]
lassign [measure $folder] status values output
if {$status && ![dict exists $values pm_deg]} {
    pass missing_file
    puts "    refused as expected: [string trim $output]"
} else {
    fail missing_file "accepted: $output"
}

if {[catch {exec tclsh [file join $root scripts tian.tcl] 2>@1} output]} {
    pass no_folder_given
} else {
    fail no_folder_given "accepted: $output"
}

done
