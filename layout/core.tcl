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
    capacitor_array {vdda vssa ap an fp fn vgp vgn vcm_in rstv rstvb}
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

proc pin {block name} {
    variable origin
    variable pins
    lassign $pins($block,$name) x y
    lassign $origin($block) ox oy
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

proc terminal {name layer order x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $order
}

# FLOORPLAN
# The array sits above the supply rails with the OTA to its right, vg pins facing.
# Both choppers sit above the array, and the phase lines run in a channel on top.
lassign $sizes(capacitor_array) array_w array_h
lassign $sizes(ota) ota_w ota_h
lassign $sizes(input_chopper) in_w in_h
lassign $sizes(feedback_chopper) fb_w fb_h

set rails 8.0                      ;# two supply rails along the bottom
set straps 8.0                     ;# two supply straps along the left side
set vg_gap 6.0                     ;# array to OTA, room for the vg jogs
set channel 9.0                    ;# array to choppers, ap an fp fn
set tracks 8.0                     ;# phase-line tracks above the choppers

set ax $straps
set ay $rails
set origin(capacitor_array) [list $ax $ay]

# OTA placed so that the middles of the two vg pairs line up
set array_vg [expr {([lindex $pins(capacitor_array,vgp) 1] + [lindex $pins(capacitor_array,vgn) 1]) / 2.0}]
set ota_vg [expr {([lindex $pins(ota,vgp) 1] + [lindex $pins(ota,vgn) 1]) / 2.0}]
set ox [expr {$ax + $array_w + $vg_gap}]
set oy [expr {$ay + $array_vg - $ota_vg}]
set origin(ota) [list $ox $oy]

# choppers either side of the array's input pins, input on the left
lassign [pin capacitor_array ap] array_ap -
lassign [pin capacitor_array an] array_an -
set middle [expr {($array_ap + $array_an) / 2.0}]
set cy [expr {$ay + $array_h + $channel}]
set ix [expr {round(($middle - 14.0 - $in_w) * 2) / 2.0}]
set fx [expr {round(($middle + 14.0) * 2) / 2.0}]
set origin(input_chopper) [list $ix $cy]
set origin(feedback_chopper) [list $fx $cy]

set width [expr {$ox + $ota_w + 2.0}]
set top_tracks [expr {$cy + max($in_h, $fb_h) + 1.5}]
set height [expr {$top_tracks + $tracks + 3.0}]

load core -silent
box values 0 0 0 0
foreach block {capacitor_array ota input_chopper feedback_chopper} {
    lassign $origin($block) x y
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $block
}
select clear

# SUPPLY RAILS AND STRAPS
# vssa along the bottom and up the left to the choppers, vdda along the
# bottom, up the far left and along the top.
hwire metal1 0 $width 1.0 2.0
hwire metal1 0 $width 4.0 2.0
hwire metal1 0 $width [expr {$height - 1.0}] 2.0
vwire metal2 1.0 3.0 $height 2.0
foreach y {3.5 4.5} { via via1 1.0 $y }
foreach y [list [expr {$height - 1.5}] [expr {$height - 0.5}]] { via via1 1.0 $y }
vwire metal2 4.5 0 [expr {$cy + 1.0}] 2.0
foreach y {0.5 1.5} { via via1 4.5 $y }

# array supplies
lassign [pin capacitor_array vssa] x y
vwire metal2 $x 0 $y 2.0
foreach y {0.5 1.5} { via via1 $x $y }
lassign [pin capacitor_array vdda] x y
vwire metal1 $x 3.0 $y 1.0

# OTA supplies
lassign [pin ota vssa] x y
vwire metal2 $x 0 $y 1.2
foreach y {0.5 1.5} { via via1 $x $y }
lassign [pin ota vdda] x y
vwire metal2 $x $y $height 1.2
foreach y [list [expr {$height - 1.5}] [expr {$height - 0.5}]] { via via1 $x $y }

# chopper supplies, their rails joined along their bottom and top edges
hwire metal1 4.5 [expr {$fx + 1.0}] [expr {$cy + 0.5}] 1.0
foreach x {4.0 5.0} { via via1 $x [expr {$cy + 0.5}] }
foreach {x h} [list $ix $in_h $fx $fb_h] {
    vwire metal1 [expr {$x + 0.5}] [expr {$cy + $h - 1.0}] $height 1.0
}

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
# ap and an on metal3, fp and fn on metal2, with fp above the others, so
# every crossing is between metal2 and metal3.
set base [expr {$ay + $array_h}]
foreach {net level} {ap 2.5 an 4.5} {
    lassign [pin input_chopper $net] x1 y1
    lassign [pin capacitor_array $net] x2 y2
    set y [expr {$base + $level}]
    vwire metal3 $x1 $y $y1 0.4
    hwire metal3 [expr {$x1 - 0.2}] [expr {$x2 + 0.3}] $y 0.4
    vwire metal3 $x2 [expr {$base + 1.0}] [expr {$y + 0.2}] 0.4
    vwire metal2 $x2 $y2 [expr {$base + 1.3}] 0.4
    via via2 $x2 [expr {$base + 1.0}]
}
foreach {net level} {fp 6.5 fn 2.5} {
    lassign [pin feedback_chopper $net] x1 y1
    lassign [pin capacitor_array $net] x2 y2
    set y [expr {$base + $level}]
    vwire metal2 $x1 $y $y1 0.3
    hwire metal2 [expr {min($x1, $x2) - 0.15}] [expr {max($x1, $x2) + 0.15}] $y 0.3
    vwire metal2 $x2 $y2 [expr {$y + 0.15}] 0.3
}

# PHASE AND RESET LINES
# Tracks on metal4 above the choppers, each beside its complement, with drops
# on metal3. The reset pins of the feedback chopper are metal4 and rise
# straight to their tracks, which end there so that neither crosses the other.
set level 0
foreach net {rsts rstsb c1 c1b c2 c2b} {
    set track($net) [expr {$top_tracks + 0.5 + $level}]
    incr level
}
set port_x(rsts) [expr {$ix - 2.0}]
set port_x(rstsb) [expr {$ix - 1.3}]
foreach net {rsts rstsb} {
    lassign [pin feedback_chopper $net] x y
    vwire metal4 $x $y [expr {$track($net) + 0.2}] 0.3
    lassign [pin input_chopper $net] x0 y0
    vwire metal3 $x0 $y0 $track($net) 0.3
    drop $x0 $track($net)
    hwire metal4 [expr {$port_x($net) - 0.2}] [expr {$x + 0.15}] $track($net) 0.4
}
set level 0
set last 0
foreach net {c1 c1b c2 c2b} {
    set last [expr {max($last, [lindex [pin ota $net] 0])}]
}
foreach net {c1 c1b c2 c2b} {
    lassign [pin feedback_chopper $net] x1 y1
    lassign [pin ota $net] x2 y2
    set port_x($net) [expr {$last + 2.0 + 0.7 * $level}]
    incr level
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        vwire metal3 $x $y $track($net) 0.3
        drop $x $track($net)
    }
    hwire metal4 [expr {$x1 - 0.2}] [expr {$port_x($net) + 0.2}] $track($net) 0.4
}

