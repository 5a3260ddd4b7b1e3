# Power-good comparator layout

drc off

# Draw in microns
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Metal1 to Metal2 via with 0.3 um pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via between metal levels with 0.4 um pads, for the capacitor stacks
proc via {level x y} {
    foreach layer [list metal$level metal[expr {$level + 1}]] {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Tap ring 0.44 wide outside the inner box, metal1 over the whole band
# A contact's own metal1 lacks the overlap that M1.c1 asks for, so the band carries it.
proc ring {diffusion x1 y1 x2 y2} {
    set contact [dict get {hvpsd hvpsc hvnsd hvnsc} $diffusion]
    set band 0.44
    foreach {layer inset} [list $diffusion 0 metal1 0 $contact 0.07] {
        set a [expr {$x1 - $band + $inset}]
        set b [expr {$y1 - $band + $inset}]
        set c [expr {$x2 + $band - $inset}]
        set d [expr {$y2 + $band - $inset}]
        set width [expr {$band - 2 * $inset}]
        rect $layer $a $b $c [expr {$b + $width}]
        rect $layer $a [expr {$d - $width}] $c $d
        rect $layer $a $b [expr {$a + $width}] $d
        rect $layer [expr {$c - $width}] $b $c $d
    }
}

# Well around a PMOS ring
proc well {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 1.06}] [expr {$y1 - 1.06}] [expr {$x2 + 1.06}] [expr {$y2 + 1.06}]
}

# Record an x that the track of a net at one height must reach
proc reach {net y x} {
    global tracks
    lappend tracks([list $net $y]) $x
}

# Tie a supply track to its ring
proc tie {net y x} {
    reach $net $y $x
    via1 $x $y
}

# Run a port's track out to its label
proc pin {net y x} {
    global pins
    reach $net $y $x
    lappend pins $net $x $y
}

# Place one generated device and run its terminals to the tracks of its group
# Each device has one finger with its gate contact on the side of the group's gate tracks
# and its diffusions on Metal1 only. The left diffusion, the gate and the right diffusion take
# the nets given; "-" ties a terminal to the gate contact, "=" ties the left diffusion to it, and "~"
# leaves a diffusion to a jumper.
proc device {name type w l x y left gate right} {
    global generated side gate_tracks diffusion_tracks
    set key "$type $w $l $side"
    if {![info exists generated($key)]} {
        set top [expr {$side eq "top"}]
        set generated($key) [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 \
            topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0]
    }
    box values 0 0 0 0
    getcell $generated($key) child 0 0 parent [um $x] [um $y]
    identify $name

    # Terminal geometry of the generator
    set up [expr {$side eq "top" ? 1 : -1}]
    set contact_y [expr {$y + $up * ($w / 2 + 0.125)}]
    set strip_far [expr {$y - $up * ($w / 2 + 0.025)}]
    set strip_near [expr {$y + $up * ($w / 2 - 0.165)}]
    set strip_x [expr {$l / 2 + 0.19}]

    # Tie dummy and diode terminals to the gate contact
    if {"-" in [list $left $gate $right]} {
        rect metal1 [expr {$x - $strip_x - 0.13}] [expr {min($contact_y + $up * 0.08, $strip_near - $up * 0.1)}] \
            [expr {$x + $strip_x + 0.13}] [expr {max($contact_y + $up * 0.08, $strip_near - $up * 0.1)}]
    }
    if {$left eq "="} {
        rect metal1 [expr {$x - $strip_x - 0.13}] [expr {min($contact_y + $up * 0.08, $strip_near - $up * 0.1)}] \
            [expr {$x - $l / 2 + 0.3}] [expr {max($contact_y + $up * 0.08, $strip_near - $up * 0.1)}]
    }

    # Run each terminal to its track
    foreach net [list $left $right] offset [list -$strip_x $strip_x] {
        if {$net in {- = ~}} continue
        set track [dict get $diffusion_tracks $net]
        set stub_x [expr {$x + $offset}]
        set end [expr {$strip_far + $up * 0.1}]
        rect metal1 [expr {$stub_x - 0.13}] [expr {min($track, $end)}] [expr {$stub_x + 0.13}] [expr {max($track, $end)}]
        via1 $stub_x $track
        reach $net $track $stub_x
    }
    if {$gate ne "-"} {
        set track [dict get $gate_tracks $gate]
        rect metal1 [expr {$x - 0.13}] [expr {min($track, $contact_y)}] [expr {$x + 0.13}] [expr {max($track, $contact_y)}]
        via1 $x $track
        reach $gate $track $x
    }
}

