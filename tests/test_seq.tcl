# Sequencer logic tests
source [file join [file dirname [info script]] lib check.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set models $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set build $root/build/seq
set scratch $root/build/tests/seq
file delete -force $scratch
file mkdir $build $scratch

# Run a command, returning its output or raising an error
proc run {args} {
    puts "    running: [join $args]"
    flush stdout
    return [exec {*}$args 2>@1]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Check a bench log
# Every check line becomes a case, and the closing counts must be present.
proc judge_bench {prefix log} {
    set lines 0
    foreach line [split $log \n] {
        if {[regexp {^check (\S+) ok$} $line -> name]} {
            pass ${prefix}_$name
            incr lines
        } elseif {[regexp {^check (\S+) FAILED: (.*)$} $line -> name reason]} {
            fail ${prefix}_$name $reason
            incr lines
        }
    }
    foreach {key} {checks failures unknown_outputs} {
        if {![regexp -line "^$key = (\\d+)\$" $log -> count($key)]} {
            fail ${prefix}_bench_completed "no '$key = N' line"
            return
        }
    }
    if {$count(checks) != $lines || $lines == 0} {
        fail ${prefix}_bench_completed "$lines check lines, bench reports $count(checks)"
    } elseif {$count(failures) != 0} {
        fail ${prefix}_bench_completed "failures = $count(failures)"
    } else {
        pass ${prefix}_bench_completed
    }
    if {$count(unknown_outputs) != 0} {
        fail ${prefix}_no_unknown_outputs "unknown_outputs = $count(unknown_outputs)"
    } else {
        pass ${prefix}_no_unknown_outputs
    }
}

# Simulate the bench on one design
proc simulate {prefix sources} {
    set binary $::scratch/$prefix.vvp
    if {[catch {run iverilog -g2012 -o $binary tests/cases/ldo_seq_tb.sv {*}$sources} message]} {
        fail ${prefix}_compiles [lindex [split $message \n] 0]
        return
    }
    pass ${prefix}_compiles
    if {[catch {run vvp -n $binary} log]} {
        fail ${prefix}_runs [lindex [split $log \n] 0]
        return
    }
    judge_bench $prefix $log
}

# Simulate the RTL
puts "simulating rtl/ldo_seq.sv"
simulate rtl rtl/ldo_seq.sv

# Synthesise
puts "synthesising with scripts/synth_seq.tcl"
set ::env(TMPDIR) /tmp
file delete -force $build/ldo_seq.v $build/ldo_seq.sp
if {[catch {run yosys -q -c scripts/synth_seq.tcl} message] || ![file exists $build/ldo_seq.v]} {
    fail synthesis_runs [lindex [split $message \n] end]
    done
}
pass synthesis_runs
set netlist [read_file $build/ldo_seq.v]

# Count cells
set cells [regexp -all -inline -line {^\s*(\S+)\s+\S+\s*\($} $netlist]
set names {}
foreach {whole cell} $cells {
    lappend names $cell
}
set count [llength $names]
puts "    $count cells"
set foreign [lsearch -all -inline -not -glob $names sg13g2_*]
if {[llength $foreign]} {
    fail netlist_only_kit_cells "found [lsort -unique $foreign]"
} else {
    pass netlist_only_kit_cells
}
if {$count < 20 || $count > 50} {
    fail netlist_cell_count "$count cells, want 20 to 50"
} else {
    pass netlist_cell_count
}

# Check the reset tree
# Every flop must reset from one gate whose only inputs are EN, RSTN and VIN_OK.
set resets [lsort -unique [regexp -all -inline {\.RESET_B\(([^)]*)\)} $netlist]]
set reset_nets {}
foreach {whole net} $resets {
    lappend reset_nets [string trim $net]
}
set reset_nets [lsort -unique $reset_nets]
set flops [llength [lsearch -all $names sg13g2_dfrbp*]]
set reset_pins [llength [regexp -all -inline {\.RESET_B\(} $netlist]]
if {[llength $reset_nets] != 1 || $flops != $reset_pins || $flops == 0} {
    fail netlist_single_reset_net "reset nets '$reset_nets', $flops flops, $reset_pins reset pins"
} else {
    set reset_net [lindex $reset_nets 0]
    set driver ""
    foreach block [regexp -all -inline {\S+\s+\S+\s*\([^;]*\);} $netlist] {
        set compact [regsub -all {\s} $block ""]
        if {[string first ".X($reset_net)" $compact] >= 0 || [string first ".Y($reset_net)" $compact] >= 0} {
            set driver $block
        }
    }
    set inputs {}
    foreach {whole pin net} [regexp -all -inline {\.([A-Z0-9_]+)\(([^)]*)\)} $driver] {
        if {$pin ni {X Y}} {
            lappend inputs [string trim $net]
        }
    }
    if {[lsort $inputs] eq {EN RSTN VIN_OK}} {
        pass netlist_reset_from_en_rstn_and_vin_ok
        puts "    $flops flops reset from [lindex $driver 0]"
    } else {
        fail netlist_reset_from_en_rstn_and_vin_ok "reset gate inputs '$inputs'"
    }
}

# Build the kit models for Icarus
# Icarus cannot parse the kit's ifnone edge paths, so a copy without them is
# used. Every path delay in the models is zero, so no timing is lost.
set kit_cells $models/sg13g2_stdcell.v
set icarus_cells $scratch/sg13g2_stdcell_icarus.v
if {[catch {
    set lines [split [read_file $kit_cells] \n]
    set kept {}
    set dropped 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[regexp {^\s*ifnone\s*$} [lindex $lines $index]]} {
            incr index
            incr dropped
            continue
        }
        lappend kept [lindex $lines $index]
    }
    set channel [open $icarus_cells w]
    puts $channel [join $kept \n]
    close $channel
    puts "    dropped $dropped ifnone paths from $kit_cells"
    if {[regexp {\mifnone\M} [join $kept \n]] || $dropped == 0} {
        error "ifnone paths left or none found"
    }
} message]} {
    fail netlist_models_prepared $message
    done
}
pass netlist_models_prepared

