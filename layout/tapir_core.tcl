# tapir_core layout, built by make layout

units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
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

# Every generated cell is centred on its origin
proc place {cell name x y {orientation ""}} {
    load $cell
    select top cell
    lassign [box values] left bottom right top
    load tapir_core
    select top cell
    select clear
    box values [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $left}] [expr {$y + $bottom}]
    if {$orientation eq ""} { getcell $cell } else { getcell $cell $orientation }
    identify $name
}

# Devices
set source_row [device sg13_lv_pmos w 8 l 4.4 nf 10]
set source_cascode [device sg13_lv_pmos w 16 l 2 nf 2]
set sink_cascode [device sg13_lv_nmos w 8 l 2 nf 2]
set sink_row [device sg13_lv_nmos w 2.1 l 16.8 nf 4]
set sink_dummy [device sg13_lv_nmos w 2.1 l 2 nf 1]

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

# Mirror outputs, leaving the block at mirrored places for the switches. They are ports only
# until the switches are drawn.
set y_src [expr {$yc - 4.0}]
foreach {side name} {-1 ref_src 1 sense_src} {
    set x [expr {$side * $xc}]
    via1 $x $y_src
    hline metal2 [expr {min($x, $side * 37.0)}] [expr {max($x, $side * 37.0)}] $y_src
    pin $name metal2 [expr {$side * 36.85}] $y_src
}
foreach {side name} {-1 ref_snk 1 sense_snk} {
    set x [expr {$side * $xc}]
    via1 $x $yn
    hline metal2 [expr {min($x, $side * 37.0)}] [expr {max($x, $side * 37.0)}] $yn
    pin $name metal2 [expr {$side * 36.85}] $yn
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

# Timing node pins at mirrored places on the core's edge, between the mirror outputs
set y_node [expr {($y_src + $yn) / 2}]
hline metal3 -60.0 -59.0 $y_node
hline metal3 59.0 60.0 $y_node
pin cref metal3 -59.85 $y_node
pin sense metal3 59.85 $y_node

# Outline 120 x 100 um (prBoundary)
property FIXED_BBOX "-60 0 60 100"

# Output
select top cell
puts "tapir_core drawn extent: [box values]"
foreach cell [list $source_row $source_cascode $sink_cascode $sink_row $sink_dummy tapir_core] {
    load $cell
    save $cell
}
load tapir_core
gds write tapir_core
quit -noprompt
