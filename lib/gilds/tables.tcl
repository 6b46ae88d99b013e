namespace eval gilds::tables {
    namespace export make load at

    variable models $gilds::design::models
    variable ptype {pfet plvt}

    # the shortest gate of each kind, at which its junctions are probed
    variable shortest {nfet 0.15 pfet 0.15 nlvt 0.15 plvt 0.35}

    # bias grid in volts, magnitudes for the PMOS; the PMOS sources and
    # bodies of the core all sit on VDD, so its table has no VSB axis
    variable grid {
        nfet {vgs {0 1.8 0.025} vds {0 1.8 0.05} vsb {0 1.25 0.25}}
        pfet {vgs {0 1.8 0.025} vds {0 1.8 0.05} vsb {0 0 0.25}}
        nlvt {vgs {0 1.8 0.025} vds {0 1.8 0.05} vsb {0 0 0.25}}
        plvt {vgs {0 1.8 0.025} vds {0 1.8 0.05} vsb {0 0 0.25}}
    }

    # stored quantities; currents, conductances and capacitances are per um
    # of width, vth and vdsat in volts; cgg, cgd and cgs include the overlap
    variable columns {id gm gds gmb vth vdsat cgg cgd cgs cdb csb}

    # model parameters read for each device
    variable saved {id gm gds gmbs vth vdsat cgg cgd cgs cgso cgdo cgbo capbd capbs}

    # passive parts at each corner, the sizes at which they are read; each
    # poly resistor at two lengths, whose difference gives the sheet and
    # the rest the resistance of its two ends
    variable passives {
        rhigh {model sky130_fd_pr__res_high_po_0p35 l 10 short 5}
        rxhigh {model sky130_fd_pr__res_xhigh_po_0p35 l 10 short 5}
        mim {model sky130_fd_pr__cap_mim_m3_1 w 8 l 8}
    }

    # section of the combined library for each resistor and capacitor corner
    variable rescap {
        {typical typical} tt {high high} hh {low low} ll {high low} hl {low high} lh
    }

    # drain and source junctions: the reverse bias axis in volts, and the
    # diffusions of the probe devices, a base of one finger and one that
    # adds a unit of area, of perimeter or of width to it; the last device
    # is of another length and shape and checks that the sum is linear
    variable reverse {0 2.0 0.05}
    variable probes {
        base {l 0.15 w 1 ad 0.29 pd 2.58}
        area {l 0.15 w 1 ad 1.29 pd 2.58}
        perimeter {l 0.15 w 1 ad 0.29 pd 3.58}
        width {l 0.15 w 2 ad 0.29 pd 2.58}
        check {l 0.5 w 2.5 ad 0.3625 pd 2.79}
    }
    # the least share of the check device's capacitance that the sum may miss
    variable linear 0.005
    # columns of the junction table
    variable junction_columns {}
    foreach kind [dict keys $models] {
        foreach term {area perimeter width rest} {
            lappend junction_columns ${kind}_$term
        }
    }

    # figures of the passive table, in their order
    variable passive_keys {rhigh_sq rhigh_end rxhigh_sq rxhigh_end mim_um2}

    variable loaded {}
    variable place ""
}

proc gilds::tables::folder {} {
    variable place
    if {$place ne ""} {
        return $place
    }
    file join $::gilds::root build tables sky130
}

proc gilds::tables::path {corner kind} {
    file join [folder] $corner $kind.tbl
}

proc gilds::tables::axis {range} {
    lassign $range first last step
    set values {}
    set count [expr {int(round(($last - $first) / $step)) + 1}]
    for {set k 0} {$k < $count} {incr k} {
        lappend values [expr {$first + $k * $step}]
    }
    return $values
}

# the corners of the limits file as dicts of process, temp, vdd, res and cap
proc gilds::tables::corners {} {
    set text [gilds::sim::read_text [file join $::gilds::root signoff pmilfd4.limits.toml]]
    set result {}
    foreach block [lrange [split [string map [list {[[corner]]} \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list {[[spec]]} \x01] $block] \x01] 0]
        set entry {res typical cap typical}
        foreach key {name process res cap} {
            if {[regexp -line "^$key = \"(\[^\"\]*)\"" $block -> value]} {
                dict set entry $key $value
            }
        }
        foreach key {vdd temp} {
            if {[regexp -line "^$key = (-?\[0-9.\]+)" $block -> value]} {
                dict set entry $key $value
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "a corner of the limits file has no $key"
            }
        }
        dict set result [dict get $entry name] $entry
    }
    return $result
}

