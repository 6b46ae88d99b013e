source [file join [file dirname [file normalize [info script]]] cell.tcl]

set design_path [setting GILDS_DESIGN designs/pmilfd4.sized.tcl]
set gds_path [setting GILDS_GDS build/gds/pmilfd4_core.gds]
set cell pmilfd4_core

# m2 tracks of the centre channel, right half: tail bus, stage 4 return, its drop to stage 1,
# and the two tracks that carry each output down to the next gate
array set track {ta 0.3 tb 0.8 c 1.3 d 1.8 a 2.3 b 2.8}
set wire 0.2

# generated devices, with w of the dict split over the fingers
proc transistor {model entry} {
    global design
    set size [dict get $design $entry]
    set nf [dict get $size nf]
    set finger [format %.3f [expr {double([dict get $size w]) / $nf}]]
    return [draw::device sky130_fd_pr__${model}_01v8 w $finger l [dict get $size l] nf $nf \
        guard 0 viagate 0]
}

proc height_of {rect} {
    return [expr {[lindex $rect 3] - [lindex $rect 1]}]
}

proc foot {name index} {
    global plan
    return [lindex [dict get $plan($name) foot] $index]
}

# a diode: the drain bar joined to the gate pin around the first source
proc diode {pins} {
    lassign [dict get $pins gate] gx gy
    set bar [dict get $pins dbar]
    draw::vwire m1 $gx $gy [mid_y $bar] 0.2
    draw::rect m1 [expr {$gx - 0.1}] [lindex $bar 1] [lindex $bar 0] [lindex $bar 3]
}

proc devices {} {
    global dev plan
    set dev(pair) [transistor nfet pair]
    set dev(load) [transistor pfet load]
    set dev(dummy) [transistor nfet dummy]
    set dev(tail) [transistor nfet tail]
    set dev(inject) [transistor nfet inject]
    set plan(pair) [draw::mos_plan $dev(pair) w]
    set plan(load) [draw::mos_plan $dev(load) e]
    set plan(dummy) [draw::mos_plan $dev(dummy) w]
    set plan(tail) [draw::mos_plan $dev(tail) e]
    set plan(inject) [draw::mos_plan $dev(inject) e]
    foreach name {tune fixed bias mirror gbias} {
        set dev($name) [transistor nfet $name]
        set plan($name) [draw::mos_plan $dev($name) w]
    }
    foreach name {replica pdiode psource} {
        set dev($name) [transistor pfet $name]
        set plan($name) [draw::mos_plan $dev($name) w 0.32 1]
    }
    set dev(rgate) [resistor xhigh rgate]
    set dev(degen) [resistor high degen]
    foreach name {ctail crf2 crf4 cload} {
        set dev($name) [capacitor $name]
    }
}

# positions across, in the right half
proc plan_x {} {
    global at plan track

    # stage rows: pair, its dummy load, then the ring
    set at(pair) [expr {$track(b) + 0.36 - [foot pair 0]}]
    set pair_right [expr {$at(pair) + [foot pair 2]}]
    set at(dummy) [expr {$pair_right + 0.2 - [foot dummy 0]}]
    set at(out) [expr {$at(dummy) + [lindex [dict get $plan(dummy) gate] 0]}]
    set stage [expr {max($at(dummy) + [foot dummy 2], $at(out) + 0.16) + 0.5}]

    # tail rows: source wire on track a, gates out to the feeders
    set at(sb) $track(a)
    set at(tail) [expr {$at(sb) + 0.46 - [foot tail 0]}]
    set at(inject) [expr {$at(sb) + 0.46 - [foot inject 0]}]
    set gate 0
    foreach name {tail inject} {
        set x [expr {$at($name) + [lindex [dict get $plan($name) gate] 0] + 0.35}]
        set gate [expr {max($gate, $x)}]
    }
    set at(gate_via) $gate

    # bias row, centred
    set at(bias_gap) 1.0
    set width [expr {-$at(bias_gap)}]
    foreach name {tune fixed bias mirror gbias} {
        set width [expr {$width + [foot $name 2] - [foot $name 0] + $at(bias_gap)}]
    }
    set x [expr {-$width / 2.0}]
    foreach name {tune fixed bias mirror gbias} {
        set at($name) [expr {$x - [foot $name 0]}]
        set x [expr {$x + [foot $name 2] - [foot $name 0] + $at(bias_gap)}]
    }
    set half [expr {$width / 2.0}]

    # feeders of the tail gates run down inside the ring, the lowest row innermost
    set at(feed3) [expr {max($at(gate_via) + 0.5, $half + 0.6)}]
    set at(feed2) [expr {$at(feed3) + 0.5}]
    set at(feed1) [expr {$at(feed3) + 1.0}]
    set at(core) [expr {max($stage, $at(feed1) + 0.5, $half + 0.5)}]

    # rings and the load column
    set at(dnwell) [expr {$at(core) + 0.41 + 0.3 + 1.03}]
    set at(ntap) [expr {$at(dnwell) - 0.255}]
    set at(load) [expr {$at(dnwell) + 0.155 + 0.4 - [foot load 0]}]
    set at(vdd_column) [expr {$at(dnwell) + 0.155 + 0.3}]
    set at(vlg) [expr {$at(load) + [foot load 2] + 0.35}]
    set at(nwell) [expr {$at(vlg) + 0.5}]
}

