# Bench measurement tests
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] lib ngspice.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests measure]
set pi [expr {acos(-1.0)}]
file delete -force $scratch
file mkdir $scratch
use_spiceinit

# Take a bench's .control lines after its first analysis line
# An empty analysis takes the whole block.
proc control_lines {bench analysis} {
    set lines [split [read_text $bench] \n]
    set start [lsearch -regexp $lines {^\s*\.control\s*$}]
    if {$start < 0} {
        error "[file tail $bench] has no .control block"
    }
    set end [lsearch -start $start -regexp $lines {^\s*\.endc\s*$}]
    if {$end < 0} {
        error "[file tail $bench] has no .endc"
    }
    set block [lrange $lines $start+1 $end-1]
    if {$analysis ne ""} {
        set at [lsearch -regexp $block "^\\s*$analysis\\s"]
        if {$at < 0} {
            error "[file tail $bench] has no $analysis line in its .control block"
        }
        set block [lrange $block $at+1 end]
    }
    if {![llength [lsearch -all -not -regexp $block {^\s*(\*.*)?$}]]} {
        error "[file tail $bench] has no measurement after its $analysis line"
    }
    return $block
}

# Write a case deck with a bench's .control lines placed after its own analysis line
proc splice {case bench analysis} {
    set lines [split [read_text [file join $::cases measure_$case.sp]] \n]
    set at [lsearch -regexp $lines {^\s*\.control\s*$}]
    if {$at >= 0 && $analysis ne ""} {
        set at [lsearch -start $at -regexp $lines "^\\s*$analysis\\s"]
    }
    if {$at < 0} {
        error "measure_$case.sp has no place for the lines of $bench.sp"
    }
    set measurement [control_lines [file join $::root benches $bench.sp] $analysis]
    set folder [file join $::scratch $case]
    file mkdir $folder
    set deck [file join $folder measure_$case.sp]
    set handle [open $deck w]
    puts -nonewline $handle [join [linsert $lines $at+1 {*}$measurement] \n]
    close $handle
    return $deck
}

# Prepare and run one case, keeping a setup error for its checks
proc run_case {case {bench ""} {analysis ""}} {
    if {[catch {
        if {$bench eq ""} {
            set deck [file join $::cases measure_$case.sp]
            if {![file exists $deck]} {
                error "no deck tests/cases/measure_$case.sp"
            }
        } else {
            set deck [splice $case $bench $analysis]
        }
        simulate $case $deck
    } run]} {
        puts "    $case: could not run ($run)"
        return [dict create setup $run]
    }
    return $run
}

proc reading {run name} {
    set values [readings $run $name]
    if {[llength $values] != 1} {
        error "$name printed [llength $values] times"
    }
    lindex $values 0
}

# Compare one figure with its known answer
proc check {case run name want tolerance} {
    if {[catch {reading $run $name} value]} {
        fail $case $value
    } else {
        near $case $value $want $tolerance
    }
}

# Expect one figure to fail
# A case that could not run at all fails instead of passing as refused.
proc must_fail {case run name} {
    if {[dict exists $run setup]} {
        fail $case "could not run: [dict get $run setup]"
        return
    }
    refuses $case [list reading $run $name]
}

# Check the load step measurements
# Both decks dip 30 and 50 mV under a 1.200 V mean and bump 25 and 45 mV over
# a 1.205 V mean, in opposite orders, and CMP dips to 0.7 and 0.4 V.
puts "running step.inc cases"
foreach order {shallow_first deep_first} {
    set run [run_case step_$order]
    check step_${order}_undershoot $run undershoot_mv 50.0 0.5
    check step_${order}_release_overshoot $run release_overshoot_mv 45.0 0.5
    check step_${order}_cmp_min $run cmp_min_v 0.4 0.005
}
must_fail step_no_cmp [run_case step_no_cmp] cmp_min_v
set run [run_case step_no_vout]
must_fail step_no_vout_undershoot $run undershoot_mv
must_fail step_no_vout_release_overshoot $run release_overshoot_mv
must_fail step_short_run [run_case step_short_run] release_overshoot_mv