# the transistor geometries that a design uses: kind -> list of {l wf}
proc gilds::tables::geometries {design} {
    variable models
    set found {}
    foreach kind [dict keys $models] {
        dict set found $kind {}
    }
    dict for {entry kind} [gilds::design::kinds] {
        if {![dict exists $models $kind] || ![dict exists $design $entry]} {
            continue
        }
        set size [dict get $design $entry]
        if {[dict exists $size widths]} {
            set widths [dict get $size widths]
        } elseif {[dict exists $size wf]} {
            set widths [list [dict get $size wf]]
        } else {
            set widths [list [expr {double([dict get $size w]) / [dict get $size nf]}]]
        }
        set lengths [expr {[dict exists $size lengths] ? [dict get $size lengths] : [dict get $size l]}]
        foreach l $lengths {
            foreach wf $widths {
                set pair [list $l [gilds::netlist::number $wf]]
                if {$pair ni [dict get $found $kind]} {
                    dict lappend found $kind $pair
                }
            }
        }
    }
    return $found
}

# one ngspice deck that sweeps every geometry of one kind at one corner
proc gilds::tables::deck {kind corner process temp shapes} {
    global env
    variable models
    variable grid
    variable saved
    set model [dict get $models $kind]
    set lines [list "* $model table at $corner, generated by gilds tables"]
    lappend lines ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process"
    lappend lines ".temp $temp" ".param vsbv=0"
    lappend lines "vg g 0 0" "vd d 0 0" "vb b 0 {-vsbv}"
    variable ptype
    if {$kind in $ptype} {
        lappend lines "eg gp 0 g 0 -1" "ed dp 0 d 0 -1"
        set nodes "dp gp 0 0"
    } else {
        set nodes "d g 0 b"
    }
    set vectors {}
    set k 0
    foreach shape $shapes {
        lassign $shape l wf
        incr k
        set ad [expr {0.29 * $wf}]
        set pd [expr {2 * ($wf + 0.29)}]
        lappend lines "xg$k $nodes $model l=$l w=$wf ad=$ad as=$ad pd=$pd ps=$pd"
        foreach name $saved {
            lappend vectors "@m.xg$k.m$model\[$name\]"
        }
    }
    lassign [dict get $grid $kind vgs] g0 g1 gstep
    lassign [dict get $grid $kind vds] d0 d1 dstep
    lappend lines ".control" "set num_threads=1" "set wr_singlescale"
    set k 0
    foreach vsb [axis [dict get $grid $kind vsb]] {
        lappend lines "alterparam vsbv = $vsb" "reset"
        # a save before reset is lost, and the sweep then repeats one point
        lappend lines "save [join $vectors]"
        lappend lines "dc vg $g0 $g1 $gstep vd $d0 $d1 $dstep"
        lappend lines "wrdata sweep$k.txt [join $vectors]"
        incr k
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc gilds::tables::passive_deck {corner entry} {
    global env
    variable passives
    variable rescap
    set section [dict get $rescap [list [dict get $entry res] [dict get $entry cap]]]
    set lines [list "* passive parts at $corner, generated by gilds tables"]
    lappend lines ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section"
    lappend lines ".temp [dict get $entry temp]"
    lappend lines "va a 0 dc 1" "vc c 0 dc 0 ac 1" "vmim c m 0"
    set measures {}
    foreach name {rhigh rxhigh} {
        dict with passives $name {}
        lappend lines "v${name}_long a ${name}_long 0" "v${name}_short a ${name}_short 0"
        lappend lines "x${name}_long ${name}_long 0 0 $model l=$l" "x${name}_short ${name}_short 0 0 $model l=$short"
        set squares [expr {($l - $short) / 0.35}]
        lappend measures "let ${name}_long = 1 / i(v${name}_long)" \
            "let ${name}_sq = (${name}_long - 1 / i(v${name}_short)) / $squares" \
            "let ${name}_end = ${name}_long - ${name}_sq * [expr {$l / 0.35}]" \
            "echo \"${name}_sq = \$&${name}_sq\"" "echo \"${name}_end = \$&${name}_end\""
    }
    lappend lines "xmim m 0 [dict get $passives mim model] w=[dict get $passives mim w] l=[dict get $passives mim l]"
    set area [expr {[dict get $passives mim w] * [dict get $passives mim l]}]
    lappend lines ".control" "set num_threads=1" "op" {*}$measures
    lappend lines "ac lin 1 1e6 1e6" "let cm = mag(i(vmim)) / (2 * pi * 1e6) / $area"
    lappend lines {echo "mim_um2 = $&cm"}
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# one ngspice deck that sweeps the drain junction of the probe devices of
# both kinds against reverse bias at one corner; bodies, gates and sources
# sit at 0 V, and the PMOS drains are driven the other way
proc gilds::tables::junction_deck {corner process temp} {
    global env
    variable models
    variable reverse
    variable probes
    set lines [list "* drain junctions at $corner, generated by gilds tables"]
    lappend lines ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process"
    lappend lines ".temp $temp" "vd d 0 0" "ed dp 0 d 0 -1"
    set vectors {}
    variable ptype
    variable shortest
    dict for {kind model} $models {
        set drain [expr {$kind in $ptype ? "dp" : "d"}]
        dict for {name probe} $probes {
            dict with probe {}
            set l [expr {max($l, [dict get $shortest $kind])}]
            lappend lines "x${kind}_$name $drain 0 0 0 $model l=$l w=$w ad=$ad as=$ad pd=$pd ps=$pd"
            lappend vectors "@m.x${kind}_$name.m$model\[capbd\]"
        }
    }
    lassign $reverse first last step
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "save [join $vectors]"
    lappend lines "dc vd $first $last $step" "wrdata junction.txt [join $vectors]" ".endc" ".end"
    return [join $lines \n]\n
}

# the sweep of the probe devices into the text of the junction table: the
# capacitance per um2 of area, per um of perimeter, per um of width (the
# gate edge, which the perimeter of the kit's model includes) and a rest
# per device at each reverse bias; a check device off that sum fails. The
# low-threshold NMOS has a rest of about 1 % of a 1 um device; the others
# have none
proc gilds::tables::junction_convert {corner entry folder} {
    variable models
    variable reverse
    variable probes
    variable linear
    variable junction_columns
    set count [llength [axis $reverse]]
    set path [file join $folder junction.txt]
    set rows [split [string trim [gilds::sim::read_text $path]] \n]
    if {[llength $rows] != $count} {
        error "$path has [llength $rows] rows, not $count"
    }
    set names [dict keys $probes]
    set lines [list "# drain and source junctions at corner $corner, generated by gilds tables from the kit's combined library; do not edit"]
    lappend lines "corner $corner" "process [dict get $entry process]" "temp [dict get $entry temp]" "reverse $reverse"
    lappend lines "columns [join $junction_columns]"
    foreach row $rows {
        set expected [expr {1 + [dict size $models] * [llength $names]}]
        if {[llength $row] != $expected} {
            error "$path: expected $expected numbers, found \"[string range $row 0 60]\""
        }
        set values {}
        set offset 1
        foreach kind [dict keys $models] {
            foreach name $names value [lrange $row $offset [expr {$offset + [llength $names] - 1}]] {
                set c($name) $value
            }
            dict with probes base {}
            set area [expr {($c(area) - $c(base)) / ([dict get $probes area ad] - $ad)}]
            set perimeter [expr {($c(perimeter) - $c(base)) / ([dict get $probes perimeter pd] - $pd)}]
            set width [expr {($c(width) - $c(base)) / ([dict get $probes width w] - $w)}]
            set rest [expr {$c(base) - $area * $ad - $perimeter * $pd - $width * $w}]
            dict with probes check {}
            set sum [expr {$rest + $area * $ad + $perimeter * $pd + $width * $w}]
            if {abs($sum - $c(check)) > $linear * abs($c(check))} {
                error "$path: the $kind junction is not linear in area, perimeter and width at [lindex $row 0] V: [format %.4g $sum] F summed against [format %.4g $c(check)] F"
            }
            foreach value [list $area $perimeter $width $rest] {
                lappend values [number $value]
            }
            incr offset [llength $names]
        }
        lappend lines [join $values]
    }
    lappend lines end
    return [join $lines \n]\n
}

# read the junction table of a corner, refusing a missing, cut, garbled or
# foreign file
proc gilds::tables::junction_load {corner} {
    variable loaded
    variable junction_columns
    set path [path $corner junction]
    if {[dict exists $loaded $path]} {
        return [dict get $loaded $path]
    }
    set entry [dict get [corners] $corner]
    set lines [lines_of $path]
    set number [heading $path $lines $corner [list corner $corner process [dict get $entry process] temp [dict get $entry temp]]]
    incr number
    lassign [axis_line $path $lines $number reverse] first step count
    incr number
    set columns $junction_columns
    if {[lindex $lines $number-1] ne "columns [join $columns]"} {
        error "$path:$number: the columns are not [join $columns]"
    }
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        incr number
        if {$number > [llength $lines] || [lindex $lines $number-1] eq "end"} {
            error "$path:$number: the table ends after $k of its $count rows"
        }
        set row [lindex $lines $number-1]
        if {[catch {llength $row} size] || $size != [llength $columns]} {
            error "$path:$number: expected [llength $columns] numbers, found \"[string range $row 0 60]\""
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$path:$number: \"$value\" is not a number"
            }
        }
        lappend rows $row
    }
    incr number
    if {[lindex $lines $number-1] ne "end"} {
        error "$path:$number: the table has no end line after its $count rows"
    }
    if {[llength $lines] != $number} {
        error "$path:[expr {$number + 1}]: lines after the end"
    }
    set table [dict create axis [list $first $step $count] rows $rows]
    dict set loaded $path $table
    return $table
}

# capacitance per um2 of area, per um of perimeter, per um of width and
# per device of the drain or source junction of a kind at a reverse bias,
# interpolated
proc gilds::tables::junction {kind corner reverse} {
    set table [junction_load $corner]
    lassign [stencil [dict get $table axis] $reverse "reverse bias"] indices weights
    variable models
    set offset [expr {4 * [lsearch -exact [dict keys $models] $kind]}]
    if {$offset < 0} {
        error "no junction table of kind $kind"
    }
    set sums {0.0 0.0 0.0 0.0}
    foreach index $indices weight $weights {
        set row [lrange [lindex [dict get $table rows] $index] $offset [expr {$offset + 3}]]
        set next {}
        foreach sum $sums value $row {
            lappend next [expr {$sum + $weight * $value}]
        }
        set sums $next
    }
    lassign $sums area perimeter width rest
    dict create area $area perimeter $perimeter width $width rest $rest
}

# run ngspice on deck.sp in each folder, jobs at a time
proc gilds::tables::run_all {folders jobs} {
    global env
    set init [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]
    if {![file readable $init]} {
        error "the kit's ngspice start-up file $init can't be read"
    }
    set running {}
    set failed {}
    foreach folder [concat $folders [lrepeat $jobs ""]] {
        if {[llength $running] >= $jobs || ($folder eq "" && [llength $running])} {
            set running [lassign $running channel done]
            if {[catch {close $channel}] || ![file exists [file join $done run.done]]} {
                lappend failed $done
            }
        }
        if {$folder eq ""} {
            continue
        }
        file copy -force $init [file join $folder .spiceinit]
        file delete [file join $folder run.done]
        set command "cd [list $folder] && ngspice -b deck.sp > run.log 2>&1 && touch run.done"
        lappend running [open [list | sh -c $command] r] $folder
    }
    if {[llength $failed]} {
        error "ngspice failed in [join $failed {, }], see run.log there"
    }
}

proc gilds::tables::number {value} {
    format %.6g $value
}

# sweep files of one kind into the text of its table
proc gilds::tables::convert {kind corner entry shapes folder} {
    variable models
    variable grid
    variable columns
    variable saved
    set model [dict get $models $kind]
    set width [llength $saved]
    set lines [list "# $model at corner $corner, generated by gilds tables from the kit's combined library; do not edit"]
    lappend lines "model $model" "corner $corner" "process [dict get $entry process]" "temp [dict get $entry temp]"
    foreach name {vgs vds vsb} {
        lappend lines "$name [dict get $grid $kind $name]"
    }
    lappend lines "columns [join $columns]"
    set count [expr {[llength [axis [dict get $grid $kind vgs]]] * [llength [axis [dict get $grid $kind vds]]]}]
    set sweeps {}
    for {set k 0} {$k < [llength [axis [dict get $grid $kind vsb]]]} {incr k} {
        set path [file join $folder sweep$k.txt]
        set rows [split [string trim [gilds::sim::read_text $path]] \n]
        if {[llength $rows] != $count} {
            error "$path has [llength $rows] rows, not $count"
        }
        lappend sweeps $rows
    }
    set index 0
    foreach shape $shapes {
        lassign $shape l wf
        lappend lines "geometry $l $wf [expr {$count * [llength $sweeps]}]"
        set first [expr {1 + $index * $width}]
        foreach rows $sweeps {
            foreach row $rows {
                lassign [lrange $row $first [expr {$first + $width - 1}]] \
                    id gm gds gmbs vth vdsat cgg cgd cgs cgso cgdo cgbo capbd capbs
                set values {}
                foreach value [list [expr {abs($id)}] $gm $gds $gmbs] {
                    lappend values [number [expr {$value / $wf}]]
                }
                lappend values [number [expr {abs($vth)}]] [number [expr {abs($vdsat)}]]
                foreach value [list [expr {$cgg + $cgso + $cgdo + $cgbo}] [expr {abs($cgd) + $cgdo}] \
                        [expr {abs($cgs) + $cgso}] $capbd $capbs] {
                    lappend values [number [expr {$value / $wf}]]
                }
                lappend lines [join $values]
            }
        }
        incr index
    }
    lappend lines end
    return [join $lines \n]\n
}

# sweep both devices, their junctions and the passive parts at every corner
# into build/tables
proc gilds::tables::make {design {jobs 1}} {
    variable passive_keys
    set shapes [dict filter [geometries $design] script {kind list} {expr {[llength $list] > 0}}]
    set work [file join $::gilds::root build tables work]
    file delete -force $work
    set folders {}
    dict for {corner entry} [corners] {
        foreach kind [dict keys $shapes] {
            set folder [file join $work $corner $kind]
            gilds::sim::write_text [file join $folder deck.sp] \
                [deck $kind $corner [dict get $entry process] [dict get $entry temp] [dict get $shapes $kind]]
            lappend folders $folder
        }
        set folder [file join $work $corner passive]
        gilds::sim::write_text [file join $folder deck.sp] [passive_deck $corner $entry]
        lappend folders $folder
        set folder [file join $work $corner junction]
        gilds::sim::write_text [file join $folder deck.sp] \
            [junction_deck $corner [dict get $entry process] [dict get $entry temp]]
        lappend folders $folder
    }
    run_all $folders $jobs

    dict for {corner entry} [corners] {
        foreach kind [dict keys $shapes] {
            gilds::sim::write_text [path $corner $kind] \
                [convert $kind $corner $entry [dict get $shapes $kind] [file join $work $corner $kind]]
        }
        set log [gilds::sim::read_text [file join $work $corner passive run.log]]
        set lines [list "# passive parts at corner $corner, generated by gilds tables from the kit's combined library; do not edit"]
        lappend lines "corner $corner" "res [dict get $entry res]" "cap [dict get $entry cap]" "temp [dict get $entry temp]"
        foreach name $passive_keys {
            if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
                error "the passive run at $corner printed no $name, see [file join $work $corner passive run.log]"
            }
            lappend lines "$name [number $value]"
        }
        lappend lines end
        gilds::sim::write_text [path $corner passive] [join $lines \n]\n
        gilds::sim::write_text [path $corner junction] [junction_convert $corner $entry [file join $work $corner junction]]
    }
    file delete -force $work
}

