namespace eval gilds::predict {
    namespace export corner all

    # extensive quantities of the tables, which scale with the width
    variable extensive {id gm gds gmb cgg cgd cgs cdb csb}

    # the test conditions of the tuning bench
    variable points 7
    variable step_v 0.1

    # the RF4 input, its ratio, and the stages of the ring, each injected
    variable centre_hz 4e9
    variable ratio 4
    variable stages 4

    # phase points of a quarter or half cycle in the Fourier sums
    variable phases 8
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

# capacitance of the drain or source junctions of a device row of the
# design at a reverse bias, summed over the fingers that the netlist writer
# gives it, each strip's area, perimeter and gate edge once
proc gilds::predict::junction {corner design entry side reverse} {
    set kind [dict get [gilds::design::kinds] $entry]
    set unit [gilds::tables::junction $kind $corner [expr {max(0.0, $reverse)}]]
    set total 0.0
    foreach finger [gilds::netlist::fingers [dict get $design $entry]] {
        set area [dict get $finger [expr {$side eq "drain" ? "ad" : "as"}]]
        set perimeter [dict get $finger [expr {$side eq "drain" ? "pd" : "ps"}]]
        set total [expr {$total + [dict get $unit area] * $area + [dict get $unit perimeter] * $perimeter \
            + [dict get $unit width] * [dict get $finger w] + [dict get $unit rest]}]
    }
    return $total
}

# resistance of a poly resistor of the design at a corner: its squares
# and its two ends
proc gilds::predict::resistance {corner design entry} {
    set kind [dict get [gilds::design::kinds] $entry]
    set passive [gilds::tables::passive $corner]
    expr {[dict get $passive ${kind}_sq] * [dict get $design $entry l] / 0.35 + [dict get $passive ${kind}_end]}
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
proc gilds::predict::ring {corner design vdd vtune {swing 0}} {
    set ibias [dict get [gilds::sim::corner_params $corner] ibias]
    set result [bias $corner $design $vdd $ibias]
    set result [dict merge $result [replica $corner $design $vdd $vtune [dict get $result vgs_bias]]]
    set result [dict merge $result [stack $corner $design $vdd [dict get $result vsg] $result $swing]]
    dict set result core_a [expr {2 * [dict get $result inject_a] + [dict get $result replica_a] \
        + [dict get $result mirror_a] + [dict get $result source_a]}]
    return $result
}

# the stack of M5, M1 and the pair at rest with the loads at one VSG, and
# the frequency of four single-pole stages, tan(45 deg) / (2 pi R C); a
# sine of amplitude swing on the gates of M5 and M6 raises their mean current
proc gilds::predict::stack {corner design vdd vsg bias {swing 0}} {
    set vgs_bias [dict get $bias vgs_bias]
    set vb2 [dict get $bias vb2]
    set sa 0.3
    for {set pass 0} {$pass < 6} {incr pass} {
        set inject [mean $corner $design $vgs_bias $swing $sa]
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
    set inject [mean $corner $design $vgs_bias $swing $sa]
    set stage [expr {$inject / 2.0}]
    set m5 [device $corner $design inject $vgs_bias $sa]
    set margin [expr {$sa - [dict get $m5 vdsat]}]

    set saturated [current $corner $design load $vsg $vsg]

    set vgs_pair [expr {$cm - $tail}]
    set pair [device $corner $design pair $vgs_pair $vgs_pair $tail]
    set load [device $corner $design load $vsg $drop]
    set node [node $corner $design $pair $load $cm $drop]
    set resistance [expr {1.0 / ([dict get $load gds] + [dict get $pair gds])}]
    set gain [expr {[dict get $pair gm] * $resistance}]

    # the loads must carry the stage current before they saturate; the
    # gain that four stages need, 1 / cos(45 deg), is reported and not
    # applied, since the extracted core rings where it is predicted at 1.41
    set alive [expr {$saturated > $stage}]
    set pi [expr {acos(-1)}]
    set freq [expr {$alive ? 1.0 / (2 * $pi * $resistance * $node) : 0.0}]
    return [dict create sa $sa tail_v $tail cm $cm drop $drop vgs_pair $vgs_pair inject_a $inject stage_a $stage \
        headroom [expr {$saturated / $stage}] resistance $resistance node_f $node freq_hz $freq \
        alive $alive gain $gain m56_margin $margin vdsat5 [dict get $m5 vdsat] \
        pair_gm_id [expr {[dict get $pair gm] / [dict get $pair id]}]]
}

# capacitance of one stage output: the next pair's gate with its
# gate-drain part Miller-doubled, the own pair's gate-drain part doubled,
# the drain junctions of the pair (at cm) and the load (at its drop), the
# load's gate-drain part, the dummy and the wiring
proc gilds::predict::node {corner design pair load cm drop} {
    set dummy [device $corner $design dummy $cm 0]
    expr {[dict get $pair cgg] + 3 * [dict get $pair cgd] + [junction $corner $design pair drain $cm] \
        + [junction $corner $design load drain $drop] + [dict get $load cgd] \
        + [dict get $dummy cgg] + [dict get $design targets wiring_ff] * 1e-15}
}

# mean and fundamental of the drain current of M5 or M6 over one cycle of
# a sine of amplitude swing on its gate, the drain held at vds
proc gilds::predict::harmonics {corner design vgs swing vds} {
    variable phases
    set pi [expr {acos(-1)}]
    set mean 0.0
    set first 0.0
    for {set k 0} {$k < $phases} {incr k} {
        set theta [expr {($k + 0.5) * $pi / $phases}]
        set id [current $corner $design inject [expr {$vgs + $swing * cos($theta)}] $vds]
        set mean [expr {$mean + $id / $phases}]
        set first [expr {$first + 2 * $id * cos($theta) / $phases}]
    }
    return [list $mean $first]
}

proc gilds::predict::mean {corner design vgs swing vds} {
    if {$swing == 0} {
        return [current $corner $design inject $vgs $vds]
    }
    lindex [harmonics $corner $design $vgs $swing $vds] 0
}

proc gilds::predict::capacitance {corner design entry} {
    set size [dict get $design $entry]
    expr {[dict get [gilds::tables::passive $corner] mim_um2] * [dict get $size w] * [dict get $size l]}
}

# share of a source voltage that reaches a gate through a coupling
# capacitor, against the gate capacitance and the bias resistor to ground
proc gilds::predict::coupled {coupling gate resistor freq} {
    set omega [expr {2 * acos(-1) * $freq}]
    expr {$omega * $coupling * $resistor / hypot(1.0, $omega * $resistor * ($coupling + $gate))}
}

# share of a current into a node that its conductance takes, against the
# node capacitance and a conductance that loses it
proc gilds::predict::share {conductance loss capacitance freq} {
    set omega [expr {2 * acos(-1) * $freq}]
    expr {$conductance / hypot($conductance + $loss, $omega * $capacitance)}
}

# a pair of devices of entry on one source node, gates at vcm plus and
# minus half of amplitude cos(theta), a constant tail current and drains at
# drain: the first and third harmonics of the steered share (i1 - i2) / tail
# and the second harmonic of the source node, from a quarter cycle, since
# the share is odd and the source even about a quarter cycle
proc gilds::predict::steer {corner design entry vcm amplitude tail drain} {
    variable phases
    set pi [expr {acos(-1)}]
    set first 0.0
    set third 0.0
    set second 0.0
    for {set k 0} {$k < $phases} {incr k} {
        set theta [expr {($k + 0.5) * $pi / 2 / $phases}]
        set half [expr {$amplitude / 2 * cos($theta)}]
        set on [expr {$vcm + $half}]
        set off [expr {$vcm - $half}]
        lassign [solve {
            expr {$tail - [current $corner $design $entry [expr {$on - $x}] [expr {$drain - $x}] $x] \
                - [current $corner $design $entry [expr {$off - $x}] [expr {$drain - $x}] $x]}
        } 0.0 [expr {min($on, $drain, 1.25)}] 1e-5] source
        set one [current $corner $design $entry [expr {$on - $source}] [expr {$drain - $source}] $source]
        set two [current $corner $design $entry [expr {$off - $source}] [expr {$drain - $source}] $source]
        set steered [expr {($one - $two) / ($one + $two)}]
        set first [expr {$first + $steered * cos($theta)}]
        set third [expr {$third + $steered * cos(3 * $theta)}]
        set second [expr {$second + $source * cos(2 * $theta)}]
    }
    set scale [expr {2.0 / $phases}]
    dict create first [expr {$first * $scale}] third [expr {$third * $scale}] source_2f [expr {abs($second * $scale)}]
}

# differential amplitude of the ring at a rest point: the fundamental of
# the steered stage current through one output, R at 45 degrees (R / sqrt 2),
# gives back the input; 0 where the stage gain is under sqrt 2 and the ring
# does not run
proc gilds::predict::amplitude {corner design ring} {
    dict with ring {}
    set ohms [expr {$resistance / sqrt(2)}]
    lassign [solve {
        expr {$x - $stage_a * [dict get [steer $corner $design pair $cm $x [expr {2 * $stage_a}] $cm] first] * $ohms}
    } 1e-3 1.0 1e-4] found side
    expr {$side eq "in" ? $found : 0.0}
}

# the RF4 injection carried to the ring by the two mixing steps at one VTUNE,
# with the pulled rest point of the ring there; the lock range is Adler's for
# every stage injected alike
proc gilds::predict::inject {corner design vdd vtune swing} {
    variable centre_hz
    variable ratio
    variable stages
    set ring [ring $corner $design $vdd $vtune $swing]
    set out [expr {$centre_hz / $ratio}]
    set result [dict create swing_v $swing stage_a [dict get $ring stage_a] gain [dict get $ring gain] \
        freq_hz [dict get $ring freq_hz]]
    set amplitude [amplitude $corner $design $ring]
    dict set result amp_v $amplitude
    if {$amplitude == 0} {
        return [dict merge $result {alive 0 lock_range_pct 0}]
    }
    dict with ring {}

    # 4f current of M5 and its share into the sources of M1 and M3
    lassign [harmonics $corner $design $vgs_bias $swing $sa] -> current_4f
    set m5 [device $corner $design inject $vgs_bias $sa]
    set m1 [device $corner $design tail [expr {$vb2 - $sa}] [expr {$tail_v - $sa}] $sa]
    set sources [expr {2 * ([dict get $m1 gm] + [dict get $m1 gmb] + [dict get $m1 gds])}]
    set node [expr {2 * ([dict get $m1 cgs] + [junction $corner $design tail source $sa]) \
        + [junction $corner $design inject drain $sa]}]
    set into_tail [share $sources [dict get $m5 gds] $node $centre_hz]

    # 2f at the tail nodes, coupled to the tail ring gates, steers the
    # M5 current between M1 and M3
    set pair [steer $corner $design pair $cm $amplitude [expr {2 * $stage_a}] $cm]
    set gate_2f [expr {[dict get $pair source_2f] * [coupled [capacitance $corner $design ctail] \
        [dict get $m1 cgg] [resistance $corner $design rgate] [expr {2 * $out}]]}]
    set tail [steer $corner $design tail $vb2 [expr {2 * $gate_2f}] $inject_a $tail_v]

    # the difference product at 2f in each tail device, carried into the
    # stages, each of them injected
    set current_2f [expr {$current_4f * $into_tail * [dict get $tail first] / 4}]
    dict merge $result [dict create current_4f_a $current_4f into_tail $into_tail tail_2f_v [dict get $pair source_2f] \
        gate_2f_v $gate_2f steer_tail [dict get $tail first]] [mix $corner $design $ring $m1 $pair $current_2f $stages]
}

# a 2f current in the tail devices of injected of the stages, its share
# into the pair against the tail node capacitance, mixed by the pair with f:
# the part in quadrature with the stage's own fundamental, at its largest,
# over that fundamental, and Adler's range from the effective Q of the ring
proc gilds::predict::mix {corner design ring m1 pair current_2f injected} {
    variable centre_hz
    variable ratio
    variable stages
    dict with ring {}
    set out [expr {$centre_hz / $ratio}]
    set device [device $corner $design pair $vgs_pair $vgs_pair $tail_v]
    set conductance [expr {2 * ([dict get $device gm] + [dict get $device gmb] + [dict get $device gds])}]
    set node [expr {2 * ([dict get $device cgs] + [junction $corner $design pair source $tail_v]) \
        + [junction $corner $design tail drain $tail_v] + [dict get $m1 cgg]}]
    set into_pair [share $conductance [dict get $m1 gds] $node [expr {2 * $out}]]
    set first [dict get $pair first]
    set third [dict get $pair third]
    set strength [expr {$current_2f * $into_pair * ($first - $third) / (2 * $stage_a * $first)}]
    set pi [expr {acos(-1)}]
    set quality [expr {$stages * sin(2 * $pi / $stages) / 4}]
    set range [expr {100 * $injected * $strength / $quality}]
    dict create alive 1 current_2f_a $current_2f into_pair $into_pair steer_first $first steer_third $third \
        strength $strength quality $quality lock_range_pct $range
}

# the RF2 injection at one VTUNE, RF4 at rest: RF2 reaches the gates of M1
# and M3 through crf2 against their gate capacitance, the tail capacitor to
# the tail node and the bias resistor, and steers the rest current of M5
# between them at 2f; only stages 1 and 3 are injected. The rest point of
# the ring does not move, since the mean currents of M1 and M3 stay those
# of M5, so the predicted pull is none
proc gilds::predict::inject2 {corner design vdd vtune} {
    variable centre_hz
    variable ratio
    set ring [ring $corner $design $vdd $vtune]
    set out [expr {$centre_hz / $ratio}]
    set result [dict create stage_a [dict get $ring stage_a] gain [dict get $ring gain] freq_hz [dict get $ring freq_hz]]
    set amplitude [amplitude $corner $design $ring]
    dict set result amp_v $amplitude
    if {$amplitude == 0} {
        return [dict merge $result {alive 0 lock_range_pct 0}]
    }
    dict with ring {}
    set m1 [device $corner $design tail [expr {$vb2 - $sa}] [expr {$tail_v - $sa}] $sa]
    set amp [dict get [gilds::sim::corner_params $corner] rf2_amp]
    set gate [expr {$amp * [coupled [capacitance $corner $design crf2] \
        [expr {[dict get $m1 cgg] + [capacitance $corner $design ctail]}] [resistance $corner $design rgate] [expr {2 * $out}]]}]
    set tail [steer $corner $design tail $vb2 [expr {2 * $gate}] $inject_a $tail_v]
    set current_2f [expr {$inject_a * [dict get $tail first] / 2}]
    set pair [steer $corner $design pair $cm $amplitude [expr {2 * $stage_a}] $cm]
    dict merge $result [dict create rf2_gate_v $gate rf2_steer [dict get $tail first]] \
        [mix $corner $design $ring $m1 $pair $current_2f 2]
}

# amplitude of RF4 at the gates of M5 and M6 at a rest point
proc gilds::predict::swing {corner design ring} {
    variable centre_hz
    set amplitude [dict get [gilds::sim::corner_params $corner] rf4_amp]
    set gate [dict get [device $corner $design inject [dict get $ring vgs_bias] [dict get $ring sa]] cgg]
    expr {$amplitude * [coupled [capacitance $corner $design crf4] $gate [resistance $corner $design rgate] $centre_hz]}
}

# the VTUNE at which the ring, pulled by the injection, runs at the centre
# over the ratio, and the injection there; vtune_1g is the free-running point
proc gilds::predict::lock {corner design vtune_1g} {
    variable centre_hz
    variable ratio
    set params [gilds::sim::corner_params $corner]
    set vdd [dict get [gilds::tables::corners] $corner vdd]
    set out [expr {$centre_hz / $ratio}]
    set swing [swing $corner $design [ring $corner $design $vdd $vtune_1g]]
    lassign [solve {
        expr {[dict get [ring $corner $design $vdd $x $swing] freq_hz] - $out}
    } [dict get $params vtune_lo] [dict get $params vtune_hi] 5e-4] vtune side
    if {$side ne "in"} {
        return [dict create swing_v $swing vtune_lock 0 alive 0 lock_range_pct 0]
    }
    set result [inject $corner $design $vdd $vtune $swing]
    dict set result vtune_lock $vtune
    return $result
}

# the figures of the tuning, headroom and rf4 benches at one corner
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
        return [dict merge $figures {fmin_ghz 99 fmax_ghz 0 core_ma_max 99 vtune_1g 0 push_pct 99} [unlocked $corner $design]]
    }
    dict set figures fmin_ghz $fmin
    dict set figures fmax_ghz $fmax
    dict set figures core_ma_max $imax
    if {$found eq ""} {
        dict set figures vtune_1g 0
        dict set figures push_pct 99
        set figures [dict merge $figures [unlocked $corner $design]]
    } else {
        dict set figures vtune_1g $found
        set near [dict get [ring $corner $design $vdd $found] freq_hz]
        set worst 0
        foreach sign {-1 1} {
            set moved [dict get [ring $corner $design [expr {$vdd + $sign * $step_v}] $found] freq_hz]
            set worst [expr {max($worst, abs($moved - $near) / $near * 100)}]
        }
        dict set figures push_pct $worst
        set figures [dict merge $figures [locked $corner $design $found]]
    }
    return $figures
}

# RF4 at the gates of M5 and M6 at one VTUNE, and the fundamental of their
# current over its mean with the injection applied
proc gilds::predict::modulation {corner design vtune} {
    set vdd [dict get [gilds::tables::corners] $corner vdd]
    set swing [swing $corner $design [ring $corner $design $vdd $vtune]]
    set ring [ring $corner $design $vdd $vtune $swing]
    lassign [harmonics $corner $design [dict get $ring vgs_bias] $swing [dict get $ring sa]] mean first
    dict create gate_v $swing inject_ratio [expr {$first / $mean}]
}

# the lock figures at one corner, the edges at the pulled 1.0 GHz point
proc gilds::predict::locked {corner design vtune_1g} {
    variable centre_hz
    set lock [dict merge {amp_v 0 gain 0 strength 0} [lock $corner $design $vtune_1g]]
    dict with lock {}
    set pull [expr {$vtune_lock > 0 ? $vtune_lock - $vtune_1g : 0}]
    set ghz [expr {$centre_hz / 1e9}]
    set window [window $corner $design $vtune_lock $swing_v $lock_range_pct]
    set vdd [dict get [gilds::tables::corners] $corner vdd]
    set rf2 [inject2 $corner $design $vdd $vtune_1g]
    set edges [expr {$lock_range_pct > 0 ? [list [expr {$ghz * (1 - $lock_range_pct / 200)}] \
        [expr {$ghz * (1 + $lock_range_pct / 200)}]] : {0 0}}]
    dict merge [dict create vtune_lock $vtune_lock pull_v $pull lock_range_pct $lock_range_pct \
        lock_lo_ghz [lindex $edges 0] lock_hi_ghz [lindex $edges 1] alive $alive amp_v $amp_v \
        gain_lock $gain strength $strength window_v $window rf2_lock_range_pct [dict get $rf2 lock_range_pct] \
        rf2_pull_v 0 rf2_strength [expr {[dict exists $rf2 strength] ? [dict get $rf2 strength] : 0}]] \
        [modulation $corner $design $vtune_1g]
}

# the VTUNE window in which the centre frequency locks: the lock range at
# the output over the slope of the pulled ring's frequency against VTUNE,
# read 10 mV either side of the lock point
proc gilds::predict::window {corner design vtune swing range} {
    variable centre_hz
    variable ratio
    if {$vtune <= 0 || $range <= 0} {
        return 0
    }
    set vdd [dict get [gilds::tables::corners] $corner vdd]
    set high [dict get [ring $corner $design $vdd [expr {$vtune + 0.01}] $swing] freq_hz]
    set low [dict get [ring $corner $design $vdd [expr {$vtune - 0.01}] $swing] freq_hz]
    set slope [expr {($high - $low) / 0.02}]
    if {$slope <= 0} {
        return 0
    }
    expr {$range / 100.0 * $centre_hz / $ratio / $slope}
}

# the lock figures of a ring that has no 1.0 GHz point, its injection
# taken at the middle of VTUNE
proc gilds::predict::unlocked {corner design} {
    set params [gilds::sim::corner_params $corner]
    set middle [expr {([dict get $params vtune_lo] + [dict get $params vtune_hi]) / 2.0}]
    dict merge {vtune_lock 0 pull_v 0 lock_range_pct 0 lock_lo_ghz 0 lock_hi_ghz 0 alive 0 amp_v 0 gain_lock 0 strength 0 window_v 0 rf2_lock_range_pct 0 rf2_pull_v 0 rf2_strength 0} \
        [modulation $corner $design $middle]
}

# every corner of the limits file: corner -> figure -> value
proc gilds::predict::all {design} {
    set result {}
    foreach corner [dict keys [gilds::tables::corners]] {
        dict set result $corner [dict merge [corner $corner $design] [shifter $corner $design]]
    }
    return $result
}

# the shifter's duty cycle at the four corners of its input table; the
# receiver is AC coupled, so the common mode sets no term of it
proc gilds::predict::shifter {corner design} {
    set table [dict get $design shifter]
    set figures {}
    foreach end {min max} {
        set duty [dict get [gilds::shifter::duty $corner $design [dict get $table amp_$end]] duty_pct]
        foreach side {min max} {
            dict set figures shifter_${end}_${side}_pct $duty
        }
    }
    return $figures
}

# the predictions as one Markdown table, figures by corner
proc gilds::predict::table {predictions design} {
    variable points
    set corners [dict keys $predictions]
    set rows {}
    for {set k 0} {$k < $points} {incr k} {
        lappend rows [list point_ghz_$k "GHz at VTUNE point $k" %.3f] [list delay_ps_$k "stage delay ps at point $k" %.1f]
    }
    lappend rows {fmin_ghz "fmin GHz" %.3f} {fmax_ghz "fmax GHz" %.3f} {vtune_1g "VTUNE of 1.0 GHz, V" %.3f} \
        {core_ma_max "core current mA, highest" %.3f} {gain_low "stage gain, VTUNE low end" %.2f} \
        {gain_high "stage gain, VTUNE high end" %.2f} {push_pct "pushing % for 100 mV" %.2f} \
        {m56_margin_mv "M5, M6 above saturation mV" %.0f} {gate_v "RF4 at the gates of M5, M6, V" %.3f} \
        {inject_ratio "4f current of M5 over its mean" %.2f} {alive "ring runs at the lock point" %.0f} \
        {amp_v "ring amplitude at the lock point, V" %.3f} {gain_lock "stage gain at the lock point" %.2f} \
        {strength "injection over stage fundamental" %.4f} {lock_range_pct "RF4 lock range %" %.1f} \
        {lock_lo_ghz "RF4 lower edge GHz" %.3f} {lock_hi_ghz "RF4 upper edge GHz" %.3f} \
        {vtune_lock "VTUNE of lock, V" %.3f} {pull_v "pull, VTUNE of lock less of 1.0 GHz, V" %.3f} \
        {window_v "VTUNE window of RF4 lock, V" %.3f} {rf2_strength "RF2 injection over stage fundamental" %.4f} \
        {rf2_lock_range_pct "RF2 lock range %" %.1f} {rf2_pull_v "RF2 pull, V" %.3f}
    foreach end {min max} {
        foreach side {min max} {
            set amp [dict get $design shifter amp_$end]
            set cm [dict get $design shifter cm_$side]
            lappend rows [list shifter_${end}_${side}_pct "shifter duty %, $amp V at $cm V" %.1f]
        }
    }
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
