source [file join [file dirname [info script]] lib.tcl]

test cost-resistors "resistors count once for each net that they touch, the largest count first" -body {
    gilds::cost::resistors [join {
        "* a stand-in"
        "R1 VSS__a VSS__b 1.5"
        "Rw2 vlg__x VDD 2"
        "Rw3 VSS VSS__c 3"
        "X1 VSS__a g VSS__b VSS__b sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        "C1 vlg__x VSS 1f"
    } \n]
} -result {VSS 2 vlg 1 VDD 1}

test cost-resistors-order "the order of the counts does not follow the order of the lines" -body {
    gilds::cost::resistors [join {
        "Rw2 vlg__x VDD 2"
        "Rw4 vlg__y vlg__x 2"
        "Rw5 vlg__z vlg__y 2"
        "R1 VSS__a VSS__b 1.5"
    } \n]
} -result {vlg 3 VDD 1 VSS 1}

test cost-resistors-garbled "a resistor line with too few fields fails" -body {
    gilds::cost::resistors "R1 VSS__a\n"
} -returnCodes error -result {a resistor line has too few fields: "R1 VSS__a"}

test cost-deck "the deck gains KLU, a time from the start of its control script to its end and the run statistics, and its transient length is read" -body {
    lassign [gilds::cost::deck "* title\n.control\ntran 20p 30n\ntran 20p 30n\n.endc\n.end\n"] deck length
    list $length [lindex [split $deck \n] 1] [regexp {\n\.control\nrusage cputime\ntran} $deck] \
        [regexp {\nrusage cputime\necho "@@ cost end"\nrusage all\n\.endc} $deck]
} -result {30 {.option klu} 1 1}

test cost-deck-mixed "transients of unlike lengths fail" -body {
    gilds::cost::deck "* title\n.control\ntran 20p 30n\ntran 20p 42n\n.endc\n"
} -returnCodes error -result {the deck's transients do not share one length: "30n 42n"}

test cost-deck-unit "a transient length not in ns fails" -body {
    gilds::cost::deck "* title\n.control\ntran 20p 3u\n.endc\n"
} -returnCodes error -result {the transient length "3u" is not in ns}

test cost-deck-no-control "a deck without .endc fails" -body {
    gilds::cost::deck "* title\ntran 20p 30n\n"
} -returnCodes error -result {the deck has no .endc}

# two runs of 30 ns in 6 s are 0.1 s a ns; the time after the end marker is
# the statistics' own and does not count
set printed "Initial Transient Solution\nx\nInitial Transient Solution\nelapsed time since last call (seconds) = 6.0 \n@@ cost end\nelapsed time since last call (seconds) = 0.000 \nCircuit Equations = 1201\nCircuit original non-zeroes = 10752\nCircuit fill-in non-zeroes = 18183\nCircuit total non-zeroes = 28935\nTotal analysis time (seconds) = 2.9\n"

test cost-figures "the cost a ns is the analysis time over the runs times their length" -body {
    set result [gilds::cost::figures $printed 30]
    list [dict get $result runs] [dict get $result ns] [format %.4f [dict get $result per_ns]] \
        [dict get $result equations] [dict get $result nonzeros] [dict get $result fill]
} -result {2 60 0.1000 1201 28935 18183}

test cost-figures-no-time "output without the time of the control script fails" -body {
    gilds::cost::figures [string map {"elapsed time since last call (seconds) = 6.0 \n" ""} $printed] 30
} -returnCodes error -result {ngspice printed no time for the control script}

test cost-figures-no-end "output that stops before the end of the control script fails" -body {
    gilds::cost::figures [string map {"@@ cost end" ""} $printed] 30
} -returnCodes error -result {ngspice did not reach the end of the control script}

test cost-figures-stray-time "a time printed after the end marker is not taken for the control script's" -body {
    format %.3f [dict get [gilds::cost::figures [string map {"= 6.0 " "= 0.0 " "= 0.000 " "= 6.000 "} $printed] 30] seconds]
} -result 0.000

test cost-figures-garbled "a garbled statistic fails" -body {
    gilds::cost::figures [string map {"= 28935" "= lots"} $printed] 30
} -returnCodes error -result {ngspice printed no nonzeros}

test cost-figures-no-run "output without a transient fails" -body {
    gilds::cost::figures [string map {"Initial Transient Solution" ""} $printed] 30
} -returnCodes error -result {ngspice ran no transient}

cleanupTests
