namespace eval ::ota_layout {
    # UNIT COUNTS
    variable pair_units 4        ;# per side, each unit nf=4 of 18.75 um, so 300 um a side
    variable tail_units 20
    variable load_units 3        ;# per side

    # PLACEMENT SETTINGS
    variable origin 500.0        ;# drawing offset, the generators always draw at (0,0)
    variable gap 0.6             ;# diffusion to diffusion inside a row
    variable pitch 0.7           ;# routing track pitch
    variable pair_finger 18.75
    variable track
    variable span
}

# PRIMITIVES
proc ::ota_layout::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc ::ota_layout::rect {layer x1 y1 x2 y2} {
    set o $::ota_layout::origin
    box values [um [expr {$x1 + $o}]] [um [expr {$y1 + $o}]] [um [expr {$x2 + $o}]] [um [expr {$y2 + $o}]]
    paint $layer
}

proc ::ota_layout::via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ::ota_layout::via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap strip under the outermost track of a channel, stitched to that track.
proc ::ota_layout::tap {kind x1 x2 y chan net} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    set taken {}
    if {[info exists ::ota_layout::span($chan,$net)]} {set taken $::ota_layout::span($chan,$net)}
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 3.0}]} {
        set clear 1
        foreach other $taken {
            if {abs($other - $x) < 0.8} {set clear 0}
        }
        if {!$clear} continue
        via1 $x $y
        lappend ::ota_layout::span($chan,$net) $x
    }
}

# DEVICES
# Draw one generator device and move it so its diffusion starts at x, with
# its lower edge at y (gate contacts on top) or its upper edge at y (flipped).
proc ::ota_layout::fet {model w l nf x y flip} {
    set p [::sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc [expr {!$flip}]
    dict set p botc $flip
    ::sky130::sky130_fd_pr__${model}_draw $p

    box values -60um -60um 60um 60um
    select area ndiff,pdiff
    lassign [select bbox] x1 y1 x2 y2
    select area
    set ybottom [expr {$flip ? $y - $w : $y}]
    set dx [expr {round(($x + $::ota_layout::origin) * 200.0) - $x1}]
    set dy [expr {round(($ybottom + $::ota_layout::origin) * 200.0) - $y1}]
    if {$dx >= 0} {move e [um [expr {$dx / 200.0}]]} else {move w [um [expr {-$dx / 200.0}]]}
    if {$dy >= 0} {move n [um [expr {$dy / 200.0}]]} else {move s [um [expr {-$dy / 200.0}]]}
    select clear

    set step [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$x + 0.145 + $k * $step}]}
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {lappend fingers [expr {$x + 0.29 + $l / 2.0 + $k * $step}]}
    set spacing [expr {[string match p* $model] ? 0.205 : 0.16}]
    if {$flip} {
        set pad [list [expr {$ybottom - $spacing - 0.23}] [expr {$ybottom - $spacing}]]
    } else {
        set pad [list [expr {$y + $w + $spacing}] [expr {$y + $w + $spacing + 0.23}]]
    }
    return [list $strips $fingers $pad [expr {$nf * $step + 0.29}] $ybottom [expr {$ybottom + $w}]]
}

