#!/usr/bin/env tclsh
# Active-feedback compensation

namespace eval compensation {
    variable pi [expr {acos(-1.0)}]
}

# Combine complex {re im} pairs
proc compensation::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc compensation::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc compensation::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero in the loop model"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc compensation::degrees {radians} {
    variable pi
    expr {$radians * 180.0 / $pi}
}

# Evaluate equation 7
# The closed form is that of H. Faraji Baghtash and Kh. Monfaredi, "A Novel
# Active Feedback Frequency Compensation Scheme for Two-Stage OTA", Iranian
# Journal of Electrical and Electronic Engineering, 2019, Section 2.
# ratio is p1 A0 / p2. Returns the left side less its right side, zero on the
# unity-gain condition.
proc compensation::unity_residual {alpha beta0 ratio} {
    set u [expr {1.0 + $alpha * $beta0}]
    set first [expr {$u / $alpha - $ratio / ($u * $u)}]
    set second [expr {$ratio / ($alpha * $u)}]
    expr {$first * $first + $second * $second - ($u / $alpha) ** 2 - 1.0}
}

# Evaluate equation 10
# The radicand is negative when D(s) has real roots, outside the form's
# validity, so that case is refused rather than clipped.
proc compensation::closed_form_pm {alpha beta0 ratio} {
    if {$alpha <= 0 || $beta0 < 0 || $ratio <= 0} {
        error "closed form needs alpha > 0, beta0 >= 0, p1 A0/p2 > 0"
    }
    set u [expr {1.0 + $alpha * $beta0}]
    set radicand [expr {4.0 * $alpha * $u / $ratio - 1.0}]
    if {$radicand < 0} {
        error "closed form outside its domain (real roots of D, 4 alpha (1 + alpha beta0) p2 / (p1 A0) < 1)"
    }
    set root [expr {sqrt($radicand)}]
    set x [expr {2.0 * $alpha / $u}]
    set angle [expr {atan($x - $root) + atan($x + $root)}]
    expr {90.0 + [degrees [expr {atan($alpha / $u)}]] - [degrees $angle]}
}

# Find roots of a function on a log grid
# Every sign change is refined by bisection; the roots come back in order.
proc compensation::roots {function low high {points 400}} {
    set found {}
    set step [expr {log($high / $low) / $points}]
    set previous_x {}
    set previous_y {}
    for {set i 0} {$i <= $points} {incr i} {
        set x [expr {$low * exp($i * $step)}]
        if {[catch {{*}$function $x} y]} {
            set previous_x {}
            continue
        }
        if {$previous_x ne "" && ($y == 0 || ($previous_y < 0) != ($y < 0))} {
            set a $previous_x
            set fa $previous_y
            set b $x
            set refined 1
            for {set k 0} {$k < 100} {incr k} {
                set m [expr {sqrt($a * $b)}]
                if {[catch {{*}$function $m} fm]} {
                    set refined 0
                    break
                }
                if {($fa < 0) == ($fm < 0)} {
                    set a $m
                    set fa $fm
                } else {
                    set b $m
                }
            }
            if {$refined} {
                lappend found [expr {sqrt($a * $b)}]
            }
        }
        set previous_x $x
        set previous_y $y
    }
    return $found
}

proc compensation::pm_error {beta0 ratio pm alpha} {
    expr {[closed_form_pm $alpha $beta0 $ratio] - $pm}
}

# Solve equation 10 for alpha at a given beta0
proc compensation::alpha_for_pm {beta0 ratio pm} {
    set found [roots [list compensation::pm_error $beta0 $ratio $pm] 1e-3 1e4]
    if {![llength $found]} {
        error "equation 10 reaches no $pm degrees for beta0 = $beta0, p1 A0/p2 = $ratio"
    }
    lindex $found 0
}

proc compensation::pair_error {ratio pm beta0} {
    unity_residual [alpha_for_pm $beta0 $ratio $pm] $beta0 $ratio
}

