source [file join [file dirname [file normalize [info script]]] cell.tcl]
source [file join lib gilds shifter.tcl]

set design_path [setting GILDS_DESIGN designs/pmilfd4.sized.tcl]
set gds_path [setting GILDS_GDS build/gds/cml2cmos.gds]
set cell cml2cmos
set wire 0.2

# generated devices, with w of the size split over the fingers
proc transistor {model size} {
    set nf [dict get $size nf]
    set finger [format %.3f [expr {double([dict get $size w]) / $nf}]]
    return [draw::device $model w $finger l [dict get $size l] nf $nf \
        guard 0 viagate 0]
}

# the inverters of each path, the path to OUT on the right (side p)
proc devices {} {
    global dev plan design
    foreach k {1 2 3 4} {
        foreach side {p n} {
            set dev(n$k,$side) [transistor [gilds::design::model inv${k}n] [gilds::shifter::part $design $k n $side]]
            set dev(p$k,$side) [transistor [gilds::design::model inv${k}p] [gilds::shifter::part $design $k p $side]]
            set plan(n$k,$side) [draw::mos_plan $dev(n$k,$side) w]
            set plan(p$k,$side) [draw::mos_plan $dev(p$k,$side) w 0.32 1]
        }
    }
    set dev(feedback) [resistor xhigh feedback]
    set dev(couple) [capacitor couple]
}

# positions across, in the right half: line 0 carries g to the gates of the first
# inverter, line k the output of inverter k to the gates of the next, line 4 is OUT
proc plan_x {} {
    global at plan
    set at(line0) 0.6

    # inputs under O4P and O4N, which leave the core's top edge on its track c
    set at(input) 1.3
    for {set k 1} {$k <= 4} {incr k} {
        set line $at(line[expr {$k - 1}])
        set next 0
        foreach type {n p} {
            foreach side {p n} {
                set at($type$k,$side) [expr {$line - [lindex [dict get $plan($type$k,$side) gate] 0]}]
                set last [mid_x [lindex [dict get $plan($type$k,$side) strips] end]]
                set next [expr {max($next, $at($type$k,$side) + $last + 0.45)}]
            }
        }
        set at(line$k) $next
    }
    set at(core) [expr {$at(line4) + 0.5}]
    set at(dnwell) [expr {$at(core) + 0.41 + 0.3 + 1.03}]
    set at(ring_in) [expr {$at(dnwell) + 0.4 + 0.5}]
    set at(edge) [expr {$at(ring_in) + 0.41}]

    # feedback pieces laid along x, the g piece from line 0 outwards and the a1 piece
    # as far out as the ring allows, so that their g and a1 ends barely overlap
    set at(res_half) [lindex [dict get $::dev(feedback) bbox] 3]
    set at(res_g_x) [expr {$at(line0) - 0.1 + $at(res_half)}]
    set start [expr {min($at(core) - 0.5 - 2 * $at(res_half), $at(line1) - 0.35)}]
    if {$start < $at(line1) - 1.85} {
        error "the a1 end of the feedback cannot reach line 1"
    }
    set at(res_a1_x) [expr {$start + $at(res_half)}]

    # coupling cap with its plate contact outwards; unrelated metal 3 must keep 1.34 um
    # from the mim layer, which sets the gap to the ground trunk on the axis
    set capm [lindex [shapes couple mimcap] 0]
    set at(trunk) 0.5
    set at(cap_x) [expr {$at(trunk) + 1.4 - [lindex $capm 0]}]
    set plate [lindex [shapes couple metal4] 0]
    set at(g_tab) [expr {$at(cap_x) + [lindex $plate 0] + 0.25}]
}

