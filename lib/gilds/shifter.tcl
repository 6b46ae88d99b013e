namespace eval gilds::shifter {
    namespace export size duty weigh part

    # the corner at which the threshold is set to half the supply
    variable corner tt

    # phase points of a cycle in the mean current of the first inverter,
    # time steps of a period in the stage waveforms and the periods run to
    # settle them
    variable phases 16
    variable samples 200
    variable periods 3

    # the stages of one path: the self-biased receiver and three inverters
    variable stages {1 2 3 4}

    # units of the first stage that the search may take
    variable most_units 8
}

# complex numbers as {re im}
proc gilds::shifter::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc gilds::shifter::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc gilds::shifter::cmul {a b} {
    lassign $a p q
    lassign $b r s
    list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
}

proc gilds::shifter::cdiv {a b} {
    lassign $a p q
    lassign $b r s
    set norm [expr {$r * $r + $s * $s}]
    list [expr {($p * $r + $q * $s) / $norm}] [expr {($q * $r - $p * $s) / $norm}]
}

proc gilds::shifter::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc gilds::shifter::supply {corner} {
    dict get [gilds::tables::corners] $corner vdd
}

proc gilds::shifter::frequency {design} {
    expr {[dict get $design targets fout_ghz] * 1e9}
}

# NMOS and PMOS entries of stage k
proc gilds::shifter::pair {k} {
    list inv${k}n inv${k}p
}

# switching threshold of an inverter, where both devices carry one current
# with input and output at the same voltage
proc gilds::shifter::threshold {corner design n p} {
    set vdd [supply $corner]
    lassign [gilds::predict::solve {
        expr {[gilds::predict::current $corner $design $n $x $x] \
            - [gilds::predict::current $corner $design $p [expr {$vdd - $x}] [expr {$vdd - $x}]]}
    } 0.05 [expr {$vdd - 0.05}] 1e-5] vm
    return $vm
}

# small-signal figures of an inverter at a bias: transconductance, output
# conductance, gate capacitance to ground, gate-drain capacitance, drain
# junctions and its static current
proc gilds::shifter::small {corner design k vin vout} {
    set vdd [supply $corner]
    lassign [pair $k] n p
    set nmos [gilds::predict::device $corner $design $n $vin $vout]
    set pmos [gilds::predict::device $corner $design $p [expr {$vdd - $vin}] [expr {$vdd - $vout}]]
    set cgd [expr {[dict get $nmos cgd] + [dict get $pmos cgd]}]
    dict create gm [expr {[dict get $nmos gm] + [dict get $pmos gm]}] \
        gds [expr {[dict get $nmos gds] + [dict get $pmos gds]}] \
        cgg [expr {[dict get $nmos cgg] + [dict get $pmos cgg]}] cgd $cgd \
        cground [expr {[dict get $nmos cgg] + [dict get $pmos cgg] - $cgd}] \
        cdrain [expr {[gilds::predict::junction $corner $design $n drain $vout] \
            + [gilds::predict::junction $corner $design $p drain [expr {$vdd - $vout}]]}] \
        current [dict get $nmos id]
}

# capacitance that stage k drives: the next stage's gate, its own drains,
# the wiring and, for the last stage, the corner's load
proc gilds::shifter::loading {corner design k} {
    variable stages
    set vm [threshold $corner $design {*}[pair $k]]
    set own [small $corner $design $k $vm $vm]
    set total [expr {[dict get $own cdrain] + [dict get $design shifter wiring_ff] * 1e-15}]
    if {$k == [lindex $stages end]} {
        return [expr {$total + [dict get [gilds::sim::corner_params $corner] cload]}]
    }
    set next [expr {$k + 1}]
    set vnext [threshold $corner $design {*}[pair $next]]
    expr {$total + [dict get [small $corner $design $next $vnext $vnext] cgg]}
}

