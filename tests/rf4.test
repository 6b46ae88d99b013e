source [file join [file dirname [info script]] lib.tcl]
set bench rf4
source [file join [file dirname [info script]] lock.tcl]

test rf4-range-above "a true range that clears the edge resolution prints above the limit" -body {
    set j 0
    while {[dict get [expected [below $j] [above $j]] range] <= $range_min + 0.05} {
        incr j
    }
    set result [measure [between [below $j] [above $j]]]
    puts [format "rf4-range-above: true %.3f %%, printed %s %%" [true_range [below $j] [above $j]] [dict get $result lock_range_pct]]
    concat [as_expected $result [below $j] [above $j]] [expr {[dict get $result lock_range_pct] > $range_min}]
} -result {1 1 1 1 1}

test rf4-range-below "a true range just under the limit prints under it" -body {
    set j 0
    while {[true_range [below [expr {$j + 1}]] [above [expr {$j + 1}]]] < $range_min} {
        incr j
    }
    set result [measure [between [below $j] [above $j]]]
    puts [format "rf4-range-below: true %.3f %%, printed %s %%" [true_range [below $j] [above $j]] [dict get $result lock_range_pct]]
    concat [as_expected $result [below $j] [above $j]] [expr {[dict get $result lock_range_pct] < $range_min}]
} -result {1 1 1 1 1}

test rf4-step-outside "the lock test fails an input one edge step outside each edge and passes one inside" -body {
    set low [below 25]
    set high [above 25]
    set freqs [list [expr {$high + $step}] [expr {$low - $step}] [expr {$high - $step}] [expr {$low + $step}]]
    set result {}
    foreach run [single [between $low $high] 0.5 $freqs] {
        lappend result [dict get $run locked]
    }
    set result
} -result {0 0 1 1}

test rf4-edge-next-step "true edges a tenth of a step past the last locked runs: the next runs fail and both edges print inside" -body {
    set j 25
    set high [expr {$centre + ($j + 0.1) * $step}]
    set low [expr {$centre - ($j + 0.1) * $step}]
    set result [measure [between $low $high]]
    set next_high [run_at $result [expr {$centre + ($j + 1) * $step}]]
    set next_low [run_at $result [expr {$centre - ($j + 1) * $step}]]
    concat [inside $result $low $high] [expr {[dict size $next_high] > 0 && ![dict get $next_high locked]}] \
        [expr {[dict size $next_low] > 0 && ![dict get $next_low locked]}]
} -result {1 1 1 1 1 1}

test rf4-edge-resolution "true edges 0.3 of a step short of a run, which the lock test may pass, still print inside" -body {
    set j 25
    set high [expr {$centre + ($j + 0.7) * $step}]
    set low [expr {$centre - ($j + 0.7) * $step}]
    set result [measure [between $low $high]]
    foreach freq [list [expr {$centre + ($j + 1) * $step}] [expr {$centre - ($j + 1) * $step}]] {
        set run [run_at $result $freq]
        if {[dict size $run] > 0} {
            puts "rf4-edge-resolution: run at [dict get $run input] GHz, drift [dict get $run drift], locked [dict get $run locked]"
        }
    }
    inside $result $low $high
} -result {1 1 1 1}

test rf4-ratio-5 "a ring that locks by 5 at the first VTUNE of the search never counts as locked" -body {
    set netlist [standin f0 [expr {$centre / 5 / 1e9 - 0.5 * ($first - 0.3)}] slope 0.5 mdiv 5 kinj [strength 0.2e9 5]]
    set result [measure $netlist]
    set at_first [lindex [dict get $result runs] 0]
    list [failing $result] [any_locked $result] [close_to [dict get $at_first ratio] 5 0.01] \
        [regexp {no VTUNE of the search locks by 4, the last ratio seen was \S+} [dict get $result output]]
} -result {1 0 1 1}

