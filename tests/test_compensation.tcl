# Compensation script tests
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. scripts compensation.tcl]

set pi [expr {acos(-1.0)}]
set scratch [file join [pwd] build tests compensation]
file delete -force $scratch
file mkdir $scratch

# Model two poles with constant feedback
proc two_pole {gain p1 p2 frequency} {
    compensation::cdiv [list $gain 0.0] \
        [compensation::cmul [list 1.0 [expr {$frequency / $p1}]] [list 1.0 [expr {$frequency / $p2}]]]
}

# Compute the exact margin of a two-pole loop
# |T| = 1 is a quadratic in w^2.
proc two_pole_margin {gain p1 p2} {
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $gain * $gain}]
    set w [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    expr {180.0 - (atan($w / $p1) + atan($w / $p2)) * 180.0 / acos(-1.0)}
}

# Model an integrator with one more pole
proc integrator {gain p2 frequency} {
    compensation::cdiv [list $gain 0.0] [compensation::cmul [list 0.0 $frequency] [list 1.0 [expr {$frequency / $p2}]]]
}

puts "checking margins against closed forms"
set want [two_pole_margin 1000.0 1e3 1e6]
puts "    two-pole loop: exact margin [format %.3f $want] deg"
set forward [dict get [compensation::margin [list two_pole 1000.0 1e3 1e6]] pm_deg]
set reverse [dict get [compensation::margin [list two_pole 1000.0 1e6 1e3]] pm_deg]
near two_pole_margin $forward $want 0.2
near two_pole_margin_poles_swapped $reverse $want 0.2

set gain 1e6
set p2 2e6
set w [expr {sqrt($p2 * $p2 * (-1.0 + sqrt(1.0 + 4.0 * $gain * $gain / ($p2 * $p2))) / 2.0)}]
set want [expr {90.0 - atan($w / $p2) * 180.0 / $pi}]
set result [compensation::margin [list integrator $gain $p2]]
puts "    integrator: exact margin [format %.3f $want] deg at [format %.4g $w] Hz"
near integrator_margin [dict get $result pm_deg] $want 0.2
near integrator_crossover [expr {[dict get $result ugf_hz] / $w}] 1.0 0.002

refuses margin_without_crossing {compensation::margin [list two_pole 0.5 1e3 1e6]}
proc three_crossings {frequency} {
    set rise [list 1.0 [expr {$frequency / 1e5}]]
    set fall [list 1.0 [expr {$frequency / 1e7}]]
    compensation::cdiv [compensation::cmul [list 10.0 0.0] [compensation::cmul $rise $rise]] \
        [compensation::cmul [list 1.0 [expr {$frequency / 1e3}]] [compensation::cmul $fall $fall]]
}
if {[catch {compensation::margin three_crossings} message] && [string match "3 unity crossings*" $message]} {
    pass margin_with_three_crossings
    puts "    refused as expected: $message"
} else {
    fail margin_with_three_crossings "got $message"
}

# Pick the worst load in both orders
puts "checking the worst-load pick"
set first [compensation::worst {10u 52.0 200u 47.5 2m 61.0}]
set second [compensation::worst {2m 61.0 200u 47.5 10u 52.0}]
if {$first eq {200u 47.5} && $second eq {200u 47.5}} {
    pass worst_load_both_orders
} else {
    fail worst_load_both_orders "picked $first and $second"
}

# Compare equations 7 and 10 with hand values
puts "checking the closed form"
near equation_10_hand_value [compensation::closed_form_pm 1.0 1.0 1.0] 100.61966 0.0001
near equation_7_hand_value [compensation::unity_residual 1.0 1.0 1.0] -1.6875 1e-9
refuses equation_10_outside_domain {compensation::closed_form_pm 0.1 0.1 10.0}

# Compare equation 10 with the phase of equation 6
# The phase of A_CL at w0 = p1 A0/(1 + alpha beta0) is taken directly.
proc equation_6_margin {alpha beta0 p1 p2 a0} {
    set u [expr {1.0 + $alpha * $beta0}]
    set w0 [expr {$p1 * $a0 / $u}]
    set zero [list [expr {$p1 * $a0 / $alpha}] $w0]
    set pole [list [expr {$p1 / $u}] $w0]
    set d [list [expr {$a0 * $u / $alpha * $p1 * $p2 - $w0 * $w0}] [expr {$p1 * $a0 / $alpha * $w0}]]
    lassign [compensation::cdiv $zero [compensation::cmul $pole $d]] re im
    expr {180.0 + atan2($im, $re) * 180.0 / acos(-1.0)}
}
# Equation 10 takes atan(A0) as 90 degrees, so that difference is put back.
set direct [equation_6_margin 2.23 0.66 162e3 18.75e6 678.8]
set want [expr {$direct - 90.0 + atan(678.8) * 180.0 / $pi}]
near equation_10_matches_equation_6 [compensation::closed_form_pm 2.23 0.66 [expr {162e3 * 678.8 / 18.75e6}]] $want 1e-6

# Run the solvers round trip
set pm [compensation::closed_form_pm 1.5 0.5 4.0]
near alpha_for_pm_round_trip [compensation::alpha_for_pm 0.5 4.0 $pm] 1.5 1e-6

