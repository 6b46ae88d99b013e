set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require gilds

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
    puts "== $file"
    flush stdout
    catch {exec tclsh $file 2>@1} output
    tally $file $output
}

# one ngspice run a core
if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
    set cores 2
}

# tcltest files side by side, as many at a time as there are cores, each
# printed whole and counted in the order given
proc suites {files} {
    global cores outputs finished
    set queue $files
    set launched 0
    set finished 0
    array unset outputs
    while {[llength $queue] > 0 || $launched > $finished} {
        while {[llength $queue] > 0 && $launched - $finished < $cores} {
            set file [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set channel [open "|tclsh $file 2>@1"]
            fconfigure $channel -blocking 0
            set outputs($file) ""
            fileevent $channel readable [list collect $channel $file]
            incr launched
        }
        if {$launched > $finished} {
            vwait finished
        }
    }
    foreach file $files {
        puts "== $file"
        tally $file $outputs($file)
    }
}

proc collect {channel file} {
    global outputs finished
    append outputs($file) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        set outputs($file) [string trimright $outputs($file) \n]
        incr finished
    }
}

proc tally {file output} {
    global passed failed misses missed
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

suites {tests/rf4.test tests/vstep.test tests/rf2.test tests/bench.test tests/states.test tests/design.test tests/netlist.test tests/compare.test tests/restcheck.test tests/cost.test tests/shifter.test}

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

suites {tests/predict.test tests/tables.test tests/size.test}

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

# the text of the pending list, read once; none is an empty list
set pending ""
if {[file exists signoff/pending]} {
    set channel [open signoff/pending]
    set pending [read $channel]
    close $channel
}

# a prediction off by more than a factor of 2 is a listed miss, counted
# neither passed nor failed, where the gilds:sizing row of signoff/pending
# names its figure and corner; any other failure of the step fails
puts "== compare"
flush stdout
set status [catch {exec tclsh bin/gilds compare 2>@1} output]
puts $output
if {!$status} {
    incr passed
} else {
    set listed [gilds::compare::listed $output $pending]
    if {[llength [dict get $listed missed]] == 0 || [llength [dict get $listed unlisted]] > 0
            || ![regexp {predictions are off by more than a factor of 2} $output]} {
        puts "== compare failed: [expr {[llength [dict get $listed unlisted]] ? "not in the gilds:sizing row: [join [dict get $listed unlisted] {, }]" : "see above"}]"
        incr failed
    } else {
        lappend missed "gilds compare: [join [dict get $listed missed] {, }], named in the gilds:sizing row of signoff/pending"
    }
}

puts "== pending"
puts $pending

step extract {
    run signoff extract signoff/pmilfd4.toml pmilfd4_core
}

# a failing restcheck with a row of its own in signoff/pending is a listed
# miss, counted neither passed nor failed
puts "== restcheck"
flush stdout
set listed ""
foreach line [split $pending \n] {
    if {[regexp {^gilds:restcheck(?:\s+(.*))?$} $line -> reason]} {
        set listed "gilds:restcheck: [string trim $reason]"
        break
    }
}
if {[catch {run tclsh bin/gilds restcheck} message]} {
    if {$listed eq ""} {
        puts "== restcheck failed: $message"
        incr failed
    } else {
        lappend missed $listed
    }
} else {
    incr passed
}

suite tests/startup.test

foreach line $missed {
    puts "listed miss: $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
