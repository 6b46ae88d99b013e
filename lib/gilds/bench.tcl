namespace eval gilds::bench {
    namespace export tuning startup headroom order states

    # a run of one VTUNE point: full swing (80 % of the amplitude over the
    # last tail_ns) must come by start_ns, then settle cycles pass before
    # count cycles are timed; an amplitude below least is no oscillation
    variable run {stop_ns 30 step_ps 10 start_ns 15 tail_ns 6 settle 4 count 6}

    # start kick into o1p and out of o1n, a triangle of 0.2 uA and 20 ps
    # (2 aC), which moves the stage 1 outputs apart by under 1 mV
    variable kick {amp_ua 0.2 delay_ps 100 edge_ps 10}

    # runs of the start-state bench: full swing by start_ns, then the
    # frequency and offset over count cycles in the last tail_ns; the bias
    # of the tail gates settles through 57 kOhm for about 100 ns after a
    # VDD ramp, so a ramped start runs longer than a kicked one, and the
    # 20 ps step moved the figures at tt by under 1 % of their limits
    variable kicked {stop_ns 40 step_ps 20 start_ns 20 tail_ns 12 count 5}
    variable ramped {stop_ns 150 step_ps 20 start_ns 60 tail_ns 12 count 5}

    # starts of the start-state bench: differential and common-mode kick
    # peaks in uA (triangles of 20 ps, so 1 uA is 10 aC) and a VDD ramp
    variable starts {
        {diff 0.2 common 0 ramp 0}
        {diff 20 common 0 ramp 0}
        {diff -20 common 0 ramp 0}
        {diff 200 common 0 ramp 0}
        {diff -200 common 0 ramp 0}
        {diff 0 common 200 ramp 0}
        {diff 0 common 0 ramp 1}
    }
    variable ramp_ns 1

    # what the benches observe, the core alone for now; least is in volts
    variable observe {
        core {signal {v(O4P)-v(O4N)} level 0 least 0.05}
    }
}

proc gilds::bench::dut {design} {
    set dummy [dict get $design dummy]
    set w [expr {double([dict get $dummy w]) / [dict get $dummy nf]}]
    set l [dict get $dummy l]
    set lines [list "xdut VDD 0 VTUNE IBIAS 0 0 0 0 O4P O4N pmilfd4_core"]
    lappend lines "* stage 4 carries the load of the other stages"
    for {set k 1} {$k <= [dict get $dummy nf]} {incr k} {
        lappend lines "xload4p_$k 0 O4P 0 0 sky130_fd_pr__nfet_01v8 l=$l w=$w"
        lappend lines "xload4n_$k 0 O4N 0 0 sky130_fd_pr__nfet_01v8 l=$l w=$w"
    }
    return [join $lines \n]
}

# supplies of a bench: IBIAS comes from a rail of its own, so that the
# current of VDD is the core's alone
proc gilds::bench::sources {vdd vtune {supply ""}} {
    if {$supply eq ""} {
        set supply "{$vdd}"
    }
    return [join [list "vdd VDD 0 $supply" "vtune VTUNE 0 {$vtune}" {vbias rail 0 {vdd}} {ibias rail IBIAS {ibias}}] \n]
}

# a triangle of current out of node from and into node to; ngspice reads a
# pulse width of 0 as the stop time, so the kick is written as a PWL
proc gilds::bench::triangle {name from to peak} {
    variable kick
    dict with kick {
        set top [expr {$delay_ps + $edge_ps}]
        set end [expr {$delay_ps + 2 * $edge_ps}]
        return "$name $from $to pwl(0 0 ${delay_ps}p 0 ${top}p $peak ${end}p 0)"
    }
}

proc gilds::bench::kick {{peak ""}} {
    variable kick
    if {$peak eq ""} {
        set peak [dict get $kick amp_ua]u
    }
    triangle ikick xdut.o1n xdut.o1p $peak
}