# positions down, from the top of the first stage row
proc plan_y {} {
    global at plan
    set height 0
    foreach name {pair load dummy} {
        set height [expr {max($height, [height_of [dict get $plan($name) foot]])}]
    }
    set pitch [expr {$height + 0.5}]
    set at(top) 0.0
    for {set k 1} {$k <= 4} {incr k} {
        set at(row$k) [expr {-$height / 2.0 - ($k - 1) * $pitch}]
    }
    set at(rows_bottom) [expr {$at(row4) - $height / 2.0}]

    set tail [expr {max([height_of [dict get $plan(tail) foot]], [height_of [dict get $plan(inject) foot]])}]
    set at(rowT1) [expr {$at(rows_bottom) - 0.5 - $tail / 2.0}]
    set at(rowT2) [expr {$at(rowT1) - $tail - 0.5}]
    set at(rowI) [expr {$at(rowT2) - $tail - 0.5}]

    # ground bus under the injection row, which its sources sit on, and a ground bar
    # under the bias row for the bias sources
    set bias 0
    foreach name {tune fixed bias mirror gbias} {
        set bias [expr {max($bias, [height_of [dict get $plan($name) foot]])}]
    }
    set at(bus_top) [expr {$at(rowI) - $tail / 2.0}]
    set at(bus_low) [expr {$at(bus_top) - 1.0}]
    set at(rowB) [expr {$at(bus_low) - 0.3 - $bias / 2.0}]
    set at(bar_top) [expr {$at(rowB) - $bias / 2.0 - 0.25}]
    set at(bar_low) [expr {$at(bar_top) - 0.6}]
    set at(core_bottom) [expr {$at(bar_low) - 0.25}]
    set at(cross) [expr {$at(top) + 0.6}]
    set at(cross_top) [expr {$at(cross) + 0.5}]
    set at(core_top) [expr {$at(cross_top) + 0.16 + 0.4}]
    set at(dn_top) [expr {$at(core_top) + 0.41 + 0.3 + 1.03}]
    set at(dn_bottom) [expr {$at(core_bottom) - 0.41 - 0.3 - 1.03}]

    # p-type band under the ring, upside down so the sources meet the supply bar
    # that runs between the band and the ring's n-tap
    set band 0
    foreach name {replica pdiode psource} {
        set band [expr {max($band, [height_of [dict get $plan($name) foot]])}]
    }
    set at(band_bar_top) [expr {$at(dn_bottom) - 0.095 - 0.2}]
    set at(band_bar_low) [expr {$at(band_bar_top) - 0.5}]
    set at(rowP) [expr {$at(band_bar_low) - $band / 2.0}]
    set at(band_bottom) [expr {$at(rowP) - $band / 2.0}]
    set at(vlg_line) [expr {$at(band_bottom) - 0.14 - 0.15}]
    set at(res1) [expr {$at(vlg_line) - 0.15 - 0.8}]
    set at(res2) [expr {$at(res1) - 1.0}]
    set at(res3) [expr {$at(res2) - 1.0}]
    set at(resd) [expr {$at(res3) - 1.0}]
}

