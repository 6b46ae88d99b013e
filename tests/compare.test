source [file join [file dirname [info script]] lib.tcl]

set cases [file join $root build tests compare]
file delete -force $cases
set corners [gilds::compare::corners]

# sign-off figures of the stand-in runs, the same at every corner, and the
# predictions that meet them, with the pull in place of the VTUNE of lock
set base {
    point_ghz_0 0.7 point_ghz_1 0.8 point_ghz_2 0.9 point_ghz_3 1.0
    point_ghz_4 1.1 point_ghz_5 1.2 point_ghz_6 1.3
    fmin_ghz 0.7 fmax_ghz 1.3 core_ma_max 0.55 m56_margin_mv 180 vtune_1g 0.75 push_pct 1.8
    lock_range_pct 30 vtune_lock 0.85 rf2_lock_range_pct 70
}
set guessed [dict remove $base vtune_lock]
dict set guessed pull_v [expr {[dict get $base vtune_lock] - [dict get $base vtune_1g]}]
set csv_rows {
    tuning_low fmin_ghz GHz tuning_high fmax_ghz GHz core_current core_ma_max mA
    m56_saturation m56_margin_mv mV rf4_lock_range lock_range_pct %
    rf2_lock_range rf2_lock_range_pct %
}

proc figures {} {
    set result {}
    foreach corner $::corners {
        dict set result $corner $::base
    }
    return $result
}

proc drop {figures corner names} {
    foreach name $names {
        dict unset figures $corner $name
    }
    return $figures
}

# a stand-in sign-off folder holding the figures as values.csv rows and
# run.log lines; a corner left with no figure of a bench gets no run.log
# of that bench
proc write_case {name figures} {
    set folder [file join $::cases $name]
    write_text [file join $folder report.json] \
        "{\"verdict\": \"OPEN\", \"checks\": {\"spec\": {\"status\": \"open\", \"items\": \[\]}}}\n"

    set csv "row,where,value,unit,netlist\n"
    foreach {row figure unit} $::csv_rows {
        dict for {corner values} $figures {
            if {[dict exists $values $figure]} {
                append csv "$row,$corner,[dict get $values $figure],$unit,layout\n"
            }
        }
    }
    append csv "core_width,the bounding box of pmilfd4_core,35.11,um,layout\n"
    write_text [file join $folder spec values.csv] $csv

    set heads {
        tuning "tuning: point 0 vtune 0.3 V, 0.7 GHz, 0.5 mA\ntop                 =  3.4e-01 at=  2.4e-08\n"
        rf4 "rf4: vtune 0.85 V, input 4 GHz, ratio 4 over 20 cycles, locked 1\nrf4: 26 runs\nlock_lo_ghz = 3.4\nlock_hi_ghz = 4.6\n"
    }
    dict for {corner values} $figures {
        dict for {bench names} $gilds::compare::logs {
            set log [dict get $heads $bench]
            set any 0
            dict for {name value} $values {
                if {$name in $names} {
                    append log "$name = $value\n"
                    set any 1
                }
            }
            if {$any} {
                write_text [file join $folder spec $bench $corner run.log] $log
            }
        }
    }
    return $folder
}

# the error of reading a stand-in folder
proc fault {folder} {
    if {![catch {gilds::compare::extracted $folder $::corners} message]} {
        return "no error"
    }
    return $message
}

# predictions of the stand-in figures, times factor where a change gives one
proc predictions {args} {
    set result {}
    foreach corner $::corners {
        dict set result $corner $::guessed
    }
    foreach {corner name factor} $args {
        dict set result $corner $name [expr {[dict get $::guessed $name] * $factor}]
    }
    return $result
}

# the verdict, the misses and the worst entry of a judgement
proc verdict {judged} {
    dict with judged {
        list $verdict $misses [dict get $worst corner] [dict get $worst figure] [format %.3f [dict get $worst ratio]]
    }
}

proc line {path number} {
    lindex [split [read_text $path] \n] [expr {$number - 1}]
}

set plain [gilds::compare::extracted [write_case plain [figures]] $corners]

