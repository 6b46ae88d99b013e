namespace eval gilds::compare {
    namespace export corners extracted judge table

    # figures of values.csv by their rows, and those of each bench's run.log
    variable rows {
        tuning_low fmin_ghz tuning_high fmax_ghz
        core_current core_ma_max m56_saturation m56_margin_mv
        rf4_lock_range lock_range_pct rf2_lock_range rf2_lock_range_pct
    }
    variable logs {
        tuning {
            point_ghz_0 point_ghz_1 point_ghz_2 point_ghz_3 point_ghz_4 point_ghz_5 point_ghz_6
            vtune_1g push_pct
        }
        rf4 {vtune_lock}
    }
    variable figures {
        point_ghz_0 point_ghz_1 point_ghz_2 point_ghz_3 point_ghz_4 point_ghz_5 point_ghz_6
        fmin_ghz fmax_ghz core_ma_max m56_margin_mv vtune_1g push_pct lock_range_pct pull_v
        rf2_lock_range_pct
    }

    # the failing values of the rf4 and rf2 benches, which are measurements
    # and not errors; a lock range of 0 is a miss, and so is the pull at its
    # corner. The RF2 pull is not compared: the rf2 bench's VTUNE window
    # spans the whole search at every corner of the sign-off run, so its
    # VTUNE of lock is the middle of the search and no pull
    variable zero {lock_range_pct vtune_lock rf2_lock_range_pct}

    # the pull (vtune_lock less vtune_1g) can take either sign
    variable signed {pull_v}

    # a prediction passes within a factor of 2 of sign-off
    variable low 0.5
    variable high 2.0

    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc gilds::compare::corners {} {
    dict keys [gilds::tables::corners]
}

# a value of a figure, or an error naming where it came from: a number,
# above zero unless the figure may be zero or take either sign
proc gilds::compare::positive {text where figure corner} {
    variable number
    variable zero
    variable signed
    if {![regexp $number $text]} {
        error "$where gives $figure at $corner as \"$text\", which is not a number"
    }
    if {$figure in $signed} {
        return $text
    }
    if {$figure in $zero ? $text < 0 : $text <= 0} {
        error "$where gives $figure at $corner as $text, [expr {$figure in $zero ? "below" : "at or below"}] zero, so no ratio can be formed"
    }
    return $text
}

proc gilds::compare::readable {path why} {
    if {[catch {gilds::sim::read_text $path} text]} {
        error "$path can't be read, $why: $text"
    }
    return $text
}

proc gilds::compare::report {folder} {
    # tcllib is loaded here, so that the other commands run without it
    package require json
    set path [file join $folder report.json]
    set text [readable $path "so there is no sign-off run to compare with"]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    if {[catch {dict exists $report checks spec} present] || !$present} {
        error "$path has no checks.spec, so the sign-off run measured no figures"
    }
}

# corner -> figure -> value of the rows of values.csv
proc gilds::compare::values {path corners} {
    package require csv
    variable rows
    set lines [split [readable $path "so no figure of values.csv is known"] \n]
    set header [csv::split [string trimright [lindex $lines 0] \r]]
    set columns {}
    foreach column {row where value} {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            error "$path:1: the header has no column $column"
        }
        lappend columns $index
    }

    set found {}
    set seen {}
    foreach corner $corners {
        dict set found $corner {}
    }
    set line 1
    foreach text [lrange $lines 1 end] {
        incr line
        set fields [csv::split [string trimright $text \r]]
        lassign [lmap index $columns {lindex $fields $index}] row where value
        if {![dict exists $rows $row] || $where ni $corners} {
            continue
        }
        set figure [dict get $rows $row]
        if {[dict exists $seen $where $figure]} {
            error "$path:$line gives $figure at $where a second time, first at line [dict get $seen $where $figure]"
        }
        dict set seen $where $figure $line
        dict set found $where $figure [positive $value $path:$line $figure $where]
    }

    foreach corner $corners {
        dict for {row figure} $rows {
            if {![dict exists $found $corner $figure]} {
                error "$path has no row $row at $corner, so $figure at $corner is unknown"
            }
        }
    }
    return $found
}

# figure -> value of the "name = number" lines of one bench's run.log
proc gilds::compare::log {path bench corner} {
    variable logs
    set logged [dict get $logs $bench]
    set text [readable $path "so the $bench figures at $corner are unknown"]
    set found {}
    set seen {}
    set line 0
    foreach content [split $text \n] {
        incr line
        if {![regexp {^\s*(\w+)\s*=(.*)$} $content match name value] || $name ni $logged} {
            continue
        }
        if {[dict exists $seen $name]} {
            error "$path:$line gives $name at $corner a second time, first at line [dict get $seen $name]"
        }
        dict set seen $name $line
        dict set found $name [positive [string trim $value] $path:$line $name $corner]
    }

    foreach name $logged {
        if {![dict exists $found $name]} {
            error "$path has no line \"$name = number\", so $name at $corner is unknown"
        }
    }
    return $found
}