# Check the quiescent current
# VIN supplies iload plus a quiescent draw that ramps through the window.
puts "running iq.inc cases"
check iq_light [run_case iq_light] iq_ua [expr {(20 + 30) / 2.0}] 0.05
check iq_heavy [run_case iq_heavy] iq_ua [expr {(50 + 70) / 2.0}] 0.05
must_fail iq_no_vin [run_case iq_no_vin] iq_ua
must_fail iq_no_iload [run_case iq_no_iload] iq_ua
must_fail iq_short_run [run_case iq_short_run] iq_ua

# Check the power-down currents and output
puts "running pd.inc cases"
foreach {order with without} {a_larger 2.0 0.5 b_larger 0.5 2.0} {
    set run [run_case pd_$order]
    check pd_${order}_ipd $run ipd_ua $with 0.01
    check pd_${order}_ipd_noddd $run ipd_noddd_ua $without 0.01
    check pd_${order}_vout $run vout_pd_v 0.08 0.001
}
must_fail pd_no_vina [run_case pd_no_vina] ipd_ua
must_fail pd_no_vinb [run_case pd_no_vinb] ipd_noddd_ua
must_fail pd_no_vout [run_case pd_no_vout] vout_pd_v
must_fail pd_short_run [run_case pd_short_run] ipd_ua

# Check the wake-up measurements
# VDDD is 1.32 V, so EN crosses 0.66 V at 5.5 us, halfway up its 1 us ramp.
puts "running the .control lines of wake.sp"
set t_en 5.5e-6
set run [run_case wake_pgood_last wake tran]
set t_pgood 20.1e-6
check wake_pgood_last_vout_final $run vout_final 1.2 1e-4
check wake_pgood_last_settle $run t_settle [expr {6e-6 + 4e-6 * 0.98}] 5e-9
check wake_pgood_last_en $run t_en $t_en 5e-9
check wake_pgood_last_pgood $run t_pgood $t_pgood 5e-9
check wake_pgood_last_pgood_final $run pgood_final_v 1.32 1e-3
check wake_pgood_last_wake $run t_wake_us [expr {($t_pgood - $t_en) * 1e6}] 0.005
check wake_pgood_last_inrush $run iin_peak_ma 35.0 0.05
check wake_pgood_last_vout_peak $run vout_peak_v 1.22 1e-4
check wake_pgood_last_cmp_rise $run vout_cmp_rise_v 1.11 1e-4

# The overshoot to 1.3 V leaves the band and falls back into it at the last crossing.
set run [run_case wake_vout_last wake tran]
set t_settle [expr {27e-6 + 2e-6 * (1.3 - 1.02 * 1.19) / (1.3 - 1.19)}]
check wake_vout_last_vout_final $run vout_final 1.19 1e-4
check wake_vout_last_settle $run t_settle $t_settle 5e-9
check wake_vout_last_en $run t_en $t_en 5e-9
check wake_vout_last_pgood $run t_pgood 15.1e-6 5e-9
check wake_vout_last_pgood_final $run pgood_final_v 1.32 1e-3
check wake_vout_last_wake $run t_wake_us [expr {($t_settle - $t_en) * 1e6}] 0.005
check wake_vout_last_inrush $run iin_peak_ma 35.0 0.05
check wake_vout_last_vout_peak $run vout_peak_v 1.3 1e-4
check wake_vout_last_cmp_rise $run vout_cmp_rise_v 1.04125 1e-4
must_fail wake_no_cmp [run_case wake_pgood_low wake tran] vout_cmp_rise_v