proc stage_rows {} {
    global at dev pins track wire
    draw::on_both_sides {
        for {set k 1} {$k <= 4} {incr k} {
            set y $at(row$k)
            set p [draw::mos $dev(pair) $at(pair) $y w]
            set l [draw::mos $dev(load) $at(load) $y e]
            set pins(pair$k,$draw::side) $p

            # drain bar out over the rings to the load
            set bar [dict get $p dbar]
            lassign $bar x1 y1 x2 y2
            set ydrain [mid_y $bar]
            draw::rect m1 $x2 $y1 [expr {$at(out) + 0.16}] $y2
            draw::via via1 $at(out) $ydrain
            set loadbar [dict get $l dbar]
            set xl [mid_x $loadbar]
            draw::hwire m2 $at(out) $xl $ydrain 0.32
            draw::vwire m2 $xl $ydrain [mid_y $loadbar] 0.32
            draw::via via1 $xl [mid_y $loadbar]

            # load source up to the supply column, clear of the ring's n-tap; gate to vlg
            lassign [dict get $l sbar] sx1 sy1 sx2 sy2
            set x $at(vdd_column)
            draw::rect m1 [expr {$x - 0.14}] [expr {$sy2 - 0.7}] $sx2 $sy2
            draw::stack_block m1 m3 [expr {$x - 0.14}] [expr {$sy2 - 0.7}] [expr {$x + 0.14}] $sy2
            lassign [dict get $l gate] gx gy
            draw::hwire m1 $gx $at(vlg) $gy 0.29
            draw::via via1 $at(vlg) $gy

            # dummy gate on the output, its source and drain on the p-tap ring
            if {$k < 4} {
                set q [draw::mos $dev(dummy) $at(dummy) $y w]
                lassign [dict get $q gate] qx qy
                draw::vwire m1 $qx $qy $y2 0.2
                set ring [expr {$at(core) + 0.2}]
                lassign [dict get $q sbar] sx1 sy1 sx2 sy2
                draw::rect m1 $sx1 $sy1 $ring $sy2
                lassign [dict get $q dbar] dx1 dy1 dx2 dy2
                draw::rect m1 $dx1 $dy1 $ring $dy2
            }
        }
        draw::rect nwell $at(dnwell) [expr {$at(rows_bottom) - 0.2}] $at(nwell) [expr {$at(top) + 0.2}]

        # tail node pads join the two halves of each pair
        for {set k 1} {$k <= 4} {incr k} {
            lassign [dict get $pins(pair$k,$draw::side) sbar] x1 y1 x2 y2
            draw::rect m1 0 $y1 $x1 $y2
        }

        # each output runs down its track to the next gate, stage 4 goes to track c
        for {set k 1} {$k <= 4} {incr k} {
            set bar [dict get $pins(pair$k,$draw::side) dbar]
            set column [expr {$k == 4 ? "c" : ($k % 2 ? "a" : "b")}]
            set x $track($column)
            draw::rect m1 $x [lindex $bar 1] [lindex $bar 0] [lindex $bar 3]
            draw::via via1 $x [mid_y $bar]
            set at(drain$k) [mid_y $bar]
            if {$k < 4} {
                set next [expr {$k + 1}]
                draw::vwire m2 $x $at(row$next) [mid_y $bar] $wire
                lassign [dict get $pins(pair$next,$draw::side) gate] gx gy
                draw::hwire m1 $x $gx $gy 0.29
                draw::via via1 $x $gy
            }
        }
        lassign [dict get $pins(pair1,$draw::side) gate] gx gy
        draw::hwire m1 $track(d) $gx $gy 0.29
        draw::via via1 $track(d) $gy
    }
}

# stage 4 back to stage 1, crossed; the left rung sits one step higher so both halves
# carry the same lengths of each layer
proc crossing {} {
    global at track wire
    draw::on_both_sides {
        set y [expr {$draw::side > 0 ? $at(cross) : $at(cross_top)}]
        draw::hwire m1 -$track(d) $track(c) $y 0.29
        draw::via via1 $track(c) $y
        draw::via via1 -$track(d) $y
        draw::vwire m2 $track(d) $at(row1) $at(cross_top) $wire
    }
}

proc tail_rows {} {
    global at dev pins track wire
    draw::on_both_sides {
        set side $draw::side
        set t1 [draw::mos $dev(tail) $at(tail) $at(rowT1) e]
        set t2 [draw::mos $dev(tail) $at(tail) $at(rowT2) e]
        set in [draw::mos $dev(inject) $at(inject) $at(rowI) e]
        set pins(tail1,$side) $t1
        set pins(tail2,$side) $t2
        set pins(inject,$side) $in

        # drains to the bus, sources to the shared source wire
        foreach p [list $t1 $t2] column {ta tb} {
            set bar [dict get $p dbar]
            draw::rect m1 $track($column) [lindex $bar 1] [lindex $bar 0] [lindex $bar 3]
            draw::via via1 $track($column) [mid_y $bar]
            set bar [dict get $p sbar]
            draw::rect m1 $at(sb) [lindex $bar 1] [lindex $bar 0] [lindex $bar 3]
            draw::via via1 $at(sb) [mid_y $bar]
        }
        set bar [dict get $in dbar]
        draw::rect m1 $at(sb) [lindex $bar 1] [lindex $bar 0] [lindex $bar 3]
        draw::via via1 $at(sb) [mid_y $bar]
        draw::vwire m2 $at(sb) [mid_y $bar] [mid_y [dict get $t1 sbar]] $wire
        set bar [dict get $in sbar]
        draw::rect m1 [lindex $bar 0] $at(bus_low) [lindex $bar 2] [lindex $bar 3]
        set at(bus_bottom) [mid_y [dict get $t2 dbar]]

        # gates out to their feeders, which run down to the resistor rows
        foreach p [list $t1 $t2 $in] feed {feed1 feed2 feed3} row {res1 res2 res3} {
            lassign [dict get $p gate] gx gy
            draw::hwire m1 $gx $at(gate_via) $gy 0.29
            draw::via via1 $at(gate_via) $gy
            draw::hwire m2 $at(gate_via) $at($feed) $gy 0.32
            draw::vwire m2 $at($feed) $at($row) $gy $wire
        }
    }
}

