source [file join [file dirname [info script]] lib.tcl]

set design [gilds::design::read [file join $root designs pmilfd4.sized.tcl]]

# the predicted rest point against the headroom bench on the schematic
test predict-rest "the predicted operating point at tt meets the headroom bench's within 1 mV and 1 uA" -body {
    lassign [run_bench [gilds::bench::headroom $design] [gilds::netlist::core $design]] figures output
    set lines [regexp -all -inline -line {^headroom: VTUNE end \d.*$} $output]
    if {[llength $lines] != 2} {
        error "the headroom bench printed [llength $lines] operating points"
    }
    set result {}
    foreach line $lines vtune {0.3 1.5} {
        regexp {sa (\S+) V, t1 (\S+) V, vlg (\S+) V.* (\S+) mA at rest} $line -> sa t1 vlg ma
        set ring [gilds::predict::ring tt $design 1.8 $vtune]
        lappend result [expr {abs([dict get $ring sa] - $sa) < 1e-3}] [expr {abs([dict get $ring tail_v] - $t1) < 1e-3}] \
            [expr {abs([dict get $ring core_a] * 1e3 - $ma) < 1e-3}]
    }
    set result
} -result {1 1 1 1 1 1}

# the predicted stage gain against the AC gain of one stage in ngspice, its
# tail held at the predicted stage current and its loads at the predicted vlg
test predict-gain "the predicted stage gain at the slow end of tt meets an AC run of one stage within 5 %" -body {
    set ring [gilds::predict::ring tt $design 1.8 0.3]
    set pair [dict get $design pair]
    set load [dict get $design load]
    set lines [list "* one stage of pmilfd4_core" "vdd VDD 0 1.8" "vlg vlg 0 [dict get $ring vlg]"]
    lappend lines "vin inp inn dc 0 ac 1" "vcm cm 0 [dict get $ring cm]" "ep inp1 cm inp inn 0.5" "en inn1 cm inp inn -0.5"
    lappend lines "rp inp 0 1e9" "rn inn 0 1e9"
    lappend lines [gilds::netlist::mos pairp sky130_fd_pr__nfet_01v8 outn inp1 t VSS $pair]
    lappend lines [gilds::netlist::mos pairn sky130_fd_pr__nfet_01v8 outp inn1 t VSS $pair]
    lappend lines [gilds::netlist::mos loadp sky130_fd_pr__pfet_01v8 outp vlg VDD VDD $load]
    lappend lines [gilds::netlist::mos loadn sky130_fd_pr__pfet_01v8 outn vlg VDD VDD $load]
    lappend lines "vss VSS 0 0" "itail t VSS [dict get $ring stage_a]"
    lappend lines ".control" "op" "ac lin 1 1e3 1e3" "let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))" \
        {echo "gain = $&gain"} ".endc" ".end"
    lassign [run_bench [join $lines \n] ""] figures
    set measured [lindex [dict get $figures gain] 0]
    expr {abs([dict get $ring gain] / $measured - 1) < 0.05 ? "within" : "predicted [dict get $ring gain], measured $measured"}
} -result within

# the junctions in the node capacitance against a sum over the netlist's
# instances that have their drain on o1p, each finger's ad, pd and width
# times the junction table's values at its reverse bias
test predict-junction "the junctions of stage output o1p in the node capacitance meet the sum over the netlist's fingers within 1 %" -body {
    set ring [gilds::predict::ring tt $design 1.8 0.9]
    dict with ring {}
    set pair [gilds::predict::device tt $design pair $vgs_pair $vgs_pair $tail_v]
    set load [gilds::predict::device tt $design load $vsg $drop]
    set dummy [gilds::predict::device tt $design dummy $cm 0]
    set gates [expr {[dict get $pair cgg] + 3 * [dict get $pair cgd] + [dict get $load cgd] + [dict get $dummy cgg] \
        + [dict get $design targets wiring_ff] * 1e-15}]
    set predicted [expr {[gilds::predict::node tt $design $pair $load $cm $drop] - $gates}]
    set hand 0.0
    set count 0
    foreach line [split [gilds::netlist::core $design] \n] {
        if {![string match x* $line] || [lindex $line 1] ne "o1p"} {
            continue
        }
        set kind [expr {[string match *nfet* [lindex $line 5]] ? "nfet" : "pfet"}]
        foreach field [lrange $line 6 end] {
            lassign [split $field =] key value
            set $key $value
        }
        set unit [gilds::tables::junction $kind tt [expr {$kind eq "nfet" ? $cm : $drop}]]
        set hand [expr {$hand + [dict get $unit area] * $ad + [dict get $unit perimeter] * $pd + [dict get $unit width] * $w \
            + [dict get $unit rest]}]
        incr count
    }
    if {$count != [dict get $design pair nf] + [dict get $design load nf]} {
        error "$count instances have their drain on o1p"
    }
    expr {abs($predicted / $hand - 1) <= 0.01 ? "within" : "predicted [format %.3g $predicted] F, summed [format %.3g $hand] F"}
} -result within