# the receiver at frequency f: the coupling capacitor into the gate of the
# first inverter, its feedback resistor and its load, solved as two nodes
# for a unit drive; the gate's share h, the inverter's gain g, the
# admittance y that the driving node sees, and the static current
proc gilds::shifter::receiver {corner design freq} {
    set vm [threshold $corner $design inv1n inv1p]
    set stage [small $corner $design 1 $vm $vm]
    set load [loading $corner $design 1]
    set omega [expr {2 * acos(-1) * $freq}]
    set couple [gilds::predict::capacitance $corner $design couple]
    set resistor [gilds::predict::resistance $corner $design feedback]
    set y1 [list 0.0 [expr {$omega * $couple}]]
    set yg [list 0.0 [expr {$omega * [dict get $stage cground]}]]
    set yf [list [expr {1.0 / $resistor}] [expr {$omega * [dict get $stage cgd]}]]
    set yo [list [dict get $stage gds] [expr {$omega * $load}]]
    set gm [list [dict get $stage gm] 0.0]

    # output over gate, then gate over drive
    set gain [cdiv [csub {0.0 0.0} [csub $gm $yf]] [cadd $yo $yf]]
    set h [cdiv $y1 [cadd [cadd $y1 $yg] [cmul $yf [csub {1.0 0.0} $gain]]]]
    set y [cmul $y1 [csub {1.0 0.0} $h]]
    dict create vm $vm h [cabs $h] gain [cabs $gain] capacitance [expr {[lindex $y 1] / $omega}] \
        conductance [lindex $y 0] current [dict get $stage current]
}

# the output of stage k over one period for an input given as samples of
# it, from the node's charge: the load and the gate-drain capacitance take
# the difference of the two drain currents; each step is implicit in the
# output conductance, and the run repeats the period until it settles
proc gilds::shifter::integrate {corner design k input period} {
    variable periods
    set vdd [supply $corner]
    lassign [pair $k] n p
    set load [loading $corner $design $k]
    set vm [threshold $corner $design $n $p]
    set miller [dict get [small $corner $design $k $vm $vm] cgd]
    set count [llength $input]
    set dt [expr {$period / $count}]
    set v $vm
    set previous [lindex $input end]
    for {set round 0} {$round < $periods} {incr round} {
        set output {}
        foreach u $input {
            set nmos [gilds::predict::device $corner $design $n $u $v]
            set pmos [gilds::predict::device $corner $design $p [expr {$vdd - $u}] [expr {$vdd - $v}]]
            set current [expr {[dict get $pmos id] - [dict get $nmos id] + $miller * ($u - $previous) / $dt}]
            set conductance [expr {[dict get $nmos gds] + [dict get $pmos gds]}]
            set v [expr {$v + $dt * $current / ($load + $miller + $dt * $conductance)}]
            set v [expr {max(0.0, min($vdd, $v))}]
            lappend output $v
            set previous $u
        }
    }
    return $output
}

proc gilds::shifter::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# share of a period that a sampled waveform lies above a level, each
# crossing placed between its samples
proc gilds::shifter::share {wave level} {
    set count [llength $wave]
    set above 0.0
    set previous [lindex $wave end]
    foreach v $wave {
        if {$previous > $level && $v > $level} {
            set above [expr {$above + 1}]
        } elseif {$previous > $level || $v > $level} {
            set part [expr {($level - $previous) / ($v - $previous)}]
            set above [expr {$above + ($v > $level ? 1 - $part : $part)}]
        }
        set previous $v
    }
    expr {$above / $count}
}

# mean of the first inverter's current balance over a cycle, gate at
# v0 plus a sine of amplitude swing, output at v0 less a sine of out
proc gilds::shifter::balance {corner design v0 swing out} {
    variable phases
    set vdd [supply $corner]
    set sum 0.0
    for {set j 0} {$j < $phases} {incr j} {
        set theta [expr {2 * acos(-1) * ($j + 0.5) / $phases}]
        set vg [expr {$v0 + $swing * sin($theta)}]
        set vo [expr {$v0 - $out * sin($theta)}]
        set sum [expr {$sum + [gilds::predict::current $corner $design inv1n $vg $vo] \
            - [gilds::predict::current $corner $design inv1p [expr {$vdd - $vg}] [expr {$vdd - $vo}]]}]
    }
    expr {$sum / $phases}
}