# the lines of a table file, refusing a missing one
proc gilds::tables::lines_of {path} {
    if {![file readable $path]} {
        error "table $path is missing, make tables builds it"
    }
    set lines [split [gilds::sim::read_text $path] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![string match "# *" [lindex $lines 0]]} {
        error "$path:1: not a table of gilds tables"
    }
    return $lines
}

# the heading lines of a table, key and value each, against the values
# expected at a corner; returns the number of the last heading line
proc gilds::tables::heading {path lines corner expected} {
    set number 1
    foreach {key value} $expected {
        incr number
        set line [lindex $lines $number-1]
        if {[lindex $line 0] ne $key || [llength $line] != 2} {
            error "$path:$number: expected a line \"$key ...\", found \"$line\""
        }
        if {$key eq "temp" ? [lindex $line 1] != $value : [lindex $line 1] ne $value} {
            error "$path:$number: $key is [lindex $line 1], not $value of corner $corner"
        }
    }
    return $number
}

# one axis line of a table, "key first last step", as first, step and count
proc gilds::tables::axis_line {path lines number key} {
    set line [lindex $lines $number-1]
    if {[lindex $line 0] ne $key || [llength $line] != 4} {
        error "$path:$number: expected a line \"$key first last step\", found \"$line\""
    }
    lassign [lrange $line 1 end] first last step
    foreach value [list $first $last $step] {
        if {![string is double -strict $value]} {
            error "$path:$number: \"$value\" is not a number"
        }
    }
    if {$step <= 0 || $last < $first} {
        error "$path:$number: the $key axis runs from $first to $last in steps of $step"
    }
    list $first $step [llength [axis [list $first $last $step]]]
}

