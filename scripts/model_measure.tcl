# Model measurements

namespace eval measure {}

# Read named columns of a waveform file
# The first line names the columns, as ngspice's wrdata and the model
# testbench write them. names pairs each key of the result with a column.
# Every row must be complete and numeric, and time must rise, so that a
# truncated or garbled file fails here.
proc measure::read_columns {path names} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 4} {
        error "$path holds [llength $lines] lines, too few for a waveform"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $header]
    set index {}
    foreach {name column} [concat time time $names] {
        set position [lsearch -exact $header $column]
        if {$position < 0} {
            error "$path has no column $column (columns: $header)"
        }
        lappend index $name $position
    }
    set columns {}
    foreach {name position} $index {
        dict set columns $name {}
    }
    set row 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $row has [llength $fields] fields, the header names $width"
        }
        foreach {name position} $index {
            set value [lindex $fields $position]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path line $row: $name is not a number ($value)"
            }
            dict lappend columns $name [expr {double($value)}]
        }
        set time [lindex [dict get $columns time] end]
        if {$time < $previous} {
            error "$path line $row: time runs backwards"
        }
        set previous $time
    }
    return $columns
}

# Check that a run reached its end
proc measure::reaches {columns end} {
    set last [lindex [dict get $columns time] end]
    if {$last < $end * (1.0 - 1e-6)} {
        error "run stops at $last s, before $end s"
    }
}

# Value at a time, interpolated
proc measure::value_at {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the run"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $at} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values 0]
}

# Samples inside a window
proc measure::window {times values from to} {
    set inside {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend inside $v
        }
    }
    if {![llength $inside]} {
        error "no sample between $from and $to s"
    }
    return $inside
}

proc measure::average {times values from to} {
    set inside [window $times $values $from $to]
    return [expr {[tcl::mathop::+ {*}$inside] / double([llength $inside])}]
}

proc measure::minimum {times values from to} {
    return [tcl::mathfunc::min {*}[window $times $values $from $to]]
}

# Time at which a signal crosses a level
# edge is rise or fall; which is first or last among the crossings after from.
proc measure::crossing {times values level edge {from -Inf} {to Inf} {which first}} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set found {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 < $from || $t0 > $to} {
            continue
        }
        set v0 [expr {[lindex $values [expr {$i - 1}]] - $level}]
        set v1 [expr {[lindex $values $i] - $level}]
        if {($edge eq "rise" && $v0 < 0 && $v1 >= 0) || ($edge eq "fall" && $v0 > 0 && $v1 <= 0)} {
            set at [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
            if {$at >= $from && $at <= $to} {
                lappend found $at
                if {$which eq "first"} {
                    break
                }
            }
        }
    }
    if {![llength $found]} {
        error "no $edge crossing of $level between $from and $to s"
    }
    return [lindex $found [expr {$which eq "first" ? 0 : "end"}]]
}

# Time constant of an exponential approach
# From the 25 % and 75 % points of the way from the value at start to final;
# for v = final + (v0 - final) exp(-t/tau) these lie tau ln 3 apart.
proc measure::time_constant {times values start final} {
    set initial [value_at $times $values $start]
    set span [expr {$final - $initial}]
    if {abs($span) < 1e-9 + 1e-6 * abs($final)} {
        error "no step to fit: starts at $initial, ends at $final"
    }
    set edge [expr {$span > 0 ? "rise" : "fall"}]
    set quarter [crossing $times $values [expr {$initial + 0.25 * $span}] $edge $start]
    set three_quarters [crossing $times $values [expr {$initial + 0.75 * $span}] $edge $quarter]
    return [expr {($three_quarters - $quarter) / log(3.0)}]
}

