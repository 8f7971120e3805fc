namespace eval ::ota_layout {
    # UNIT COUNTS
    variable pair_units 4        ;# per side, each unit nf=4 of 18.75 um, so 300 um a side
    variable tail_units 20
    variable sink_units 13       ;# per side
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
    variable sink_units
    variable load_units
    variable pair_finger
    array unset ::ota_layout::track
    array unset ::ota_layout::span

    set drc_state [drc status]
    drc off
    file mkdir build/layout
    load ota
    box values -2000um -2000um 2000um 2000um
    select area
    delete

    # SINKS
    # Rows of seven w=2 l=16 units in a checkerboard of A (fa) and B (fb), with
    # MBN in the middle and spare slots as dummies. fa and fb trade tracks from
    # row to row to even out their wiring loads.
    set sink {nfet_01v8 2 16 1 ibn_ota vssa}
    set sink_end {nfet_01v8 2 1 1 vssa vssa vssa}
    set slots {}
    for {set k 0} {$k < 2 * $sink_units} {incr k} {lappend slots [expr {$k % 2 ? "B" : "A"}]}
    set slots [linsert $slots $sink_units M]
    while {[llength $slots] % 7} {lappend slots D}
    set y 3.8
    for {set r 1} {$r <= [llength $slots] / 7} {incr r} {
        set items [list $sink_end]
        foreach slot [lrange $slots [expr {($r - 1) * 7}] [expr {$r * 7 - 1}]] {
            switch $slot {
                A {lappend items [concat $sink fa]}
                B {lappend items [concat $sink fb]}
                M {lappend items {nfet_01v8 2 16 1 ibn_ota vssa ibn_ota}}
                D {lappend items {nfet_01v8 2 16 1 vssa vssa vssa}}
            }
        }
        lappend items $sink_end
        set order [expr {$r % 2 ? {fa fb ibn_ota vssa} : {fb fa ibn_ota vssa}}]
        row sink$r 2.0 $y 0 $order {ibn_ota} $items
        set y [expr {$y + 7.1}]
    }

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

    set pair_y $y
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

    # CASCODES, OUTPUT CHOPPER AND CMFB1
    set right_x 63.0
    set quad_x 117.2
    set nquad_end {nfet_01v8 2 0.15 1 vssa vssa vssa}
    set pquad_end {pfet_01v8 4 0.15 1 vdda vdda vdda}
    row nmos $right_x [expr {$pair_y + 4.9}] 0 {fa na o1p o1n nb fb cx vbl vref ibn_cas vssa} {ibn_cas vref cx c1 c2} [list \
        {nfet_01v8 5 2 1 vssa vssa vssa} \
        {nfet_01v8 5 2 4 ibn_cas na o1p} \
        {nfet_01v8 5 2 4 ibn_cas nb o1n} \
        {nfet_01v8 5 2 1 vssa vssa vssa} \
        {skip 0.6} \
        {nfet_01v8 0.5 12 1 ibn_cas vssa ibn_cas} \
        {skip 0.6} \
        {nfet_01v8 2 4 1 cx vssa cx} \
        {nfet_01v8 2 4 1 cx vssa vbl} \
        {nfet_01v8 2 1 1 vref vssa vref} \
        [list at $quad_x] \
        $nquad_end \
        {nfet_01v8 2 0.15 1 c1 na fa} \
        {nfet_01v8 2 0.15 1 c2 nb fa} \
        {nfet_01v8 2 0.15 1 c2 fb na} \
        {nfet_01v8 2 0.15 1 c1 fb nb} \
        $nquad_end]

    set pmos_y [expr {$pair_y + 23.4}]
    row pmos $right_x $pmos_y 0 {pa qa o1p o1n qb pb ta tb cx vssa ibp_cas vdda} {ibp_cas vref o1p o1n c1b c2b} [list \
        {pfet_01v8 5 1 1 vdda vdda vdda} \
        {pfet_01v8 5 1 4 ibp_cas qa o1p} \
        {pfet_01v8 5 1 4 ibp_cas qb o1n} \
        {pfet_01v8 5 1 1 vdda vdda vdda} \
        {skip 0.6} \
        {pfet_01v8 0.5 4 1 ibp_cas vdda ibp_cas} \
        {skip 0.6} \
        {pfet_01v8_lvt 4 1 1 o1p ta cx} \
        {pfet_01v8_lvt 4 1 1 vref ta vssa} \
        {pfet_01v8_lvt 4 1 1 vref tb vssa} \
        {pfet_01v8_lvt 4 1 1 o1n tb cx} \
        [list at $quad_x] \
        $pquad_end \
        {pfet_01v8 4 0.15 1 c1b qa pa} \
        {pfet_01v8 4 0.15 1 c2b qb pa} \
        {pfet_01v8 4 0.15 1 c2b pb qa} \
        {pfet_01v8 4 0.15 1 c1b pb qb} \
        $pquad_end]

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
    set items [list $load_end]
    foreach slot $pattern {
        switch $slot {
            A {lappend items [concat $load pa]}
            B {lappend items [concat $load pb]}
            Z {lappend items [concat $load vbl]}
        }
    }
    lappend items $load_end
    lassign [row loads $right_x [expr {$pair_y + 37.04}] 0 {pa pb vbl vdda} {vbl} $items] loads_left loads_right

    # TAIL
    set tail_y [expr {$pair_y + 50.2}]
    set tail_unit {pfet_01v8 4 4 1 ibp_ota vdda}
    set tail_end {pfet_01v8 4 4 1 vdda vdda vdda}
    lassign [row tail 3.0 $tail_y 0 {ts ta tb vref ibp_ota vdda} {ibp_ota} [list \
        $tail_end \
        [concat $tail_unit ibp_ota] \
        [list pfet_01v8 4 4 $tail_units ibp_ota vdda ts] \
        [concat $tail_unit ta] \
        [concat $tail_unit vref] \
        [concat $tail_unit tb] \
        $tail_end]] tail_left tail_right

    # WELLS
    set well_bottom [expr {$::ota_layout::track(tail/sd,vdda) - 0.6}]
    rect nwell [expr {$tail_left - 0.6}] $well_bottom [expr {$tail_right + 0.6}] [expr {$tail_y + 4.435 + 0.3}]
    rect nwell [expr {$right_x - 0.6}] [expr {$::ota_layout::track(pmos/sd,vdda) - 0.6}] [expr {$loads_right + 0.6}] [expr {$well_bottom + 0.5}]

    # TRUNKS
    set width 128.5
    set height [expr {$pair_y + 57.1}]
    trunk fa 50.5
    trunk fb 51.5
    trunk ts 52.5
    trunk vssa 53.5 {0.2}
    trunk ibn_ota 54.5 {0.2}
    trunk ibn_cas 55.5 {0.2}
    trunk ibp_cas 56.5 {0.2}
    trunk ibp_ota 57.5 {0.2}
    trunk vdda 59.5 [list [expr {$height - 0.6}]]
    trunk o1p 68.0
    trunk o1n 74.0
    trunk ta 96.0
    trunk tb 97.0
    trunk vref 98.0
    trunk cx 99.0
    trunk vbl 100.0
    trunk pa 112.0
    trunk pb 113.0

    # Phase lines come straight down to the quads in complementary pairs, with
    # a grounded line on either side of the bundle.
    trunk vssa 116.0 [list [expr {$height - 0.2}]]
    trunk c1 118.0 [list [expr {$height - 0.2}]]
    trunk c1b 119.0 [list [expr {$height - 0.2}]]
    trunk c2 120.0 [list [expr {$height - 0.2}]]
    trunk c2b 121.0 [list [expr {$height - 0.2}]]
    trunk vssa 123.0 [list [expr {$height - 0.2}]]

    foreach net {o1p o1n} {lappend ::ota_layout::span(nmos/sd,$net) [expr {$width - 0.2}]}
    tracks

    # ANTENNA DIODES
    # One diode on c1 and one on c2 right of the NMOS quad, each joined on metal1
    # to its net's last gate stub. The c2 stub rises past the c1 track, so its
    # wire clears the c1 stub on the way.
    set diode_x 126.6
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
    foreach {name number x} {c1 7 118.0 c1b 8 119.0 c2 9 120.0 c2b 10 121.0} {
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