# the predicted resistance of the degeneration resistor, sheet and ends from
# the passive table, against an operating point of the kit's resistor
test predict-resistance "the predicted degeneration resistance at tt meets ngspice within 0.5 %" -body {
    set l [dict get $design degen l]
    set deck [join [list "* the degeneration resistor alone" "va a 0 1" "xr a 0 0 sky130_fd_pr__res_high_po_0p35 l=$l" \
        ".control" "op" "let ohms = 1 / abs(i(va))" {echo "ohms = $&ohms"} ".endc" ".end"] \n]
    lassign [gilds::sim::run $deck "" [file join $root build tests predict resistance] tt] figures
    if {![dict exists $figures ohms]} {
        error "the operating point printed no ohms"
    }
    set measured [lindex [dict get $figures ohms] 0]
    set predicted [gilds::predict::resistance tt $design degen]
    expr {abs($predicted / $measured - 1) < 0.005 ? "within" : "predicted $predicted, measured $measured"}
} -result within

# the lock prediction at tt against the chain written out in the test from its
# steps, and its first steps against plain hand estimates
set figures [gilds::predict::corner tt $design]
set vtune_1g [dict get $figures vtune_1g]
set lock [gilds::predict::lock tt $design $vtune_1g]

test predict-lock-gate "RF4 at the gate of M5 is 0.2 V shared between crf4 and the gate within 0.5 %" -body {
    set rest [gilds::predict::ring tt $design 1.8 $vtune_1g]
    set crf4 [expr {[dict get [gilds::tables::passive tt] mim_um2] * [dict get $design crf4 w] * [dict get $design crf4 l]}]
    set gate [dict get [gilds::predict::device tt $design inject [dict get $rest vgs_bias] [dict get $rest sa]] cgg]
    set hand [expr {0.2 * $crf4 / ($crf4 + $gate)}]
    expr {abs([dict get $figures gate_v] / $hand - 1) < 0.005 ? "within" : "predicted [dict get $figures gate_v], hand calculation $hand"}
} -result within

test predict-lock-4f "the 4f current of M5 is within 20 % of gm times the gate swing" -body {
    set rest [gilds::predict::ring tt $design 1.8 $vtune_1g]
    set gm [dict get [gilds::predict::device tt $design inject [dict get $rest vgs_bias] [dict get $rest sa]] gm]
    set hand [expr {$gm * [dict get $lock swing_v]}]
    expr {abs([dict get $lock current_4f_a] / $hand - 1) < 0.2 ? "within" : "predicted [dict get $lock current_4f_a], hand calculation $hand"}
} -result within

test predict-lock-steer "the steering of the tail ring is within 25 % of its gm/ID times the 2f at its gates" -body {
    set ring [gilds::predict::ring tt $design 1.8 [dict get $lock vtune_lock] [dict get $lock swing_v]]
    dict with ring {}
    set m1 [gilds::predict::device tt $design tail [expr {$vb2 - $sa}] [expr {$tail_v - $sa}] $sa]
    # M1 and M3 each carry half the tail current and see the gate amplitude
    # in antiphase, so the steered share is gm / ID times that amplitude
    set hand [expr {[dict get $m1 gm] / [dict get $m1 id] * [dict get $lock gate_2f_v]}]
    expr {abs([dict get $lock steer_tail] / $hand - 1) < 0.25 ? "within" : "predicted [dict get $lock steer_tail], hand calculation $hand"}
} -result within

test predict-lock-amplitude "the ring amplitude gives itself back through one stage at 45 degrees" -body {
    set ring [gilds::predict::ring tt $design 1.8 [dict get $lock vtune_lock] [dict get $lock swing_v]]
    set hand [expr {[dict get $lock stage_a] * [dict get $lock steer_first] * [dict get $ring resistance] / sqrt(2)}]
    expr {abs([dict get $lock amp_v] / $hand - 1) < 0.01 ? "within" : "predicted [dict get $lock amp_v], hand calculation $hand"}
} -result within

