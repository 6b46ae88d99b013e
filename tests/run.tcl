set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set missed {}

# listed misses: a failing case that stays in and does not fail the run
set misses {}
if {[file exists tests/misses]} {
    set channel [open tests/misses]
    foreach line [split [read $channel] \n] {
        if {[regexp {^([\w-]+)\s+(.+)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

proc step {name script} {
    global passed failed
    puts "== $name"
    flush stdout
    if {[catch {uplevel 1 $script} message]} {
        puts "== $name failed: $message"
        incr failed
    } else {
        incr passed
    }
}

# one tcltest file in its own interpreter; its cases count one by one
proc suite {file} {
    global passed failed misses missed
    puts "== $file"
    flush stdout
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        puts "== $file printed no tally"
        incr failed
        return
    }
    if {$skipped > 0} {
        puts "== $file skipped $skipped cases, which counts as failed"
        incr failed $skipped
    }
    incr passed $good
    foreach {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[dict exists $misses $name]} {
            lappend missed "$name: [dict get $misses $name]"
        } else {
            incr failed
        }
    }
}

proc run {args} {
    set status [catch {exec {*}$args >@stdout 2>@stderr} message]
    if {$status} {
        error $message
    }
}

foreach file {tests/design.test tests/netlist.test tests/bench.test tests/rf4.test tests/states.test tests/compare.test} {
    suite $file
}

step build {
    run make all
}

# the committed sizes, netlist and benches are the ones the build writes
step generated {
    set changed [exec git status --porcelain -- designs cells benches]
    if {$changed ne ""} {
        error "the build changed committed files:\n$changed"
    }
}

foreach file {tests/tables.test tests/size.test tests/predict.test} {
    suite $file
}

# one ngspice run a core
if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
    set cores 2
}

step signoff {
    set channel [open "|signoff run signoff/pmilfd4.toml -j $cores 2>@1"]
    set last ""
    while {[gets $channel line] >= 0} {
        puts $line
        if {[string trim $line] ne ""} {
            set last [string trim $line]
        }
    }
    catch {close $channel}
    if {![regexp {^SIGNOFF (PASS|OPEN)\M} $last]} {
        error "the last line is \"$last\""
    }
}

step compare {
    run tclsh bin/gilds compare
}

puts "== pending"
if {[file exists signoff/pending]} {
    set channel [open signoff/pending]
    puts [read $channel]
    close $channel
}

step extract {
    run signoff extract signoff/pmilfd4.toml pmilfd4_core
}
suite tests/startup.test

foreach line $missed {
    puts "listed miss: $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