test compare-read "every figure of every corner is read back as written, and the pull is formed" -body {
    set wrong 0
    foreach corner $corners {
        dict for {name value} $base {
            if {[dict get $plain $corner $name] != $value} {
                incr wrong
            }
        }
    }
    list [dict size $plain] [dict size [dict get $plain tt]] $wrong [format %.3f [dict get $plain ff_hot pull_v]]
} -result {5 17 0 0.100}

test compare-near "ratios near 1 pass and the farthest is the worst" -body {
    set changes {}
    set index 0
    foreach corner $corners {
        foreach name [dict keys $guessed] {
            lappend changes $corner $name [expr {$index % 2 ? 0.9 : 1.1}]
            incr index
        }
    }
    lappend changes ff_cold push_pct 0.8
    set judged [gilds::compare::judge [predictions {*}$changes] $plain]
    dict with judged {
        list $verdict $misses [dict get $worst corner] [dict get $worst figure] [format %.3f [dict get $worst ratio]]
    }
} -result {pass 0 ff_cold push_pct 0.800}

test compare-high "a ratio just past 2 fails" -body {
    set judged [gilds::compare::judge [predictions ss_hot point_ghz_4 2.01] $plain]
    dict with judged {
        list $verdict $misses [dict get $worst corner] [dict get $worst figure] [format %.2f [dict get $worst ratio]]
    }
} -result {fail 1 ss_hot point_ghz_4 2.01}

test compare-low "a ratio just under 0.5 fails" -body {
    set judged [gilds::compare::judge [predictions ff_hot m56_margin_mv 0.499] $plain]
    dict with judged {
        list $verdict $misses [dict get $worst corner] [dict get $worst figure] [format %.3f [dict get $worst ratio]]
    }
} -result {fail 1 ff_hot m56_margin_mv 0.499}

test compare-inside "ratios of 1.99 and 0.503 pass" -body {
    set high [gilds::compare::judge [predictions tt core_ma_max 1.99] $plain]
    set low [gilds::compare::judge [predictions ss_cold vtune_1g 0.503] $plain]
    list [dict get $high verdict] [dict get $low verdict]
} -result {pass pass}

test compare-worst "of two misses the worse is reported, in either order" -body {
    set first [gilds::compare::judge [predictions tt fmin_ghz 2.5 ss_cold fmax_ghz 3.0] $plain]
    set second [gilds::compare::judge [predictions tt fmin_ghz 3.0 ss_cold fmax_ghz 2.5] $plain]
    lmap judged [list $first $second] {
        list [dict get $judged misses] [dict get $judged worst corner] [dict get $judged worst figure] \
            [format %.1f [dict get $judged worst ratio]]
    }
} -result {{2 ss_cold fmax_ghz 3.0} {2 tt fmin_ghz 3.0}}

test compare-worst-low "a miss below 1 is worse than one above it that is nearer in log ratio" -body {
    set judged [gilds::compare::judge [predictions tt push_pct 2.4 ff_hot fmax_ghz 0.4] $plain]
    list [dict get $judged worst corner] [dict get $judged worst figure]
} -result {ff_hot fmax_ghz}

test compare-no-report "a missing report.json fails" -body {
    set folder [write_case no_report [figures]]
    file delete [file join $folder report.json]
    fault $folder
} -match glob -result "*no_report/report.json can't be read, so there is no sign-off run to compare with*"

test compare-bad-report "a report.json that is not JSON or has no checks.spec fails" -body {
    set garbled [write_case garbled_report [figures]]
    write_text [file join $garbled report.json] "\{\"checks\": \{"
    set partial [write_case partial_report [figures]]
    write_text [file join $partial report.json] "{\"checks\": {\"drc\": {}}}"
    list [string match "*garbled_report/report.json is not JSON*" [fault $garbled]] \
        [string match "*partial_report/report.json has no checks.spec*" [fault $partial]]
} -result {1 1}

test compare-no-values "a missing values.csv fails" -body {
    set folder [write_case no_values [figures]]
    file delete [file join $folder spec values.csv]
    fault $folder
} -match glob -result "*no_values/spec/values.csv can't be read*"

