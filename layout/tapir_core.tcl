# tapir_core layout, built by make layout

units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Cuts are drawn 0.2 um square, with 0.05 um of metal on every side
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via1 {x y} { via via1 metal1 metal2 $x $y }
proc via2 {x y} { via via2 metal2 metal3 $x $y }
# A stack's Metal2 pad is stretched to the minimum area (M2.d)
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# Straight lines, 0.3 um wide unless given
proc hline {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}
proc vline {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Substrate or well tie: diffusion 0.6 um high, one row of contacts, Metal1 0.4 um high
proc tie {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.2}] [expr {$x2 - 0.05}] [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# Kit device generators, drawn without vias so that the wiring below owns Metal2 and up.
# magic::gencell cannot place an instance without a layout window (-dnull), so each device cell
# is made with gencell_makecell and placed with getcell.
proc device {kind args} {
    set parameters [dict merge [sg13g2::${kind}_defaults] $args \
                        {viasrc 0 viadrn 0 viagate 0 guard 0}]
    set parameters [sg13g2::${kind}_check $parameters]
    return [magic::gencell_makecell sg13g2::$kind {*}$parameters]
}

# Every generated cell is centred on its origin. The orientations used are plain, mirrored (h),
# turned a quarter clockwise (90) and turned and mirrored (90h).
proc place {cell name x y {orientation ""}} {
    load $cell
    select top cell
    lassign [box values] left bottom right top
    load tapir_core
    select top cell
    select clear
    switch -- $orientation {
        ""      { set corner [list $left $bottom] }
        h       { set corner [list [expr {-$right}] $bottom] }
        90      { set corner [list $bottom [expr {-$right}]] }
        90h     { set corner [list [expr {-$top}] [expr {-$right}]] }
        default { error "place: orientation $orientation not handled" }
    }
    lassign $corner dx dy
    box values [expr {$x + $dx}] [expr {$y + $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    if {$orientation eq ""} { getcell $cell } else { getcell $cell $orientation }
    identify $name
}

# Distance of a single-finger device's contact strips from its gate, and the height of its
# channel centre, both read from the generated cell's drain label
proc strip_geometry {cell} {
    load $cell
    findlabel D
    lassign [box values] x y
    return [list [expr {abs($x)}] $y]
}

# The kit's generator puts the gate contact of a 0.2 um wide, 0.2 um long NMOS 0.17 um from
# its drain metal (M1.b), so such a device is drawn bare and contacted by hand further out
proc bare_gate {w l} { expr {$w < 0.3 && $l < 0.5} }

# Devices
set source_row [device sg13_lv_pmos w 8 l 4.4 nf 10]
set source_cascode [device sg13_lv_pmos w 16 l 2 nf 2]
set sink_cascode [device sg13_lv_nmos w 8 l 2 nf 2]
set sink_row [device sg13_lv_nmos w 2.1 l 16.8 nf 4]
set sink_dummy [device sg13_lv_nmos w 2.1 l 2 nf 1]

# Switch devices, turned so that their gate contacts face the centre line
set charge_p [device sg13_lv_pmos w 1 l 0.13 nf 2 topc 1 botc 0]
set charge_n [device sg13_lv_nmos w 0.6 l 0.13 nf 2 topc 1 botc 0]
set reset_n [device sg13_lv_nmos w 0.3 l 0.2 nf 1 topc 1 botc 0]

# Controller columns: a PMOS over an NMOS on one gate net, at distance u from the centre line.
# Gate contacts face the routing channel between the rows. Net names are the controller's own
# (its in is the channel's phase, the Schmitt trigger's output). The controller's input inverter
# (xmpin, xmnin) is not among them: it sits in the Schmitt trigger's slot, so that the trigger
# drives a few micrometres of wire and the inverter drives the line to the controller.
set columns {
    xmpout  xmnout  4.5  0.2 1.0 0.5 out_b
    xmpob   xmnob   5.9  0.2 0.5 0.6 run
    xmpoa   xmnoa   7.3  0.2 0.5 0.6 in_b
    xmpph   xmnph   10.1 0.2 0.5 0.3 in_b
    xmpdl1  xmndl1  12.1 1.6 0.3 0.2 phase
    xmpdl2  xmndl2  14.9 1.6 0.3 0.2 delay1
    xmpdl3  xmndl3  17.7 1.6 0.3 0.2 delay2
    xmpdl4  xmndl4  20.5 1.6 0.3 0.2 delay3
    xmpca   xmncc   22.5 0.2 0.5 0.6 phase
    xmpcc   xmncb   23.9 0.2 0.5 0.6 run
    xmpcb   xmnca   25.3 0.2 0.5 0.6 phase_delayed
    xmpchn  xmnchn  26.7 0.2 0.6 0.3 chg_p
    xmpdsp  xmndsp  28.1 0.2 0.6 0.3 dis_n
    xmpda   xmnda   29.5 0.2 1.2 0.3 phase
    xmpdb   xmndc   30.9 0.2 1.2 0.3 rst
    xmpdc   xmndb   32.3 0.2 1.2 0.3 phase_delayed
    xmprun  xmnrun  33.7 0.2 0.5 0.3 run
}
# Schmitt trigger devices, one finger each: instance, W and L in um
set schmitt_sizes {
    xmp1 2.8  1.44
    xmp2 6.85 0.59
    xmp3 2.96 1.03
    xmn2 3.95 1.63
    xmn1 1.3  2.83
    xmn3 3.1  2.73
}

# The input gates face the timing node between the rows, the feedback gates face away from it
set schmitt_cells [dict create]
foreach {name w l} $schmitt_sizes {
    set kind [expr {[string index $name 2] eq "p" ? "pmos" : "nmos"}]
    set contact_below [expr {$name in {xmp1 xmp2 xmn3}}]
    if {[bare_gate $w $l]} { error "Schmitt trigger: $name is too small for the generator's gate contact" }
    set cell [device sg13_lv_$kind w $w l $l nf 1 topc [expr {!$contact_below}] botc $contact_below]
    dict set schmitt_cells $name [list $cell $w $l {*}[strip_geometry $cell]]
}

# The input inverter, in the columns' form, at its place in the slot
set input_inverter {xmpin xmnin 49.6 0.2 0.3 0.2 in}

set logic_cells [dict create]
set strips_of [dict create]
foreach {pname nname u l wp wn gate} [concat $columns $input_inverter] {
    set nmos_head [expr {[bare_gate $wn $l] ? {topc 0 botc 0} : {topc 1 botc 0}}]
    foreach {kind w head} [list pmos $wp {topc 0 botc 1} nmos $wn $nmos_head] {
        if {![dict exists $logic_cells "$kind $w $l"]} {
            set cell [device sg13_lv_$kind w $w l $l nf 1 {*}$head]
            dict set logic_cells "$kind $w $l" $cell
            dict set strips_of $cell [strip_geometry $cell]
        }
    }
}

load tapir_core
select top cell
select clear

# Floor plan, in um about the core's centre line (x = 0). The reference channel is on the left.
set ys 88.0 ;# PMOS source row (XMP1), both channels
set yc 84.0 ;# PMOS cascodes (XMP2)
set yn 66.0 ;# NMOS cascodes (XMN2)
set y1 54.0 ;# NMOS sink rows (XMN1): ref and sense over sense and ref
set y2 48.0
set xc 28.5 ;# cascodes of the reference channel at -xc, of the sense channel at +xc
set top 100.0

set bundle {vdda -2.5 vbp -1.5 vbpc -0.5 vbnc 0.5 vbn 1.5 vssa 2.5}

proc strip {k} { expr {-23.90 + 4.78 * $k} }
proc sink_strip {k} { expr {-34.36 + 17.18 * $k} }

# Source row: dummy, ref, sense, sense, ref, dummy in two-finger slots, sources outermost.
# Strips 0, 1, 3, 5, 7, 9 and 10 are vdda, 2 and 8 ps of ref, 4 and 6 ps of sense.
place $source_row xmp1 0 $ys

set bar_low [expr {$ys + 4.14}]
set bar_high [expr {$ys + 4.60}]
rect metal1 [expr {[strip 1] + 0.21}] $bar_low [expr {[strip 9] - 0.21}] $bar_high

foreach {end finger_side} [list 0 1 10 -1] {
    set x [strip $end]
    rect metal1 [expr {$x - 0.13}] [expr {$ys + 3.8}] [expr {$x + 0.13}] [expr {$ys + 5.4}]
    rect metal1 [expr {min($x, $x + 0.35 * $finger_side)}] [expr {$ys + 3.8}] \
        [expr {max($x, $x + 0.35 * $finger_side)}] [expr {$ys + 4.30}]
}

set y_vdda [expr {$ys + 2.38}]
hline metal2 [expr {[strip 0] - 0.15}] [expr {[strip 10] + 0.15}] $y_vdda 0.36
foreach k {0 1 3 5 7 9 10} { via1 [strip $k] $y_vdda }

# ps tracks: each runs from its own cascode to past the far strip of the other channel, so the
# two are mirror images apart from their height in the row
set y_ps_ref [expr {$ys + 0.65}]
set y_ps_sense [expr {$ys - 0.65}]
hline metal2 [expr {-$xc - 2.53}] [expr {[strip 8] + 0.15}] $y_ps_ref
hline metal2 [expr {[strip 2] - 0.15}] [expr {$xc + 2.53}] $y_ps_sense
foreach x [list [strip 2] [strip 8] [expr {-$xc - 2.38}] [expr {-$xc + 2.38}]] { via1 $x $y_ps_ref }
foreach x [list [strip 4] [strip 6] [expr {$xc - 2.38}] [expr {$xc + 2.38}]] { via1 $x $y_ps_sense }

# n-well and its tie, which is also the vdda rail
rect nwell -32.5 75.0 32.5 [expr {$ys + 6.3}]
set y_ntap [expr {$ys + 5.45}]
tie nsd nsc -31.5 31.5 $y_ntap

# Cascodes, a channel at a time as mirror images: ps on the outer strips, src on the centre one
place $source_cascode xmp2_ref [expr {-$xc}] $yc
place $source_cascode xmp2_sense $xc $yc h
place $sink_cascode xmn2_ref [expr {-$xc}] $yn
place $sink_cascode xmn2_sense $xc $yn h

set y_vbpc 95.18
set y_vbnc 72.18
foreach side {-1 1} {
    set x [expr {$side * $xc}]
    rect metal1 [expr {$x - 2.17}] [expr {$yc + 8.14}] [expr {$x + 2.17}] [expr {$yc + 8.60}]
    via1 $x [expr {$yc + 8.40}]
    vline metal2 $x [expr {$yc + 8.25}] [expr {$y_vbpc + 0.18}]
    rect metal1 [expr {$x - 2.17}] [expr {$yn + 4.14}] [expr {$x + 2.17}] [expr {$yn + 4.60}]
    via1 $x [expr {$yn + 4.40}]
    vline metal2 $x [expr {$yn + 4.25}] [expr {$y_vbnc + 0.18}]
}
hline metal2 [expr {-$xc - 0.15}] [expr {$xc + 0.15}] $y_vbpc 0.36
hline metal2 [expr {-$xc - 0.15}] [expr {$xc + 0.15}] $y_vbnc 0.36

# Mirror outputs, leaving the block at mirrored places towards the switches
set y_src [expr {$yc - 4.0}]
foreach side {-1 1} {
    set x [expr {$side * $xc}]
    via1 $x $y_src
    hline metal2 [expr {min($x, $side * 37.0)}] [expr {max($x, $side * 37.0)}] $y_src
    via1 $x $yn
    hline metal2 [expr {min($x, $side * 37.0)}] [expr {max($x, $side * 37.0)}] $yn
}

# Substrate ties under the NMOS cascodes, strapped down to the sink rows' top tie
foreach side {-1 1} {
    set x [expr {$side * $xc}]
    tie psd psc [expr {$x - 2.9}] [expr {$x + 2.9}] [expr {$yn - 5.0}]
    set x_strap [expr {$x + $side * 2.7}]
    vline metal1 $x_strap [expr {$y1 + 2.75}] [expr {$yn - 5.0}]
}

# ns tracks at the NMOS cascodes, mirror images as the ps tracks are
set y_ns_ref [expr {$yn + 1.65}]
set y_ns_sense [expr {$yn - 1.65}]
hline metal2 [expr {-$xc - 2.53}] 18.33 $y_ns_ref
hline metal2 -18.33 [expr {$xc + 2.53}] $y_ns_sense
foreach x [list [expr {-$xc - 2.38}] [expr {-$xc + 2.38}]] { via1 $x $y_ns_ref }
foreach x [list [expr {$xc - 2.38}] [expr {$xc + 2.38}]] { via1 $x $y_ns_sense }

# Sink rows with short end dummies. The dummies share the rows' end diffusions (vssa) and have
# L = 2 um rather than 16.8 um, which would make each row 104 um long.
foreach {row y} [list 1 $y1 2 $y2] {
    place $sink_row xmn1_row$row 0 $y
    place $sink_dummy xmn1_dummy${row}_left -35.55 $y
    place $sink_dummy xmn1_dummy${row}_right 35.55 $y

    rect metal1 [expr {[sink_strip 0] + 0.21}] [expr {$y + 1.19}] [expr {[sink_strip 4] - 0.21}] [expr {$y + 1.55}]
    foreach side {-1 1} {
        set x [expr {$side * 36.74}]
        rect metal1 [expr {min($x + 0.13 * $side, $x - 0.35 * $side)}] [expr {$y + 0.9}] \
            [expr {max($x + 0.13 * $side, $x - 0.35 * $side)}] [expr {$y + 1.35}]
    }

    set y_vssa [expr {$y - 0.575}]
    hline metal2 -37.45 37.45 $y_vssa 0.35
    foreach x [list -36.74 [sink_strip 0] [sink_strip 2] [sink_strip 4] 36.74] { via1 $x $y_vssa }
}

# Each net's drops from its track: row 1 straight down onto its strip, row 2 beside the strip with
# a short jog. The sense drops run on to the ref track's height, so both nets cross the other's
# track once and have the same length of Metal3.
set y_land1 [expr {$y1 + 0.55}]
set y_land2 [expr {$y2 + 0.55}]
set y_drop_top [expr {$y_ns_ref + 0.15}]
foreach {side track} [list -1 $y_ns_ref 1 $y_ns_sense] {
    set x [expr {$side * 17.18}]
    via2 $x $track
    vline metal3 $x $y_land1 $y_drop_top
    stack $x $y_land1

    set x_drop [expr {-$side * 18.18}]
    set x_strip [expr {-$side * 17.18}]
    via2 $x_drop $track
    vline metal3 $x_drop $y_land2 $y_drop_top
    via2 $x_drop $y_land2
    hline metal2 [expr {min($x_drop, $x_strip)}] [expr {max($x_drop, $x_strip)}] $y_land2
    via1 $x_strip $y_land2
}

# Substrate ties above, between and below the sink rows, joined at both ends on Metal2
set tie_rows [list [expr {$y1 + 2.75}] [expr {($y1 + $y2) / 2}] [expr {$y2 - 2.75}]]
foreach y $tie_rows {
    tie psd psc -37.5 37.5 $y
    foreach x {-37.3 37.3} { via1 $x $y }
}
foreach x {-37.3 37.3} { vline metal2 $x [lindex $tie_rows 2] [lindex $tie_rows 0] }

# Bias bundle from the top edge, vdda and vssa on its outer lines
set ends [dict create vdda $y_ntap vbp [expr {$ys + 4.37}] vbpc $y_vbpc vbnc $y_vbnc \
              vbn [expr {$y2 + 1.37}] vssa [lindex $tie_rows 0]]
foreach {name x} $bundle {
    set end [dict get $ends $name]
    vline metal3 $x [expr {$end - 0.15}] $top
    pin $name metal3 $x [expr {$top - 0.15}]
}
stack [dict get $bundle vdda] $y_ntap
stack [dict get $bundle vbp] [expr {$ys + 4.37}]
via2 [dict get $bundle vbpc] $y_vbpc
via2 [dict get $bundle vbnc] $y_vbnc
stack [dict get $bundle vbn] [expr {$y1 + 1.37}]
stack [dict get $bundle vbn] [expr {$y2 + 1.37}]
stack [dict get $bundle vssa] [lindex $tie_rows 0]

# Switch, controller and Schmitt trigger slot of one channel, drawn in u, the distance from the
# centre line (x = side * u), so that the sense channel is the exact mirror image of the reference
proc at {u} { expr {$::side * $u} }
proc urect {layer u1 y1 u2 y2} { rect $layer [at $u1] $y1 [at $u2] $y2 }
proc uhline {layer u1 u2 y {width 0.3}} { hline $layer [at $u1] [at $u2] $y $width }
proc uvline {layer u y1 y2 {width 0.3}} { vline $layer [at $u] $y1 $y2 $width }
proc uput {cell name u y {turned 0}} {
    set orientation [lindex {{} h 90 90h} [expr {2 * $turned + ($::side > 0)}]]
    place $cell ${name}_$::channel [at $u] $y $orientation
}

# Via1 on a device's contact strip: Metal1 narrowed across the strip to keep clear of the
# gate contact beside it, and lengthened by stretch (up or down) to the minimum area (M1.d)
proc pad_via {u y across_y {stretch 0}} {
    if {$across_y} { set du 0.145; set dy 0.13 } else { set du 0.13; set dy 0.145 }
    urect metal1 [expr {$u - $du}] [expr {$y - $dy + min($stretch, 0)}] [expr {$u + $du}] [expr {$y + $dy + max($stretch, 0)}]
    urect via1 [expr {$u - 0.1}] [expr {$y - 0.1}] [expr {$u + 0.1}] [expr {$y + 0.1}]
    urect metal2 [expr {$u - 0.15}] [expr {$y - 0.15}] [expr {$u + 0.15}] [expr {$y + 0.15}]
}

proc utie {diffusion contact u1 u2 y} {
    set x1 [at $u1]
    set x2 [at $u2]
    tie $diffusion $contact [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $y
}

# Schmitt trigger in its slot: the PMOS row over the timing node and the NMOS row under it, each
# from the slot's inner edge outwards. Every device is a single finger, and each strip is named
# inner or outer by its distance from the centre line.
proc schmitt_trigger {u_vdda y_slot u_out y_out_end y_vdda_end} {
    global schmitt_cells y_node
    set y_pmos 74.45 ;# bottom of the PMOS diffusions
    set y_nmos 71.5  ;# top of the NMOS diffusions
    set u_vssa 59.2
    set gap 0.6

    foreach row {{xmp2 xmp1 xmp3} {xmn3 xmn2 xmn1}} {
        set u_left 47.6
        foreach name $row {
            lassign [dict get $schmitt_cells $name] cell w l offset centre
            set u [expr {$u_left + $offset + 0.15}]
            if {[string index $name 2] eq "p"} {
                set y [expr {$y_pmos + $w / 2 - $centre}]
            } else {
                set y [expr {$y_nmos - $w / 2 - $centre}]
            }
            uput $cell schmitt_$name $u $y
            set gate($name) $u
            set width($name) $w
            set inner($name) [expr {$u - $offset}]
            set outer($name) [expr {$u + $offset}]
            set u_left [expr {$u + $offset + 0.15 + $gap}]
        }
        if {$u_left - $gap > $u_vssa - 0.6} { error "Schmitt trigger: the row $row does not fit its slot" }
    }
    set u_row_end [expr {$u_left - $gap}]

    # The output via on xmn2 and the vssa via on xmp3 sit 1.05 um into the diffusion
    if {$width(xmn2) < 1.4 || $width(xmp3) < 1.4} { error "Schmitt trigger: xmn2 and xmp3 need W of 1.4 um or more" }

    # pstack: xmp2 to xmp1 on Metal1, on to xmp3 on Metal2
    set y_low [expr {$y_pmos + 0.45}]
    urect metal1 [expr {$outer(xmp2) - 0.13}] [expr {$y_low - 0.145}] [expr {$inner(xmp1) + 0.13}] [expr {$y_low + 0.145}]
    pad_via $inner(xmp1) $y_low 0
    pad_via $inner(xmp3) $y_low 0
    uhline metal2 $inner(xmp1) $inner(xmp3) $y_low

    # nstack: xmn3 to xmn2 on Metal1, on to xmn1 on Metal2
    set y_high [expr {$y_nmos - 0.45}]
    urect metal1 [expr {$outer(xmn3) - 0.13}] [expr {$y_high - 0.145}] [expr {$inner(xmn2) + 0.13}] [expr {$y_high + 0.145}]
    pad_via $inner(xmn2) $y_high 0
    pad_via $inner(xmn1) $y_high 0
    uhline metal2 $inner(xmn2) $inner(xmn1) $y_high

    # Timing node: both rows' input gates on Metal1 bars, joined at u_tap and tapped up to Metal3
    set u_tap [expr {($gate(xmp1) + $gate(xmp2) + $gate(xmn1) + $gate(xmn2)) / 4}]
    set ends [list $gate(xmp2) $gate(xmp1) [expr {$u_tap - 0.15}] [expr {$u_tap + 0.15}]]
    urect metal1 [tcl::mathfunc::min {*}$ends] [expr {$y_pmos - 0.5}] [tcl::mathfunc::max {*}$ends] [expr {$y_pmos - 0.22}]
    set ends [list $gate(xmn2) $gate(xmn1) [expr {$u_tap - 0.15}] [expr {$u_tap + 0.15}]]
    urect metal1 [tcl::mathfunc::min {*}$ends] [expr {$y_nmos + 0.22}] [tcl::mathfunc::max {*}$ends] [expr {$y_nmos + 0.5}]
    uvline metal1 $u_tap [expr {$y_nmos + 0.22}] [expr {$y_pmos - 0.22}]
    stack [at $u_tap] $y_node

    # Output: the phase line runs up the slot's inner edge from the input inverter's gate to both
    # drains and both feedback gates
    set y_p3_gate [expr {$y_pmos + $width(xmp3) + 0.45}]
    set y_n3_gate [expr {$y_nmos - $width(xmn3) - 0.45}]
    set y_n2_drain [expr {$y_nmos - 1.05}]
    uvline metal2 $u_out [expr {$y_out_end - 0.15}] [expr {$y_p3_gate + 0.15}]
    pad_via $inner(xmp2) $y_low 0
    uhline metal2 $u_out $inner(xmp2) $y_low
    pad_via $outer(xmn2) $y_n2_drain 0
    uhline metal2 $u_out $outer(xmn2) $y_n2_drain
    urect metal1 [expr {$gate(xmp3) - 0.15}] [expr {$y_p3_gate - 0.31}] [expr {$gate(xmp3) + 0.15}] [expr {$y_p3_gate + 0.15}]
    via1 [at $gate(xmp3)] $y_p3_gate
    uhline metal2 $u_out $gate(xmp3) $y_p3_gate
    urect metal1 [expr {$gate(xmn3) - 0.15}] [expr {$y_n3_gate - 0.15}] [expr {$gate(xmn3) + 0.15}] [expr {$y_n3_gate + 0.31}]
    via1 [at $gate(xmn3)] $y_n3_gate
    uhline metal2 $u_out $gate(xmn3) $y_n3_gate

    # vdda: xmp1 up to the slot's rail, xmn3 from the switch's vdda line down the inner edge,
    # which goes on down to y_vdda_end
    set y_rail 85.2
    urect metal1 [expr {$outer(xmp1) - 0.13}] [expr {$y_pmos + $width(xmp1) - 0.1}] [expr {$outer(xmp1) + 0.13}] $y_rail
    urect metal1 $u_vdda [expr {$y_high - 0.145}] [expr {$inner(xmn3) + 0.13}] [expr {$y_high + 0.145}]
    via1 [at $u_vdda] $y_high
    uvline metal2 $u_vdda $y_vdda_end 74.9

    # vssa: xmn1 down to the slot's rail, xmp3 down the outer edge
    urect metal1 [expr {$outer(xmn1) - 0.13}] $y_slot [expr {$outer(xmn1) + 0.13}] [expr {$y_nmos - $width(xmn1) + 0.1}]
    set y_p3_drain [expr {$y_pmos + 1.05}]
    pad_via $outer(xmp3) $y_p3_drain 0
    uhline metal2 $outer(xmp3) $u_vssa $y_p3_drain
    uvline metal2 $u_vssa $y_slot $y_p3_drain
    via1 [at $u_vssa] $y_slot

    # Substrate tie under the NMOS row, crossed by xmn1's vssa line
    set tallest [tcl::mathfunc::max $width(xmn1) $width(xmn2) $width(xmn3)]
    utie psd psc 47.6 $u_row_end [expr {$y_nmos - $tallest - 1.1}]
}

# A controller column: the PMOS with its diffusion from y_pmos up and the NMOS with its diffusion
# down from y_nmos, their gate contacts joined on Metal1 (a bare NMOS is contacted by hand above
# its diffusion). Returns the distances of the PMOS's and the NMOS's contact strips from the gate.
proc column_pair {pname nname u l wp wn y_pmos y_nmos} {
    global logic_cells strips_of
    set pcell [dict get $logic_cells "pmos $wp $l"]
    set ncell [dict get $logic_cells "nmos $wn $l"]
    lassign [dict get $strips_of $pcell] p_offset p_centre
    lassign [dict get $strips_of $ncell] n_offset n_centre
    uput $pcell $pname $u [expr {$y_pmos + $wp / 2 - $p_centre}]
    uput $ncell $nname $u [expr {$y_nmos - $wn / 2 - $n_centre}]
    set y_gate_bottom [expr {$y_nmos + 0.14}]
    if {[bare_gate $wn $l]} {
        urect poly [expr {$u - 0.1}] $y_nmos [expr {$u + 0.1}] [expr {$y_nmos + 0.5}]
        urect poly [expr {$u - 0.15}] [expr {$y_nmos + 0.2}] [expr {$u + 0.15}] [expr {$y_nmos + 0.5}]
        urect polycont [expr {$u - 0.08}] [expr {$y_nmos + 0.27}] [expr {$u + 0.08}] [expr {$y_nmos + 0.43}]
        set y_gate_bottom [expr {$y_nmos + 0.27}]
    }
    urect metal1 [expr {$u - 0.13}] $y_gate_bottom [expr {$u + 0.13}] [expr {$y_pmos - 0.14}]
    return [list $p_offset $n_offset]
}

# The controller's input inverter in the lower part of the Schmitt trigger's slot, under the NMOS
# row: NMOS over the slot's vssa tie, PMOS above it in an n-well of its own, whose tie takes
# vdda over Metal3 from the line that feeds the trigger's xmn3. The gate is tapped towards the
# centre line onto the trigger's output at u_out, and the drains drop to the slot's bottom and
# across to u_out, where the line to the controller starts. Returns the heights of the gate tap
# and of the well tie.
proc input_inverter {u_out u_vdda y_slot} {
    global input_inverter
    lassign $input_inverter pname nname u l wp wn
    set y_nmos 58.4 ;# top of the NMOS diffusion
    set y_pmos 61.6 ;# bottom of the PMOS diffusion
    set y_tie [expr {$y_pmos + 2.2}]
    set y_tap 60.0
    lassign [column_pair $pname $nname $u $l $wp $wn $y_pmos $y_nmos] p_offset n_offset

    # Gate tapped towards the centre line onto the trigger's output
    urect metal1 [expr {$u_out - 0.15}] [expr {$y_tap - 0.15}] [expr {$u + 0.13}] [expr {$y_tap + 0.15}]
    via1 [at $u_out] $y_tap

    # Sources: NMOS down to the slot's vssa tie, PMOS up to its well tie
    urect metal1 [expr {$u - $n_offset - 0.13}] [expr {$y_slot + 0.2}] [expr {$u - $n_offset + 0.13}] [expr {$y_nmos - 0.045}]
    urect metal1 [expr {$u - $p_offset - 0.13}] [expr {$y_pmos + 0.045}] [expr {$u - $p_offset + 0.13}] [expr {$y_tie - 0.2}]

    # Drains: down on Metal2 and across to u_out above the vssa tie
    set y_across [expr {$y_slot + 1.2}]
    pad_via [expr {$u + $p_offset}] [expr {$y_pmos + 0.19}] 0 0.12
    uvline metal2 [expr {$u + $p_offset}] $y_across [expr {$y_pmos + 0.19}]
    pad_via [expr {$u + $n_offset}] [expr {$y_nmos - 0.19}] 0 -0.12
    uvline metal2 [expr {$u + $n_offset}] $y_across [expr {$y_nmos - 0.19}]
    uhline metal2 [expr {$u_out - 0.15}] [expr {$u + max($p_offset, $n_offset) + 0.15}] $y_across

    # N-well and its tie, fed from the vdda line at u_vdda over Metal3
    urect nwell [expr {$u - 1.3}] [expr {$y_pmos - 0.6}] [expr {$u + 1.3}] [expr {$y_tie + 0.7}]
    utie nsd nsc [expr {$u - 0.9}] [expr {$u + 0.9}] $y_tie
    stack [at [expr {$u - 0.6}]] $y_tie
    uhline metal3 [expr {$u_vdda - 0.15}] [expr {$u - 0.45}] $y_tie
    via2 [at $u_vdda] $y_tie
    return [list $y_tap $y_tie]
}

proc channel {side_sign name} {
    global columns charge_p charge_n reset_n y_src yn y_node y_ntap
    set ::side $side_sign
    set ::channel $name

    # Controller rows: vssa tie, NMOS row (gate tops at y_nmos), channel, PMOS row (gate
    # bottoms at y_pmos), vdda tie
    set y_vssa 30.4
    set y_nmos 32.0
    set y_pmos 38.8
    set y_vdda 41.0
    set y_slot 50.0
    # Metal3 tracks of the routing channel. The input track (in_b, from the input inverter in the
    # Schmitt trigger's slot) lies between phase, which follows it, and run, which is quiet while
    # the channel runs, so no output edge couples into it.
    set tracks [dict create \
        out_b 37.9 delay1 37.9 delay2 37.9 delay3 37.9 rst 37.9 \
        phase_delayed 37.3 phase 36.7 in_b 36.1 run 35.5 \
        chg_p 34.9 chg_n 34.3 dis_p 33.7 dis_n 33.1]

    # Switch gate lines leave the channel at these u and run up beside the mirror. They are
    # 1.2 um apart because at 0.6 um each line had 8 fF to its neighbours.
    set exits [dict create rst 37.9 dis_n 39.1 dis_p 40.3 chg_n 41.5 chg_p 42.7 in_b 47.5]

    set points [dict create]
    set index 0
    foreach {pname nname u l wp wn gate} $columns {
        lassign [column_pair $pname $nname $u $l $wp $wn $y_pmos $y_nmos] p_offset n_offset
        set column($index) [list $u $p_offset $n_offset]
        incr index

        # Gate tapped beside the column towards the centre
        set u_gate [expr {$u - ($l > 1 ? 0.5 : 0.3)}]
        set y_track [dict get $tracks $gate]
        urect metal1 [expr {$u_gate - 0.15}] [expr {$y_track - 0.15}] [expr {$u + 0.13}] [expr {$y_track + 0.15}]
        stack [at $u_gate] $y_track
        dict lappend points $gate $u_gate
    }

    # Contact strips of each column: left is towards the centre line. A rail name straps the
    # strip to its tie, a signal drops to its track, and "next" joins the strip on Metal1 to the
    # left strip of the next column (the inner nodes of the series stacks).
    set strips {
        0 p right out   0 n right out
        1 p right out_b 1 n right next
        2 p right out_b 2 n right out_b
        3 p right phase 3 n right phase
        4 p right delay1 4 n right delay1
        5 p right delay2 5 n right delay2
        6 p right delay3 6 n right delay3
        7 p right phase_delayed 7 n right phase_delayed
        8 p right chg_p 8 p right next 8 n right next
        9 p right vdda 9 n right next
        10 p right chg_p 10 n right chg_p
        11 p right chg_n 11 n right chg_n
        12 p right dis_p 12 n right dis_p
        13 p right next 13 n right dis_n 13 n right next
        14 p right next 14 n right vssa
        15 p right dis_n 15 n right dis_n
        16 p right rst 16 n right rst
    }
    set joined {}
    foreach {index row end net} $strips {
        if {$net eq "next"} { lappend joined "[expr {$index + 1}] $row" }
    }
    for {set index 0} {$index < [llength $columns] / 7} {incr index} {
        foreach row {p n} {
            if {"$index $row" ni $joined} {
                lappend strips $index $row left [expr {$row eq "p" ? "vdda" : "vssa"}]
            }
        }
    }

    foreach {index row end net} $strips {
        lassign $column($index) u p_offset n_offset
        set offset [expr {$row eq "p" ? $p_offset : $n_offset}]
        set u_strip [expr {$end eq "left" ? $u - $offset : $u + $offset}]
        if {$row eq "p"} {
            set y_via [expr {$y_pmos + 0.19}]
            set y_inner [expr {$y_pmos + 0.045}]
            set stretch 0.12
        } else {
            set y_via [expr {$y_nmos - 0.19}]
            set y_inner [expr {$y_nmos - 0.045}]
            set stretch -0.12
        }
        switch -- $net {
            vdda { urect metal1 [expr {$u_strip - 0.13}] $y_inner [expr {$u_strip + 0.13}] [expr {$y_vdda - 0.2}] }
            vssa { urect metal1 [expr {$u_strip - 0.13}] $y_inner [expr {$u_strip + 0.13}] [expr {$y_vssa + 0.2}] }
            next {
                lassign $column([expr {$index + 1}]) u_next p_next n_next
                set u_end [expr {$u_next - ($row eq "p" ? $p_next : $n_next)}]
                urect metal1 [expr {$u_strip - 0.13}] [expr {$y_via - 0.145}] [expr {$u_end + 0.13}] [expr {$y_via + 0.145}]
            }
            out {
                pad_via $u_strip $y_via 0 $stretch
                uvline metal2 $u_strip 0 $y_via
            }
            default {
                pad_via $u_strip $y_via 0 $stretch
                set y_track [dict get $tracks $net]
                uvline metal2 $u_strip $y_via $y_track
                via2 [at $u_strip] $y_track
                dict lappend points $net $u_strip
            }
        }
    }

    # run enters from the bottom edge, beside the output
    set u_run 3.0
    uvline metal2 $u_run 0 [dict get $tracks run]
    via2 [at $u_run] [dict get $tracks run]
    dict lappend points run $u_run

    # Tracks, each from its first to its last tap or to its exit
    dict for {net y_track} $tracks {
        set taps [dict get $points $net]
        if {[dict exists $exits $net]} {
            lappend taps [dict get $exits $net]
            via2 [at [dict get $exits $net]] $y_track
        }
        uhline metal3 [expr {[tcl::mathfunc::min {*}$taps] - 0.15}] [expr {[tcl::mathfunc::max {*}$taps] + 0.15}] $y_track
    }

    # Controller supplies: vdda tie along the top of the PMOS row, vssa tie under the NMOS row
    urect nwell 3.4 38.2 35.0 41.7
    utie nsd nsc 4.0 34.2 $y_vdda
    uhline metal1 0 35.0 $y_vdda 0.4
    utie psd psc 0 35.0 $y_vssa
    uhline metal1 0 44.35 $y_vssa 0.4

    # Switch: a column of turned devices, gate contacts towards the centre line at u_gate_contact.
    # Source and sink strips are joined on Metal2 over the devices at u_strap, and the timing
    # node strips run out on Metal1 to a spine at u_node, away from the gate lines.
    set u_gate_contact 43.3
    set u_strap [expr {$u_gate_contact + 0.52}]
    set u_node [expr {$u_gate_contact + 1.72}]
    set u_diffusion [expr {$u_gate_contact + 0.29}]
    set u_well_tie [expr {$u_gate_contact + 3.0}]
    set u_ground [expr {$u_gate_contact + 3.1}]
    foreach {cell device y gate} [list $charge_n xmnc 76.8 chg_n $charge_p xmpc 74.7 chg_p \
                                      $charge_p xmpd 72.9 dis_p $charge_n xmnd 70.8 dis_n] {
        set w [expr {$cell eq $charge_p ? 1.0 : 0.6}]
        uput $cell $device [expr {$u_gate_contact + 0.125 + $w / 2}] $y 1
        urect metal1 [expr {$u_gate_contact - 0.08}] [expr {$y - 0.385}] [expr {$u_gate_contact + 0.08}] [expr {$y + 0.385}]
        foreach dy {-0.51 0.51} { pad_via $u_strap [expr {$y + $dy}] 1 }
        urect metal1 $u_diffusion [expr {$y - 0.13}] [expr {$u_node + 0.15}] [expr {$y + 0.13}]
        set gates($gate) $y
    }
    set y_reset 69.2
    uput $reset_n xmnr [expr {$u_gate_contact + 0.275}] $y_reset 1
    urect metal1 $u_diffusion [expr {$y_reset + 0.16}] [expr {$u_node + 0.15}] [expr {$y_reset + 0.42}]
    urect metal1 $u_diffusion [expr {$y_reset - 0.42}] [expr {$u_ground + 0.15}] [expr {$y_reset - 0.16}]
    set gates(rst) $y_reset
    uvline metal1 $u_node [expr {$y_reset + 0.16}] 76.93

    # Gate lines from the controller's tracks up beside the mirror, each ending on its gate
    foreach gate {rst dis_n dis_p chg_n chg_p} {
        set u_line [dict get $exits $gate]
        set y $gates($gate)
        urect metal1 [expr {$u_line - 0.15}] [expr {$y - 0.15}] [expr {$u_gate_contact + 0.08}] [expr {$y + 0.15}]
        via1 [at $u_line] $y
        uvline metal2 $u_line [dict get $tracks $gate] $y
    }

    # Mirror outputs to the strips. snk crosses the gate lines on Metal3.
    uhline metal2 37.0 [expr {$u_strap + 0.15}] $y_src
    uvline metal2 $u_strap [expr {74.7 - 0.66}] $y_src
    uhline metal2 36.9 37.35 $yn
    via2 [at 37.2] $yn
    uhline metal3 37.2 $u_strap $yn
    via2 [at $u_strap] $yn
    uvline metal2 $u_strap $yn [expr {72.9 + 0.66}]

    # Timing node from the spine to the pin, through the Schmitt trigger slot
    stack [at $u_node] $y_node
    uhline metal3 $u_node 60.0 $y_node

    # Switch n-well with its tie beside the spine, and a substrate tie under the reset device
    urect nwell [expr {$u_gate_contact - 0.1}] 71.93 [expr {$u_well_tie + 0.6}] 75.67
    urect nsd [expr {$u_well_tie - 0.3}] 72.4 [expr {$u_well_tie + 0.3}] 75.2
    urect metal1 [expr {$u_well_tie - 0.2}] 72.45 [expr {$u_well_tie + 0.2}] 75.15
    urect nsc [expr {$u_well_tie - 0.15}] 72.5 [expr {$u_well_tie + 0.15}] 75.1
    via1 [at $u_well_tie] 74.9
    uvline metal2 $u_well_tie 74.9 $y_ntap
    utie psd psc [expr {$u_gate_contact + 0.1}] [expr {$u_ground + 0.3}] 67.8
    uvline metal1 $u_ground $y_slot [expr {$y_reset - 0.16}]

    # Schmitt trigger slot, u = 47 to 59.5 and y = 50 to 85.2: vssa tie along the bottom,
    # vdda tie in an n-well along the top, the timing node across at y_node on Metal3
    utie psd psc 47.0 59.0 $y_slot
    uhline metal1 44.05 59.35 $y_slot 0.4
    # The trigger's n-well reaches down to the bottom of the switch's. Where the two overlapped
    # at different heights, the buried layer that the kit's deck derives from NWell had a notch
    # under 1.5 um (NBL.b).
    urect nwell [expr {$u_well_tie - 0.4}] 71.93 59.6 86.0
    utie nsd nsc [expr {$u_well_tie + 0.4}] 59.0 85.2
    uhline metal1 [expr {$u_well_tie - 0.15}] 59.35 85.2 0.4
    via1 [at $u_well_tie] 85.2

    # Supplies: vssa down from the mirror's ties and up to the slot, vdda out along the
    # mirror's n-well tie and down to the switch's well and the slot
    uvline metal2 37.3 $y_vssa 45.25
    via1 [at 37.3] $y_vssa
    uvline metal2 44.2 $y_vssa $y_slot
    via1 [at 44.2] $y_vssa
    via1 [at 44.2] $y_slot
    uhline metal1 31.0 [expr {$u_well_tie + 0.2}] $y_ntap 0.4
    via1 [at $u_well_tie] $y_ntap

    set u_exit [dict get $exits in_b]
    lassign [input_inverter $u_exit $u_well_tie $y_slot] y_gate_tap y_inverter_tie
    schmitt_trigger $u_well_tie $y_slot $u_exit $y_gate_tap $y_inverter_tie

    # Input inverter's output into the controller, and the ports at the bottom edge
    uvline metal2 $u_exit [dict get $tracks in_b] [expr {$y_slot + 1.35}]
    pin run_$name metal2 [at $u_run] 0.15
    pin osc_$name metal2 [at [expr {4.5 + [lindex $column(0) 1]}]] 0.15
}

# Timing node pins at mirrored places on the core's edge, between the mirror outputs
set y_node [expr {($y_src + $yn) / 2}]
hline metal3 -60.0 -59.0 $y_node
hline metal3 59.0 60.0 $y_node
pin cref metal3 -59.85 $y_node
pin sense metal3 59.85 $y_node

channel -1 ref
channel 1 sense

# vdda reaches the controllers' rails down the left line of the bias bundle, clear of the other
# bias lines
vline metal3 [dict get $bundle vdda] [expr {41.0 - 0.15}] [expr {$y_ntap - 0.15}]
stack [dict get $bundle vdda] 41.0

# Outline 120 x 100 um (prBoundary)
property FIXED_BBOX "-60 0 60 100"

# Output
select top cell
puts "tapir_core drawn extent: [box values]"
set schmitt_cell_names [lmap {name properties} $schmitt_cells {lindex $properties 0}]
foreach cell [list $source_row $source_cascode $sink_cascode $sink_row $sink_dummy \
                  $charge_p $charge_n $reset_n {*}[dict values $logic_cells] {*}$schmitt_cell_names tapir_core] {
    load $cell
    save $cell
}
load tapir_core
gds write tapir_core
quit -noprompt
