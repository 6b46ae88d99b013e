namespace eval gilds::sim {
    namespace export run
}

proc gilds::sim::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc gilds::sim::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the parameters of one corner of the limits file: {vdd temp .param-lines}
proc gilds::sim::corner {name} {
    set text [read_text [file join $::gilds::root signoff pmilfd4.limits.toml]]
    foreach block [split [string map [list {[[corner]]} \x01] $text] \x01] {
        if {[regexp "name = \"$name\"" $block] && [regexp {params = \{([^\}]*)\}} $block -> body]} {
            set lines {}
            foreach pair [split $body ,] {
                lassign [split $pair =] key value
                lappend lines ".param [string trim $key]=[string trim $value]"
            }
            regexp {vdd = ([0-9.]+)} $block -> vdd
            regexp {temp = (-?[0-9.]+)} $block -> temp
            return [list $vdd $temp [join $lines \n]]
        }
    }
    error "corner $name is not in the limits file"
}

# the test conditions of one corner of the limits file as a dict
proc gilds::sim::corner_params {name} {
    set result {}
    foreach line [split [lindex [corner $name] 2] \n] {
        if {![regexp {^\.param (\w+)=(\S+)$} $line -> key value] || ![string is double -strict $value]} {
            error "corner $name of the limits file has a garbled parameter \"$line\""
        }
        dict set result $key $value
    }
    return $result
}

# run a deck with a netlist at a corner of the limits file in folder and
# return {figures output}, the figures being the "name = number" lines
proc gilds::sim::run {deck netlist folder {name tt}} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    lassign [corner $name] vdd temp params
    set process [dict get [gilds::tables::corners] $name process]
    set lines [split $deck \n]
    set text [lindex $lines 0]\n
    append text ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process\n"
    append text ".temp $temp\n.param vdd=$vdd\n$params\n"
    append text $netlist\n
    append text [join [lrange $lines 1 end] \n]\n
    set path [file join $folder deck.sp]
    write_text $path [string map {".control" ".control\nset num_threads=1"} $text]

    # the kit's start-up file sets the compatibility mode that its models
    # are written for, and ngspice reads it from the folder it runs in
    set init [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]
    if {![file readable $init]} {
        error "the kit's ngspice start-up file $init can't be read"
    }
    file copy -force $init [file join $folder .spiceinit]
    set here [pwd]
    cd $folder
    # ngspice buffers what it prints and writes its notes unbuffered, so a
    # note taken on the same channel can land inside a printed line; the
    # notes are kept apart and follow the printed output
    try {
        catch {exec ngspice -b deck.sp 2>notes.txt} output
        if {[file readable notes.txt]} {
            append output \n[read_text notes.txt]
        }
    } finally {
        cd $here
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return [list $figures $output]
}
