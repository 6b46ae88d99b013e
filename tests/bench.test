source [file join [file dirname [info script]] lib.tcl]

set design [gilds::design::read [file join $root designs pmilfd4.sized.tcl]]
set deck [gilds::bench::tuning $design]
set standin [read_text [file join $root tests cases standin_core.spice]]

proc standin {args} {
    fill $::standin {f0 0.5 slope 0.5 push1 0 push2 0 vdead 9 amp 0.3 ramp_ns 0.01 core_ma 0.5 ma_slope 0.1} $args
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the bench printed no $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "the bench printed $name [llength $values] times"
    }
    return [lindex $values 0]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test bench-rising "a rising tuning curve gives its ends, the 1 GHz point and the current" -body {
    lassign [run_bench $deck [standin]] figures
    list [near [figure $figures fmin_ghz] 0.5 0.002] [near [figure $figures fmax_ghz] 1.1 0.002] \
        [near [figure $figures vtune_1g] 1.3 0.002] [near [figure $figures core_ma_max] 0.65 0.002] \
        [expr {[figure $figures push_pct] < 0.01}]
} -result {1 1 1 1 1}

test bench-points "every VTUNE point prints its frequency, rising with the stand-in's curve" -body {
    lassign [run_bench $deck [standin]] figures
    set result {}
    for {set k 0} {$k <= 6} {incr k} {
        lappend result [near [figure $figures point_ghz_$k] [expr {0.5 + 0.1 * $k}] 0.002]
        if {$k > 0} {
            lappend result [expr {[figure $figures point_ghz_$k] > [figure $figures point_ghz_[expr {$k - 1}]]}]
        }
    }
    lsort -unique $result
} -result 1

test bench-falling "a falling tuning curve gives the same ends the other way round" -body {
    lassign [run_bench $deck [standin f0 1.1 slope -0.5 ma_slope -0.1]] figures
    list [near [figure $figures fmin_ghz] 0.5 0.002] [near [figure $figures fmax_ghz] 1.1 0.002] \
        [near [figure $figures vtune_1g] 0.5 0.002] [near [figure $figures core_ma_max] 0.47 0.002]
} -result {1 1 1 1}

test bench-dead-top "a dead point at the top of the span voids the sweep" -body {
    lassign [run_bench $deck [standin vdead 1.4]] figures output
    list [figure $figures fmin_ghz] [figure $figures fmax_ghz] [figure $figures core_ma_max] \
        [regexp {voids the sweep} $output]
} -result {99 0 99 1}

test bench-dead-bottom "a dead point at the bottom of the span voids the sweep" -body {
    lassign [run_bench $deck [standin f0 0.4 slope 1.0 vdead 9 amp 0.3]] alive
    lassign [run_bench $deck [standin f0 0.4 slope 1.0 vdead 0.2]] dead
    list [near [figure $alive fmin_ghz] 0.4 0.002] [figure $dead fmin_ghz] [figure $dead fmax_ghz]
} -result {1 99 0}

test bench-amplitude "an amplitude just above the least counts and one just below does not" -body {
    lassign [run_bench $deck [standin amp 0.03]] above
    lassign [run_bench $deck [standin amp 0.02]] below
    list [near [figure $above fmax_ghz] 1.1 0.002] [figure $below fmax_ghz]
} -result {1 0}

test bench-start "full swing just inside the start limit counts and just past it does not" -body {
    lassign [run_bench $deck [standin f0 1.0 slope 0.2 ramp_ns 16]] inside
    lassign [run_bench $deck [standin f0 1.0 slope 0.2 ramp_ns 19]] past
    set start [figure $inside start_ns]
    list [expr {$start > 12.8 && $start < 13.9}] [figure $past fmax_ghz]
} -result {1 0}

test bench-push-up "pushing takes the larger change when VDD up moves the ring most" -body {
    lassign [run_bench $deck [standin push1 0.1 push2 3]] figures
    near [figure $figures push_pct] 4.0 0.01
} -result 1

test bench-push-down "pushing takes the larger change when VDD down moves the ring most" -body {
    lassign [run_bench $deck [standin push1 -0.1 push2 3]] figures
    near [figure $figures push_pct] 4.0 0.01
} -result 1

test bench-outside "a span that misses 1.0 GHz leaves pushing unmeasured and failing" -body {
    lassign [run_bench $deck [standin f0 0.5 slope 0.1]] figures output
    list [figure $figures push_pct] [regexp {pushing is not measured} $output]
} -result {99 1}

test bench-missing "a missing core netlist prints no figure" -body {
    lassign [run_bench $deck ""] figures
    dict exists $figures fmin_ghz
} -result 0

test bench-garbled "a core netlist cut short prints no figure" -body {
    lassign [run_bench $deck [string map {".ends pmilfd4_core" ""} [standin]]] figures
    dict exists $figures fmin_ghz
} -result 0

test bench-committed "the committed tuning bench is the one the template writes" -body {
    expr {[read_text [file join $root benches tuning.sp]] eq $deck}
} -result 1

set headroom [gilds::bench::headroom $design]
set bias [read_text [file join $root tests cases standin_bias.spice]]

# saturation voltage of one finger of a device straight from the model
proc vdsat {size gate drain source} {
    set w [expr {double([dict get $size w]) / [dict get $size nf]}]
    set deck "* saturation voltage\n"
    append deck "vg g 0 $gate\nvd d 0 $drain\nvs s 0 $source\n"
    append deck "xm d g s 0 sky130_fd_pr__nfet_01v8 l=[dict get $size l] w=$w\n"
    append deck ".control\nop\nlet sat = @m.xm.msky130_fd_pr__nfet_01v8\[vdsat\]\necho \"vdsat = \$&sat\"\n.endc\n.end"
    lassign [run_bench $deck ""] figures
    figure $figures vdsat
}

proc margins {sa sb t1} {
    lassign [run_bench $::headroom [string map [list @sa@ $sa @sb@ $sb @t1@ $t1] $::bias]] figures
    list [figure $figures m56_margin_mv] [figure $figures tail_margin_mv]
}

test headroom-inject-order "the M5 and M6 margin is the smaller of the two, in either order" -body {
    set expected [expr {(0.30 - [vdsat [dict get $design inject] 0.85 0.30 0]) * 1e3}]
    lassign [margins 0.30 0.40 0.85] first
    lassign [margins 0.40 0.30 0.85] second
    list [near $first $expected 0.002] [near $second $expected 0.002]
} -result {1 1}

test headroom-tail "the tail margin is the smallest of M1 to M4" -body {
    set expected [expr {(0.60 - 0.30 - [vdsat [dict get $design tail] 1.3 0.60 0.30]) * 1e3}]
    lassign [margins 0.30 0.30 0.60] inject ring
    near $ring $expected 0.002
} -result 1

test headroom-committed "the committed headroom bench is the one the template writes" -body {
    expr {[read_text [file join $root benches headroom.sp]] eq $headroom}
} -result 1

cleanupTests
