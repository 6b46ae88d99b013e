namespace eval gilds::restcheck {
    namespace export netlist diffusion deck section nets compare table corner

    variable cell pmilfd4_core
    variable renamed pmilfd4_core_extracted
    variable ports {VDD VSS VTUNE IBIAS RF4P RF4N RF2P RF2N O4P O4N}
    variable corners {tt ss_cold}
    variable ends {vtune_lo vtune_hi}

    # largest difference in volts between a schematic net and any extracted
    # node of it; the margin keeps float rounding from failing a difference
    # of exactly 5 mV, and lies far below the seven digits ngspice prints
    variable limit 0.005
    variable margin 1e-12

    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# the text of one netlist file, checked to hold the core with its ports
proc gilds::restcheck::core_text {path what} {
    variable cell
    variable ports
    if {![file readable $path]} {
        error "the $what netlist $path is missing"
    }
    set text [gilds::sim::read_text $path]
    set found [regexp -all -inline -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text]
    if {[llength $found] != 2} {
        error "the $what netlist $path has [expr {[llength $found] / 2}] subckts $cell, not one"
    }
    set given [string tolower [string trim [lindex $found 1]]]
    if {[regexp -all -inline {\S+} $given] ne [string tolower $ports]} {
        error "the $what netlist $path gives $cell the ports \"$given\", not \"$ports\""
    }
    return $text
}

# a netlist with its subckt named to instead of from
proc gilds::restcheck::rename {text from to} {
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$from\\M(.*)$" $line -> rest]} {
            set line ".subckt $to$rest"
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends\M} $line]} {
            set line ".ends $to"
            set inside 0
        }
        lappend lines $line
    }
    if {$inside} {
        error "the subckt $from has no .ends"
    }
    return [join $lines \n]
}

# both cores for one run, the extracted one under a name of its own
proc gilds::restcheck::netlist {schematic extracted} {
    variable cell
    variable renamed
    set first [core_text $schematic schematic]
    set second [rename [core_text $extracted extracted] $cell $renamed]
    return [string trimright $first \n]\n[string trimright $second \n]
}

# the nodes of an extracted netlist, in lower case, that are the drain or source
# of a transistor; the current of a device flows through the contact resistance
# that extraction puts between such a node and the wiring of its net
proc gilds::restcheck::diffusion {text} {
    set nodes {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]]} {
            continue
        }
        set pins {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend pins $word
        }
        if {[llength $pins] == 5 && [regexp -nocase {fet} [lindex $pins end]]} {
            dict set nodes [string tolower [lindex $pins 0]] 1
            dict set nodes [string tolower [lindex $pins 2]] 1
        }
    }
    return [dict keys $nodes]
}

# the load of O4P and O4N on one side (s or e), as the benches put it
proc gilds::restcheck::loads {design side} {
    gilds::bench::stage4 $design ${side}_
}

# the deck for one corner: each core with supplies of its own and an op at
# either end of the VTUNE span
proc gilds::restcheck::deck {design} {
    variable cell
    variable renamed
    variable ports
    variable ends
    set lines [list "* $cell rest point, schematic against extracted"]
    lappend lines {.param high=0}
    lappend lines {.param vtune_set={high > 0.5 ? vtune_hi : vtune_lo}}
    foreach side {s e} name [list $cell $renamed] {
        lappend lines "v${side}_vdd ${side}_vdd 0 {vdd}"
        lappend lines "v${side}_vss ${side}_vss 0 0"
        lappend lines "v${side}_vtune ${side}_vtune 0 {vtune_set}"
        lappend lines "i${side}_ibias ${side}_vdd ${side}_ibias {ibias}"
        foreach port {rf4p rf4n rf2p rf2n} {
            lappend lines "v${side}_$port ${side}_$port 0 0"
        }
        set nodes {}
        foreach port $ports {
            lappend nodes ${side}_[string tolower $port]
        }
        lappend lines "x$side $nodes $name"
        lappend lines [loads $design $side]
    }

    # destroy leaves the const plot current, so an op that fails shows in
    # the plot name of the marker rather than as the values of the last op
    lappend lines {.control}
    foreach end $ends high {0 1} {
        if {$high} {
            lappend lines "alterparam high = $high" reset
        }
        lappend lines {destroy all} op
        lappend lines "echo \"@@ begin $end \$curplot\"" {print all} "echo \"@@ end $end\""
    }
    lappend lines {.endc} {.end}
    return [join $lines \n]\n
}

# the names and values that print all gave between the markers of name
proc gilds::restcheck::section {output name} {
    variable number
    set lines [split $output \n]
    set first [lsearch -regexp $lines "^@@ begin $name\\M"]
    set last [lsearch -exact $lines "@@ end $name"]
    if {$first < 0 || $last < 0 || $last < $first} {
        error "ngspice printed no section $name:\n[string range $output end-2000 end]"
    }
    set plot [lindex [split [lindex $lines $first]] 3]
    if {![regexp {^op\d+$} $plot]} {
        error "the op of $name gave no operating point, the current plot being \"$plot\":\n[string range $output end-2000 end]"
    }
    set values {}
    foreach line [lrange $lines $first+1 $last-1] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> node value] || ![regexp $number $value]} {
            error "a line of section $name does not read as name = number: \"$line\""
        }
        dict set values [string tolower $node] $value
    }
    if {[dict size $values] == 0} {
        error "section $name holds no values"
    }
    return $values
}

