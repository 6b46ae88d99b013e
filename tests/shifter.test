source [file join [file dirname [info script]] lib.tcl]

set design [gilds::design::read [file join $root designs pmilfd4.sized.tcl]]
set deck [gilds::bench::shifter $design]
set standin [read_text [file join $root tests cases standin_shifter.spice]]
set table [dict get $design shifter]
set period_ps [expr {1e3 / [dict get $design targets fout_ghz]}]

# limits of the rows shifter_duty_outp and shifter_duty_outn
proc limits {row} {
    set text [read_text [file join $::root signoff pmilfd4.toml]]
    foreach block [split [string map [list {[[spec]]} \x01] $text] \x01] {
        if {[regexp -line "^name = \"$row\"\$" $block]
                && [regexp -line {^min = (\S+)$} $block -> low] && [regexp -line {^max = (\S+)$} $block -> high]} {
            return [list $low $high]
        }
    }
    error "signoff/pmilfd4.toml has no row $row with a min and a max"
}
set limits [dict create outp_pct [limits shifter_duty_outp] outn_pct [limits shifter_duty_outn]]

proc inside {name value} {
    lassign [dict get $::limits $name] low high
    expr {$value >= $low && $value <= $high}
}

# the stand-in's pulse width for a duty, since an output is above VDDO/2
# for its width plus one edge
set edge 20
proc width {duty} {
    expr {$duty / 100.0 * $::period_ps - $::edge}
}

proc standin {args} {
    set defaults [dict create \
        amp_mid [expr {([dict get $::table amp_min] + [dict get $::table amp_max]) / 2.0}] \
        cm_mid [expr {([dict get $::table cm_min] + [dict get $::table cm_max]) / 2.0}] \
        edge $::edge deadp 0 deadn 0 ratep 1 raten 1 countp 0 countn 0]
    foreach k {1 2 3 4} {
        dict set defaults outp$k [width 50]
        dict set defaults outn$k [width 50]
        dict set defaults ma$k 1
    }
    fill $::standin $defaults $args
}

