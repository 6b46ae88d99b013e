namespace eval gilds::bench {
    namespace export tuning startup headroom order states lock

    # a run of one VTUNE point: full swing (80 % of the amplitude over the
    # last tail_ns) must come by start_ns, then settle cycles pass before
    # count cycles are timed; an amplitude below least is no oscillation.
    # The 20 ps step moved every tuning figure of the extracted core by under
    # 0.4 % of its limit at all five corners against 10 ps (doc/budget.md)
    variable run {stop_ns 30 step_ps 20 start_ns 15 tail_ns 6 settle 4 count 6}

    # start kick into o1p and out of o1n, a triangle of 0.2 uA and 20 ps
    # (2 aC), which moves the stage 1 outputs apart by under 1 mV
    variable kick {amp_ua 0.2 delay_ps 100 edge_ps 10}

    # runs of the start-state bench: full swing by start_ns, then the
    # frequency and offset over count cycles in the last tail_ns, which
    # holds count + 1 cycles of a ring at 0.4 GHz (the extracted core runs
    # at 0.47 GHz at the slow end of ff_cold); the bias of the tail gates
    # settles through 57 kOhm for about 100 ns after a VDD ramp, so a
    # ramped start runs longer than a kicked one, and the 20 ps step moved
    # the figures at tt by under 1 % of their limits
    variable kicked {stop_ns 43 step_ps 20 start_ns 20 tail_ns 15 count 5}
    variable ramped {stop_ns 153 step_ps 20 start_ns 60 tail_ns 15 count 5}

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

proc gilds::bench::dut {design {inputs "0 0 0 0"}} {
    set lines [list "xdut VDD 0 VTUNE IBIAS $inputs O4P O4N pmilfd4_core"]
    lappend lines "* stage 4 drives the shifter's receivers, on a supply of their own as in the top cell"
    lappend lines [stage4 $design]
    return [join $lines \n]
}

# the load of O4P and O4N, each net and instance name after a prefix
proc gilds::bench::stage4 {design {prefix ""}} {
    set lines [list "v${prefix}load ${prefix}VDDO 0 {vdd}"]
    foreach {port side} {O4P p O4N n} {
        set k ${prefix}4$side
        lappend lines [gilds::netlist::receiver $design ${prefix}$port $k ${prefix}dg4$side ${prefix}dm4$side ${prefix}dq4$side ${prefix}VDDO 0]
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

# the lock benches: a run lasts start_ns and settle plus count plus one
# cycles of the divided input; the lock test counts settle cycles from the
# first full-swing crossing and then needs each of count intervals to be n
# input periods within tolerance and the phase to move by under drift input
# periods over them. An input one edge step (0.16 %) outside a lock edge
# creeps by at least 0.05 input periods over 10 cycles of an output up to
# 1.2 GHz, which fails it, and the test passes inputs up to drift / (count
# n), 0.0625 %, outside an edge, so each edge is reported that far inward
namespace eval gilds::bench {
    variable lock {step_ps 20 start_ns 8 tail_ns 4 settle 10 count 10 tolerance 0.01 drift 0.025 search 5 edge 7}

    # the VTUNE search and each end of its window resolve the span to one
    # part in 2^search; each input edge first tries the end of its bracket,
    # reach of the centre away, and where that does not lock takes edge runs
    # of bisection between the centre and that end
    #
    # ends 1 makes each end of the VTUNE window first try the last point
    # that its bisection reaches if every run locks, the end of the search
    # span, and stop there if it locks; a window that lies inside the span
    # pays one run more. The RF2 window spans the whole search at every
    # corner, and the RF4 window does not
    variable inputs {
        rf4 {n 4 centre 4e9 reach 0.2 amp rf4_amp nodes {RF4P RF4N 0 0} ends 0}
        rf2 {n 2 centre 2e9 reach 0.35 amp rf2_amp nodes {0 0 RF2P RF2N} ends 1}
    }

    # the supply step: VDD steps down once the lock test has passed and back
    # up window output cycles later, and the lock test runs again over the
    # last cycles of each window; a run that slips or ends a window unlocked
    # moves VTUNE toward the middle of the lock window by move (V), at most
    # moves times; move is a quarter of the narrowest VTUNE window of RF4
    # lock that gilds predict gives over the corners (0.208 V at ff_hot),
    # rounded down to 5 mV, which the test predict-vstep-move holds
    variable supply {window 200 last 20 moves 2 move 0.05}
}

# one run of a lock bench at VTUNE fraction $x and input $f, as long as the
# lock test needs
proc gilds::bench::lockrun {name n} {
    variable lock
    dict with lock {
        set text [string map [list @n $n @step $step_ps @start $start_ns @settle $settle @count $count] {  alterparam vfrac = $x
  alterparam fin = $f
  reset
  let stopnow = @start * 1e-9 + (@settle + @count + 1) * @n / $f
  set stoptime = "$&stopnow"
  tran @stepp $stoptime
  let tend = $stoptime}]
    }
    return $text\n[locktest $name $n]
}

# the lock test of the run just made, with its amplitude read over the
# tail_ns before tend: it sets the vectors alive, locked, slow (the output
# slower than the input over n), vnow, ratio, drift and tprev, the time of
# the last crossing read; vectors made after a tran belong to its plot and
# vanish at the next one, so a search keeps its state in variables
proc gilds::bench::locktest {name n} {
    variable lock
    variable observe
    set view [dict get $observe core]
    dict with lock {
        set rises {}
        for {set k [expr {$settle + 1}]} {$k <= $settle + $count} {incr k} {
            lappend rises $k
        }
        return [string map [list @name $name @n $n @start $start_ns @tail $tail_ns \
            @settle $settle @count $count @rises $rises @tolerance $tolerance @drift $drift \
            @signal [dict get $view signal] @least [dict get $view least]] {  let tin = 1 / $f
  let from = tend - @tail * 1e-9
  let seen = @signal
  let alive = 1
  let locked = 0
  let slow = 1
  let ratio = 0
  let drift = 0
  let got = 0
  let bad = 0
  let tfull = -1
  let t0 = -1
  let tprev = -1
  meas tran top max seen from=$&from to=$&tend
  meas tran bottom min seen from=$&from to=$&tend
  meas tran vnow avg v(VTUNE) from=0 to=$&tend
  let amp = (top - bottom) / 2
  let full = 0.8 * amp
  if amp < @least
    let alive = 0
  else
    meas tran tfull when seen=$&full rise=1
  end
  if tfull < 0 | tfull > @start * 1e-9
    let alive = 0
  end
  if alive = 1
    meas tran t0 when seen=0 rise=@settle td=$&tfull
  end
  if t0 > 0
    let tprev = t0
    foreach rise @rises
      let tc = -1
      meas tran tc when seen=0 rise=$rise td=$&tfull
      if tc < 0
        break
      end
      let got = got + 1
      if abs(tc - tprev - @n * tin) > @tolerance * @n * tin
        let bad = bad + 1
      end
      let tprev = tc
    end
  end
  if got > 0
    let ratio = (tprev - t0) / got / tin
    let drift = (tprev - t0 - got * @n * tin) / tin
    if drift < 0
      let slow = 0
    end
    if got = @count & bad = 0 & abs(drift) < @drift
      let locked = 1
    end
  end
  let fghz = $f / 1e9
  echo "@name: vtune $&vnow V, input $&fghz GHz, ratio $&ratio over $&got cycles, $&bad off by over @tolerance of @n, drift $&drift input periods, locked $&locked"}]
    }
}

# the VTUNE search at the centre frequency, a bisection directed by the
# ratio: it leaves found, x and vfound where a run locks, and sets fail
# where the first run gives no full swing or no run locks
proc gilds::bench::search {name n centre} {
    variable lock
    set map [list @name $name @n $n @centre $centre @search [dict get $lock search]]
    set text [string map $map {set found = 0
set steps = 0
set a = 0
set b = 1
set f = @centre
while $steps < @search
  let value = ($a + $b) / 2
  set x = "$&value"
  let value = $steps + 1
  set steps = "$&value"
  let value = $runs + 1
  set runs = "$&value"}]
    append text \n[lockrun $name $n]\n
    append text [string map $map {  if alive = 0
    echo "@name: no full swing within the start allowance at VTUNE $&vnow V, so the search has no direction and nothing is measured"
    set fail = 1
    break
  end
  if locked = 1
    set found = 1
    set vfound = "$&vnow"
    break
  end
  if slow = 1
    set a = $x
  else
    set b = $x
  end
end
if $fail = 0 & $found = 0
  echo "@name: no VTUNE of the search locks by @n, the last ratio seen was $&ratio"
  set fail = 1
end}]
}

# the input sources and the core of a bench driven at one port pair
proc gilds::bench::driven {design input} {
    dict with input {}
    lassign $nodes p1 n1 p2 n2
    set plus [expr {$p1 ne "0" ? $p1 : $p2}]
    set minus [expr {$n1 ne "0" ? $n1 : $n2}]
    join [list "vinp $plus 0 sin(0 {$amp} {fin})" "vinn $minus 0 sin(0 {-$amp} {fin})" \
        [dut $design [join $nodes]] [kick]] \n
}

# a lock bench: the VTUNE window of the centre frequency by a bisection
# directed by the ratio, then both input edges at its middle
proc gilds::bench::lock {design name} {
    variable lock
    variable inputs
    set input [dict get $inputs $name]
    dict with input {}
    set lines [list [header "pmilfd4_core $name lock bench"]]
    lappend lines ".param vfrac=0.5 fin=$centre"
    lappend lines [sources vdd {vtune_lo + (vtune_hi - vtune_lo) * vfrac}]
    lappend lines [driven $design $input]
    lappend lines {.control}
    dict with lock {
        set map [list @name $name @n $n @centre $centre @reach $reach @search $search @edge $edge \
            @count $count @drift $drift]
        lappend lines {set fail = 0
set runs = 0}
        lappend lines "* VTUNE search"
        lappend lines [search $name $n $centre]
        # x keeps the search's last run, where the window ends start when
        # the search has locked; resetting it here started both ends from
        # the middle of the span when the lock came at a later search run
        lappend lines [string map $map {set part = 9
set k = 0
set wsteps = 0
set wa = 0
set wb = 0
set ua = 0
set ub = 0
set xwork = 0.5
set vwork = 0
set vlo = 0
set vhi = 0
if $found = 1
  set wa = $a
  set wb = $x
  set vlo = $vfound
  set ua = $x
  set ub = $b
  set vhi = $vfound
  set xwork = $x
  set vwork = $vfound
  let counted = @search - $steps
  set wsteps = "$&counted"
  set part = 1
end
set ea = @centre
let value = @centre * (1 + @reach)
set eb = "$&value"
set la = @centre
let value = @centre * (1 - @reach)
set lb = "$&value"
set highend = 0
set lowend = 0
set tried = 0}]
        lappend lines "* window ends, centre and edges, a run each time round"
        lappend lines [string map $map {while $part < 9
  if $part = 1 & $k >= $wsteps
    set part = 2
    set k = 0
  end
  if $part = 2 & $k >= $wsteps
    set part = 3
  end}]
        # the two window ends each try the middle of their bracket; with ends
        # 1 the first run of each tries the end of the search span instead
        set first_try [expr {$ends ? {    if $k = 0 & $tried = 0
      let value = $@bad + ($@good - $@bad) / 2 ^ $wsteps
    end
} : ""}]
        foreach {part low high bad good} {1 wa wb wa wb 2 ua ub ub ua} {
            lappend lines [string map [list @part $part @low $low @high $high @bad $bad @good $good] \
                [string map [list @try $first_try] {  if $part = @part
    let value = ($@low + $@high) / 2
@try    set x = "$&value"
  end}]]
        }
        lappend lines [string map $map {  if $part = 3
    let value = ($wb + $ua) / 2
    set x = "$&value"
    set f = @centre
  end
  if $part = 4
    set x = $xwork
    let value = ($ea + $eb) / 2
    set f = "$&value"
    if $k = 0
      set f = $eb
    end
  end
  if $part = 5
    set x = $xwork
    let value = ($la + $lb) / 2
    set f = "$&value"
    if $k = 0
      set f = $lb
    end
  end
  let value = $runs + 1
  set runs = "$&value"}]
        lappend lines [lockrun $name $n]
        lappend lines [string map $map {  if alive = 0
    echo "@name: no full swing within the start allowance at VTUNE $&vnow V, counted as not locked"
  end
  set was = $part
  let value = $k + 1}]
        # with ends 1 a first run that locks ends its part at once, and one
        # that does not starts the bisection of the part afresh
        if {$ends} {
            set outcome [list @ongood {      if $tried = 0
        set k = $wsteps
      end
} @onbad {      if $tried = 0
        set k = 0
      end
} @after {    set tried = 1
    if $k >= $wsteps
      set tried = 0
    end
}]
        } else {
            set outcome {@ongood {} @onbad {} @after {}}
        }
        foreach {part good bad end} {1 wb wa vlo 2 ua ub vhi} {
            lappend lines [string map [list @part $part @good $good @bad $bad @end $end] \
                [string map $outcome {  if $was = @part
    set k = "$&value"
    if locked = 1
      set @good = $x
      set @end = "$&vnow"
@ongood    else
      set @bad = $x
@onbad    end
@after  end}]]
        }
        lappend lines [string map $map {  if $was = 3
    if locked = 1
      set xwork = $x
      set vwork = "$&vnow"
    else
      echo "@name: the middle of the VTUNE window does not lock, so the edges are sought at the first VTUNE that locked"
    end
    set k = 0
    set part = 4
  end}]
        foreach {part good bad atend next} {4 ea eb highend 5 5 la lb lowend 9} {
            lappend lines [string map [list @part $part @good $good @bad $bad @atend $atend @next $next @edge $edge] {  if $was = @part
    set k = "$&value"
    if locked = 1
      set @good = $f
      if $k = 1
        set @atend = 1
        set k = 0
        set part = @next
      end
    else
      set @bad = $f
    end
    if $k > @edge
      set k = 0
      set part = @next
    end
  end}]
        }
        lappend lines end
        lappend lines "* figures, each edge moved inward by the resolution of the lock test"
        lappend lines [string map $map {if $fail = 0
  if $highend = 1
    echo "@name: the end of the bracket above the centre locked, so the upper edge is the end of the bracket and the range is understated"
  end
  if $lowend = 1
    echo "@name: the end of the bracket below the centre locked, so the lower edge is the end of the bracket and the range is understated"
  end
  let upper = $ea * (1 - @drift / (@count * @n))
  let lower = $la * (1 + @drift / (@count * @n))
  let middle = (upper + lower) / 2
  let span = (upper - lower) / middle * 100
  if span <= 0
    echo "@name: the lock edges lie within the resolution of the lock test of the centre"
    set fail = 1
  end
end
echo "@name: $runs runs"
if $fail = 1
  echo "lock_lo_ghz = 0"
  echo "lock_hi_ghz = 0"
  echo "lock_range_pct = 0"
  echo "centre_pct = 99"
  echo "vtune_lock = 0"
  echo "window_lo_v = 0"
  echo "window_hi_v = 0"
else
  let centre = (middle - @centre) / (upper - lower) * 100
  let upperghz = upper / 1e9
  let lowerghz = lower / 1e9
  echo "lock_lo_ghz = $&lowerghz"
  echo "lock_hi_ghz = $&upperghz"
  echo "lock_range_pct = $&span"
  echo "centre_pct = $&centre"
  echo "vtune_lock = $vwork"
  echo "window_lo_v = $vlo"
  echo "window_hi_v = $vhi"
end
.endc
.end}]
    }
    return [join $lines \n]\n
}

# the supply step bench: locked by n at the centre at the first VTUNE of the
# search that locks, VDD steps down by vstep and back up, and the phase of
# every output crossing against the input, from its locked value before the
# step, is read in input periods; a slip is a whole input period moved,
# decided at half of one, and move of the supply settings is the VTUNE step
# toward the middle of the lock window
proc gilds::bench::vstep {design} {
    variable lock
    variable inputs
    variable supply
    set input [dict get $inputs rf4]
    set n [dict get $input n]
    set centre [dict get $input centre]
    set period [expr {$n / $centre}]
    dict with lock {}
    dict with supply {}
    set down [format %.6g [expr {$start_ns * 1e-9 + ($settle + $count + 1) * $period}]]
    set up [format %.6g [expr {$down + $window * $period}]]
    set stop [format %.6g [expr {$up + ($window + 1) * $period}]]
    set first [expr {$settle + $count}]
    set most [expr {$first + 2 * $window + 40}]
    set failing [expr {2 * $window * $n}]
    set period [format %.6g $period]

    set lines [list [header "pmilfd4_core supply step bench"]]
    lappend lines ".param vfrac=0.5 fin=$centre vshift=0"
    lappend lines [sources vdd {vtune_lo + (vtune_hi - vtune_lo) * vfrac + vshift} \
        "pwl(0 {vdd} $down {vdd} {$down + tedge} {vdd - vstep} $up {vdd - vstep} {$up + tedge} {vdd})"]
    lappend lines [driven $design $input]
    lappend lines {.control}
    lappend lines {set fail = 0
set runs = 0}
    lappend lines "* VTUNE search"
    lappend lines [search vstep $n $centre]

    set map [list @n $n @step $step_ps @stop $stop @down $down @up $up @first $first @most $most \
        @last $last @tolerance $tolerance @drift $drift @moves $moves @move $move @failing $failing \
        @period $period]
    lappend lines [string map $map {set shift = 0
set moves = 0
set done = $fail
set figure = @failing}]
    lappend lines "* runs through the step, moved toward the middle of the window at most @moves times"
    lappend lines [string map $map {while $done = 0
  alterparam vfrac = $x
  alterparam vshift = $shift
  alterparam fin = $f
  reset
  let value = $runs + 1
  set runs = "$&value"
  tran @stepp @stop
  let tend = @down}]
    lappend lines [locktest vstep $n]
    lappend lines [string map $map {  if locked = 0
    echo "vstep: not locked before the step at VTUNE $&vnow V, so no slip can be counted"
    set figure = @failing
    set done = 1
  else}]

    # crossings after the last one of the lock test, each with its phase
    lappend lines [string map $map {    let times = vector(@most) * 0
    let phase = vector(@most) * 0
    let level = 0
    let slips = 0
    let slipsdown = 0
    let sense = 0
    let worst = 0
    let last1 = 0
    let last2 = 0
    set k = @first
    let times[@first] = tprev
    while $k < @most - 1
      let value = $k + 1
      set k = "$&value"
      let tc = -1
      meas tran tc when seen=0 rise=$k td=$&tfull
      if tc < 0
        break
      end
      let times[$k] = tc
      let d = (tc - tprev - ($k - @first) * @n * tin) / tin
      let phase[$k] = d
      let now = floor(d + 0.5)
      let moved = abs(now - level)
      if moved > 0 & sense = 0
        let sense = now - level
      end
      let slips = slips + moved
      if tc <= @up
        let slipsdown = slipsdown + moved
        let last1 = $k
      else
        let last2 = $k
      end
      if abs(d) > worst
        let worst = abs(d)
      end
      let level = now
    end}]

    # the lock test over the last cycles of each window, whose last
    # crossing must come within 1.5 output periods of its end
    set rises {}
    for {set j 1} {$j <= $last} {incr j} {
        lappend rises $j
    }
    foreach {ok at from end} [list ok1 last1 $first $up ok2 last2 last1 $stop] {
        lappend lines [string map [concat [list @ok $ok @at $at @from $from @end $end @rises $rises] $map] {    let @ok = 0
    if @at - @last >= @from & @at > 0
      if times[@at] > @end - 1.5 * @period
        let @ok = 1
      end
      foreach j @rises
        let here = @at - @last + $j
        let gap = times[here] - times[here - 1]
        if abs(gap - @n * tin) > @tolerance * @n * tin
          let @ok = 0
        end
      end
      let moved = phase[@at] - phase[@at - @last]
      if abs(moved) >= @drift
        let @ok = 0
      end
    end}]
    }

    lappend lines [string map $map {    let slipsup = slips - slipsdown
    echo "vstep: VTUNE $&vnow V, $&slipsdown slips after the step down and $&slipsup after the step up, phase at most $&worst input periods from its locked value, lock test over the last @last cycles $&ok1 down and $&ok2 up"
    if slips = 0 & ok1 = 1 & ok2 = 1
      set figure = 0
      set done = 1
    else
      if slips > 0
        set figure = "$&slips"
      else
        set figure = @failing
        if ok1 = 0
          let sense = phase[last1]
        else
          let sense = phase[last2]
        end
      end
      if $moves >= @moves | sense = 0
        set done = 1
      else
        let value = $moves + 1
        set moves = "$&value"
        if sense > 0
          let value = $shift + @move
        else
          let value = $shift - @move
        end
        set shift = "$&value"
        echo "vstep: the divider lost lock through the step, so VTUNE moves by $shift V from the first VTUNE that locked"
      end
    end
  end
end}]
    lappend lines [string map $map {echo "vstep: $runs runs"
if $figure = @failing
  echo "vstep: the bench could not show lock through the step, so it prints the input periods of both windows"
else
  echo "phase_max = $&worst"
end
echo "slips = $figure"
.endc
.end}]
    return [join $lines \n]\n
}

# the shifter bench: one run at each corner of the input table, whose
# coupled inputs settle for settle cycles before the duty of each output is
# read over the count cycles from its first rise after them; a run lasts
# two cycles more, so that the last rise read falls inside it. On the
# schematic a settle of 30 cycles moved no duty by over 0.001 point, and
# the 5 ps step read every duty within 0.03 point of a 0.5 ps step at all
# five corners
namespace eval gilds::bench {
    variable shifter_run {step_ps 5 settle 10 count 20}
}

# control lines that read the duty of one output, print 0 for it where it
# does not switch once a cycle at VDDO/2, and keep the duty furthest from
# 50 % in the variables name_far and name_worst
proc gilds::bench::shifter_duty {node name period} {
    variable shifter_run
    dict with shifter_run {}
    set cycles {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend cycles $k
    }
    set map [list @node $node @name $name @from [format %.6g [expr {$settle * $period}]] \
        @last [expr {$count + 1}] @count $count @cycles $cycles @span [format %.6g [expr {$count * $period}]]]
    return [string map $map {    let first = -1
    let last = -1
    let high = 0
    let ok = 1
    meas tran first when v(@node)=$&half rise=1 td=@fromn
    meas tran last when v(@node)=$&half rise=@last td=@fromn
    if first < 0 | last < 0
      let ok = 0
      echo "shifter: @node does not rise through VDDO/2 @last times after the settle at amplitude $amplitude V and common mode $common V, so its duty is not measured"
    else
      let span = (last - first) * 1e9
      if abs(span - @span) > 0.01 * @span
        let ok = 0
        echo "shifter: @count cycles of @node take $&span ns at amplitude $amplitude V and common mode $common V, so it does not follow the input and its duty is not measured"
      end
    end
    if ok = 1
      foreach k @cycles
        let rising = -1
        let falling = -1
        meas tran rising when v(@node)=$&half rise=$k td=@fromn
        meas tran falling when v(@node)=$&half fall=$k td=$&first
        if rising < 0 | falling < 0
          let ok = 0
          echo "shifter: crossing $k of @node is not measured at amplitude $amplitude V and common mode $common V, so neither is its duty"
          break
        end
        let high = high + falling - rising
      end
    end
    if ok = 1
      let duty = high / (last - first) * 100
      set @name = "$&duty"
      let far = abs(duty - 50)
      if far > $@name_far
        set @name_far = "$&far"
        set @name_worst = "$&duty"
      end
    else
      set @name = 0
      set @name_fail = 1
    end}]
}

# the duty of OUT and OUTB and the VDDO current of the shifter alone, with
# a differential sine at the output frequency at each corner of its input
# table; amp is the differential peak amplitude, as the core benches read it
proc gilds::bench::shifter {design} {
    variable shifter_run
    set table [dict get $design shifter]
    set fin [regsub {e\+0*} [format %.6g [expr {[dict get $design targets fout_ghz] * 1e9}]] e]
    set period [expr {1e9 / $fin}]
    dict with shifter_run {}
    set from [format %.6g [expr {$settle * $period}]]
    set to [format %.6g [expr {($settle + $count) * $period}]]
    set stop [format %.6g [expr {($settle + $count + 2) * $period}]]

    set lines [list [header "cml2cmos duty cycle bench"]]
    lappend lines ".param amp=[dict get $table amp_min] cm=[dict get $table cm_min] fin=$fin"
    lappend lines {vddo VDDO 0 {vdd}}
    lappend lines {vinp INP 0 sin({cm} {amp / 2} {fin})}
    lappend lines {vinn INN 0 sin({cm} {-amp / 2} {fin})}
    lappend lines {xdut VDDO 0 INP INN OUT OUTB cml2cmos}
    lappend lines {cout OUT 0 {cload}}
    lappend lines {coutb OUTB 0 {cload}}
    lappend lines {.control}
    lappend lines {set most = 0}
    foreach name {outp outn} {
        lappend lines "set $name = 0\nset ${name}_far = -1\nset ${name}_worst = 0\nset ${name}_fail = 0"
    }

    lappend lines "* corners of the input table"
    lappend lines [string map [list @amps "[dict get $table amp_min] [dict get $table amp_max]" \
        @commons "[dict get $table cm_min] [dict get $table cm_max]" @step $step_ps @stop $stop \
        @from $from @to $to] {foreach amplitude @amps
  foreach common @commons
    alterparam amp = $amplitude
    alterparam cm = $common
    reset
    tran @stepp @stopn
    let half = mean(v(VDDO)) / 2
    meas tran supply avg i(vddo) from=@fromn to=@ton
    let ma = -supply * 1e3
    if ma > $most
      set most = "$&ma"
    end}]
    lappend lines [shifter_duty OUT outp $period]
    lappend lines [shifter_duty OUTB outn $period]
    lappend lines {    echo "shifter: amplitude $amplitude V, common mode $common V, OUT $outp %, OUTB $outn %, VDDO $&ma mA"
  end
end}

    lappend lines "* figures, the failing value 0 for an output not measured at every corner"
    lappend lines {if $outp_fail = 1
  echo "outp_pct = 0"
else
  echo "outp_pct = $outp_worst"
end
if $outn_fail = 1
  echo "outn_pct = 0"
else
  echo "outn_pct = $outn_worst"
end
echo "vddo_ma = $most"
.endc
.end}
    return [join $lines \n]\n
}

