namespace eval linearity_case {
    variable charges {2 4 6 8 10}

    # These sum to zero and are orthogonal to the charge. The least-squares line
    # is then exactly 20 mV/fC with 0.5 mV offset, and they come back unchanged.
    variable residuals {2e-4 -3e-4 0 1e-4 0}
}

proc linearity_case::amplitudes {charges residuals} {
    set amplitudes {}
    foreach charge $charges residual $residuals {
        lappend amplitudes [expr {-(0.02 * $charge + 0.0005 + $residual)}]
    }
    return $amplitudes
}

proc linearity_case::expect_fit {fit worst worst_charge full_scale} {
    expect_close slope [dict get $fit slope] 0.02 1e-12
    expect_close offset [dict get $fit offset] 0.0005 1e-12
    expect_close residual [dict get $fit residual] $worst 1e-12
    expect_close worst_charge [dict get $fit worst_charge] $worst_charge 0
    expect_close inl_pct [dict get $fit inl_pct] [expr {100.0 * abs($worst) / $full_scale}] 1e-9
}

# KNOWN RESIDUALS

case "INL with the worst residual negative" {
    set charges $linearity_case::charges
    set fit [meas::inl $charges [linearity_case::amplitudes $charges $linearity_case::residuals]]
    linearity_case::expect_fit $fit -3e-4 4 0.2005
}

case "INL with the worst residual positive" {
    set charges $linearity_case::charges
    set mirrored [lmap residual $linearity_case::residuals {expr {-$residual}}]
    set fit [meas::inl $charges [linearity_case::amplitudes $charges $mirrored]]
    linearity_case::expect_fit $fit 3e-4 4 0.2005
}

case "INL independent of the order" {
    set charges $linearity_case::charges
    set amplitudes [linearity_case::amplitudes $charges $linearity_case::residuals]
    set forward [meas::inl $charges $amplitudes]
    set reversed [meas::inl [lreverse $charges] [lreverse $amplitudes]]
    set shuffled [meas::inl [lmap index {3 0 4 1 2} {lindex $charges $index}] \
        [lmap index {3 0 4 1 2} {lindex $amplitudes $index}]]
    foreach key {inl_pct slope offset residual worst_charge} {
        expect_true "reversed $key" {[dict get $reversed $key] == [dict get $forward $key]}
        expect_true "shuffled $key" {[dict get $shuffled $key] == [dict get $forward $key]}
    }
    linearity_case::expect_fit $reversed -3e-4 4 0.2005
}

case "INL of a straight line" {
    set fit [meas::inl {1 2 4 8 12 16 20} {-0.02 -0.04 -0.08 -0.16 -0.24 -0.32 -0.4}]
    expect_close inl_pct [dict get $fit inl_pct] 0.0 1e-9
    expect_close slope [dict get $fit slope] 0.02 1e-12
}

# The largest amplitude is not at the largest charge
case "INL of a channel that rolls over" {
    set fit [meas::inl {1 2 3} {-0.1 -0.3 -0.2}]
    expect_close slope [dict get $fit slope] 0.05 1e-12
    expect_close residual [dict get $fit residual] 0.1 1e-12
    expect_close inl_pct [dict get $fit inl_pct] [expr {100.0 / 3.0}] 1e-9
}

# ERRORS

case "INL errors" {
    expect_error "unequal lengths" {meas::inl {1 2 4} {-0.02 -0.04}} "against"
    expect_error "two points" {meas::inl {1 2} {-0.02 -0.04}} "at least 3"
    expect_error "repeated charge" {meas::inl {4 4 4 4} {-0.08 -0.08 -0.081 -0.079}} "same charge"
    expect_error "charge not a number" {meas::inl {1 two 4} {-0.02 -0.04 -0.08}} "not a number"
    expect_error "zero amplitudes" {meas::inl {1 2 4} {0 0 0}} "zero"
}