# Join two neighbouring diffusions on Metal1 beyond their far ends
proc jumper {x1 x2 y} {
    rect metal1 [expr {$x1 - 0.13}] [expr {$y - 0.15}] [expr {$x2 + 0.13}] [expr {$y + 0.15}]
}

# Metal3 column with a via to each track of its net at the listed heights
proc column {net x ys} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    foreach y $ys {
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        reach $net $y $x
    }
}

# Write a GDS holding one cell of rectangles
# Magic draws rhigh without its nSD and EXTBlock layers, so they come from a read-only cell.
proc gds_record {type datatype {payload ""}} {
    return [binary format Scc [expr {4 + [string length $payload]}] $type $datatype]$payload
}

proc gds_real {value} {
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    return [binary format W [expr {($exponent << 56) | wide(round($value * 2 ** 56))}]]
}

proc write_gds {path cell boxes} {
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set name [expr {[string length $cell] % 2 ? "$cell\0" : $cell}]
    set data [gds_record 0 2 [binary format S 600]][gds_record 1 2 $stamp][gds_record 2 6 $name]
    append data [gds_record 3 5 [gds_real 1e-3][gds_real 1e-9]][gds_record 5 2 $stamp][gds_record 6 6 $name]
    foreach {layer datatype x1 y1 x2 y2} $boxes {
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append data [gds_record 8 0][gds_record 13 2 [binary format S $layer]] \
            [gds_record 14 2 [binary format S $datatype]][gds_record 16 3 [binary format I10 $points]][gds_record 17 0]
    }
    append data [gds_record 7 0][gds_record 4 0]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# Read the filter resistor's missing layers
# nSD and EXTBlock cover the resistor's poly grown by 0.18 um, as the kit's rhigh cell draws them.
set filter_x -12.5
set filter_y 6.93
set marks [list 7 0 [expr {$filter_x - 1.9}] [expr {$filter_y - 9.86}] [expr {$filter_x + 1.9}] [expr {$filter_y + 9.86}]]
lappend marks 111 0 {*}[lrange $marks 2 5]
write_gds [file join [pwd] ldo_pgood_marks.gds] ldo_pgood_marks $marks
gds readonly true
gds read [file join [pwd] ldo_pgood_marks.gds]
load ldo_pgood
box values 0 0 0 0
getcell ldo_pgood_marks child 0 0 parent 0 0

# Pairs: dummy, rise and fall pairs cross-coupled, dummy
# Gate tracks below the row: VSS, PGR, VSS, PGF, VSS, REF_HELD, so that PGR and PGF see the same
# neighbours. The held reference lies beyond a VSS track, because a track beside PGR and PGF
# raised it by 11 mV as they ramped at wake-up. Every track runs from dummy to dummy, and the
# Metal3 columns leave over the dummies.
set side bottom
set gate_tracks {VSS -1.9 PGR -2.45 VSS -3.0 PGF -3.55 VSS -4.1 REF_HELD -4.65}
set diffusion_tracks {SOURCE_RISE 1.7 MIRROR 2.3 SOURCE_FALL 2.9 OUT_H 3.5}
set index 0
foreach {name left gate right} {
    XDUMMY_PAIR_L - VSS -
    XREF_RISE1 MIRROR REF_HELD SOURCE_RISE
    XSENSE_RISE1 OUT_H PGR SOURCE_RISE
    XREF_FALL1 MIRROR REF_HELD SOURCE_FALL
    XSENSE_FALL1 OUT_H PGF SOURCE_FALL
    XSENSE_FALL2 OUT_H PGF SOURCE_FALL
    XREF_FALL2 MIRROR REF_HELD SOURCE_FALL
    XSENSE_RISE2 OUT_H PGR SOURCE_RISE
    XREF_RISE2 MIRROR REF_HELD SOURCE_RISE
    XDUMMY_PAIR_R - VSS -
} {
    device $name nmos 2 2 [expr {$index * 3.68}] 0.0 $left $gate $right
    incr index
}
foreach {net y} [concat $gate_tracks $diffusion_tracks] {
    reach $net $y -1.34
    reach $net $y 34.46
}
foreach y {-1.9 -3.0 -4.1} {
    tie VSS $y -5.22
    tie VSS $y 38.82
}
ring hvpsd -5.0 -5.05 38.6 4.25

# Tail: dummy, two units, bias diode, two units, dummy
set side top
set gate_tracks {IB -6.24}
set diffusion_tracks {TAIL -9.7 VSS -10.3}
set index 0
foreach {name left gate right} {
    XDUMMY_TAIL_L VSS - -
    XTAIL1 TAIL IB VSS
    XTAIL2 TAIL IB VSS
    XDIODE = IB VSS
    XTAIL3 TAIL IB VSS
    XTAIL4 TAIL IB VSS
    XDUMMY_TAIL_R VSS - -
} {
    device $name nmos 2 4 [expr {-0.48 + $index * 5.68}] -8.0 $left $gate $right
    incr index
}
tie VSS -10.3 -5.22
tie VSS -10.3 38.82
ring hvpsd -5.0 -11.05 38.6 -5.49

# Mirror: dummy, diode, output, output, diode, dummy
# VIN runs between the drain tracks, and the sources between them over the pairs, to keep the
# decision on OUT_H off the mirror's gate.
set side bottom
set gate_tracks {MIRROR 7.5}
set diffusion_tracks {MIRROR 9.3 VIN 9.9 OUT_H 10.5}
set index 0
foreach {name left gate right} {
    XDUMMY_MIRROR_L VIN - -
    XMIRROR_DIODE1 MIRROR MIRROR VIN
    XMIRROR_OUT1 OUT_H MIRROR VIN
    XMIRROR_OUT2 OUT_H MIRROR VIN
    XMIRROR_DIODE2 MIRROR MIRROR VIN
    XDUMMY_MIRROR_R VIN - -
} {
    device $name pmos 0.5 4 [expr {$index * 6.624}] 8.45 $left $gate $right
    incr index
}
foreach {net y} {MIRROR 7.5 MIRROR 9.3 VIN 9.9 OUT_H 10.5} {
    reach $net $y -2.34
    reach $net $y 35.46
}
tie VIN 9.9 -3.16
tie VIN 9.9 36.28
ring hvnsd -2.94 6.75 36.06 11.25
well -2.94 6.75 36.06 11.25

# Logic on VSS: steering switches, first inverters, latch, output stage
set side top
set gate_tracks {OUT_HBB 24.3 OUT_HB 24.9 OUT_H 25.5 BIAS_EN_H 26.1 BIAS_OFF 26.7 SEEN_B 27.3 SEEN 27.9
    VIN_OKB 28.5 VIN_OK 29.1}
set diffusion_tracks {VSS 14.55 SOURCE_RISE 15.15 SOURCE_FALL 15.75 TAIL 16.35 OUT_HB 16.95 OUT_HBB 17.55
    BIAS_OFF 18.15 SEEN 18.75 SEEN_B 19.35 TRACK 19.95 CMP 20.55 VIN_OKB 21.15}
foreach {name w l x left gate right} {
    XSTEER_RISE 2 0.5 0.0 SOURCE_RISE OUT_HBB TAIL
    XSTEER_FALL 2 0.5 2.2 TAIL OUT_HB SOURCE_FALL
    XINV1N 0.3 4 6.2 OUT_HB OUT_H VSS
    XINV2N 0.5 0.5 10.2 OUT_HBB OUT_HB VSS
    XBIAS_OFFN 0.5 0.5 12.4 BIAS_OFF BIAS_EN_H VSS
    XSEEN_N1 0.5 0.5 14.6 SEEN BIAS_OFF VSS
    XSEEN_N2 0.5 0.5 16.8 SEEN SEEN_B VSS
    XSEEN_BN1 0.5 0.5 19.0 SEEN_B OUT_HB VSS
    XSEEN_BN2 0.5 0.5 21.2 SEEN_B SEEN VSS
    XTRACK_N1 0.5 0.5 23.4 TRACK BIAS_EN_H ~
    XTRACK_N2 0.5 0.5 25.6 ~ SEEN_B VSS
    XOUTN 0.5 0.5 27.8 CMP OUT_HBB VSS
    XOKGATEN 0.5 0.5 30.0 CMP VIN_OKB VSS
    XOKN 0.5 0.5 32.2 VIN_OKB VIN_OK VSS
} {
    device $name nmos $w $l $x 22.65 $left $gate $right
}
tie VSS 14.55 -5.22
tie VSS 14.55 38.82
jumper 23.84 25.16 22.4
ring hvpsd -5.0 13.8 38.6 29.85

# Logic on VIN
set side bottom
set gate_tracks {BIAS_EN_H 33.1 OUT_H 33.7 OUT_HB 34.3 BIAS_OFF 34.9 SEEN_B 35.5 SEEN 36.1}
set diffusion_tracks {OUT_HB 38.3 OUT_H 38.9 OUT_HBB 39.5 BIAS_OFF 40.1 SEEN 40.7 SEEN_B 41.3 TRACK 41.9 VIN 42.5}
foreach {name w x left gate right} {
    XINV1P 1 0.0 OUT_HB OUT_H VIN
    XINV2P 0.5 2.2 OUT_HBB OUT_HB VIN
    XPULL 0.5 4.4 OUT_H BIAS_EN_H VIN
    XBIAS_OFFP 0.5 6.6 BIAS_OFF BIAS_EN_H VIN
    XSEEN_P1 0.5 8.8 VIN BIAS_OFF ~
    XSEEN_P2 0.5 11.0 ~ SEEN_B SEEN
    XSEEN_BP1 0.5 13.2 VIN OUT_HB ~
    XSEEN_BP2 0.5 15.4 ~ SEEN SEEN_B
    XTRACK_P1 0.5 17.6 TRACK BIAS_EN_H VIN
    XTRACK_P2 0.5 19.8 TRACK SEEN_B VIN
} {
    device $name pmos $w 0.5 $x 37.3 $left $gate $right
}
jumper 9.24 10.56 37.625
jumper 13.64 14.96 37.625
tie VIN 42.5 -1.62
tie VIN 42.5 21.22
ring hvnsd -1.4 32.35 21.0 43.25
well -1.4 32.35 21.0 43.25

# Output stage on VDDD, in a well of its own
set gate_tracks {OUT_HBB 33.1 VIN_OKB 33.1 VIN_OK 33.1}
set diffusion_tracks {CMP 38.9 VIN_OKB 39.5 VDDD 40.1}
foreach {name w x left gate right} {
    XOUTP 2 27.8 CMP OUT_HBB ~
    XOKGATEP 2 30.0 ~ VIN_OKB VDDD
    XOKP 1 32.2 VIN_OKB VIN_OK VDDD
} {
    device $name pmos $w 0.5 $x 37.3 $left $gate $right
}
jumper 28.24 29.56 38.3
tie VDDD 40.1 26.18
tie VDDD 40.1 33.62
ring hvnsd 26.4 32.35 33.4 40.85
well 26.4 32.35 33.4 40.85

# Hold switch, in a ring of its own beside the pairs
set side top
set gate_tracks {TRACK 0.0}
set diffusion_tracks {REF_FILTER -3.1 REF_HELD -4.65}
device XHOLD_SWITCH nmos 0.5 0.5 -8.0 -1.0 REF_FILTER TRACK REF_HELD
ring hvpsd -9.19 -5.05 -6.81 0.75
rect metal1 -6.47 -5.49 -5.34 -5.05

# Join the VSS rings around the mirror's well
rect metal1 -5.44 4.25 -5.0 13.8
rect metal1 38.6 4.25 39.04 13.8

# Filter resistor: four segments of 18.5 um in series, both ends at the bottom
box values 0 0 0 0
magic::gencell sg13g2::rhigh XHOLD_FILTER w 0.5 l 18.5 nx 4 guard 0 bar 0 vias 0
set cell [instance list celldef XHOLD_FILTER]
select cell XHOLD_FILTER
delete
getcell $cell child 0 0 parent [um $filter_x] [um $filter_y]
identify XHOLD_FILTER
select clear
set filter_top [expr {$filter_y + 9.53}]
set filter_bottom [expr {$filter_y - 9.53}]
foreach {first y} [list -13.97 $filter_top -12.99 $filter_bottom -12.01 $filter_top] {
    rect metal1 [expr {$first - 0.23}] [expr {$y - 0.15}] [expr {$first + 1.21}] [expr {$y + 0.15}]
}
rect metal1 -14.1 -3.85 -13.84 $filter_bottom
via1 -13.97 -3.7
rect metal1 -11.16 -3.25 -10.9 $filter_bottom
via1 -11.03 -3.1
reach REF_FILTER -3.1 -11.03
reach VREF -3.7 -13.97

# Hold capacitor over the tail, the pairs and the mirror, top plate (TopMetal1) to REF_HELD
# The bottom plate (Metal5) is VSS, so it shields REF_HELD from everything below. It is centred on
# the pairs, so the two halves of each pair are covered alike, in mirror image.
set cap_x 16.56
set cap_y -0.4
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim XHOLD_CAP w 25.8 l 25.8
set cell [instance list celldef XHOLD_CAP]
select cell XHOLD_CAP
delete
getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]
identify XHOLD_CAP
select clear