test compare-no-rows "a corner with no values.csv rows fails" -body {
    fault [write_case no_rows [drop [figures] ss_hot {fmin_ghz fmax_ghz core_ma_max m56_margin_mv}]]
} -match glob -result "*no_rows/spec/values.csv has no row tuning_low at ss_hot, so fmin_ghz at ss_hot is unknown"

test compare-no-row "a corner that lacks one values.csv row fails" -body {
    fault [write_case no_row [drop [figures] ff_hot core_ma_max]]
} -match glob -result "*no_row/spec/values.csv has no row core_current at ff_hot, so core_ma_max at ff_hot is unknown"

test compare-no-log "a corner with no tuning run.log fails" -body {
    fault [write_case no_log [drop [figures] ff_cold [dict get $gilds::compare::logs tuning]]]
} -match glob -result "*no_log/spec/tuning/ff_cold/run.log can't be read, so the tuning figures at ff_cold are unknown*"

test compare-no-point "a run.log that lacks a point line fails" -body {
    fault [write_case no_point [drop [figures] ss_cold point_ghz_5]]
} -match glob -result {*no_point/spec/tuning/ss_cold/run.log has no line "point_ghz_5 = number", so point_ghz_5 at ss_cold is unknown}

test compare-garbled-row "a garbled values.csv value fails, naming its line" -body {
    set figures [figures]
    dict set figures tt fmin_ghz 0.9x
    set folder [write_case garbled_row $figures]
    set message [fault $folder]
    if {![regexp {/values\.csv:(\d+) gives fmin_ghz at tt as "0\.9x", which is not a number$} $message -> number]} {
        error $message
    }
    line [file join $folder spec values.csv] $number
} -result tuning_low,tt,0.9x,GHz,layout

test compare-garbled-line "a garbled run.log value fails, naming its line" -body {
    set figures [figures]
    dict set figures ss_hot point_ghz_3 abc
    set folder [write_case garbled_line $figures]
    set message [fault $folder]
    if {![regexp {/ss_hot/run\.log:(\d+) gives point_ghz_3 at ss_hot as "abc", which is not a number$} $message -> number]} {
        error $message
    }
    line [file join $folder spec tuning ss_hot run.log] $number
} -result "point_ghz_3 = abc"

test compare-twice "a figure given twice fails, in values.csv and in run.log" -body {
    set repeated_row [write_case twice_row [figures]]
    set path [file join $repeated_row spec values.csv]
    write_text $path "[read_text $path]tuning_high,ff_cold,1.4,GHz,layout\n"
    set repeated_line [write_case twice_line [figures]]
    set path [file join $repeated_line spec tuning tt run.log]
    write_text $path "[read_text $path]vtune_1g = 0.8\n"
    list [regexp {/values\.csv:33 gives fmax_ghz at ff_cold a second time, first at line 10$} [fault $repeated_row]] \
        [regexp {/tt/run\.log:12 gives vtune_1g at tt a second time, first at line 10$} [fault $repeated_line]]
} -result {1 1}

test compare-nonpositive "a value at or below zero fails on either side" -body {
    set figures [figures]
    dict set figures ff_hot m56_margin_mv -12
    set negative [fault [write_case negative_row $figures]]
    set figures [figures]
    dict set figures tt vtune_1g 0
    set zero [fault [write_case zero_line $figures]]
    catch {gilds::compare::judge [predictions ss_cold push_pct 0] $plain} predicted
    list [regexp {/values\.csv:\d+ gives m56_margin_mv at ff_hot as -12, at or below zero} $negative] \
        [regexp {/tt/run\.log:\d+ gives vtune_1g at tt as 0, at or below zero} $zero] \
        $predicted
} -result {1 1 {the prediction gives push_pct at ss_cold as 0.0, at or below zero, so no ratio can be formed}}