# control lines that time one run and set ok, freq_ghz, core_ma, tfull_ns,
# vtune_now, amp_v and offset_mv; a run dict with settle times count cycles
# from settle cycles after full swing, and one without it times the first
# count cycles of its last tail_ns
proc gilds::bench::measure {what {run ""}} {
    variable observe
    if {$run eq ""} {
        set run $gilds::bench::run
    }
    set view [dict get $observe $what]
    set from [expr {[dict get $run stop_ns] - [dict get $run tail_ns]}]
    if {[dict exists $run settle]} {
        set first [dict get $run settle]
        set mark {$&tfull}
    } else {
        set first 1
        set mark ${from}n
    }
    set last [expr {$first + [dict get $run count]}]
    return [string map [list \
        @stop [dict get $run stop_ns] @step [dict get $run step_ps] @from $from \
        @start [dict get $run start_ns] @first $first @mark $mark \
        @last $last @count [dict get $run count] \
        @signal [dict get $view signal] @level [dict get $view level] @least [dict get $view least] \
    ] {
  tran @stepp @stopn
  let seen = @signal
  set ok = 1
  let tfull = -1
  let ta = -1
  let tb = -1
  meas tran top max seen from=@fromn to=@stopn
  meas tran bottom min seen from=@fromn to=@stopn
  let amp = (top - bottom) / 2
  let full = @level + 0.8 * amp
  if amp < @least
    set ok = 0
  else
    meas tran tfull when seen=$&full rise=1
  end
  if tfull < 0 | tfull > @startn
    set ok = 0
  else
    meas tran ta when seen=@level rise=@first td=@mark
    meas tran tb when seen=@level rise=@last td=@mark
    if tb < 0
      set ok = 0
    end
  end
  if $ok = 1
    let freq = @count / (tb - ta) / 1e9
    meas tran iavg avg i(vdd) from=$&ta to=$&tb
    meas tran vtnow avg v(VTUNE) from=$&ta to=$&tb
    meas tran dcoff avg seen from=$&ta to=$&tb
    let ma = -iavg * 1e3
    let offmv = abs(dcoff) * 1e3
    set freq_ghz = "$&freq"
    set core_ma = "$&ma"
    let tfn = tfull * 1e9
    set tfull_ns = "$&tfn"
    set vtune_now = "$&vtnow"
    set amp_v = "$&amp"
    set offset_mv = "$&offmv"
  end}]
}

proc gilds::bench::header {title} {
    return "* $title, generated by gilds benches from designs/pmilfd4.sized.tcl; do not edit"
}

proc gilds::bench::tuning {design} {
    set lines [list [header "pmilfd4_core tuning bench"]]
    lappend lines {.param point=0 push=0 at1g=0 frac1g=0.5}
    lappend lines {.param vtune_set={vtune_lo + (vtune_hi - vtune_lo) * (at1g > 0.5 ? frac1g : point / 6)}}
    lappend lines [sources {vdd + push * vstep} vtune_set]
    lappend lines [dut $design]
    lappend lines [kick]
    lappend lines {.control}
    lappend lines {set dead = 0
set fmin = 1e9
set fmax = 0
set imax = 0
set tslow = 0
set found = 0
set fprev = 0
set xprev = 0}
    lappend lines "* VTUNE sweep of seven points"
    lappend lines {foreach k 0 1 2 3 4 5 6
  alterparam point = $k
  reset}
    lappend lines [measure core]
    lappend lines {  if $ok = 0
    set dead = 1
    echo "tuning: VTUNE point $k gives no full swing within the run, which voids the sweep"
  else
    echo "tuning: point $k vtune $vtune_now V, $freq_ghz GHz, $core_ma mA, amplitude $amp_v V, full swing at $tfull_ns ns"
    echo "point_ghz_$k = $freq_ghz"
    if $freq_ghz < $fmin
      set fmin = $freq_ghz
    end
    if $freq_ghz > $fmax
      set fmax = $freq_ghz
    end
    if $core_ma > $imax
      set imax = $core_ma
    end
    if $tfull_ns > $tslow
      set tslow = $tfull_ns
    end
    let x = $k / 6
    let side = ($fprev - 1) * ($freq_ghz - 1)
    if $found = 0 & $k > 0 & side <= 0 & $freq_ghz <> $fprev
      let frac = $xprev + (1 - $fprev) / ($freq_ghz - $fprev) * (x - $xprev)
      set frac1g = "$&frac"
      set found = 1
    end
    set fprev = $freq_ghz
    set xprev = "$&x"
  end
end}
    lappend lines "* supply pushing at the 1 GHz point"
    lappend lines {set pushed = 0
if $dead = 0 & $found = 1
  alterparam at1g = 1
  alterparam frac1g = $frac1g
  set pushed = 1
  set fnear = 0
  set fworst = 0
  foreach p 0 -1 1
    alterparam push = $p
    reset}
    lappend lines [string map {"\n  " "\n    "} [measure core]]
    lappend lines {    if $ok = 0
      set pushed = 0
      echo "tuning: no full swing with VDD moved by $p steps"
    else
      echo "tuning: push $p, vtune $vtune_now V, $freq_ghz GHz"
      if $p = 0
        set fnear = $freq_ghz
        set vt1g = $vtune_now
      else
        let change = abs($freq_ghz - $fnear) / $fnear * 100
        if change > $fworst
          set fworst = "$&change"
        end
      end
    end
  end
end}
    lappend lines "* figures, failing values where the sweep is void"
    lappend lines {if $dead = 1
  echo "fmin_ghz = 99"
  echo "fmax_ghz = 0"
  echo "core_ma_max = 99"
  echo "start_ns = 99"
  echo "vtune_1g = 0"
  echo "push_pct = 99"
else
  echo "fmin_ghz = $fmin"
  echo "fmax_ghz = $fmax"
  echo "core_ma_max = $imax"
  echo "start_ns = $tslow"
  if $pushed = 1
    echo "vtune_1g = $vt1g"
    echo "push_pct = $fworst"
  else
    echo "tuning: 1.0 GHz is not inside the sweep or a pushed run failed, so pushing is not measured"
    echo "vtune_1g = 0"
    echo "push_pct = 99"
  end
end
.endc
.end}
    return [join $lines \n]\n
}

