set design [gilds::design::read [file join $root designs pmilfd4.sized.tcl]]
set deck [gilds::bench::lock $design $bench]
set standin [read_text [file join $root tests cases standin_lock.spice]]

# numbers of the bench and of the test conditions
set input [dict get $gilds::bench::inputs $bench]
set n [dict get $input n]
set centre [dict get $input centre]
set reach [dict get $input reach]
set edge_runs [dict get $gilds::bench::lock edge]
set step [expr {$centre * $reach / 2.0 ** $edge_runs}]
set resolution [expr {[dict get $gilds::bench::lock drift] / double([dict get $gilds::bench::lock count] * $n)}]
set conditions [gilds::sim::corner_params tt]
set swing [expr {2 * [dict get $conditions [dict get $input amp]]}]
set vtune_lo [dict get $conditions vtune_lo]
set vtune_hi [dict get $conditions vtune_hi]
set last [expr {($vtune_hi - $vtune_lo) / 2.0 ** [dict get $gilds::bench::lock search]}]
set first [expr {($vtune_lo + $vtune_hi) / 2}]

proc row_limit {path name key} {
    set text [read_text [file join $::root $path]]
    foreach block [split [string map {{[[spec]]} \x01} $text] \x01] {
        if {[regexp "\nname = \"$name\"\n" $block] && [regexp "\n$key = (-?\[0-9.\]+)" $block -> value]} {
            return $value
        }
    }
    error "$path has no $key for row $name"
}
set range_min [row_limit signoff/pmilfd4.limits.toml ${bench}_lock_range min]
set centre_min [row_limit signoff/pmilfd4.toml ${bench}_centre min]
set centre_max [row_limit signoff/pmilfd4.toml ${bench}_centre max]

proc standin {args} {
    fill $::standin [list f0 1.0 slope 0 pull 0 ain $::swing amp 0.3 ramp_ns 0.2 \
        kinj 0 mdiv $::n kinj2 0 mdiv2 [expr {$::n + 0.5}] push 0 jumpdown 0 jumpup 0 shift 0] $args
}

# injection that gives a lock range of plus or minus half (Hz, at the input)
proc strength {half ratio} {
    expr {2.0 * $half / ($ratio * $::swing)}
}

# a stand-in without tuning slope whose true input edges are low and high
proc between {low high args} {
    standin f0 [expr {($low + $high) / 2 / $::n / 1e9}] kinj [strength [expr {($high - $low) / 2}] $::n] {*}$args
}

# a stand-in with a tuning slope in GHz/V, the centre locked exactly at
# VTUNE vexact and a lock range of plus or minus half
proc tuned {slope vexact half args} {
    standin f0 [expr {$::centre / $::n / 1e9 - $slope * ($vexact - 0.3)}] slope $slope \
        kinj [strength $half $::n] {*}$args
}

# true edges halfway between the frequencies that the edge bisection tries
proc above {j} {
    expr {$::centre + ($j + 0.5) * $::step}
}
proc below {j} {
    expr {$::centre - ($j + 0.5) * $::step}
}

# the runs echoed by the bench, each as a dict
proc runs {output} {
    set pattern [string map [list @bench $::bench] {^@bench: vtune (\S+) V, input (\S+) GHz, ratio (\S+) over (\d+) cycles, (\d+) off by over \S+ of \d+, drift (\S+) input periods, locked (\d)$}]
    set result {}
    foreach {line vtune freq ratio got bad drift locked} [regexp -all -inline -line $pattern $output] {
        lappend result [dict create vtune $vtune input $freq ratio $ratio got $got bad $bad drift $drift locked $locked]
    }
    return $result
}

proc measure {netlist} {
    lassign [run_bench $::deck $netlist] figures output
    set result [dict create output $output runs [runs $output]]
    foreach name {lock_lo_ghz lock_hi_ghz lock_range_pct centre_pct vtune_lock window_lo_v window_hi_v} {
        if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 1} {
            error "the bench printed no single $name:\n[string range $output end-3000 end]"
        }
        dict set result $name [lindex [dict get $figures $name] 0]
    }
    return $result
}

# the run of the bench at input freq (Hz), or an empty dict
proc run_at {result freq} {
    foreach run [dict get $result runs] {
        if {abs([dict get $run input] * 1e9 - $freq) < 1e4} {
            return $run
        }
    }
    return {}
}

