# Sequencer bench script tests
source [file join [file dirname [info script]] lib check.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/seqbench.tcl
set scratch $root/build/tests/seqbench
file delete -force $scratch
file mkdir $scratch

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the script, returning its exit status and output
proc run_script {directory args} {
    puts "    running: tclsh scripts/seqbench.tcl [join $args] in $directory"
    flush stdout
    set ::env(SIGNOFF_DIR) $directory
    set status [catch {exec tclsh scripts/seqbench.tcl {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}

# Take the figures and the per-bench counts from the script's output
proc figures {output} {
    set found {}
    foreach key {checks failures unknown_outputs} {
        if {[regexp -line "^$key = (\\d+)\$" $output -> value]} {
            dict set found $key $value
        }
    }
    set checks 0
    set failed 0
    set unknown 0
    set benches 0
    foreach {whole made count outputs} [regexp -all -inline -line \
            {^seqbench: \S+: (\d+) checks, (\d+) failed, (\d+) unknown outputs$} $output] {
        incr checks $made
        incr failed $count
        incr unknown $outputs
        incr benches
    }
    dict set found bench_checks $checks
    dict set found bench_failures $failed
    dict set found bench_unknown_outputs $unknown
    dict set found benches $benches
    return $found
}

# Read known logs
puts "reading known logs"
set clean [seqbench::parse_log [read_file tests/cases/seqbench_clean.log]]
if {[dict get $clean checks] == 3 && [dict get $clean failures] == 0
        && [dict get $clean unknown_outputs] == 0 && [dict get $clean failed] eq ""} {
    pass parse_clean_log
} else {
    fail parse_clean_log "got $clean"
}

set broken [seqbench::parse_log [read_file tests/cases/seqbench_failures.log]]
if {[dict get $broken checks] == 5 && [dict get $broken failures] == 2
        && [dict get $broken unknown_outputs] == 4
        && [dict get $broken failed] eq {fault_in_good_not_at_low_cycle_63 brownout_forces_off}} {
    pass parse_log_with_failures
} else {
    fail parse_log_with_failures "got $broken"
}

# Refuse bad logs
foreach {name reason} {
    no_failures {no 'failures = N' line}
    no_unknown_outputs {no 'unknown_outputs = N' line}
    garbled_failures {garbled count line 'failures = one'}
    garbled_unknown_outputs {garbled count line 'unknown_outputs = -3'}
    repeated_failures {second 'failures' line}
    check_count_mismatch {3 check lines, bench reports checks = 4}
    failed_count_mismatch {1 FAILED lines, bench reports failures = 0}
    garbled_check {garbled check line}
    timed_out {bench timed out}
    no_checks {no check line}
} {
    set text [read_file tests/cases/seqbench_$name.log]
    if {![catch {seqbench::parse_log $text} message]} {
        fail parse_refuses_$name "accepted the log (returned $message)"
    } elseif {[string first $reason $message] < 0} {
        fail parse_refuses_$name "refused for another reason: $message"
    } else {
        pass parse_refuses_$name
        puts "    refused as expected: $message"
    }
}

# Run the benches on the RTL
puts "running the benches on rtl/ldo_seq.sv"
lassign [run_script $scratch/rtl] status output
set found [figures $output]
if {$status} {
    fail benches_pass_on_rtl "exit status $status: [lindex [split [string trim $output] \n] end]"
} elseif {[dict get $found benches] != 4} {
    fail benches_pass_on_rtl "[dict get $found benches] bench summaries, want 4"
} elseif {![dict exists $found checks] || [dict get $found checks] != [dict get $found bench_checks]
          || [dict get $found checks] == 0} {
    fail benches_pass_on_rtl "checks figure is not the sum of the benches' checks"
} elseif {![dict exists $found failures] || [dict get $found failures] != 0} {
    fail benches_pass_on_rtl "no 'failures = 0' line"
} elseif {![dict exists $found unknown_outputs] || [dict get $found unknown_outputs] != 0} {
    fail benches_pass_on_rtl "no 'unknown_outputs = 0' line"
} else {
    pass benches_pass_on_rtl
}
foreach line [split $output \n] {
    if {[regexp {^seqbench: \S+: \d+ checks} $line]} {
        puts "    $line"
    }
}

# Plant the logic fault in a copy
puts "planting tests/faults/logic_reset_without_vin_ok.patch in a copy"
set copy $scratch/fault
file mkdir $copy/rtl
file copy rtl/ldo_seq.sv $copy/rtl/ldo_seq.sv
if {[catch {exec patch -p1 -d $copy < tests/faults/logic_reset_without_vin_ok.patch 2>@1} message]} {
    fail bench_catches_logic_fault "patch does not apply: [lindex [split $message \n] end]"
} else {
    lassign [run_script $scratch/fault_run -rtl $copy/rtl/ldo_seq.sv] status output
    set found [figures $output]
    if {$status} {
        fail bench_catches_logic_fault "the run stopped instead of counting failures"
    } elseif {![dict exists $found failures] || [dict get $found failures] == 0} {
        fail bench_catches_logic_fault "failures = 0 with the fault"
    } elseif {[dict get $found failures] != [dict get $found bench_failures]
              || [dict get $found unknown_outputs] != [dict get $found bench_unknown_outputs]} {
        fail bench_catches_logic_fault "figures $found are not the sums of the benches"
    } else {
        pass bench_catches_logic_fault
        puts "    failures = [dict get $found failures],\
              unknown_outputs = [dict get $found unknown_outputs]"
    }
}

# Stop on a design that does not compile
puts "running on a design that does not compile"
set text [read_file rtl/ldo_seq.sv]
set channel [open $scratch/no_end.sv w]
puts $channel [string map {endmodule {}} $text]
close $channel
lassign [run_script $scratch/no_end_run -rtl $scratch/no_end.sv] status output
if {!$status} {
    fail script_stops_on_compile_error "exit status 0"
} elseif {[regexp -line {^(failures|unknown_outputs) = } $output]} {
    fail script_stops_on_compile_error "printed a figure"
} elseif {![regexp -line {^seqbench: error: model_rtl does not compile} $output]} {
    fail script_stops_on_compile_error "stopped for another reason: [lindex [split [string trim $output] \n] end]"
} else {
    pass script_stops_on_compile_error
}

# Stop on a missing model
lassign [run_script $scratch/no_model_run -model tests/cases/no_such_model.sv] status output
if {!$status} {
    fail script_stops_on_missing_model "exit status 0"
} elseif {[regexp -line {^(failures|unknown_outputs) = } $output]} {
    fail script_stops_on_missing_model "printed a figure"
} elseif {![regexp -line {^seqbench: error: cannot read tests/cases/no_such_model.sv} $output]} {
    fail script_stops_on_missing_model "stopped for another reason: [lindex [split [string trim $output] \n] end]"
} else {
    pass script_stops_on_missing_model
}

# Refuse a netlist older than the RTL
puts "running in a copy with a netlist older than the RTL"
set tree $scratch/stale
foreach path {scripts/seqbench.tcl benches/seq/seqbench.sv benches/seq/reset.sv
              model/ldo_top.sv rtl/ldo_seq.sv build/seq/ldo_seq.v} {
    file mkdir [file dirname $tree/$path]
    file copy $path $tree/$path
}
file mtime $tree/build/seq/ldo_seq.v [expr {[file mtime $tree/rtl/ldo_seq.sv] - 60}]
set ::env(SIGNOFF_DIR) $scratch/stale_run
set status [catch {exec tclsh $tree/scripts/seqbench.tcl 2>@1} output]
unset ::env(SIGNOFF_DIR)
if {!$status} {
    fail script_refuses_stale_netlist "exit status 0"
} elseif {![regexp -line {^seqbench: error: build/seq/ldo_seq.v is older than rtl/ldo_seq.sv} $output]} {
    fail script_refuses_stale_netlist "stopped for another reason: [lindex [split [string trim $output] \n] end]"
} else {
    pass script_refuses_stale_netlist
}

done