set run [run_case wake_no_pgood wake tran]
must_fail wake_no_pgood_wake $run t_wake_us
must_fail wake_no_pgood_final $run pgood_final_v
must_fail wake_pgood_low [run_case wake_pgood_low wake tran] t_wake_us
must_fail wake_no_vin [run_case wake_no_vin wake tran] iin_peak_ma
set run [run_case wake_no_vout wake tran]
must_fail wake_no_vout_wake $run t_wake_us
must_fail wake_no_vout_peak $run vout_peak_v
must_fail wake_no_vddd [run_case wake_no_vddd wake tran] t_wake_us
must_fail wake_short_run [run_case wake_short_run wake tran] pgood_final_v

# Check the power-on measurements
# VDDD is 1.2 V. Each window holds two VOUT peaks, the larger first in one deck and second in
# the other; PGOOD has one glitch while VOUT is 0 V and first crosses 0.6 V at 36.05 us.
puts "running the .control lines of por.sp"
foreach {order on brownout dip early back end fault} {
    first_larger 1.25 1.27 1.24 0.25 1.2 1.2 0.05
    second_larger 1.25 1.27 1.24 0.15 1.1 0.9 0.08
} {
    set run [run_case por_$order por tran]
    check por_${order}_peak_on $run vout_peak_on_v $on 1e-4
    check por_${order}_peak_brownout $run vout_peak_brownout_v $brownout 1e-4
    check por_${order}_peak_dip $run vout_peak_dip_v $dip 1e-4
    check por_${order}_pgood_early $run pgood_early_frac $early 1e-3
    check por_${order}_pgood_back $run pgood_back_v $back 1e-3
    check por_${order}_pgood_end $run pgood_end_v $end 1e-3
    check por_${order}_fault $run fault_max_v $fault 1e-3
    check por_${order}_first_pgood $run t_pgood_first_us 36.05 0.005
}
set run [run_case por_no_pgood por tran]
must_fail por_no_pgood_early $run pgood_early_frac
must_fail por_no_pgood_end $run pgood_end_v
set run [run_case por_no_vout por tran]
must_fail por_no_vout_early $run pgood_early_frac
must_fail por_no_vout_peak $run vout_peak_on_v
must_fail por_no_vddd [run_case por_no_vddd por tran] pgood_early_frac
set run [run_case por_short_run por tran]
must_fail por_short_run_end $run pgood_end_v
must_fail por_short_run_peak $run vout_peak_dip_v

# Check the VDDD loss measurements
# Both decks glitch PGOOD by 0.36 and 0.24 V with VOUT low, in opposite orders. A full PGOOD pulse while VDDD is absent does not count, and neither does
# BIAS_EN's old state before VIN_OK rises nor a bump of the bias enable under half of VIN.
puts "running the .control lines of vddd.sp"
foreach order {first_larger second_larger} {
    set run [run_case vddd_$order vddd tran]
    check vddd_${order}_pgood_early $run pgood_early_frac 0.3 1e-3
    check vddd_${order}_reset_hold $run reset_hold_us 1.6 0.01
    check vddd_${order}_start $run start_cycles 2.7 0.01
    check vddd_${order}_bias_start $run bias_start_cycles 2.8 0.01
}
set run [run_case vddd_no_vin_ok vddd tran]
must_fail vddd_no_vin_ok_hold $run reset_hold_us
must_fail vddd_no_vin_ok_start $run start_cycles
must_fail vddd_no_restart [run_case vddd_no_restart vddd tran] start_cycles
must_fail vddd_no_bias_en_h [run_case vddd_no_bias_en_h vddd tran] bias_start_cycles
check vddd_stale_bias [run_case vddd_stale_bias vddd tran] bias_start_cycles -1.225 0.01
must_fail vddd_no_vddd [run_case vddd_no_vddd vddd tran] pgood_early_frac
set run [run_case vddd_short_run vddd tran]
must_fail vddd_short_run_start $run start_cycles
must_fail vddd_short_run_early $run pgood_early_frac

