# writes the stand-in tables of the table reader tests: tclsh make.tcl
set here [file dirname [file normalize [info script]]]

# values linear in the biases, which the interpolation must return exactly, apart
# from the current, which is interpolated through its logarithm
proc rows {} {
    set rows {}
    for {set d 0} {$d < 2} {incr d} {
        for {set g 0} {$g < 4} {incr g} {
            set vgs [expr {0.025 * $g}]
            set vds [expr {0.05 * $d}]
            set values [list [expr {1e-6 * (1 + $vgs + 2 * $vds)}]]
            foreach k {1 2 3} {
                lappend values [expr {1e-5 * $k * (1 + $vgs)}]
            }
            lappend values 0.7 [expr {0.1 + $vgs}]
            foreach k {1 2 3 4 5} {
                lappend values [expr {1e-15 * $k * (1 + $vds)}]
            }
            set text {}
            foreach value $values {
                lappend text [format %.6g $value]
            }
            lappend rows [join $text]
        }
    }
    return $rows
}

# one stand-in table file of a kind in case folder name, its lines after
# the comment line, with or without the end line
proc emit {name kind lines {end 1}} {
    global here
    set lines [linsert $lines 0 "# stand-in $kind table, written by tests/cases/tables/make.tcl for the table reader tests"]
    if {$end} {
        lappend lines end
    }
    set file [dict get {nfet nfet.tbl junction junction.tbl passive passive.tbl} $kind]
    file mkdir [file join $here $name tt]
    set channel [open [file join $here $name tt $file] w]
    puts -nonewline $channel [join $lines \n]\n
    close $channel
}

proc table {name body {corner tt} {process tt} {temp 27} {end 1}} {
    set lines [list "model sky130_fd_pr__nfet_01v8" "corner $corner" "process $process" "temp $temp"]
    lappend lines "vgs 0 0.075 0.025" "vds 0 0.05 0.05" "vsb 0 0 0.25"
    lappend lines "columns id gm gds gmb vth vdsat cgg cgd cgs cdb csb" "geometry 0.15 2 8"
    emit $name nfet [concat $lines $body] $end
}

table good [rows]
table cut [lrange [rows] 0 4] tt tt 27 0
table foreign [rows] ss_cold ss -40
set garbled [rows]
lset garbled 3 [lreplace [lindex $garbled 3] 2 2 abc]
table garbled $garbled
table endless [rows] tt tt 27 0

# stand-in junction tables: values linear in the reverse bias, which the
# interpolation must return exactly
proc junction_rows {} {
    set rows {}
    for {set k 0} {$k < 4} {incr k} {
        set reverse [expr {0.05 * $k}]
        set values {}
        foreach scale {1e-15 4e-17 2e-16 0 7e-16 1e-16 1.4e-16 0 9e-16 5e-17 1.5e-16 -1e-17 6e-16 9e-17 1.5e-16 0} {
            lappend values [format %.6g [expr {$scale * (1 - $reverse)}]]
        }
        lappend rows [join $values]
    }
    return $rows
}

proc junction {name body {corner tt} {process tt} {temp 27} {end 1}} {
    set lines [list "corner $corner" "process $process" "temp $temp" "reverse 0 0.15 0.05"]
    lappend lines "columns nfet_area nfet_perimeter nfet_width nfet_rest pfet_area pfet_perimeter pfet_width pfet_rest nlvt_area nlvt_perimeter nlvt_width nlvt_rest plvt_area plvt_perimeter plvt_width plvt_rest"
    emit $name junction [concat $lines $body] $end
}

junction junction-good [junction_rows]
junction junction-cut [lrange [junction_rows] 0 1] tt tt 27 0
junction junction-foreign [junction_rows] ss_cold ss -40
set garbled [junction_rows]
lset garbled 2 [lreplace [lindex $garbled 2] 4 4 abc]
junction junction-garbled $garbled
junction junction-endless [junction_rows] tt tt 27 0

# stand-in passive tables: the ends of a resistor may be negative, its
# sheet may not
proc passive {name values} {
    set lines [list "corner tt" "res typical" "cap typical" "temp 27"]
    foreach {key value} $values {
        lappend lines "$key $value"
    }
    emit $name passive $lines
}

passive passive-good {rhigh_sq 350 rhigh_end 960 rxhigh_sq 2600 rxhigh_end -250 mim_um2 2e-15}
passive passive-negative {rhigh_sq -350 rhigh_end 960 rxhigh_sq 2600 rxhigh_end -250 mim_um2 2e-15}
passive passive-short {rhigh_sq 350 rxhigh_sq 2600 mim_um2 2e-15}
