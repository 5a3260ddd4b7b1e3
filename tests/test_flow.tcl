# Flow report reader tests
source [file join [file dirname [info script]] lib check.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# Expect an error that names its reason
proc refuses_for {name reason script} {
    if {![catch {uplevel 1 $script} message]} {
        fail $name "accepted input that must fail (returned $message)"
    } elseif {![regexp -- $reason $message]} {
        fail $name "refused for another reason: $message"
    } else {
        pass $name
        puts "    refused as expected: $message"
    }
}

# Corner slack
puts "reading corner timing reports"
set slack [flow::corner_slack [case flow_timing_slow.rpt]]
near corner_setup_known [dict get $slack setup] 8.7032 0.0005
near corner_hold_known [dict get $slack hold] 0.3726 0.0005
set slack [flow::corner_slack [case flow_timing_negative.rpt]]
near corner_hold_negative [dict get $slack hold] -0.0420 0.0005
refuses corner_missing {flow::corner_slack [case flow_timing_absent.rpt]}
refuses corner_garbled {flow::corner_slack [case flow_timing_garbled.rpt]}
refuses corner_infinite {flow::corner_slack [case flow_timing_infinite.rpt]}
refuses corner_no_hold {flow::corner_slack [case flow_timing_no_hold.rpt]}
refuses corner_no_annotation {flow::corner_slack [case flow_timing_no_annotation.rpt]}
refuses corner_unannotated {flow::corner_slack [case flow_timing_unannotated.rpt]}
refuses corner_twice {flow::corner_slack [case flow_timing_twice.rpt]}

# Warnings and the derate
puts "refusing warnings and a derate other than 5 %"
refuses_for corner_unconstrained {output ports missing} {flow::corner_slack [case flow_timing_unconstrained.rpt]}
refuses_for corner_unclocked {unclocked register} {flow::corner_slack [case flow_timing_unclocked.rpt]}
refuses_for corner_read_warning {WARNING STA-0138} {flow::corner_slack [case flow_timing_read_warning.rpt]}
refuses_for corner_no_derate {no derate in force} {flow::corner_slack [case flow_timing_no_derate.rpt]}
refuses_for corner_derate_unstated {no derate stated} {flow::corner_slack [case flow_timing_derate_unstated.rpt]}
refuses_for corner_other_derate {early derate 0.9700, want 0.95} {flow::corner_slack [case flow_timing_other_derate.rpt]}
refuses_for corner_late_derate_doubled {late derate 1.1000, want 1.05} {flow::corner_slack [case flow_timing_late_doubled.rpt]}
refuses_for corner_derate_swapped {early derate 1.0500, want 0.95} {flow::corner_slack [case flow_timing_derate_swapped.rpt]}
refuses_for corner_early_derate_only {no late derate} {flow::corner_slack [case flow_timing_early_only.rpt]}
refuses_for corner_derate_cells_only {derate 'set_timing_derate -cell_delay} {flow::corner_slack [case flow_timing_derate_cells_only.rpt]}
refuses_for figures_unconstrained_corner {unconstrained endpoints|output ports missing} {flow::slack_figures [dict create slow [case flow_timing_slow.rpt] fast [case flow_timing_unconstrained.rpt]]}

# Worst of a list
puts "picking the worst slack"
near worst_second [flow::worst_slack {0.5 0.2}] 0.2 0.0005
near worst_first [flow::worst_slack {0.2 0.5}] 0.2 0.0005
near worst_negative [flow::worst_slack {0.3 -0.1 0.2}] -0.1 0.0005
refuses worst_empty {flow::worst_slack {}}
refuses worst_infinite {flow::worst_slack {0.3 Inf}}
refuses worst_text {flow::worst_slack {0.3 none}}

# Worst over corners, setup and hold
puts "combining corners"
set figures [flow::slack_figures [dict create slow [case flow_timing_slow.rpt] fast [case flow_timing_fast.rpt]]]
near figures_setup_slow [dict get $figures setup_slow_ns] 8.7032 0.0005
near figures_hold_fast [dict get $figures hold_fast_ns] 0.1281 0.0005
near figures_worst_hold_fast [dict get $figures slack_ns] 0.1281 0.0005
set figures [flow::slack_figures [dict create slow [case flow_timing_fast.rpt] fast [case flow_timing_slow.rpt]]]
near figures_worst_hold_slow [dict get $figures slack_ns] 0.1281 0.0005
set figures [flow::slack_figures [dict create slow [case flow_timing_setup_low.rpt] fast [case flow_timing_fast.rpt]]]
near figures_worst_setup_slow [dict get $figures slack_ns] 0.0520 0.0005
set figures [flow::slack_figures [dict create slow [case flow_timing_fast.rpt] fast [case flow_timing_setup_low.rpt]]]
near figures_worst_setup_fast [dict get $figures slack_ns] 0.0520 0.0005
set figures [flow::slack_figures [dict create slow [case flow_timing_slow.rpt] fast [case flow_timing_negative.rpt]]]
near figures_worst_negative [dict get $figures slack_ns] -0.0420 0.0005
refuses figures_one_missing {flow::slack_figures [dict create slow [case flow_timing_slow.rpt] fast [case flow_timing_absent.rpt]]}
refuses figures_one_garbled {flow::slack_figures [dict create slow [case flow_timing_garbled.rpt] fast [case flow_timing_fast.rpt]]}

# Router DRC
puts "reading detailed routing reports"
near drc_six [flow::drc_count [case flow_drc_six.rpt] [case flow_drc_six.log]] 6 0
near drc_clean [flow::drc_count [case flow_drc_clean.rpt] [case flow_drc_clean.log]] 0 0
refuses drc_missing {flow::drc_count [case flow_drc_absent.rpt] [case flow_drc_clean.log]}
refuses drc_missing_log {flow::drc_count [case flow_drc_clean.rpt] [case flow_drc_absent.log]}
refuses drc_garbled {flow::drc_count [case flow_drc_garbled.rpt] [case flow_drc_clean.log]}
refuses drc_no_count {flow::drc_count [case flow_drc_clean.rpt] [case flow_drc_no_count.log]}
refuses drc_log_disagrees {flow::drc_count [case flow_drc_six.rpt] [case flow_drc_clean.log]}

# Antenna check
puts "reading antenna reports"
set antenna [flow::antenna_count [case flow_antenna_clean.rpt]]
near antenna_clean_nets [dict get $antenna nets] 0 0
near antenna_clean_pins [dict get $antenna pins] 0 0
set antenna [flow::antenna_count [case flow_antenna_found.rpt]]
near antenna_found_nets [dict get $antenna nets] 1 0
near antenna_found_pins [dict get $antenna pins] 2 0
near violations_sum [flow::violations 6 $antenna] 9 0
refuses antenna_missing {flow::antenna_count [case flow_antenna_absent.rpt]}
refuses antenna_no_pins {flow::antenna_count [case flow_antenna_no_pins.rpt]}
refuses antenna_garbled {flow::antenna_count [case flow_antenna_garbled.rpt]}

done