proc bias_row {} {
    global at dev pins wire
    draw::centred {
        foreach name {tune fixed bias mirror gbias} {
            set pins($name) [draw::mos $dev($name) $at($name) $at(rowB) w]
        }
        foreach name {replica pdiode psource} {
            set pins($name) [draw::mos $dev($name) $at(${name}_x) $at(rowP) w 0.32 1]
        }

        # sources on the ground bar, all but the transconductor's
        foreach name {fixed bias mirror gbias} {
            set bar [dict get $pins($name) sbar]
            draw::rect m1 [lindex $bar 0] $at(bar_low) [lindex $bar 2] [lindex $bar 3]
        }
        draw::rect m1 [lindex [dict get $pins(fixed) sbar] 0] $at(bar_low) \
            [lindex [dict get $pins(gbias) sbar] 2] $at(bar_top)

        # ibias gates joined on m2, the reference diode on its own gate
        diode $pins(bias)
        diode $pins(gbias)
        set left [lindex [dict get $pins(fixed) gate] 0]
        set right [lindex [dict get $pins(mirror) gate] 0]
        foreach name {fixed bias mirror} {
            lassign [dict get $pins($name) gate] gx gy
            draw::via via1 $gx $gy
        }
        draw::hwire m2 $left $right $at(rowB) 0.32

        # both drains of the load bias down to the replica's drain; the load gates take vlg
        # from the replica's gate side, off the path of this current
        set tb [dict get $pins(tune) dbar]
        set fb [dict get $pins(fixed) dbar]
        set rb [dict get $pins(replica) dbar]
        set x [mid_x $tb]
        draw::via via1 $x [mid_y $tb]
        draw::via via1 [mid_x $fb] [mid_y $fb]
        draw::hwire m2 $x [mid_x $fb] [mid_y $fb] 0.32
        draw::vwire m2 $x [mid_y $rb] [expr {max([mid_y $tb], [mid_y $fb])}] $wire
        draw::hwire m2 $x [mid_x $rb] [mid_y $rb] 0.32
        draw::via via1 [mid_x $rb] [mid_y $rb]

        # vpb and vb2 straight down to the diodes of the band
        foreach {top low} {mirror pdiode gbias psource} {
            set bar [dict get $pins($top) dbar]
            set x [draw::grid [mid_x $bar]]
            set at(${low}_down) $x
            draw::via via1 $x [mid_y $bar]
            set lowbar [dict get $pins($low) dbar]
            draw::vwire m2 $x [mid_y $lowbar] [mid_y $bar] $wire
            draw::via via1 $x [mid_y $lowbar]
        }

        # band: sources up to the supply bar, replica and diode on their gates, vpb to the source gate
        foreach name {replica pdiode psource} {
            set bar [dict get $pins($name) sbar]
            draw::rect m1 [lindex $bar 0] [lindex $bar 1] [lindex $bar 2] $at(band_bar_top)
        }
        diode $pins(replica)
        diode $pins(pdiode)
        set db [dict get $pins(pdiode) dbar]
        lassign [dict get $pins(psource) gate] gx gy
        draw::rect m1 [lindex $db 2] [lindex $db 1] [expr {$gx + 0.1}] [lindex $db 3]
        draw::vwire m1 $gx [mid_y $db] $gy 0.2
        set rb [dict get $pins(replica) dbar]
        draw::rect m1 [lindex $rb 0] $at(vlg_line) [lindex $rb 2] [lindex $rb 3]
        draw::hwire m1 -$at(vlg) $at(vlg) $at(vlg_line) 0.3
    }
}

# the band devices sit under the row devices that feed them
proc plan_band {} {
    global at plan
    foreach {low top} {pdiode mirror psource gbias} {
        set above [expr {$at($top) + [mid_x [dict get $plan($top) dbar]]}]
        set at(${low}_x) [expr {$above - [mid_x [dict get $plan($low) dbar]]}]
    }
    set at(replica_x) [expr {$at(fixed) + [mid_x [dict get $plan(fixed) dbar]] - [mid_x [dict get $plan(replica) dbar]]}]
}

# the gate ends lie outside the feeders and the cap channel, whose drops land on the
# m2 that runs from the feeder to the end
proc plan_resistors {} {
    global at dev
    set at(res_half) [lindex [dict get $dev(rgate) bbox] 3]
    set at(res_x) [expr {max(0.45 + $at(res_half), $at(chan3) + 0.85 - $at(res_half))}]
    set at(res_inner) [expr {$at(res_x) - $at(res_half)}]
    set at(res_outer) [expr {$at(res_x) + $at(res_half)}]
}

