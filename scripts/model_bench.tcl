# Model bench at one corner

set root [pwd]
source [file join $root scripts model_measure.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {name value} {
    if {![string is double -strict $value]} {
        error "figure $name is not a number ($value)"
    }
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# Copy a subcircuit file without its .include lines
proc wiring {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend lines $line
        }
    }
    return "[join $lines \n]\n"
}

# Run one deck in the run folder and read its waveforms
proc simulate {deck data end names} {
    puts "  simulating $deck"
    flush stdout
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: [lindex [split $message \n] 0] (see $log)"
    }
    set text [read_text $log]
    foreach pattern {{ERROR} {aborted} {Timestep too small} {simulation interrupted}} {
        if {[string first $pattern $text] >= 0} {
            error "$deck: '$pattern' in $log"
        }
    }
    set columns [measure::read_columns $data $names]
    measure::reaches $columns $end
    return $columns
}

# Run the model testbench for one case
proc model_run {scenario data end {extra {}}} {
    global vdd vddd
    puts "  running the model: $scenario"
    flush stdout
    if {[catch {exec vvp -n model.vvp +case=$scenario +out=$data +vdd=$vdd +vddd=$vddd {*}$extra} log]} {
        error "the model's $scenario run failed: [lindex [split $log \n] 0]"
    }
    if {[string first "wrote $data" $log] < 0} {
        error "the model's $scenario run wrote no waveforms: $log"
    }
    set columns [measure::read_columns $data {vin vin vout vout pgood pgood en en vddd vddd}]
    measure::reaches $columns $end
    return $columns
}