test predict-lock-range "the lock range at tt is the chain worked out in the test within 0.1 %" -body {
    dict with lock {}
    # 4f into the sources of M1 and M3, steered to 2f in each tail device
    set tail_2f [expr {$current_4f_a * $into_tail * $steer_tail / 4}]
    # into the pair, which mixes it to f, in quadrature with the stage's own
    # fundamental at most (first - third) / 2 of it
    set ratio [expr {$tail_2f * $into_pair * ($steer_first - $steer_third) / 2 / ($stage_a * $steer_first)}]
    # four stages at 45 degrees: loop phase slope 4 / (2 w0), Q = 1, and
    # Adler's full range 2 * 4 * ratio / (2 Q)
    set hand [expr {100 * 4 * $ratio / 1.0}]
    list [expr {abs($lock_range_pct / $hand - 1) < 0.001 ? "within" : "predicted $lock_range_pct, hand calculation $hand"}] \
        [format %.3f $quality] [expr {$lock_range_pct == [dict get $figures lock_range_pct]}]
} -result {within 1.000 1}

test predict-pull "the pull at tt is positive and within 15 % of the slowing over the tuning slope" -body {
    set swing [dict get $lock swing_v]
    set pulled [dict get [gilds::predict::ring tt $design 1.8 $vtune_1g $swing] freq_hz]
    set rest [gilds::predict::ring tt $design 1.8 $vtune_1g]
    set below [dict get [gilds::predict::ring tt $design 1.8 [expr {$vtune_1g - 0.05}]] freq_hz]
    set above [dict get [gilds::predict::ring tt $design 1.8 [expr {$vtune_1g + 0.05}]] freq_hz]
    set slope [expr {($above - $below) / 0.1}]
    set hand [expr {(1e9 - $pulled) / $slope}]
    set pull [dict get $figures pull_v]
    list [expr {[dict get [gilds::predict::ring tt $design 1.8 $vtune_1g $swing] inject_a] > [dict get $rest inject_a]}] \
        [expr {$pull > 0}] [expr {abs($pull / $hand - 1) < 0.15 ? "within" : "predicted $pull, hand calculation $hand"}]
} -result {1 1 within}

# the RF2 prediction at tt: RF2 at the gates of M1 and M3, its steering of
# the rest current of M5, and the range of two injected stages
set rf2 [gilds::predict::inject2 tt $design 1.8 $vtune_1g]

test predict-rf2-gate "RF2 at the gate of M1 is 0.2 V shared between crf2 and the gate with the tail capacitor within 2 %" -body {
    set ring [gilds::predict::ring tt $design 1.8 $vtune_1g]
    dict with ring {}
    set m1 [gilds::predict::device tt $design tail [expr {$vb2 - $sa}] [expr {$tail_v - $sa}] $sa]
    set mim [dict get [gilds::tables::passive tt] mim_um2]
    set crf2 [expr {$mim * 4.9 * 4.9}]
    set ctail [expr {$mim * 6 * 6}]
    # the bias resistor is far above the reactance at 2 GHz, so the share is
    # the capacitive divider alone
    set hand [expr {0.2 * $crf2 / ($crf2 + $ctail + [dict get $m1 cgg])}]
    expr {abs([dict get $rf2 rf2_gate_v] / $hand - 1) < 0.02 ? "within" : "predicted [dict get $rf2 rf2_gate_v], hand calculation $hand"}
} -result within

test predict-rf2-steer "the RF2 steering is within 25 % of gm/ID of M1 times the RF2 at its gate" -body {
    set ring [gilds::predict::ring tt $design 1.8 $vtune_1g]
    dict with ring {}
    set m1 [gilds::predict::device tt $design tail [expr {$vb2 - $sa}] [expr {$tail_v - $sa}] $sa]
    set hand [expr {[dict get $m1 gm] / [dict get $m1 id] * [dict get $rf2 rf2_gate_v]}]
    expr {abs([dict get $rf2 rf2_steer] / $hand - 1) < 0.25 ? "within" : "predicted [dict get $rf2 rf2_steer], hand calculation $hand"}
} -result within

