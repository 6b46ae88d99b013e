source [file join [file dirname [info script]] lib.tcl]

proc case {name} {
    file join $::root tests cases designs $name.tcl
}

proc refusal {name} {
    if {![catch {gilds::design::read [case $name]} message]} {
        return "accepted"
    }
    return $message
}

test design-default "the default design is read" -body {
    dict get [gilds::design::read [file join $root designs pmilfd4.sized.tcl]] pair nf
} -result 6

test design-missing-key "a missing device is refused by name" -body {
    refusal missing_key
} -match glob -result {*missing key load}

test design-missing-field "a missing field is refused by name" -body {
    refusal missing_field
} -match glob -result {*missing key load.nf}

test design-garbled "a garbled value is refused by name" -body {
    refusal garbled_value
} -match glob -result {*load.w = "2,5" is not a positive number}

test design-negative "a negative size is refused by name" -body {
    refusal negative_value
} -match glob -result {*crf4.w = "-8.0" is not a positive number}

test design-fingers "a finger count that is no whole number is refused" -body {
    refusal fractional_fingers
} -match glob -result {*pair.nf = "7.5" is not a whole number}

test design-unknown "an unknown device is refused" -body {
    refusal unknown_key
} -match glob -result {*unknown key spare}

test design-narrow "fingers narrower than the kit allows are refused" -body {
    refusal narrow_finger
} -match glob -result {*pair.w = 3.0 gives fingers below 0.42 um}

test design-short "a gate shorter than the kit allows is refused" -body {
    refusal short_gate
} -match glob -result {*tail.l = 0.13 is below the kit's 0.15 um}

test design-syntax "a file that is no Tcl is refused" -body {
    refusal syntax_error
} -match glob -result {design file *syntax_error.tcl: *}

test design-unset "a file that sets no design is refused" -body {
    refusal no_design
} -match glob -result {*sets no variable design}

test design-absent "a file that does not exist is refused" -body {
    refusal absent
} -match glob -result {design file *absent.tcl can't be read}

test design-safe "a design file cannot run commands outside its sandbox" -body {
    set path [file join $root build tests unsafe.tcl]
    write_text $path "exec true\nset design {}\n"
    catch {gilds::design::read $path} message
    set message
} -match glob -result {*invalid command name "exec"*}

proc choice_refusal {name} {
    if {![catch {gilds::design::choices [file join $::root tests cases choices $name.tcl]} message]} {
        return "accepted"
    }
    return $message
}

test choices-default "the targets and choices of the default design are read" -body {
    dict get [gilds::design::choices [file join $root designs pmilfd4.tcl]] fixed lengths
} -result {0.5 0.55 0.6 0.65 0.7 0.75 0.8}

test choices-missing "a missing choice is refused by name" -body {
    choice_refusal missing_choice
} -match glob -result {*missing key pair.gm_id}

test choices-garbled-list "a garbled entry of a list of lengths is refused" -body {
    choice_refusal garbled_lengths
} -match glob -result {*fixed.lengths = "0,6" is not a positive number}

test choices-fractional "a fractional finger count is refused" -body {
    choice_refusal fractional_choice
} -match glob -result {*replica.nf = "1.5" is not a whole number}

test choices-sized-refused "a sized design is not a file of choices" -body {
    if {![catch {gilds::design::choices [file join $root designs pmilfd4.sized.tcl]} message]} {
        set message accepted
    }
    set message
} -match glob -result {*missing key pair.*}

cleanupTests
