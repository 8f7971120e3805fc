file mkdir build/layout

namespace eval input_chopper {

variable axis 11.0

# Each half holds one nfet and one pfet of five fingers (ap, inp, ap, an, inp, an
# along the strips), so the reset short is split into one finger per half.
proc device {name type w l extra} {
    load $name -silent
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 5
    dict set p topc 1
    dict set p botc 0
    dict set p viagl 100
    dict set p viagr 100
    foreach {key value} $extra {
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
    if {$layer eq "via1"} {set half 0.16} else {set half 0.185}
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc both_via {layer x y} {
    via $layer $x $y
    via $layer [mirror $x] $y
}

proc pin {name layer x1 y1 x2 y2 order} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $order
}

proc draw {} {
    variable axis

    # DEVICES
    # A finger pitch of 0.54 um keeps every gate contact on top; the kit would
    # otherwise alternate them top and bottom at l = 0.15.
    device input_chopper_nfet nfet_01v8_lvt 2.2 0.15 {min_allc 0 min_effl 0.245}
    device input_chopper_pfet pfet_01v8_lvt 4.4 0.35 {}

    load input_chopper -silent
    set oldsnap [snap]
    snap internal

    # GEOMETRY (um, left half; the right half is its mirror about axis)
    set width [expr {2 * $axis}]
    set height 15.5
    set nx 8.1            ;# nfet origin
    set ny 6.0
    set px 3.0            ;# pfet origin
    set py 7.12
    set npitch 0.54
    set ppitch 0.64
    set strips {ap inp ap an inp an}
    set ngates {i1 i1 rsts i2 i2}
    set pgates {i1b i1b rstsb i2b i2b}

    # metal2 tracks below the devices, per half
    array set track {inp 3.1 ap 2.4 an 1.7}
    # metal2 gate buses above the devices, complements side by side
    array set bus {rsts 10.8 rstsb 11.4 i1 12.0 i1b 12.6 i2 13.2 i2b 13.8}

    # PLACEMENT
    box 0 0 0 0
    getcell input_chopper_nfet child 0 0 parent ${nx}um ${ny}um
    getcell input_chopper_nfet h child 0 0 parent [mirror $nx]um ${ny}um
    getcell input_chopper_pfet child 0 0 parent ${px}um ${py}um
    getcell input_chopper_pfet h child 0 0 parent [mirror $px]um ${py}um

    # RAILS
    rect metal1 0 0 $width 1.0
    rect metal1 0 [expr {$height - 1.0}] $width $height

    # nfet guard ring down to vssa, pfet guard ring up to vdda
    foreach side {-1.92 1.92} {
        both metal1 [expr {$nx + $side - 0.115}] 0.5 [expr {$nx + $side + 0.115}] [expr {$ny - 1.0}]
    }
    foreach side {-2.17 2.17} {
        both metal1 [expr {$px + $side - 0.115}] [expr {$py + 1.0}] [expr {$px + $side + 0.115}] [expr {$height - 0.5}]
    }

    # SOURCE AND DRAIN STRIPS
    # Strip k sits at (k - 2.5) pitches from the device origin.
    foreach {origin pitch bottom} [list $nx $npitch [expr {$ny - 1.255}] $px $ppitch [expr {$py - 2.38}]] {
        for {set k 0} {$k < 6} {incr k} {
            set x [expr {$origin + ($k - 2.5) * $pitch}]
            set y $track([lindex $strips $k])
            both metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $bottom
            both_via via1 $x $y
        }
    }

    # GATE STUBS
    foreach {origin pitch top gates} [list $nx $npitch [expr {$ny + 1.105}] $ngates $px $ppitch [expr {$py + 2.225}] $pgates] {
        for {set k 0} {$k < 5} {incr k} {
            set x [expr {$origin + ($k - 2) * $pitch}]
            set y $bus([lindex $gates $k])
            both metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] [expr {$y + 0.16}]
            both_via via1 $x $y
        }
    }

    # GATE BUSES
    # Every bus spans both halves in full, so each phase line loads them alike.
    set buswest [expr {$px - 1.6}]
    foreach name [array names bus] {
        set y $bus($name)
        rect metal2 $buswest [expr {$y - 0.16}] [mirror $buswest] [expr {$y + 0.16}]
    }

    # TRACKS
    set inpwest 0.6
    both metal2 [expr {$inpwest - 0.2}] [expr {$track(inp) - 0.16}] [expr {$nx + 1.5 * $npitch + 0.16}] [expr {$track(inp) + 0.16}]
    both metal2 [expr {$px - 2.5 * $ppitch - 0.16}] [expr {$track(ap) - 0.16}] [expr {$axis - 0.715}] [expr {$track(ap) + 0.16}]
    both metal2 [expr {$px + 0.5 * $ppitch - 0.16}] [expr {$track(an) - 0.16}] [expr {$axis - 0.715}] [expr {$track(an) + 0.16}]

    # AXIS CROSSOVER
    # ap steps from the upper track on the left to the lower one on the right in
    # metal2, an makes the mirrored step in metal3 over it.
    rect metal2 [expr {$axis - 0.715}] [expr {$track(ap) - 0.16}] [expr {$axis + 0.16}] [expr {$track(ap) + 0.16}]
    rect metal2 [expr {$axis - 0.16}] [expr {$track(an) - 0.16}] [expr {$axis + 0.16}] [expr {$track(ap) + 0.16}]
    rect metal2 [expr {$axis - 0.16}] [expr {$track(an) - 0.16}] [expr {$axis + 0.715}] [expr {$track(an) + 0.16}]
    via via2 [expr {$axis - 0.9}] $track(an)
    via via2 [expr {$axis + 0.9}] $track(ap)
    rect metal3 [expr {$axis - 1.1}] [expr {$track(an) - 0.2}] [expr {$axis + 0.2}] [expr {$track(an) + 0.2}]
    rect metal3 [expr {$axis - 0.2}] [expr {$track(an) - 0.2}] [expr {$axis + 0.2}] [expr {$track(ap) + 0.2}]
    rect metal3 [expr {$axis - 0.2}] [expr {$track(ap) - 0.2}] [expr {$axis + 1.1}] [expr {$track(ap) + 0.2}]

    # PINS
    # drops to the inputs and outputs
    both_via via2 $inpwest $track(inp)
    both metal3 [expr {$inpwest - 0.2}] [expr {$track(inp) - 0.2}] [expr {$inpwest + 0.2}] $height
    set outx [expr {$axis - 2.5}]
    both_via via2 $outx $track(ap)
    both metal3 [expr {$outx - 0.2}] 0 [expr {$outx + 0.2}] [expr {$track(ap) + 0.2}]

    # phase drops, pairs side by side
    set phasex {i1 -1.75 i1b -1.05 rsts -0.35 rstsb 0.35 i2b 1.05 i2 1.75}
    foreach {name offset} $phasex {
        set x [expr {$axis + $offset}]
        via via2 $x $bus($name)
        rect metal3 [expr {$x - 0.2}] [expr {$bus($name) - 0.2}] [expr {$x + 0.2}] $height
    }

    pin vdda metal1 0 [expr {$height - 1.0}] 1.0 $height 1
    pin vssa metal1 0 0 1.0 1.0 2
    pin inp metal3 [expr {$inpwest - 0.2}] [expr {$height - 0.4}] [expr {$inpwest + 0.2}] $height 3
    pin inn metal3 [expr {[mirror $inpwest] - 0.2}] [expr {$height - 0.4}] [expr {[mirror $inpwest] + 0.2}] $height 4
    pin ap metal3 [expr {$outx - 0.2}] 0 [expr {$outx + 0.2}] 0.4 5
    pin an metal3 [expr {[mirror $outx] - 0.2}] 0 [expr {[mirror $outx] + 0.2}] 0.4 6
    set order 7
    foreach name {i1 i1b i2 i2b rsts rstsb} {
        set x [expr {$axis + [dict get $phasex $name]}]
        pin $name metal3 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height $order
        incr order
    }

    select top cell
    cellname filepath input_chopper build/layout
    save
    snap $oldsnap
}

}

input_chopper::draw

if {![info exists ::core_build]} {
    gds write build/layout/input_chopper.gds
    quit -noprompt
}