# Simulate the netlist
puts "simulating build/seq/ldo_seq.v"
simulate netlist [list $build/ldo_seq.v $icarus_cells $models/sg13g2_udp.v]

# Generate the SPICE netlist
puts "generating build/seq/ldo_seq.sp"
if {[catch {run tclsh scripts/seq_netlist.tcl} message]} {
    fail spice_generated [lindex [split $message \n] end]
} else {
    set spice [read_file $build/ldo_seq.sp]
    set first [lindex [split $spice \n] 0]
    set instances [regexp -all -line {^X_\S+ .* sg13g2_\S+$} $spice]
    if {![string match "* generated by scripts/seq_netlist.tcl*" $first]} {
        fail spice_generated "first line is '$first'"
    } elseif {![regexp -line {^\.subckt ldo_seq CLK EN RSTN VIN_OK CMP BIAS_EN PD PGOOD FAULT VDDD VSS$} $spice]} {
        fail spice_generated "subckt line differs"
    } elseif {$instances != $count} {
        fail spice_generated "$instances instances for $count cells"
    } elseif {[regexp -nocase -line {^\s*\.(include|lib)} $spice]} {
        fail spice_generated "netlist includes a library"
    } else {
        pass spice_generated
    }
}

# Convert a known netlist
puts "converting known netlists"
set small $scratch/small.sp
if {[catch {run tclsh scripts/seq_netlist.tcl -netlist tests/cases/seq_netlist_small.v -output $small} message]} {
    fail generator_known_netlist [lindex [split $message \n] end]
} else {
    set text [read_file $small]
    set want {
        {^\* seq_small netlist generated by scripts/seq_netlist.tcl}
        {^\.subckt seq_small CLK A B Q VDDD VSS$}
        {^Xg1 n_0_ A B VDDD VSS sg13g2_nand2_1$}
        {^Xg2 n1 n_0_ VDDD VSS sg13g2_inv_1$}
        {^Xg3 Q CLK n1 A VDDD VSS sg13g2_dfrbpq_1$}
        {^XCw_n_0_ n_0_ VSS cparasitic c=2.0f$}
        {^XCw_CLK CLK VSS cparasitic c=1.5f$}
        {^\.ends seq_small$}
    }
    set missing {}
    foreach pattern $want {
        if {![regexp -line $pattern $text]} {
            lappend missing $pattern
        }
    }
    set loads [regexp -all -line {^XCw_} $text]
    if {[llength $missing]} {
        fail generator_known_netlist "no line matching [lindex $missing 0]"
    } elseif {$loads != 6} {
        fail generator_known_netlist "$loads wire loads, want 6"
    } elseif {[regexp -line {^\.subckt sg13g2} $text]} {
        fail generator_known_netlist "kit cells copied into the output"
    } else {
        pass generator_known_netlist
    }
}