# Time after which a signal stays within a band around its final value
proc measure::settle_time {times values final band {from -Inf}} {
    set limit [expr {abs($band * $final)}]
    if {abs([lindex $values end] - $final) > $limit} {
        error "the run ends outside the band of $final +- $limit"
    }
    set count [llength $times]
    for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
        set v0 [lindex $values [expr {$i - 1}]]
        if {abs($v0 - $final) > $limit} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            set v1 [lindex $values $i]
            set edge [expr {$v0 > $final ? $final + $limit : $final - $limit}]
            set at [expr {$t0 + ($t1 - $t0) * ($v0 - $edge) / ($v0 - $v1)}]
            return [expr {$at > $from ? $at : $from}]
        }
        if {[lindex $times [expr {$i - 1}]] < $from} {
            break
        }
    }
    return $from
}

# The later of two times
proc measure::later {first second} {
    foreach value [list $first $second] {
        if {![string is double -strict $value]} {
            error "not a time: $value"
        }
    }
    return [expr {$first > $second ? $first : $second}]
}

# Error of the model against the transistors, in per cent
proc measure::error_pct {model transistor} {
    foreach value [list $model $transistor] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    if {$transistor == 0} {
        error "no transistor figure to compare with"
    }
    return [expr {100.0 * abs($model - $transistor) / abs($transistor)}]
}

# Wake-up time: EN to the later of VOUT within 2 % of final and PGOOD high
# final is VOUT's average over the last final_span seconds.
proc measure::wake_time {columns {final_span 3e-6}} {
    set times [dict get $columns time]
    set end [lindex $times end]
    set vddd [average $times [dict get $columns vddd] 0 $end]
    set half [expr {$vddd / 2.0}]
    set t_en [crossing $times [dict get $columns en] $half rise]
    set vout [dict get $columns vout]
    set final [average $times $vout [expr {$end - $final_span}] $end]
    set t_settle [settle_time $times $vout $final 0.02 $t_en]
    set t_pgood [crossing $times [dict get $columns pgood] $half rise $t_en Inf last]
    if {[average $times [dict get $columns pgood] [expr {$end - $final_span}] $end] < $half} {
        error "PGOOD is low at the end of the run"
    }
    return [dict create wake [expr {[later $t_settle $t_pgood] - $t_en}] final $final \
        settle [expr {$t_settle - $t_en}] pgood [expr {$t_pgood - $t_en}]]
}

# First PGOOD rise from the start of the run
proc measure::pgood_time {columns} {
    set times [dict get $columns time]
    set vddd [average $times [dict get $columns vddd] 0 [lindex $times end]]
    return [crossing $times [dict get $columns pgood] [expr {$vddd / 2.0}] rise]
}

# Undershoot in mV: VOUT before the step less its least value after
proc measure::undershoot {columns before_from step_at to} {
    set times [dict get $columns time]
    set vout [dict get $columns vout]
    set before [average $times $vout $before_from $step_at]
    return [expr {1000.0 * ($before - [minimum $times $vout $step_at $to])}]
}

# Lockout: levels on the slow ramps, fall delay on the step, rise delay on the 20 us ramp
# Columns vin, vin_ok (slow ramps from 2.3 V, the step at step_at) and ramp, ramp_ok.
proc measure::uvlo_params {columns step_at} {
    set times [dict get $columns time]
    set vin [dict get $columns vin]
    set ok [dict get $columns vin_ok]
    set half [expr {[average $times [dict get $columns vddd] 0 [lindex $times end]] / 2.0}]
    set t_rise [crossing $times $ok $half rise]
    set rise [value_at $times $vin $t_rise]
    set t_fall [crossing $times $ok $half fall $t_rise $step_at]
    set fall [value_at $times $vin $t_fall]
    set t_step [crossing $times $vin $fall fall $step_at]
    set t_step_ok [crossing $times $ok $half fall $step_at]
    set ramp [dict get $columns ramp]
    set t_ramp [crossing $times $ramp $rise rise]
    set t_ramp_ok [crossing $times [dict get $columns ramp_ok] $half rise]
    return [dict create UVLO_RISE_V $rise UVLO_FALL_V $fall \
        UVLO_RISE_DELAY_S [expr {$t_ramp_ok - $t_ramp}] \
        UVLO_FALL_DELAY_S [expr {$t_step_ok - $t_step}]]
}

