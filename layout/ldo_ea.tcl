# ldo_ea error amplifier layout

drc off
load ldo_ea

# Draw in microns
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {level x y} {
    set lower [expr {$level == 1 ? 0.15 : 0.2}]
    rect metal$level [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
    rect metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Horizontal wire of width 0.4 centred on y
proc hwire {layer x1 x2 y} {
    rect $layer $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Vertical wire of width 0.4 centred on x
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# Tap ring 0.6 wide inside the outer box, contacts and metal1 along its middle
proc ring {x1 y1 x2 y2 diffusion contact} {
    foreach {layer inset} [list $diffusion 0 metal1 0.1 $contact 0.2] {
        set width [expr {0.6 - 2 * $inset}]
        set a [expr {$x1 + $inset}]
        set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]
        set d [expr {$y2 - $inset}]
        rect $layer $a $b $c [expr {$b + $width}]
        rect $layer $a [expr {$d - $width}] $c $d
        rect $layer $a $b [expr {$a + $width}] $d
        rect $layer [expr {$c - $width}] $b $c $d
    }
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Place a generated device with its origin at x y
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent $x $y
    identify $name
    select clear
}

# Gate contacts on one side only and no via stacks, so that metal2 can cross every device
set nmos_input {w 10 l 2 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set nmos_tail {w 2 l 4 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set pmos_mirror {w 2 l 4 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}

# Place the tail row: dummy, six tail units, bias diode, six tail units, dummy
set tail_row {DUMMY XMT1 XMT2 XMT3 XMT4 XMT5 XMT6 XMB XMT7 XMT8 XMT9 XMT10 XMT11 XMT12 DUMMY}
set tail_pitch 5.3
set tail_y 0.0
set tail_bus [expr {$tail_y - 0.4}]
set bias_bus [expr {$tail_y + 2.0}]
set riser_x 23.8
set index 0
foreach name $tail_row {
    set x [expr {$index * $tail_pitch}]
    if {$name eq "DUMMY"} {
        set name DUMMYT$index
    }
    place $name sg13_hv_nmos $x $tail_y {*}$nmos_tail
    # Run the source down to the ring
    rect metal1 [expr {$x + 2.06}] [expr {$tail_y - 2.2}] [expr {$x + 2.32}] [expr {$tail_y - 1.0}]
    if {[string match DUMMY* $name]} {
        rect metal1 [expr {$x - 2.32}] [expr {$tail_y + 0.7}] [expr {$x + 2.32}] [expr {$tail_y + 1.205}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$tail_y + 1.1}] [expr {$x + 0.15}] [expr {$bias_bus + 0.15}]
    }
    incr index
}
set tail_last [expr {($index - 1) * $tail_pitch}]

# Run both buses from dummy to dummy
hwire metal2 -2.34 [expr {$tail_last + 2.34}] $tail_bus
hwire metal2 -5.0 [expr {$tail_last + 2.34}] $bias_bus
set index 0
foreach name $tail_row {
    set x [expr {$index * $tail_pitch}]
    if {$name eq "XMB"} {
        vwire metal2 [expr {$x - 2.19}] [expr {$tail_y + 0.25}] [expr {$bias_bus + 0.2}]
        via 1 [expr {$x - 2.19}] [expr {$tail_y + 0.45}]
    } elseif {$name ne "DUMMY"} {
        via 1 [expr {$x - 2.19}] $tail_bus
    }
    if {$name ne "DUMMY"} {
        via 1 $x $bias_bus
    }
    incr index
}
set tail_ring [list -3.64 [expr {$tail_y - 2.5}] [expr {$tail_last + 3.64}] [expr {$tail_y + 3.4}]]
ring {*}$tail_ring hvpsd hvpsc

# Place the inputs in common centroid: dummy, FB REF CP CP REF FB, dummy
# REF reaches GATE with twice the weight of FB or CP, so it takes the middle places. Under a
# quadratic gradient REF then differs from the mean of FB and CP by a fifth of what it does with
# REF outermost, the least that any order of this row gives.
set input_row {DUMMY XMFB1 XMREF1 XMCP1 XMCP2 XMREF2 XMFB2 DUMMY}
set input_pitch 3.3
set input_x -1.0
set input_y 9.2
set input_tail [expr {$input_y - 4.2}]
set diode_bus [expr {$input_y - 2.5}]
set gate_bus [expr {$input_y - 0.8}]
set gate_row [dict create XMREF [expr {$input_y + 6.0}] XMFB [expr {$input_y + 7.0}] XMCP [expr {$input_y + 8.0}]]
set cp_bus [dict get $gate_row XMCP]
set index 0
foreach name $input_row {
    set x [expr {$input_x + $index * $input_pitch}]
    if {$name eq "DUMMY"} {
        place DUMMYI$index sg13_hv_nmos $x $input_y {*}$nmos_input
        rect metal1 [expr {$x - 1.32}] [expr {$input_y + 4.7}] [expr {$x + 1.32}] [expr {$input_y + 5.205}]
    } else {
        place $name sg13_hv_nmos $x $input_y {*}$nmos_input
        set bus [dict get $gate_row [string range $name 0 end-1]]
        rect metal1 [expr {$x - 0.15}] [expr {$input_y + 5.0}] [expr {$x + 0.15}] [expr {$bus + 0.15}]
    }
    incr index
}
set input_last [expr {$input_x + ($index - 1) * $input_pitch}]
set row_left [expr {$input_x - 1.34}]
set row_right [expr {$input_last + 1.34}]
# Tie the dummies to the ring
rect metal1 -3.54 [expr {$input_y - 1.0}] [expr {$input_x - 1.06}] [expr {$input_y + 1.0}]
rect metal1 [expr {$input_last + 1.06}] [expr {$input_y - 1.0}] [expr {$input_last + 2.54}] [expr {$input_y + 1.0}]

# Run every bus over the row from the left dummy's edge, past the right dummy to its junction
# The buses over the channels leave the row on the right only, so each half lies under TAIL, DIODE
# and GATE alike, and each gate bus covers the whole row above the gate contacts.
set junction_x 26.4
set stack_x 27.2
hwire metal2 $row_left [expr {$riser_x + 0.2}] $input_tail
hwire metal2 $row_left [expr {$junction_x + 0.2}] $diode_bus
hwire metal2 $row_left 30.0 $gate_bus
hwire metal2 -5.0 $row_right [dict get $gate_row XMREF]
hwire metal2 -5.0 $row_right [dict get $gate_row XMFB]
hwire metal2 $row_left [expr {$stack_x + 0.2}] $cp_bus
set index 0
foreach name $input_row {
    set x [expr {$input_x + $index * $input_pitch}]
    if {$name ne "DUMMY"} {
        via 1 [expr {$x + 1.19}] $input_tail
        via 1 $x [dict get $gate_row [string range $name 0 end-1]]
        if {[string match XMREF* $name]} {
            via 1 [expr {$x - 1.19}] $gate_bus
        } else {
            via 1 [expr {$x - 1.19}] $diode_bus
        }
    }
    incr index
}
set input_ring [list -3.64 [expr {$tail_y + 2.8}] [expr {$input_last + 2.64}] [expr {$input_y + 9.2}]]
ring {*}$input_ring hvpsd hvpsc

# Join the tail node of both rows
vwire metal3 $riser_x [expr {$tail_bus - 0.2}] [expr {$input_tail + 0.2}]
via 2 $riser_x $tail_bus
via 2 $riser_x $input_tail

# Place the mirror: dummy, diode, output, diode, dummy
set mirror_row {DUMMY XMD1 XMO XMD2 DUMMY}
set mirror_pitch 5.3
set mirror_x 32.44
set mirror_y [expr {$input_y - 1.2}]
set mirror_diode [expr {$mirror_y - 0.35}]
set mirror_gate [expr {$mirror_y + 0.55}]
set mirror_bias [expr {$mirror_y - 1.6}]
set index 0
foreach name $mirror_row {
    set x [expr {$mirror_x + $index * $mirror_pitch}]
    if {$name eq "DUMMY"} {
        set name DUMMYP$index
    }
    place $name sg13_hv_pmos $x $mirror_y {*}$pmos_mirror
    # Run the source up to the ring
    rect metal1 [expr {$x + 2.06}] [expr {$mirror_y + 1.0}] [expr {$x + 2.32}] [expr {$mirror_y + 2.1}]
    if {[string match DUMMY* $name]} {
        rect metal1 [expr {$x - 2.32}] [expr {$mirror_y - 1.205}] [expr {$x + 2.32}] [expr {$mirror_y - 0.7}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$mirror_bias - 0.15}] [expr {$x + 0.15}] [expr {$mirror_y - 1.1}]
    }
    incr index
}
set mirror_last [expr {$mirror_x + ($index - 1) * $mirror_pitch}]

# Run the drain buses over all five units and the gate bus below them
vwire metal2 $junction_x [expr {$mirror_bias - 0.2}] [expr {$mirror_diode + 0.2}]
hwire metal2 [expr {$junction_x - 0.2}] [expr {$mirror_last + 2.34}] $mirror_diode
hwire metal2 [expr {$junction_x - 0.2}] [expr {$mirror_last + 2.34}] $mirror_bias
hwire metal2 29.0 59.5 $mirror_gate
set index 0
foreach name $mirror_row {
    set x [expr {$mirror_x + $index * $mirror_pitch}]
    if {$name eq "XMO"} {
        via 1 [expr {$x - 2.19}] $mirror_gate
    } elseif {$name ne "DUMMY"} {
        via 1 [expr {$x - 2.19}] $mirror_diode
    }
    if {$name ne "DUMMY"} {
        via 1 $x $mirror_bias
    }
    incr index
}
set well_x1 [expr {$mirror_x - 4.44}]
set well_x2 [expr {$mirror_last + 4.44}]
set mirror_well [list $well_x1 [expr {$mirror_y - 3.7}] $well_x2 [expr {$mirror_y + 3.2}]]
rect nwell {*}$mirror_well
ring [expr {$well_x1 + 0.8}] [expr {$mirror_y - 2.9}] [expr {$well_x2 - 0.8}] [expr {$mirror_y + 2.4}] hvnsd hvnsc

# Place the high-pass capacitor, top plate (TopMetal1) to CP and bottom plate (Metal5) to VSENSE
set cap_x 11.395
set cap_y 34.535
place XCHP cap_cmim $cap_x $cap_y w 28.87 l 28.87
rect metal5 -5.64 [expr {$cap_y - 1.0}] -3.14 [expr {$cap_y + 1.0}]

# Stack CP from metal2 up to the top plate
set stack_y $cp_bus
rect metal3 27.0 [expr {$stack_y - 0.2}] 28.0 [expr {$stack_y + 0.2}]
rect metal4 27.6 [expr {$stack_y - 0.2}] 28.6 [expr {$stack_y + 0.2}]
rect metal5 28.0 [expr {$stack_y - 1.0}] 30.4 [expr {$stack_y + 1.0}]
rect metal6 24.0 [expr {$stack_y - 1.0}] 30.4 22.0
via 2 $stack_x $stack_y
via 3 27.8 $stack_y
via 4 28.4 $stack_y
rect via5 29.29 [expr {$stack_y - 0.31}] 29.91 [expr {$stack_y + 0.31}]

# Place the return resistor as 30 segments of 32 um in series, both ends at the bottom
# It keeps 1 um above the mirror's N-well, with the bottom of its own p+ ring between them.
set segments 30
set segment_length 32
set segment_pitch 0.68
set segment_x 32.0
set resistor_bottom 14.0
set resistor_top [expr {$resistor_bottom + $segment_length + 0.4}]
place XRHP rsil [expr {$segment_x + ($segments - 1) * $segment_pitch / 2}] \
    [expr {$resistor_bottom + $segment_length / 2 + 0.2}] \
    w 0.5 l $segment_length nx $segments guard 0 bar 0 vias 0
# Join the segments at alternate ends
for {set segment 0} {$segment < $segments - 1} {incr segment} {
    set x [expr {$segment_x + $segment * $segment_pitch}]
    set y [expr {$segment % 2 ? $resistor_bottom : $resistor_top}]
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + $segment_pitch + 0.23}] [expr {$y + 0.15}]
}

