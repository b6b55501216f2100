namespace eval pulse_case {
    variable start 2.003e-6     ;# off the 10 ns grid, to put the peak between samples
    variable length 20e-6
    variable baseline 1.2
}

# HELPERS

proc pulse_case::shaped {amplitude tau_z} {
    return [list t "shaper::response \$t $amplitude $tau_z"]
}

proc pulse_case::cancelled {peak} {
    return [list t "shaper::cancelled \$t $peak"]
}

proc pulse_case::record {shape} {
    variable start
    variable length
    variable baseline
    return [shaper::record $length $start $baseline $shape]
}

proc pulse_case::measure {shape args} {
    variable start
    lassign [record $shape] time value
    return [meas::pulse $time $value $start {*}$args]
}

proc pulse_case::grid {from to} {
    variable start
    return [shaper::grid $start $from $to]
}

proc pulse_case::tail_window {} {
    variable start
    variable length
    return [grid 5e-6 [expr {$length - $start}]]
}

# Checks a measured pulse against the closed form of the integrator and shaper
proc pulse_case::expect_shaped {result amplitude tau_z from to} {
    variable baseline
    lassign [shaper::extreme $amplitude $tau_z 1e-9 3e-6] peak_time peak
    lassign [grid $peak_time $to] after end
    lassign [shaper::tail $amplitude $tau_z $after {*}[grid $from $to] $end] tail_time tail
    expect_close baseline [dict get $result baseline] $baseline 1e-9
    expect_close amplitude [dict get $result amplitude] $peak 1e-6
    expect_close peaking_time [dict get $result peaking_time] $peak_time 0.2e-9
    expect_close tail_deviation [dict get $result tail_deviation] $tail 1e-7
    expect_close undershoot_pct [dict get $result undershoot_pct] [expr {-100.0 * $tail / $peak}] 1e-3
    return [list $peak $tail $tail_time]
}

# INTEGRATOR AND BARE CR-RC

case "bare CR-RC, negative pulse" {
    set result [pulse_case::measure [pulse_case::shaped -0.5 Inf]]
    lassign [pulse_case::expect_shaped $result -0.5 Inf {*}[pulse_case::tail_window]] peak tail tail_time
    expect_true "negative peak" {[dict get $result amplitude] < -0.17}
    expect_true "undershoot is positive" {[dict get $result undershoot_pct] > 9.0}
    expect_true "undershoot taken before the tail window" {$tail_time < [lindex [pulse_case::tail_window] 0] - 0.5e-6}
}

case "bare CR-RC, positive pulse" {
    set result [pulse_case::measure [pulse_case::shaped 0.5 Inf]]
    pulse_case::expect_shaped $result 0.5 Inf {*}[pulse_case::tail_window]
    expect_true "positive peak" {[dict get $result amplitude] > 0.17}
    expect_true "undershoot is positive" {[dict get $result undershoot_pct] > 9.0}
}

# The undershoot still grows between 2.5 us and 3 us after the injection
case "bare CR-RC, tail growing through the window" {
    set from 2.5e-6
    set to 3e-6
    set result [pulse_case::measure [pulse_case::shaped -0.5 Inf] \
        -tail_start [expr {$pulse_case::start + $from}] -tail_end [expr {$pulse_case::start + $to}]]
    lassign [pulse_case::expect_shaped $result -0.5 Inf $from $to] peak tail tail_time
    expect_close "tail taken at the window end" $tail_time [lindex [pulse_case::grid $from $to] 1] 1e-12
    expect_true "undershoot is positive" {[dict get $result undershoot_pct] > 0.0}
}

# POLE-ZERO NETWORK

case "closed forms agree at cancellation" {
    set peak [expr {-0.2 * exp(1.0)}]
    foreach t {0.1e-6 0.5e-6 2e-6 6e-6} {
        expect_close "y($t)" [shaper::response $t $peak $shaper::tau_i] [shaper::cancelled $t -0.2] 1e-12
    }
}

case "pole-zero cancelled" {
    set result [pulse_case::measure [pulse_case::cancelled -0.2]]
    set first [lindex [pulse_case::tail_window] 0]
    set tail [shaper::cancelled $first -0.2]
    expect_close baseline [dict get $result baseline] 1.2 1e-9
    expect_close amplitude [dict get $result amplitude] -0.2 1e-6
    expect_close peaking_time [dict get $result peaking_time] $shaper::tau_s 0.2e-9
    expect_close tail_deviation [dict get $result tail_deviation] $tail 1e-8
    expect_close undershoot_pct [dict get $result undershoot_pct] [expr {-100.0 * $tail / -0.2}] 1e-4
    expect_true "residual tail is overshoot" {[dict get $result undershoot_pct] < -0.1}
}