test predict-rf2-range "the RF2 lock range at tt is the chain worked out in the test within 0.1 %" -body {
    set ring [gilds::predict::ring tt $design 1.8 $vtune_1g]
    # half the rest current of M5 in each of M1 and M3, steered at 2f
    set tail_2f [expr {[dict get $ring inject_a] * [dict get $rf2 rf2_steer] / 2}]
    dict with rf2 {}
    set ratio [expr {$tail_2f * $into_pair * ($steer_first - $steer_third) / 2 / ($stage_a * $steer_first)}]
    # two of the four stages injected: Adler's full range 2 * 2 * ratio / (2 Q)
    set hand [expr {100 * 2 * $ratio / 1.0}]
    list [expr {abs($lock_range_pct / $hand - 1) < 0.001 ? "within" : "predicted $lock_range_pct, hand calculation $hand"}] \
        [expr {$lock_range_pct == [dict get $figures rf2_lock_range_pct]}] [dict get $figures rf2_pull_v]
} -result {within 1 0}

test predict-vstep-move "the supply step's move is a quarter of the narrowest predicted VTUNE window, rounded down to 5 mV" -body {
    set narrowest 1e99
    foreach corner [dict keys [gilds::tables::corners]] {
        set values [expr {$corner eq "tt" ? $figures : [gilds::predict::corner $corner $design]}]
        set narrowest [expr {min($narrowest, [dict get $values window_v])}]
    }
    set move [dict get $gilds::bench::supply move]
    list [expr {$narrowest > 0}] [expr {$move <= $narrowest / 4 && $move > $narrowest / 4 - 0.005}]
} -result {1 1}

test predict-window "the predicted VTUNE window at tt is the lock range at the output over the slope of the pulled ring within 2 %" -body {
    set swing [dict get $lock swing_v]
    set vlock [dict get $lock vtune_lock]
    set below [dict get [gilds::predict::ring tt $design 1.8 [expr {$vlock - 0.05}] $swing] freq_hz]
    set above [dict get [gilds::predict::ring tt $design 1.8 [expr {$vlock + 0.05}] $swing] freq_hz]
    set hand [expr {[dict get $figures lock_range_pct] / 100 * 1e9 / (($above - $below) / 0.1)}]
    expr {abs([dict get $figures window_v] / $hand - 1) < 0.02 ? "within" : "predicted [dict get $figures window_v], hand calculation $hand"}
} -result within

# M5 and M6 at a quarter of their width, as the fault m56_quarter plants them
test predict-m56-quarter "at a quarter width the ring stops at every corner and VTUNE point, while the injection is not weaker" -body {
    set quarter $design
    set nf [expr {max(1, round([dict get $design inject nf] / 4.0))}]
    dict set quarter inject [dict create w [expr {$nf * [dict get $design inject w] / [dict get $design inject nf]}] \
        l [dict get $design inject l] nf $nf]
    set result {}
    foreach corner [dict keys [gilds::tables::corners]] {
        set params [gilds::sim::corner_params $corner]
        set vdd [dict get [gilds::tables::corners] $corner vdd]
        set gain 0
        for {set k 0} {$k < 7} {incr k} {
            set vtune [expr {0.3 + 0.2 * $k}]
            set gain [expr {max($gain, [dict get [gilds::predict::ring $corner $quarter $vdd $vtune] gain])}]
        }
        set faulted [gilds::predict::corner $corner $quarter]
        set middle [expr {([dict get $params vtune_lo] + [dict get $params vtune_hi]) / 2.0}]
        set sized [gilds::predict::modulation $corner $design $middle]
        lappend result [list $corner [expr {$gain < sqrt(2)}] [dict get $faulted alive] [dict get $faulted lock_range_pct] \
            [expr {[dict get $faulted inject_ratio] >= [dict get $sized inject_ratio]}]]
    }
    set result
} -result {{tt 1 0 0 1} {ss_cold 1 0 0 1} {ss_hot 1 0 0 1} {ff_cold 1 0 0 1} {ff_hot 1 0 0 1}}

# the shifter with its last NMOS at one finger, as the shifter_nmos fault
# plants it on the path to OUT
set starved $design
dict set starved inv4n [gilds::shifter::fingers [expr {double([dict get $design inv4n w]) / [dict get $design inv4n nf]}] \
    [dict get $design inv4n l] 1]