# Stack REF_HELD from its column up to the top plate
set stack_y -8.0
via 2 -7.0 $stack_y
rect metal3 -7.15 $stack_y -6.85 -4.5
rect metal2 -7.15 -4.8 -6.85 -4.5
rect via2 -7.1 -4.75 -6.9 -4.55
reach REF_HELD -4.65 -7.0
rect metal3 -7.8 [expr {$stack_y - 0.2}] -6.8 [expr {$stack_y + 0.2}]
via 3 -7.6 $stack_y
rect metal4 -8.4 [expr {$stack_y - 0.2}] -7.4 [expr {$stack_y + 0.2}]
via 4 -8.2 $stack_y
rect metal5 -10.2 [expr {$stack_y - 1.0}] -7.8 [expr {$stack_y + 1.0}]
rect via5 -9.71 [expr {$stack_y - 0.31}] -9.09 [expr {$stack_y + 0.31}]
rect metal6 -10.2 [expr {$stack_y - 1.0}] [expr {$cap_x - 11.66}] [expr {$stack_y + 1.0}]

# Stack the bottom plate down to the ring band between the pairs and the tail
set plate_y -5.27
via 1 10.0 $plate_y
via 2 10.6 $plate_y
via 3 11.2 $plate_y
via 4 11.8 $plate_y
rect metal2 9.8 [expr {$plate_y - 0.2}] 10.8 [expr {$plate_y + 0.2}]
rect metal3 10.4 [expr {$plate_y - 0.2}] 11.4 [expr {$plate_y + 0.2}]
rect metal4 11.0 [expr {$plate_y - 0.2}] 12.0 [expr {$plate_y + 0.2}]