proc main {} {
    global root vdd vddd
    set dir [file normalize [setting SIGNOFF_DIR]]
    setting SIGNOFF_HEADER
    setting SIGNOFF_NETLIST
    set vdd [setting SIGNOFF_VDD]
    set vddd [setting SIGNOFF_VDDD]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set logic $root/build/seq/ldo_seq.vvp
    if {![file readable $logic]} {
        error "missing $logic"
    }
    puts "model bench at corner [setting SIGNOFF_CORNER], VIN $vdd V, VDDD $vddd V"

    # Write the run folder
    set init [list "set num_threads=1" "set ng_nomodcheck"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend init "osdi $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    lappend init "optran 1 1 1 10n 100u 0"
    write_file $dir/.spiceinit "[join $init \n]\n"
    set core [wiring $root/spice/ldo_core.sp]
    write_file $dir/ldo_core.sp $core

    # Name the compiled logic by a copy in the run folder
    # ngspice folds the case of d_cosim's sim_args, so an absolute path with capitals does not open.
    file copy -force $logic $dir/ldo_seq.vvp
    set top [string map [list {$ROOT/build/seq/ldo_seq.vvp} ./ldo_seq.vvp] \
        [wiring $root/spice/ldo_top_logic.sp]]
    if {[string first {$ROOT} $top] >= 0 || [string first ./ldo_seq.vvp $top] < 0} {
        error "ldo_top_logic.sp does not name \$ROOT/build/seq/ldo_seq.vvp as its logic"
    }
    write_file $dir/ldo_top_logic.sp "$core\n$top"
    file copy -force $root/benches/nodeset.inc $dir/nodeset.inc
    foreach deck [glob $root/benches/model/*.sp] {
        file copy -force $deck $dir
    }
    cd $dir

    # Run the blocks and extract the parameters
    puts "block runs"
    set parameters [dict create]
    set columns [simulate uvlo.sp uvlo.dat 63e-6 \
        {vin v(vin) vin_ok v(vin_ok) ramp v(vin_ramp) ramp_ok v(vin_ok_ramp) vddd v(vddd)}]
    set parameters [dict merge $parameters [measure::uvlo_params $columns 60e-6]]
    set columns [simulate bias.sp bias.dat 6e-6 \
        {enable v(bias_en_h) amplifier i(VPROBE_EA) comparator i(VPROBE_PG)}]
    set parameters [dict merge $parameters [measure::bias_params $columns]]
    set columns [simulate ref.sp ref.dat 20e-6 \
        {vref v(vref_source) pin v(vref) vrefs v(vrefs) hold v(hold) vin v(vin) tail i(VINEA)}]
    set parameters [dict merge $parameters [measure::ref_params $columns 1e-6]]
    set columns [simulate pass.sp pass.dat 16e-6 {vsense v(vsense) vout v(vout)}]
    set parameters [dict merge $parameters [measure::pass_params $columns 1.001e-6]]
    set columns [simulate pgood.sp pgood.dat 35e-6 {vout v(vout) cmp v(cmp) vddd v(vddd)}]
    set parameters [dict merge $parameters [measure::pgood_params $columns 14e-6 22e-6]]
    set columns [simulate loop.sp loop.dat 30e-6 {vout v(vout)}]
    set light_columns [simulate light.sp light.dat 30e-6 {vout v(vout)}]
    set loop [measure::loop_params $columns $light_columns 10e-6 5e-6 190e-6 30e-6 10e-6 200e-6 0.05 1.2 \
        [dict get $parameters DIVIDER_TAU_S] 1.0]
    set checks {droop_small_mv droop_light_mv recovery_us recovery_model_us}
    set parameters [dict merge $parameters [dict remove $loop {*}$checks]]

    # Write and print the parameters
    set lines [list "// Model parameters at corner [setting SIGNOFF_CORNER], written by scripts/model_bench.tcl"]
    dict for {name value} $parameters {
        lappend lines [format "defparam dut.%s = %.6g;" $name $value]
        if {[string match *_S $name]} {
            figure [string tolower [string range $name 0 end-2]]_us [expr {$value * 1e6}]
        } else {
            figure [string tolower $name] $value
        }
    }
    write_file $dir/model_params.svh "[join $lines \n]\n"

    # Run the transistors
    puts "transistor runs"
    set columns [simulate wake.sp wake.dat 40e-6 {vout v(vout) pgood v(pgood) en v(en) vddd v(vddd)}]
    set wake_transistor [measure::wake_time $columns]
    set columns [simulate por.sp por.dat 48e-6 {vout v(vout) pgood v(pgood) vddd v(vddd)}]
    set ramp_transistor [measure::pgood_time $columns]
    set columns [simulate step.sp step.dat 40e-6 {vout v(vout)}]
    set undershoot_transistor [measure::undershoot $columns 15e-6 20e-6 40e-6]

    # Run the model
    puts "model runs"
    if {[catch {exec iverilog -g2012 -DMODEL_PARAMS -I $dir -o model.vvp \
            $root/model/ldo_top_tb.sv $root/model/ldo_top.sv $root/rtl/ldo_seq.sv} message]} {
        error "the model does not compile: $message"
    }
    set wake_model [measure::wake_time [model_run wake model_wake.dat 40e-6]]
    set ramp_model [measure::pgood_time [model_run ramp model_ramp.dat 48e-6]]
    set undershoot_model [measure::undershoot [model_run step model_step.dat 80e-6] 55e-6 60e-6 80e-6]
    set droop_small_model [measure::undershoot \
        [model_run step model_small_step.dat 80e-6 +step_amps=190e-6] 55e-6 60e-6 80e-6]
    set droop_light_model [measure::undershoot \
        [model_run step model_light_step.dat 80e-6 +step_amps=30e-6] 55e-6 60e-6 80e-6]

    # Print the figures
    set wake_t [expr {1e6 * [dict get $wake_transistor wake]}]
    set wake_m [expr {1e6 * [dict get $wake_model wake]}]
    figure wake_transistor_us $wake_t
    figure wake_model_us $wake_m
    figure wake_error_pct [measure::error_pct $wake_m $wake_t]
    figure wake_final_transistor_v [dict get $wake_transistor final]
    figure wake_final_model_v [dict get $wake_model final]
    figure pgood_ramp_transistor_us [expr {1e6 * $ramp_transistor}]
    figure pgood_ramp_model_us [expr {1e6 * $ramp_model}]
    figure pgood_ramp_error_pct [measure::error_pct $ramp_model $ramp_transistor]
    figure undershoot_transistor_mv $undershoot_transistor
    figure undershoot_model_mv $undershoot_model
    figure undershoot_error_pct [measure::error_pct $undershoot_model $undershoot_transistor]
    figure droop_small_transistor_mv [dict get $loop droop_small_mv]
    figure droop_small_model_mv $droop_small_model
    figure droop_light_transistor_mv [dict get $loop droop_light_mv]
    figure droop_light_model_mv $droop_light_model
    figure recovery_small_transistor_us [dict get $loop recovery_us]
    figure recovery_small_model_us [dict get $loop recovery_model_us]
}

if {[catch main message]} {
    puts "error: $message"
    exit 1
}