# the planted imbalance against ngspice on the schematic, each internal node
# carrying the wiring that the prediction counts: the distance from 50 %
# must have the same sign and lie within a factor of 2
test predict-shifter-imbalance "the shifter's predicted duty with a starved last NMOS meets ngspice at tt within a factor of 2 of its distance from 50 %" -body {
    set amp [dict get $design shifter amp_max]
    set wiring [dict get $design shifter wiring_ff]
    set lines [list "* cml2cmos with a starved last NMOS" "vddo VDDO 0 {vdd}"]
    lappend lines "vinp INP 0 sin(1.3 [expr {$amp / 2}] 1e9)" "vinn INN 0 sin(1.3 [expr {-$amp / 2}] 1e9)"
    lappend lines "xdut VDDO 0 INP INN OUT OUTB cml2cmos" "cout OUT 0 {cload}" "coutb OUTB 0 {cload}"
    foreach node {gp a1p a2p a3p} {
        lappend lines "cw$node xdut.$node 0 ${wiring}f"
    }
    lappend lines ".control" "tran 5p 32n" "let high = 0" \
        "meas tran first when v(OUT)=0.9 rise=1 td=10n" "meas tran last when v(OUT)=0.9 rise=21 td=10n" \
        "foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20" \
        "meas tran rising when v(OUT)=0.9 rise=\$k td=10n" "meas tran falling when v(OUT)=0.9 fall=\$k td=\$&first" \
        "let high = high + falling - rising" "end" "let duty = high / (last - first) * 100" {echo "duty = $&duty"} ".endc" ".end"
    lassign [run_bench [join $lines \n] [gilds::netlist::shifter $starved]] figures
    set measured [lindex [dict get $figures duty] 0]
    set predicted [dict get [gilds::shifter::duty tt $starved $amp] duty_pct]
    set ratio [expr {($predicted - 50) / ($measured - 50)}]
    expr {$ratio >= 0.5 && $ratio <= 2 ? "within" : "predicted $predicted %, measured $measured %"}
} -result within

# the fault before it is planted: outside 45 % to 55 % at every corner, at
# the amplitude where it lies nearer to 50 %
test predict-shifter-fault "the starved last NMOS is predicted outside 45 % to 55 % at every corner" -body {
    set result {}
    foreach corner [dict keys [gilds::tables::corners]] {
        set nearest ""
        foreach end {min max} {
            set duty [dict get [gilds::shifter::duty $corner $starved [dict get $design shifter amp_$end]] duty_pct]
            if {$nearest eq "" || abs($duty - 50) < abs($nearest - 50)} {
                set nearest $duty
            }
        }
        lappend result [list $corner [expr {$nearest < 45 || $nearest > 55}]]
    }
    set result
} -result {{tt 1} {ss_cold 1} {ss_hot 1} {ff_cold 1} {ff_hot 1}}

# the amplifier's rest point against an operating point in ngspice
test predict-amplifier-rest "the amplifier's predicted output level and pair source at tt meet ngspice within 5 mV" -body {
    set choices [gilds::design::choices [file join $root designs pmilfd4.tcl]]
    set amplifier [gilds::shifter::amplifier_size $choices $design]
    set rest [gilds::shifter::amplifier tt $amplifier 1.3 [dict get $design shifter amp_min]]
    set lines [list "* the amplifier weighed against the receiver" "vdd VDD 0 {vdd}" "vcm cm 0 1.3" "vss VSS 0 0"]
    lappend lines [gilds::netlist::mos ampn1 sky130_fd_pr__nfet_01v8 dio cm s VSS [dict get $amplifier ampn]]
    lappend lines [gilds::netlist::mos ampn2 sky130_fd_pr__nfet_01v8 out cm s VSS [dict get $amplifier ampn]]
    lappend lines [gilds::netlist::mos ampp1 sky130_fd_pr__pfet_01v8 dio dio VDD VDD [dict get $amplifier ampp]]
    lappend lines [gilds::netlist::mos ampp2 sky130_fd_pr__pfet_01v8 out dio VDD VDD [dict get $amplifier ampp]]
    lappend lines "itail s VSS [expr {[dict get $amplifier amplifier current_ua] * 1e-6}]"
    lappend lines ".control" "op" {echo "level = $&v(out)"} {echo "source = $&v(s)"} ".endc" ".end"
    lassign [run_bench [join $lines \n] ""] figures
    set level [lindex [dict get $figures level] 0]
    set source [lindex [dict get $figures source] 0]
    list [expr {abs([dict get $rest level_v] - $level) < 5e-3}] [expr {abs([dict get $rest source_v] - $source) < 5e-3}]
} -result {1 1}

cleanupTests
