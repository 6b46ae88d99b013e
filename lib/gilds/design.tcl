namespace eval gilds::design {
    namespace export read check

    # the fields that each entry of the dict must give
    variable fields {
        targets {fout_ghz swing_v wiring_ff margin_low_pct margin_high_pct}
        pair    {w l nf}
        load    {w l nf}
        dummy   {w l nf}
        tail    {w l nf}
        inject  {w l nf}
        bias    {w l nf}
        fixed   {w l nf}
        tune    {w l nf}
        degen   {l}
        replica {w l nf}
        mirror  {w l nf}
        pdiode  {w l nf}
        psource {w l nf}
        gbias   {w l nf}
        rgate   {l}
        ctail   {w l}
        crf2    {w l}
        crf4    {w l}
        cload   {w l}
        shifter {amp_min amp_max cm_min cm_max wiring_ff}
        couple  {w l}
        feedback {l}
        inv1n   {w l nf}
        inv1p   {w l nf}
        inv2n   {w l nf}
        inv2p   {w l nf}
        inv3n   {w l nf}
        inv3p   {w l nf}
        inv4n   {w l nf}
        inv4p   {w l nf}
    }

    # the targets and choices of a design file, from which gilds size
    # derives the fields above
    variable choices {
        targets {fout_ghz swing_v wiring_ff margin_low_pct margin_high_pct}
        pair    {l wf gm_id}
        load    {l wf headroom}
        replica {l wf nf}
        dummy   {l wf nf}
        tail    {l wf gm_id}
        inject  {l wf}
        bias    {l wf nf}
        fixed   {wf nf lengths headroom}
        tune    {l wf nf}
        degen   {}
        mirror  {l wf nf}
        pdiode  {l wf nf}
        psource {l wf nf}
        gbias   {l wf nf}
        rgate   {corner_mhz}
        ctail   {ratio}
        crf2    {ratio}
        crf4    {ratio}
        cload   {ratio}
        shifter {amp_min amp_max cm_min cm_max wiring_ff gain second}
        invn    {l wf}
        invp    {l widths}
        lvtn    {l wf}
        lvtp    {l widths}
        couple  {ratio}
        feedback {l}
        amplifier {current_ua pair_gm_id load_gm_id}
        ampn    {l wf}
        ampp    {l wf}
    }

    # the kit's transistor of each kind, standard and low threshold
    variable models {
        nfet sky130_fd_pr__nfet_01v8
        pfet sky130_fd_pr__pfet_01v8
        nlvt sky130_fd_pr__nfet_01v8_lvt
        plvt sky130_fd_pr__pfet_01v8_lvt
    }

    # the kind of part of each entry
    variable kinds {
        pair nfet load pfet dummy nfet tail nfet inject nfet bias nfet
        fixed nfet tune nfet degen rhigh replica pfet mirror nfet
        pdiode pfet psource pfet gbias nfet rgate rxhigh
        ctail mim crf2 mim crf4 mim cload mim
        couple mim feedback rxhigh invn nfet invp pfet lvtn nlvt lvtp plvt
        inv1n nlvt inv1p plvt inv2n nlvt inv2p plvt inv3n nfet inv3p pfet inv4n nfet inv4p pfet
        ampn nfet ampp pfet
    }

    # kit limits that a size must respect
    variable minimum {mos_l 0.15 mos_w 0.42 cap_side 2.0 cap_side_max 30.0 res_l 0.5}
}

proc gilds::design::kinds {} {
    variable kinds
    return $kinds
}

# the kit's model of a transistor entry
proc gilds::design::model {entry} {
    variable kinds
    variable models
    dict get $models [dict get $kinds $entry]
}

# read a sized design file in a safe interpreter and return its checked dict
proc gilds::design::read {path} {
    set design [evaluate $path]
    check $design $path
    return $design
}

# read a design file of targets and choices and return its checked dict
proc gilds::design::choices {path} {
    variable choices
    set design [evaluate $path]
    entries $design $choices $path {lengths widths}
    dict for {entry names} $choices {
        if {"nf" in $names && ![string is integer -strict [dict get $design $entry nf]]} {
            error "$path: $entry.nf = \"[dict get $design $entry nf]\" is not a whole number"
        }
    }
    return $design
}

# every entry of a schema, each field a positive number or, for the names
# in lists, a list of them, and no key that the schema lacks
proc gilds::design::entries {design schema where {lists {}}} {
    if {[catch {dict size $design}]} {
        error "$where: the design is not a dict"
    }
    dict for {entry names} $schema {
        if {![dict exists $design $entry]} {
            error "$where: missing key $entry"
        }
        set value [dict get $design $entry]
        if {[catch {dict size $value}]} {
            error "$where: $entry is not a dict of [join $names {, }]"
        }
        foreach name $names {
            if {![dict exists $value $name]} {
                error "$where: missing key $entry.$name"
            }
            set numbers [dict get $value $name]
            if {[llength $numbers] == 0 || ($name ni $lists && [llength $numbers] != 1)} {
                error "$where: $entry.$name = \"$numbers\" is not one positive number"
            }
            foreach number $numbers {
                if {![string is double -strict $number] || $number <= 0} {
                    error "$where: $entry.$name = \"$number\" is not a positive number"
                }
            }
        }
        foreach name [dict keys $value] {
            if {$name ni $names} {
                error "$where: unknown key $entry.$name"
            }
        }
    }
    foreach entry [dict keys $design] {
        if {![dict exists $schema $entry]} {
            error "$where: unknown key $entry"
        }
    }
}

proc gilds::design::evaluate {path} {
    if {![file readable $path]} {
        error "design file $path can't be read"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set sandbox [interp create -safe]
    try {
        if {[catch {$sandbox eval $text} message]} {
            error "design file $path: $message"
        }
        if {![$sandbox eval {info exists design}]} {
            error "design file $path sets no variable design"
        }
        set design [$sandbox eval {set design}]
    } finally {
        interp delete $sandbox
    }
    return $design
}

proc gilds::design::check {design {where design}} {
    variable fields
    variable minimum
    entries $design $fields $where

    # device limits of the kit
    dict for {entry names} $fields {
        set value [dict get $design $entry]
        if {$entry in {targets shifter}} {
            continue
        }
        if {"nf" in $names} {
            set nf [dict get $value nf]
            if {![string is integer -strict $nf]} {
                error "$where: $entry.nf = \"$nf\" is not a whole number"
            }
            if {[dict get $value l] < [dict get $minimum mos_l]} {
                error "$where: $entry.l = [dict get $value l] is below the kit's [dict get $minimum mos_l] um"
            }
            if {[dict get $value w] / $nf < [dict get $minimum mos_w]} {
                error "$where: $entry.w = [dict get $value w] gives fingers below [dict get $minimum mos_w] um"
            }
        } elseif {"w" in $names} {
            foreach name {w l} {
                set side [dict get $value $name]
                if {$side < [dict get $minimum cap_side] || $side > [dict get $minimum cap_side_max]} {
                    error "$where: $entry.$name = $side is outside the MIM range [dict get $minimum cap_side] to [dict get $minimum cap_side_max] um"
                }
            }
        } elseif {[dict get $value l] < [dict get $minimum res_l]} {
            error "$where: $entry.l = [dict get $value l] is below [dict get $minimum res_l] um"
        }
    }
    return $design
}