# Solve equations 7 and 10 together for alpha and beta0
proc compensation::solve_pair {ratio pm} {
    set found [roots [list compensation::pair_error $ratio $pm] 1e-3 1e3]
    if {![llength $found]} {
        error "equations 7 and 10 have no common solution for $pm degrees at p1 A0/p2 = $ratio"
    }
    set solutions {}
    foreach beta0 $found {
        lappend solutions [list [alpha_for_pm $beta0 $ratio $pm] $beta0]
    }
    return $solutions
}

proc compensation::ratio_error {alpha beta0 pm ratio} {
    expr {[closed_form_pm $alpha $beta0 $ratio] - $pm}
}

# Find p1 A0/p2 at which equation 10 gives alpha
proc compensation::ratio_for_alpha {alpha beta0 pm} {
    set found [roots [list compensation::ratio_error $alpha $beta0 $pm] 1e-3 1e4]
    if {[llength $found] != 1} {
        error "equation 10 gives alpha = $alpha at [llength $found] gain values"
    }
    lindex $found 0
}

# Read numbers with SPICE suffixes
proc compensation::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# Read an input file
# Lines hold "name value" or "load NAME key value ..."; # starts a comment line.
proc compensation::read_inputs {path} {
    if {![file readable $path]} {
        error "input file $path is missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set inputs [dict create loads {}]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {set words [split [regsub -all {\s+} $line " "] " "]}] || [llength $words] < 2} {
            error "$path:$line_number: cannot read '$line'"
        }
        if {[lindex $words 0] eq "load"} {
            set name [lindex $words 1]
            set pairs [lrange $words 2 end]
            if {![regexp {^[A-Za-z0-9_]+$} $name] || [llength $pairs] % 2} {
                error "$path:$line_number: a load line is 'load NAME key value ...'"
            }
            if {[dict exists $inputs loads $name]} {
                error "$path:$line_number: load $name given twice"
            }
            set load {}
            foreach {key value} $pairs {
                if {$key ni {gmp G_o G_I C_I}} {
                    error "$path:$line_number: unknown load key '$key'"
                }
                if {[catch {number $value} number]} {
                    error "$path:$line_number: $number"
                }
                dict set load $key $number
            }
            dict set inputs loads $name $load
            continue
        }
        if {[llength $words] != 2} {
            error "$path:$line_number: expected 'name value', got '$line'"
        }
        lassign $words name value
        if {$name ni {g_half C_L C_I G_I R_top R_bot C_top C_bot c f_div floor
                tau_start tau_stop tau_step pm_target C_HP R_HP}} {
            error "$path:$line_number: unknown name '$name'"
        }
        if {[dict exists $inputs $name]} {
            error "$path:$line_number: $name given twice"
        }
        if {[catch {number $value} number]} {
            error "$path:$line_number: $number"
        }
        dict set inputs $name $number
    }
    validate $inputs
}

