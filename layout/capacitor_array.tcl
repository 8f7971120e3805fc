file mkdir build/layout

namespace eval capacitor_array {

load capacitor_array -silent
snap internal
box values -400000 -400000 400000 400000
erase
erase labels

# GEOMETRY (um)
# Unit pitch leaves 1.34 um from every bottom plate to the next unit's capm
# (capm.11), with the via tab below each plate.
set pitchx 9.6
set pitchy 10.6
set ncol 12
set nrow 17
# Each side has three columns in each half, so as many of its units are drawn
# mirrored as not. An exact common centroid is then out of reach: the
# centroids sit a third of a column apart.
set pcols {1 2 5 7 8 11}
set ncols {0 3 4 6 9 10}      ;# mirror images of pcols
set fbcols {5 6}              ;# Cfb at row 8, a spare unit at row 16
set fbrow 8
set sparerow 16
set pgap 6                    ;# vgp bus in the gap above row 6
set ngap 5                    ;# vgn bus in the gap above row 5

# unit-local x, left half (the right half is mirrored)
set tab {1.45 2.35}
set pad {1.65 2.15}
set cut {1.7 2.1}
set track_f {1.0 1.3}
set track_a {1.75 2.05}
set track_b {2.5 2.8}
set strip {6.2 7.7}

proc X {i} {
    variable pitchx
    return [expr {($i + 1) * $pitchx - 0.725}]    ;# left plate edge on x = 0
}

proc Y {j} {
    variable pitchy
    return [expr {6.0 + ($j + 1) * $pitchy}]      ;# bottom channel below
}

# internal units of 5 nm
proc setbox {x1 y1 x2 y2} {
    box values [expr {round(min($x1, $x2) * 200)}] [expr {round(min($y1, $y2) * 200)}] \
        [expr {round(max($x1, $x2) * 200)}] [expr {round(max($y1, $y2) * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# one contact with its pads
proc contact {layers x y half} {
    set pad [expr {$half + 0.1}]
    foreach layer $layers {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
}

proc stack {x y} {
    contact {metal1 metal2 metal3 metal4} $x $y 0.2
    foreach via {via1 via2 via3} {
        rect $via [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# unit-local x pair to absolute, mirrored in the right half of the active columns
proc ux {i pair} {
    variable ncol
    variable pitchx
    lassign $pair x1 x2
    if {$i >= $ncol / 2 && $i < $ncol} {
        set x1 [expr {$pitchx - $x1}]
        set x2 [expr {$pitchx - $x2}]
    }
    set x [X $i]
    return [list [expr {$x + min($x1, $x2)}] [expr {$x + max($x1, $x2)}]]
}

proc urect {layer i pair y1 y2} {
    lassign [ux $i $pair] x1 x2
    rect $layer $x1 $y1 $x2 $y2
}

# bottom-plate tab, and its via2 on track a
proc tab {i j} {
    variable tab
    set y [Y $j]
    urect metal3 $i $tab [expr {$y + 0.7}] [expr {$y + 1.6}]
}

proc tabvia {i j} {
    variable pad
    variable cut
    set y [Y $j]
    urect metal2 $i $pad [expr {$y + 0.85}] [expr {$y + 1.35}]
    urect via2 $i $cut [expr {$y + 0.9}] [expr {$y + 1.3}]
}

# bottom plate up to the top plate, for units tied to vssa
proc tie {i j} {
    variable cut
    set y [Y $j]
    urect metal4 $i {1.6 2.2} [expr {$y + 0.8}] [expr {$y + 1.95}]
    urect via3 $i $cut [expr {$y + 0.9}] [expr {$y + 1.3}]
}

# kit device drawn at the origin, then its gate centred on (x, y)
proc device {type gate x y params} {
    setbox 0 0 0 0
    set p [sky130::sky130_fd_pr__${type}_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    sky130::sky130_fd_pr__${type}_draw $p
    setbox -15 -4 15 4
    select area $gate
    lassign [select bbox] x1 y1 x2 y2
    select clear
    setbox -15 -4 15 4
    select area
    setbox 0 0 0 0
    move to [expr {round($x * 200 - ($x1 + $x2) / 2.0)}] [expr {round($y * 200 - ($y1 + $y2) / 2.0)}]
    select clear
}

# UNIT TEMPLATE
# The kit brings the bottom plate up to metal4 beside the top plate. That
# strip is removed so no bottom plate shows on metal4, and a tab below the
# plate carries the via2 instead.
setbox 0 0 0 0
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 7.75
dict set p l 7.75
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p

# capm centred on the origin
setbox -15 -15 15 15
select area mimcap
lassign [select bbox] x1 y1
select clear
select area
setbox 0 0 0 0
move to [expr {-775 - $x1}] [expr {-775 - $y1}]
select clear

setbox 4.075 -4.5 8.0 4.5
erase metal3
erase via3
erase metal4

# UNIT ARRAY
for {set j -1} {$j <= $nrow} {incr j} {
    for {set i -1} {$i <= $ncol} {incr i} {
        setbox -4.5 -4.5 4.5 4.5
        select area
        setbox 0 0 0 0
        copy to [expr {round(([X $i] + 4.8) * 200)}] [expr {round(([Y $j] + 5.6) * 200)}]
        select clear
    }
}
setbox -4.5 -4.5 4.5 4.5
erase

set top [Y $nrow]
for {set j -1} {$j <= $nrow} {incr j} {
    for {set i -1} {$i <= $ncol} {incr i} {
        set ring [expr {$i < 0 || $i >= $ncol || $j < 0 || $j >= $nrow}]
        set spare [expr {$j == $sparerow && $i in $fbcols}]
        set under [expr {$j == $nrow && $i >= 0 && $i < $ncol}]
        tab $i $j
        if {!$spare && !$under} {
            tabvia $i $j
        }
        if {$ring || $spare} {
            tie $i $j
        }
    }
}

# DUMMY RING
# Tied on metal2 along three sides and on metal4 along the top, where the
# plate tracks run underneath.
set ring_lo [expr {[Y -1] + 0.95}]
set ring_hi [expr {[Y -1] + 1.25}]
urect metal2 -1 $track_a $ring_lo [expr {$top + 1.25}]
urect metal2 $ncol $track_a $ring_lo [expr {$top + 1.25}]
rect metal2 [expr {[X -1] + 1.75}] $ring_lo [expr {[X $ncol] + 2.05}] $ring_hi
for {set i -1} {$i < $ncol} {incr i} {
    rect metal4 [expr {[X $i] + 8.4}] [expr {$top + 4.6}] [expr {[X [expr {$i + 1}]] + 1.2}] [expr {$top + 6.6}]
}
foreach i $fbcols {
    urect metal4 $i $strip [expr {[Y $sparerow] + 9.2}] [expr {$top + 2.0}]
}

# BOTTOM PLATES
set abus [expr {[Y [expr {$nrow + 1}]] + 3.6}]
set anbus [expr {[Y [expr {$nrow + 1}]] + 1.4}]
set ytop [expr {[Y [expr {$nrow + 1}]] + 5.2}]
set row0 [expr {[Y 0] + 0.85}]

proc busvia {i pair y} {
    lassign [ux $i $pair] x1 x2
    rect metal2 [expr {$x1 - 0.1}] [expr {$y - 0.25}] [expr {$x2 + 0.1}] [expr {$y + 0.25}]
    rect via2 [expr {$x1 - 0.05}] [expr {$y - 0.2}] [expr {$x2 + 0.05}] [expr {$y + 0.2}]
}

for {set i 0} {$i < $ncol} {incr i} {
    set bus [expr {$i in $pcols ? $abus : $anbus}]
    if {$i ni $fbcols} {
        urect metal2 $i $track_a $row0 [expr {$bus + 0.25}]
        busvia $i $track_a $bus
        continue
    }

    # Cfb column: track b carries the lower units past Cfb
    set y7 [Y [expr {$fbrow - 1}]]
    set yf [Y $fbrow]
    urect metal2 $i $track_a $row0 [expr {$y7 + 1.35}]
    urect metal2 $i {2.05 2.8} [expr {$y7 + 0.95}] [expr {$y7 + 1.25}]
    urect metal2 $i $track_b [expr {$y7 + 0.95}] [expr {$bus + 0.25}]
    busvia $i $track_b $bus

    urect metal2 $i $track_a [expr {[Y [expr {$fbrow + 1}]] + 0.85}] [expr {$bus + 0.25}]
    busvia $i $track_a $bus

    # ap and an pins, clear of fp and fn
    urect metal2 $i {4.55 5.05} [expr {$bus - 0.25}] $ytop
    busvia $i {4.6 5.0} $bus

    # feedback plate out under its own side's plates
    urect metal2 $i {1.0 1.65} [expr {$yf + 0.95}] [expr {$yf + 1.25}]
    urect metal2 $i $track_f [expr {$yf + 0.95}] $ytop
}

set busx1 [expr {[X 0] + 1.4}]
set busx2 [expr {[X [expr {$ncol - 1}]] + $pitchx - 1.4}]
rect metal3 $busx1 [expr {$anbus - 0.8}] $busx2 [expr {$anbus + 0.8}]
rect metal3 $busx1 [expr {$abus - 0.8}] $busx2 [expr {$abus + 0.8}]

# TOP PLATES
# One metal4 strip per column, joined by a metal5 bus in a row gap.
foreach i [concat $pcols $ncols] {
    set last [expr {$i in $fbcols ? $sparerow - 1 : $nrow - 1}]
    urect metal4 $i $strip [expr {[Y 0] + 1.92}] [expr {[Y $last] + 9.28}]
    set y [Y [expr {$i in $pcols ? $pgap : $ngap}]]
    urect via4 $i {6.3 7.6} [expr {$y + 10.25}] [expr {$y + 11.55}]
}

set xd [X [expr {$ncol + 1}]]
set xr [expr {$xd + 4.1}]             ;# reset switches
set xp [expr {$xr + 19.5}]            ;# pseudo-resistors
set xright [expr {$xp + 13.0}]
set yc [expr {[Y $pgap] + 5.6}]       ;# axis between the P and N sides
set yvgp [expr {[Y $pgap] + 10.9}]
set yvgn [expr {[Y $ngap] + 10.9}]

# vg buses and exits
# Each bus reaches as far past the left column as past the right, so both
# halves see the same crossings.
foreach y [list $yvgp $yvgn] {
    rect metal5 [expr {[X -1] + 5.15}] [expr {$y - 0.8}] [expr {[X $ncol] + 4.45}] [expr {$y + 0.8}]
    rect via4 [expr {[X $ncol] + 3.0}] [expr {$y - 0.65}] [expr {[X $ncol] + 4.3}] [expr {$y + 0.65}]
    rect metal4 [expr {[X $ncol] + 2.9}] [expr {$y - 0.8}] $xright [expr {$y + 0.8}]
}

# RESET SWITCHES
# Both share one p-well inside deep n-well, tapped to vcm_in.
rect dnwell [expr {$xr - 2.685}] [expr {$yc - 5.09}] [expr {$xr + 2.685}] [expr {$yc + 5.09}]
rect nwell [expr {$xr - 3.085}] [expr {$yc - 5.49}] [expr {$xr + 3.085}] [expr {$yc - 4.06}]
rect nwell [expr {$xr - 3.085}] [expr {$yc + 4.06}] [expr {$xr + 3.085}] [expr {$yc + 5.49}]
rect nwell [expr {$xr - 3.085}] [expr {$yc - 4.06}] [expr {$xr - 1.655}] [expr {$yc + 4.06}]
rect nwell [expr {$xr + 1.655}] [expr {$yc - 4.06}] [expr {$xr + 3.085}] [expr {$yc + 4.06}]
rect pwell [expr {$xr - 1.655}] [expr {$yc - 4.06}] [expr {$xr + 1.655}] [expr {$yc + 4.06}]

# gate contact toward the axis only
foreach {side yv contacts} [list 1 $yvgp {topc 0} -1 $yvgn {botc 0}] {
    set y [expr {$yc + $side * 2.2}]
    device nfet_01v8 nmos $xr $y [concat {w 0.42 l 0.15 viagr 100} $contacts]
    rect metal1 [expr {$xr - 0.8}] [expr {$y - 0.18}] [expr {$xr - 0.105}] [expr {$y + 0.18}]
    rect metal1 [expr {$xr - 0.8}] $y [expr {$xr - 0.5}] $yv
    stack [expr {$xr - 0.65}] $yv
    rect metal1 [expr {$xr + 0.105}] [expr {$y - 0.18}] [expr {$xr + 0.875}] [expr {$y + 0.18}]
}

# DEEP N-WELL TAPS
# One in each side of the well ring. rstv crosses the left one in metal1, so
# that tap is joined in local interconnect under it and rises above and below,
# to vdda lines that pass the vgp and vgn stacks alike.
foreach x [list [expr {$xr + 2.2}] [expr {$xr - 2.2}]] {
    rect nsubdiff [expr {$x - 0.3}] [expr {$yc - 3.3}] [expr {$x + 0.3}] [expr {$yc + 3.3}]
    rect nsubdiffcont [expr {$x - 0.1}] [expr {$yc - 3.1}] [expr {$x + 0.1}] [expr {$yc + 3.1}]
    rect locali [expr {$x - 0.2}] [expr {$yc - 3.2}] [expr {$x + 0.2}] [expr {$yc + 3.2}]
}
rect viali [expr {$xr + 2.115}] [expr {$yc - 3.0}] [expr {$xr + 2.285}] [expr {$yc + 3.0}]
foreach side {1 -1} {
    set y1 [expr {$yc + $side * 0.7}]
    set y2 [expr {$yc + $side * 3.0}]
    rect viali [expr {$xr - 2.285}] [expr {min($y1, $y2)}] [expr {$xr - 2.115}] [expr {max($y1, $y2)}]
    set y3 [expr {$yc + $side * 6.2}]
    rect metal1 [expr {$xr - 2.35}] [expr {min($y1, $y3)}] [expr {$xr - 2.05}] [expr {max($y1, $y3)}]
    rect metal1 [expr {$xr - 2.35}] [expr {$y3 - 0.15}] [expr {$xr + 2.7}] [expr {$y3 + 0.15}]
}

# LINES TO THE BOTTOM EDGE
# The vdda, rstv and vcm_in lines run on past the axis and under the vgp
# line as far as they do under vgn, so both sides see the same crossings.
rect metal1 [expr {$xr + 1.7}] 0 [expr {$xr + 2.7}] [expr {$yc + 6.5}]

# rstv
rect metal1 [expr {$xr - 0.145}] [expr {$yc - 1.83}] [expr {$xr + 0.145}] [expr {$yc + 1.83}]
rect metal1 [expr {$xr - 3.75}] [expr {$yc - 0.2}] [expr {$xr + 0.145}] [expr {$yc + 0.2}]
contact {metal1 metal2} [expr {$xr - 3.4}] $yc 0.2
rect via1 [expr {$xr - 3.6}] [expr {$yc - 0.2}] [expr {$xr - 3.2}] [expr {$yc + 0.2}]
rect metal2 [expr {$xr - 3.7}] 0 [expr {$xr - 3.1}] [expr {$yc + 6.5}]

# rstv antenna diode, in the substrate below the deep n-well
device diode_pw2nd_05v5 ndiode [expr {$xr - 3.4}] [expr {$yc - 7.2}] {}
rect metal1 [expr {$xr - 3.55}] [expr {$yc - 7.2}] [expr {$xr - 3.25}] $yc

# vcm_in
set xv [expr {$xr + 7.6}]
rect metal1 [expr {$xr + 0.7}] [expr {$yc - 2.2}] [expr {$xr + 0.9}] [expr {$yc + 2.2}]
contact {metal1 metal2} [expr {$xr + 0.8}] $yc 0.2
rect via1 [expr {$xr + 0.6}] [expr {$yc - 0.2}] [expr {$xr + 1.0}] [expr {$yc + 0.2}]
rect metal2 [expr {$xr + 0.8}] [expr {$yc - 0.2}] $xv [expr {$yc + 0.2}]
rect metal2 [expr {$xv - 0.3}] 0 [expr {$xv + 0.3}] [expr {$yc + 6.5}]

# PSEUDO-RESISTORS
# Each side's pair shares one n-well. The well and both guard rings are tied to
# vcm_in, so the well leakage comes from a driven node and not through the pair
# into vg. The middle node must stay clear of the ring metal1 on the right.
foreach side {1 -1} {
    set yvg [expr {$yc + $side * 5.55}]
    set ycm [expr {$yc + $side * 2.9}]
    rect nwell [expr {$xp - 10.98}] [expr {$yc + $side * 1.595}] [expr {$xp + 10.98}] [expr {$yc + $side * 6.855}]
    foreach y [list $yvg $ycm] {
        device pfet_01v8_lvt pmoslvt $xp $y {w 0.42 l 20 viagr 100}
        rect metal1 [expr {$xp + 9.9}] [expr {$y - 0.645}] [expr {$xp + 10.3}] [expr {$y + 0.645}]
    }

    # middle node
    rect metal1 [expr {$xp + 9.9}] $yvg [expr {$xp + 10.3}] $ycm

    # guard rings
    rect metal1 [expr {$xp + 10.5}] $yvg [expr {$xp + 10.85}] $ycm
    rect mcon [expr {$xp - 10.8}] [expr {$ycm - 0.085}] [expr {$xp - 10.63}] [expr {$ycm + 0.085}]

    rect metal1 [expr {$xr + 5.7}] [expr {$yvg - 0.18}] [expr {$xp - 10.03}] [expr {$yvg + 0.18}]
    stack [expr {$xr + 6.0}] $yvg

    rect metal1 [expr {$xv - 0.3}] [expr {$ycm - 0.18}] [expr {$xp - 10.03}] [expr {$ycm + 0.18}]
    contact {metal1 metal2} $xv $ycm 0.2
    rect via1 [expr {$xv - 0.2}] [expr {$ycm - 0.2}] [expr {$xv + 0.2}] [expr {$ycm + 0.2}]
}

# SUBSTRATE TAP
set x1 [expr {[X $ncol] + 4.92}]
set x2 [expr {[X $ncol] + 8.92}]
rect psubdiff $x1 2.4 $x2 3.2
rect psubdiffcont [expr {$x1 + 0.2}] 2.715 [expr {$x2 - 0.2}] 2.885
rect locali [expr {$x1 + 0.1}] 2.6 [expr {$x2 - 0.1}] 3.0
rect viali [expr {$x1 + 0.3}] 2.715 [expr {$x2 - 0.3}] 2.885
rect metal1 [expr {$x1 + 0.1}] 2.55 [expr {$x2 - 0.1}] 3.05
rect via1 [expr {$x1 + 0.3}] 2.6 [expr {$x2 - 0.3}] 3.0
rect metal2 [expr {[X $ncol] + 1.6}] 2.4 $x2 3.2
rect metal2 [expr {[X $ncol] + 1.6}] 0 [expr {[X $ncol] + 3.6}] $ring_hi

# FILL BLOCKING
# Chip-level fill stays off the plates, the vg buses and the reset switches.
rect fillblock 0 0 $xright $ytop

# PINS
proc pin {name layer order x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $order
}

proc toppin {name order i pair} {
    variable ytop
    lassign [ux $i $pair] x1 x2
    pin $name metal2 $order $x1 [expr {$ytop - 0.5}] $x2 $ytop
}

set xs [X $ncol]
pin vdda metal1 1 [expr {$xr + 1.7}] 0 [expr {$xr + 2.7}] 1.0
pin vssa metal2 2 [expr {$xs + 1.6}] 0 [expr {$xs + 3.6}] 1.0
toppin ap 3 5 {4.55 5.05}
toppin an 4 6 {4.55 5.05}
toppin fp 5 5 $track_f
toppin fn 6 6 $track_f
pin vgp metal4 7 [expr {$xright - 1.0}] [expr {$yvgp - 0.8}] $xright [expr {$yvgp + 0.8}]
pin vgn metal4 8 [expr {$xright - 1.0}] [expr {$yvgn - 0.8}] $xright [expr {$yvgn + 0.8}]
pin vcm_in metal2 9 [expr {$xv - 0.3}] 0 [expr {$xv + 0.3}] 1.0
pin rstv metal2 10 [expr {$xr - 3.7}] 0 [expr {$xr - 3.1}] 1.0

property FIXED_BBOX ""
cellname filepath capacitor_array build/layout
save
}

if {![info exists ::core_build]} {
    gds write build/layout/capacitor_array.gds
    quit -noprompt
}