# Bias: the later of the two tail units within 2 % of final after BIAS_EN_H
proc measure::bias_params {columns} {
    set times [dict get $columns time]
    set end [lindex $times end]
    set enable [dict get $columns enable]
    set high [average $times $enable [expr {$end - 1e-6}] $end]
    set t_enable [crossing $times $enable [expr {$high / 2.0}] rise]
    set ready {}
    foreach unit {amplifier comparator} {
        set current [dict get $columns $unit]
        set final [average $times $current [expr {$end - 1e-6}] $end]
        lappend ready [settle_time $times $current $final 0.02 $t_enable]
    }
    return [dict create BIAS_READY_S [expr {[later {*}$ready] - $t_enable}]]
}

# Soft start from the release at start, VREFS where HOLD falls through half of
# VIN, VREFS where the amplifier's tail reaches half of its final current, and
# the share of the source's voltage less VREFS lost across the source's
# resistance one time constant into the soft start
proc measure::ref_params {columns start} {
    set times [dict get $columns time]
    set end [lindex $times end]
    set final [average $times [dict get $columns vref] $start $end]
    set vrefs [dict get $columns vrefs]
    set tau [time_constant $times $vrefs $start $final]
    set gap {}
    foreach hold [dict get $columns hold] vin [dict get $columns vin] {
        lappend gap [expr {$hold - $vin / 2.0}]
    }
    set t_hold [crossing $times $gap 0.0 fall $start]
    set tail {}
    foreach current [dict get $columns tail] {
        lappend tail [expr {abs($current)}]
    }
    set tail_final [average $times $tail [expr {$end - 2e-6}] $end]
    set t_pair [crossing $times $tail [expr {$tail_final / 2.0}] rise $start]
    set at [expr {$start + $tau}]
    set source [value_at $times [dict get $columns vref] $at]
    set sag [expr {($source - [value_at $times [dict get $columns pin] $at])
        / ($source - [value_at $times $vrefs $at])}]
    return [dict create SOFTSTART_TAU_S $tau HOLD_RELEASE_V [value_at $times $vrefs $t_hold] \
        PAIR_ON_V [value_at $times $vrefs $t_pair] REF_SAG $sag]
}

# Divider recharging under the ideal loop, and discharge, both from start
proc measure::pass_params {columns start} {
    set times [dict get $columns time]
    set end [lindex $times end]
    set vsense [dict get $columns vsense]
    set final [average $times $vsense [expr {$end - 1e-6}] $end]
    return [dict create DIVIDER_TAU_S [time_constant $times $vsense $start $final] \
        DISCHARGE_TAU_S [time_constant $times [dict get $columns vout] $start 0.0]]
}

# Comparator: thresholds on the slow ramps, delays on the fast ones
# Windows: slow rise before fast_at, fast fall and rise from fast_at to slow_at, slow fall after.
proc measure::pgood_params {columns fast_at slow_at} {
    set times [dict get $columns time]
    set vout [dict get $columns vout]
    set cmp [dict get $columns cmp]
    set half [expr {[average $times [dict get $columns vddd] 0 [lindex $times end]] / 2.0}]
    set rise [value_at $times $vout [crossing $times $cmp $half rise 0 $fast_at]]
    set fall [value_at $times $vout [crossing $times $cmp $half fall $slow_at]]
    set t_fall [crossing $times $cmp $half fall $fast_at $slow_at]
    set t_rise [crossing $times $cmp $half rise $t_fall $slow_at]
    set fall_delay [expr {$t_fall - [crossing $times $vout $fall fall $fast_at $t_fall last]}]
    set rise_delay [expr {$t_rise - [crossing $times $vout $rise rise $t_fall $t_rise last]}]
    return [dict create CMP_RISE_V $rise CMP_FALL_V $fall \
        CMP_RISE_DELAY_S $rise_delay CMP_FALL_DELAY_S $fall_delay]
}

