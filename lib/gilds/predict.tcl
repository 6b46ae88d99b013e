namespace eval gilds::predict {
    namespace export corner all

    # extensive quantities of the tables, which scale with the width
    variable extensive {id gm gds gmb cgg cgd cgs cdb csb}

    # the test conditions of the tuning bench
    variable points 7
    variable step_v 0.1
}

# zero of a function that rises with x between low and high, by bisection;
# a function that does not change sign there gives the end nearer to zero
proc gilds::predict::solve {script low high {tolerance 1e-6}} {
    upvar 1 x x
    set x $low
    set flow [uplevel 1 $script]
    set x $high
    set fhigh [uplevel 1 $script]
    if {$flow >= 0} {
        return [list $low [expr {$flow == 0 ? "in" : "low"}]]
    }
    if {$fhigh <= 0} {
        return [list $high [expr {$fhigh == 0 ? "in" : "high"}]]
    }
    while {$high - $low > $tolerance} {
        set middle [expr {($low + $high) / 2.0}]
        set x $middle
        if {[uplevel 1 $script] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list [expr {($low + $high) / 2.0}] in]
}

# quantities of one device of the design at a bias, for its whole width
proc gilds::predict::device {corner design entry vgs vds {vsb 0}} {
    variable extensive
    set size [dict get $design $entry]
    set kind [dict get [gilds::design::kinds] $entry]
    set nf [dict get $size nf]
    set wf [gilds::netlist::number [expr {double([dict get $size w]) / $nf}]]
    # the bisections probe the ends of their brackets, which can lie off
    # the grid; the solved biases of the core lie on it
    set vgs [expr {max(0.0, min(1.8, $vgs))}]
    set vds [expr {max(0.0, min(1.8, $vds))}]
    set vsb [expr {max(0.0, $vsb)}]
    set values [gilds::tables::at $kind $corner [dict get $size l] $wf $vgs $vds $vsb]
    set width [dict get $size w]
    foreach name $extensive {
        dict set values $name [expr {[dict get $values $name] * $width}]
    }
    return $values
}

proc gilds::predict::current {corner design entry vgs vds {vsb 0}} {
    dict get [device $corner $design $entry $vgs $vds $vsb] id
}

# share of the drain junction of a row of nf fingers against nf whole strips
proc gilds::predict::drain_share {size} {
    set nf [dict get $size nf]
    set wf [expr {double([dict get $size w]) / $nf}]
    set area 0.0
    for {set k 1} {$k <= $nf} {incr k} {
        set strip [expr {$k % 2 ? $k : $k - 1}]
        lassign [gilds::netlist::strip $strip $nf $wf] ad
        set area [expr {$area + $ad / ($strip == 0 || $strip == $nf ? 1 : 2)}]
    }
    return [expr {$area / ($nf * 0.29 * $wf)}]
}

# resistance of a poly resistor of the design at a corner
proc gilds::predict::resistance {corner design entry} {
    set kind [dict get [gilds::design::kinds] $entry]
    set sheet [dict get [gilds::tables::passive $corner] ${kind}_sq]
    expr {$sheet * [dict get $design $entry l] / 0.35}
}

# operating point of the bias branches, which VTUNE does not move
proc gilds::predict::bias {corner design vdd ibias} {
    lassign [solve {expr {[current $corner $design bias $x $x] - $ibias}} 0.2 1.8] vgs_bias
    lassign [solve {
        expr {[current $corner $design pdiode $x $x] - [current $corner $design mirror $vgs_bias [expr {$vdd - $x}]]}
    } 0.2 1.8] vsg_diode
    set mirror [current $corner $design pdiode $vsg_diode $vsg_diode]
    lassign [solve {
        expr {[current $corner $design gbias $x $x] - [current $corner $design psource $vsg_diode [expr {$vdd - $x}]]}
    } 0.2 1.8] vb2
    set source [current $corner $design gbias $vb2 $vb2]
    return [dict create vgs_bias $vgs_bias vsg_diode $vsg_diode mirror_a $mirror vb2 $vb2 source_a $source]
}

# replica branch: load gate VSG and the currents of the fixed share and the tune device
proc gilds::predict::replica {corner design vdd vtune vgs_bias} {
    set rdegen [resistance $corner $design degen]
    set tune {apply {{corner design vtune vlg rdegen} {
        lassign [gilds::predict::solve {
            expr {$x / $rdegen - [gilds::predict::current $corner $design tune [expr {$vtune - $x}] [expr {$vlg - $x}] $x]}
        } 0.0 [expr {max(0.0, min($vtune, $vlg, 1.25))}]] vs
        expr {$vs / $rdegen}
    }}}
    lassign [solve {
        set vlg [expr {$vdd - $x}]
        expr {[current $corner $design replica $x $x] - [current $corner $design fixed $vgs_bias $vlg] \
            - [{*}$tune $corner $design $vtune $vlg $rdegen]}
    } 0.2 1.8] vsg
    set vlg [expr {$vdd - $vsg}]
    set fixed [current $corner $design fixed $vgs_bias $vlg]
    set tuned [{*}$tune $corner $design $vtune $vlg $rdegen]
    return [dict create vsg $vsg vlg $vlg fixed_a $fixed tune_a $tuned replica_a [expr {$fixed + $tuned}]]
}

# the ring at rest and its free-running frequency at one VTUNE and VDD
proc gilds::predict::ring {corner design vdd vtune} {
    set ibias [dict get [gilds::sim::corner_params $corner] ibias]
    set result [bias $corner $design $vdd $ibias]
    set result [dict merge $result [replica $corner $design $vdd $vtune [dict get $result vgs_bias]]]
    set result [dict merge $result [stack $corner $design $vdd [dict get $result vsg] $result]]
    dict set result core_a [expr {2 * [dict get $result inject_a] + [dict get $result replica_a] \
        + [dict get $result mirror_a] + [dict get $result source_a]}]
    return $result
}

# the stack of M5, M1 and the pair at rest with the loads at one VSG, and
# the frequency of four single-pole stages, tan(45 deg) / (2 pi R C)
proc gilds::predict::stack {corner design vdd vsg bias} {
    set vgs_bias [dict get $bias vgs_bias]
    set vb2 [dict get $bias vb2]
    set sa 0.3
    for {set pass 0} {$pass < 6} {incr pass} {
        set inject [current $corner $design inject $vgs_bias $sa]
        set half [expr {$inject / 4.0}]
        lassign [solve {expr {[current $corner $design load $vsg $x] - $half}} 0.0 1.8] drop
        set cm [expr {$vdd - $drop}]
        lassign [solve {
            expr {$half - [current $corner $design pair [expr {$cm - $x}] [expr {$cm - $x}] $x]}
        } 0.0 [expr {min($cm, 1.25)}]] tail
        lassign [solve {
            expr {2 * $half - [current $corner $design tail [expr {$vb2 - $x}] [expr {$tail - $x}] $x]}
        } 0.0 [expr {min($tail, $vb2, 1.25)}]] sa
    }
    set inject [current $corner $design inject $vgs_bias $sa]
    set stage [expr {$inject / 2.0}]
    set m5 [device $corner $design inject $vgs_bias $sa]
    set margin [expr {$sa - [dict get $m5 vdsat]}]

    set saturated [current $corner $design load $vsg $vsg]

    set vgs_pair [expr {$cm - $tail}]
    set pair [device $corner $design pair $vgs_pair $vgs_pair $tail]
    set load [device $corner $design load $vsg $drop]
    set node [node $corner $design $pair $load $cm]
    set resistance [expr {1.0 / ([dict get $load gds] + [dict get $pair gds])}]
    set gain [expr {[dict get $pair gm] * $resistance}]

    # the loads must carry the stage current before they saturate; the
    # gain that four stages need, 1 / cos(45 deg), is reported and not
    # applied, since the extracted core rings where it is predicted at 1.41
    set alive [expr {$saturated > $stage}]
    set pi [expr {acos(-1)}]
    set freq [expr {$alive ? 1.0 / (2 * $pi * $resistance * $node) : 0.0}]
    return [dict create sa $sa tail_v $tail cm $cm drop $drop inject_a $inject stage_a $stage \
        headroom [expr {$saturated / $stage}] resistance $resistance node_f $node freq_hz $freq \
        alive $alive gain $gain m56_margin $margin vdsat5 [dict get $m5 vdsat] \
        pair_gm_id [expr {[dict get $pair gm] / [dict get $pair id]}]]
}

# capacitance of one stage output: the next pair's gate with its
# gate-drain part Miller-doubled, the own pair's gate-drain part doubled,
# the drain junctions, the load's drain side, the dummy and the wiring
proc gilds::predict::node {corner design pair load cm} {
    set dummy [device $corner $design dummy $cm 0]
    expr {[dict get $pair cgg] + 3 * [dict get $pair cgd] \
        + [dict get $pair cdb] * [drain_share [dict get $design pair]] \
        + [dict get $load cdb] * [drain_share [dict get $design load]] + [dict get $load cgd] \
        + [dict get $dummy cgg] + [dict get $design targets wiring_ff] * 1e-15}
}

# the figures of the tuning and headroom benches at one corner
proc gilds::predict::corner {corner design} {
    variable points
    variable step_v
    set params [gilds::sim::corner_params $corner]
    set vdd [dict get [gilds::tables::corners] $corner vdd]
    set low [dict get $params vtune_lo]
    set high [dict get $params vtune_hi]
    set figures {}
    set fmin 1e99
    set fmax 0
    set imax 0
    set found ""
    set previous {}
    for {set k 0} {$k < $points} {incr k} {
        set vtune [expr {$low + ($high - $low) * $k / double($points - 1)}]
        set ring [ring $corner $design $vdd $vtune]
        set ghz [expr {[dict get $ring freq_hz] / 1e9}]
        dict set figures point_ghz_$k $ghz
        dict set figures delay_ps_$k [expr {$ghz > 0 ? 1e3 / (8 * $ghz) : 0}]
        set fmin [expr {min($fmin, $ghz)}]
        set fmax [expr {max($fmax, $ghz)}]
        set imax [expr {max($imax, [dict get $ring core_a] * 1e3)}]
        if {$k == 0} {
            dict set figures gain_low [dict get $ring gain]
            set margin [dict get $ring m56_margin]
        }
        if {$k == $points - 1} {
            dict set figures gain_high [dict get $ring gain]
            dict set figures m56_margin_mv [expr {min($margin, [dict get $ring m56_margin]) * 1e3}]
        }
        if {$found eq "" && $previous ne ""} {
            lassign $previous vlast flast
            if {($flast - 1.0) * ($ghz - 1.0) <= 0 && $ghz != $flast} {
                set found [expr {$vlast + (1.0 - $flast) / ($ghz - $flast) * ($vtune - $vlast)}]
            }
        }
        set previous [list $vtune $ghz]
    }
    # a point that does not ring voids the sweep, as in the tuning bench
    if {$fmin == 0} {
        return [dict merge $figures {fmin_ghz 99 fmax_ghz 0 core_ma_max 99 vtune_1g 0 push_pct 99}]
    }
    dict set figures fmin_ghz $fmin
    dict set figures fmax_ghz $fmax
    dict set figures core_ma_max $imax
    if {$found eq ""} {
        dict set figures vtune_1g 0
        dict set figures push_pct 99
    } else {
        dict set figures vtune_1g $found
        set near [dict get [ring $corner $design $vdd $found] freq_hz]
        set worst 0
        foreach sign {-1 1} {
            set moved [dict get [ring $corner $design [expr {$vdd + $sign * $step_v}] $found] freq_hz]
            set worst [expr {max($worst, abs($moved - $near) / $near * 100)}]
        }
        dict set figures push_pct $worst
    }
    return $figures
}

# every corner of the limits file: corner -> figure -> value
proc gilds::predict::all {design} {
    set result {}
    foreach corner [dict keys [gilds::tables::corners]] {
        dict set result $corner [corner $corner $design]
    }
    return $result
}

# the predictions as one Markdown table, figures by corner
proc gilds::predict::table {predictions} {
    variable points
    set corners [dict keys $predictions]
    set rows {}
    for {set k 0} {$k < $points} {incr k} {
        lappend rows [list point_ghz_$k "GHz at VTUNE point $k" %.3f] [list delay_ps_$k "stage delay ps at point $k" %.1f]
    }
    lappend rows {fmin_ghz "fmin GHz" %.3f} {fmax_ghz "fmax GHz" %.3f} {vtune_1g "VTUNE of 1.0 GHz, V" %.3f} \
        {core_ma_max "core current mA, highest" %.3f} {gain_low "stage gain, VTUNE low end" %.2f} \
        {gain_high "stage gain, VTUNE high end" %.2f} {push_pct "pushing % for 100 mV" %.2f} \
        {m56_margin_mv "M5, M6 above saturation mV" %.0f}
    set lines [list "| figure | [join $corners { | }] |" "|---[string repeat |--- [llength $corners]]|"]
    foreach row $rows {
        lassign $row name label form
        set cells [list $label]
        foreach corner $corners {
            lappend cells [format $form [dict get $predictions $corner $name]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}