proc resistors {} {
    global at dev
    set half $at(res_half)
    set x $at(res_x)
    set pad [expr {$half - 0.25}]
    draw::on_both_sides {
        foreach row {res1 res2 res3} feed {feed1 feed2 feed3} channel {chan2 chan3 chan1} {
            set y $at($row)
            draw::place_across $dev(rgate) $x $y
            draw::hwire m1 [expr {$x + $half - 0.45}] [expr {$x + $half - 0.05}] $y 0.32
            draw::via via1 [expr {$x + $pad}] $y
            draw::hwire m2 $at($feed) [expr {max($x + $pad, $at($channel))}] $y 0.32
            draw::hwire m1 $at(res_inner) [expr {$at(res_inner) + 0.45}] $y 0.32
        }
        draw::vwire m1 [expr {$at(res_inner) + 0.2}] $at(res2) $at(res1) 0.3
    }
    draw::centred {
        draw::hwire m1 -$at(res_inner) $at(res_inner) $at(res1) 0.32
        draw::hwire m1 -$at(res_inner) $at(res_inner) $at(res3) 0.32
    }
}

proc degeneration {} {
    global at dev pins wire
    draw::centred {
        draw::place_across $dev(degen) 0 $at(resd)
        set half [lindex [dict get $dev(degen) bbox] 3]
        draw::hwire m1 [expr {-$half + 0.05}] [expr {-$half + 0.45}] $at(resd) 0.32
        draw::hwire m1 [expr {$half - 0.45}] [expr {$half - 0.05}] $at(resd) 0.32

        # source of the transconductor down to the left end, from its first strip
        # so that it keeps clear of the drain's way down
        set bar [dict get $pins(tune) sbar]
        set x [expr {[lindex $bar 0] + 0.115}]
        draw::via via1 $x [mid_y $bar]
        draw::vwire m2 $x $at(resd) [mid_y $bar] $wire
        draw::via via1 $x $at(resd)
        draw::hwire m1 [expr {min($x, -$half + 0.05)}] [expr {max($x, -$half + 0.45)}] $at(resd) 0.32
        set at(degen_vss) [expr {$half - 0.25}]
    }
}

# bias nets down to the resistor ends and out of the bottom edge
proc bias_nets {} {
    global at pins wire
    draw::centred {
        lassign [dict get $pins(bias) gate] gx gy
        set at(ibias) $gx
        draw::hwire m1 [expr {min($gx - 0.16, -$at(res_inner))}] [expr {max($gx + 0.16, $at(res_inner))}] $at(res3) 0.32
        draw::via via1 $gx $at(res3)

        set bar [dict get $pins(psource) dbar]
        set x $at(psource_down)
        set pad [expr {$at(res_inner) + 1.8}]
        if {$x > $pad} {
            set y [expr {$at(res1) + 0.6}]
            draw::vwire m2 $x $y [mid_y $bar] $wire
            draw::hwire m2 $pad $x $y 0.32
            set x $pad
            draw::vwire m2 $x $at(res1) $y $wire
        } else {
            draw::vwire m2 $x $at(res1) [mid_y $bar] $wire
        }
        draw::hwire m1 [expr {min($x - 0.16, $at(res_inner))}] [expr {max($x + 0.16, $at(res_inner))}] $at(res1) 0.32
        draw::via via1 $x $at(res1)

        lassign [dict get $pins(tune) gate] gx gy
        set at(vtune) $gx
        draw::via via1 $gx $gy
    }
}

# caps above the rows, two columns mirrored about the axis with their contact edge inwards
proc plan_caps {} {
    global at dev track
    set column {ctail ctail crf2 crf4}
    set bottom [expr {$at(res1) + 0.25 + 1.34 + 0.1}]
    set right 0
    set names {top second rf2 rf4}
    foreach name [lreverse $names] entry [lreverse $column] {
        set capm [lindex [shapes $entry mimcap] 0]
        set plate [lindex [shapes $entry metal3] 0]
        set at(cap_$name) $entry
        set at(cap_${name}_x) [expr {1.5 + [lindex $plate 2]}]
        set at(cap_${name}_y) [expr {$bottom - [lindex $capm 1]}]
        set bottom [expr {$at(cap_${name}_y) + [lindex $capm 3] + 1.6}]
        set right [expr {max($right, $at(cap_${name}_x) - [lindex $plate 0])}]
    }
    set at(chan1) [expr {max($right + 0.45, $at(feed1) + 0.8)}]
    set at(chan2) [expr {$at(chan1) + 0.8}]
    set at(chan3) [expr {$at(chan2) + 0.8}]

    # load cap on the axis; the supply strap runs under its contact column, or beside
    # the centre tracks with an m3 tab out to it when the cap is small
    set capm [lindex [shapes cload mimcap] 0]
    set contact [draw::turn [lindex [shapes cload metal4] 1] 1 0]
    set at(cload_x) 0.0
    set at(vdd) [expr {min([mid_x $contact], -($track(b) + 1.0))}]
    set at(cload_y) [expr {max($bottom - [lindex $capm 1], $at(dn_top) + 0.9 - [lindex $contact 3])}]
}

