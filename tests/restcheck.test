source [file join [file dirname [info script]] lib.tcl]

set design [gilds::design::read [file join $root designs pmilfd4.sized.tcl]]
set cases [file join $root tests cases]

proc close_to {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

# verdict, worst net and worst difference in mV of one comparison
proc judged {schematic extracted} {
    set result [gilds::restcheck::compare $schematic $extracted]
    set worst [dict get $result worst]
    list [dict get $result verdict] [dict get $worst net] [format %.1f [expr {[dict get $worst difference] * 1e3}]]
}

proc row {result net} {
    foreach row [dict get $result rows] {
        if {[dict get $row net] eq $net} {
            return $row
        }
    }
    error "no row for $net"
}

test restcheck-over "a net 5.1 mV off fails" -body {
    judged {mid 0.9} {mid {0.9 0.9051}}
} -result {fail mid 5.1}

test restcheck-under "a net 4.9 mV off passes" -body {
    judged {mid 0.9} {mid {0.9 0.8951}}
} -result {pass mid -4.9}

test restcheck-exact "a net exactly 5 mV off passes" -body {
    judged {mid 0.9} {mid {0.905}}
} -result {pass mid 5.0}

test restcheck-node-first "the worst node of a net counts when it comes first" -body {
    judged {mid 0.9} {mid {0.8958 0.9031 0.9}}
} -result {pass mid -4.2}

test restcheck-node-last "the worst node of a net counts when it comes last" -body {
    judged {mid 0.9} {mid {0.9 0.9031 0.8958}}
} -result {pass mid -4.2}

test restcheck-net-first "the worst net counts when it comes first" -body {
    judged {alpha 1.0 beta 0.5} {alpha {1.0061} beta {0.4978}}
} -result {fail alpha 6.1}

test restcheck-net-last "the worst net counts when it comes last" -body {
    judged {alpha 1.0 beta 0.5} {alpha {1.0022} beta {0.4939}}
} -result {fail beta -6.1}

test restcheck-range "a row gives the extracted range and its node count" -body {
    set row [row [gilds::restcheck::compare {mid 0.9} {mid {0.901 0.897 0.899}}] mid]
    list [dict get $row nodes] [dict get $row min] [dict get $row max] [dict get $row pass]
} -result {3 0.897 0.901 1}

test restcheck-absent-extracted "a schematic net absent from the extracted side fails" -body {
    gilds::restcheck::compare {mid 0.9 vlg 0.4} {mid {0.9}}
} -returnCodes error -match glob -result "*absent from the extracted netlist: vlg"

test restcheck-absent-schematic "an extracted net absent from the schematic fails" -body {
    gilds::restcheck::compare {mid 0.9} {mid {0.9} vlg {0.4}}
} -returnCodes error -match glob -result "*absent from the schematic netlist: vlg"

test restcheck-no-nets "a run that printed no schematic net fails" -body {
    gilds::restcheck::compare {} {}
} -returnCodes error -result "no schematic net was printed"

test restcheck-missing-schematic "a missing schematic netlist fails" -body {
    gilds::restcheck::netlist [file join $cases absent.spice] [file join $cases standin_divider_extracted.spice]
} -returnCodes error -match glob -result "the schematic netlist */absent.spice is missing"

test restcheck-missing-extracted "a missing extracted netlist fails" -body {
    gilds::restcheck::netlist [file join $cases standin_divider.spice] [file join $cases absent.spice]
} -returnCodes error -match glob -result "the extracted netlist */absent.spice is missing"

test restcheck-wrong-cell "a netlist without the core fails" -body {
    gilds::restcheck::netlist [file join $cases standin_divider.spice] [file join $cases designs missing_key.tcl]
} -returnCodes error -match glob -result "*has 0 subckts pmilfd4_core, not one"

# names as ngspice prints them
set printed "noise\n@@ begin vtune_lo op1\nv1#branch = -8.99550e-04\ne_vdd = 1.800000e+00\ns_vdd = 1.800000e+00\nxs.vlg = 6.200000e-01\nxe.vlg__a_n3005_n3097t13 = 6.18e-01\nxe.vlg = 6.210000e-01\nxe.vss__label7xt64 = 1.2e-03\ne_vss = 0\ns_vss = 0\nxs_load4p_1.inner = 1\nm.xe.x1.msky130_fd_pr__nfet_01v8#body = 1.2e-02\nxs.x1.inner = 0.3\n@@ end vtune_lo\nmore noise"

test restcheck-nets "printed nodes fall into nets by the name before __" -body {
    gilds::restcheck::nets [gilds::restcheck::section $printed vtune_lo]
} -result {schematic {vdd 1.800000e+00 vlg 6.200000e-01 vss 0} extracted {vdd 1.800000e+00 vlg {6.18e-01 6.210000e-01} vss {1.2e-03 0}} wiring {vdd 1.800000e+00 vlg {6.18e-01 6.210000e-01} vss {1.2e-03 0}}}

test restcheck-unparsed "a line between the markers that is not name = number fails" -body {
    gilds::restcheck::section [string map {"xs.vlg = 6.200000e-01" "xs.vlg = nan"} $printed] vtune_lo
} -returnCodes error -match glob -result "a line of section vtune_lo does not read as name = number: \"xs.vlg = nan\""

test restcheck-stray "a stray line between the markers fails" -body {
    gilds::restcheck::section [string map {"e_vss = 0" "Error: no such vector"} $printed] vtune_lo
} -returnCodes error -match glob -result "*does not read as name = number*"

test restcheck-no-section "a missing marker section fails" -body {
    gilds::restcheck::section $printed vtune_hi
} -returnCodes error -match glob -result "ngspice printed no section vtune_hi*"

test restcheck-no-end "a section cut short fails" -body {
    gilds::restcheck::section [string map {"@@ end vtune_lo" ""} $printed] vtune_lo
} -returnCodes error -match glob -result "ngspice printed no section vtune_lo*"

test restcheck-failed-op "a section printed from the const plot fails" -body {
    gilds::restcheck::section [string map {"vtune_lo op1" "vtune_lo const"} $printed] vtune_lo
} -returnCodes error -match glob -result "the op of vtune_lo gave no operating point*"

test restcheck-diffusion "the drains and sources of transistors are diffusion nodes, their gates, bodies and other devices' pins are not" -body {
    lsort [gilds::restcheck::diffusion [join {
        ".subckt pmilfd4_core VDD VSS VTUNE IBIAS RF4P RF4N RF2P RF2N O4P O4N"
        "X0 O4N__a1 o3p__a2 t4__a3 VSS__b1 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 w=2 l=0.15"
        "X1 VDD__c1 vlg__d1 O4P__a4 VDD__c2 sky130_fd_pr__pfet_01v8 w=2.5 l=0.15"
        "X2 ntd__e1 VSS__e2 VSS__e3 sky130_fd_pr__res_high_po_0p35 l=7.7"
        "X3 vlg__d2 VDD__c3 sky130_fd_pr__cap_mim_m3_1 l=8 w=8"
        "R1 VSS__b1 VSS__e2 4.2"
        ".ends"} \n]]
} -result {o4n__a1 o4p__a4 t4__a3 vdd__c1}

test restcheck-wiring-first "the worst wiring node counts when it comes first" -body {
    set result [gilds::restcheck::compare {vdd 1.8} {vdd {1.7994 1.7898 1.8}} {vdd {1.7994 1.8}}]
    set row [row $result vdd]
    list [dict get $result verdict] [format %.1f [expr {[dict get $row worst] * 1e3}]] [format %.1f [expr {[dict get $row wire] * 1e3}]]
} -result {fail -10.2 -0.6}

test restcheck-wiring-last "the worst wiring node counts when it comes last" -body {
    set result [gilds::restcheck::compare {vdd 1.8} {vdd {1.8 1.7898 1.7994}} {vdd {1.8 1.7994}}]
    set row [row $result vdd]
    list [dict get $result verdict] [format %.1f [expr {[dict get $row worst] * 1e3}]] [format %.1f [expr {[dict get $row wire] * 1e3}]]
} -result {fail -10.2 -0.6}

test restcheck-wiring-none "a net whose every node is a drain or source has no wiring figure, and its table row says so" -body {
    set result [gilds::restcheck::compare {sa 0.41} {sa {0.4061}} {}]
    list [dict get [row $result sa] wire] [string match "* -" [lindex [split [gilds::restcheck::table [dict get $result rows]] \n] 1]]
} -result {{} 1}

test restcheck-wiring-split "printed nodes in the diffusion list stay out of the wiring" -body {
    dict get [gilds::restcheck::nets [gilds::restcheck::section $printed vtune_lo] {vlg__a_n3005_n3097t13}] wiring
} -result {vdd 1.800000e+00 vlg 6.210000e-01 vss {1.2e-03 0}}

# the stand-in's divider voltages in closed form at the corner's VDD and IBIAS
lassign [gilds::sim::corner tt] vdd
set ibias [dict get [gilds::sim::corner_params tt] ibias]

test restcheck-standin "ngspice puts the split stand-in 7.2 mV off on O4P and nowhere else over 5 mV" -body {
    set folder [file join $root build tests [pid]-restcheck]
    set netlist [gilds::restcheck::netlist [file join $cases standin_divider.spice] [file join $cases standin_divider_extracted.spice]]
    set results [gilds::restcheck::corner $netlist $design tt $folder]
    set deck [read_text [file join $folder deck.sp]]
    set checks [list [regexp {\nset num_threads=1\n} $deck] [llength [regexp -all -inline {\.lib } $deck]]]
    foreach end {vtune_lo vtune_hi} vtune {0.3 1.5} {
        set result [dict get $results $end]
        puts "restcheck-standin, VTUNE $vtune V:\n[gilds::restcheck::table [dict get $result rows]]"
        set mid [row $result mid]
        set o4p [row $result o4p]
        set vss [row $result vss]
        lappend checks [dict get $result verdict] [dict get $result worst net] \
            [close_to [dict get [row $result vtune] schematic] $vtune] \
            [close_to [dict get [row $result ibias] max] [expr {$ibias * 10e3}]] \
            [close_to [dict get $mid schematic] [expr {$vdd / 2}]] \
            [close_to [dict get $mid min] [expr {$vdd * 9960 / 20e3}]] \
            [close_to [dict get $mid max] [expr {$vdd / 2}]] \
            [close_to [dict get $o4p worst] [expr {$vdd * (19880 - 20e3) / 30e3}]] \
            [close_to [dict get $vss worst] [expr {$vdd * 50 / 30e3}]] \
            [dict get $mid pass] [dict get $o4p pass] [dict get $vss pass] [llength [dict get $result rows]]
    }
    set checks
} -result {1 1 fail o4p 1 1 1 1 1 1 1 1 0 1 11 fail o4p 1 1 1 1 1 1 1 1 0 1 11}

# ngspice writes its notes unbuffered and its printed lines through a
# buffer, so a note on the same channel can split a printed line; the
# run keeps them apart, and every printed value must read whole
test sim-notes "printed values stay whole when ngspice writes notes between them" -body {
    set lines [list "* printed values with notes between them" "v1 a 0 1" "r1 a 0 1k" ".control" "op"]
    for {set k 0} {$k < 300} {incr k} {
        lappend lines "echo \"value_$k = $k.123456789\""
        if {$k % 20 == 19} {
            lappend lines nosuchcommand
        }
    }
    lappend lines ".endc" ".end"
    lassign [gilds::sim::run [join $lines \n] "" [file join $root build tests sim notes]] figures output
    set whole 0
    for {set k 0} {$k < 300} {incr k} {
        if {[dict exists $figures value_$k] && [dict get $figures value_$k] == "$k.123456789"} {
            incr whole
        }
    }
    list $whole [regexp {nosuchcommand: no such command} $output]
} -result {300 1}

cleanupTests