# TOP PORTS
set order 1
foreach net {vdda vssa inp inn outp outn o1p o1n vgp vgn c1 c1b c2 c2b i1 i1b i2 i2b rstv rstvb rsts rstsb
        ibn_ota ibn_cas ibp_ota ibp_cas vcm_in} {
    set number($net) $order
    incr order
}
terminal vdda metal1 $number(vdda) 0 [expr {$height - 2.0}] 2.0 $height
terminal vssa metal1 $number(vssa) 0 0 2.0 2.0

foreach {block nets} {input_chopper {inp inn i1 i1b i2 i2b} feedback_chopper {outp outn}} {
    foreach net $nets {
        lassign [pin $block $net] x y
        vwire metal3 $x $y $height 0.3
        terminal $net metal3 $number($net) [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height
    }
}
foreach net {rsts rstsb c1 c1b c2 c2b} {
    set x $port_x($net)
    drop $x $track($net)
    vwire metal3 $x $track($net) $height 0.3
    terminal $net metal3 $number($net) [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height
}

# BOTTOM AND SIDE PORTS
foreach {block net} {capacitor_array vcm_in capacitor_array rstv capacitor_array rstvb
        ota ibn_ota ota ibn_cas ota ibp_ota ota ibp_cas} {
    lassign [pin $block $net] x y
    set layer [expr {$block eq "ota" ? "metal3" : "metal2"}]
    vwire $layer $x 0 $y 0.3
    terminal $net $layer $number($net) [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
}
foreach net {o1p o1n} {
    lassign [pin ota $net] x y
    hwire metal2 $x $width $y 0.3
    terminal $net metal2 $number($net) [expr {$width - 0.5}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

select top cell
cellname filepath core build/layout
save
}

gds write build/layout/core.gds
quit -noprompt