test compare-predictions "a prediction that is missing, unknown or not a number fails" -body {
    set short [predictions]
    dict unset short ff_hot
    set missing [predictions]
    dict unset missing tt point_ghz_2
    set unknown [predictions]
    dict set unknown ss_hot fmid_ghz 1.0
    set garbled [predictions]
    dict set garbled ff_cold fmax_ghz 1.3GHz
    lmap predictions [list $short $missing $unknown $garbled] {
        catch {gilds::compare::judge $predictions $plain} message
        set message
    }
} -result [list "the predictions give no corner ff_hot" \
    "the predictions give no point_ghz_2 at tt" \
    "the predictions give fmid_ghz at ss_hot, which is no figure of the comparison" \
    {the prediction gives fmax_ghz at ff_cold as "1.3GHz", which is not a number}]

test compare-range-limits "a lock range ratio just past 2 or just under 0.5 fails, and 1.99 and 0.503 pass" -body {
    lmap factor {2.01 0.499 1.99 0.503} {
        verdict [gilds::compare::judge [predictions ss_cold lock_range_pct $factor] $plain]
    }
} -result {{fail 1 ss_cold lock_range_pct 2.010} {fail 1 ss_cold lock_range_pct 0.499} {pass 0 ss_cold lock_range_pct 1.990} {pass 0 ss_cold lock_range_pct 0.503}}

test compare-pull-limits "a pull ratio just past 2 or just under 0.5 fails, and 1.99 and 0.503 pass" -body {
    lmap factor {2.01 0.499 1.99 0.503} {
        verdict [gilds::compare::judge [predictions ff_hot pull_v $factor] $plain]
    }
} -result {{fail 1 ff_hot pull_v 2.010} {fail 1 ff_hot pull_v 0.499} {pass 0 ff_hot pull_v 1.990} {pass 0 ff_hot pull_v 0.503}}

test compare-pull-sign "a pull of the wrong sign fails, whatever its size" -body {
    lmap factor {-1 -0.01 0} {
        verdict [gilds::compare::judge [predictions tt pull_v $factor] $plain]
    }
} -result {{fail 1 tt pull_v -1.000} {fail 1 tt pull_v -0.010} {fail 1 tt pull_v 0.000}}

test compare-pull-measured-sign "a measured pull of the wrong sign or of 0 fails" -body {
    set figures [figures]
    dict set figures ss_hot vtune_lock 0.7
    set below [gilds::compare::extracted [write_case pull_below $figures] $corners]
    dict set figures ss_hot vtune_lock 0.75
    set level [gilds::compare::extracted [write_case pull_level $figures] $corners]
    lmap measured [list $below $level] {
        lrange [verdict [gilds::compare::judge [predictions] $measured]] 0 3
    }
} -result {{fail 1 ss_hot pull_v} {fail 1 ss_hot pull_v}}

test compare-worst-range "of two lock range misses the worse is reported, in either order" -body {
    set first [gilds::compare::judge [predictions tt lock_range_pct 2.5 ss_cold lock_range_pct 0.3] $plain]
    set second [gilds::compare::judge [predictions tt lock_range_pct 0.3 ss_cold lock_range_pct 2.5] $plain]
    list [verdict $first] [verdict $second]
} -result {{fail 2 ss_cold lock_range_pct 0.300} {fail 2 tt lock_range_pct 0.300}}

test compare-worst-pull "of two pull misses the worse is reported, in either order" -body {
    set first [gilds::compare::judge [predictions ss_hot pull_v 2.2 ff_cold pull_v 3.5] $plain]
    set second [gilds::compare::judge [predictions ss_hot pull_v 3.5 ff_cold pull_v 2.2] $plain]
    list [verdict $first] [verdict $second]
} -result {{fail 2 ff_cold pull_v 3.500} {fail 2 ss_hot pull_v 3.500}}

test compare-worst-sign "a pull of the wrong sign is worse than any ratio, in either order" -body {
    set first [gilds::compare::judge [predictions tt lock_range_pct 50 ff_hot pull_v -0.9] $plain]
    set second [gilds::compare::judge [predictions tt pull_v -0.9 ff_hot lock_range_pct 50] $plain]
    list [verdict $first] [verdict $second]
} -result {{fail 2 ff_hot pull_v -0.900} {fail 2 tt pull_v -0.900}}