# a cap as placed in a column: flipped so its contact edge faces the axis
proc cap_rect {entry layer x y {index 0}} {
    return [draw::shift [draw::turn [lindex [shapes $entry $layer] $index] 1 0] $x $y]
}

proc caps {} {
    global at dev track
    draw::on_both_sides {
        set side $draw::side
        foreach name {top second rf2 rf4} {
            set entry $at(cap_$name)
            set x $at(cap_${name}_x)
            set y $at(cap_${name}_y)
            draw::place $dev($entry) $x $y 1
        }

        # top plates out to the channel, which runs down to the resistor rows
        foreach name {top second rf2 rf4} channel {chan3 chan2 chan2 chan1} row {res2 res1 res1 res3} {
            set entry $at(cap_$name)
            set x $at(cap_${name}_x)
            set y $at(cap_${name}_y)
            set plate [cap_rect $entry metal4 $x $y 0]

            # the right cap of the pair goes over m5 instead; a stub over its plate edge
            # stands for the tab of the left one
            if {$name eq "rf2" && $side > 0} {
                draw::hwire m4 [expr {[lindex $plate 2] - 0.6}] [expr {$at(chan1) + 0.15}] $y 0.5
                continue
            }
            draw::hwire m4 [expr {[lindex $plate 2] - 0.6}] [expr {$at($channel) + 0.15}] $y 0.5
            draw::vwire m4 $at($channel) $at($row) [expr {$y + 0.25}] 0.3
            draw::stack m2 m4 $at($channel) $at($row)
        }

        # injection inputs out to the side edge
        foreach name {rf2 rf4} {
            set entry $at(cap_$name)
            set plate [cap_rect $entry metal3 $at(cap_${name}_x) $at(cap_${name}_y)]
            draw::hwire m3 [lindex $plate 2] $at(edge) $at(cap_${name}_y) 0.6
        }
    }
}

# one cap's bottom plate to its tail node; the bus wire of the other half
proc tail_tap {name side} {
    global at track
    set draw::side $side
    set entry $at(cap_$name)
    set x $at(cap_${name}_x)
    set y $at(cap_${name}_y)
    set contact [cap_rect $entry metal4 $x $y 1]
    set quarter [expr {([lindex $contact 3] - [lindex $contact 1]) / 4.0}]
    set ytap [expr {$y + ($side > 0 ? $quarter : -$quarter)}]
    if {$name eq "top"} {
        set target [expr {$side > 0 ? -$track(tb) : -$track(ta)}]
    } else {
        set target [expr {$side > 0 ? -$track(ta) : -$track(tb)}]
    }
    draw::hwire m4 $target [mid_x $contact] $ytap 0.5
    draw::stack m2 m4 $target $ytap
    lappend at(taps) $ytap
    set draw::side 1
}

# load bias cap over the top of the ring, its contact edge to the left on the supply strap
proc load_cap {} {
    global at dev
    draw::centred {
        draw::place $dev(cload) $at(cload_x) $at(cload_y) 1
        set plate [cap_rect cload metal4 $at(cload_x) $at(cload_y) 0]
        set y $at(cload_y)
        draw::hwire m4 [expr {[lindex $plate 2] - 0.6}] [expr {$at(vlg) + 0.25}] $y 0.5
        draw::stack m2 m4 $at(vlg) $y
        set contact [cap_rect cload metal4 $at(cload_x) $at(cload_y) 1]
        set at(vdd_via) [expr {min(max($at(dn_top) + 0.6, [lindex $contact 1] + 0.3), [lindex $contact 3] - 0.3)}]
        set plate [cap_rect cload metal3 $at(cload_x) $at(cload_y) 0]
        if {$at(vdd) < [lindex $plate 0] + 0.25} {
            draw::hwire m3 [expr {$at(vdd) - 0.25}] [lindex $plate 0] $at(vdd_via) 0.5
        }
        draw::via via2 $at(vdd) $at(vdd_via)
    }
}

# ring input of the second injection path: the cap of the right half reaches the gate
# net of the left half over m5; the left cap of the pair carries the same via and pad
# on its own gate net, so that both injection nets see alike metal
proc rf2_gate {} {
    global at
    draw::on_both_sides {
        set via($draw::side) [cap_via rf2 above]
        draw::square m5 {*}$via($draw::side) 2.1
    }
    set draw::side -1
    lassign [cap_via top below] x2 y2
    set draw::side 1
    set x2 [expr {-$x2}]
    lassign $via(1) x1 y1
    draw::vwire m5 $x1 [expr {$y1 - 0.8}] [expr {$y2 + 0.8}] 1.6
    draw::hwire m5 [expr {$x2 - 0.8}] [expr {$x1 + 0.8}] $y2 1.6
}