# the duty cycle of one path at a corner for a differential input of peak
# amplitude amp: the receiver's bias point under the signal against the
# threshold of the second inverter, then each stage's rise and fall delay
# into its load; duty is the share of the period that the output is high
proc gilds::shifter::duty {corner design amp} {
    variable stages
    set vdd [supply $corner]
    set freq [frequency $design]
    set period [expr {1.0 / $freq}]
    set receiver [receiver $corner $design $freq]
    set vm1 [dict get $receiver vm]
    set swing [expr {$amp / 2.0 * [dict get $receiver h]}]
    set linear [expr {$swing * [dict get $receiver gain]}]

    # the bias point under the signal: the feedback resistor carries no
    # mean current, so the inverter's mean current balances
    set v0 $vm1
    for {set pass 0} {$pass < 4} {incr pass} {
        set out [expr {min($linear, 0.95 * min($v0, $vdd - $v0))}]
        lassign [gilds::predict::solve {
            balance $corner $design $x $swing $out
        } 0.1 [expr {$vdd - 0.1}] 1e-5] v0
    }

    # the second inverter switches where the first one's output crosses
    # its threshold
    set vm2 [threshold $corner $design {*}[pair 2]]
    set offset [expr {($v0 - $vm1) / $out}]
    set ratio [expr {($v0 - $vm2) / $out}]
    set result [dict create vm1 $vm1 vm2 $vm2 v0 $v0 gate_v $swing out1_v $out \
        offset_pct [expr {-100 * asin(max(-1.0, min(1.0, $offset))) / acos(-1)}] delay_pct {}]
    if {abs($ratio) >= 1} {
        dict set result threshold_pct 0
        dict set result duty_pct [expr {$ratio > 0 ? 0.0 : 100.0}]
        dict set result switching 0
        return $result
    }

    # the waveform that drives the second inverter, and each later stage's
    # output from its input over the period, to the output at half the
    # supply
    set pi [expr {acos(-1)}]
    dict set result threshold_pct [expr {-100 * (asin($ratio) - asin($offset)) / $pi}]
    dict set result switching 1
    variable samples
    set wave {}
    for {set j 0} {$j < $samples} {incr j} {
        lappend wave [expr {$v0 - $out * sin(2 * $pi * $j / $samples)}]
    }
    set levels {}
    foreach k [lrange $stages 1 end] {
        set wave [integrate $corner $design $k $wave $period]
        lappend levels [mean $wave]
    }
    set final [share $wave [expr {$vdd / 2.0}]]
    dict set result levels_v $levels
    dict set result delay_pct [expr {100 * $final - 50 - [dict get $result offset_pct] - [dict get $result threshold_pct]}]
    dict set result duty_pct [expr {100 * $final}]
    return $result
}

# an entry of nf fingers of width wf and length l
proc gilds::shifter::fingers {wf l nf} {
    dict create w [gilds::netlist::number [expr {$wf * $nf}]] l $l nf $nf
}

# stage k of units fingers of each device of a unit
proc gilds::shifter::stage {design k units unit} {
    dict with unit {}
    dict set design inv${k}n [fingers $wfn $ln $units]
    dict set design inv${k}p [fingers $wfp $lp $units]
    return $design
}

# one NMOS finger of choice n and the finger of the widths of choice p
# that puts the threshold of one of each nearest half the supply, as
# stage k, whose entries give the kind
proc gilds::shifter::unit {choices sized k n p} {
    variable corner
    set half [expr {[supply $corner] / 2.0}]
    set best ""
    foreach wf [dict get $choices $p widths] {
        set unit [dict create wfn [dict get $choices $n wf] ln [dict get $choices $n l] wfp $wf lp [dict get $choices $p l]]
        set error [expr {abs([threshold $corner [stage $sized $k 1 $unit] inv${k}n inv${k}p] - $half)}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $unit $error]
        }
    }
    lindex $best 0
}