test compare-no-lock "a measured lock range of 0 fails it and the pull at its corner, and the rest is still compared" -body {
    set figures [figures]
    dict set figures ss_hot lock_range_pct 0
    dict set figures ss_hot vtune_lock 0
    set measured [gilds::compare::extracted [write_case no_lock $figures] $corners]
    set judged [gilds::compare::judge [predictions ff_cold fmax_ghz 3.0] $measured]
    set near [gilds::compare::judge [predictions] $measured]
    list [verdict $judged] [dict get $judged ratios ss_hot lock_range_pct ratio] \
        [format %.2f [dict get $judged ratios ff_cold fmax_ghz ratio]] [lrange [verdict $near] 0 1]
} -result {{fail 3 ss_hot lock_range_pct inf} Inf 3.00 {fail 2}}

test compare-no-lock-pull "where no lock was measured the pull fails even with its sign right" -body {
    set figures [figures]
    dict set figures tt lock_range_pct 0
    set measured [gilds::compare::extracted [write_case no_lock_pull $figures] $corners]
    set judged [gilds::compare::judge [predictions] $measured]
    list [dict get $judged misses] [format %.2f [dict get $judged ratios tt pull_v ratio]]
} -result {2 1.00}

test compare-no-lock-predicted "a predicted lock range of 0 fails against a measured lock" -body {
    lrange [verdict [gilds::compare::judge [predictions ff_cold lock_range_pct 0] $plain]] 0 3
} -result {fail 1 ff_cold lock_range_pct}

test compare-negative-range "a lock range or VTUNE of lock below zero fails as input" -body {
    set figures [figures]
    dict set figures ff_hot lock_range_pct -3
    set range [fault [write_case negative_range $figures]]
    set figures [figures]
    dict set figures tt vtune_lock -0.1
    set vtune [fault [write_case negative_vtune $figures]]
    list [regexp {/values\.csv:\d+ gives lock_range_pct at ff_hot as -3, below zero} $range] \
        [regexp {/rf4/tt/run\.log:\d+ gives vtune_lock at tt as -0\.1, below zero} $vtune]
} -result {1 1}

test compare-no-rf4-log "a corner with no rf4 run.log fails" -body {
    fault [write_case no_rf4_log [drop [figures] ss_cold vtune_lock]]
} -match glob -result "*no_rf4_log/spec/rf4/ss_cold/run.log can't be read, so the rf4 figures at ss_cold are unknown*"

test compare-no-rf4-row "a corner with no rf4_lock_range row fails" -body {
    fault [write_case no_rf4_row [drop [figures] ff_cold lock_range_pct]]
} -match glob -result "*no_rf4_row/spec/values.csv has no row rf4_lock_range at ff_cold, so lock_range_pct at ff_cold is unknown"

test compare-no-rf2-row "a corner with no rf2_lock_range row fails" -body {
    fault [write_case no_rf2_row [drop [figures] ss_hot rf2_lock_range_pct]]
} -match glob -result "*no_rf2_row/spec/values.csv has no row rf2_lock_range at ss_hot, so rf2_lock_range_pct at ss_hot is unknown"

test compare-rf2-limits "an RF2 lock range ratio just past 2 or just under 0.5 fails, and 1.99 and 0.503 pass" -body {
    lmap factor {2.01 0.499 1.99 0.503} {
        verdict [gilds::compare::judge [predictions ff_cold rf2_lock_range_pct $factor] $plain]
    }
} -result {{fail 1 ff_cold rf2_lock_range_pct 2.010} {fail 1 ff_cold rf2_lock_range_pct 0.499} {pass 0 ff_cold rf2_lock_range_pct 1.990} {pass 0 ff_cold rf2_lock_range_pct 0.503}}

test compare-rf2-zero "an RF2 lock range of 0 measured fails as a miss and not as an error" -body {
    set figures [figures]
    dict set figures tt rf2_lock_range_pct 0
    lrange [verdict [gilds::compare::judge [predictions] [gilds::compare::extracted [write_case rf2_zero $figures] $corners]]] 0 3
} -result {fail 1 tt rf2_lock_range_pct}