case "pole-zero over-cancelled" {
    set tau_z [expr {0.8 * $shaper::tau_i}]
    set result [pulse_case::measure [pulse_case::shaped -0.5 $tau_z]]
    pulse_case::expect_shaped $result -0.5 $tau_z {*}[pulse_case::tail_window]
    expect_close "undershoot_pct near" [dict get $result undershoot_pct] -2.38 0.01
}

case "pole-zero under-cancelled" {
    set tau_z [expr {1.25 * $shaper::tau_i}]
    set result [pulse_case::measure [pulse_case::shaped -0.5 $tau_z]]
    lassign [pulse_case::expect_shaped $result -0.5 $tau_z {*}[pulse_case::tail_window]] peak tail tail_time
    expect_close "undershoot_pct near" [dict get $result undershoot_pct] 1.72 0.01
    expect_true "tail extreme inside the window" {$tail_time > [lindex [pulse_case::tail_window] 0] + 50e-9}
}

# PEAK AND TAIL PICKING

proc pulse_case::bump {t center height width} {
    return [expr {$height * exp(-0.5 * (($t - $center) / $width) ** 2)}]
}

# A cancelled pulse of -0.2 V and two tail bumps, centred on the samples at 10 us and 14 us
proc pulse_case::two_bumps {early late} {
    variable start
    set early_time [expr {10e-6 - $start}]
    set late_time [expr {14e-6 - $start}]
    return [list t "expr {\[shaper::cancelled \$t -0.2\]
        + \[pulse_case::bump \$t $early_time $early 0.2e-6\]
        + \[pulse_case::bump \$t $late_time $late 0.2e-6\]}"]
}

foreach {early late expected} {
    0.003 -0.002 0.003
    -0.002 0.003 0.003
    0.002 -0.003 -0.003
    -0.003 0.002 -0.003
} {
    case "tail bumps of $early V then $late V" [list apply {{early late expected} {
        set result [pulse_case::measure [pulse_case::two_bumps $early $late]]
        set at [expr {($early == $expected ? 10e-6 : 14e-6) - $pulse_case::start}]
        set deviation [expr {$expected + [shaper::cancelled $at -0.2]}]
        expect_close tail_deviation [dict get $result tail_deviation] $deviation 1e-8
        expect_close undershoot_pct [dict get $result undershoot_pct] [expr {-100.0 * $deviation / -0.2}] 1e-4
    }} $early $late $expected]
}

# The zero set at twice the pole: the undershoot peaks some 4.6 us after the injection
case "undershoot before the tail window" {
    set tau_z [expr {2.0 * $shaper::tau_i}]
    set result [pulse_case::measure [pulse_case::shaped -0.5 $tau_z]]
    lassign [pulse_case::expect_shaped $result -0.5 $tau_z {*}[pulse_case::tail_window]] peak tail tail_time
    set window_start [lindex [pulse_case::tail_window] 0]
    expect_true "undershoot taken before 5 us" {$tail_time < $window_start}
    expect_true "larger than the tail at 5 us" {$tail > [shaper::response $window_start -0.5 $tau_z] + 1e-5}
}

# A cancelled pulse of -0.2 V with bumps centred on the samples at the given times
proc pulse_case::bumps {args} {
    variable start
    set terms {[shaper::cancelled $t -0.2]}
    foreach {center height} $args {
        append terms " + \[pulse_case::bump \$t [expr {$center - $start}] $height 0.2e-6\]"
    }
    return [list t "expr {$terms}"]
}

# Bumps at 6.5 us (before the tail window, which opens at 7 us) and at 12 us, in both orders of size. An
# opposite bump counts anywhere after the peak; one on the peak's side counts only in
# the tail window.
foreach {early late expected_at expected} {
    0.004 -0.002 6.5e-6 0.004
    0.002 -0.004 12e-6 -0.004
    0.003 0.002 6.5e-6 0.003
    0.002 0.003 12e-6 0.003
    -0.004 0.002 12e-6 0.002
} {
    case "bumps of $early V at 6.5 us and $late V at 12 us" [list apply {{early late expected_at expected} {
        set result [pulse_case::measure [pulse_case::bumps 6.5e-6 $early 12e-6 $late]]
        set at [expr {$expected_at - $pulse_case::start}]
        set deviation [expr {$expected + [shaper::cancelled $at -0.2]}]
        expect_close tail_time [dict get $result tail_time] $expected_at 20e-9
        expect_close tail_deviation [dict get $result tail_deviation] $deviation 2e-5
        expect_close undershoot_pct [dict get $result undershoot_pct] [expr {-100.0 * $deviation / -0.2}] 1e-2
    }} $early $late $expected_at $expected]
}

