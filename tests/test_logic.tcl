# Logic view port tests
source [file join [file dirname [info script]] lib check.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases $root/tests/cases
set scratch $root/build/tests/logic
file delete -force $scratch
file mkdir $scratch
set view $root/spice/ldo_top_logic.sp

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the port check, raising its message on failure
proc ports {args} {
    if {[catch {exec tclsh scripts/logic_ports.tcl {*}$args 2>@1} output]} {
        error [lindex [split $output \n] 0]
    }
    return $output
}

# Compile a case module as the build does
proc compile {source} {
    set binary $::scratch/[file rootname [file tail $source]].vvp
    write_file $::scratch/timescale.cmd "+timescale+1ns/1ps\n"
    exec iverilog -g2012 -c $::scratch/timescale.cmd -o $binary $source
    return $binary
}

# Write a copy of the view with one edit
proc edited_view {name from to} {
    set text [read_file $::view]
    if {[string first $from $text] < 0} {
        error "the view has no '$from' to edit"
    }
    set path $::scratch/$name.sp
    write_file $path [string map [list $from $to] $text]
    return $path
}

# Check the view against the RTL
puts "checking spice/ldo_top_logic.sp against rtl/ldo_seq.sv"
set rtl [compile $root/rtl/ldo_seq.sv]
if {[catch {ports -logic $rtl} output]} {
    fail logic_view_matches_rtl $output
} elseif {![regexp {^logic_ports: 5 inputs and 4 outputs } $output]} {
    fail logic_view_matches_rtl "unexpected report: $output"
} else {
    pass logic_view_matches_rtl
}

# Refuse a view whose vectors are out of the RTL's order
puts "checking views with their vectors out of order"
set path [edited_view cosim_swapped {[CLK_D EN_D RSTN_D VIN_OK_D CMP_D] [BIAS_EN_D} \
    {[EN_D CLK_D RSTN_D VIN_OK_D CMP_D] [BIAS_EN_D}]
refuses logic_view_cosim_inputs_swapped {ports -view $path -logic $rtl}
set path [edited_view cosim_outputs_swapped {[BIAS_EN_D PD_D PGOOD_D FAULT_D] seq_rtl} \
    {[PD_D BIAS_EN_D PGOOD_D FAULT_D] seq_rtl}]
refuses logic_view_cosim_outputs_swapped {ports -view $path -logic $rtl}
set path [edited_view sample_swapped {%vd(CLK VSS) %vd(EN VSS)} {%vd(EN VSS) %vd(CLK VSS)}]
refuses logic_view_sample_swapped {ports -view $path -logic $rtl}
set path [edited_view drive_swapped {%vd(PGOOD_SOURCE VSS) %vd(FAULT_SOURCE VSS)} \
    {%vd(FAULT_SOURCE VSS) %vd(PGOOD_SOURCE VSS)}]
refuses logic_view_drive_swapped {ports -view $path -logic $rtl}
set path [edited_view sample_ground {%vd(CMP VSS)} {CMP}]
refuses logic_view_sample_not_differential {ports -view $path -logic $rtl}
set path [edited_view drive_crossed {RDRIVE_PD PD_SOURCE PD 2.5k} {RDRIVE_PD PD_SOURCE PGOOD 2.5k}]
refuses logic_view_drive_crossed {ports -view $path -logic $rtl}
set path [edited_view no_drive {.model seq_drive dac_bridge} {.model seq_drive d_buffer}]
refuses logic_view_no_drive {ports -view $path -logic $rtl}

# Refuse RTL whose ports the view does not follow
puts "checking modules with other ports"
refuses logic_rtl_extra_input {ports -logic [compile $cases/logic_ports_extra_input.sv]}
refuses logic_rtl_outputs_swapped {ports -logic [compile $cases/logic_ports_outputs_swapped.sv]}
refuses logic_rtl_bus {ports -logic [compile $cases/logic_ports_bus.sv]}

# Refuse a missing or garbled input
puts "checking missing and garbled inputs"
refuses logic_missing_binary {ports -logic $scratch/none.vvp}
refuses logic_missing_view {ports -view $scratch/none.sp -logic $rtl}
refuses logic_garbled_binary {ports -logic $cases/logic_ports_garbled.vvp}
refuses logic_bad_option {ports -netlist $rtl}

done