test rf4-ratio-4-5 "a lock by 4.5 inside the upper bracket is not counted" -body {
    # at 0.965 GHz the first run above the centre, 4.4 GHz, locks by 4.5;
    # the by-4.5 injection moves the by-4 edges by a few MHz, so the upper
    # edge is held to a step and 3 MHz
    set low [expr {$n * 0.965e9 - 0.2e9}]
    set high [expr {$n * 0.965e9 + 0.2e9}]
    set result [measure [standin f0 0.965 kinj [strength 0.2e9 4] kinj2 [strength 0.05e9 4.5] mdiv2 4.5]]
    set probe [run_at $result [expr {$centre * (1 + $reach / 2)}]]
    set hi [expr {[dict get $result lock_hi_ghz] * 1e9}]
    list [expr {[dict size $probe] > 0}] [close_to [dict get $probe ratio] 4.5 0.01] [dict get $probe locked] \
        [expr {$hi < $high + 3e6 && $hi > $high - $step - $resolution * $high - 3e6}]
} -result {1 1 0 1}

test rf4-no-injection "a ring that never locks prints failing values and the reason" -body {
    # free-running 1.0 GHz halfway between two runs of the search
    set vexact [expr {$vtune_lo + $last * (2 ** [dict get $gilds::bench::lock search] / 2 + 0.5)}]
    set result [measure [tuned 0.5 $vexact 0]]
    list [failing $result] [any_locked $result] \
        [regexp {no VTUNE of the search locks by 4, the last ratio seen was \S+} [dict get $result output]]
} -result {1 0 1}

# a ring without injection that runs at exactly the centre over n passes the
# lock test at the first search run, and the edges then close to nothing
test rf4-free-running "a ring without injection at the centre over n at the first search run prints failing values" -body {
    set result [measure [tuned 0.5 $first 0]]
    set values {}
    foreach name {lock_lo_ghz lock_hi_ghz lock_range_pct centre_pct vtune_lock window_lo_v window_hi_v} {
        lappend values [dict get $result $name]
    }
    list $values [regexp {the lock edges lie within the resolution of the lock test of the centre} [dict get $result output]]
} -result {{0 0 0 99 0 0 0} 1}

test rf4-bracket "a range past the bracket on both sides prints the bracket and the notes" -body {
    set half [expr {1.25 * $reach * $centre}]
    set result [measure [between [expr {$centre - $half}] [expr {$centre + $half}]]]
    set model [expected [expr {$centre - $half}] [expr {$centre + $half}]]
    concat [as_expected $result [expr {$centre - $half}] [expr {$centre + $half}]] \
        [dict get $model highend] [dict get $model lowend] \
        [regexp {the end of the bracket above the centre locked, so the upper edge is the end of the bracket and the range is understated} [dict get $result output]] \
        [regexp {the end of the bracket below the centre locked, so the lower edge is the end of the bracket and the range is understated} [dict get $result output]]
} -result {1 1 1 1 1 1 1 1}

test rf4-narrow-window "a VTUNE window narrower than the last search step, between two runs, gives no lock" -body {
    set slope 1.0
    set half 0.04e9
    set width [expr {2 * $half / $n / ($slope * 1e9)}]
    set vexact [expr {$vtune_lo + $last * (2 ** [dict get $gilds::bench::lock search] / 2 + 0.5)}]
    set result [measure [tuned $slope $vexact $half]]
    list [expr {$width < $last}] [failing $result] [any_locked $result] \
        [regexp {no VTUNE of the search locks by 4} [dict get $result output]]
} -result {1 1 0 1}

test rf4-window-first "a window whose lower end is the first search run is worked at its middle" -body {
    set slope 0.5
    set half 0.16e9
    set width [expr {2 * $half / $n / ($slope * 1e9)}]
    # the first run lies 0.8 of an edge step inside the window
    set bottom [expr {$first - 0.8 * $step / $n / ($slope * 1e9)}]
    set top [expr {$bottom + $width}]
    set vexact [expr {($bottom + $top) / 2}]
    set result [measure [tuned $slope $vexact $half]]
    set vlock [dict get $result vtune_lock]
    set ring [expr {$n * ($centre / $n + $slope * 1e9 * ($vlock - $vexact))}]
    set low [expr {$ring - $half}]
    set high [expr {$ring + $half}]
    list [expr {$vlock > $bottom && $vlock < $top}] [close_to $vlock $vexact [expr {$last / 2 + 1e-6}]] \
        [expr {$vlock - $first > $width / 4}] \
        [expr {[dict get $result window_lo_v] >= $bottom && [dict get $result window_lo_v] < $bottom + $last}] \
        [expr {[dict get $result window_hi_v] <= $top && [dict get $result window_hi_v] > $top - $last}] \
        [close_to [dict get $result centre_pct] [true_centre $low $high] [centre_tolerance $low $high]] \
        [expr {[dict get $result centre_pct] > $centre_min && [dict get $result centre_pct] < $centre_max}]
} -result {1 1 1 1 1 1 1}

