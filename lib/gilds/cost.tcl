namespace eval gilds::cost {
    namespace export resistors deck figures
}

# resistor count of each net of a netlist, a net being the name before the
# first __ of a node, so that a resistor inside one net counts once for it
# and one between two nets counts for both
proc gilds::cost::resistors {text} {
    set counts {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^r} [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            error "a resistor line has too few fields: \"$line\""
        }
        set nets {}
        foreach node [lrange $words 1 2] {
            dict set nets [gilds::restcheck::net_of $node] 1
        }
        foreach net [dict keys $nets] {
            dict incr counts $net
        }
    }
    return [lsort -stride 2 -index 1 -integer -decreasing $counts]
}

# a bench deck solved with KLU, as the sign-off runs are, that prints the
# time from the start of its control script to its end and then the run
# statistics, and the length of its transients in ns, which must all be
# alike; the statistics of time cover only the last run after a reset, so
# the time comes from the two cputime calls
proc gilds::cost::deck {text} {
    set stops {}
    foreach {line stop} [regexp -all -inline -line {^\s*tran\s+\S+\s+(\S+)} $text] {
        lappend stops $stop
    }
    set stops [lsort -unique $stops]
    if {[llength $stops] != 1} {
        error "the deck's transients do not share one length: \"$stops\""
    }
    if {![regexp {^([0-9.]+)n$} [lindex $stops 0] -> length]} {
        error "the transient length \"[lindex $stops 0]\" is not in ns"
    }
    if {![regexp {\n\.endc} $text]} {
        error "the deck has no .endc"
    }
    set text [string map [list "\n.control\n" "\n.control\nrusage cputime\n" \
        "\n.endc" "\nrusage cputime\necho \"@@ cost end\"\nrusage all\n.endc"] $text]
    return [list [join [linsert [split $text \n] 1 {.option klu}] \n] $length]
}

# the figures of one run from ngspice's output: seconds of the control
# script, simulated ns, seconds a ns, equations and non-zeroes of the matrix
proc gilds::cost::figures {output length} {
    set runs [llength [regexp -all -inline {Initial Transient Solution} $output]]
    if {$runs == 0} {
        error "ngspice ran no transient"
    }
    set result [dict create runs $runs ns [expr {$runs * $length}]]
    set end [string first "@@ cost end" $output]
    if {$end < 0} {
        error "ngspice did not reach the end of the control script"
    }
    set times [regexp -all -inline {elapsed time since last call \(seconds\) = ([0-9.eE+-]+)} [string range $output 0 $end]]
    if {[llength $times] == 0 || ![string is double -strict [lindex $times end]]} {
        error "ngspice printed no time for the control script"
    }
    dict set result seconds [lindex $times end]
    foreach {key pattern} {
        equations {Circuit Equations = ([0-9]+)}
        nonzeros {Circuit total non-zeroes = ([0-9]+)}
        fill {Circuit fill-in non-zeroes = ([0-9]+)}
    } {
        if {![regexp $pattern $output -> value] || ![string is double -strict $value]} {
            error "ngspice printed no $key"
        }
        dict set result $key $value
    }
    dict set result per_ns [expr {[dict get $result seconds] / [dict get $result ns]}]
    return $result
}