# positions up, from the bottom edge
proc plan_y {} {
    global at plan
    set at(bottom_edge) 0.0
    set at(ring_low_in) 0.41
    set at(dn_bottom) [expr {$at(ring_low_in) + 0.5 + 0.4}]
    set at(core_bottom) [expr {$at(dn_bottom) + 1.03 + 0.3 + 0.41}]

    # feedback pieces under the n-type row, the g piece lowest; the xhigh poly keeps
    # 0.48 um from diffusion and 0.7 um from other poly
    set at(res_g) [expr {$at(core_bottom) + 0.175 + 0.5}]
    set at(res_a1) [expr {$at(res_g) + 0.8}]

    # ground bus between the pieces and the n-type row, which the source bars sit on
    set low 0
    set high 0
    set poly 0
    foreach k {1 2 3 4} {
        foreach side {p n} {
            set low [expr {min($low, [lindex [dict get $plan(n$k,$side) sbar] 1])}]
            set high [expr {max($high, [lindex [dict get $plan(n$k,$side) dbar] 3])}]
            set poly [expr {max($poly, [lindex [dict get $::dev(n$k,$side) bbox] 3])}]
        }
    }
    set at(bus_low) [expr {$at(res_a1) + 0.35}]
    set at(rowN) [expr {max($at(bus_low) + 0.45 - $low, $at(res_a1) + 0.175 + 0.7 + $poly)}]
    set at(bus_top) [expr {$at(rowN) + $low}]
    set at(core_top) [expr {$at(rowN) + $high + 0.2}]
    set at(dn_top) [expr {$at(core_top) + 0.41 + 0.3 + 1.03}]

    # p-type row beyond the n-tap ring, drains down, sources up to the supply bar
    set low 0
    set high 0
    set well 0
    foreach k {1 2 3 4} {
        foreach side {p n} {
            set low [expr {min($low, [lindex [dict get $plan(p$k,$side) foot] 1])}]
            set high [expr {max($high, [lindex [dict get $plan(p$k,$side) sbar] 3])}]
            set well [expr {max($well, [lindex [dict get $::dev(p$k,$side) bbox] 3])}]
        }
    }
    set at(rowP) [expr {$at(dn_top) + 0.155 + 0.1 - $low}]
    set at(bar_low) [expr {$at(rowP) + $high - 0.32}]
    set at(bar_top) [expr {$at(rowP) + $high + 0.4}]
    set at(nwell_top) [expr {$at(rowP) + $well}]
    set at(ring_top_in) [expr {max($at(nwell_top) + 0.3, $at(bar_top) + 0.2)}]
    set at(top_edge) [expr {$at(ring_top_in) + 0.41}]

    # cap plate over the rings and the feedback pieces; its top plate comes down to
    # line 0 far enough above the mim layer
    set plate [lindex [shapes couple metal3] 0]
    set capm [lindex [shapes couple mimcap] 0]
    set at(cap_y) [expr {$at(bottom_edge) + 0.25 - [lindex $plate 1]}]
    set at(g_tap) [expr {max($at(cap_y) + [lindex $capm 3] + 1.4 + 0.25, $at(rowN))}]
}

# the four inverters of one path; each output runs up its line to the gates of the next
proc inverters {} {
    global at dev pins wire
    draw::on_both_sides {
        set side [expr {$draw::side > 0 ? "p" : "n"}]
        for {set k 1} {$k <= 4} {incr k} {
            set pins(n$k) [draw::mos $dev(n$k,$side) $at(n$k,$side) $at(rowN) w]
            set pins(p$k) [draw::mos $dev(p$k,$side) $at(p$k,$side) $at(rowP) w 0.32 1]
        }

        for {set k 1} {$k <= 4} {incr k} {
            set x $at(line$k)
            foreach type {n p} row {rowN rowP} {
                set bar [dict get $pins($type$k) dbar]
                set y [mid_y $bar]
                draw::rect m1 [lindex $bar 2] [lindex $bar 1] [expr {$x + 0.145}] [lindex $bar 3]
                if {$k < 4} {
                    draw::vwire m1 $x $y $at($row) 0.29
                    draw::via via1 $x $at($row)
                } else {
                    draw::via via1 $x $y
                }
            }
        }
        for {set k 1} {$k <= 3} {incr k} {
            draw::vwire m2 $at(line$k) $at(rowN) $at(rowP) $wire
        }
        set y [mid_y [dict get $pins(n4) dbar]]
        draw::vwire m2 $at(line4) $y $at(top_edge) $wire

        foreach row {rowN rowP} {
            draw::via via1 $at(line0) $at($row)
        }
        draw::vwire m2 $at(line0) $at(res_g) $at(rowP) $wire
        draw::vwire m2 $at(line1) $at(res_a1) $at(rowN) $wire
    }
}

# feedback pieces: the g and a1 ends under their lines, the m ends joined where they overlap
proc feedback {} {
    global at dev
    set half $at(res_half)
    draw::on_both_sides {
        draw::place_across_mirrored $dev(feedback) $at(res_g_x) $at(res_g)
        draw::place_across_mirrored $dev(feedback) $at(res_a1_x) $at(res_a1)
        draw::via via1 $at(line0) $at(res_g)
        draw::via via1 $at(line1) $at(res_a1)
        set g_end [expr {$at(res_g_x) + $half - 2.1}]
        set a1_end [expr {$at(res_a1_x) + $half - 2.1}]
        set at(m_x) [expr {max($g_end, $a1_end) + 0.25}]
        draw::rect m1 [expr {$at(m_x) - 0.2}] [expr {$at(res_g) - 0.125}] [expr {$at(m_x) + 0.2}] [expr {$at(res_a1) + 0.125}]
        draw::hwire m1 [expr {$g_end + 0.1}] [expr {$at(m_x) + 0.2}] $at(res_g) 0.25
        draw::hwire m1 [expr {$a1_end + 0.1}] [expr {$at(m_x) + 0.2}] $at(res_a1) 0.25
    }
}