# Columns between the rows
# Those that start at the pairs leave over the pairs' dummies.
column MIRROR -0.6 {2.3 7.5 9.3}
column SOURCE_RISE 0.6 {1.7 15.15}
column SOURCE_FALL 32.52 {2.9 15.75}
column TAIL 33.12 {-9.7 16.35}
column OUT_H 33.72 {3.5 10.5 25.5}
column OUT_HB 1.1 {16.95 24.9 34.3 38.3}
column OUT_H 3.3 {25.5 33.7 38.9}
column OUT_HBB 7.7 {17.55 24.3 39.5}
column BIAS_OFF 9.9 {18.15 26.7 34.9 40.1}
column BIAS_EN_H 12.1 {26.1 33.1}
column SEEN 14.3 {18.75 27.9 36.1 40.7}
column SEEN_B 16.5 {19.35 27.3 35.5 41.3}
column TRACK 18.7 {19.95 41.9}
column TRACK -8.0 {0.0 19.95}
column CMP 26.9 {20.55 38.9}
column OUT_HBB 27.8 {24.3 33.1}
column VIN_OKB 30.0 {21.15 28.5 33.1 39.5}
column VIN_OK 32.2 {29.1 33.1}
column VIN -4.4 {9.9 42.5}

# Block metal fill over the pairs, the tail, the mirror and the filter
# Magic's fillblock is the kit's NoMetFiller layer and sits on a plane that the extraction ignores.
foreach area [list {-5.44 -11.49 39.04 4.69} {-4.0 5.69 37.12 12.31} [lrange $marks 2 5]] {
    rect fillblock {*}$area
}

# Take the ports to the edges
pin PGR -2.45 39.8
pin PGF -3.55 39.8
pin IB -6.24 39.8
pin VSS -10.3 39.8
pin VIN 9.9 39.8
pin CMP 20.55 39.8
pin BIAS_EN_H 26.1 39.8
pin VIN_OK 29.1 39.8
pin VDDD 40.1 39.8
pin VREF -3.7 -14.8

# Draw every track over the x it must reach, at least 0.6 um long
foreach key [array names tracks] {
    lassign $key net y
    set left [tcl::mathfunc::min {*}$tracks($key)]
    set right [expr {max([tcl::mathfunc::max {*}$tracks($key)], $left + 0.3)}]
    rect metal2 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
}
foreach {net x y} $pins {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c metal2
}

# Write the cell and its devices
# Drop Magic's empty start-up cell first, because writeall would try to save it without a name.
cellname delete (UNNAMED)
select top cell
writeall force
quit -noprompt