test compare-garbled-rf4 "a garbled rf4 run.log value fails, naming its line" -body {
    set figures [figures]
    dict set figures ff_hot vtune_lock 0.8.5
    set folder [write_case garbled_rf4 $figures]
    set message [fault $folder]
    if {![regexp {/ff_hot/run\.log:(\d+) gives vtune_lock at ff_hot as "0\.8\.5", which is not a number$} $message -> number]} {
        error $message
    }
    line [file join $folder spec rf4 ff_hot run.log] $number
} -result "vtune_lock = 0.8.5"

test compare-table "the table has a row for each figure and a column for each corner" -body {
    set lines [split [gilds::compare::table [dict get [gilds::compare::judge [predictions tt fmin_ghz 1.5] $plain] ratios]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 9]
} -result [list 18 "| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |" "|---|---|---|---|---|---|" \
    "| fmin_ghz | 1.05/0.7 = 1.50 | 0.7/0.7 = 1.00 | 0.7/0.7 = 1.00 | 0.7/0.7 = 1.00 | 0.7/0.7 = 1.00 |"]

# the misses of gilds compare against the gilds:sizing row of the pending list
test compare-missed "the judgement lists each miss with its figure, corner and ratio" -body {
    set judged [gilds::compare::judge [predictions tt pull_v 0.4 ss_hot fmin_ghz 2.5] $plain]
    set result {}
    foreach miss [dict get $judged missed] {
        lassign $miss figure corner ratio
        lappend result $figure $corner [format %.2f $ratio]
    }
    lsort -stride 3 -index 1 $result
} -result {fmin_ghz ss_hot 2.50 pull_v tt 0.40}

set sizing_row "gilds:sizing                the prediction misses: pull_v at ss_hot, predicted over extracted 0.49"

test compare-listed-named "a miss that the gilds:sizing row names is listed" -body {
    set listed [gilds::compare::listed "miss: pull_v at ss_hot, predicted over extracted 0.49\n" "other:row  x\n$sizing_row\n"]
    list [dict get $listed missed] [dict get $listed unlisted]
} -result {{{pull_v at ss_hot}} {}}

test compare-listed-other-corner "a miss at a corner that the row does not name is not listed" -body {
    set listed [gilds::compare::listed "miss: pull_v at ff_hot, predicted over extracted 0.45\n" $sizing_row]
    dict get $listed unlisted
} -result {{pull_v at ff_hot}}

test compare-listed-orders "of a named and an unnamed miss only the unnamed one is unlisted, in either order" -body {
    set named "miss: pull_v at ss_hot, predicted over extracted 0.49"
    set other "miss: fmin_ghz at tt, predicted over extracted 2.10"
    list [dict get [gilds::compare::listed "$named\n$other\n" $sizing_row] unlisted] \
        [dict get [gilds::compare::listed "$other\n$named\n" $sizing_row] unlisted]
} -result {{{fmin_ghz at tt}} {{fmin_ghz at tt}}}

test compare-listed-longer-name "a row that names rf2_pull_v does not list a miss of pull_v" -body {
    set listed [gilds::compare::listed "miss: pull_v at ss_hot, predicted over extracted 0.49\n" \
        "gilds:sizing  rf2_pull_v at ss_hot is not compared"]
    dict get $listed unlisted
} -result {{pull_v at ss_hot}}

test compare-listed-no-row "without a gilds:sizing row every miss is unlisted" -body {
    set listed [gilds::compare::listed "miss: pull_v at ss_hot, predicted over extracted 0.49\n" "gilds:restcheck  other\n"]
    dict get $listed unlisted
} -result {{pull_v at ss_hot}}

test compare-listed-garbled "a garbled miss line gives no miss, which the caller fails" -body {
    set listed [gilds::compare::listed "miss: pull_v at ss_hot predicted 0.49\n" $sizing_row]
    list [dict get $listed missed] [dict get $listed unlisted]
} -result {{} {}}

cleanupTests