# a window that lies wholly below the first search run is found at the
# second run, and its ends are then sought from where that run locked
test rf4-window-below "a window below the first search run gives both its ends and its middle" -body {
    set slope 0.5
    set half 0.16e9
    set vexact 0.62
    set width [expr {2 * $half / $n / ($slope * 1e9)}]
    set bottom [expr {$vexact - $width / 2}]
    set top [expr {$vexact + $width / 2}]
    set result [measure [tuned $slope $vexact $half]]
    set vlock [dict get $result vtune_lock]
    list [expr {$top < $first}] [close_to $vlock $vexact [expr {$last / 2 + 1e-6}]] \
        [expr {[dict get $result window_lo_v] >= $bottom && [dict get $result window_lo_v] < $bottom + $last}] \
        [expr {[dict get $result window_hi_v] <= $top && [dict get $result window_hi_v] > $top - $last}]
} -result {1 1 1 1}

test rf4-centre-above "a range that lies above the centre gives a positive centre_pct" -body {
    set low [below 22]
    set high [above 30]
    set result [measure [between $low $high]]
    set exact [true_centre $low $high]
    puts [format "rf4-centre-above: true %.3f %%, printed %s %%" $exact [dict get $result centre_pct]]
    concat [as_expected $result $low $high] [expr {[dict get $result centre_pct] > 0}] \
        [close_to [dict get $result centre_pct] $exact [centre_tolerance $low $high]]
} -result {1 1 1 1 1 1}

test rf4-centre-below "a range that lies below the centre gives a negative centre_pct" -body {
    set low [below 30]
    set high [above 22]
    set result [measure [between $low $high]]
    set exact [true_centre $low $high]
    puts [format "rf4-centre-below: true %.3f %%, printed %s %%" $exact [dict get $result centre_pct]]
    concat [as_expected $result $low $high] [expr {[dict get $result centre_pct] < 0}] \
        [close_to [dict get $result centre_pct] $exact [centre_tolerance $low $high]]
} -result {1 1 1 1 1 1}

test rf4-pull "the VTUNE of lock follows the pull of the ring by the input" -body {
    set slope 0.5
    set pull 0.06
    set half 0.16e9
    set unpulled 0.8
    set vexact [expr {$unpulled + $pull / $slope}]
    set netlist [tuned $slope $unpulled $half pull $pull]
    set result [measure $netlist]
    set vlock [dict get $result vtune_lock]
    set width [expr {2 * $half / $n / ($slope * 1e9)}]
    list [close_to $vlock $vexact [expr {$last / 2 + 1e-6}]] \
        [expr {abs($vlock - $unpulled) > $last / 2}] \
        [expr {[dict get $result window_lo_v] >= $vexact - $width / 2 && [dict get $result window_lo_v] < $vexact - $width / 2 + $last}] \
        [expr {[dict get $result window_hi_v] <= $vexact + $width / 2 && [dict get $result window_hi_v] > $vexact + $width / 2 - $last}]
} -result {1 1 1 1}

test rf4-missing "a missing core netlist prints no figure" -body {
    lassign [run_bench $deck ""] figures
    dict exists $figures lock_range_pct
} -result 0

test rf4-garbled "a core netlist cut short prints no figure" -body {
    lassign [run_bench $deck [string map {".ends pmilfd4_core" ""} [standin kinj [strength 0.2e9 4]]]] figures
    dict exists $figures lock_range_pct
} -result 0

test rf4-committed "the committed rf4 bench is the one the template writes" -body {
    expr {[read_text [file join $root benches rf4.sp]] eq $deck}
} -result 1

cleanupTests