# Model's loop after a load ramp
# The model's own equations for the loop in regulation, stepped every 5 ns:
# light amps, then step amps more over edge seconds from start, until end.
proc measure::loop_response {gain exponent settle drop offset ratio divider divider_tau light step start edge end} {
    set cap 200e-12
    set dt 5e-9
    set reference 200e-6
    set scale [expr {1.0 / ($divider * $ratio)}]
    set pass $light
    set fb [expr {1.0 - $scale * ($drop * sqrt($light / $reference) - $offset) * $ratio}]
    set vout [expr {$divider * $fb}]
    set times {}
    set values {}
    for {set i 0} {$i * $dt <= $end} {incr i} {
        set t [expr {$i * $dt}]
        set load [expr {$t < $start ? $light
            : $t < $start + $edge ? $light + $step * ($t - $start) / $edge : $light + $step}]
        set slope [expr {($divider * $fb - $vout) / $divider_tau}]
        set g [expr {$gain * pow(($pass > 10e-6 ? $pass : 10e-6) / $reference, $exponent)}]
        set drive [expr {($fb - 1.0) / $ratio + $settle * (-$load / $cap - $slope)
            + $scale * ($drop * sqrt($pass / $reference) - $offset)}]
        set pass [expr {($pass - $dt * $g * $drive) / (1.0 + $dt * $g * $settle / $cap)}]
        if {$pass < 0} {
            set pass 0.0
        }
        set next [expr {$vout + ($pass - $load) * $dt / $cap}]
        set fb [expr {$fb + $ratio * ($next - $vout) - ($divider * $fb - $vout) * $ratio * $dt / $divider_tau}]
        set vout $next
        lappend times $t
        lappend values $vout
    }
    return [dict create time $times vout $values]
}

# Droop in mV of a waveform below its average over 2 us before start
proc measure::droop {columns start} {
    set times [dict get $columns time]
    set vout [dict get $columns vout]
    return [expr {1000.0 * ([average $times $vout [expr {$start - 2e-6}] $start]
        - [minimum $times $vout $start [lindex $times end]])}]
}