proc any_locked {result} {
    foreach run [dict get $result runs] {
        if {[dict get $run locked]} {
            return 1
        }
    }
    return 0
}

proc failing {result} {
    set values {}
    foreach name {lock_lo_ghz lock_hi_ghz lock_range_pct centre_pct vtune_lock window_lo_v window_hi_v} {
        lappend values [dict get $result $name]
    }
    expr {$values eq {0 0 0 99 0 0 0}}
}

# lock runs of the bench's own lock test at VTUNE fraction x, one for each
# input frequency
proc single {netlist x freqs} {
    set text [string range $::deck 0 [string first ".control" $::deck]-1]
    append text ".control\nset x = $x\nforeach f $freqs\n[gilds::bench::lockrun $::bench $::n]\nend\n.endc\n.end\n"
    lassign [run_bench $text $netlist] figures output
    runs $output
}

# what the bench must print for true edges low and high at the middle of
# its window: each edge tried at the end of its bracket and, where that does
# not lock, by bisection with an exact lock test, each moved inward by the
# resolution; a run within 0.45 of a step of an edge may go either way, so a
# case that makes one is set up wrongly. That holds for the rf4 bench; at the
# rf2 bench's step the lock test passed a run half a step outside an edge
# (tests/rf2.test), so its range cases do not use this model
proc expected {low high} {
    global centre reach step edge_runs resolution
    set edges {}
    foreach {edge far sense} [list $high [expr {$centre * (1 + $reach)}] 1 $low [expr {$centre * (1 - $reach)}] -1] {
        set good $centre
        set bad $far
        set end 0
        set tries [list $far]
        for {set k 0} {$k <= $edge_runs} {incr k} {
            set f [expr {$k == 0 ? $far : ($good + $bad) / 2}]
            if {abs($f - $edge) < 0.45 * $step} {
                error "a run at [expr {$f / 1e9}] GHz lies too near the edge at [expr {$edge / 1e9}] GHz"
            }
            if {($edge - $f) * $sense > 0} {
                set good $f
                if {$k == 0} {
                    set end 1
                    break
                }
            } else {
                set bad $f
            }
        }
        lappend edges $good $end
    }
    lassign $edges ea highend la lowend
    set upper [expr {$ea * (1 - $resolution)}]
    set lower [expr {$la * (1 + $resolution)}]
    set middle [expr {($upper + $lower) / 2}]
    dict create lo [expr {$lower / 1e9}] hi [expr {$upper / 1e9}] \
        range [expr {($upper - $lower) / $middle * 100}] \
        centre [expr {($middle - $centre) / ($upper - $lower) * 100}] \
        highend $highend lowend $lowend
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# printed edges, range and centre against the exact edge bisection
proc as_expected {result low high} {
    set model [expected $low $high]
    list [close_to [dict get $result lock_lo_ghz] [dict get $model lo] 1e-5] \
        [close_to [dict get $result lock_hi_ghz] [dict get $model hi] 1e-5] \
        [close_to [dict get $result lock_range_pct] [dict get $model range] 1e-3] \
        [close_to [dict get $result centre_pct] [dict get $model centre] 1e-3]
}

# a printed edge lies inside its true edge and by no more than a step and
# the resolution
proc inside {result low high} {
    set hi [expr {[dict get $result lock_hi_ghz] * 1e9}]
    set lo [expr {[dict get $result lock_lo_ghz] * 1e9}]
    list [expr {$hi < $high}] [expr {$hi > $high - $::step - $::resolution * $high}] \
        [expr {$lo > $low}] [expr {$lo < $low + $::step + $::resolution * $low}]
}

proc true_range {low high} {
    expr {($high - $low) / (($high + $low) / 2) * 100}
}

proc true_centre {low high} {
    expr {(($low + $high) / 2 - $::centre) / ($high - $low) * 100}
}

# how far centre_pct may print from true_centre when each edge comes in by
# up to a step and the resolution
proc centre_tolerance {low high} {
    set margin [expr {$::step + $::resolution * $high}]
    set range [expr {$high - $low - 2 * $margin}]
    expr {($margin / 2 + abs([true_centre $low $high]) / 100 * 2 * $margin) / $range * 100}
}