# read one table, refusing a missing, cut, garbled or foreign file
proc gilds::tables::load {kind corner} {
    variable loaded
    variable models
    variable columns
    set path [path $corner $kind]
    if {[dict exists $loaded $path]} {
        return [dict get $loaded $path]
    }
    set entry [dict get [corners] $corner]
    set lines [lines_of $path]
    set table {}
    set expected [list model [dict get $models $kind] corner $corner process [dict get $entry process] temp [dict get $entry temp]]
    set number [heading $path $lines $corner $expected]
    foreach key {vgs vds vsb} {
        incr number
        dict set table $key [axis_line $path $lines $number $key]
    }
    incr number
    if {[lindex $lines $number-1] ne "columns [join $columns]"} {
        error "$path:$number: the columns are not [join $columns]"
    }
    set count [expr {[lindex [dict get $table vgs] 2] * [lindex [dict get $table vds] 2] * [lindex [dict get $table vsb] 2]}]
    set width [llength $columns]
    set total [llength $lines]
    while {$number < $total} {
        incr number
        set line [lindex $lines $number-1]
        if {$line eq "end"} {
            if {$number != $total} {
                error "$path:[expr {$number + 1}]: lines after the end"
            }
            if {![dict exists $table shapes]} {
                error "$path:$number: the table holds no geometry"
            }
            dict set loaded $path $table
            return $table
        }
        if {[lindex $line 0] ne "geometry" || [llength $line] != 4 || [lindex $line 3] != $count} {
            error "$path:$number: expected \"geometry L WF $count\", found \"[string range $line 0 60]\""
        }
        set shape [list [lindex $line 1] [lindex $line 2]]
        set rows [lrange $lines $number [expr {$number + $count - 1}]]
        set k $number
        foreach row $rows {
            incr k
            if {[catch {llength $row} size] || $size != $width} {
                error "$path:$k: expected $width numbers, found \"[string range $row 0 60]\""
            }
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "$path:$k: \"$value\" is not a number"
                }
            }
        }
        if {[llength $rows] != $count} {
            error "$path:$total: the table ends inside geometry $shape"
        }
        dict set table shapes $shape $rows
        incr number $count
    }
    error "$path:$total: the table has no end line, it may be cut"
}