# ROWS
# A row of devices with its source/drain channel on the far side from the
# gate contacts and its gate channel beyond the contacts. Items are
# {model w l nf gate source drain ?gate_fingers?}, {skip dx} or {at x}.
# A device whose three nets agree is a dummy and is shorted locally.
proc ::ota_layout::row {name x y flip sdnets gnets items {gpitch 0.7}} {
    set sign [expr {$flip ? 1 : -1}]
    set tallest 0
    foreach item $items {
        if {[llength $item] > 2} {set tallest [expr {max($tallest, [lindex $item 1])}]}
    }
    set i 0
    foreach net $sdnets {
        set ::ota_layout::track($name/sd,$net) [expr {$y + $sign * (0.9 + $i * $::ota_layout::pitch)}]
        incr i
    }
    set padedge [expr {$y - $sign * ($tallest + 0.435)}]
    set i 0
    foreach net $gnets {
        set ::ota_layout::track($name/g,$net) [expr {$padedge - $sign * (0.8 + $i * $gpitch)}]
        incr i
    }

    set x0 $x
    set kind p
    foreach item $items {
        if {[lindex $item 0] eq "skip"} {set x [expr {$x + [lindex $item 1]}]; continue}
        if {[lindex $item 0] eq "at"} {set x [lindex $item 1]; continue}
        lassign $item model w l nf gate source drain stubs
        if {[string match p* $model]} {set kind n}
        lassign [fet $model $w $l $nf $x $y $flip] strips fingers pad width ylow yhigh
        set sdedge [expr {$flip ? $yhigh : $ylow}]
        set hw [expr {max($l / 2.0 - 0.02, 0.145)}]
        rect m1 [expr {[lindex $fingers 0] - $hw}] [lindex $pad 0] [expr {[lindex $fingers end] + $hw}] [lindex $pad 1]

        if {$gate eq $source && $source eq $drain} {
            set first [lindex $strips 0]
            set last [lindex $strips end]
            if {$flip} {
                rect m1 [expr {$first - 0.115}] [lindex $pad 0] [expr {$last + 0.115}] [expr {$ylow + 0.1}]
            } else {
                rect m1 [expr {$first - 0.115}] [expr {$yhigh - 0.1}] [expr {$last + 0.115}] [lindex $pad 1]
            }
            sdstub $name/sd $source $first $sdedge
        } else {
            set k 0
            foreach sx $strips {
                sdstub $name/sd [expr {$k % 2 ? $drain : $source}] $sx $sdedge
                incr k
            }
            if {$stubs eq ""} {
                set stubs {}
                for {set k 0} {$k < $nf} {incr k} {lappend stubs $k}
            }
            set padinner [expr {$flip ? [lindex $pad 0] : [lindex $pad 1]}]
            foreach k $stubs {gstub $name/g $gate [lindex $fingers $k] $padinner}
        }
        set x [expr {$x + $width + $::ota_layout::gap}]
    }
    set x1 [expr {$x - $::ota_layout::gap}]

    set body [lindex $sdnets end]
    tap $kind [expr {$x0 - 0.3}] [expr {$x1 + 0.3}] $::ota_layout::track($name/sd,$body) $name/sd $body
    return [list $x0 $x1]
}

proc ::ota_layout::sdstub {chan net x edge} {
    set y $::ota_layout::track($chan,$net)
    rect m1 [expr {$x - 0.115}] [expr {min($y, $edge)}] [expr {$x + 0.115}] [expr {max($y, $edge)}]
    via1 $x $y
    lappend ::ota_layout::span($chan,$net) $x
}

proc ::ota_layout::gstub {chan net x edge} {
    set y $::ota_layout::track($chan,$net)
    rect m1 [expr {$x - 0.13}] [expr {min($y, $edge)}] [expr {$x + 0.13}] [expr {max($y, $edge)}]
    via1 $x $y
    lappend ::ota_layout::span($chan,$net) $x
}

