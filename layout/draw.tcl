namespace eval draw {
    # every shape is drawn in the frame of the right half and mirrored when side is -1
    variable side 1
    variable unit 0.005
    variable magdir build/mag
    variable cells {}

    # vias with the kit's enclosures: lower metal, upper metal, cut, lower pad, upper pad
    variable cut {
        mcon {li m1 0.17 0.17 0.29}
        via1 {m1 m2 0.26 0.32 0.32}
        via2 {m2 m3 0.28 0.37 0.50}
        via3 {m3 m4 0.32 0.50 0.50}
        via4 {m4 m5 1.18 1.18 1.60}
    }
}

proc draw::grid {value} {
    variable unit
    return [format %.3f [expr {round($value / $unit) * $unit}]]
}

proc draw::frame {x1 y1 x2 y2} {
    variable side
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    if {$a > $b} {
        lassign [list $a $b] b a
    }
    if {$y1 > $y2} {
        lassign [list $y1 $y2] y2 y1
    }
    return [list [grid $a] [grid $y1] [grid $b] [grid $y2]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    lassign [frame $x1 $y1 $x2 $y2] a b c d
    if {$a == $c || $b == $d} {
        return
    }
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

proc draw::square {layer x y size} {
    set x [grid $x]
    set y [grid $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# horizontal and vertical wires of a given width
proc draw::hwire {layer x1 x2 y width} {
    set y [grid $y]
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc draw::vwire {layer x y1 y2 width} {
    set x [grid $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc draw::on_both_sides {script} {
    variable side
    foreach side {1 -1} {
        uplevel 1 $script
    }
    set side 1
}

proc draw::centred {script} {
    variable side
    set saved $side
    set side 1
    uplevel 1 $script
    set side $saved
}

proc draw::via {name x y} {
    variable cut
    lassign [dict get $cut $name] below above size low high
    square $below $x $y $low
    square $above $x $y $high
    square $name $x $y $size
}

# a via over a whole rectangle, which the kit's output rules cut into an array
proc draw::via_block {name x1 y1 x2 y2} {
    variable cut
    lassign [dict get $cut $name] below above size low high
    set grow [expr {($low - $size) / 2.0}]
    rect $below [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    set grow [expr {($high - $size) / 2.0}]
    rect $above [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $name $x1 $y1 $x2 $y2
}

# a stack of via blocks from one metal up to another
proc draw::stack_block {from to x1 y1 x2 y2} {
    set order {li m1 m2 m3 m4 m5}
    set names {mcon via1 via2 via3 via4}
    for {set level [lsearch $order $from]} {$level < [lsearch $order $to]} {incr level} {
        via_block [lindex $names $level] $x1 $y1 $x2 $y2
    }
}

# a stack of vias from one metal up to another
proc draw::stack {from to x y} {
    set order {li m1 m2 m3 m4 m5}
    set names {mcon via1 via2 via3 via4}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set level $first} {$level < $last} {incr level} {
        via [lindex $names $level] $x $y
    }
}

proc draw::label_port {name layer x1 y1 x2 y2 index} {
    lassign [frame $x1 $y1 $x2 $y2] a b c d
    box values ${a}um ${b}um ${c}um ${d}um
    label $name c $layer
    port make $index
}

proc draw::label_net {name layer x1 y1 x2 y2} {
    lassign [frame $x1 $y1 $x2 $y2] a b c d
    box values ${a}um ${b}um ${c}um ${d}um
    label $name c $layer
}

# the rectangles of a saved cell, by layer, in um
proc draw::read_mag {path} {
    set unit 0.01
    set channel [open $path]
    set text [read $channel]
    close $channel
    set shapes {}
    set layer {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} {
            set unit [expr {0.01 * $up / $down}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set values {}
            foreach number [list $a $b $c $d] {
                lappend values [expr {$number * $unit}]
            }
            dict lappend shapes $layer $values
        }
    }
    return $shapes
}

proc draw::bounds {rects} {
    set box {}
    foreach r $rects {
        if {$box eq {}} {
            set box $r
            continue
        }
        lassign $box a b c d
        lassign $r e f g h
        set box [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
    }
    return $box
}

# group touching rectangles into pieces and return the bounds of each
proc draw::pieces {rects} {
    set groups {}
    foreach r $rects {
        lassign $r a b c d
        set joined [list $r]
        set rest {}
        foreach group $groups {
            set touch 0
            foreach q $group {
                lassign $q e f g h
                if {$a <= $g && $e <= $c && $b <= $h && $f <= $d} {
                    set touch 1
                    break
                }
            }
            if {$touch} {
                lappend joined {*}$group
            } else {
                lappend rest $group
            }
        }
        set groups [linsert $rest end $joined]
    }
    set result {}
    foreach group $groups {
        lappend result [bounds $group]
    }
    return [lsort -real -index 0 $result]
}

# make a generated device once for each set of parameters and keep its shapes
proc draw::device {kind args} {
    variable cells
    variable magdir
    set key [list $kind {*}$args]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    # the generators misdraw unless the units are internal
    set units [units]
    units internal
    set name [magic::gencell_makecell sky130::$kind {*}$args]
    units {*}$units
    # getcell finds the saved devices only on the search path
    if {$cells eq {}} {
        file mkdir $magdir
        addpath [file normalize $magdir]
    }
    set here [cellname list self]
    load $name
    save [file join $magdir $name]
    load $here
    set shapes [read_mag [file join $magdir $name.mag]]
    set all {}
    dict for {layer rects} $shapes {
        if {$layer ne "checkpaint"} {
            lappend all {*}$rects
        }
    }
    set info [dict create name $name shapes $shapes bbox [bounds $all]]
    dict set cells $key $info
    return $info
}

# place a device with its origin at x y of the frame, mirrored with the frame;
# flip mirrors it in x within the frame, upside turns it over in y
proc draw::place {info x y {flip 0} {upside 0}} {
    variable side
    set name [dict get $info name]
    set mirror [expr {($side < 0) != ($flip != 0)}]
    set orient [lindex {0 h v 180} [expr {$mirror + 2 * ($upside != 0)}]]
    set px [grid [expr {$side * $x}]]
    set py [grid $y]
    box values 0 0 0 0
    return [getcell $name child 0 0 parent ${px}um ${py}um $orient]
}

# a resistor laid along x; the generated ones are symmetric, so the mirror needs no flip
proc draw::place_across {info x y} {
    variable side
    set px [grid [expr {$side * $x}]]
    set py [grid $y]
    box values 0 0 0 0
    return [getcell [dict get $info name] child 0 0 parent ${px}um ${py}um 90]
}

# the same shapes as seen after place with flip or upside
proc draw::turn {rect flip upside} {
    lassign $rect a b c d
    if {$flip} {
        lassign [list [expr {-$c}] [expr {-$a}]] a c
    }
    if {$upside} {
        lassign [list [expr {-$d}] [expr {-$b}]] b d
    }
    return [list $a $b $c $d]
}

proc draw::shift {rect dx dy} {
    lassign $rect a b c d
    return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

# transistor wiring: drains (odd contacts) to a bar above, sources (even) to a bar below,
# and both rows of gate contacts joined on li down one side to a pin
proc draw::mos_plan {info gside {bar 0.32} {upside 0}} {
    if {$upside} {
        set plan [mos_plan $info $gside $bar]
        foreach key {dbar sbar pad foot} {
            dict set plan $key [turn [dict get $plan $key] 0 1]
        }
        foreach key {strips drains sources straps} {
            set rects {}
            foreach r [dict get $plan $key] {
                lappend rects [turn $r 0 1]
            }
            dict set plan $key $rects
        }
        lassign [dict get $plan gate] gx gy
        dict set plan gate [list $gx [expr {-$gy}]]
        set top [dict get $plan top]
        dict set plan top [expr {-[dict get $plan bottom]}]
        dict set plan bottom [expr {-$top}]
        return $plan
    }
    set shapes [dict get $info shapes]
    set contacts {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $shapes $layer]} {
            set contacts [pieces [dict get $shapes $layer]]
        }
    }
    set strips {}
    foreach c $contacts {
        lassign $c a b c2 d
        set x [expr {($a + $c2) / 2.0}]
        lappend strips [list [expr {$x - 0.115}] [expr {$b - 0.06}] [expr {$x + 0.115}] [expr {$d + 0.06}]]
    }
    set top [lindex [bounds $strips] 3]
    set bottom [lindex [bounds $strips] 1]
    set drains {}
    set sources {}
    set index 0
    foreach s $strips {
        if {$index % 2} {
            lappend drains $s
        } else {
            lappend sources $s
        }
        incr index
    }
    lassign [bounds $drains] a - c
    set dbar [list $a [expr {$top + 0.14}] $c [expr {$top + 0.14 + $bar}]]
    lassign [bounds $sources] a - c
    set sbar [list $a [expr {$bottom - 0.14 - $bar}] $c [expr {$bottom - 0.14}]]

    set upper {}
    set lower {}
    foreach g [pieces [dict get $shapes polycont]] {
        lassign $g a b c d
        set li [list [expr {$a - 0.08}] $b [expr {$c + 0.08}] $d]
        if {$b + $d > 0} {
            lappend upper $li
        } else {
            lappend lower $li
        }
    }
    if {$gside eq "e"} {
        set end [lindex $contacts end]
        set x [expr {([lindex $end 0] + [lindex $end 2]) / 2.0 + 0.445}]
    } else {
        set end [lindex $contacts 0]
        set x [expr {([lindex $end 0] + [lindex $end 2]) / 2.0 - 0.445}]
    }
    set straps {}
    foreach row [list $upper $lower] {
        if {$row eq {}} {
            continue
        }
        lassign [bounds $row] a b c d
        set a [expr {min($a, $x - 0.085)}]
        set c [expr {max($c, $x + 0.085)}]
        lappend straps [list $a $b $c $d]
    }
    lassign [bounds $straps] - b - d
    lappend straps [list [expr {$x - 0.085}] $b [expr {$x + 0.085}] $d]
    set pad [list [expr {$x - 0.145}] -0.145 [expr {$x + 0.145}] 0.145]

    set foot [bounds [list [dict get $info bbox] $dbar $sbar $pad {*}$straps]]
    return [dict create strips $strips drains $drains sources $sources dbar $dbar sbar $sbar \
        straps $straps gate [list $x 0.0] pad $pad foot $foot top $top bottom $bottom]
}

proc draw::mos {info x y gside {bar 0.32} {upside 0}} {
    set plan [mos_plan $info $gside $bar $upside]
    place $info $x $y 0 $upside
    foreach s [dict get $plan drains] {
        lassign [bounds [list [shift $s $x $y] [shift [dict get $plan dbar] $x $y]]] - b - d
        lassign [shift $s $x $y] a - c -
        rect m1 $a $b $c $d
    }
    foreach s [dict get $plan sources] {
        lassign [bounds [list [shift $s $x $y] [shift [dict get $plan sbar] $x $y]]] - b - d
        lassign [shift $s $x $y] a - c -
        rect m1 $a $b $c $d
    }
    rect m1 {*}[shift [dict get $plan dbar] $x $y]
    rect m1 {*}[shift [dict get $plan sbar] $x $y]
    foreach s [dict get $plan straps] {
        rect li {*}[shift $s $x $y]
    }
    lassign [dict get $plan gate] gx gy
    set gx [grid $gx]
    via mcon [expr {$gx + $x}] [expr {$gy + $y}]
    set pins {}
    foreach key {dbar sbar pad foot} {
        dict set pins $key [shift [dict get $plan $key] $x $y]
    }
    dict set pins gate [list [expr {$gx + $x}] [expr {$gy + $y}]]
    return $pins
}

# a closed tap ring whose diffusion has the outer bounds given, with li and metal1 over it
proc draw::tap_ring {diff x1 y1 x2 y2 {width 0.41}} {
    set contact [expr {$diff eq "psd" ? "psc" : "nsc"}]
    set in [expr {($width - 0.17) / 2.0}]
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}] h] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2 h] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2 v] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2 v]]
    foreach s $sides {
        lassign $s a b c d dir
        rect $diff $a $b $c $d
        set strip [list [expr {$a + $in}] [expr {$b + $in}] [expr {$c - $in}] [expr {$d - $in}]]
        rect li {*}$strip
        lassign $strip a b c d
        rect m1 [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c + 0.06}] [expr {$d + 0.06}]
    }
    foreach s $sides {
        lassign $s a b c d dir
        foreach {layer end} [list $contact 0.3 mcon 0.36] {
            if {$dir eq "h"} {
                rect $layer [expr {$a + $in + $end}] [expr {$b + $in}] [expr {$c - $in - $end}] [expr {$d - $in}]
            } else {
                rect $layer [expr {$a + $in}] [expr {$b + $in + $end}] [expr {$c - $in}] [expr {$d - $in - $end}]
            }
        }
    }
}

# a resistor laid along x and mirrored with the frame, for generated cells whose
# contact arrays are not symmetric
proc draw::place_across_mirrored {info x y} {
    variable side
    set px [grid [expr {$side * $x}]]
    set py [grid $y]
    set orient [expr {$side < 0 ? "90h" : "90"}]
    box values 0 0 0 0
    return [getcell [dict get $info name] child 0 0 parent ${px}um ${py}um $orient]
}