# Loop: a small load ramp of step amps and a light one of light_step amps, both
# from start over edge seconds
# The shift of the small ramp's final value gives the load regulation at the
# heavy current, which grows with the square root of the current, and VOUT at
# the light load the offset from the divider's ratio of VREF. FB is rebuilt
# from VOUT through the divider (high-frequency ratio, recharge time constant)
# as the model does, and for a given settling time constant the loop gain at
# the heavy current is the ramp's slope over the model's drive at the end of
# the ramp. The settling time constant and the gain's exponent are the pair with
# which the model's droops on both ramps come closest to the transistors'.
proc measure::loop_params {columns light_columns start edge step light_step light heavy ratio divider divider_tau vref} {
    set times [dict get $columns time]
    set vout [dict get $columns vout]
    set end [lindex $times end]
    set ramp_end [expr {$start + $edge}]
    set before [average $times $vout [expr {$start - 2e-6}] $start]
    set final [average $times $vout [expr {$end - 2e-6}] $end]
    set shift [expr {$before - $final}]
    if {$shift <= 0} {
        error "VOUT does not fall with the load"
    }
    set drop [expr {$shift / (1.0 - sqrt($light / $heavy))}]
    set offset [expr {$before + $drop * sqrt($light / $heavy) - $divider * $vref}]
    set recovery [time_constant $times $vout $ramp_end $final]
    set droop_small [droop $columns $start]
    set droop_light [droop $light_columns $start]
    if {$droop_light <= 0 || $droop_light >= $droop_small} {
        error "the light ramp's droop of $droop_light mV does not lie between 0 and the small ramp's $droop_small mV"
    }

    # Rebuild FB from the steady state before the ramp
    set fb [expr {[lindex $vout 0] / $divider}]
    set rebuilt {}
    set previous_time [lindex $times 0]
    set previous_vout [lindex $vout 0]
    set fb_before {}
    foreach time $times value $vout {
        set fb [expr {$fb + $ratio * ($value - $previous_vout)
            - ($divider * $fb - $previous_vout) * $ratio * ($time - $previous_time) / $divider_tau}]
        if {$time <= $start} {
            set fb_before $fb
        }
        lappend rebuilt $fb
        set previous_time $time
        set previous_vout $value
    }
    if {$fb_before eq ""} {
        error "the run starts after the load ramp"
    }
    set scale [expr {$drop / ($divider * $ratio)}]
    set error {}
    foreach value $rebuilt {
        lappend error [expr {($value - $fb_before) / $ratio - $scale * sqrt($light / $heavy)}]
    }
    set span 100e-9
    set at_end [value_at $times $error $ramp_end]
    set slope [expr {($at_end - [value_at $times $error [expr {$ramp_end - $span}]]) / $span}]

    # Search the exponent from 0.3 to 1.5 and the settling time constant from a
    # tenth to ten times the recovery's, then refine around the closest pair
    # The droops are compared on a log scale, so that both ramps weigh alike.
    set model_start 1e-6
    set model_end [expr {$model_start + $edge + 5e-6}]
    set factor [expr {pow(10.0, 1.0 / 6.0)}]
    set exponents {}
    for {set i 0} {$i <= 12} {incr i} {
        lappend exponents [expr {0.3 + 0.1 * $i}]
    }
    set settles {}
    for {set i -6} {$i <= 6} {incr i} {
        lappend settles [expr {$recovery * pow($factor, $i)}]
    }
    set best {}
    foreach pass {coarse fine} {
        foreach exponent $exponents {
            foreach settle $settles {
                set total [expr {$at_end + $settle * $slope + $scale}]
                if {$total >= 0} {
                    continue
                }
                set gain [expr {-$step / $edge / $total}]
                set small [droop [loop_response $gain $exponent $settle $drop $offset $ratio $divider \
                    $divider_tau $light $step $model_start $edge $model_end] $model_start]
                set light_droop [droop [loop_response $gain $exponent $settle $drop $offset $ratio $divider \
                    $divider_tau $light $light_step $model_start $edge $model_end] $model_start]
                if {$small <= 0 || $light_droop <= 0} {
                    continue
                }
                set miss [expr {log($small / $droop_small) ** 2 + log($light_droop / $droop_light) ** 2}]
                if {$best eq "" || $miss < [lindex $best 0]} {
                    set best [list $miss $exponent $settle $gain $small $light_droop]
                }
            }
        }
        if {$best eq ""} {
            error "no loop error left at the end of the load ramp"
        }
        set exponents {}
        set settles {}
        for {set i -4} {$i <= 4} {incr i} {
            lappend exponents [expr {[lindex $best 1] + 0.025 * $i}]
            lappend settles [expr {[lindex $best 2] * pow($factor, $i / 4.0)}]
        }
    }
    lassign $best miss exponent settle gain small light_droop
    foreach {model transistor name} [list $small $droop_small small $light_droop $droop_light light] {
        if {abs($model / $transistor - 1.0) > 0.1} {
            error "the model's droop on the $name ramp misses the transistors' $transistor mV: $model mV"
        }
    }

    # Recovery of the model from the small ramp, for comparison only
    set model [loop_response $gain $exponent $settle $drop $offset $ratio $divider $divider_tau \
        $light $step $start $edge $end]
    set model_times [dict get $model time]
    set model_vout [dict get $model vout]
    set model_final [average $model_times $model_vout [expr {$end - 2e-6}] $end]
    return [dict create LOOP_GAIN_A_PER_VS $gain LOOP_GAIN_EXPONENT $exponent \
        LOOP_SETTLE_TAU_S $settle LOAD_DROP_V $drop VOUT_OFFSET_V $offset \
        droop_small_mv $droop_small droop_light_mv $droop_light recovery_us [expr {1e6 * $recovery}] \
        recovery_model_us [expr {1e6 * [time_constant $model_times $model_vout $ramp_end $model_final]}]]
}