# via4 cannot sit on the cap contact, so it goes in the gap next to the cap, joined to the plate
proc cap_via {name where} {
    global at
    set entry $at(cap_$name)
    set plate [cap_rect $entry metal4 $at(cap_${name}_x) $at(cap_${name}_y) 0]
    set capm [cap_rect $entry mimcap $at(cap_${name}_x) $at(cap_${name}_y) 0]
    set x [mid_x $plate]
    if {$where eq "below"} {
        set y [expr {[lindex $capm 1] - 0.8}]
        draw::vwire m4 $x $y [expr {[lindex $plate 1] + 0.5}] 1.18
    } else {
        set y [expr {[lindex $capm 3] + 0.8}]
        draw::vwire m4 $x [expr {[lindex $plate 3] - 0.5}] $y 1.18
    }
    draw::via via4 $x $y
    return [list $x $y]
}

proc bus {} {
    global at track wire
    set top [expr {max([mid_y [dict get $::pins(pair1,1) sbar]], [tcl::mathfunc::max {*}$at(taps)])}]
    set low [expr {min($at(bus_bottom), [tcl::mathfunc::min {*}$at(taps)])}]
    draw::on_both_sides {
        draw::vwire m2 $track(ta) $low $top 0.3
        draw::vwire m2 $track(tb) $low $top 0.3
    }
    foreach {k side column} {1 -1 ta 2 1 tb 3 -1 tb 4 1 ta} {
        set draw::side $side
        draw::via via1 $track($column) [mid_y [dict get $::pins(pair$k,1) sbar]]
    }
    set draw::side 1
}

proc wells {} {
    global at
    draw::centred {
        isolation

        set band {}
        foreach name {replica pdiode psource} {
            lappend band [dict get $::pins($name) foot]
        }
        lassign [draw::bounds $band] a b c d
        draw::rect nwell [expr {$a - 0.3}] [expr {$b - 0.2}] [expr {$c + 0.3}] $at(dn_bottom)
    }
}

# vlg tracks of the load columns, from the cap tap down to the line under the band
proc vlg_tracks {} {
    global at wire
    draw::on_both_sides {
        draw::vwire m2 $at(vlg) $at(vlg_line) $at(cload_y) $wire
        draw::via via1 $at(vlg) $at(vlg_line)
    }
}

proc plan_edges {} {
    global at
    set right [expr {max($at(res_outer), $at(chan3) + 0.15, $at(nwell))}]
    set at(ring_in) [expr {$right + 0.5}]
    set at(edge) [expr {$at(ring_in) + 0.41}]
    set plate [lindex [shapes cload metal3] 0]
    set top [expr {max($at(dn_top) + 0.4, $at(cload_y) + [lindex $plate 3])}]
    set at(vdd_low) $top
    set at(vdd_top) [expr {$top + 1.0}]
    set at(ring_top_in) [expr {$at(vdd_top) + 0.5}]
    set at(top_edge) [expr {$at(ring_top_in) + 0.41}]
    set at(foot) [expr {$at(resd) - 0.175 - 0.45}]
    set at(ring_low_in) [expr {$at(foot) - 0.15 - 0.4}]
    set at(bottom_edge) [expr {$at(ring_low_in) - 0.41}]
}

# supply straps: the core current returns over the ground bus and the trunk down the
# axis and comes from the supply bar down a column beside each load, so the tap rings
# carry no supply current and are tied once each
proc supplies {} {
    global at pins
    draw::centred {
        set reach [lindex [dict get $pins(inject,1) sbar] 2]
        draw::rect m1 -$reach $at(bus_low) $reach $at(bus_top)
        draw::rect m3 -1.0 $at(bottom_edge) 1.0 $at(bus_top)
        draw::stack_block m1 m3 -0.8 [expr {$at(bus_low) + 0.2}] 0.8 [expr {$at(bus_top) - 0.2}]
        draw::stack_block m1 m3 -0.1 [expr {$at(bar_low) + 0.1}] 0.7 [expr {$at(bar_top) - 0.1}]

        # the degeneration's ground end and the substrate ring meet the trunk at its foot
        draw::hwire m1 -0.1 $at(degen_vss) $at(foot) 0.4
        draw::stack_block m1 m3 -0.1 [expr {$at(foot) - 0.14}] 0.7 [expr {$at(foot) + 0.14}]
        draw::rect m1 -0.1 [expr {$at(bottom_edge) + 0.2}] 0.7 $at(foot)

        set x $at(vdd_column)
        draw::rect m3 [expr {-$x - 0.4}] $at(vdd_low) [expr {$x + 0.4}] $at(vdd_top)
        draw::rect m1 -$x $at(band_bar_low) $x $at(band_bar_top)
    }

    # supply column down the loads, then over m2 under the injection inputs to the band's bar
    draw::on_both_sides {
        set x $at(vdd_column)
        set low [expr {$at(cap_rf2_y) + 1.1}]
        draw::vwire m3 $x $low $at(vdd_top) 0.8
        draw::via_block via2 [expr {$x - 0.14}] [expr {$low - 0.35}] [expr {$x + 0.14}] [expr {$low + 0.35}]
        draw::vwire m2 $x $at(band_bar_low) $low 0.4
        draw::via_block via1 [expr {$x - 0.14}] [expr {$at(band_bar_low) + 0.11}] [expr {$x + 0.14}] [expr {$at(band_bar_top) - 0.11}]
    }
}