# indices and Lagrange weights of the four grid points around x
proc gilds::tables::stencil {axis x what} {
    lassign $axis first step count
    set position [expr {($x - $first) / $step}]
    if {$position < -1e-9 || $position > $count - 1 + 1e-9} {
        error "$what = [format %.4g $x] V is outside the table, [format %.4g $first] V to [format %.4g [expr {$first + ($count - 1) * $step}]] V"
    }
    if {$count == 1} {
        return {{0} {1.0}}
    }
    set points [expr {min(4, $count)}]
    set start [expr {max(0, min($count - $points, int(floor($position)) - 1))}]
    set t [expr {$position - $start}]
    set indices {}
    set weights {}
    for {set j 0} {$j < $points} {incr j} {
        set weight 1.0
        for {set m 0} {$m < $points} {incr m} {
            if {$m != $j} {
                set weight [expr {$weight * ($t - $m) / ($j - $m)}]
            }
        }
        lappend indices [expr {$start + $j}]
        lappend weights $weight
    }
    return [list $indices $weights]
}

# every quantity of one geometry at one bias, interpolated in VGS, VDS and VSB
proc gilds::tables::at {kind corner l wf vgs vds {vsb 0}} {
    variable columns
    set table [load $kind $corner]
    set shape [list $l $wf]
    if {![dict exists $table shapes $shape]} {
        error "[path $corner $kind] has no geometry l $l wf $wf, make tables builds it"
    }
    set rows [dict get $table shapes $shape]
    lassign [stencil [dict get $table vgs] $vgs vgs] gi gw
    lassign [stencil [dict get $table vds] $vds vds] di dw
    lassign [stencil [dict get $table vsb] $vsb vsb] si sw
    set ng [lindex [dict get $table vgs] 2]
    set nd [lindex [dict get $table vds] 2]
    set sums [lrepeat [llength $columns] 0.0]
    set logarithm 0.0
    set positive 1
    foreach s $si ws $sw {
        foreach d $di wd $dw {
            set base [expr {($s * $nd + $d) * $ng}]
            set w [expr {$ws * $wd}]
            foreach g $gi wg $gw {
                set weight [expr {$w * $wg}]
                set row [lindex $rows [expr {$base + $g}]]
                set next {}
                foreach sum $sums value $row {
                    lappend next [expr {$sum + $weight * $value}]
                }
                set sums $next
                set id [lindex $row 0]
                if {$id > 0} {
                    set logarithm [expr {$logarithm + $weight * log($id)}]
                } else {
                    set positive 0
                }
            }
        }
    }
    set result {}
    foreach name $columns value $sums {
        dict set result $name $value
    }

    # the drain current rises exponentially below threshold, and its
    # logarithm interpolates to a tenth of the error there
    if {$positive} {
        dict set result id [expr {exp($logarithm)}]
    }
    return $result
}