# start-up from the kick alone at both ends of the VTUNE span, with the
# size of the kick read at its end
proc gilds::bench::startup {design} {
    variable kick
    set end [expr {[dict get $kick delay_ps] + 2 * [dict get $kick edge_ps]}]
    set lines [list [header "pmilfd4_core start-up bench"]]
    lappend lines {.param point=0}
    lappend lines [sources vdd {vtune_lo + (vtune_hi - vtune_lo) * point}]
    lappend lines [dut $design]
    lappend lines [kick]
    lappend lines {.control}
    lappend lines {foreach k 0 1
  alterparam point = $k
  reset}
    lappend lines [measure core]
    lappend lines [string map [list @end $end] {  let stage1 = v(xdut.o1p) - v(xdut.o1n)
  meas tran kick find stage1 at=@endp
  let kmv = abs(kick) * 1e3
  if $ok = 1
    let cycles = $tfull_ns * $freq_ghz
    echo "start_cycles_$k = $&cycles"
    echo "kick_mv_$k = $&kmv"
  else
    echo "startup: no full swing at VTUNE end $k"
    echo "start_cycles_$k = 999"
    echo "kick_mv_$k = $&kmv"
  end
end
.endc
.end}]
    return [join $lines \n]\n
}

# operating point at rest at both ends of the VTUNE span; bench copies of
# M5, M6 and M1 to M4, driven with the voltages of their nets, give the
# saturation voltage that the extracted netlist, which renames its devices,
# cannot report
proc gilds::bench::headroom {design} {
    set inject [dict get $design inject]
    set tail [dict get $design tail]
    set lines [list [header "pmilfd4_core headroom bench"]]
    lappend lines {.param point=0}
    lappend lines [sources vdd {vtune_lo + (vtune_hi - vtune_lo) * point}]
    lappend lines [dut $design]
    foreach {probe gate drain source size} [list \
            m5 g5 sa 0 $inject m6 g6 sb 0 $inject \
            m1 g1 t1 sa $tail m2 g2 t2 sb $tail m3 g3 t3 sa $tail m4 g4 t4 sb $tail] {
        set w [expr {double([dict get $size w]) / [dict get $size nf]}]
        lappend lines "eg$probe g$probe 0 xdut.$gate 0 1"
        lappend lines "ed$probe d$probe 0 xdut.$drain 0 1"
        if {$source eq "0"} {
            set node 0
        } else {
            lappend lines "es$probe s$probe 0 xdut.$source 0 1"
            set node s$probe
        }
        lappend lines "xprobe$probe d$probe g$probe $node 0 sky130_fd_pr__nfet_01v8 l=[dict get $size l] w=$w"
    }
    lappend lines {.control
set inject = 1e9
set ring = 1e9
foreach k 0 1
  alterparam point = $k
  reset
  op
  let m5 = v(xdut.sa) - @m.xprobem5.msky130_fd_pr__nfet_01v8[vdsat]
  let m6 = v(xdut.sb) - @m.xprobem6.msky130_fd_pr__nfet_01v8[vdsat]
  let m1 = v(xdut.t1) - v(xdut.sa) - @m.xprobem1.msky130_fd_pr__nfet_01v8[vdsat]
  let m2 = v(xdut.t2) - v(xdut.sb) - @m.xprobem2.msky130_fd_pr__nfet_01v8[vdsat]
  let m3 = v(xdut.t3) - v(xdut.sa) - @m.xprobem3.msky130_fd_pr__nfet_01v8[vdsat]
  let m4 = v(xdut.t4) - v(xdut.sb) - @m.xprobem4.msky130_fd_pr__nfet_01v8[vdsat]
  let low = min(m5, m6)
  let lowring = min(min(m1, m2), min(m3, m4))
  let sav = v(xdut.sa)
  let tv = v(xdut.t1)
  let vlgv = v(xdut.vlg)
  let vb2v = v(xdut.vb2)
  let ma = -i(vdd) * 1e3
  echo "headroom: VTUNE end $k, sa $&sav V, t1 $&tv V, vlg $&vlgv V, vb2 $&vb2v V, M5 $&m5 V and M6 $&m6 V above saturation, M1 to M4 at least $&lowring V, $&ma mA at rest"
  if low < $inject
    set inject = "$&low"
  end
  if lowring < $ring
    set ring = "$&lowring"
  end
end
let injectmv = $inject * 1e3
let ringmv = $ring * 1e3
echo "m56_margin_mv = $&injectmv"
echo "tail_margin_mv = $&ringmv"
.endc
.end}
    return [join $lines \n]\n
}

