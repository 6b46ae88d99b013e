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
    dict get [gilds::design::read [file join $root designs pmilfd4.tcl]] pair nf
} -result 8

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

cleanupTests
