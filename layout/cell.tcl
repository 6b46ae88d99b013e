source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join lib gilds design.tcl]

proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $default
}

proc capacitor {entry} {
    global design
    set size [dict get $design $entry]
    return [draw::device sky130_fd_pr__cap_mim_m3_1 w [dict get $size w] l [dict get $size l]]
}

proc resistor {model entry} {
    global design
    return [draw::device sky130_fd_pr__res_${model}_po_0p35 l [dict get $design $entry l] guard 0]
}

proc mid_x {rect} {
    return [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
}

proc mid_y {rect} {
    return [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
}

proc shapes {name layer} {
    global dev
    return [draw::pieces [dict get $dev($name) shapes $layer]]
}

# positions on the grid, so that shapes drawn about them keep their widths
proc snap_plan {} {
    global at
    foreach key [array names at] {
        if {[string is double -strict $at($key)]} {
            set at($key) [draw::grid $at($key)]
        }
    }
}

# the deep n-well of the NMOS with its rings: a p-tap ring round the NMOS
# inside it, the n-well frame and the n-tap ring on its edge
proc isolation {} {
    global at
    set x [expr {$at(core) + 0.41}]
    draw::tap_ring psd -$x [expr {$at(core_bottom) - 0.41}] $x [expr {$at(core_top) + 0.41}]
    set e $at(dnwell)
    set top $at(dn_top)
    set low $at(dn_bottom)
    draw::rect dnwell -$e $low $e $top
    draw::rect nwell [expr {-$e - 0.4}] [expr {$low - 0.4}] [expr {$e + 0.4}] [expr {$low + 1.03}]
    draw::rect nwell [expr {-$e - 0.4}] [expr {$top - 1.03}] [expr {$e + 0.4}] [expr {$top + 0.4}]
    draw::rect nwell [expr {-$e - 0.4}] [expr {$low - 0.4}] [expr {-$e + 1.03}] [expr {$top + 0.4}]
    draw::rect nwell [expr {$e - 1.03}] [expr {$low - 0.4}] [expr {$e + 0.4}] [expr {$top + 0.4}]
    draw::tap_ring nsd [expr {-$e - 0.155}] [expr {$low - 0.155}] [expr {$e + 0.155}] [expr {$top + 0.155}]
}

# a check of magic's own rules while working; its cif style spoils a later gds write
proc check {} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set total 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes]) [lrange $boxes 0 2]"
        incr total [llength $boxes]
    }
    return $total
}

# read the design, draw the cell with the script's build and write its gds;
# a failure ends magic with status 1
proc make_cell {cell design_path gds_path} {
    global design
    if {[catch {
        set design [gilds::design::read $design_path]
        cellname create $cell
        load $cell
        units microns
        build
        select top cell
        file mkdir [file dirname $gds_path]
        gds write $gds_path

        # save with a path renames the cell, so it comes after the gds
        save [file join $draw::magdir $cell]
        if {[setting GILDS_DRC 0]} {
            puts "drc errors: [check]"
        }
    } message]} {
        puts stderr "$cell: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
