source [file join [file dirname [info script]] lib.tcl]

set cases [file join $root tests cases tables]

# the finger width of the loads, the PMOS geometry that the tables hold
set load [dict get [gilds::design::read [file join $root designs pmilfd4.sized.tcl]] load]
set load_wf [gilds::netlist::number [expr {double([dict get $load w]) / [dict get $load nf]}]]

proc stand_in {name} {
    set gilds::tables::place [file join $::cases $name]
    set gilds::tables::loaded {}
}

proc refusal {name} {
    stand_in $name
    set failed [catch {gilds::tables::load nfet tt} message]
    set gilds::tables::place ""
    list $failed $message
}

test tables-good "a whole stand-in table loads, interpolates its linear values exactly and the current through its logarithm" -body {
    stand_in good
    set values [gilds::tables::at nfet tt 0.15 2 0.04 0.02]
    set gilds::tables::place ""
    list [format %.3g [dict get $values id]] [format %.5g [dict get $values vdsat]] [format %.5g [dict get $values cgg]]
} -result {1.08e-06 0.14 1.02e-15}

test tables-missing "a missing table is refused with its path" -body {
    refusal missing
} -match glob -result {1 {table */missing/tt/nfet.tbl is missing*}}

test tables-cut "a table cut inside its rows is refused at its last line" -body {
    refusal cut
} -match glob -result {1 {*/cut/tt/nfet.tbl:15: the table ends inside geometry 0.15 2}}

test tables-endless "a table without its end line is refused" -body {
    refusal endless
} -match glob -result {1 {*/endless/tt/nfet.tbl:18: the table has no end line*}}

test tables-foreign "a table of another corner is refused at its corner line" -body {
    refusal foreign
} -match glob -result {1 {*/foreign/tt/nfet.tbl:3: corner is ss_cold, not tt of corner tt}}

test tables-garbled "a garbled number is refused with its line" -body {
    refusal garbled
} -match glob -result {1 {*/garbled/tt/nfet.tbl:14: "abc" is not a number}}

test tables-outside "a bias outside the grid is refused" -body {
    stand_in good
    set failed [catch {gilds::tables::at nfet tt 0.15 2 0.2 0.02} message]
    set gilds::tables::place ""
    list $failed $message
} -result {1 {vgs = 0.2 V is outside the table, 0 V to 0.075 V}}

# the junction table of the drain and source strips
proc junction_refusal {name} {
    stand_in $name
    set failed [catch {gilds::tables::junction nfet tt 0.1} message]
    set gilds::tables::place ""
    list $failed $message
}

test tables-junction-good "a stand-in junction table loads and interpolates its linear values exactly, per kind" -body {
    stand_in junction-good
    set nfet [gilds::tables::junction nfet tt 0.125]
    set pfet [gilds::tables::junction pfet tt 0.125]
    set gilds::tables::place ""
    set result {}
    foreach values [list $nfet $pfet] {
        foreach name {area perimeter width} {
            lappend result [format %.5g [dict get $values $name]]
        }
    }
    set result
} -result {8.75e-16 3.5e-17 1.75e-16 6.125e-16 8.75e-17 1.225e-16}

test tables-junction-missing "a missing junction table is refused with its path" -body {
    junction_refusal good
} -match glob -result {1 {table */good/tt/junction.tbl is missing*}}

test tables-junction-cut "a junction table cut inside its rows is refused" -body {
    junction_refusal junction-cut
} -match glob -result {1 {*/junction-cut/tt/junction.tbl:9: the table ends after 2 of its 4 rows}}

test tables-junction-endless "a junction table without its end line is refused" -body {
    junction_refusal junction-endless
} -match glob -result {1 {*/junction-endless/tt/junction.tbl:11: the table has no end line*}}

test tables-junction-foreign "a junction table of another corner is refused at its corner line" -body {
    junction_refusal junction-foreign
} -match glob -result {1 {*/junction-foreign/tt/junction.tbl:2: corner is ss_cold, not tt of corner tt}}

test tables-junction-garbled "a garbled number of a junction table is refused with its line" -body {
    junction_refusal junction-garbled
} -match glob -result {1 {*/junction-garbled/tt/junction.tbl:9: "abc" is not a number}}

test tables-junction-outside "a reverse bias outside the junction table is refused" -body {
    stand_in junction-good
    set failed [catch {gilds::tables::junction nfet tt 0.2} message]
    set gilds::tables::place ""
    list $failed $message
} -result {1 {reverse bias = 0.2 V is outside the table, 0 V to 0.15 V}}

# the passive table of the resistors and the MIM capacitor
proc passive_of {name} {
    stand_in $name
    set failed [catch {gilds::tables::passive tt} result]
    set gilds::tables::place ""
    list $failed $result
}

test tables-passive-good "a passive table with a negative end resistance loads" -body {
    passive_of passive-good
} -result {0 {rhigh_sq 350 rhigh_end 960 rxhigh_sq 2600 rxhigh_end -250 mim_um2 2e-15}}

test tables-passive-negative "a passive table with a negative sheet resistance is refused" -body {
    passive_of passive-negative
} -match glob -result {1 {*/passive-negative/tt/passive.tbl:6: expected "rhigh_sq" and a positive number, found "rhigh_sq -350"}}

test tables-passive-short "a passive table without the end resistances is refused" -body {
    passive_of passive-short
} -match glob -result {1 {*/passive-short/tt/passive.tbl:7: expected "rhigh_end" and a number, found "rxhigh_sq 2600"}}

