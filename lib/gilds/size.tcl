namespace eval gilds::size {
    namespace export core all write

    # the corner that the ring is sized at; the tuning span is then placed
    # against every corner of the limits file
    variable corner tt

    # layout grid of the derived sides and lengths, in um
    variable grid {cap 0.1 res 0.1}

    # the corner and the least drain voltage above saturation of M5 and M6
    variable saturation ss_cold
    variable least_margin 0.05
}

proc gilds::size::snap {value step} {
    expr {round($value / $step) * $step}
}

proc gilds::size::fingers {width wf} {
    expr {max(1, int(round($width / $wf)))}
}

proc gilds::size::entry {wf l nf} {
    dict create w [gilds::netlist::number [expr {$wf * $nf}]] l $l nf $nf
}

# VGS at which a device of one finger has the given gm/ID, with VDS as an
# expression of VGS (in x) and its VSB
proc gilds::size::vgs_at {corner choices entry target vds vsb} {
    set size [dict get $choices $entry]
    set probe [dict create $entry [entry [dict get $size wf] [dict get $size l] 1]]
    lassign [gilds::predict::solve {
        set values [gilds::predict::device $corner $probe $entry $x [expr $vds] $vsb]
        expr {$target - [dict get $values gm] / [dict get $values id]}
    } 0.3 1.6] vgs side
    if {$side ne "in"} {
        error "$entry: no VGS gives a gm/ID of $target /V"
    }
    set values [gilds::predict::device $corner $probe $entry $vgs [expr [string map [list {$x} $vgs] $vds]] $vsb]
    return [list $vgs [expr {[dict get $values id] / [dict get $size wf]}]]
}