# Refuse bad inputs
foreach {name arguments reason} {
    generator_refuses_unknown_cell {-netlist tests/cases/seq_netlist_unknown_cell.v}
        {unknown cell sg13g2_inv_3}
    generator_refuses_unparsed_line {-netlist tests/cases/seq_netlist_unparsed.v}
        {unparsed line: assign}
    generator_refuses_open_pin {-netlist tests/cases/seq_netlist_open_pin.v}
        {pin B of g1 .* is missing}
    generator_refuses_missing_netlist {-netlist tests/cases/no_such_netlist.v}
        {cannot read .*no_such_netlist.v}
    generator_refuses_missing_cells {-netlist tests/cases/seq_netlist_small.v -cells tests/cases/no_such_cells.spice}
        {cannot read .*no_such_cells.spice}
} {
    set output $scratch/$name.sp
    if {![catch {run tclsh scripts/seq_netlist.tcl {*}$arguments -output $output} message]} {
        fail $name "accepted the input"
    } elseif {![regexp $reason $message]} {
        fail $name "failed for another reason: [lindex [split $message \n] end]"
    } elseif {[file exists $output]} {
        fail $name "wrote $output"
    } else {
        pass $name
        puts "    refused as expected: [lindex [regexp -line -inline ".*$reason.*" $message] 0]"
    }
}

# Break the design on purpose
# Each copy carries one slip that the bench must report.
foreach {name from to} {
    bench_catches_early_fault {6'd63} {6'd62}
    bench_catches_clocked_pgood {compare_meta & CMP} {compare_meta}
    bench_catches_short_enable_sync {active  <= enable_sync} {active  <= enable_meta}
    bench_catches_single_sample {active & confirm & compare_sync} {active & compare_sync}
    bench_catches_held_good {active & confirm & compare_sync} {active & (good | confirm)}
    bench_catches_ungated_pgood {good & compare_sync & compare_meta & CMP} {good & CMP}
} {
    set rtl [read_file rtl/ldo_seq.sv]
    set broken [string map [list $from $to] $rtl]
    if {$broken eq $rtl} {
        fail $name "'$from' not found in rtl/ldo_seq.sv"
        continue
    }
    set copy $scratch/$name.sv
    set channel [open $copy w]
    puts -nonewline $channel "// Deliberate test bug: $from becomes $to\n$broken"
    close $channel
    if {[catch {run iverilog -g2012 -o $scratch/$name.vvp tests/cases/ldo_seq_tb.sv $copy} message]
        || [catch {run vvp -n $scratch/$name.vvp} log]} {
        fail $name "bench did not run"
    } elseif {[regexp -line {^failures = ([1-9]\d*)$} $log -> count]} {
        pass $name
        puts "    bench reported $count failures"
    } else {
        fail $name "bench passed a broken design"
    }
}

done