# Model the supply and reference paths
proc supply_rejection {parameters frequency} {
    dict with parameters {}
    set x [expr {2 * $::pi * $frequency * $rsupply * $csupply}]
    expr {10 * log10(1 + $x * $x)}
}

proc reference_gain {parameters frequency} {
    dict with parameters {}
    set w [expr {2 * $::pi * $frequency}]
    set inductance [expr {[info exists lref] ? $lref : 0.0}]
    set real [expr {1 - $w * $w * $inductance * $cref}]
    set imaginary [expr {$w * $rref * $cref}]
    expr {20 * log10($gref) - 10 * log10($real * $real + $imaginary * $imaginary)}
}

# A single pole peaks at DC, and a series RLC with Q above 0.707 at Q/sqrt(1 - 1/4Q^2).
proc reference_peak {parameters} {
    dict with parameters {}
    if {![info exists lref]} {
        return [expr {20 * log10($gref)}]
    }
    set q [expr {sqrt($lref / $cref) / $rref}]
    expr {20 * log10($gref * $q / sqrt(1 - 1 / (4 * $q * $q)))}
}

# Check the supply rejection and reference gain
puts "running the .control lines of psrr.sp"
foreach shape {single_pole peaked} {
    set parameters [deck_parameters [file join $cases measure_psrr_$shape.sp]]
    set run [run_case psrr_$shape psrr ac]
    check psrr_${shape}_1k $run psrr_1k_db [supply_rejection $parameters 1e3] 0.01
    check psrr_${shape}_10k $run psrr_10k_db [supply_rejection $parameters 1e4] 0.01
    check psrr_${shape}_reference_10k $run vref_gain_10k_db [reference_gain $parameters 1e4] 0.01
    check psrr_${shape}_reference_peak $run vref_gain_peak_db [reference_peak $parameters] 0.02
}
set run [run_case psrr_no_vrefsrc psrr ac]
must_fail psrr_no_vrefsrc_10k $run vref_gain_10k_db
must_fail psrr_no_vrefsrc_peak $run vref_gain_peak_db
set run [run_case psrr_no_vin psrr ac]
must_fail psrr_no_vin_reference_10k $run vref_gain_10k_db
must_fail psrr_no_vin_reference_peak $run vref_gain_peak_db
set run [run_case psrr_no_vout psrr ac]
must_fail psrr_no_vout_1k $run psrr_1k_db
must_fail psrr_no_vout_10k $run psrr_10k_db

# Check the load sweep
# VOUT is fed from 1.5 V through 100 Ohm into 1.2 V / iload, at the bench's own loads.
puts "running the .control lines of dc.sp"
set run [run_case dc_divider dc]
if {[catch {
    set loop [lsearch -inline -regexp [control_lines [file join $root benches dc.sp] ""] {^\s*foreach\s}]
    lrange [regexp -all -inline {\S+} $loop] 2 end
} loads] || ![llength $loads]} {
    fail dc_divider "no foreach loop of loads in dc.sp ($loads)"
} elseif {[catch {readings $run vout} values]} {
    fail dc_divider $values
} elseif {[llength $values] != 4 || [llength $loads] != 4} {
    fail dc_divider "printed [llength $values] values of vout for [llength $loads] loads, want 4"
} else {
    pass dc_divider_four_values
    foreach load $loads value $values {
        set resistance [expr {1.2 / $load}]
        near dc_divider_load_$load $value [expr {1.5 * $resistance / ($resistance + 100)}] 1e-5
    }
}
set run [run_case dc_no_vout dc]
if {[dict exists $run setup]} {
    fail dc_no_vout "could not run: [dict get $run setup]"
} else {
    refuses dc_no_vout {readings $run vout}
}
set run [run_case dc_no_iload dc]
if {[dict exists $run setup]} {
    fail dc_no_iload "could not run: [dict get $run setup]"
} else {
    refuses dc_no_iload {readings $run vout}
}

done