# Take CP and VREFH from the free ends, across the ring on metal2
set resistor_last [expr {$segment_x + ($segments - 1) * $segment_pitch}]
set resistor_track [expr {$resistor_bottom - 0.45}]
foreach x [list $segment_x $resistor_last] {
    rect metal1 [expr {$x - 0.23}] [expr {$resistor_bottom - 0.7}] [expr {$x + 0.23}] [expr {$resistor_bottom + 0.08}]
    via 1 $x $resistor_track
}
hwire metal2 [expr {$stack_x - 0.2}] [expr {$segment_x + 0.2}] $resistor_track
vwire metal2 $stack_x [expr {$resistor_track - 0.2}] [expr {$stack_y + 0.2}]
hwire metal2 [expr {$resistor_last - 0.2}] 59.5 $resistor_track

# Ring the resistor with VSS taps and strap the ring to the input ring
set resistor_ring [list 30.6 [expr {$resistor_bottom - 1.8}] 53.2 [expr {$resistor_top + 1.4}]]
ring {*}$resistor_ring hvpsd hvpsc
rect metal1 [expr {[lindex $input_ring 2] - 0.5}] 15.0 [expr {[lindex $resistor_ring 0] + 0.3}] 15.6

# Block metal fill over the matched devices and the resistor
# Magic's fillblock is the kit's NoMetFiller layer, which its Metal1 to TopMetal2 fillers keep clear.
# It sits on Magic's comment plane, so the extraction reads it as nothing. The per-layer no-fill
# layers would come back from GDS as obstructions on the wiring planes and hide the wires' sidewall
# and fringe capacitance. Activ and GatPoly fill keep 1.1 um from any gate, contact or p+ tap and
# need a 3.4 um square or a 5 by 1.4 um bar, so none fits inside the rings.
foreach area [list $tail_ring $input_ring $mirror_well $resistor_ring] {
    rect fillblock {*}$area
}

# Label the ports on plain metal1 beside the tap rings, since Magic moves a label on a tap onto its contact
pin VSS metal1 2.19 [expr {$tail_y - 1.6}]
pin VIN metal1 [expr {$mirror_x + 2.19}] [expr {$mirror_y + 1.6}]
pin IB metal2 -4.8 $bias_bus
pin VREFS metal2 -4.8 [dict get $gate_row XMREF]
pin FB metal2 -4.8 [dict get $gate_row XMFB]
pin GATE metal2 59.3 $mirror_gate
pin VREFH metal2 59.3 $resistor_track
pin VSENSE metal5 -5.4 $cap_y

# Write the cells drawn here only, because writeall force also tries Magic's empty start-up cell
writeall modified
quit -noprompt
