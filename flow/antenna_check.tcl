# Antenna check of the routed sequencer

foreach name {FLOW_ODB FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        error "antenna_check: $name is not set"
    }
}

read_db $::env(FLOW_ODB)
set partial $::env(FLOW_REPORT).partial
sta::redirect_file_begin $partial
check_antennas -verbose
sta::redirect_file_end
file rename -force $partial $::env(FLOW_REPORT)