# Vertical metal3 joining every used track of a net, with optional extra reach.
proc ::ota_layout::trunk {net x {reach {}}} {
    set ys $reach
    foreach key [array names ::ota_layout::span *,$net] {
        set chan [lindex [split $key ,] 0]
        set y $::ota_layout::track($chan,$net)
        lappend ys $y
        via2 $x $y
        lappend ::ota_layout::span($key) $x
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

proc ::ota_layout::tracks {} {
    foreach key [array names ::ota_layout::span] {
        lassign [split $key ,] chan net
        set xs [lsort -real $::ota_layout::span($key)]
        set y $::ota_layout::track($chan,$net)
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
}

# Kit res_high_po of the given width code (0p35, 2p85) in its guard ring,
# drawn at the origin and moved so that its body is centred on (x, y); nx
# above one draws a snake. Returns the offsets of the upper right head's
# centre, the lower left head being its mirror.
proc ::ota_layout::resistor {x y l nx code} {
    set p [::sky130::sky130_fd_pr__res_high_po_${code}_defaults]
    dict set p l $l
    dict set p nx $nx
    dict set p snake [expr {$nx > 1}]
    dict set p guard 1
    ::sky130::sky130_fd_pr__res_high_po_${code}_draw $p
    box values -30um -40um 30um 40um
    select area xpolycontact
    lassign [select bbox] x1 y1 x2 y2
    set w [dict get $p w]
    set dx [expr {$x2 / 200.0 - $w / 2.0}]
    set dy [expr {$y2 / 200.0 - 1.08}]
    box values -30um -40um 30um 40um
    select area
    set mx [expr {round(($x + $::ota_layout::origin) * 200.0)}]
    set my [expr {round(($y + $::ota_layout::origin) * 200.0)}]
    move e [um [expr {$mx / 200.0}]]
    move n [um [expr {$my / 200.0}]]
    select clear
    return [list $dx $dy]
}

# Row items from a pattern of letters, each letter mapped to an item, with
# the same end item on both sides.
proc ::ota_layout::units {pattern items end} {
    set out [list $end]
    foreach slot $pattern {
        lappend out [dict get $items $slot]
    }
    lappend out $end
    return $out
}

# Tap ring, 0.5 um wide, centred on the given rectangle, with local
# interconnect, metal1 and a contact every 2 um. A ring of kind n lies in a
# well, of kind p in the substrate; sides listed in open are left out.
proc ::ota_layout::ring {x1 y1 x2 y2 {kind p} {open {}}} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    foreach {side a1 b1 a2} [list bottom $x1 $y1 $x2 top $x1 $y2 $x2] {
        if {$side in $open} continue
        rect $diff [expr {$a1 - 0.25}] [expr {$b1 - 0.25}] [expr {$a2 + 0.25}] [expr {$b1 + 0.25}]
        rect li [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b1 + 0.085}]
        rect m1 [expr {$a1 - 0.15}] [expr {$b1 - 0.15}] [expr {$a2 + 0.15}] [expr {$b1 + 0.15}]
        for {set a [expr {$a1 + 0.5}]} {$a < $a2 - 0.4} {set a [expr {$a + 2.0}]} {
            rect mcon [expr {$a - 0.085}] [expr {$b1 - 0.085}] [expr {$a + 0.085}] [expr {$b1 + 0.085}]
        }
    }
    foreach a [list $x1 $x2] {
        rect $diff [expr {$a - 0.25}] [expr {$y1 - 0.25}] [expr {$a + 0.25}] [expr {$y2 + 0.25}]
        rect li [expr {$a - 0.085}] [expr {$y1 - 0.085}] [expr {$a + 0.085}] [expr {$y2 + 0.085}]
        rect m1 [expr {$a - 0.15}] [expr {$y1 - 0.15}] [expr {$a + 0.15}] [expr {$y2 + 0.15}]
        for {set b [expr {$y1 + 0.5}]} {$b < $y2 - 0.4} {set b [expr {$b + 2.0}]} {
            rect mcon [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$a + 0.085}] [expr {$b + 0.085}]
        }
    }
}

# A resistor head up to metal2. The kit leaves snake ends in li only.
proc ::ota_layout::head {x y snake} {
    if {$snake} {
        foreach dy {-0.5 0 0.5} {
            rect mcon [expr {$x - 0.085}] [expr {$y + $dy - 0.085}] [expr {$x + 0.085}] [expr {$y + $dy + 0.085}]
        }
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.65}] [expr {$x + 0.145}] [expr {$y + 0.65}]
    }
    via1 $x $y
}