# the shifter's sizes from the choices of a design file, added to sized:
# low-threshold units in the receiver and the second stage, which keeps
# them well on at ss_cold, and standard units in the last two; the second
# stage at its chosen units, the fewest units of the receiver, no fewer
# than the second stage's, that give its gain into the second stage at
# every corner, and two stages tapered from the second to the load
proc gilds::shifter::size {choices sized} {
    variable corner
    variable most_units
    set table [dict get $choices shifter]
    dict set sized shifter [dict filter $table key amp_min amp_max cm_min cm_max wiring_ff]
    dict set sized feedback [dict create l [dict get $choices feedback l]]
    set mim [dict get [gilds::tables::passive $corner] mim_um2]
    set low [unit $choices $sized 1 lvtn lvtp]
    set standard [unit $choices $sized 3 invn invp]

    # receiver units: its gain at the output frequency into the second
    # stage, at the worst corner
    set second [dict get $table second]
    set sized [stage $sized 2 $second $low]
    set freq [frequency $sized]
    set chosen ""
    for {set units $second} {$units <= $most_units} {incr units} {
        set trial [couple $choices [stage $sized 1 $units $low] $mim]
        set least 1e9
        foreach name [dict keys [gilds::tables::corners]] {
            set least [expr {min($least, [dict get [receiver $name $trial $freq] gain])}]
        }
        if {$least >= [dict get $table gain]} {
            set chosen $units
            break
        }
    }
    if {$chosen eq ""} {
        error "shifter: no receiver of up to $most_units units gives a gain of [dict get $table gain] at every corner, $most_units give [format %.2f $least]"
    }
    set sized $trial

    # the last two stages by equal steps from the second stage's gate to
    # the load, in whole units
    set vm [threshold $corner $sized inv2n inv2p]
    set gate [dict get [small $corner $sized 2 $vm $vm] cgg]
    set target [expr {[dict get [gilds::sim::corner_params $corner] cload] + [dict get $table wiring_ff] * 1e-15}]
    set step [expr {pow($target / $gate, 1.0 / 3)}]
    set units $second
    foreach k {3 4} {
        set units [expr {max($units, int(round($units * $step)))}]
        set sized [stage $sized $k $units $standard]
    }

    # entries in the order of the path
    foreach entry {shifter couple feedback inv1n inv1p inv2n inv2p inv3n inv3p inv4n inv4p} {
        set value [dict get $sized $entry]
        dict unset sized $entry
        dict set sized $entry $value
    }
    return $sized
}

# the coupling capacitor at its ratio to the receiver's gate, MIM squares
proc gilds::shifter::couple {choices sized mim} {
    variable corner
    set vm [threshold $corner $sized inv1n inv1p]
    set gate [dict get [small $corner $sized 1 $vm $vm] cgg]
    set side [expr {sqrt([dict get $choices couple ratio] * $gate / $mim)}]
    set side [expr {min(30.0, max(2.0, round($side * 10) / 10.0))}]
    dict set sized couple [dict create w [gilds::netlist::number $side] l [gilds::netlist::number $side]]
    return $sized
}

# the differential amplifier that the receiver is weighed against: an NMOS
# pair on a tail current with a PMOS mirror load for each output, DC
# coupled to the ring, into the second inverter; sized at tt from the
# gm/ID choices, the pair at half the tail current and the mirror at its
# share
proc gilds::shifter::amplifier_size {choices sized} {
    variable corner
    set table [dict get $choices amplifier]
    set half [expr {[dict get $table current_ua] * 1e-6 / 2}]
    foreach {entry target vds} [list ampn [dict get $table pair_gm_id] {0.5} ampp [dict get $table load_gm_id] {$x}] {
        set wf [dict get $choices $entry wf]
        set l [dict get $choices $entry l]
        lassign [gilds::size::vgs_at $corner $choices $entry $target $vds 0] -> density
        dict set sized $entry [fingers $wf $l [gilds::size::fingers [expr {$half / $density}] $wf]]
    }
    dict set sized amplifier [dict create current_ua [dict get $table current_ua]]
    return $sized
}

