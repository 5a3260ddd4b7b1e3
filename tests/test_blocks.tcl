# Block bench measurement tests
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] lib ngspice.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests blocks]
file delete -force $scratch
file mkdir $scratch
use_spiceinit

# Take a bench's measurement lines
# These are the .control lines after its analysis line (tran or dc), and any top-level .meas line.
proc measurement_lines {bench} {
    set lines [split [read_text $bench] \n]
    set control {}
    set start [lsearch -regexp $lines {^\s*\.control\s*$}]
    if {$start >= 0} {
        set end [lsearch -start $start -regexp $lines {^\s*\.endc\s*$}]
        if {$end < 0} {
            error "[file tail $bench] has no .endc"
        }
        set block [lrange $lines $start+1 $end-1]
        set at [lsearch -regexp $block {^\s*(tran|dc)\s}]
        if {$at >= 0} {
            set control [lrange $block $at+1 end]
        }
    }
    set meas [lsearch -all -inline -regexp -nocase $lines {^\s*\.meas(ure)?\s}]
    if {![llength [lsearch -all -not -regexp $control {^\s*(\*.*)?$}]] && ![llength $meas]} {
        error "[file tail $bench] has no measurement after an analysis line"
    }
    dict create control $control meas $meas
}

# Write a case deck with a bench's measurement lines
# The .control lines go after the case's own analysis line, any .meas line before its .control.
proc splice {case bench} {
    set lines [split [read_text [file join $::cases blocks_$case.sp]] \n]
    set control [lsearch -regexp $lines {^\s*\.control\s*$}]
    set at [expr {$control < 0 ? -1 : [lsearch -start $control -regexp $lines {^\s*(tran|dc)\s}]}]
    if {$at < 0} {
        error "blocks_$case.sp has no tran or dc line in a .control block"
    }
    set measurement [measurement_lines [file join $::root benches blocks $bench.sp]]
    set lines [linsert $lines $at+1 {*}[dict get $measurement control]]
    set lines [linsert $lines $control {*}[dict get $measurement meas]]
    set folder [file join $::scratch $case]
    file mkdir $folder
    set deck [file join $folder blocks_$case.sp]
    set handle [open $deck w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $deck
}

# Prepare and run one case, keeping a setup error for its checks
proc run_case {case bench} {
    if {[catch {simulate $case [splice $case $bench]} run]} {
        puts "    $case: could not run ($run)"
        return [dict create setup $run]
    }
    return $run
}

# Compare every printed value of a figure with its known answer
# A meas result and its echo both print, so a figure can appear twice.
proc check {case run name want tolerance} {
    if {[catch {readings $run $name} values]} {
        fail $case $values
        return
    }
    foreach value $values {
        if {abs($value - $want) > $tolerance} {
            near $case $value $want $tolerance
            return
        }
    }
    pass $case
}

# Expect one figure to fail
# A case that could not run at all fails instead of passing as refused.
proc must_fail {case run name} {
    if {[dict exists $run setup]} {
        fail $case "could not run: [dict get $run setup]"
        return
    }
    refuses $case [list readings $run $name]
}

# Expect a figure to fail or to reach at least a floor
proc fails_or_above {case run name floor} {
    if {[dict exists $run setup]} {
        fail $case "could not run: [dict get $run setup]"
    } elseif {[catch {readings $run $name} values]} {
        pass $case
        puts "    refused as expected: $values"
    } elseif {[::tcl::mathfunc::min {*}$values] < $floor} {
        fail $case "got [join $values {, }], want at least [format %.4g $floor] or a failure"
    } else {
        pass $case
    }
}

# Expect a figure to fail or to match a known answer
proc fails_or_near {case run name want tolerance} {
    if {[dict exists $run setup]} {
        fail $case "could not run: [dict get $run setup]"
    } elseif {[catch {readings $run $name} values]} {
        pass $case
        puts "    refused as expected: $values"
    } else {
        check $case $run $name $want $tolerance
    }
}

# Check the bias measurements
# In one deck the amplifier's probe settles last, after an overshoot and a dip, and its mirror
# has the least margin; in the other the comparator's probe settles last, after a dip, and the
# hold cascode has the least margin. The last entry into the 2 % band sets each time. Every
# fixture device sits at 0.4 V source-gate with its bulk on its source, where the kit's model
# gives a saturation voltage of 101.2 mV at tt, so the margin is the least source-drain
# voltage less that.
puts "running the measurement lines of blocks/bias.sp"
foreach {order entry least_drop} {ea_last 7.4 0.4 pg_last 8.14 0.5} {
    set run [run_case bias_$order bias]
    check bias_${order}_iea $run iea_na 500.0 0.1
    check bias_${order}_ipg $run ipg_na 250.0 0.1
    check bias_${order}_ihold $run ihold_na 30.0 0.1
    check bias_${order}_settle $run iunit_settle_us [expr {$entry - 5}] 0.005
    check bias_${order}_margin $run margin_mv [expr {$least_drop * 1000 - 101.2}] 2
    check bias_${order}_vpin_pd $run vpin_pd_v 0.1 0.001
    check bias_${order}_iq $run iq_ua 5.0 0.01
    check bias_${order}_ipd $run ipd_ua 0.3 0.001
}

# The amplifier's probe leaves its band at 9.915 us, so it has not settled and an earlier
# entry must not count.
fails_or_above bias_drift_settle [run_case bias_drift bias] iunit_settle_us [expr {9.915 - 5}]

set run [run_case bias_no_vin bias]
must_fail bias_no_vin_iq $run iq_ua
must_fail bias_no_vin_ipd $run ipd_ua
must_fail bias_no_vin_margin $run margin_mv
set run [run_case bias_no_probe bias]
must_fail bias_no_probe_iea $run iea_na
must_fail bias_no_probe_settle $run iunit_settle_us
must_fail bias_no_devices [run_case bias_no_devices bias] margin_mv
must_fail bias_no_ibias [run_case bias_no_ibias bias] vpin_pd_v

# A reversed probe current must not read as 500 nA.
fails_or_near bias_probe_reversed [run_case bias_probe_reversed bias] iea_na -500.0 0.1

# Short runs must fail, because ngspice clips a window past the stop time without a word.
set run [run_case bias_short_run bias]
must_fail bias_short_run_iea $run iea_na
must_fail bias_short_run_margin $run margin_mv
must_fail bias_short_run_iq $run iq_ua

# Check the power-good measurements
# VOUT falls 2.5 mV/us from 1.2 V at 30 us and rises 3 mV/us from 0.95 V at
# 130 us. CMP_STEP and CMP cross 0.66 V at the times in each deck.
puts "running the measurement lines of blocks/pgood.sp"
foreach {order ready fall rise ramp_fall ramp_rise edges bumps nok_bump} {
    fall_chatter 5.8 10.5 21.2 92 185 4 {0.15 0.4} 0.05
    rise_chatter 5.6 11.3 20.4 90 180 6 {0.4 0.15} 0.08
} {
    set run [run_case pgood_$order pgood]
    check pgood_${order}_cmp_pd $run cmp_pd_v [::tcl::mathfunc::max {*}$bumps] 0.001
    check pgood_${order}_cmp_nok $run cmp_nok_v $nok_bump 0.001
    check pgood_${order}_ready $run t_ready_us [expr {$ready - 5}] 0.005
    check pgood_${order}_resp_fall $run t_resp_fall_us [expr {$fall - 10}] 0.005
    check pgood_${order}_resp_rise $run t_resp_rise_us [expr {$rise - 20}] 0.005
    check pgood_${order}_vth_fall $run vth_fall_v [expr {1.2 - 2.5e-3 * ($ramp_fall - 30)}] 1e-4
    check pgood_${order}_vth_rise $run vth_rise_v [expr {0.95 + 3e-3 * ($ramp_rise - 130)}] 1e-4
    check pgood_${order}_edges $run ramp_edges $edges 0.01
    check pgood_${order}_iq $run iq_ua 1.5 0.005
    check pgood_${order}_iq_low $run iq_low_ua 1.1 0.005
    check pgood_${order}_iq_vddd $run iq_vddd_ua 0.8 0.005
    check pgood_${order}_ipd $run ipd_ua 0.1 0.001
}

# A glitch before the enable at 5 us must not count as the ready edge.
check pgood_ready_glitch [run_case pgood_ready_glitch pgood] t_ready_us 0.8 0.005

set run [run_case pgood_no_vin pgood]
must_fail pgood_no_vin_iq $run iq_ua
must_fail pgood_no_vin_iq_low $run iq_low_ua
must_fail pgood_no_vin_ipd $run ipd_ua
must_fail pgood_no_vddd [run_case pgood_no_vddd pgood] iq_vddd_ua
set run [run_case pgood_no_cmp pgood]
must_fail pgood_no_cmp_pd $run cmp_pd_v
must_fail pgood_no_cmp_nok $run cmp_nok_v
must_fail pgood_no_cmp_vth_fall $run vth_fall_v
must_fail pgood_no_cmp_edges $run ramp_edges
set run [run_case pgood_no_cmp_step pgood]
must_fail pgood_no_cmp_step_ready $run t_ready_us
must_fail pgood_no_cmp_step_resp_fall $run t_resp_fall_us
must_fail pgood_no_vout [run_case pgood_no_vout pgood] vth_rise_v
must_fail pgood_no_trip [run_case pgood_no_trip pgood] vth_fall_v
must_fail pgood_no_rise [run_case pgood_no_rise pgood] vth_rise_v

# The chatter at 210 and 220 us lies past the stop at 200 us.
must_fail pgood_short_run [run_case pgood_short_run pgood] ramp_edges
must_fail pgood_short_iq [run_case pgood_short_iq pgood] iq_low_ua

# Check the level shifter measurements
# The inputs cross 0.6 V at 6.01, 8.01, 10.01 and 12.01 us, and the slowest
# flip comes last in one deck and first in the other.
puts "running the measurement lines of blocks/lvlshift.sp"
foreach {order delays forced off lost} {
    slowest_last {1.5 2.5 3.5 4.5 5.5 7.5} 41 {0.12 3.1 0.2} {0.15 3.0 0.25}
    slowest_first {6.5 2.0 3.0 1.0 4.0 0.5} 36 {0.12 3.1 0.2} {0.15 3.0 0.25}
} {
    set run [run_case lvlshift_$order lvlshift]
    foreach name {bias_rise pd_fall pdb_rise bias_fall pd_rise pdb_fall} delay $delays {
        check lvlshift_${order}_$name $run t_${name}_ns $delay 0.01
    }
    check lvlshift_${order}_flip $run t_flip_ns [::tcl::mathfunc::max {*}$delays] 0.01
    check lvlshift_${order}_vddd_trip $run vddd_trip_v [expr {1.2 * (56 - $forced) / 40}] 0.001
    foreach name {bias_en_h pd_h pd_hb} value $off {
        check lvlshift_${order}_off_$name $run off_${name}_v $value 0.001
    }
    foreach name {bias_en_h pd_h pd_hb} value $lost {
        check lvlshift_${order}_lost_$name $run lost_${name}_v $value 0.001
    }
    check lvlshift_${order}_iq $run iq_ua 3.0 0.01
    check lvlshift_${order}_ipd $run ipd_ua 0.2 0.001
}

set run [run_case lvlshift_no_vin lvlshift]
must_fail lvlshift_no_vin_iq $run iq_ua
must_fail lvlshift_no_vin_ipd $run ipd_ua
must_fail lvlshift_no_vddd [run_case lvlshift_no_vddd lvlshift] vddd_trip_v
set run [run_case lvlshift_no_pd_hb lvlshift]
must_fail lvlshift_no_pd_hb_rise $run t_pdb_rise_ns
must_fail lvlshift_no_pd_hb_off $run off_pd_hb_v
must_fail lvlshift_no_override [run_case lvlshift_no_override lvlshift] vddd_trip_v
set run [run_case lvlshift_short_run lvlshift]
must_fail lvlshift_short_run_bias_en_h $run lost_bias_en_h_v
must_fail lvlshift_short_run_pd_h $run lost_pd_h_v
must_fail lvlshift_short_run_pd_hb $run lost_pd_hb_v

# Check the divider hold measurements
# The tail reaches a tenth of its 6 uA at 0.42 V of VREFS; HOLD falls through half of VIN
# at 0.35 V, at 0.50 V, or at 0.30 V and again, for good, at 0.45 V.
puts "running the measurement lines of blocks/hold.sp"
foreach {case pair hold} {known 0.42 0.35 late 0.42 0.50 chatter 0.42 0.45 tail_dip 0.42 0.35} {
    set run [run_case hold_$case hold]
    check hold_${case}_pair $run v_pair $pair 1e-4
    check hold_${case}_hold $run v_hold $hold 1e-4
    check hold_${case}_margin $run hold_margin_mv [expr {($pair - $hold) * 1000}] 0.1
    check hold_${case}_on $run hold_on_v 3.3 1e-4
    check hold_${case}_off $run hold_off_v 0.0 1e-4
    check hold_${case}_itail $run itail_full_ua 6.0 1e-3
}
# Inputs that must give no figure: the case and the figures it must lose
foreach {case figures} {
    stuck     {hold_margin_mv}
    no_vinea  {hold_margin_mv itail_full_ua}
    no_hold   {hold_margin_mv}
    short_run {hold_margin_mv hold_off_v}
} {
    set run [run_case hold_$case hold]
    foreach figure $figures {
        must_fail hold_${case}_$figure $run $figure
    }
}

# Check the soft-start measurements
# Power-down falls through half of VIN at 2.0025 us and VREFS rises as one RC toward 1.0 V.
puts "running the measurement lines of blocks/softstart.sp"
foreach {case tau} {known 3.0 fast 1.5} {
    set run [run_case softstart_$case softstart]
    check softstart_${case}_tau $run softstart_tau_us $tau [expr {0.01 * $tau}]
    check softstart_${case}_final $run vrefs_final_v 1.0 1e-3
    check softstart_${case}_start $run vrefs_start_v 0.0 1e-6
}

# Inputs that must give no figure: the case and the figures it must lose
foreach {case figures} {
    no_release {softstart_tau_us}
    no_vrefs   {softstart_tau_us vrefs_final_v vrefs_start_v}
    short_run  {softstart_tau_us vrefs_final_v}
} {
    set run [run_case softstart_$case softstart]
    foreach figure $figures {
        must_fail softstart_${case}_$figure $run $figure
    }
}

# Check the VIN lockout measurements
# VIN follows the bench's ramps. VIN_OK crosses 0.6 V at 500 us (VIN 2.55 V) and 1700 us
# (VIN 2.40 V), then 3.0 us and 1.0 us after VIN passes those levels on the steps. Its bumps
# while VIN is below 2.35 V reach 0.3 V, in either order; a larger one above 2.35 V and one
# after the steps begin must not count.
puts "running the measurement lines of blocks/uvlo.sp"
foreach order {known late_bumps} {
    set run [run_case uvlo_$order uvlo]
    check uvlo_${order}_rise $run uvlo_rise_v 2.55 1e-4
    check uvlo_${order}_fall $run uvlo_fall_v 2.40 1e-4
    check uvlo_${order}_early $run vin_ok_early_v 0.3 1e-3
    check uvlo_${order}_noref $run noref_vin_ok_v 0.25 1e-3
    check uvlo_${order}_rise_delay $run uvlo_rise_delay_us 3.0 0.01
    check uvlo_${order}_fall_delay $run uvlo_fall_delay_us 1.0 0.01
    check uvlo_${order}_i_released $run i_vin_released_ua 0.35 1e-3
    check uvlo_${order}_i_locked $run i_vin_locked_ua 0.24 1e-3
    check uvlo_${order}_i_noref $run i_vin_noref_ua 0.23 1e-3
    check uvlo_${order}_i_vddd_released $run i_vddd_released_na 11.0 0.05
    check uvlo_${order}_i_vddd_locked $run i_vddd_locked_na 0.2 0.01
    check uvlo_${order}_released_bias_en_h $run released_bias_en_h_v 3.25 1e-3
    check uvlo_${order}_released_pd_h $run released_pd_h_v 0.04 1e-3
    check uvlo_${order}_locked_bias_en_h $run locked_bias_en_h_v 0.05 1e-3
    check uvlo_${order}_locked_pd_h $run locked_pd_h_v 2.15 1e-3
    check uvlo_${order}_locked_pd_hb $run locked_pd_hb_v 0.07 1e-3
}

# Inputs that must give no figure: the case and the figures it must lose
foreach {case figures} {
    no_vin_ok  {uvlo_rise_v uvlo_fall_v vin_ok_early_v uvlo_rise_delay_us}
    no_release {uvlo_rise_v uvlo_fall_v uvlo_rise_delay_us uvlo_fall_delay_us}
    no_vin     {i_vin_released_ua i_vin_locked_ua}
    short_run  {uvlo_rise_v uvlo_fall_v vin_ok_early_v noref_vin_ok_v uvlo_fall_delay_us
                i_vin_released_ua i_vddd_locked_na locked_pd_hb_v}
} {
    set run [run_case uvlo_$case uvlo]
    foreach figure $figures {
        must_fail uvlo_${case}_$figure $run $figure
    }
}

done
