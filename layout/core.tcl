file mkdir build/layout

# BLOCKS
set ::core_build 1
foreach block {input_chopper feedback_chopper capacitor_array ota} {
    source layout/$block.tcl
}

namespace eval core {

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# horizontal and vertical wires, width w centred on the line
proc hwire {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# one cut with 0.6 um pads on both metals
proc via {cut x y} {
    array set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach layer $pads($cut) {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    rect $cut [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# a cut where a metal3 drop meets a metal4 track, pads kept narrow for 0.7 um pitches
proc drop {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# pin centres and sizes of the blocks, read once from their labels
variable pins
variable sizes
foreach {block names} {
    input_chopper {vdda vssa inp inn ap an i1 i1b i2 i2b rsts rstsb}
    feedback_chopper {vdda vssa outp outn fp fn c1 c1b c2 c2b rsts rstsb}
    capacitor_array {vdda vssa ap an fp fn vgp vgn vcm_in rstv}
    ota {vdda vssa vgp vgn o1p o1n c1 c1b c2 c2b ibn_ota ibn_cas ibp_ota ibp_cas}
} {
    load $block
    select top cell
    lassign [box values] x1 y1 x2 y2
    set sizes($block) [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    foreach name $names {
        box values 0 0 0 0
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        if {$x2 == 0 && $y2 == 0} {
            error "$block has no label $name"
        }
        set pins($block,$name) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    }
}

# Blocks in the list turned are placed rotated by 180 degrees about their centre.
variable turned {}

proc pin {block name} {
    variable origin
    variable pins
    variable sizes
    variable turned
    lassign $pins($block,$name) x y
    lassign $origin($block) ox oy
    if {$block in $turned} {
        lassign $sizes($block) w h
        set x [expr {$w - $x}]
        set y [expr {$h - $y}]
    }
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

proc terminal {name layer order x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $order
}

# FLOORPLAN
# The array sits on the supply rails with the OTA to its right, vg pins facing.
# Both choppers are turned over and stand on the OTA, with their capacitor pins
# on top, level with the array's, and their phase pins facing the phase tracks
# between them and the OTA. The feedback chopper stands nearest the array,
# because fp and fn settle through 420 um of res_high_po and their wiring
# capacitance to ground delays the feedback charge. Supply straps run up the
# right-hand edge.
lassign $sizes(capacitor_array) array_w array_h
lassign $sizes(ota) ota_w ota_h
lassign $sizes(input_chopper) in_w in_h
lassign $sizes(feedback_chopper) fb_w fb_h
set turned {input_chopper feedback_chopper}

set rails 8.0                      ;# two supply rails along the bottom
set vg_gap 6.0                     ;# array to OTA, room for the vg jogs
set phase_nets {c1 c1b c2 c2b rsts rstsb i1 i1b i2 i2b}
set channel 7.5                    ;# ap an fp fn above the array and the choppers

set ax 0.5
set ay $rails
set origin(capacitor_array) [list $ax $ay]

# OTA placed so that the middles of the two vg pairs line up
set array_vg [expr {([lindex $pins(capacitor_array,vgp) 1] + [lindex $pins(capacitor_array,vgn) 1]) / 2.0}]
set ota_vg [expr {([lindex $pins(ota,vgp) 1] + [lindex $pins(ota,vgn) 1]) / 2.0}]
set ox [expr {$ax + $array_w + $vg_gap}]
set oy [expr {round(($ay + $array_vg - $ota_vg) * 2) / 2.0}]
set origin(ota) [list $ox $oy]
set ota_top [expr {$oy + $ota_h}]

# phase tracks above the OTA, then the choppers with their tops level
set track_base [expr {$ota_top + 1.5}]
set chopper_bottom [expr {$track_base + [llength $phase_nets] + 1.0}]
set chopper_top [expr {max($ay + $array_h, $chopper_bottom + $fb_h)}]
# The input chopper's phase pins land left of the OTA's, so the lines that rise
# and the lines that fall never run side by side.
set fx [expr {$ox + 1.0}]
set ix [expr {round(([lindex $pins(ota,c1) 0] - 8.0 - ($in_w - [lindex $pins(input_chopper,i2) 0]) + $ox) * 2) / 2.0}]
set origin(feedback_chopper) [list $fx [expr {$chopper_top - $fb_h}]]
set origin(input_chopper) [list $ix [expr {$chopper_top - $in_h}]]

set straps 5.0                     ;# vssa and vdda straps on the right
set width [expr {$ox + $ota_w + $straps}]
set height [expr {$chopper_top + $channel}]
set vdda_x [expr {$width - 1.0}]
set vssa_x [expr {$width - 3.5}]

load core -silent
box values 0 0 0 0
foreach block {capacitor_array ota input_chopper feedback_chopper} {
    lassign $origin($block) x y
    if {$block in $turned} {
        lassign $sizes($block) w h
        getcell $block 180 child 0 0 parent [um [expr {$x + $w}]] [um [expr {$y + $h}]]
    } else {
        getcell $block child 0 0 parent [um $x] [um $y]
    }
}
select clear

# SUPPLY RAILS AND STRAPS
# vssa and vdda along the bottom; vdda straps up the right edge in metal1 and
# vssa in metal3, clear of the rails and of o1p and o1n.
hwire metal1 0 $width 1.0 2.0
hwire metal1 0 $width 4.0 2.0
set vdda_line [expr {$chopper_top - $fb_h + 0.5}]
vwire metal1 $vdda_x 3.0 [expr {$vdda_line + 0.5}] 2.0
vwire metal3 $vssa_x 0 $chopper_top 1.0
foreach y {0.5 1.5} { via via1 $vssa_x $y; via via2 $vssa_x $y }

# array supplies
lassign [pin capacitor_array vssa] x y
vwire metal2 $x 0 $y 2.0
foreach y {0.5 1.5} { via via1 $x $y }
lassign [pin capacitor_array vdda] x y
vwire metal1 $x 3.0 $y 1.0

# OTA supplies, vdda up to the choppers' vdda line
lassign [pin ota vssa] x y
vwire metal2 $x 0 $y 1.2
foreach y {0.5 1.5} { via via1 $x $y }
lassign [pin ota vdda] x y
vwire metal2 $x $y [expr {$vdda_line + 0.3}] 1.2
via via1 $x $vdda_line

# Chopper vdda on their lower edges, vssa on their upper edges. The input
# chopper is shorter and reaches the vdda line through a strap of its own.
hwire metal1 $fx $width $vdda_line 1.0
lassign $origin(input_chopper) - in_y
vwire metal1 [expr {$ix + 4.0}] $vdda_line [expr {$in_y + 0.5}] 1.0
set vssa_line [expr {$chopper_top - 0.5}]
hwire metal1 $fx [expr {$vssa_x + 0.3}] $vssa_line 1.0
via via1 $vssa_x $vssa_line
via via2 $vssa_x $vssa_line

# VIRTUAL GROUND
# Each pair jogs by the same length in the middle of the gap, vgp down and vgn up.
set xj [expr {$ax + $array_w + $vg_gap / 2.0}]
foreach net {vgp vgn} {
    lassign [pin capacitor_array $net] x1 y1
    lassign [pin ota $net] x2 y2
    hwire metal4 [expr {$x1 - 0.5}] [expr {$xj + 0.3}] $y1 1.6
    vwire metal4 $xj $y1 $y2 0.6
    via via3 $xj $y2
    hwire metal3 $xj [expr {$x2 + 0.3}] $y2 0.4
}
lassign [pin ota vgp] - y
terminal vgp metal3 9 [expr {$xj + 0.4}] [expr {$y - 0.2}] [expr {$xj + 1.0}] [expr {$y + 0.2}]
lassign [pin ota vgn] - y
terminal vgn metal3 10 [expr {$xj + 0.4}] [expr {$y - 0.2}] [expr {$xj + 1.0}] [expr {$y + 0.2}]

# INPUT AND FEEDBACK CAPACITOR PINS
# Each line rises from its chopper, runs left and drops to the array. fn is
# innermost and fp outermost, so the only crossings are fp over ap and an,
# which cross metal2 against metal3.
set base $chopper_top
foreach {net block layer width_line level} {
    fn feedback_chopper metal2 0.3 1.5
    an input_chopper metal3 0.4 3.0
    ap input_chopper metal3 0.4 4.5
    fp feedback_chopper metal2 0.3 6.0
} {
    lassign [pin $block $net] x1 y1
    lassign [pin capacitor_array $net] x2 y2
    set y [expr {$base + $level}]
    set half [expr {$width_line / 2.0}]
    vwire $layer $x1 $y1 [expr {$y + $half}] $width_line
    hwire $layer [expr {$x2 - $half}] [expr {$x1 + $half}] $y $width_line
    if {$layer eq "metal3"} {
        vwire metal3 $x2 [expr {$base + 1.0}] [expr {$y + $half}] 0.4
        vwire metal2 $x2 $y2 [expr {$base + 1.3}] 0.4
        via via2 $x2 [expr {$base + 1.0}]
    } else {
        vwire metal2 $x2 $y2 [expr {$y + $half}] 0.3
    }
}

# fp runs further than fn, so fn carries an open metal2 stub down the gap
# between the array and the OTA, well above vg, that gives it the same wiring
# capacitance in the extraction.
set fn_stub 28.0
vwire metal2 [expr {$ax + $array_w + 1.5}] [expr {$base + 1.5 - $fn_stub}] [expr {$base + 1.65}] 0.3

# PHASE AND RESET LINES
# Tracks on metal4 from the right edge, each beside its complement. Pins above
# and below reach them in metal3; the feedback chopper's reset pins are metal4
# and step down to metal3 just below the chopper.
set level 0
foreach net $phase_nets {
    set track($net) [expr {$track_base + 0.5 + $level}]
    incr level
}
foreach net $phase_nets {
    set xs {}
    foreach block {ota feedback_chopper input_chopper} {
        if {![info exists pins($block,$net)]} continue
        lassign [pin $block $net] x y
        lappend xs $x
        if {$block eq "feedback_chopper" && $net in {rsts rstsb}} {
            set y_step [expr {$y - 0.6}]
            vwire metal4 $x [expr {$y_step - 0.2}] $y 0.4
            drop $x $y_step
            set y $y_step
        }
        vwire metal3 $x $y $track($net) 0.3
        drop $x $track($net)
    }
    hwire metal4 [expr {[lindex [lsort -real $xs] 0] - 0.2}] $width $track($net) 0.4
}

# rsts runs the length of the channel to single fingers of the input chopper's
# reset switch, over the antenna ratio without help, so the kit's diode sits
# beside the input chopper's rsts drop.
lassign [pin input_chopper rsts] x -
set y [expr {$track(i2b) + 3.5}]
set x_diode [expr {$x - 4.0}]
load core_diode -silent
sky130::sky130_fd_pr__diode_pw2nd_05v5_draw [sky130::sky130_fd_pr__diode_pw2nd_05v5_defaults]
property FIXED_BBOX ""
cellname filepath core_diode build/layout
save
load core -silent
getcell core_diode child 0 0 parent [um $x_diode] [um $y]
hwire metal1 [expr {$x_diode - 0.15}] [expr {$x + 0.2}] $y 0.3
rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]

# TOP PORTS
set order 1
foreach net {vdda vssa inp inn outp outn o1p o1n vgp vgn c1 c1b c2 c2b i1 i1b i2 i2b rstv rsts rstsb
        ibn_ota ibn_cas ibp_ota ibp_cas vcm_in} {
    set number($net) $order
    incr order
}
terminal vdda metal1 $number(vdda) 0 3.0 2.0 5.0
terminal vssa metal1 $number(vssa) 0 0 2.0 2.0

# Inputs and outputs rise in metal4 over their choppers' edges to the top.
foreach {block nets} {input_chopper {inp inn} feedback_chopper {outp outn}} {
    foreach net $nets {
        lassign [pin $block $net] x y
        via via3 $x $y
        vwire metal4 $x [expr {$y - 0.3}] $height 0.4
        terminal $net metal4 $number($net) [expr {$x - 0.2}] [expr {$height - 0.5}] [expr {$x + 0.2}] $height
    }
}

# RIGHT PORTS
foreach net $phase_nets {
    set y $track($net)
    terminal $net metal4 $number($net) [expr {$width - 0.5}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
}
foreach net {o1p o1n} {
    lassign [pin ota $net] x y
    hwire metal2 $x $width $y 0.3
    terminal $net metal2 $number($net) [expr {$width - 0.5}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

# BOTTOM PORTS
foreach {block net} {capacitor_array vcm_in capacitor_array rstv
        ota ibn_ota ota ibn_cas ota ibp_ota ota ibp_cas} {
    lassign [pin $block $net] x y
    set layer [expr {$block eq "ota" ? "metal3" : "metal2"}]
    vwire $layer $x 0 $y 0.3
    terminal $net $layer $number($net) [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
}

# FILL BLOCKING
# Chip-level fill stays off the vg jogs, as the array and the OTA keep it off
# their own vg nodes.
set ys {}
foreach net {vgp vgn} {
    lappend ys [lindex [pin capacitor_array $net] 1] [lindex [pin ota $net] 1]
}
set ys [lsort -real $ys]
rect fillblock [expr {$ax + $array_w}] [expr {[lindex $ys 0] - 2.0}] $ox [expr {[lindex $ys end] + 2.0}]

select top cell
cellname filepath core build/layout
save
}

gds write build/layout/core.gds
quit -noprompt
