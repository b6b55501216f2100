namespace eval trip_case {}

# Ramp from -10 mV to +10 mV in 0.1 mV steps, or the reverse
proc trip_case::ramp {direction} {
    set inputs {}
    for {set index -100} {$index <= 100} {incr index} {
        lappend inputs [expr {$index * 1e-4}]
    }
    if {$direction eq "falling"} {
        set inputs [lreverse $inputs]
    }
    return $inputs
}

# Decisions of a comparator with the given offset, 1 above it
proc trip_case::decide {inputs offset} {
    return [lmap input $inputs {expr {$input > $offset ? 1 : 0}}]
}

proc trip_case::invert {decisions} {
    return [lmap decision $decisions {expr {1 - $decision}}]
}

# TRIP POINTS

foreach {direction offset expected} {
    rising 1.23e-3 1.25e-3
    rising -2.47e-3 -2.45e-3
    falling 1.23e-3 1.25e-3
    falling -2.47e-3 -2.45e-3
} {
    case "trip point of a $direction ramp at $offset V" [list apply {{direction offset expected} {
        set inputs [trip_case::ramp $direction]
        set trip [meas::trip_point $inputs [trip_case::decide $inputs $offset]]
        expect_close trip $trip $expected 1e-12
    }} $direction $offset $expected]
}

case "one chattering sample at the edge" {
    set inputs [trip_case::ramp rising]
    set decisions [trip_case::decide $inputs 1.23e-3]
    set early [lreplace $decisions 111 111 1]
    expect_close "early 1" [meas::trip_point $inputs $early] 1.15e-3 1e-12
    set late [lreplace $decisions 114 114 0]
    expect_close "late 0" [meas::trip_point $inputs $late] 1.35e-3 1e-12
    set falling [trip_case::ramp falling]
    set decisions [lreplace [trip_case::decide $falling 1.23e-3] 86 86 0]
    expect_close "falling, late 0" [meas::trip_point $falling $decisions] 1.35e-3 1e-12
}

# POLARITY

case "swapped polarity on a rising ramp" {
    set inputs [trip_case::ramp rising]
    set decisions [trip_case::invert [trip_case::decide $inputs 1.23e-3]]
    expect_error "inverted decisions" {meas::trip_point $inputs $decisions} "polarity"
}

case "swapped polarity on a falling ramp" {
    set inputs [trip_case::ramp falling]
    set decisions [trip_case::invert [trip_case::decide $inputs -2.47e-3]]
    expect_error "inverted decisions" {meas::trip_point $inputs $decisions} "polarity"
}

# ERRORS

case "trip point errors" {
    set inputs [trip_case::ramp rising]
    set decisions [trip_case::decide $inputs 1.23e-3]
    expect_error "all zero" {meas::trip_point $inputs [lrepeat 201 0]} "stays 0"
    expect_error "all one" {meas::trip_point $inputs [lrepeat 201 1]} "stays 1"
    expect_error "two chattering samples" {meas::trip_point $inputs [lreplace $decisions 109 110 1 1]} "changes 3 times"
    expect_error "far chatter" {meas::trip_point $inputs [lreplace $decisions 150 150 0]} "changes 3 times"
    expect_error "double chatter" {meas::trip_point $inputs [lreplace $decisions 110 113 1 0 1 0]} "changes 5 times"
    expect_error "no ramp" {meas::trip_point [lrepeat 201 0.0] $decisions} "monotonic"
    expect_error "bent ramp" {meas::trip_point [lreplace $inputs 50 50 0.05] $decisions} "monotonic"
    expect_error "decision of 2" {meas::trip_point $inputs [lreplace $decisions 0 0 2]} "0 or 1"
    expect_error "unequal lengths" {meas::trip_point $inputs [lrange $decisions 1 end]} "against"
}