proc ratio_residual {alpha beta0 ratio} {
    compensation::unity_residual $alpha $beta0 $ratio
}
set ratio [lindex [compensation::roots {ratio_residual 1.2 0.8} 1e-2 1e3] 0]
set pm [compensation::closed_form_pm 1.2 0.8 $ratio]
puts [format "    constructed case: p1 A0/p2 = %.5f, margin %.3f deg" $ratio $pm]
set matched 0
foreach pair [compensation::solve_pair $ratio $pm] {
    lassign $pair alpha beta0
    if {abs($alpha - 1.2) < 1e-4 && abs($beta0 - 0.8) < 1e-4} {
        set matched 1
    }
}
if {$matched} {
    pass solve_pair_round_trip
} else {
    fail solve_pair_round_trip "got [compensation::solve_pair $ratio $pm], want alpha 1.2 beta0 0.8"
}

# Check the loop model with a flat divider
# C_top/C_bot = R_bot/R_top makes the divider flat at k. A huge tau leaves
# beta at 1, a tiny tau leaves only the floor, so T is a plain two-pole loop.
puts "checking the loop model"
set base {
    g_half 20e-6 C_L 100e-12 C_I 10e-15 G_I 1e-6 R_top 2e6 R_bot 10e6 C_top 10e-12 C_bot 2e-12
    floor 0 tau_start 10e-9 tau_stop 20e-9 tau_step 5e-9 pm_target 55 C_HP 1e-12
}
dict set base loads {one {gmp 1e-3 G_o 10e-6}}
set inputs [compensation::validate $base]
set load [dict get $inputs loads one]
set k [expr {10.0 / 12.0}]
set poles [list [expr {1e-6 / 10e-15 / (2 * $pi)}] [expr {10e-6 / 100e-12 / (2 * $pi)}]]
set dc [expr {20e-6 * 1e-3 / (1e-6 * 10e-6)}]
set want [two_pole_margin [expr {$dc * (1 + $k)}] {*}$poles]
set got [dict get [compensation::margin [list compensation::loop_gain $inputs $load 1.0]] pm_deg]
puts [format "    flat divider, beta 1: exact %.3f deg, model %.3f deg" $want $got]
near loop_model_divider_and_high_pass $got $want 0.2

dict set base floor 0.25
set inputs [compensation::validate $base]
set want [two_pole_margin [expr {$dc * ($k + 0.25)}] {*}$poles]
set got [dict get [compensation::margin [list compensation::loop_gain $inputs $load 1e-15]] pm_deg]
puts [format "    flat divider, floor 0.25: exact %.3f deg, model %.3f deg" $want $got]
near loop_model_floor $got $want 0.2

# Check divider shaping from c and f_div
set shaped [compensation::validate [dict merge [dict remove $base C_top C_bot] {c 0.05 f_div 2500}]]
lassign [compensation::divider $shaped 1e12] high
lassign [compensation::divider $shaped 0.0] low
near divider_high_ratio $high 0.05 1e-6
near divider_low_ratio $low $k 1e-9
set pole [expr {(0.5e-6 + 0.1e-6) / ([dict get $shaped C_top] + [dict get $shaped C_bot]) / (2 * $pi)}]
near divider_pole_hz $pole 2500.0 1e-6

# Check input files
puts "checking input files"
set example tests/cases/comp_ldo.txt
set handle [open $example]
set text [read $handle]
close $handle
proc write_case {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
set garbled [write_case garbled.txt [string map {"C_L 200p" "C_L 200pF"} $text]]
set missing [write_case missing.txt [regsub -line {^g_half .*$} $text ""]]
set negative [write_case negative.txt [string map {"G_I 0.4u" "G_I -0.4u"} $text]]
set nan [write_case nan.txt [string map {"C_I 0.2p" "C_I nan"} $text]]
set no_load [write_case no_load.txt [regsub -all -line {^load .*$} $text ""]]
refuses input_garbled {compensation::read_inputs $garbled}
refuses input_missing_parameter {compensation::read_inputs $missing}
refuses input_negative {compensation::read_inputs $negative}
refuses input_not_a_number {compensation::read_inputs $nan}
refuses input_without_load {compensation::read_inputs $no_load}
refuses input_missing_file {compensation::read_inputs [file join $scratch absent.txt]}

foreach {name path} [list garbled $garbled missing_file [file join $scratch absent.txt]] {
    if {[catch {exec tclsh scripts/compensation.tcl $path} message]} {
        pass script_exits_nonzero_$name
    } else {
        fail script_exits_nonzero_$name "exit status 0"
    }
}

# Run the example file end to end
if {[catch {exec tclsh scripts/compensation.tcl $example} output]} {
    fail example_runs "[lindex [split $output \n] end]"
} else {
    set found 0
    foreach name {pm_deg_10u pm_deg_200u pm_deg_2m tau_best_ns alpha_10u beta0_2m} {
        if {[regexp -line "^$name = (\\S+)$" $output -> value] && [string is double -strict $value]} {
            incr found
        }
    }
    if {$found == 6} {
        pass example_runs
    } else {
        fail example_runs "found $found of 6 result lines"
    }
}

done