# the amplifier at a corner, a common mode and a differential peak
# amplitude: the rest point of the pair and the mirror, whether the pair
# stays saturated, the output level and swing against the second
# inverter's threshold, and the duty cycle that the crossing gives
proc gilds::shifter::amplifier {corner design cm amp} {
    set vdd [supply $corner]
    set tail [expr {[dict get $design amplifier current_ua] * 1e-6}]
    set half [expr {$tail / 2}]

    # mirror diode and output side at rest, and the pair's source
    lassign [gilds::predict::solve {
        expr {[gilds::predict::current $corner $design ampp $x $x] - $half}
    } 0.0 $vdd 1e-5] vsg
    set level [expr {$vdd - $vsg}]
    lassign [gilds::predict::solve {
        set vs [expr {$cm - $x}]
        expr {2 * [gilds::predict::current $corner $design ampn $x [expr {$level - $vs}] $vs] - $tail}
    } [expr {max(0.0, $cm - 1.25)}] $cm 1e-5] vgs
    set source [expr {$cm - $vgs}]
    set pair [gilds::predict::device $corner $design ampn $vgs [expr {$level - $source}] $source]
    set load [gilds::predict::device $corner $design ampp $vsg $vsg]
    set saturated [expr {$level - $source > [dict get $pair vdsat]}]

    # output swing into the second inverter's gate at the output frequency
    set freq [frequency $design]
    set vm [threshold $corner $design inv2n inv2p]
    set node [expr {[dict get [small $corner $design 2 $vm $vm] cgg] + [dict get $design shifter wiring_ff] * 1e-15 \
        + [gilds::predict::junction $corner $design ampn drain $level] + [gilds::predict::junction $corner $design ampp drain $vsg]}]
    set conductance [expr {[dict get $pair gds] + [dict get $load gds]}]
    set gain [expr {[dict get $pair gm] / hypot($conductance, 2 * acos(-1) * $freq * $node)}]
    set swing [expr {min($amp * $gain, $vdd / 2.0)}]
    set ratio [expr {($level - $vm) / $swing}]
    if {abs($ratio) >= 1} {
        set duty [expr {$ratio > 0 ? 0.0 : 100.0}]
    } else {
        set duty [expr {50 - 100 * asin($ratio) / acos(-1)}]
    }
    dict create source_v $source level_v $level vm_v $vm saturated $saturated \
        vds_v [expr {$level - $source}] vdsat_v [dict get $pair vdsat] swing_v $swing duty_pct $duty
}

# the receiver and the amplifier weighed by their predicted duty cycle,
# each at its worst over the corners and the input table
proc gilds::shifter::weigh {choices sized} {
    set table [dict get $sized shifter]
    set amplifier [amplifier_size $choices $sized]
    set result {}
    foreach name [dict keys [gilds::tables::corners]] {
        foreach end {min max} {
            set amp [dict get $table amp_$end]
            set duty [dict get [duty $name $sized $amp] duty_pct]
            set result [further $result receiver [dict create duty_pct $duty corner $name amp $amp cm any]]
            foreach side {min max} {
                set cm [dict get $table cm_$side]
                set duty [dict get [amplifier $name $amplifier $cm $amp] duty_pct]
                set result [further $result amplifier [dict create duty_pct $duty corner $name amp $amp cm $cm]]
            }
        }
    }
    return $result
}

# the case of the two further from 50 %, the first one on a tie
proc gilds::shifter::further {result key case} {
    if {![dict exists $result $key]
            || abs([dict get $case duty_pct] - 50) > abs([dict get $result $key duty_pct] - 50)} {
        dict set result $key $case
    }
    return $result
}

# the part of stage k, type n or p, on the path to OUT (side p) or to
# OUTB (side n); the netlist and the layout both take their sizes here
proc gilds::shifter::part {design k type side} {
    dict get $design inv$k$type
}
