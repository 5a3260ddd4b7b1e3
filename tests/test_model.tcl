# Model measurement and model tests
source [file join [file dirname [info script]] lib check.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/model_measure.tcl
set cases $root/tests/cases
set scratch $root/build/tests/model
file delete -force $scratch
file mkdir $scratch

# Sample a signal on a 10 ns grid
proc sampled {end body} {
    set times {}
    set values {}
    for {set i 0} {$i * 10e-9 <= $end} {incr i} {
        set t [expr {$i * 10e-9}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

# Known exponentials
puts "time constants"
lassign [sampled 20e-6 {expr {$t < 1e-6 ? 0.0 : 1.0 - exp(-($t - 1e-6) / 2e-6)}}] times values
near time_constant_rise [measure::time_constant $times $values 1e-6 1.0] 2e-6 0.02e-6
lassign [sampled 10e-6 {expr {$t < 1e-6 ? 1.2 : 1.2 * exp(-($t - 1e-6) / 1e-6)}}] times values
near time_constant_fall [measure::time_constant $times $values 1e-6 0.0] 1e-6 0.01e-6
refuses time_constant_flat {measure::time_constant $times [lrepeat [llength $times] 0.5] 1e-6 0.5}

# Crossings with known answers
puts "crossings"
lassign [sampled 4e-6 {expr {$t < 2e-6 ? $t / 2e-6 : 2.0 - $t / 2e-6}}] times values
near crossing_rise [measure::crossing $times $values 0.25 rise] 0.5e-6 1e-9
near crossing_fall [measure::crossing $times $values 0.25 fall] 3.5e-6 1e-9
near crossing_after [measure::crossing $times $values 0.75 fall 2e-6] 2.5e-6 1e-9
refuses crossing_outside_window {measure::crossing $times $values 0.25 rise 1e-6}
refuses crossing_none {measure::crossing $times $values 1.5 rise}
refuses crossing_bad_edge {measure::crossing $times $values 0.5 up}
near value_at_middle [measure::value_at $times $values 1e-6] 0.5 1e-9
refuses value_at_outside {measure::value_at $times $values 5e-6}

# Settling into a 2 % band
lassign [sampled 30e-6 {expr {1.2 * (1.0 - exp(-$t / 2e-6))}}] times values
near settle_known [measure::settle_time $times $values 1.2 0.02] [expr {2e-6 * log(50.0)}] 0.02e-6
refuses settle_never {measure::settle_time $times $values 1.0 0.02}

# Later of two, in both orders
puts "worst cases"
near later_first [measure::later 3e-6 2e-6] 3e-6 0
near later_second [measure::later 2e-6 3e-6] 3e-6 0
refuses later_garbled {measure::later 2e-6 nan}
near error_pct_high [measure::error_pct 11.5 10.0] 15.0 1e-9
near error_pct_low [measure::error_pct 8.5 10.0] 15.0 1e-9
refuses error_pct_zero {measure::error_pct 1.0 0.0}

# Wake-up time: the later of VOUT settled and PGOOD high, in both orders
proc wake_columns {settle_tau pgood_at} {
    lassign [sampled 40e-6 [format {expr {$t < 8e-6 ? 0.0 : 1.2 * (1.0 - exp(-($t - 8e-6) / %s))}} $settle_tau]] times vout
    set pgood {}
    set en {}
    foreach t $times {
        lappend pgood [expr {$t >= $pgood_at ? 1.2 : 0.0}]
        lappend en [expr {$t >= 5e-6 ? 1.2 : 0.0}]
    }
    return [dict create time $times vout $vout pgood $pgood en $en vddd [lrepeat [llength $times] 1.2]]
}
set settle_at [expr {8e-6 + 2e-6 * log(50.0)}]
near wake_settle_later [dict get [measure::wake_time [wake_columns 2e-6 10e-6]] wake] \
    [expr {$settle_at - 5e-6}] 0.03e-6
near wake_pgood_later [dict get [measure::wake_time [wake_columns 2e-6 20e-6]] wake] 15e-6 0.02e-6
set stuck [wake_columns 2e-6 10e-6]
dict set stuck pgood [lrepeat [llength [dict get $stuck time]] 0.0]
refuses wake_pgood_never {measure::wake_time $stuck}

# Undershoot of a known dip, and the first PGOOD edge
lassign [sampled 40e-6 {expr {$t < 20e-6 ? 1.2 : 1.2 - 0.05 * sin(3.14159265 * ($t - 20e-6) / 4e-6) * ($t < 24e-6)}}] \
    times vout
near undershoot_known [measure::undershoot [dict create time $times vout $vout] 15e-6 20e-6 40e-6] 50.0 0.1
near droop_known [measure::droop [dict create time $times vout $vout] 20e-6] 50.0 0.1
set ramp [dict create time $times pgood [lmap t $times {expr {$t > 30e-6 ? 1.2 : 0.0}}] \
    vddd [lrepeat [llength $times] 1.2]]
near pgood_time_known [measure::pgood_time $ramp] 30e-6 0.02e-6

# Reading waveform files
puts "waveform files"
set names {vout v(vout) pgood v(pgood)}
set columns [measure::read_columns $cases/model_wave_good.dat $names]
near read_good [lindex [dict get $columns pgood] end] 1.2 0
refuses read_missing_column {measure::read_columns $cases/model_wave_no_pgood.dat $names}
refuses read_nan {measure::read_columns $cases/model_wave_nan.dat $names}
refuses read_truncated {measure::read_columns $cases/model_wave_truncated.dat $names}
refuses read_backwards {measure::read_columns $cases/model_wave_backwards.dat $names}
refuses read_text {measure::read_columns $cases/model_wave_text.dat $names}
refuses read_empty {measure::read_columns $cases/model_wave_empty.dat $names}
refuses read_absent {measure::read_columns $cases/model_wave_absent.dat $names}
refuses reaches_short {measure::reaches $columns 10e-6}

# Block parameters from signals with known answers
puts "block parameters"
proc ramp_of {times points} {
    set values {}
    foreach t $times {
        set value [lindex $points 1]
        foreach {t0 v0 t1 v1} [lrange $points 0 end] {
            break
        }
        for {set i 2} {$i < [llength $points]} {incr i 2} {
            set t0 [lindex $points [expr {$i - 2}]]
            set v0 [lindex $points [expr {$i - 1}]]
            set t1 [lindex $points $i]
            set v1 [lindex $points [expr {$i + 1}]]
            if {$t >= $t0 && $t <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
            set value $v1
        }
        lappend values $value
    }
    return $values
}
proc level_of {times edges} {
    set values {}
    foreach t $times {
        set value 0.0
        foreach {at level} $edges {
            if {$t >= $at} {
                set value $level
            }
        }
        lappend values $value
    }
    return $values
}

# Lockout: rise at 2.6 V on the slow ramp, fall at 2.4 V, 0.2 us on the step, 0.5 us on the ramp
lassign [sampled 63e-6 {expr {0.0}}] times
set vin [ramp_of $times {0 2.3 32e-6 2.62 35e-6 3.3 38e-6 3.3 49e-6 2.2 51e-6 2.2 52.5e-6 3.3 60e-6 3.3 61e-6 2.0 63e-6 2.0}]
set t_rise [expr {(2.6 - 2.3) / 0.32 * 32e-6}]
set t_fall [expr {38e-6 + (3.3 - 2.4) / 1.1 * 11e-6}]
set t_step [expr {60e-6 + (3.3 - 2.4) / 1.3 * 1e-6 + 0.2e-6}]
set ramp [ramp_of $times {0 0 20e-6 3.3 63e-6 3.3}]
set t_ramp [expr {2.6 / 3.3 * 20e-6 + 0.5e-6}]
set uvlo [measure::uvlo_params [dict create time $times vin $vin \
    vin_ok [level_of $times [list $t_rise 1.2 $t_fall 0.0 52e-6 1.2 $t_step 0.0]] \
    ramp $ramp ramp_ok [level_of $times [list $t_ramp 1.2]] vddd [lrepeat [llength $times] 1.2]] 60e-6]
near uvlo_rise_level [dict get $uvlo UVLO_RISE_V] 2.6 0.001
near uvlo_fall_level [dict get $uvlo UVLO_FALL_V] 2.4 0.002
near uvlo_fall_delay [dict get $uvlo UVLO_FALL_DELAY_S] 0.2e-6 0.02e-6
near uvlo_rise_delay [dict get $uvlo UVLO_RISE_DELAY_S] 0.5e-6 0.02e-6

# Bias: the later tail unit, in both orders
lassign [sampled 6e-6 {expr {0.0}}] times
set enable [level_of $times {1e-6 3.3}]
set fast [lmap t $times {expr {$t < 1e-6 ? 0.0 : 1e-6 * (1.0 - exp(-($t - 1e-6) / 0.1e-6))}}]
set slow [lmap t $times {expr {$t < 1e-6 ? 0.0 : 1e-6 * (1.0 - exp(-($t - 1e-6) / 0.2e-6))}}]
set ready [expr {0.2e-6 * log(50.0)}]
near bias_comparator_later [dict get [measure::bias_params \
    [dict create time $times enable $enable amplifier $fast comparator $slow]] BIAS_READY_S] $ready 0.02e-6
near bias_amplifier_later [dict get [measure::bias_params \
    [dict create time $times enable $enable amplifier $slow comparator $fast]] BIAS_READY_S] $ready 0.02e-6

# Soft start: 3 us, hold at 0.5 V, tail at half current at 0.65 V, a third of the difference lost
lassign [sampled 20e-6 {expr {0.0}}] times
set vrefs [lmap t $times {expr {$t < 1e-6 ? 0.0 : 1.0 - exp(-($t - 1e-6) / 3e-6)}}]
set pin [lmap v $vrefs {expr {1.0 - (1.0 - $v) / 3.0}}]
set hold_at [expr {1e-6 - 3e-6 * log(0.5)}]
set pair_at [expr {1e-6 - 3e-6 * log(0.35)}]
set ref [measure::ref_params [dict create time $times vref [lrepeat [llength $times] 1.0] pin $pin \
    vrefs $vrefs hold [level_of $times [list 0 3.3 $hold_at 0.0]] vin [lrepeat [llength $times] 3.3] \
    tail [lmap t $times {expr {$t < $pair_at - 0.5e-6 ? 0.0 : $t > $pair_at + 0.5e-6 ? -6e-6 : -6e-6 * ($t - $pair_at + 0.5e-6)/1e-6}}]] 1e-6]
near softstart_tau [dict get $ref SOFTSTART_TAU_S] 3e-6 0.03e-6
near hold_release [dict get $ref HOLD_RELEASE_V] 0.5 0.005
near pair_on [dict get $ref PAIR_ON_V] 0.65 0.005
near ref_sag [dict get $ref REF_SAG] [expr {1.0 / 3.0}] 0.005

# Divider and discharge time constants
lassign [sampled 16e-6 {expr {0.0}}] times
set pass [measure::pass_params [dict create time $times \
    vsense [lmap t $times {expr {$t < 1e-6 ? 0.0 : 1.2 * (1.0 - exp(-($t - 1e-6) / 2e-6))}}] \
    vout [lmap t $times {expr {$t < 1e-6 ? 1.2 : 1.2 * exp(-($t - 1e-6) / 1.2e-6)}}]] 1e-6]
near divider_tau [dict get $pass DIVIDER_TAU_S] 2e-6 0.02e-6
near discharge_tau [dict get $pass DISCHARGE_TAU_S] 1.2e-6 0.012e-6

# Comparator: rises at 1.12 V, falls at 1.04 V, 0.4 us and 0.3 us late on the fast ramps
lassign [sampled 35e-6 {expr {0.0}}] times
set vout [ramp_of $times {0 1.0 1e-6 1.0 2e-6 1.09 12e-6 1.14 13e-6 1.2 15e-6 1.2 17e-6 1.0 19e-6 1.0 21e-6 1.2 22e-6 1.2 23e-6 1.07 33e-6 1.02 34e-6 1.0 35e-6 1.0}]
set slow_rise [expr {2e-6 + (1.12 - 1.09) / 0.005 * 1e-6}]
set fast_fall [expr {15e-6 + (1.2 - 1.04) / 0.1 * 1e-6 + 0.3e-6}]
set fast_rise [expr {19e-6 + (1.12 - 1.0) / 0.1 * 1e-6 + 0.4e-6}]
set slow_fall [expr {23e-6 + (1.07 - 1.04) / 0.005 * 1e-6}]
set pgood [measure::pgood_params [dict create time $times vout $vout vddd [lrepeat [llength $times] 1.2] \
    cmp [level_of $times [list $slow_rise 1.2 $fast_fall 0.0 $fast_rise 1.2 $slow_fall 0.0]]] 14e-6 22e-6]
near cmp_rise_level [dict get $pgood CMP_RISE_V] 1.12 0.0005
near cmp_fall_level [dict get $pgood CMP_FALL_V] 1.04 0.0005
near cmp_rise_delay [dict get $pgood CMP_RISE_DELAY_S] 0.4e-6 0.02e-6
near cmp_fall_delay [dict get $pgood CMP_FALL_DELAY_S] 0.3e-6 0.02e-6

# Loop: the model's own loop equations with known values, driven by the small and light load ramps
puts "loop fit"
set known {3000.0 0.7 1.0e-6 4e-3 5e-3 0.05 1.2 2e-6 10e-6}
set small_ramp [measure::loop_response {*}$known 190e-6 10e-6 5e-6 30e-6]
set light_ramp [measure::loop_response {*}$known 30e-6 10e-6 5e-6 30e-6]
set loop [measure::loop_params $small_ramp $light_ramp 10e-6 5e-6 190e-6 30e-6 10e-6 200e-6 0.05 1.2 2e-6 1.0]
near loop_gain [dict get $loop LOOP_GAIN_A_PER_VS] 3000.0 300.0
near loop_exponent [dict get $loop LOOP_GAIN_EXPONENT] 0.7 0.05
near loop_settle [dict get $loop LOOP_SETTLE_TAU_S] 1.0e-6 0.15e-6
near load_drop [dict get $loop LOAD_DROP_V] 4e-3 0.4e-3
near vout_offset [dict get $loop VOUT_OFFSET_V] 5e-3 0.5e-3
near loop_recovery_model [dict get $loop recovery_model_us] [dict get $loop recovery_us] \
    [expr {0.1 * [dict get $loop recovery_us]}]
refuses loop_ramps_swapped {measure::loop_params $light_ramp $small_ramp \
    10e-6 5e-6 190e-6 30e-6 10e-6 200e-6 0.05 1.2 2e-6 1.0}
refuses loop_no_droop {measure::loop_params [dict create time $times vout [lrepeat [llength $times] 1.2]] \
    $light_ramp 10e-6 5e-6 190e-6 30e-6 10e-6 200e-6 0.05 1.2 2e-6 1.0}
refuses loop_light_flat {measure::loop_params $small_ramp \
    [dict create time $times vout [lrepeat [llength $times] 1.2]] \
    10e-6 5e-6 190e-6 30e-6 10e-6 200e-6 0.05 1.2 2e-6 1.0}

# Model in Icarus with its default parameters
puts "model in Icarus"
set binary $scratch/model.vvp
if {[catch {exec iverilog -g2012 -o $binary model/ldo_top_tb.sv model/ldo_top.sv rtl/ldo_seq.sv} message]} {
    fail model_compiles [lindex [split $message \n] 0]
} else {
    pass model_compiles
    set data $scratch/model_wake.dat
    if {[catch {exec vvp -n $binary +case=wake +out=$data +vdd=3.3 +vddd=1.2} message]} {
        fail model_wakes [lindex [split $message \n] 0]
    } elseif {[catch {measure::wake_time [measure::read_columns $data {vout vout pgood pgood en en vddd vddd}]} wake]} {
        fail model_wakes $wake
    } else {
        puts "    wake-up [format %.2f [expr {1e6 * [dict get $wake wake]}]] us, VOUT [format %.4f [dict get $wake final]] V"
        near model_vout_final [dict get $wake final] 1.2 0.024
        if {[dict get $wake wake] < 30e-6} {
            pass model_pgood_high
        } else {
            fail model_pgood_high "wake-up [dict get $wake wake] s"
        }
    }
}

done