# the built tables against an operating point of the same device in ngspice
proc direct {kind corner l w vgs vds vsb} {
    set model sky130_fd_pr__${kind}_01v8
    set ad [expr {0.29 * $w}]
    set pd [expr {2 * ($w + 0.29)}]
    if {$kind eq "nfet"} {
        set nodes "d g 0 b"
        set sources "vg g 0 $vgs\nvd d 0 $vds\nvb b 0 [expr {-$vsb}]"
    } else {
        set nodes "d g 0 0"
        set sources "vg g 0 [expr {-$vgs}]\nvd d 0 [expr {-$vds}]"
    }
    set device "@m.xprobe.m$model"
    set deck [join [list "* direct operating point of $model" $sources \
        "xprobe $nodes $model l=$l w=$w ad=$ad as=$ad pd=$pd ps=$pd" ".control" "op"] \n]
    foreach {name expression} [list id "abs($device\[id\])" gm "$device\[gm\]" gds "$device\[gds\]" \
            cgg "$device\[cgg\] + $device\[cgso\] + $device\[cgdo\] + $device\[cgbo\]"] {
        append deck "\nlet $name = $expression\necho \"$name = \$&$name\""
    }
    append deck "\n.endc\n.end\n"
    lassign [gilds::sim::run $deck "" [file join $::root build tests tables $kind-$corner] $corner] figures
    set result {}
    foreach name {id gm gds cgg} {
        if {![dict exists $figures $name]} {
            error "the operating point printed no $name"
        }
        dict set result $name [lindex [dict get $figures $name] 0]
    }
    return $result
}

proc against {kind corner l w vgs vds vsb} {
    set table [gilds::tables::at $kind $corner $l $w $vgs $vds $vsb]
    set op [direct $kind $corner $l $w $vgs $vds $vsb]
    set result {}
    foreach name {id gm gds cgg} {
        set ratio [expr {[dict get $table $name] * $w / [dict get $op $name]}]
        lappend result $name [expr {abs($ratio - 1) <= 0.02 ? "within" : "off by [format %.2f [expr {($ratio - 1) * 100}]] %"}]
    }
    return $result
}


test tables-nfet-tt "the NMOS table at tt meets an operating point off the grid within 2 %" -body {
    against nfet tt 0.15 2 0.83 0.61 0.37
} -result {id within gm within gds within cgg within}

test tables-nfet-ss-cold "the NMOS table at ss_cold meets an operating point within 2 %" -body {
    against nfet ss_cold 0.15 2 0.83 0.61 0.37
} -result {id within gm within gds within cgg within}

test tables-pfet-tt "the PMOS table at tt meets a triode operating point within 2 %" -body {
    against pfet tt 0.15 $load_wf 1.27 0.23 0
} -result {id within gm within gds within cgg within}

test tables-pfet-ss-cold "the PMOS table at ss_cold meets a triode operating point within 2 %" -body {
    against pfet ss_cold 0.15 $load_wf 1.27 0.23 0
} -result {id within gm within gds within cgg within}

# the built junction table against the whole strips of the device table,
# which the sweep of the device geometries gives at the same corner
proc whole {kind corner l w vds vsb} {
    set unit [gilds::tables::junction $kind $corner [expr {$vds + $vsb}]]
    set sum [expr {[dict get $unit area] * 0.29 * $w + [dict get $unit perimeter] * 2 * ($w + 0.29) \
        + [dict get $unit width] * $w}]
    set table [expr {[dict get [gilds::tables::at $kind $corner $l $w 0.8 $vds $vsb] cdb] * $w}]
    set ratio [expr {$sum / $table}]
    expr {abs($ratio - 1) <= 0.01 ? "within" : "off by [format %.2f [expr {($ratio - 1) * 100}]] %"}
}

test tables-junction-nfet-tt "the junction sum of the NMOS table's whole strip meets its drain capacitance within 1 %" -body {
    whole nfet tt 0.15 2 0.6 0.25
} -result within

test tables-junction-pfet-ss-cold "the junction sum of the PMOS table's whole strip meets its drain capacitance within 1 %" -body {
    whole pfet ss_cold 0.15 $load_wf 0.2 0
} -result within

# an inner finger, half a shared strip, against its own operating point
proc inner {kind corner l w reverse} {
    set model sky130_fd_pr__${kind}_01v8
    set ad [expr {0.145 * $w}]
    set pd [expr {$w + 0.29}]
    set drain [expr {$kind eq "nfet" ? $reverse : -$reverse}]
    set device "@m.xprobe.m$model"
    set deck [join [list "* one inner finger of $model" "vd d 0 $drain" \
        "xprobe d 0 0 0 $model l=$l w=$w ad=$ad as=$ad pd=$pd ps=$pd" ".control" "op" \
        "let cj = $device\[capbd\]" {echo "cj = $&cj"} ".endc" ".end"] \n]
    lassign [gilds::sim::run $deck "" [file join $::root build tests tables junction-$kind-$corner] $corner] figures
    if {![dict exists $figures cj]} {
        error "the operating point printed no cj"
    }
    set unit [gilds::tables::junction $kind $corner $reverse]
    set sum [expr {[dict get $unit area] * $ad + [dict get $unit perimeter] * $pd + [dict get $unit width] * $w}]
    set ratio [expr {$sum / [lindex [dict get $figures cj] 0]}]
    expr {abs($ratio - 1) <= 0.01 ? "within" : "off by [format %.2f [expr {($ratio - 1) * 100}]] %"}
}

test tables-junction-inner-nfet "the junction sum of an inner NMOS finger meets ngspice at ss_cold within 1 %" -body {
    inner nfet ss_cold 0.15 2 1.23
} -result within

test tables-junction-inner-pfet "the junction sum of an inner PMOS finger meets ngspice at ff_hot within 1 %" -body {
    inner pfet ff_hot 0.15 $load_wf 0.17
} -result within

cleanupTests