# the figures of the passive parts at one corner
proc gilds::tables::passive {corner} {
    variable loaded
    variable passive_keys
    set path [path $corner passive]
    if {[dict exists $loaded $path]} {
        return [dict get $loaded $path]
    }
    if {![file readable $path]} {
        error "table $path is missing, make tables builds it"
    }
    set entry [dict get [corners] $corner]
    set lines [split [string trimright [gilds::sim::read_text $path] \n] \n]
    set expected [list corner $corner res [dict get $entry res] cap [dict get $entry cap] temp [dict get $entry temp]]
    set result {}
    set number 1
    foreach {key value} $expected {
        incr number
        set line [lindex $lines $number-1]
        if {[lindex $line 0] ne $key || [lindex $line 1] != $value} {
            error "$path:$number: expected \"$key $value\", found \"$line\""
        }
    }
    # the ends of a resistor may add or take away resistance, so only the
    # sheet and the capacitance must be positive
    foreach key $passive_keys {
        incr number
        set line [lindex $lines $number-1]
        set positive [expr {![string match *_end $key]}]
        if {[lindex $line 0] ne $key || [llength $line] != 2 || ![string is double -strict [lindex $line 1]]
                || ($positive && [lindex $line 1] <= 0)} {
            error "$path:$number: expected \"$key\" and [expr {$positive ? "a positive number" : "a number"}], found \"$line\""
        }
        dict set result $key [lindex $line 1]
    }
    incr number
    if {[lindex $lines $number-1] ne "end" || [llength $lines] != $number} {
        error "$path:$number: expected the end line"
    }
    dict set loaded $path $result
    return $result
}