# Check and complete the inputs
# The divider's capacitors come from C_top and C_bot, or from c and the
# divider's pole f_div.
proc compensation::validate {inputs} {
    variable pi
    set required {g_half C_L C_I G_I R_top R_bot floor tau_start tau_stop tau_step pm_target}
    foreach name $required {
        if {![dict exists $inputs $name]} {
            error "missing parameter $name"
        }
    }
    foreach name {g_half C_L C_I R_top R_bot tau_start tau_stop tau_step pm_target} {
        if {[dict get $inputs $name] <= 0} {
            error "$name must be positive"
        }
    }
    foreach name {G_I floor} {
        if {[dict get $inputs $name] < 0} {
            error "$name must not be negative"
        }
    }
    if {[dict get $inputs pm_target] >= 180} {
        error "pm_target must be below 180 degrees"
    }
    if {[dict get $inputs tau_stop] < [dict get $inputs tau_start]} {
        error "tau_stop is below tau_start"
    }

    # Resolve divider capacitors
    if {[dict exists $inputs C_top] && [dict exists $inputs C_bot]} {
        foreach name {c f_div} {
            if {[dict exists $inputs $name]} {
                error "give either C_top and C_bot, or c and f_div"
            }
        }
    } elseif {[dict exists $inputs c] && [dict exists $inputs f_div]
              && ![dict exists $inputs C_top] && ![dict exists $inputs C_bot]} {
        set c [dict get $inputs c]
        set pole [dict get $inputs f_div]
        if {$c <= 0 || $c >= 1 || $pole <= 0} {
            error "c must lie between 0 and 1 and f_div must be positive"
        }
        set total [expr {(1.0 / [dict get $inputs R_top] + 1.0 / [dict get $inputs R_bot]) / (2 * $pi * $pole)}]
        dict set inputs C_top [expr {$c * $total}]
        dict set inputs C_bot [expr {(1 - $c) * $total}]
    } else {
        error "missing parameter: the divider needs C_top and C_bot, or c and f_div"
    }
    foreach name {C_top C_bot} {
        if {[dict get $inputs $name] < 0} {
            error "$name must not be negative"
        }
    }

    # Resolve compensation element
    if {[dict exists $inputs C_HP] == [dict exists $inputs R_HP]} {
        error "give exactly one of C_HP and R_HP"
    }
    foreach name {C_HP R_HP} {
        if {[dict exists $inputs $name] && [dict get $inputs $name] <= 0} {
            error "$name must be positive"
        }
    }

    # Check loads
    if {![dict size [dict get $inputs loads]]} {
        error "missing parameter: no load line"
    }
    dict for {name load} [dict get $inputs loads] {
        foreach key {gmp G_o} {
            if {![dict exists $load $key]} {
                error "load $name: missing parameter $key"
            }
        }
        foreach key {G_I C_I} {
            if {![dict exists $load $key]} {
                dict set load $key [dict get $inputs $key]
            }
        }
        if {[dict get $load gmp] <= 0 || [dict get $load C_I] <= 0} {
            error "load $name: gmp and C_I must be positive"
        }
        if {[dict get $load G_o] < 0 || [dict get $load G_I] < 0} {
            error "load $name: G_o and G_I must not be negative"
        }
        dict set inputs loads $name $load
    }
    return $inputs
}

# Evaluate the divider from VSENSE to FB
# C_top lies across R_top and C_bot across R_bot, so the ratio runs from
# R_bot/(R_top + R_bot) at DC to C_top/(C_top + C_bot) at high frequency.
proc compensation::divider {inputs omega} {
    set g_top [expr {1.0 / [dict get $inputs R_top]}]
    set g_bot [expr {1.0 / [dict get $inputs R_bot]}]
    set c_top [dict get $inputs C_top]
    set c_bot [dict get $inputs C_bot]
    cdiv [list $g_top [expr {$omega * $c_top}]] \
        [list [expr {$g_top + $g_bot}] [expr {$omega * ($c_top + $c_bot)}]]
}

# Evaluate the high-pass path into CP
# A capacitive VREFH against R_HP adds an in-phase floor; C_HR = 10 C_HP
# gives a floor of about 1/11.
proc compensation::high_pass {inputs tau omega} {
    set x [expr {$omega * $tau}]
    set d [expr {1.0 + $x * $x}]
    list [expr {[dict get $inputs floor] + $x * $x / $d}] [expr {$x / $d}]
}

proc compensation::feedback {inputs tau omega} {
    cadd [divider $inputs $omega] [high_pass $inputs $tau $omega]
}

# Compute the loop gain with both paths broken at VSENSE
proc compensation::loop_gain {inputs load tau frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set forward [expr {[dict get $inputs g_half] * [dict get $load gmp]}]
    set gate [list [dict get $load G_I] [expr {$omega * [dict get $load C_I]}]]
    set output [list [dict get $load G_o] [expr {$omega * [dict get $inputs C_L]}]]
    cmul [list $forward 0.0] [cdiv [feedback $inputs $tau $omega] [cmul $gate $output]]
}