case "smaller opposite bump before the peak" {
    set shape {t {expr {[pulse_case::bump $t 0.6e-6 0.06 0.1e-6] + [shaper::cancelled [expr {$t - 1e-6}] -0.2]}}}
    set result [pulse_case::measure $shape]
    expect_close amplitude [dict get $result amplitude] -0.2 1e-6
    expect_close peaking_time [dict get $result peaking_time] [expr {1e-6 + $shaper::tau_s}] 0.2e-9
}

# BASELINE

case "baseline window options" {
    lassign [pulse_case::record [pulse_case::cancelled -0.2]] time value
    set shifted {}
    foreach t $time v $value {
        lappend shifted [expr {$t < 1e-6 ? $v - 0.01 : $v}]
    }
    set result [meas::pulse $time $shifted $pulse_case::start -baseline_start 0.2e-6 -baseline_end 0.8e-6]
    expect_close baseline [dict get $result baseline] 1.19 1e-9
    expect_close amplitude [dict get $result amplitude] -0.19 1e-6
    set result [meas::pulse $time $shifted $pulse_case::start]
    expect_close "default baseline" [dict get $result baseline] 1.2 1e-9
}

# A ramp sampled coarsely, then finely: the mean over time is the ramp at the
# window centre, where a plain mean of samples would lean to the fine part.
case "baseline over uneven steps" {
    set time {}
    set value {}
    for {set t 0.0} {$t < 1.5e-6} {set t [expr {$t + 100e-9}]} {
        lappend time $t
    }
    for {set t 1.5e-6} {$t < 20e-6} {set t [expr {$t + 10e-9}]} {
        lappend time $t
    }
    foreach t $time {
        set ramp [expr {0.01 * min($t, 2.003e-6) / 1e-6}]
        lappend value [expr {1.2 + $ramp + [shaper::cancelled [expr {$t - 2.003e-6}] -0.2]}]
    }
    set result [meas::pulse $time $value 2.003e-6 -baseline_start 1e-6 -baseline_end 2e-6]
    expect_close baseline [dict get $result baseline] 1.215 1e-9
}

# ERRORS

case "window errors" {
    lassign [pulse_case::record [pulse_case::cancelled -0.2]] time value
    set start $pulse_case::start
    expect_error "baseline before the record" {meas::pulse $time $value 0.3e-6} "outside the record"
    expect_error "tail past the record" {meas::pulse $time $value $start -tail_end 21e-6} "outside the record"
    expect_error "tail after a short record" {meas::pulse [lrange $time 0 500] [lrange $value 0 500] $start} "outside the record"
    expect_error "empty baseline window" {meas::pulse $time $value $start -baseline_start 1.991e-6 -baseline_end 1.999e-6} "no samples"
    expect_error "reversed tail window" {meas::pulse $time $value $start -tail_start 15e-6 -tail_end 10e-6} "before it starts"
    expect_error "injection after the record" {meas::pulse $time $value 25e-6} "outside the record"
    expect_error "unknown option" {meas::pulse $time $value $start -tail 1e-6} "unknown option"
    expect_error "option without a value" {meas::pulse $time $value $start -tail_end} "tail_end"
}

case "pulse errors" {
    lassign [pulse_case::record [pulse_case::cancelled -0.2]] time value
    set flat [lrepeat [llength $time] 1.2]
    expect_error "flat record" {meas::pulse $time $flat $pulse_case::start} "no pulse"
    expect_error "record ends on the rise" {meas::peak [lrange $time 0 240] [lrange $value 0 240] $pulse_case::start} "end of the record"
    expect_error "unequal lengths" {meas::pulse $time [lrange $value 1 end] $pulse_case::start} "against"
    expect_error "time going back" {meas::pulse [lreverse $time] $value $pulse_case::start} "does not increase"
}

# GAIN

case "gain of a 10 fC pulse" {
    set result [pulse_case::measure [pulse_case::cancelled -0.2]]
    expect_close gain [meas::gain [dict get $result amplitude] 10] 20.0 0.01
}

case "gain of either sign" {
    expect_close "negative amplitude" [meas::gain -0.2 10] 20.0 1e-12
    expect_close "positive amplitude" [meas::gain 0.05 2.5] 20.0 1e-12
    expect_error "zero charge" {meas::gain -0.2 0} "positive"
    expect_error "negative charge" {meas::gain -0.2 -10} "positive"
    expect_error "charge not a number" {meas::gain -0.2 ten} "not a number"
}