# a choice among the starts by the value of parameter start
proc gilds::bench::pick {key} {
    variable starts
    set text 0
    for {set k [expr {[llength $starts] - 1}]} {$k >= 0} {incr k -1} {
        set text "start == $k ? [dict get [lindex $starts $k] $key] : $text"
    }
    return "{$text}"
}

# free-running from each start at both ends and the middle of VTUNE: the
# spread of the final frequencies at each point and the largest offset
proc gilds::bench::states {design} {
    variable kicked
    variable ramped
    variable starts
    variable kick
    variable ramp_ns
    set begin [dict get $kick delay_ps]
    set settled [expr {$begin + 1000 * $ramp_ns}]
    set lines [list [header "pmilfd4_core start-state bench"]]
    lappend lines {.param point=0 start=0}
    lappend lines ".param kick_diff=[pick diff] kick_common=[pick common] vdd_ramp=[pick ramp]"
    lappend lines [sources vdd {vtune_lo + (vtune_hi - vtune_lo) * point / 2} \
        "pwl(0 {vdd * (1 - vdd_ramp)} ${begin}p {vdd * (1 - vdd_ramp)} ${settled}p {vdd})"]
    lappend lines [dut $design]
    lappend lines [kick {{kick_diff * 1u}}]
    lappend lines [triangle ikickp xdut.o1p 0 {{kick_common * 1u}}]
    lappend lines [triangle ikickn xdut.o1n 0 {{kick_common * 1u}}]
    lappend lines {.control}
    lappend lines {set dead = 0
set spread = 0
set offset = 0}

    # kicked and ramped starts, each group with its own run
    set groups {}
    for {set k 0} {$k < [llength $starts]} {incr k} {
        dict lappend groups [expr {[dict get [lindex $starts $k] ramp] ? "ramped" : "kicked"}] $k
    }
    lappend lines "* [llength $starts] starts at each of three VTUNE points"
    lappend lines {foreach p 0 1 2
  alterparam point = $p
  set fmin = 1e9
  set fmax = 0
  set fsum = 0}
    dict for {group indices} $groups {
        lappend lines "  foreach s $indices
    if \$dead = 1
      break
    end
    alterparam start = \$s
    reset"
        lappend lines [string map {"\n  " "\n    "} [measure core [set $group]]]
        lappend lines {    if $ok = 0
      set dead = 1
      echo "states: start $s at VTUNE point $p gives no full swing within the run, which voids the bench"
    else
      echo "states: point $p start $s vtune $vtune_now V, $freq_ghz GHz, offset $offset_mv mV, full swing at $tfull_ns ns"
      if $freq_ghz < $fmin
        set fmin = $freq_ghz
      end
      if $freq_ghz > $fmax
        set fmax = $freq_ghz
      end
      let total = $fsum + $freq_ghz
      set fsum = "$&total"
      if $offset_mv > $offset
        set offset = $offset_mv
      end
    end
  end}
    }
    lappend lines [string map [list @n [llength $starts]] {  if $dead = 1
    break
  end
  let here = ($fmax - $fmin) / ($fsum / @n) * 100
  echo "states: VTUNE point $p spread $&here %"
  if here > $spread
    set spread = "$&here"
  end
end}]
    lappend lines "* figures, failing values where a start did not oscillate"
    lappend lines {if $dead = 1
  echo "state_spread_pct = 99"
  echo "state_offset_mv = 999"
else
  echo "state_spread_pct = $spread"
  echo "state_offset_mv = $offset"
end
.endc
.end}
    return [join $lines \n]\n
}

# free-running at one VTUNE: frequency, and the phase of the second
# harmonic at each tail node and each tail-ring gate against tail node t1
proc gilds::bench::order {design vtune} {
    set lines [list [header "pmilfd4_core 2f ring phase order"]]
    lappend lines [sources vdd $vtune]
    lappend lines [dut $design]
    lappend lines [kick]
    lappend lines {.control
tran 10p 30n
let seen = v(O4P) - v(O4N)
meas tran ta when seen=0 rise=10
meas tran tb when seen=0 rise=20
let freq = 10 / (tb - ta)
let ghz = freq / 1e9
echo "freq_ghz = $&ghz"
fourier $&freq v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
.endc
.end}
    return [join $lines \n]\n
}