# corner -> figure -> value of a sign-off run in folder
proc gilds::compare::extracted {folder corners} {
    variable logs
    report $folder
    set spec [file join $folder spec]
    set found [values [file join $spec values.csv] $corners]
    foreach corner $corners {
        foreach bench [dict keys $logs] {
            dict for {name value} [log [file join $spec $bench $corner run.log] $bench $corner] {
                dict set found $corner $name $value
            }
        }
        dict set found $corner pull_v [expr {[dict get $found $corner vtune_lock] - [dict get $found $corner vtune_1g]}]
    }
    return $found
}

# predicted over extracted, and how far that is from 1 as |log ratio|; a
# lock range of 0 on either side, a pull where no lock was measured, and a
# pull of the wrong sign are as far as can be, so the first of them is the
# worst
proc gilds::compare::ratio {name guess value measured} {
    variable zero
    variable signed
    set none [expr {$name in $zero && ($guess == 0 || $value == 0)}]
    if {$name in $signed} {
        set none [expr {[dict get $measured lock_range_pct] == 0 || $guess * $value <= 0}]
    }
    set ratio [expr {$value == 0 ? Inf : double($guess) / $value}]
    set distance [expr {$none ? Inf : abs(log($ratio))}]
    list $ratio $distance
}

# the ratios of predicted over extracted as corner -> figure -> {predicted
# extracted ratio}, the worst entry, the count of misses and the verdict,
# pass or fail; input that is missing or not a number is a Tcl error
proc gilds::compare::judge {predictions extracted} {
    variable figures
    variable low
    variable high
    foreach corner [dict keys $predictions] {
        if {![dict exists $extracted $corner]} {
            error "the predictions give corner $corner, which has no extracted figures"
        }
    }

    if {[dict size $extracted] == 0} {
        error "there are no extracted figures to compare with"
    }

    set ratios {}
    set worst {}
    set misses 0
    set missed {}
    dict for {corner measured} $extracted {
        if {![dict exists $predictions $corner]} {
            error "the predictions give no corner $corner"
        }
        set predicted [dict get $predictions $corner]
        foreach name [dict keys $predicted] {
            if {$name ni $figures} {
                error "the predictions give $name at $corner, which is no figure of the comparison"
            }
        }
        foreach name $figures {
            if {![dict exists $predicted $name]} {
                error "the predictions give no $name at $corner"
            }
            if {![dict exists $measured $name]} {
                error "the extracted figures give no $name at $corner"
            }
            set guess [positive [dict get $predicted $name] "the prediction" $name $corner]
            set value [positive [dict get $measured $name] "the extraction" $name $corner]
            lassign [ratio $name $guess $value $measured] ratio distance
            dict set ratios $corner $name [dict create predicted $guess extracted $value ratio $ratio]
            if {$distance == Inf || $ratio > $high || $ratio < $low} {
                incr misses
                lappend missed [list $name $corner $ratio]
            }
            if {$worst eq "" || $distance > [dict get $worst distance]} {
                set worst [dict create corner $corner figure $name ratio $ratio distance $distance]
            }
        }
    }
    dict unset worst distance
    set verdict [expr {$misses > 0 ? "fail" : "pass"}]
    dict create ratios $ratios worst $worst misses $misses missed $missed verdict $verdict
}

# the misses that gilds compare printed, as "figure at corner", and those
# of them that the gilds:sizing row of the pending list does not name; a
# run that printed no miss, or a miss that the row does not name, is for
# the caller to fail
proc gilds::compare::listed {output pending} {
    set named {}
    foreach {line pair} [regexp -all -inline -line {^miss: (\w+ at \w+), predicted over extracted \S+$} $output] {
        lappend named $pair
    }
    set reason ""
    regexp -line {^gilds:sizing\s+(.*)$} $pending -> reason
    set unlisted {}
    foreach pair $named {
        if {![regexp "(^|\\W)${pair}(\\W|\$)" $reason]} {
            lappend unlisted $pair
        }
    }
    dict create missed $named unlisted $unlisted reason [string trim $reason]
}

# the ratios as a Markdown table, a cell being predicted/extracted = ratio
proc gilds::compare::table {ratios} {
    variable figures
    set corners [dict keys $ratios]
    set lines [list "| figure | [join $corners { | }] |"]
    lappend lines |[string repeat ---| [expr {[llength $corners] + 1}]]
    foreach name $figures {
        set cells [list $name]
        foreach corner $corners {
            dict with ratios $corner $name {
                lappend cells [format "%.3g/%.3g = %.2f" $predicted $extracted $ratio]
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}
