# Power-good comparator layout

# Each generated device has one finger, a gate contact on top and its terminals on Metal1 only, so that
# Metal2 tracks and Metal3 columns can cross it. Its left contact is taken as the drain. Metal1 stubs run
# from the gates up and from the diffusions down to the tracks, and a net that reaches more than one
# channel joins its tracks on one Metal3 column.

drc off
units microns
load ldo_pgood
set pitch 0.6
set gap 1.0
set margin 0.6
set band 0.44

# Paint one rectangle
proc paint_rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# Place one generated device with its origin at x y
proc place {name type w l x y} {
    global generated
    set key "$type $w $l"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    }
    box 0 0 0 0
    getcell $generated($key) child 0 0 parent [format %.3f $x] [format %.3f $y]
    identify $name
}

# Drop a Metal1 to Metal2 via
proc via1_at {x y} {
    paint_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Drop a Metal2 to Metal3 via
proc via2_at {x y} {
    paint_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a tap ring
proc ring {type inner_left inner_bottom inner_right inner_top} {
    global band
    set contact [dict get {hvpsd hvpsc hvnsd hvnsc} $type]
    set x1 [expr {$inner_left - $band}]
    set y1 [expr {$inner_bottom - $band}]
    set x2 [expr {$inner_right + $band}]
    set y2 [expr {$inner_top + $band}]
    # Metal1 covers the whole band, because a contact's own Metal1 lacks the overlap that M1.c1 asks for.
    foreach {layer inset} [list $type 0 metal1 0 $contact 0.07] {
        set a [expr {$band - $inset}]
        paint_rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + $a}]
        paint_rect $layer [expr {$x1 + $inset}] [expr {$y2 - $a}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        paint_rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x1 + $a}] [expr {$y2 - $inset}]
        paint_rect $layer [expr {$x2 - $a}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# List groups: row, type, tap net, then name w l drain gate source
set groups {
    {0 pmos VIN {
        XDUMMY_MIRROR_L 1 4 VIN VIN VIN
        XMIRROR_DIODE 1 4 MIRROR MIRROR VIN
        XMIRROR_OUT 1 4 OUT_H MIRROR VIN
        XDUMMY_MIRROR_R 1 4 VIN VIN VIN
        XPULL 0.5 0.5 OUT_H BIAS_EN_H VIN
        XINV1P 1 0.5 OUT_HB OUT_H VIN
        XINV2P 0.5 0.5 OUT_HBB OUT_HB VIN}}
    {0 pmos VDDD {
        XOKP 1 0.5 VIN_OKB VIN_OK VDDD
        XOKGATEP 2 0.5 OUTP VIN_OKB VDDD
        XOUTP 2 0.5 CMP OUT_HBB OUTP}}
    {1 nmos VSS {
        XDUMMY_PAIR_L 2 2 VSS VSS VSS
        XREF_RISE1 2 2 MIRROR VREF SOURCE_RISE
        XSENSE_RISE1 2 2 OUT_H PGR SOURCE_RISE
        XREF_FALL1 2 2 MIRROR VREF SOURCE_FALL
        XSENSE_FALL1 2 2 OUT_H PGF SOURCE_FALL
        XSENSE_FALL2 2 2 OUT_H PGF SOURCE_FALL
        XREF_FALL2 2 2 MIRROR VREF SOURCE_FALL
        XSENSE_RISE2 2 2 OUT_H PGR SOURCE_RISE
        XREF_RISE2 2 2 MIRROR VREF SOURCE_RISE
        XDUMMY_PAIR_R 2 2 VSS VSS VSS}}
    {2 nmos VSS {
        XSTEER_RISE 2 0.5 SOURCE_RISE OUT_HBB TAIL
        XSTEER_FALL 2 0.5 SOURCE_FALL OUT_HB TAIL
        XINV1N 0.3 4 OUT_HB OUT_H VSS
        XINV2N 0.5 0.5 OUT_HBB OUT_HB VSS
        XOKN 0.5 0.5 VIN_OKB VIN_OK VSS
        XOKGATEN 0.5 0.5 CMP VIN_OKB VSS
        XOUTN 0.5 0.5 CMP OUT_HBB VSS}}
    {3 nmos VSS {
        XDUMMY_TAIL_L 2 4 VSS VSS VSS
        XTAIL1 2 4 TAIL IB VSS
        XTAIL2 2 4 TAIL IB VSS
        XDIODE 2 4 IB IB VSS
        XTAIL3 2 4 TAIL IB VSS
        XTAIL4 2 4 TAIL IB VSS
        XDUMMY_TAIL_R 2 4 VSS VSS VSS}}
}

# Place every group
set row -1
set channel 0
set tracks {}
set extents {}
set lowest 0.0
foreach group $groups {
    lassign $group group_row type tap devices
    set well [expr {$type eq "pmos" ? 0.62 : 0.0}]
    set wmax 0.0
    set width [expr {2 * $margin - $gap}]
    set gate_nets {}
    set diffusion_nets {}
    foreach {name w l drain gate source} $devices {
        set wmax [expr {max($wmax, $w)}]
        set width [expr {$width + $l + 0.68 + $gap}]
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        foreach net [list $drain $source] {
            if {$net ni $diffusion_nets} {lappend diffusion_nets $net}
        }
    }

    # Start a row below the last one
    # NMOS rows share one ring band, while an N-well keeps 1 um from the substrate ties below it.
    if {$group_row != $row} {
        if {$row < 0} {
            set inner_top [expr {-$band - $well}]
        } elseif {$previous_type eq "nmos"} {
            set inner_top $lowest
        } else {
            set inner_top [expr {$lowest - 1.0 - $band}]
        }
        set inner_left [expr {$band + $well}]
        set row $group_row
        set row_top $inner_top
    } else {
        set inner_left [expr {$outer_right + 2.0 + $well + $band}]
        set inner_top $row_top
    }
    set inner_right [expr {$inner_left + $width}]

    # Size the channels
    set gate_track0 [expr {$inner_top - $margin - 0.15 - ([llength $gate_nets] - 1) * $pitch}]
    set row_y [expr {$gate_track0 - 0.45 - 0.275 - $wmax / 2}]
    set diffusion_track0 [expr {$row_y - $wmax / 2 - 0.275 - 0.45}]
    set inner_bottom [expr {$diffusion_track0 - ([llength $diffusion_nets] - 1) * $pitch - 0.15 - $margin}]

    # Place devices and stubs
    set x [expr {$inner_left + $margin}]
    foreach {name w l drain gate source} $devices {
        set x [expr {$x + $l / 2 + 0.34}]
        place $name $type $w $l $x $row_y
        set contact [expr {$l / 2 + 0.19}]
        set strip_bottom [expr {$row_y - $w / 2 - 0.025}]
        foreach net [list $drain $source] side {-1 1} {
            set stub_x [expr {$x + $side * $contact}]
            set track_y [expr {$diffusion_track0 - [lsearch $diffusion_nets $net] * $pitch}]
            paint_rect metal1 [expr {$stub_x - 0.13}] $track_y [expr {$stub_x + 0.13}] $strip_bottom
            via1_at $stub_x $track_y
            lappend stubs($channel,$net) $stub_x
        }
        set gate_y [expr {$row_y + $w / 2 + 0.125}]
        set track_y [expr {$gate_track0 + [lsearch $gate_nets $gate] * $pitch}]
        paint_rect metal1 [expr {$x - 0.13}] $gate_y [expr {$x + 0.13}] $track_y
        via1_at $x $track_y
        lappend stubs([expr {$channel + 1}],$gate) $x
        set x [expr {$x + $l / 2 + 0.34 + $gap}]
    }

    # Record tracks
    set group_index [llength $extents]
    foreach net $diffusion_nets {
        lappend tracks [list $channel $group_index $tap [expr {$inner_right + $band / 2}] $net \
            [expr {$diffusion_track0 - [lsearch $diffusion_nets $net] * $pitch}]]
    }
    foreach net $gate_nets {
        lappend tracks [list [expr {$channel + 1}] $group_index $tap [expr {$inner_right + $band / 2}] $net \
            [expr {$gate_track0 + [lsearch $gate_nets $net] * $pitch}]]
    }
    incr channel 2

    # Draw the ring and well
    ring [expr {$type eq "nmos" ? "hvpsd" : "hvnsd"}] $inner_left $inner_bottom $inner_right $inner_top
    if {$type eq "pmos"} {
        paint_rect nwell [expr {$inner_left - $band - $well}] [expr {$inner_bottom - $band - $well}] \
            [expr {$inner_right + $band + $well}] [expr {$inner_top + $band + $well}]
    }
    set outer_right [expr {$inner_right + $band + $well}]
    lappend extents [list $row [expr {$inner_left - $band - $well}] $outer_right]
    set lowest [expr {min($lowest, $inner_bottom - $band - $well)}]
    set previous_type $type
}

# Bound each group's columns
# A group that shares its row keeps its tracks 0.6 um clear of its neighbour.
set index 0
foreach extent $extents {
    lassign $extent row left right
    set low -1e9
    set high 1e9
    foreach other $extents {
        lassign $other other_row other_left other_right
        if {$other_row != $row || $other_left == $left} continue
        if {$other_left > $right} {set high [expr {min($high, $other_left - 0.6)}]}
        if {$other_right < $left} {set low [expr {max($low, $other_right + 0.6)}]}
    }
    set column_range($index) [list $low $high]
    incr index
}

# Collect each net's tracks
foreach record $tracks {
    lassign $record channel group tap ring_x net y
    if {$net eq $tap} continue
    lappend net_tracks($net) $record
}

# Place the Metal3 columns
set columns {}
foreach net [lsort [array names net_tracks]] {
    if {[llength $net_tracks($net)] < 2} continue
    set low -1e9
    set high 1e9
    set xs {}
    set bound_xs {}
    set ys {}
    foreach record $net_tracks($net) {
        lassign $record channel group tap ring_x net y
        lassign $column_range($group) range_low range_high
        set low [expr {max($low, $range_low)}]
        set high [expr {min($high, $range_high)}]
        lappend xs {*}$stubs($channel,$net)
        if {$range_low > -1e9 || $range_high < 1e9} {lappend bound_xs {*}$stubs($channel,$net)}
        lappend ys $y
    }
    if {[llength $bound_xs]} {set xs $bound_xs}
    set y_low [tcl::mathfunc::min {*}$ys]
    set y_high [tcl::mathfunc::max {*}$ys]
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    set middle [expr {round(min(max($middle, $low), $high) / 0.005) * 0.005}]
    for {set step 0} {1} {incr step} {
        set x [expr {$middle + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * $pitch}]
        if {$step > 200} {error "no free column for $net"}
        if {$x < $low - 0.001 || $x > $high + 0.001} continue
        set free 1
        foreach column $columns {
            lassign $column other_x other_low other_high
            if {abs($x - $other_x) < $pitch && $y_low < $other_high + $pitch && $y_high > $other_low - $pitch} {
                set free 0
            }
        }
        if {$free} break
    }
    lappend columns [list $x $y_low $y_high]
    set column_x($net) $x
    paint_rect metal3 [expr {$x - 0.15}] [expr {$y_low - 0.15}] [expr {$x + 0.15}] [expr {$y_high + 0.15}]
}

# Draw the Metal2 tracks
set ports {PGR PGF VREF IB BIAS_EN_H VIN_OK CMP VIN VDDD VSS}
foreach record $tracks {
    lassign $record channel group tap ring_x net y
    set xs $stubs($channel,$net)
    set left [tcl::mathfunc::min {*}$xs]
    set right [expr {max([tcl::mathfunc::max {*}$xs], $left + 0.6)}]
    if {$net eq $tap} {
        set right $ring_x
        via1_at $ring_x $y
    } elseif {[info exists column_x($net)]} {
        set left [expr {min($left, $column_x($net))}]
        set right [expr {max($right, $column_x($net))}]
        via2_at $column_x($net) $y
    }
    # Leave room for a port's label clear of the vias
    if {$net in $ports} {
        set left [expr {$left - 0.5}]
    }
    paint_rect metal2 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
    if {$net in $ports} {
        box [format %.3f $left] [format %.3f $y] [format %.3f $left] [format %.3f $y]
        label $net center metal2
        set ports [lsearch -all -inline -not -exact $ports $net]
    }
}

# Write the cell and its devices
# Drop Magic's empty start-up cell first, because writeall would try to save it without a name.
cellname delete (UNNAMED)
select top cell
writeall force
quit -noprompt
