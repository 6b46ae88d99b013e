source [file join [file dirname [info script]] lib.tcl]
set bench rf2
source [file join [file dirname [info script]] lock.tcl]

# the rf2 bench is the rf4 template with RF2 applied, N = 2 and a wider
# bracket, so these cases hold the numbers that differ: the limit of the
# row, the edge step and resolution, the ratio and the ports
#
# at N = 2 the resolution of the lock test (0.125 %) is close to half an
# edge step (0.137 %), and a first run of these cases saw the lock test pass
# an input half a step outside the upper edge with a drift of 0.022 input
# periods; the printed edge, moved inward by the resolution, still lay
# inside the true one, by 40 kHz. The range cases therefore hold the
# printed edges inside the true ones by no more than a step and the
# resolution, not to the bisection of an exact lock test

test rf2-range-above "a true range that clears the edge resolution prints above the limit" -body {
    set j 0
    while {[dict get [expected [below $j] [above $j]] range] <= $range_min + 0.05} {
        incr j
    }
    set result [measure [between [below $j] [above $j]]]
    puts [format "rf2-range-above: true %.3f %%, printed %s %%" [true_range [below $j] [above $j]] [dict get $result lock_range_pct]]
    concat [inside $result [below $j] [above $j]] [expr {[dict get $result lock_range_pct] > $range_min}]
} -result {1 1 1 1 1}

test rf2-range-below "a true range just under the limit prints under it" -body {
    set j 0
    while {[true_range [below [expr {$j + 1}]] [above [expr {$j + 1}]]] < $range_min} {
        incr j
    }
    set result [measure [between [below $j] [above $j]]]
    puts [format "rf2-range-below: true %.3f %%, printed %s %%" [true_range [below $j] [above $j]] [dict get $result lock_range_pct]]
    concat [inside $result [below $j] [above $j]] [expr {[dict get $result lock_range_pct] < $range_min}]
} -result {1 1 1 1 1}

test rf2-step-outside "the lock test fails an input one edge step outside each edge and passes one inside" -body {
    set low [below 25]
    set high [above 25]
    set freqs [list [expr {$high + $step}] [expr {$low - $step}] [expr {$high - $step}] [expr {$low + $step}]]
    set result {}
    foreach run [single [between $low $high] 0.5 $freqs] {
        lappend result [dict get $run locked]
    }
    set result
} -result {0 0 1 1}

test rf2-ratio-3 "a ring that locks by 3 at the first VTUNE of the search never counts as locked" -body {
    set netlist [standin f0 [expr {$centre / 3 / 1e9 - 0.5 * ($first - 0.3)}] slope 0.5 mdiv 3 kinj [strength 0.2e9 3]]
    set result [measure $netlist]
    set at_first [lindex [dict get $result runs] 0]
    list [failing $result] [any_locked $result] [close_to [dict get $at_first ratio] 3 0.01] \
        [regexp {no VTUNE of the search locks by 2, the last ratio seen was \S+} [dict get $result output]]
} -result {1 0 1 1}

test rf2-bracket "a range past the bracket on both sides prints the bracket and the notes" -body {
    set half [expr {1.1 * $reach * $centre}]
    set result [measure [between [expr {$centre - $half}] [expr {$centre + $half}]]]
    concat [as_expected $result [expr {$centre - $half}] [expr {$centre + $half}]] \
        [regexp {the end of the bracket above the centre locked} [dict get $result output]] \
        [regexp {the end of the bracket below the centre locked} [dict get $result output]]
} -result {1 1 1 1 1 1}

# the rf2 bench first tries the end of the search span for each end of the
# VTUNE window, which a window over the whole span passes at once
test rf2-window-span "a window over the whole search span ends at its last points after one run for each end" -body {
    set result [measure [between [below 30] [above 30]]]
    set runs [dict get $result runs]
    set edges 0
    foreach run $runs {
        if {abs([dict get $run input] * 1e9 - $centre) > 1e4} {
            incr edges
        }
    }
    list [close_to [dict get $result window_lo_v] [expr {$vtune_lo + $last}] 1e-6] \
        [close_to [dict get $result window_hi_v] [expr {$vtune_hi - $last}] 1e-6] \
        [close_to [dict get $result vtune_lock] $first 1e-6] [expr {[llength $runs] - $edges}]
} -result {1 1 1 4}

test rf2-window-inside "a window inside the span fails the first tries and is bisected to the same resolution" -body {
    set slope 0.5
    set half 0.16e9
    set vexact 0.8
    set width [expr {2 * $half / $n / ($slope * 1e9)}]
    set bottom [expr {$vexact - $width / 2}]
    set top [expr {$vexact + $width / 2}]
    set result [measure [tuned $slope $vexact $half]]
    set centred 0
    foreach run [dict get $result runs] {
        if {abs([dict get $run input] * 1e9 - $centre) < 1e4} {
            incr centred
        }
    }
    list [expr {[dict get $result window_lo_v] >= $bottom && [dict get $result window_lo_v] < $bottom + $last}] \
        [expr {[dict get $result window_hi_v] <= $top && [dict get $result window_hi_v] > $top - $last}] \
        [close_to [dict get $result vtune_lock] $vexact [expr {$last / 2 + 1e-6}]] $centred
} -result {1 1 1 12}

test rf2-rf4-at-rest "the rf2 bench drives RF2 and ties RF4 to VSS" -body {
    list [regexp {\nxdut VDD 0 VTUNE IBIAS 0 0 RF2P RF2N O4P O4N pmilfd4_core\n} $deck] \
        [regexp {\nvinp RF2P 0 sin\(0 \{rf2_amp\} \{fin\}\)\n} $deck] \
        [regexp {\nvinn RF2N 0 sin\(0 \{-rf2_amp\} \{fin\}\)\n} $deck]
} -result {1 1 1}

test rf2-missing "a missing core netlist prints no figure" -body {
    lassign [run_bench $deck ""] figures
    dict exists $figures lock_range_pct
} -result 0

test rf2-garbled "a core netlist cut short prints no figure" -body {
    lassign [run_bench $deck [string map {".ends pmilfd4_core" ""} [standin kinj [strength 0.2e9 2]]]] figures
    dict exists $figures lock_range_pct
} -result 0

test rf2-committed "the committed rf2 bench is the one the template writes" -body {
    expr {[read_text [file join $root benches rf2.sp]] eq $deck}
} -result 1

cleanupTests
