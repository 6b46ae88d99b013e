source [file join [file dirname [info script]] lib.tcl]

set cases [file join $root tests cases tables]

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
    against pfet tt 0.15 2.5 1.27 0.23 0
} -result {id within gm within gds within cgg within}

test tables-pfet-ss-cold "the PMOS table at ss_cold meets a triode operating point within 2 %" -body {
    against pfet ss_cold 0.15 2.5 1.27 0.23 0
} -result {id within gm within gds within cgg within}

cleanupTests