# coupling cap: bottom plate to INP on the bottom edge, top plate to g
proc couple {} {
    global at dev wire
    draw::on_both_sides {
        draw::place $dev(couple) $at(cap_x) $at(cap_y)
        set plate [draw::shift [lindex [shapes couple metal4] 0] $at(cap_x) $at(cap_y)]
        set x $at(g_tab)
        draw::vwire m4 $x [expr {[lindex $plate 3] - 0.3}] [expr {$at(g_tap) + 0.2}] 0.5
        draw::hwire m4 $at(line0) $x $at(g_tap) 0.4
        draw::stack m2 m4 $at(line0) $at(g_tap)
    }
}

proc wells {} {
    global at
    draw::centred {
        isolation

        # p-type row in an n-well joined to the ring's
        set e $at(dnwell)
        draw::rect nwell [expr {-$e - 0.4}] $at(dn_top) [expr {$e + 0.4}] $at(nwell_top)
        draw::tap_ring psd -$at(edge) $at(bottom_edge) $at(edge) $at(top_edge)
    }
}

# supply straps: the n-type sources return over the ground bus and the trunk down the
# axis, the p-type sources take VDDO from the bar across the top; each ring is tied once
proc supplies {} {
    global at pins
    draw::centred {
        set reach [lindex [dict get $pins(n4) sbar] 2]
        draw::rect m1 -$reach $at(bus_low) $reach $at(bus_top)
        set t $at(trunk)
        draw::rect m3 -$t $at(bottom_edge) $t $at(bus_top)
        set y [mid_y [list 0 $at(bus_low) 0 $at(bus_top)]]
        draw::stack_block m1 m3 -0.3 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]

        # the deep n-well's p-tap ring and the substrate ring meet the trunk
        foreach y [list [expr {$at(core_bottom) - 0.205}] [expr {$at(bottom_edge) + 0.25}]] {
            draw::stack_block m1 m3 -0.3 [expr {$y - 0.14}] 0.3 [expr {$y + 0.14}]
        }

        set reach [lindex [dict get $pins(p4) sbar] 2]
        draw::rect m1 -$reach $at(bar_low) $reach $at(bar_top)
        draw::stack_block m1 m3 -0.3 [expr {$at(bar_low) + 0.1}] 0.3 [expr {$at(bar_top) - 0.1}]
        draw::rect m3 -$t [expr {$at(bar_low) + 0.05}] $t $at(top_edge)

        # the n-tap ring is tied to the bar by one strap on the axis
        draw::rect m1 -0.2 [expr {$at(dn_top) - 0.05}] 0.2 $at(bar_low)
    }
}

proc ports {} {
    global at wire
    set low $at(bottom_edge)
    set high $at(top_edge)
    set w [expr {$wire / 2.0}]
    set t $at(trunk)
    set index 0
    draw::centred {
        draw::label_port VDDO m3 -$t [expr {$high - 0.4}] $t $high [incr index]
        draw::label_port VSS m3 -$t $low $t [expr {$low + 0.4}] [incr index]

        set plate [lindex [shapes couple metal3] 0]
        set bottom [expr {$at(cap_y) + [lindex $plate 1]}]
        set a [expr {$at(input) - 0.3}]
        set b [expr {$at(input) + 0.3}]
        foreach {name side} {INP 1 INN -1} {
            set draw::side $side
            draw::rect m3 $a $low [expr {max($b, $at(cap_x) + [lindex $plate 0] + 0.1)}] [expr {$bottom + 0.3}]
            draw::label_port $name m3 $a $low $b [expr {$low + 0.4}] [incr index]
        }
        foreach {name side} {OUT 1 OUTB -1} {
            set draw::side $side
            draw::label_port $name m2 [expr {$at(line4) - $w}] [expr {$high - 0.4}] [expr {$at(line4) + $w}] $high [incr index]
        }
        set draw::side 1

        # inner nodes by their schematic names
        foreach {suffix side} {p 1 n -1} {
            set draw::side $side
            set y [expr {($at(rowN) + $at(rowP)) / 2.0}]
            foreach k {0 1 2 3} name {g a1 a2 a3} {
                set x $at(line$k)
                draw::label_net $name$suffix m2 [expr {$x - $w}] [expr {$y - 0.2}] [expr {$x + $w}] [expr {$y + 0.2}]
            }
            set y [expr {($at(res_g) + $at(res_a1)) / 2.0}]
            draw::label_net m$suffix m1 [expr {$at(m_x) - 0.1}] [expr {$y - 0.1}] [expr {$at(m_x) + 0.1}] [expr {$y + 0.1}]
        }
        set draw::side 1
    }
}

proc build {} {
    global at
    devices
    foreach step {plan_x plan_y} {
        $step
        snap_plan
    }
    inverters
    feedback
    couple
    wells
    supplies
    ports
}

make_cell $cell $design_path $gds_path