# substrate ring on the cell's edge, and every port brought out to it
proc ports {} {
    global at track wire
    draw::centred {
        draw::tap_ring psd -$at(edge) $at(bottom_edge) $at(edge) $at(top_edge)
        draw::vwire m1 $at(degen_vss) [expr {$at(foot) - 0.2}] $at(resd) 0.3
    }
    draw::on_both_sides {
        draw::vwire m2 $track(c) $at(drain4) $at(top_edge) $wire
    }
    draw::centred {
        draw::vwire m2 $at(ibias) $at(bottom_edge) $at(rowB) $wire
        draw::vwire m2 $at(vtune) $at(bottom_edge) $at(rowB) $wire
        draw::vwire m2 $at(vdd) [expr {min($at(dn_top) - 0.05, $at(vdd_via) - 0.2)}] [expr {$at(vdd_top) - 0.05}] 0.4
        draw::via via1 $at(vdd) [expr {$at(dn_top) - 0.05}]
        draw::via_block via2 [expr {$at(vdd) - 0.14}] [expr {$at(vdd_low) + 0.3}] [expr {$at(vdd) + 0.14}] [expr {$at(vdd_top) - 0.3}]
        draw::rect m3 [expr {$at(vdd) - 0.4}] $at(vdd_top) [expr {$at(vdd) + 0.4}] $at(top_edge)
    }

    # the p-tap ring of the deep n-well up to the substrate ring, one strap a side
    draw::on_both_sides {
        set x [expr {$at(core) - 1.0}]
        set y1 [expr {$at(core_top) + 0.205}]
        set y2 [expr {$at(top_edge) - 0.205}]
        draw::vwire m2 $x $y1 $y2 0.4
        draw::via via1 $x $y1
        draw::via via1 $x $y2
    }

    set low $at(bottom_edge)
    set high $at(top_edge)
    set w [expr {$wire / 2.0}]
    set index 0
    draw::centred {
        draw::label_port VDD m3 [expr {$at(vdd) - 0.4}] [expr {$high - 0.4}] [expr {$at(vdd) + 0.4}] $high [incr index]
        draw::label_port VSS m3 -1 $low 1 [expr {$low + 0.4}] [incr index]
        draw::label_port VTUNE m2 [expr {$at(vtune) - $w}] $low [expr {$at(vtune) + $w}] [expr {$low + 0.4}] [incr index]
        draw::label_port IBIAS m2 [expr {$at(ibias) - $w}] $low [expr {$at(ibias) + $w}] [expr {$low + 0.4}] [incr index]
        foreach {name side cap} {RF4P -1 rf4 RF4N 1 rf4 RF2P -1 rf2 RF2N 1 rf2} {
            set draw::side $side
            set y $at(cap_${cap}_y)
            draw::label_port $name m3 [expr {$at(edge) - 0.4}] [expr {$y - 0.3}] $at(edge) [expr {$y + 0.3}] [incr index]
        }
        set draw::side 1
        foreach {name side} {O4P 1 O4N -1} {
            set draw::side $side
            draw::label_port $name m2 [expr {$track(c) - $w}] [expr {$high - 0.4}] [expr {$track(c) + $w}] $high [incr index]
        }
        set draw::side 1

        # start pulse nodes of the benches
        set y [expr {($at(drain1) + $at(row2)) / 2.0}]
        foreach {name side} {o1p -1 o1n 1} {
            set draw::side $side
            draw::label_net $name m2 [expr {$track(a) - $w}] [expr {$y - 0.2}] [expr {$track(a) + $w}] [expr {$y + 0.2}]
        }
        set draw::side 1
    }
}

proc build {} {
    global at
    set at(taps) {}
    devices
    foreach step {plan_x plan_y plan_band plan_caps plan_resistors plan_edges} {
        $step
        snap_plan
    }

    stage_rows
    crossing
    tail_rows
    bias_row
    resistors
    degeneration
    bias_nets
    caps
    tail_tap top 1
    tail_tap top -1
    tail_tap second -1

    # t1 to the bottom plate of ctail4, the crossed tap of the 2f ring
    tail_tap second 1

    bus
    load_cap
    rf2_gate
    vlg_tracks
    wells
    supplies
    ports
}

make_cell $cell $design_path $gds_path
