source [file join [file dirname [info script]] lib.tcl]

set design [gilds::design::read [file join $root designs pmilfd4.sized.tcl]]

# the predicted rest point against the headroom bench on the schematic
test predict-rest "the predicted operating point at tt meets the headroom bench's within 1 mV and 1 uA" -body {
    lassign [run_bench [gilds::bench::headroom $design] [gilds::netlist::core $design]] figures output
    set lines [regexp -all -inline -line {^headroom: VTUNE end \d.*$} $output]
    if {[llength $lines] != 2} {
        error "the headroom bench printed [llength $lines] operating points"
    }
    set result {}
    foreach line $lines vtune {0.3 1.5} {
        regexp {sa (\S+) V, t1 (\S+) V, vlg (\S+) V.* (\S+) mA at rest} $line -> sa t1 vlg ma
        set ring [gilds::predict::ring tt $design 1.8 $vtune]
        lappend result [expr {abs([dict get $ring sa] - $sa) < 1e-3}] [expr {abs([dict get $ring tail_v] - $t1) < 1e-3}] \
            [expr {abs([dict get $ring core_a] * 1e3 - $ma) < 1e-3}]
    }
    set result
} -result {1 1 1 1 1 1}

# the predicted stage gain against the AC gain of one stage in ngspice, its
# tail held at the predicted stage current and its loads at the predicted vlg
test predict-gain "the predicted stage gain at the slow end of tt meets an AC run of one stage within 5 %" -body {
    set ring [gilds::predict::ring tt $design 1.8 0.3]
    set pair [dict get $design pair]
    set load [dict get $design load]
    set lines [list "* one stage of pmilfd4_core" "vdd VDD 0 1.8" "vlg vlg 0 [dict get $ring vlg]"]
    lappend lines "vin inp inn dc 0 ac 1" "vcm cm 0 [dict get $ring cm]" "ep inp1 cm inp inn 0.5" "en inn1 cm inp inn -0.5"
    lappend lines "rp inp 0 1e9" "rn inn 0 1e9"
    lappend lines [gilds::netlist::mos pairp sky130_fd_pr__nfet_01v8 outn inp1 t VSS $pair]
    lappend lines [gilds::netlist::mos pairn sky130_fd_pr__nfet_01v8 outp inn1 t VSS $pair]
    lappend lines [gilds::netlist::mos loadp sky130_fd_pr__pfet_01v8 outp vlg VDD VDD $load]
    lappend lines [gilds::netlist::mos loadn sky130_fd_pr__pfet_01v8 outn vlg VDD VDD $load]
    lappend lines "vss VSS 0 0" "itail t VSS [dict get $ring stage_a]"
    lappend lines ".control" "op" "ac lin 1 1e3 1e3" "let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))" \
        {echo "gain = $&gain"} ".endc" ".end"
    lassign [run_bench [join $lines \n] ""] figures
    set measured [lindex [dict get $figures gain] 0]
    expr {abs([dict get $ring gain] / $measured - 1) < 0.05 ? "within" : "predicted [dict get $ring gain], measured $measured"}
} -result within

cleanupTests
