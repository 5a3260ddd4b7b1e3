# Corner timing of the routed sequencer

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        error "corner_timing: $name is not set"
    }
}

# Open the report
# Everything from the first read on goes into the report, warnings too. The
# report is renamed into place only once every command has run, so that a
# session that stops early leaves no report behind.
set partial $::env(FLOW_REPORT).partial
sta::redirect_file_begin $partial

# Load one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# State the derate in force
# OpenSTA has no command that reports its derates, so the constraints in
# force are written out and their derate lines copied into the report.
set written $::env(FLOW_REPORT).sdc
write_sdc $written
set channel [open $written r]
set derates [lsearch -all -inline -regexp [split [read $channel] \n] {^set_timing_derate\M}]
close $channel
file delete $written
if {![llength $derates]} {
    sta::report_line "derate in force: none"
}
foreach line $derates {
    sta::report_line "derate in force: [string trim $line]"
}

# Report the worst paths and slacks
check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -group_path_count 2 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 2 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
sta::redirect_file_end
file rename -force $partial $::env(FLOW_REPORT)