# duties of OUT and OUTB at the four corners, in the bench's order
proc duties {outp outn args} {
    set changes $args
    foreach k {1 2 3 4} p $outp n $outn {
        lappend changes outp$k [width $p] outn$k [width $n]
    }
    standin {*}$changes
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

proc shifter {netlist {bench ""}} {
    if {$bench eq ""} {
        set bench $::deck
    }
    lassign [run_bench $bench $netlist] figures output
    set result [dict create output $output]
    foreach name {outp_pct outn_pct vddo_ma} {
        dict set result $name [figure $figures $name]
    }
    return $result
}

proc near {value expected {tolerance 0.1}} {
    expr {abs($value - $expected) <= $tolerance}
}

# the four runs, one line each, as {amplitude common OUT OUTB mA}
proc runs {output} {
    set result {}
    foreach {line amplitude common outp outn ma} [regexp -all -inline -line \
            {^shifter: amplitude (\S+) V, common mode (\S+) V, OUT (\S+) %, OUTB (\S+) %, VDDO (\S+) mA$} $output] {
        lappend result [list $amplitude $common $outp $outn $ma]
    }
    return $result
}

# OUT stays high for 430 ps between 40 ps edges; each edge is at VDDO/2 half
# way through, so OUT is above VDDO/2 for 20 + 430 + 20 = 470 ps of the
# 1000 ps period at 1.0 GHz, 47.0 %; OUTB for 20 + 545 + 20 = 585 ps, 58.5 %
test shifter-hand "pulse trains of a known high time give their duty within 0.1 point" -body {
    set result [shifter [standin edge 40 outp1 430 outp2 430 outp3 430 outp4 430 \
        outn1 545 outn2 545 outn3 545 outn4 545]]
    list [near [dict get $result outp_pct] [expr {470 / $period_ps * 100}]] \
        [near [dict get $result outn_pct] [expr {585 / $period_ps * 100}]]
} -result {1 1}

test shifter-outside "duties of 44.9 % and 55.1 % print outside the rows' limits" -body {
    set low [shifter [duties {44.9 44.9 44.9 44.9} {55.1 55.1 55.1 55.1}]]
    set high [shifter [duties {55.1 55.1 55.1 55.1} {44.9 44.9 44.9 44.9}]]
    list [near [dict get $low outp_pct] 44.9 0.02] [inside outp_pct [dict get $low outp_pct]] \
        [near [dict get $low outn_pct] 55.1 0.02] [inside outn_pct [dict get $low outn_pct]] \
        [inside outp_pct [dict get $high outp_pct]] [inside outn_pct [dict get $high outn_pct]]
} -result {1 0 1 0 0 0}

test shifter-inside "duties of 45.1 % and 54.9 % print inside the rows' limits" -body {
    set low [shifter [duties {45.1 45.1 45.1 45.1} {54.9 54.9 54.9 54.9}]]
    set high [shifter [duties {54.9 54.9 54.9 54.9} {45.1 45.1 45.1 45.1}]]
    list [near [dict get $low outp_pct] 45.1 0.02] [inside outp_pct [dict get $low outp_pct]] \
        [near [dict get $low outn_pct] 54.9 0.02] [inside outn_pct [dict get $low outn_pct]] \
        [inside outp_pct [dict get $high outp_pct]] [inside outn_pct [dict get $high outn_pct]]
} -result {1 1 1 1 1 1}

# OUT's worst lies above 50 % and OUTB's below, so a bench that took the
# largest, the smallest or the other output's duty would fail one of them
test shifter-worst-order "the duty furthest from 50 % is kept whichever corner comes first" -body {
    set first [shifter [duties {48 53 50 50} {50 50 46 52}]]
    set second [shifter [duties {53 48 50 50} {50 50 52 46}]]
    list [near [dict get $first outp_pct] 53 0.02] [near [dict get $first outn_pct] 46 0.02] \
        [near [dict get $second outp_pct] 53 0.02] [near [dict get $second outn_pct] 46 0.02]
} -result {1 1 1 1}

test shifter-worst-corners "the worst duty is found at each corner of the input table" -body {
    set one [shifter [duties {49 51 50.5 47.5} {54 47 50 49}]]
    set two [shifter [duties {50 49 54.5 51} {49 45.5 51 50}]]
    list [near [dict get $one outp_pct] 47.5 0.02] [near [dict get $one outn_pct] 54 0.02] \
        [near [dict get $two outp_pct] 54.5 0.02] [near [dict get $two outn_pct] 45.5 0.02]
} -result {1 1 1 1}

test shifter-runs "each run prints its corner, the duties of its own outputs and its current" -body {
    set result [shifter [duties {48 53 51 47.5} {50.5 46 52 49} ma1 0.2 ma2 0.3 ma3 0.9 ma4 0.4]]
    set lines [runs [dict get $result output]]
    set found {}
    foreach line $lines expected {{48 50.5 0.2} {53 46 0.3} {51 52 0.9} {47.5 49 0.4}} {
        lassign $line amplitude common outp outn ma
        lassign $expected p n current
        lappend found [list $amplitude $common] [near $outp $p 0.02] [near $outn $n 0.02] [near $ma $current 0.001]
    }
    list [llength $lines] $found [near [dict get $result vddo_ma] 0.9 0.001]
} -result [list 4 [list \
    [list [dict get $table amp_min] [dict get $table cm_min]] 1 1 1 \
    [list [dict get $table amp_min] [dict get $table cm_max]] 1 1 1 \
    [list [dict get $table amp_max] [dict get $table cm_min]] 1 1 1 \
    [list [dict get $table amp_max] [dict get $table cm_max]] 1 1 1] 1]

# the dead output swings to 0.81 V, under VDDO/2, at one corner only
test shifter-dead "an output that does not reach VDDO/2 at one corner prints 0" -body {
    set out [shifter [standin deadp 4]]
    set outb [shifter [standin deadn 2]]
    list [dict get $out outp_pct] [near [dict get $out outn_pct] 50 0.02] \
        [regexp {OUT does not rise through VDDO/2 21 times after the settle at amplitude (\S+) V and common mode (\S+) V} \
            [dict get $out output] -> amplitude common] $amplitude $common \
        [near [dict get $outb outp_pct] 50 0.02] [dict get $outb outn_pct]
} -result [list 0 1 1 [dict get $table amp_max] [dict get $table cm_max] 1 0]

# OUT switches at twice the input frequency and OUTB stops after its 25th
# pulse, about 15 cycles after the settle
test shifter-crossings "an output that does not follow the input or stops in the window prints 0" -body {
    set result [shifter [standin ratep 2 outp1 230 outp2 230 outp3 230 outp4 230 countn 25]]
    list [dict get $result outp_pct] [dict get $result outn_pct] \
        [regexp {cycles of OUT take \S+ ns .* so it does not follow the input} [dict get $result output]] \
        [regexp {OUTB does not rise through VDDO/2 21 times} [dict get $result output]]
} -result {0 0 1 1}

# ngspice can't read the falling crossings, so every meas of them fails
test shifter-unparsed "a measurement that fails prints 0 and no duty" -body {
    set broken [string map {{fall=$k} {fall=k}} $deck]
    set result [shifter [standin] $broken]
    list [expr {$broken ne $deck}] [dict get $result outp_pct] [dict get $result outn_pct] \
        [regexp {crossing 1 of OUT is not measured} [dict get $result output]]
} -result {1 0 0 1}

proc passing {figures} {
    set found {}
    foreach name {outp_pct outn_pct} {
        if {[dict exists $figures $name]} {
            foreach value [dict get $figures $name] {
                if {[inside $name $value]} {
                    lappend found $name
                }
            }
        }
    }
    return $found
}

test shifter-missing "a missing cml2cmos netlist prints no passing duty and an ngspice error" -body {
    lassign [run_bench $deck ""] figures output
    list [passing $figures] [regexp {unknown subckt} $output] [regexp {child process exited abnormally} $output]
} -result {{} 1 1}

test shifter-garbled "a cml2cmos netlist cut short prints no passing duty and an ngspice error" -body {
    lassign [run_bench $deck [string map {".ends cml2cmos" ""} [standin]]] figures output
    list [passing $figures] [regexp {Error} $output]
} -result {{} 1}

test shifter-design "the deck runs the corners of the design's input table at its output frequency" -body {
    set fin [expr {[dict get $design targets fout_ghz] * 1e9}]
    list [regexp -line {^\.param .*\mfin=(\S+)} $deck -> value] [expr {abs($value - $fin) < 1e-6 * $fin}] \
        [regexp -line {^foreach amplitude (.*)$} $deck -> amplitudes] $amplitudes \
        [regexp -line {^  foreach common (.*)$} $deck -> commons] $commons \
        [regexp -all -line {^vin[pn] IN[PN] 0 sin\(\{cm\} \{-?amp / 2\} \{fin\}\)$} $deck]
} -result [list 1 1 1 [list [dict get $table amp_min] [dict get $table amp_max]] \
    1 [list [dict get $table cm_min] [dict get $table cm_max]] 2]

test shifter-committed "the committed shifter bench is the one the template writes" -body {
    expr {[read_text [file join $root benches shifter.sp]] eq $deck}
} -result 1

cleanupTests