# Kit diode drawn at the origin, then moved so its junction is centred on (x, y).
proc ::ota_layout::diode {x y} {
    ::sky130::sky130_fd_pr__diode_pw2nd_05v5_draw [::sky130::sky130_fd_pr__diode_pw2nd_05v5_defaults]
    box values -3um -3um 3um 3um
    select area
    set dx [expr {round(($x + $::ota_layout::origin) * 200.0)}]
    set dy [expr {round(($y + $::ota_layout::origin) * 200.0)}]
    move e [um [expr {$dx / 200.0}]]
    move n [um [expr {$dy / 200.0}]]
    select clear
}

proc ::ota_layout::pin {name number layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $number
}

proc ::ota_layout::draw {} {
    variable pair_units
    variable tail_units
    variable load_units
    variable pair_finger
    array unset ::ota_layout::track
    array unset ::ota_layout::span
    array unset ::ota_layout::reach
    array unset ::ota_layout::column

    set drc_state [drc status]
    drc off
    file mkdir build/layout
    load ota
    box values -2000um -2000um 2000um 2000um
    select area
    delete

    # SINKS
    # Two rows of fourteen w=8 l=8 units, A (fa, source sa) and B (fb, source
    # sb) in ABBA order, with MBN and one dummy in the middle of the upper row.
    # fa and fb trade tracks from row to row to even out their wiring loads.
    set sinks {
        A {nfet_01v8 8 8 1 ibn_ota sa fa}
        B {nfet_01v8 8 8 1 ibn_ota sb fb}
        M {nfet_01v8 8 8 1 ibn_ota sbn ibn_ota}
        D {nfet_01v8 8 8 1 vssa vssa vssa}
    }
    set y 5.0
    foreach {r pattern order} {
        1 {A B B A A B B A A B B A A B} {fa fb sa sb vssa}
        2 {B A A B B A M D A B B A A B} {fb fa sa sb ibn_ota sbn vssa}
    } {
        set items [units $pattern $sinks {nfet_01v8 8 1 1 vssa vssa vssa}]
        row sink$r 2.0 $y 0 $order {ibn_ota} $items
        set y [expr {$y + 15.2}]
    }

    # NMOS CASCODES
    # Unchopped, so drawn ABBA with a dummy at each end.
    set items [units {A B B A A B B A} {
        A {nfet_01v8 10 5 1 ibn_cas na o1p}
        B {nfet_01v8 10 5 1 ibn_cas nb o1n}
    } {nfet_01v8 10 5 1 vssa vssa vssa}]
    row ncas 2.0 34.7 0 {o1p o1n ibn_cas na nb vssa} {ibn_cas} $items
    lappend ::ota_layout::span(ncas/sd,ibn_cas) 1.7 64.0

    # SINK DEGENERATION
    # A 7.6 kOhm snake of 2.85 um under each side's thirteen units, wide for
    # matching because its mismatch is chopped into ripple, and a 99 kOhm snake
    # under MBN, beside the cascodes. Lower ends rise on trunks from the sink
    # rows, upper ends join vssa on a metal2 line.
    set res_y 45.0
    set vssa_line [expr {$res_y + 9.1}]
    foreach {net x} {sa 75.0 sb 93.5} {
        lassign [resistor $x $res_y 15.0 5 2p85] dx dy
        set low [expr {$res_y - $dy}]
        head [expr {$x - $dx}] $low 1
        via2 [expr {$x - $dx}] $low
        lappend ::ota_layout::reach($net) $low
        set ::ota_layout::column($net) [expr {$x - $dx}]
        head [expr {$x + $dx}] [expr {$res_y + $dy}] 1
    }
    set snake_x 108.0
    lassign [resistor $snake_x $res_y 11.46 9 0p35] dx dy
    set low [expr {$res_y - $dy}]
    set high [expr {$res_y + $dy}]
    head [expr {$snake_x - $dx}] $low 1
    via2 [expr {$snake_x - $dx}] $low
    lappend ::ota_layout::reach(sbn) $low
    set ::ota_layout::column(sbn) [expr {$snake_x - $dx}]
    head [expr {$snake_x + $dx}] $high 1
    rect m2 [expr {$snake_x + $dx - 0.16}] [expr {$high - 0.16}] [expr {$snake_x + $dx + 0.16}] [expr {$vssa_line + 0.16}]
    rect m2 53.3 [expr {$vssa_line - 0.16}] [expr {$snake_x + $dx + 0.16}] [expr {$vssa_line + 0.16}]
    via2 53.5 $vssa_line
    lappend ::ota_layout::reach(vssa) $vssa_line

    # INPUT PAIR
    # Two rows, BAAB under ABBA, gates facing a shared channel that holds only
    # vgn and vgp. The lower row taps the gates at even fingers, the upper row
    # at odd ones, so the stubs that cross the far track never meet.
    set unit_a [list pfet_01v8 $pair_finger 2 4 vgp ts fa]
    set unit_b [list pfet_01v8 $pair_finger 2 4 vgn ts fb]
    set pair_end [list pfet_01v8 $pair_finger 2 1 ts ts ts]
    set lower [list $pair_end]
    set upper [list $pair_end]
    for {set k 0} {$k < $pair_units} {incr k} {
        set a [expr {$k % 4 == 0 || $k % 4 == 3}]
        lappend lower [concat [expr {$a ? $unit_b : $unit_a}] {{0 2}}]
        lappend upper [concat [expr {$a ? $unit_a : $unit_b}] {{1 3}}]
    }
    lappend lower $pair_end
    lappend upper $pair_end

    set pair_y 59.7
    set pair_x 3.0
    row pair_lower $pair_x $pair_y 0 {fa fb ts} {vgn vgp} $lower 1.0
    set channel [expr {$pair_y + $pair_finger + 0.435 + 0.8 + 0.5}]
    set upper_y [expr {$channel + 0.5 + 0.8 + 0.435 + $pair_finger}]
    lassign [row pair_upper $pair_x $upper_y 1 {fb fa ts} {vgp vgn} $upper 1.0] pair_left pair_right

    # Second well tap down the middle of the gate channel, in local interconnect
    # only so the gate stubs cross it freely. The fingers are too long for the
    # outer taps alone to meet the 15 um latch-up distance.
    rect nsd [expr {$pair_left + 1.29}] [expr {$channel - 0.25}] [expr {$pair_right - 1.29}] [expr {$channel + 0.25}]
    rect nsc [expr {$pair_left + 1.41}] [expr {$channel - 0.085}] [expr {$pair_right - 1.41}] [expr {$channel + 0.085}]
    rect li [expr {$pair_left + 1.09}] [expr {$channel - 0.085}] [expr {$pair_right - 1.09}] [expr {$channel + 0.085}]
    foreach x [list [expr {$pair_left + 1.29}] [expr {$pair_right - 1.29}]] {
        rect m1 [expr {$x - 0.25}] [expr {$channel - 1.35}] [expr {$x + 0.25}] [expr {$channel + 1.35}]
        rect mcon [expr {$x - 0.085}] [expr {$channel - 0.085}] [expr {$x + 0.085}] [expr {$channel + 0.085}]
    }

    # Both gate tracks end at the same place.
    set vg_end [expr {max([lindex [lsort -real $::ota_layout::span(pair_lower/g,vgp)] end], [lindex [lsort -real $::ota_layout::span(pair_lower/g,vgn)] end],
        [lindex [lsort -real $::ota_layout::span(pair_upper/g,vgp)] end], [lindex [lsort -real $::ota_layout::span(pair_upper/g,vgn)] end])}]
    foreach chan {pair_lower/g pair_upper/g} {
        foreach net {vgp vgn} {lappend ::ota_layout::span($chan,$net) $vg_end 0.2}
    }
    rect nwell [expr {$pair_left - 0.6}] [expr {$::ota_layout::track(pair_lower/sd,ts) - 0.6}] [expr {$pair_right + 0.6}] [expr {$::ota_layout::track(pair_upper/sd,ts) + 0.6}]

    # Chip-level fill stays off the pair and its vg tracks.
    rect fillblock 0 [expr {$::ota_layout::track(pair_lower/sd,ts) - 0.6}] [expr {$pair_right + 0.6}] [expr {$::ota_layout::track(pair_upper/sd,ts) + 0.6}]

    # A substrate ring on vssa round the pair's well, joined to the vssa trunk
    # in metal2 across the lower row.
    set ring_x1 [expr {$pair_left - 1.35}]
    set ring_x2 [expr {$pair_right + 1.35}]
    set ring_y1 [expr {$::ota_layout::track(pair_lower/sd,ts) - 1.35}]
    set ring_y2 [expr {$::ota_layout::track(pair_upper/sd,ts) + 1.35}]
    ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
    set y [expr {$pair_y + 6.5}]
    via1 $ring_x2 $y
    rect m2 $ring_x2 [expr {$y - 0.16}] 53.7 [expr {$y + 0.16}]
    via2 53.5 $y
    lappend ::ota_layout::reach(vssa) $y

    # OUTPUT CHOPPER, PMOS CASCODES AND CMFB1
    set right_x 53.0
    set quad_x 122.0
    set nquad_end {nfet_01v8 2 0.15 1 vssa vssa vssa}
    set pquad_end {pfet_01v8 4 0.15 1 vdda vdda vdda}
    row nmos $right_x [expr {$pair_y + 4.9}] 0 {fa na nb fb cx vbl vref o1p o1n ibn_cas vssa} {ibn_cas vref cx c1 c2} [list \
        {nfet_01v8 0.5 8 1 ibn_cas vssa ibn_cas} \
        {skip 0.6} \
        {nfet_01v8 4 8 1 cx vssa vbl} \
        {nfet_01v8 4 8 1 cx vssa cx} \
        {nfet_01v8 4 8 1 cx vssa vbl} \
        {nfet_01v8 4 8 1 cx vssa cx} \
        {nfet_01v8 4 8 1 cx vssa vbl} \
        {nfet_01v8 4 2 1 vref vssa vref} \
        [list at $quad_x] \
        $nquad_end \
        {nfet_01v8 2 0.15 1 c1 na fa} \
        {nfet_01v8 2 0.15 1 c2 nb fa} \
        {nfet_01v8 2 0.15 1 c2 fb na} \
        {nfet_01v8 2 0.15 1 c1 fb nb} \
        $nquad_end]

    set pmos_y [expr {$pair_y + 23.4}]
    # The unchopped PMOS cascodes ABBA between dummies.
    set pcas [units {A B B A A B B A} {
        A {pfet_01v8_lvt 10 2 1 ibp_cas qa o1p}
        B {pfet_01v8_lvt 10 2 1 ibp_cas qb o1n}
    } {pfet_01v8_lvt 10 2 1 vdda vdda vdda}]
    lassign [row pmos $right_x $pmos_y 0 {pa qa qb pb ta tb cx vbl o1p o1n ibp_cas vdda} {ibp_cas vref o1p o1n c1b c2b} [concat $pcas [list \
        {skip 0.6} \
        {pfet_01v8 0.5 4 1 ibp_cas vdda ibp_cas} \
        {skip 0.6} \
        {pfet_01v8_lvt 10 3 2 o1p ta cx} \
        {pfet_01v8_lvt 10 3 2 vref ta vbl} \
        {pfet_01v8_lvt 10 3 2 vref tb vbl} \
        {pfet_01v8_lvt 10 3 2 o1n tb cx} \
        [list at $quad_x] \
        $pquad_end \
        {pfet_01v8 4 0.15 1 c1b qa pa} \
        {pfet_01v8 4 0.15 1 c2b qb pa} \
        {pfet_01v8 4 0.15 1 c2b pb qa} \
        {pfet_01v8 4 0.15 1 c1b pb qb} \
        $pquad_end]]] - pmos_right

    # Loads around the MZ master. Three a side fit a common centroid on MZ,
    # other counts are mirrored with the sides swapped.
    set load {pfet_01v8 6 6 1 vbl vdda}
    set load_end {pfet_01v8 6 6 1 vdda vdda vdda}
    if {$load_units == 3} {
        set pattern {A B B Z A A B}
    } else {
        set half {}
        for {set k 0} {$k < $load_units} {incr k} {lappend half [expr {$k % 2 ? "B" : "A"}]}
        set pattern [concat $half Z [string map {A B B A} [lreverse $half]]]
    }
    set items [units $pattern [list A [concat $load pa] B [concat $load pb] Z [concat $load vbl]] $load_end]
    lassign [row loads $right_x [expr {$pair_y + 42.04}] 0 {pa pb vbl vdda} {vbl} $items] loads_left loads_right

    # TAIL
    set tail_y [expr {$pair_y + 55.2}]
    set tail_unit {pfet_01v8 4 4 1 ibp_ota vdda}
    set tail_end {pfet_01v8 4 4 1 vdda vdda vdda}
    lassign [row tail 3.0 $tail_y 0 {ts ta tb vref ibp_ota vdda} {ibp_ota} [list \
        $tail_end \
        [concat $tail_unit ibp_ota] \
        [list pfet_01v8 4 4 $tail_units ibp_ota vdda ts] \
        [concat $tail_unit ta] \
        [concat $tail_unit ta] \
        [concat $tail_unit vref] \
        [concat $tail_unit tb] \
        [concat $tail_unit tb] \
        $tail_end]] tail_left tail_right

    # WELLS
    set well_bottom [expr {$::ota_layout::track(tail/sd,vdda) - 0.6}]
    rect nwell [expr {$tail_left - 0.6}] $well_bottom [expr {$tail_right + 0.6}] [expr {$tail_y + 4.435 + 0.3}]
    rect nwell [expr {$right_x - 0.6}] [expr {$::ota_layout::track(pmos/sd,vdda) - 0.6}] [expr {max($loads_right, $pmos_right + 1.2) + 0.6}] [expr {$well_bottom + 0.5}]

    # TRUNKS
    set width 135.0
    set height [expr {$pair_y + 62.1}]
    trunk fa 50.5
    trunk fb 51.5
    trunk ts 52.5
    trunk vssa 53.5 [concat 0.2 $::ota_layout::reach(vssa)]
    trunk ibn_ota 54.5 {0.2}
    trunk ibn_cas 55.5 {0.2}
    trunk ibp_cas 56.5 {0.2}
    trunk ibp_ota 57.5 {0.2}
    trunk vdda 59.5 [list [expr {$height - 0.6}]]
    foreach net {o1p o1n} {lappend ::ota_layout::span(nmos/sd,$net) [expr {$width - 0.2}]}
    trunk o1p 60.5
    trunk o1n 61.5
    trunk vssa 62.5
    trunk na 63.5
    trunk nb 64.5
    foreach net {sa sb sbn} {
        trunk $net $::ota_layout::column($net) $::ota_layout::reach($net)
    }
    trunk ta 98.0
    trunk tb 99.0
    trunk vref 100.0
    trunk cx 101.0
    trunk vbl 102.0
    trunk pa 114.0
    trunk pb 115.0

    # Phase lines come straight down to the quads in complementary pairs, with
    # a grounded line on either side of the bundle.
    trunk vssa 120.8 [list [expr {$height - 0.2}]]
    trunk c1 122.8 [list [expr {$height - 0.2}]]
    trunk c1b 123.8 [list [expr {$height - 0.2}]]
    trunk c2 124.8 [list [expr {$height - 0.2}]]
    trunk c2b 125.8 [list [expr {$height - 0.2}]]
    trunk vssa 127.8 [list [expr {$height - 0.2}]]

    tracks

    # ANTENNA DIODES
    # One diode on c1 and one on c2 right of the NMOS quad, each joined on metal1
    # to its net's last gate stub. The c2 stub rises past the c1 track, so its
    # wire clears the c1 stub on the way.
    set diode_x 131.4
    set quad_y [expr {$pair_y + 4.9}]
    foreach {net dy} {c1 3.8 c2 6.8} {
        set stub [lindex [lsort -real $::ota_layout::span(nmos/g,$net)] end]
        set y [expr {$quad_y + $dy}]
        diode $diode_x $y
        if {$net eq "c1"} {
            rect m1 [expr {$stub - 0.13}] [expr {$y - 0.15}] [expr {$diode_x + 0.15}] [expr {$y + 0.15}]
        } else {
            set track $::ota_layout::track(nmos/g,$net)
            rect m1 [expr {$stub - 0.13}] [expr {$track - 0.13}] [expr {$diode_x + 0.15}] [expr {$track + 0.13}]
            rect m1 [expr {$diode_x - 0.15}] $y [expr {$diode_x + 0.15}] [expr {$track + 0.13}]
        }
    }

    # GUARD RINGS
    # A substrate ring on vssa round the NMOS quad and its diodes, and a well
    # ring on vdda round the PMOS quad, whose lower and upper sides are the well
    # taps of its own row and of the loads.
    set x1 [expr {$quad_x - 0.9}]
    set y1 [expr {$::ota_layout::track(nmos/sd,vssa) - 0.9}]
    set y2 [expr {$quad_y + 8.8}]
    ring $x1 $y1 [expr {$diode_x + 1.6}] $y2
    set y1 $::ota_layout::track(pmos/sd,vdda)
    set y2 $::ota_layout::track(loads/sd,vdda)
    ring $x1 $y1 [expr {$pmos_right + 0.9}] $y2 n {bottom top}

    # PINS
    pin vdda 1 m2 58.9 [expr {$height - 1.2}] 60.1 $height
    via2 59.5 [expr {$height - 0.6}]
    pin vssa 2 m2 52.9 0 54.1 1.2
    via2 53.5 0.6
    foreach {name number} {vgp 3 vgn 4} {
        set y $::ota_layout::track(pair_lower/g,$name)
        via2 0.7 $y
        pin $name $number m3 0 [expr {$y - 0.2}] 1.4 [expr {$y + 0.2}]
    }
    foreach {name number} {o1p 5 o1n 6} {
        set y $::ota_layout::track(nmos/sd,$name)
        pin $name $number m2 [expr {$width - 1.0}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    }
    foreach {name number x} {c1 7 122.8 c1b 8 123.8 c2 9 124.8 c2b 10 125.8} {
        pin $name $number m3 [expr {$x - 0.2}] [expr {$height - 1.0}] [expr {$x + 0.2}] $height
    }
    foreach {name number x} {ibn_ota 11 54.5 ibn_cas 12 55.5 ibp_ota 13 57.5 ibp_cas 14 56.5} {
        pin $name $number m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }

    # Back to the cell origin.
    box values -2000um -2000um 2000um 2000um
    select area
    move w [um $::ota_layout::origin]
    move s [um $::ota_layout::origin]
    select clear
    select top cell
    puts "ota bounding box [select bbox]"
    select clear

    # the diode generator leaves its own box on the cell
    property FIXED_BBOX ""
    cellname filepath ota build/layout
    save
    if {$drc_state} {drc on}
}

::ota_layout::draw
if {![info exists ::core_build]} {
    gds write build/layout/ota.gds
    quit -noprompt
}