# Find crossover and phase margin on a log grid
# The phase is unwrapped from the lowest frequency, and the margin is
# 180 degrees plus the phase where |T| falls through 1.
proc compensation::margin {transfer {low 1e-2} {high 1e11} {per_decade 200}} {
    variable pi
    set points [expr {int(ceil(log10($high / $low) * $per_decade))}]
    set previous {}
    set crossings {}
    for {set i 0} {$i <= $points} {incr i} {
        set frequency [expr {$low * 10 ** (double($i) / $per_decade)}]
        lassign [{*}$transfer $frequency] re im
        set magnitude [expr {hypot($re, $im)}]
        if {!($magnitude > 0) || $magnitude == Inf} {
            error "loop gain is not finite and nonzero at $frequency Hz"
        }
        set gain [expr {20 * log10($magnitude)}]
        set raw [degrees [expr {atan2($im, $re)}]]
        if {$previous eq ""} {
            set phase $raw
        } else {
            lassign $previous last_frequency last_gain last_phase
            set step [expr {$raw - $last_phase}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            if {abs($step) > 90} {
                error "phase steps by [format %.0f $step] degrees near $frequency Hz; the grid is too coarse"
            }
            set phase [expr {$last_phase + $step}]
            if {($last_gain > 0) != ($gain > 0)} {
                set fraction [expr {$last_gain / ($last_gain - $gain)}]
                set crossing [expr {$last_frequency * ($frequency / $last_frequency) ** $fraction}]
                set at [expr {$last_phase + $fraction * ($phase - $last_phase)}]
                lappend crossings [list $crossing [expr {180.0 + $at}]]
            }
        }
        set previous [list $frequency $gain $phase]
    }
    if {![llength $crossings]} {
        error "no unity crossing between $low and $high Hz"
    }
    if {[llength $crossings] > 1} {
        set listed {}
        foreach crossing $crossings {
            lappend listed [format "%.4g Hz (%.1f deg)" {*}$crossing]
        }
        error "[llength $crossings] unity crossings: [join $listed {, }]"
    }
    lassign [lindex $crossings 0] ugf pm
    dict create ugf_hz $ugf pm_deg $pm
}

# Pick the load with the least margin
proc compensation::worst {margins} {
    set worst {}
    dict for {name pm} $margins {
        if {$worst eq "" || $pm < [lindex $worst 1]} {
            set worst [list $name $pm]
        }
    }
    if {$worst eq ""} {
        error "no load to compare"
    }
    return $worst
}

# Map one load onto the reference's form
# The reference's margin is that of the compensated amplifier
# A/(1 + A beta) in unity feedback. Here the outer feedback is the divider,
# nearly flat at c_eff (its in-phase part at p2 plus the floor) around
# crossover, so A0 is scaled by c_eff and beta0 = 1/c_eff, with pf = 1/tau.
# The poles G_I/C_I and G_o/C_L sorted give p1 < p2, and A0 is the DC gain
# (g/2) gmp/(G_I G_o) from CP to VOUT, so p1 p2 A0 does not depend on which
# node is dominant.
proc compensation::reference_form {inputs load tau} {
    set pole_gate [expr {[dict get $load G_I] / [dict get $load C_I]}]
    set pole_output [expr {[dict get $load G_o] / [dict get $inputs C_L]}]
    set p1 [expr {min($pole_gate, $pole_output)}]
    set p2 [expr {max($pole_gate, $pole_output)}]
    if {$p1 <= 0} {
        error "a pole at DC has no reference form"
    }
    set gain [expr {[dict get $inputs g_half] * [dict get $load gmp] / ([dict get $load G_I] * [dict get $load G_o])}]
    set c_eff [expr {[lindex [divider $inputs $p2] 0] + [dict get $inputs floor]}]
    set a0 [expr {$gain * $c_eff}]
    dict create p1 $p1 p2 $p2 a0 $a0 c_eff $c_eff ratio [expr {$p1 * $a0 / $p2}] \
        pf [expr {1.0 / $tau}] beta0 [expr {1.0 / $c_eff}] alpha [expr {$p1 * $a0 * $tau}]
}

proc compensation::closed_form_at {inputs load tau} {
    set form [reference_form $inputs $load $tau]
    closed_form_pm [dict get $form alpha] [dict get $form beta0] [dict get $form ratio]
}

proc compensation::closed_form_error {inputs load tau} {
    expr {[closed_form_at $inputs $load $tau] - [dict get $inputs pm_target]}
}

# Find tau at which equation 10 gives the target margin
proc compensation::closed_form_tau {inputs load} {
    set found [roots [list compensation::closed_form_error $inputs $load] 1e-10 1e-5]
    if {![llength $found]} {
        error "equation 10 reaches no [dict get $inputs pm_target] degrees"
    }
    lindex $found 0
}

# Evaluate the reference's compensated amplifier A/(1 + A beta)
proc compensation::reference_amplifier {a0 p1 p2 beta0 pf frequency} {
    set s [list 0.0 $frequency]
    set amplifier [cdiv [list $a0 0.0] [cmul [list 1.0 [expr {$frequency / $p1}]] [list 1.0 [expr {$frequency / $p2}]]]]
    set beta [cdiv [cmul [list $beta0 0.0] $s] [cadd [list $pf 0.0] $s]]
    cdiv $amplifier [cadd {1.0 0.0} [cmul $amplifier $beta]]
}

# Check the reference's worked example
proc compensation::reference_example {} {
    set beta0 0.66
    set p1 162e3
    set p2 18.75e6
    set alpha 2.23
    set pm 50.0

    puts "reference worked example (Section 4): beta0 = $beta0, p1 = 162 kHz, p2 = 18.75 MHz, $pm degrees"
    set ratio [ratio_for_alpha $alpha $beta0 $pm]
    set a0 [expr {$ratio * $p2 / $p1}]
    set residual [unity_residual $alpha $beta0 $ratio]
    puts [format "reference_a0_for_alpha = %.1f" $a0]
    puts [format "reference_a0_for_alpha_db = %.2f" [expr {20 * log10($a0)}]]
    puts [format "reference_pf_mhz = %.1f" [expr {$p1 * $a0 / $alpha / 1e6}]]
    puts [format "reference_eq7_residual = %.3f" $residual]
    set numeric [margin [list compensation::reference_amplifier $a0 $p1 $p2 $beta0 [expr {$p1 * $a0 / $alpha}]]]
    puts [format "reference_pm_numeric_deg = %.2f" [dict get $numeric pm_deg]]

    set a0_paper 1000.0
    set ratio_paper [expr {$p1 * $a0_paper / $p2}]
    set alpha_paper [alpha_for_pm $beta0 $ratio_paper $pm]
    set pf_paper [expr {$p1 * $a0_paper / $alpha_paper}]
    puts [format "reference_alpha_at_60db = %.3f" $alpha_paper]
    puts [format "reference_pf_mhz_at_60db = %.1f" [expr {$pf_paper / 1e6}]]
    puts [format "reference_a0_for_pf_80mhz_db = %.2f" [expr {20 * log10(80e6 * $alpha / $p1)}]]

    set pairs {}
    foreach pair [solve_pair $ratio $pm] {
        lappend pairs [format "alpha %.3f beta0 %.3f" {*}$pair]
    }
    puts "equations 7 and 10 together at A0 = [format %.1f $a0]: [join $pairs {; }]"
    if {abs($alpha_paper - $alpha) < 0.01} {
        puts "worked example reproduced with the stated 60 dB gain"
    } else {
        puts [format "worked example reproduced by equation 10 only with A0 = %.0f (%.1f dB), not with 60 dB (alpha %.2f);\
            equation 7 is not met there (residual %.2f), pf = 80 MHz needs A0 = %.0f, and the exact margin\
            of A/(1 + A beta) at that point is %.1f degrees" \
            $a0 [expr {20 * log10($a0)}] $alpha_paper $residual [expr {80e6 * $alpha / $p1}] [dict get $numeric pm_deg]]
    }
}

# Scan tau and report every load
proc compensation::report {inputs} {
    variable pi
    set loads [dict get $inputs loads]
    set names [dict keys $loads]

    puts [format "divider: k = %.4f, c = %.4f, C_top = %.3g F, C_bot = %.3g F" \
        [expr {[dict get $inputs R_bot] / ([dict get $inputs R_top] + [dict get $inputs R_bot])}] \
        [expr {[dict get $inputs C_top] / ([dict get $inputs C_top] + [dict get $inputs C_bot])}] \
        [dict get $inputs C_top] [dict get $inputs C_bot]]

    # Scan tau
    set header [format "%8s" tau_ns]
    foreach name $names {
        append header [format " %10s" pm_$name]
    }
    puts "$header [format %10s worst]"
    set best {}
    set start [dict get $inputs tau_start]
    set step [dict get $inputs tau_step]
    set count [expr {int(floor(([dict get $inputs tau_stop] - $start) / $step + 1e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        set tau [expr {$start + $i * $step}]
        set margins {}
        set row [format "%8.1f" [expr {$tau * 1e9}]]
        foreach name $names {
            set result [margin [list compensation::loop_gain $inputs [dict get $loads $name] $tau]]
            dict set margins $name [dict get $result pm_deg]
            append row [format " %10.1f" [dict get $result pm_deg]]
        }
        lassign [worst $margins] worst_name worst_pm
        puts "$row [format %10s $worst_name]"
        if {$best eq "" || $worst_pm > [lindex $best 1]} {
            set best [list $tau $worst_pm $worst_name]
        }
    }

    # Report the best tau
    lassign $best tau worst_pm worst_name
    foreach name $names {
        set result [margin [list compensation::loop_gain $inputs [dict get $loads $name] $tau]]
        puts [format "pm_deg_%s = %.2f" $name [dict get $result pm_deg]]
        puts [format "ugf_hz_%s = %.4g" $name [dict get $result ugf_hz]]
    }
    puts [format "tau_best_ns = %.1f" [expr {$tau * 1e9}]]
    puts [format "pm_worst_deg = %.2f" $worst_pm]
    puts "worst load at the best tau: $worst_name"
    if {[dict exists $inputs C_HP]} {
        puts [format "r_hp_ohm = %.4g" [expr {$tau / [dict get $inputs C_HP]}]]
    } else {
        puts [format "c_hp_f = %.4g" [expr {$tau / [dict get $inputs R_HP]}]]
    }

    # Map to the reference's form
    puts "reference form at the best tau:"
    set applies 1
    foreach name $names {
        set load [dict get $loads $name]
        set form [reference_form $inputs $load $tau]
        set residual [unity_residual [dict get $form alpha] [dict get $form beta0] [dict get $form ratio]]
        puts [format "alpha_%s = %.4g" $name [dict get $form alpha]]
        puts [format "beta0_%s = %.4g" $name [dict get $form beta0]]
        puts [format "eq7_residual_%s = %.3g" $name $residual]
        puts [format "  %s: A0 %.4g (scaled by c_eff %.4f), p1 %.4g Hz, p2 %.4g Hz, pf %.4g Hz" $name [dict get $form a0] \
            [dict get $form c_eff] [expr {[dict get $form p1] / 2 / $pi}] [expr {[dict get $form p2] / 2 / $pi}] \
            [expr {[dict get $form pf] / 2 / $pi}]]
        if {[catch {closed_form_pm [dict get $form alpha] [dict get $form beta0] [dict get $form ratio]} closed]} {
            puts "  $name: $closed"
        } else {
            puts [format "pm_closed_deg_%s = %.2f" $name $closed]
        }
        if {[catch {closed_form_tau $inputs $load} closed_tau]} {
            puts "  $name: $closed_tau"
        } else {
            puts [format "tau_closed_ns_%s = %.2f" $name [expr {$closed_tau * 1e9}]]
        }
        if {abs($residual) > 0.1} {
            set applies 0
        }
    }
    if {!$applies} {
        puts "equation 7 is not met at the best tau, so equation 10 does not estimate this loop; the numeric margins apply"
    }
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/compensation.tcl INPUT_FILE"
        exit 2
    }
    if {[catch {
        compensation::reference_example
        puts "reading [lindex $argv 0]"
        compensation::report [compensation::read_inputs [lindex $argv 0]]
    } message]} {
        puts stderr "compensation: $message"
        exit 1
    }
}