# every size of the core from the targets and choices of a design file
proc gilds::size::core {choices} {
    variable corner
    variable grid
    variable saturation
    variable least_margin
    set targets [dict get $choices targets]
    set freq [expr {[dict get $targets fout_ghz] * 1e9}]
    set swing [dict get $targets swing_v]
    set vdd [dict get [gilds::tables::corners] $corner vdd]
    set params [gilds::sim::corner_params $corner]
    set ibias [dict get $params ibias]
    set pi [expr {acos(-1)}]

    # devices whose finger count is a choice
    set sized [dict create targets $targets]
    foreach name {replica dummy bias tune mirror pdiode psource gbias} {
        set size [dict get $choices $name]
        dict set sized $name [entry [dict get $size wf] [dict get $size l] [dict get $size nf]]
    }
    set fixed [dict get $choices fixed]
    dict set sized fixed [entry [dict get $fixed wf] [lindex [dict get $fixed lengths] 0] [dict get $fixed nf]]
    foreach name {pair load tail inject} {
        set size [dict get $choices $name]
        dict set sized $name [entry [dict get $size wf] [dict get $size l] 1]
    }
    dict set sized degen {l 10}
    set bias [gilds::predict::bias $corner $sized $vdd $ibias]

    # stage current, pair, tail ring, M5 and M6 and the loads, iterated on
    # the node capacitance that they load the ring with
    set node [expr {([dict get $targets wiring_ff] + 30) * 1e-15}]
    set rest {sa 0.4 tail_v 0.8}
    for {set pass 0} {$pass < 6} {incr pass} {
        set stage [expr {2 * $pi * $freq * $node * $swing}]
        set resistance [expr {1.0 / (2 * $pi * $freq * $node)}]

        set nf [expr {int(round(2 * $stage / $ibias * [dict get $sized bias nf]))}]
        dict set sized inject [entry [dict get $choices inject wf] [dict get $choices inject l] $nf]

        set sa [dict get $rest sa]
        set tail [dict get $rest tail_v]
        lassign [vgs_at $corner $choices tail [dict get $choices tail gm_id] [expr {$tail - $sa}] $sa] -> density
        dict set sized tail [entry [dict get $choices tail wf] [dict get $choices tail l] \
            [fingers [expr {$stage / $density}] [dict get $choices tail wf]]]
        lassign [vgs_at $corner $choices pair [dict get $choices pair gm_id] {$x} $tail] vgs_pair density
        dict set sized pair [entry [dict get $choices pair wf] [dict get $choices pair l] \
            [fingers [expr {$stage / 2 / $density}] [dict get $choices pair wf]]]
        set pair [gilds::predict::device $corner $sized pair $vgs_pair $vgs_pair $tail]

        # the load: its conductance at rest gives the resistance and its
        # saturation current the chosen headroom over the stage current
        set load [dict get $choices load]
        set probe [dict create load [entry [dict get $load wf] [dict get $load l] 1]]
        set wf [dict get $load wf]
        set script {
            set vsg $x
            set width [expr {[dict get $load headroom] * $stage / [gilds::predict::current $corner $probe load $vsg $vsg] * $wf}]
            set trial [dict create load [dict create w $width l [dict get $load l] nf [expr {$width / $wf}]]]
            lassign [gilds::predict::solve {expr {[gilds::predict::current $corner $trial load $vsg $x] - $stage / 2}} 0.0 1.8] drop
            expr {1.0 / $resistance - [dict get [gilds::predict::device $corner $trial load $vsg $drop] gds] - [dict get $pair gds]}
        }

        # at a fixed headroom the load conductance peaks at a low VSG, and
        # the branch above the peak keeps the most overdrive
        set start 0.9
        set best 1e9
        for {set k 0} {$k <= 18} {incr k} {
            set x [expr {0.9 + 0.05 * $k}]
            set trial_vsg $x
            set value [eval $script]
            if {$value < $best} {
                set best $value
                set start $trial_vsg
            }
        }
        lassign [gilds::predict::solve $script $start 1.8] vsg side
        if {$side ne "in"} {
            error "load: no load VSG gives $resistance Ohm with a headroom of [dict get $load headroom]"
        }
        set width [expr {[dict get $load headroom] * $stage / [gilds::predict::current $corner $probe load $vsg $vsg] * $wf}]
        dict set sized load [entry $wf [dict get $load l] [fingers $width $wf]]

        set rest [gilds::predict::stack $corner $sized $vdd $vsg $bias]
        set node [dict get $rest node_f]
    }
    set vsg_1g $vsg

    # M5 and M6 must stay saturated where the thresholds are highest
    set cold [dict get [gilds::tables::corners] $saturation vdd]
    set margin [dict get [gilds::predict::ring $saturation $sized $cold [dict get $params vtune_lo]] m56_margin]
    if {$margin < $least_margin} {
        error "inject: M5 and M6 keep [format %.0f [expr {$margin * 1e3}]] mV above saturation at $saturation, under [format %.0f [expr {$least_margin * 1e3}]] mV"
    }

    # coupling capacitors against the gates they drive, MIM squares
    set mim [dict get [gilds::tables::passive $corner] mim_um2]
    set tail_gate [dict get [gilds::predict::device $corner $sized tail \
        [expr {[dict get $bias vb2] - [dict get $rest sa]}] [expr {[dict get $rest tail_v] - [dict get $rest sa]}] [dict get $rest sa]] cgg]
    set inject_gate [dict get [gilds::predict::device $corner $sized inject [dict get $bias vgs_bias] [dict get $rest sa]] cgg]
    set load_gate [dict get [gilds::predict::device $corner $sized load $vsg_1g [dict get $rest drop]] cgg]
    set replica_gate [dict get [gilds::predict::device $corner $sized replica $vsg_1g $vsg_1g] cgg]
    foreach {name gate} [list ctail $tail_gate crf2 $tail_gate crf4 $inject_gate \
            cload [expr {8 * $load_gate + $replica_gate}]] {
        set side [snap [expr {sqrt([dict get $choices $name ratio] * $gate / $mim)}] [dict get $grid cap]]
        set side [expr {min(30.0, max(2.0, $side))}]
        dict set sized $name [dict create w [gilds::netlist::number $side] l [gilds::netlist::number $side]]
    }

    # gate bias resistors: a high-pass corner of the tail-ring coupling
    set coupling [expr {$mim * [dict get $sized ctail w] * [dict get $sized ctail l] + $tail_gate}]
    set ohms [expr {1.0 / (2 * $pi * [dict get $choices rgate corner_mhz] * 1e6 * $coupling)}]
    set passive [gilds::tables::passive $corner]
    set length [expr {($ohms - [dict get $passive rxhigh_end]) / [dict get $passive rxhigh_sq] * 0.35}]
    dict set sized rgate [dict create l [gilds::netlist::number [snap $length [dict get $grid res]]]]

    # fixed share: the largest that leaves the slow end of VTUNE below
    # 1.0 GHz by the margin at every corner, with the loads in triode
    set slow [expr {1.0 / (1 + [dict get $targets margin_low_pct] / 100.0)}]
    set chosen ""
    foreach length [lsort -real [dict get $fixed lengths]] {
        dict set sized fixed [entry [dict get $fixed wf] $length [dict get $fixed nf]]
        set worst 0
        set least 1e9
        dict for {name entry} [gilds::tables::corners] {
            set ring [gilds::predict::ring $name $sized [dict get $entry vdd] [dict get [gilds::sim::corner_params $name] vtune_lo]]
            set worst [expr {max($worst, [dict get $ring freq_hz] / 1e9)}]
            set least [expr {min($least, [dict get $ring headroom])}]
        }
        if {$worst <= $slow} {
            if {$least < [dict get $fixed headroom]} {
                error "fixed: at l $length the slow end reaches [format %.3f $worst] GHz but the loads keep only [format %.2f $least] of the stage current in headroom"
            }
            set chosen $length
            break
        }
    }
    if {$chosen eq ""} {
        error "fixed: no length of [dict get $fixed lengths] brings the slow end to [format %.3f $slow] GHz, the best gives [format %.3f $worst] GHz"
    }

    # degeneration: the longest that keeps the fast end above 1.0 GHz by
    # the margin at every corner
    set fast [expr {1 + [dict get $targets margin_high_pct] / 100.0}]

    # halve the length from 40 um until the fast end is reached, and stop
    # where the loads saturate and the fast end is predicted not to ring
    set high 40.0
    set low ""
    for {set length $high} {$length >= 0.5} {set length [expr {$length / 2}]} {
        dict set sized degen [dict create l $length]
        set reach [fastest $sized]
        if {$reach >= $fast} {
            set low $length
            break
        }
        if {$reach == 0} {
            break
        }
        set high $length
    }
    if {$low eq ""} {
        error "degen: no length from 40 um down leaves the fast end at [format %.3f $fast] GHz at every corner, the last gives [format %.3f $reach] GHz"
    }
    while {$high - $low > [dict get $grid res] / 2} {
        set middle [expr {($low + $high) / 2}]
        dict set sized degen [dict create l $middle]
        if {[fastest $sized] >= $fast} {
            set low $middle
        } else {
            set high $middle
        }
    }
    dict set sized degen [dict create l [gilds::netlist::number [expr {floor($low / [dict get $grid res]) * [dict get $grid res]}]]]
    return $sized
}

# the core and its output shifter, on the same tables
proc gilds::size::all {choices} {
    gilds::shifter::size $choices [core $choices]
}

# lowest fast-end frequency over the corners, in GHz
proc gilds::size::fastest {sized} {
    set least 1e9
    dict for {name entry} [gilds::tables::corners] {
        set ring [gilds::predict::ring $name $sized [dict get $entry vdd] [dict get [gilds::sim::corner_params $name] vtune_hi]]
        set least [expr {min($least, [dict get $ring freq_hz] / 1e9)}]
    }
    return $least
}

# the sized dict as a design file of its own
proc gilds::size::write {path sized source} {
    set lines [list "# sizes of the divider core and its output shifter, generated by gilds size from $source and the"]
    lappend lines "# tables of build/tables; do not edit" "" "set design \{"
    dict for {name value} $sized {
        lappend lines [format "    %-9s{%s}" $name $value]
    }
    lappend lines "\}"
    gilds::sim::write_text $path [join $lines \n]\n
}
