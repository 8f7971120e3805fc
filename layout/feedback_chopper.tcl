file mkdir build/layout

namespace eval feedback_chopper {

variable axis 11.0

proc device {name type params} {
    load $name -silent
    set p [sky130::sky130_fd_pr__${type}_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    sky130::sky130_fd_pr__${type}_draw $p
    cellname filepath $name build/layout
    save
}

proc mirror {x} {
    variable axis
    return [expr {2 * $axis - $x}]
}

# internal units of 5 nm
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

# same shape in both halves
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x2] $y1 [mirror $x1] $y2
}

proc via {layer x y} {
    set half [dict get {via1 0.16 via2 0.185 via3 0.2} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc both_via {layer x y} {
    via $layer $x $y
    via $layer [mirror $x] $y
}

# via1 that fits between strips 0.44 um apart
proc narrow_via {x y} {
    both via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2 order} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $order
}

proc draw {} {
    variable axis

    # DEVICES
    # A finger pitch of 0.54 um keeps both gate contacts of the nfet on top.
    set sw 0.84                      ;# switch and short width
    set run [expr {420.0 / 9}]       ;# resistor run length
    set switch [list w $sw nf 2 topc 1 botc 0 viagl 100 viagr 100]
    set short [list w $sw nf 1 viagl 100 viagr 100]
    device feedback_chopper_nfet nfet_01v8_lvt [concat $switch {l 0.15 min_allc 0 min_effl 0.245}]
    device feedback_chopper_pfet pfet_01v8_lvt [concat $switch {l 0.35}]
    device feedback_chopper_nshort nfet_01v8_lvt [concat $short {l 0.15 topc 1 botc 0}]
    device feedback_chopper_pshort pfet_01v8_lvt [concat $short {l 0.35 topc 0 botc 1}]
    # nine runs, 420 um in all
    device feedback_chopper_res res_high_po_0p35 [list l $run nx 9 snake 1 guard 1 viagl 100 viagr 100]

    load feedback_chopper -silent
    set oldsnap [snap]
    snap internal

    # GEOMETRY (um, left half; the right half is its mirror about axis)
    set width [expr {2 * $axis}]
    set rise [expr {$run - 50.0}]    ;# everything above the resistors moves by this
    set half [expr {$run / 2.0}]
    set height [expr {70.5 + $rise}]
    set nx [expr {$axis - 3.5}]      ;# switch nfet origin
    set ny [expr {65.0 + $rise}]
    set px [expr {$axis - 7.0}]      ;# switch pfet origin
    set py [expr {65.2 + $rise}]
    set rx [expr {$axis - 4.8}]      ;# resistor origin, flipped
    set ry [expr {34.4 + $rise / 2.0}]
    set sny 2.6                      ;# reset nfet, on the axis
    set spy 5.9                      ;# reset pfet, on the axis
    set strips {fsn outp fsp}

    array set track [list outp [expr {63.4 + $rise}] fsn [expr {62.7 + $rise}] fsp [expr {62.0 + $rise}]]
    array set bus [list c1 [expr {67.0 + $rise}] c1b [expr {67.6 + $rise}] c2 [expr {68.2 + $rise}] c2b [expr {68.8 + $rise}]]
    set resetbus {rsts 4.1 rstsb 4.7}
    set fdrop [expr {$axis - 2.2}]   ;# fp down to its pin
    set supply 7.9                   ;# vdda under the resistors

    # PLACEMENT
    box 0 0 0 0
    getcell feedback_chopper_nfet child 0 0 parent ${nx}um ${ny}um
    getcell feedback_chopper_nfet h child 0 0 parent [mirror $nx]um ${ny}um
    getcell feedback_chopper_pfet child 0 0 parent ${px}um ${py}um
    getcell feedback_chopper_pfet h child 0 0 parent [mirror $px]um ${py}um
    getcell feedback_chopper_res h child 0 0 parent ${rx}um ${ry}um
    getcell feedback_chopper_res child 0 0 parent [mirror $rx]um ${ry}um
    getcell feedback_chopper_nshort child 0 0 parent ${axis}um ${sny}um
    getcell feedback_chopper_pshort child 0 0 parent ${axis}um ${spy}um

    # RAILS
    set upper [expr {60.4 + $rise}] ;# vssa above the resistors
    rect metal1 0 0 $width 1.0
    rect metal1 0 $upper $width [expr {$upper + 1.0}]
    rect metal1 0 [expr {$height - 1.0}] $width $height

    # guard rings
    foreach side {-1.11 1.11} {
        both metal1 [expr {$nx + $side - 0.115}] [expr {$upper + 0.5}] [expr {$nx + $side + 0.115}] [expr {$ny - 0.5}]
    }
    foreach side {-1.21 1.21} {
        both metal1 [expr {$px + $side - 0.115}] [expr {$py + 0.5}] [expr {$px + $side + 0.115}] [expr {$height - 0.5}]
    }
    foreach side {-4.06 4.06} {
        both metal1 [expr {$rx + $side - 0.115}] [expr {$ry + $half}] [expr {$rx + $side + 0.115}] [expr {$upper + 0.5}]
    }
    both metal1 [expr {$rx - 4.175}] 0.5 [expr {$rx - 3.945}] [expr {$ry - $half}]
    both metal1 [expr {$axis - 0.905}] 0.5 [expr {$axis - 0.675}] $sny

    # vdda under the resistors, strapped up both edges in metal3
    set strap 1.9
    both metal1 [expr {$axis - 1.005}] $spy [expr {$axis - 0.775}] [expr {$supply + 0.16}]
    both_via via1 [expr {$axis - 0.89}] $supply
    both_via via2 [expr {$axis - 0.89}] $supply
    rect metal3 [expr {$strap - 0.5}] [expr {$supply - 0.3}] [mirror [expr {$strap - 0.5}]] [expr {$supply + 0.3}]
    both metal3 [expr {$strap - 0.5}] [expr {$supply - 0.3}] [expr {$strap + 0.5}] [expr {$height - 0.5}]
    both_via via1 $strap [expr {$height - 0.5}]
    both_via via2 $strap [expr {$height - 0.5}]

    # SWITCH STRIPS
    foreach {origin pitch bottom} [list $nx 0.54 [expr {$ny - $sw / 2.0 - 0.155}] $px 0.64 [expr {$py - $sw / 2.0 - 0.18}]] {
        for {set k 0} {$k < 3} {incr k} {
            set x [expr {$origin + ($k - 1) * $pitch}]
            set y $track([lindex $strips $k])
            both metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $bottom
            both_via via1 $x $y
        }
    }

    # SWITCH GATES
    foreach {origin pitch top gates} [list $nx 0.54 [expr {$ny + $sw / 2.0 + 0.005}] {c1 c2} $px 0.64 [expr {$py + $sw / 2.0 + 0.025}] {c1b c2b}] {
        for {set k 0} {$k < 2} {incr k} {
            set x [expr {$origin + ($k - 0.5) * $pitch}]
            set y $bus([lindex $gates $k])
            both metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] [expr {$y + 0.16}]
            both_via via1 $x $y
        }
    }

    # Every bus spans both halves in full, so each phase line loads them alike.
    set buswest [expr {$px - 0.32 - 0.16}]
    foreach name [array names bus] {
        set y $bus($name)
        rect metal2 $buswest [expr {$y - 0.16}] [mirror $buswest] [expr {$y + 0.16}]
    }

    # TRACKS
    set outwest 0.6
    both metal2 [expr {$outwest - 0.2}] [expr {$track(outp) - 0.16}] [expr {$nx + 0.16}] [expr {$track(outp) + 0.16}]
    both metal2 [expr {$px - 0.64 - 0.16}] [expr {$track(fsn) - 0.16}] [expr {$axis - 0.715}] [expr {$track(fsn) + 0.16}]
    both metal2 [expr {$rx - 3.32 - 0.185}] [expr {$track(fsp) - 0.16}] [expr {$axis - 0.715}] [expr {$track(fsp) + 0.16}]

    # AXIS CROSSOVER
    # fsn steps down from the upper track in metal2, fsp makes the mirrored step in
    # metal3 over it.
    rect metal2 [expr {$axis - 0.715}] [expr {$track(fsn) - 0.16}] [expr {$axis + 0.16}] [expr {$track(fsn) + 0.16}]
    rect metal2 [expr {$axis - 0.16}] [expr {$track(fsp) - 0.16}] [expr {$axis + 0.16}] [expr {$track(fsn) + 0.16}]
    rect metal2 [expr {$axis - 0.16}] [expr {$track(fsp) - 0.16}] [expr {$axis + 0.715}] [expr {$track(fsp) + 0.16}]
    via via2 [expr {$axis - 0.9}] $track(fsp)
    via via2 [expr {$axis + 0.9}] $track(fsn)
    rect metal3 [expr {$axis - 1.1}] [expr {$track(fsp) - 0.2}] [expr {$axis + 0.2}] [expr {$track(fsp) + 0.2}]
    rect metal3 [expr {$axis - 0.2}] [expr {$track(fsp) - 0.2}] [expr {$axis + 0.2}] [expr {$track(fsn) + 0.2}]
    rect metal3 [expr {$axis - 0.2}] [expr {$track(fsn) - 0.2}] [expr {$axis + 1.1}] [expr {$track(fsn) + 0.2}]

    # RESISTOR ENDS
    # The kit draws the snake ends in li only.
    set top [expr {$rx - 3.32}]
    set bottom [expr {$rx + 3.32}]
    both mcon [expr {$top - 0.175}] [expr {$ry + $half - 1.9}] [expr {$top + 0.175}] [expr {$ry + $half - 0.3}]
    both_via via1 $top [expr {$ry + $half - 0.6}]
    both metal2 [expr {$top - 0.16}] [expr {$ry + $half - 0.6}] [expr {$top + 0.16}] $track(fsp)
    both mcon [expr {$bottom - 0.175}] [expr {$ry - $half + 0.3}] [expr {$bottom + 0.175}] [expr {$ry - $half + 1.9}]
    both_via via1 $bottom [expr {$ry - $half + 0.6}]
    both metal2 $fdrop [expr {$ry - $half + 0.44}] $bottom [expr {$ry - $half + 0.76}]

    # RESET SHORT
    # fp and fn leave both reset devices sideways in metal2 to the drops.
    both metal2 [expr {$fdrop - 0.16}] 0 [expr {$fdrop + 0.16}] [expr {$ry - $half + 0.76}]
    foreach {strip y} [list 0.22 [expr {$sny - 0.155}] 0.32 [expr {$spy + 0.18}]] {
        set x [expr {$axis - $strip}]
        narrow_via $x $y
        both metal2 $fdrop [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }

    # gates from the metal4 pair on the axis
    set rsts [dict get $resetbus rsts]
    set rstsb [dict get $resetbus rstsb]
    rect metal1 [expr {$axis - 0.145}] [expr {$sny + $sw / 2.0 + 0.005}] [expr {$axis + 0.145}] [expr {$rsts + 0.16}]
    rect metal1 [expr {$axis - 0.145}] [expr {$rstsb - 0.16}] [expr {$axis + 0.145}] [expr {$spy - $sw / 2.0 - 0.025}]
    via via1 $axis $rsts
    via via1 $axis $rstsb
    foreach {name offset} {rsts -0.35 rstsb 0.35} {
        set x [expr {$axis + $offset}]
        set y [dict get $resetbus $name]
        rect metal2 [expr {min($x, $axis) - 0.185}] [expr {$y - 0.16}] [expr {max($x, $axis) + 0.185}] [expr {$y + 0.16}]
        via via2 $x $y
        via via3 $x $y
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $height
    }

    # PINS
    both_via via2 $outwest $track(outp)
    both metal3 [expr {$outwest - 0.2}] [expr {$track(outp) - 0.2}] [expr {$outwest + 0.2}] $height

    set phasex {c1 -1.75 c1b -1.05 c2b 1.05 c2 1.75}
    foreach {name offset} $phasex {
        set x [expr {$axis + $offset}]
        via via2 $x $bus($name)
        rect metal3 [expr {$x - 0.2}] [expr {$bus($name) - 0.2}] [expr {$x + 0.2}] $height
    }

    pin vdda metal1 0 [expr {$height - 1.0}] 1.0 $height 1
    pin vssa metal1 0 0 1.0 1.0 2
    pin outp metal3 [expr {$outwest - 0.2}] [expr {$height - 0.4}] [expr {$outwest + 0.2}] $height 3
    pin outn metal3 [expr {[mirror $outwest] - 0.2}] [expr {$height - 0.4}] [expr {[mirror $outwest] + 0.2}] $height 4
    pin fp metal2 [expr {$fdrop - 0.16}] 0 [expr {$fdrop + 0.16}] 0.4 5
    pin fn metal2 [expr {[mirror $fdrop] - 0.16}] 0 [expr {[mirror $fdrop] + 0.16}] 0.4 6
    set order 7
    foreach name {c1 c1b c2 c2b} {
        set x [expr {$axis + [dict get $phasex $name]}]
        pin $name metal3 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height $order
        incr order
    }
    foreach {name offset} {rsts -0.35 rstsb 0.35} {
        set x [expr {$axis + $offset}]
        pin $name metal4 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height $order
        incr order
    }

    select top cell
    cellname filepath feedback_chopper build/layout
    save
    snap $oldsnap
}

}

feedback_chopper::draw

if {![info exists ::core_build]} {
    gds write build/layout/feedback_chopper.gds
    quit -noprompt
}