# the net of an extracted node: the name before its first __, or the whole
# name where it has none
proc gilds::restcheck::net_of {node} {
    set cut [string first __ $node]
    if {$cut < 0} {
        return $node
    }
    return [string range $node 0 $cut-1]
}

# the printed values by net: {schematic {net value ...} extracted {net
# {value ...} ...} wiring {net {value ...} ...}}, an extracted node belonging
# to the net named before its first __, and wiring holding the extracted
# nodes that are not in the list diffusion; branch currents and nodes inside
# devices are left out
proc gilds::restcheck::nets {values {diffusion {}}} {
    variable ports
    set schematic {}
    set extracted {}
    set wiring {}
    set names [string tolower $ports]
    dict for {node value} $values {
        if {[string first # $node] >= 0} {
            continue
        }
        set inner [regexp {^x([se])\.([^.]+)$} $node -> side net]
        if {!$inner && !([regexp {^([se])_(.+)$} $node -> side net] && $net in $names)} {
            continue
        }
        if {$side eq "s"} {
            dict set schematic $net $value
        } else {
            dict lappend extracted [net_of $net] $value
            if {$net ni $diffusion} {
                dict lappend wiring [net_of $net] $value
            }
        }
    }
    return [dict create schematic $schematic extracted $extracted wiring $wiring]
}

# the extracted value less the schematic one of largest size
proc gilds::restcheck::largest {reference values} {
    set difference [expr {[lindex $values 0] - $reference}]
    foreach value $values {
        if {abs($value - $reference) > abs($difference)} {
            set difference [expr {$value - $reference}]
        }
    }
    return $difference
}

# rows of {net nodes schematic min max worst wire pass}, worst being the
# extracted value less the schematic one of largest size and wire the same
# over the wiring nodes alone (empty where the net has none), and the verdict
# with the worst net; the verdict counts every node
proc gilds::restcheck::compare {schematic extracted {wiring {}}} {
    variable ports
    variable limit
    variable margin
    if {[dict size $schematic] == 0} {
        error "no schematic net was printed"
    }
    foreach {from to} [list schematic extracted extracted schematic] {
        set absent [lmap net [dict keys [set $from]] {
            expr {[dict exists [set $to] $net] ? [continue] : $net}
        }]
        if {[llength $absent] > 0} {
            error "nets of the $from netlist absent from the $to netlist: $absent"
        }
    }

    # ports first in port order, then the inner nets
    set order {}
    foreach port [string tolower $ports] {
        if {[dict exists $schematic $port]} {
            lappend order $port
        }
    }
    foreach net [lsort -dictionary [dict keys $schematic]] {
        if {$net ni $order} {
            lappend order $net
        }
    }

    set rows {}
    set verdict pass
    set worst {}
    foreach net $order {
        set reference [dict get $schematic $net]
        set values [dict get $extracted $net]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        set difference [largest $reference $values]
        set wire ""
        if {[dict exists $wiring $net]} {
            set wire [largest $reference [dict get $wiring $net]]
        }
        set pass [expr {abs($difference) <= $limit + $margin}]
        if {!$pass} {
            set verdict fail
        }
        if {$worst eq "" || abs($difference) > abs([dict get $worst difference])} {
            set worst [dict create net $net difference $difference]
        }
        lappend rows [dict create net $net nodes [llength $values] schematic $reference \
            min $low max $high worst $difference wire $wire pass $pass]
    }
    return [dict create rows $rows verdict $verdict worst $worst]
}

proc gilds::restcheck::table {rows} {
    set lines [list [format "%-8s %5s %10s %15s %15s %9s %10s" net nodes schematic "extracted low" "extracted high" "worst mV" "wiring mV"]]
    foreach row $rows {
        dict with row {
            set line [format "%-8s %5d %10.6f %15.6f %15.6f %9.3f" $net $nodes $schematic $min $max [expr {$worst * 1e3}]]
            if {$wire eq ""} {
                append line [format " %10s" -]
            } else {
                append line [format " %10.3f" [expr {$wire * 1e3}]]
            }
        }
        if {![dict get $row pass]} {
            append line "  over"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# one ngspice run of a corner: the comparison at each end of VTUNE by end
proc gilds::restcheck::corner {netlist design name folder {diffusion {}}} {
    variable ends
    set output [lindex [gilds::sim::run [deck $design] $netlist $folder $name] 1]
    set result {}
    foreach end $ends {
        set split [nets [section $output $end] $diffusion]
        dict set result $end [compare [dict get $split schematic] [dict get $split extracted] [dict get $split wiring]]
    }
    return $result
}
