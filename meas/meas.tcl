package require Tcl 8.6

namespace eval meas {
    variable minimum_rows 5
    variable baseline_length 0.5e-6  ;# s, ending at the injection
    variable tail_delay 5e-6         ;# s, from the injection to the tail window
}

# NUMBERS

proc meas::is_number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    # Reject nan, inf and overflowing exponents, which string is double accepts
    return [expr {$text == $text && abs($text) <= 1.7976931348623157e308}]
}

proc meas::number {text what} {
    if {![is_number $text]} {
        error "meas: $what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# FILES

proc meas::read_text {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "meas: cannot read $file"
    }
    set channel [open $file r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc meas::read_wave {file} {
    variable minimum_rows
    set names {}
    set rows {}
    set line_number 0

    foreach line [split [read_text $file] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        if {![llength $names]} {
            foreach field $fields {
                if {[is_number $field]} {
                    error "meas: $file has no header line of vector names (line $line_number starts with numbers)"
                }
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "meas: $file names a vector twice in its header"
            }
            if {[llength $fields] < 2} {
                error "meas: $file has a single column"
            }
            set names $fields
            continue
        }

        if {[llength $fields] != [llength $names]} {
            error "meas: $file line $line_number has [llength $fields] fields where the header names [llength $names]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "meas: $file line $line_number holds '$field', which is not a number"
            }
        }
        lappend rows $fields
    }

    if {![llength $names]} {
        error "meas: $file is empty"
    }
    if {[llength $rows] < $minimum_rows} {
        error "meas: $file holds [llength $rows] rows, fewer than $minimum_rows"
    }

    set previous {}
    set line_number 0
    foreach row $rows {
        incr line_number
        set scale [lindex $row 0]
        if {$previous ne "" && $scale <= $previous} {
            error "meas: $file: [lindex $names 0] does not increase at data row $line_number ($scale after $previous)"
        }
        set previous $scale
    }

    set wave [dict create]
    set index 0
    foreach name $names {
        set values {}
        foreach row $rows {
            lappend values [expr {double([lindex $row $index])}]
        }
        dict set wave $name $values
        incr index
    }
    return $wave
}

proc meas::column {wave name} {
    if {![dict exists $wave $name]} {
        error "meas: the waveform has no vector $name (it has [join [dict keys $wave] {, }])"
    }
    return [dict get $wave $name]
}

proc meas::read_info {file {required {}}} {
    set info [dict create]
    set line_number 0
    foreach line [split [read_text $file] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value] || $value eq ""} {
            error "meas: $file line $line_number is not 'key = value': $line"
        }
        if {[dict exists $info $key]} {
            error "meas: $file sets $key twice"
        }
        dict set info $key $value
    }
    foreach key $required {
        if {![dict exists $info $key]} {
            error "meas: $file has no $key"
        }
    }
    return $info
}

# WINDOWS

proc meas::check_record {time value} {
    if {[llength $time] != [llength $value]} {
        error "meas: [llength $time] time points against [llength $value] values"
    }
    if {[llength $time] < 3} {
        error "meas: a record needs at least 3 samples"
    }
    set previous {}
    foreach t $time v $value {
        number $t "a time point"
        number $v "a sample"
        if {$previous ne "" && $t <= $previous} {
            error "meas: time does not increase ($t after $previous)"
        }
        set previous $t
    }
}

# Window ends are compared with a slack of 1e-9 of the record, so that an end
# computed as a sum of steps still takes the sample that it lands on.
proc meas::window {time start end what} {
    set first [lindex $time 0]
    set last [lindex $time end]
    set slack [expr {1e-9 * ($last - $first)}]
    set low [expr {$first - $slack}]
    set high [expr {$last + $slack}]
    if {$start < $low || $start > $high || $end < $low || $end > $high} {
        error "meas: the $what window ($start s to $end s) falls outside the record ($first s to $last s)"
    }
    if {$end <= $start} {
        error "meas: the $what window ends ($end s) before it starts ($start s)"
    }
    set indices {}
    set index 0
    foreach t $time {
        if {$t >= $start - $slack && $t <= $end + $slack} {
            lappend indices $index
        }
        incr index
    }
    if {![llength $indices]} {
        error "meas: the $what window ($start s to $end s) holds no samples"
    }
    return $indices
}

# Weight by the step, because ngspice steps are uneven.
proc meas::window_mean {time value indices} {
    if {[llength $indices] == 1} {
        return [lindex $value [lindex $indices 0]]
    }
    set area 0.0
    set first [lindex $indices 0]
    set last [lindex $indices end]
    for {set index $first} {$index < $last} {incr index} {
        set step [expr {[lindex $time $index+1] - [lindex $time $index]}]
        set area [expr {$area + 0.5 * $step * ([lindex $value $index] + [lindex $value $index+1])}]
    }
    return [expr {$area / ([lindex $time $last] - [lindex $time $first])}]
}

# Index and size of the largest excursion towards side (+1 or -1); the size is 0 where
# no sample lies on that side, or where indices is empty.
proc meas::signed_extreme {value baseline side indices} {
    set best [lindex $indices 0]
    set best_size 0.0
    foreach index $indices {
        set size [expr {$side * ([lindex $value $index] - $baseline)}]
        if {$size > $best_size} {
            set best $index
            set best_size $size
        }
    }
    return [list $best $best_size]
}

proc meas::largest_deviation {value baseline indices} {
    set best [lindex $indices 0]
    set best_size -1.0
    foreach index $indices {
        set size [expr {abs([lindex $value $index] - $baseline)}]
        if {$size > $best_size} {
            set best $index
            set best_size $size
        }
    }
    return $best
}

# Vertex of the parabola through three points, which may be unevenly spaced
proc meas::vertex {t0 y0 t1 y1 t2 y2} {
    set denominator [expr {($t1 - $t0) * ($y1 - $y2) - ($t1 - $t2) * ($y1 - $y0)}]
    if {$denominator == 0.0} {
        return [list $t1 $y1]
    }
    set t [expr {$t1 - 0.5 * (($t1 - $t0) ** 2 * ($y1 - $y2) - ($t1 - $t2) ** 2 * ($y1 - $y0)) / $denominator}]
    set y [expr {$y0 * ($t - $t1) * ($t - $t2) / (($t0 - $t1) * ($t0 - $t2))
                 + $y1 * ($t - $t0) * ($t - $t2) / (($t1 - $t0) * ($t1 - $t2))
                 + $y2 * ($t - $t0) * ($t - $t1) / (($t2 - $t0) * ($t2 - $t1))}]
    return [list $t $y]
}

proc meas::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "meas: options come in pairs: $arguments"
    }
    set options $defaults
    foreach {name setting} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            error "meas: unknown option $name (known: -[join [dict keys $defaults] {, -}])"
        }
        dict set options $key [number $setting "option $name"]
    }
    return $options
}

# PULSE

proc meas::peak {time value t_inject args} {
    variable baseline_length
    check_record $time $value
    set t_inject [number $t_inject "the injection time"]
    set options [options [dict create \
        baseline_start [expr {$t_inject - $baseline_length}] \
        baseline_end $t_inject] $args]
    if {$t_inject <= [lindex $time 0] || $t_inject >= [lindex $time end]} {
        error "meas: the injection time $t_inject s lies outside the record"
    }

    set indices [window $time [dict get $options baseline_start] [dict get $options baseline_end] baseline]
    set baseline [window_mean $time $value $indices]

    set after {}
    set index 0
    foreach t $time {
        if {$t > $t_inject} {
            lappend after $index
        }
        incr index
    }
    set index [largest_deviation $value $baseline $after]
    if {$index == [llength $time] - 1} {
        error "meas: the pulse is still growing at the end of the record"
    }
    lassign [vertex \
        [lindex $time $index-1] [expr {[lindex $value $index-1] - $baseline}] \
        [lindex $time $index] [expr {[lindex $value $index] - $baseline}] \
        [lindex $time $index+1] [expr {[lindex $value $index+1] - $baseline}]] peak_time amplitude
    set largest 0.0
    foreach v $value {
        set largest [expr {max($largest, abs($v))}]
    }
    if {abs($amplitude) <= 1e-9 * $largest} {
        error "meas: the record holds no pulse"
    }

    return [dict create baseline $baseline amplitude $amplitude \
        peak_time $peak_time peaking_time [expr {$peak_time - $t_inject}]]
}

proc meas::pulse {time value t_inject args} {
    variable tail_delay
    set tail_options [dict create]
    set peak_options {}
    foreach {name setting} $args {
        if {$name in {-tail_start -tail_end}} {
            dict set tail_options $name $setting
        } else {
            lappend peak_options $name $setting
        }
    }
    set result [peak $time $value $t_inject {*}$peak_options]
    set t_inject [number $t_inject "the injection time"]
    set options [options [dict create \
        tail_start [expr {$t_inject + $tail_delay}] \
        tail_end [lindex $time end]] $tail_options]

    # The undershoot is the largest excursion opposite to the peak anywhere after it, which
    # comes before the tail window when the zero is far off. A tail on the peak's own side
    # is read from the tail window only, where the pulse itself has decayed.
    set baseline [dict get $result baseline]
    set side [expr {[dict get $result amplitude] < 0.0 ? -1.0 : 1.0}]
    set tail_end [dict get $options tail_end]
    set indices [window $time [dict get $options tail_start] $tail_end tail]
    set after {}
    set index 0
    foreach t $time {
        if {$t > [dict get $result peak_time] && $t <= $tail_end} {
            lappend after $index
        }
        incr index
    }
    set opposite [signed_extreme $value $baseline [expr {-$side}] $after]
    set same [signed_extreme $value $baseline $side $indices]
    if {[lindex $opposite 1] > 0.0 && [lindex $opposite 1] >= [lindex $same 1]} {
        set index [lindex $opposite 0]
    } else {
        set index [lindex $same 0]
    }
    set deviation [expr {[lindex $value $index] - $baseline}]

    dict set result tail_deviation $deviation
    dict set result tail_time [lindex $time $index]
    dict set result undershoot_pct [expr {-100.0 * $deviation / [dict get $result amplitude]}]
    return $result
}

proc meas::gain {amplitude charge} {
    set amplitude [number $amplitude "the peak amplitude"]
    set charge [number $charge "the charge"]
    if {$charge <= 0.0} {
        error "meas: the charge must be positive, not $charge fC"
    }
    return [expr {1000.0 * abs($amplitude) / $charge}]
}

# LINEARITY

proc meas::inl {charges amplitudes} {
    if {[llength $charges] != [llength $amplitudes]} {
        error "meas: [llength $charges] charges against [llength $amplitudes] amplitudes"
    }
    if {[llength $charges] < 3} {
        error "meas: a linearity fit needs at least 3 points, not [llength $charges]"
    }

    # Sort the pairs to make the sums independent of the order given
    set pairs {}
    foreach charge $charges amplitude $amplitudes {
        lappend pairs [list [number $charge "a charge"] [expr {abs([number $amplitude "an amplitude"])}]]
    }
    set pairs [lsort -real -index 0 [lsort -real -index 1 $pairs]]

    set count [llength $pairs]
    set sum_charge 0.0
    set sum_size 0.0
    foreach pair $pairs {
        lassign $pair charge size
        set sum_charge [expr {$sum_charge + $charge}]
        set sum_size [expr {$sum_size + $size}]
    }
    set mean_charge [expr {$sum_charge / $count}]
    set mean_size [expr {$sum_size / $count}]

    set spread 0.0
    set covariance 0.0
    foreach pair $pairs {
        lassign $pair charge size
        set spread [expr {$spread + ($charge - $mean_charge) ** 2}]
        set covariance [expr {$covariance + ($charge - $mean_charge) * ($size - $mean_size)}]
    }
    if {$spread == 0.0} {
        error "meas: every point has the same charge, so no line can be fitted"
    }
    set slope [expr {$covariance / $spread}]
    set offset [expr {$mean_size - $slope * $mean_charge}]

    set full_scale 0.0
    set worst 0.0
    set worst_charge {}
    foreach pair $pairs {
        lassign $pair charge size
        set residual [expr {$size - ($offset + $slope * $charge)}]
        if {abs($residual) > abs($worst)} {
            set worst $residual
            set worst_charge $charge
        }
        set full_scale [expr {max($full_scale, $size)}]
    }
    if {$full_scale == 0.0} {
        error "meas: every amplitude is zero"
    }

    return [dict create inl_pct [expr {100.0 * abs($worst) / $full_scale}] \
        slope $slope offset $offset residual $worst worst_charge $worst_charge]
}

# COMPARATOR

proc meas::trip_point {inputs decisions} {
    if {[llength $inputs] != [llength $decisions]} {
        error "meas: [llength $inputs] inputs against [llength $decisions] decisions"
    }
    if {[llength $inputs] < 2} {
        error "meas: a trip point needs at least 2 samples"
    }

    set bits {}
    foreach input $inputs decision $decisions {
        number $input "an input difference"
        if {![is_number $decision] || ($decision != 0 && $decision != 1)} {
            error "meas: a decision must be 0 or 1, not '$decision'"
        }
        lappend bits [expr {$decision == 1 ? 1 : 0}]
    }

    # Walk the ramp from its most negative input
    set rising 1
    set falling 1
    foreach previous [lrange $inputs 0 end-1] next [lrange $inputs 1 end] {
        if {$next < $previous} {
            set rising 0
        }
        if {$next > $previous} {
            set falling 0
        }
    }
    if {[lindex $inputs 0] == [lindex $inputs end] || !($rising || $falling)} {
        error "meas: the inputs are not a monotonic ramp"
    }
    if {$falling} {
        set inputs [lreverse $inputs]
        set bits [lreverse $bits]
    }

    set runs {}
    set start 0
    for {set index 1} {$index <= [llength $bits]} {incr index} {
        if {$index == [llength $bits] || [lindex $bits $index] != [lindex $bits $start]} {
            lappend runs [list [lindex $bits $start] $start [expr {$index - 1}]]
            set start $index
        }
    }

    if {[llength $runs] == 1} {
        error "meas: the decision stays [lindex $bits 0] over the whole ramp"
    }
    if {[lindex $bits 0] != 0} {
        error "meas: the decision is 1 at the most negative input, so the comparator polarity is swapped"
    }
    if {[lindex $bits end] != 1} {
        error "meas: the decision is 0 at the most positive input, so the comparator polarity is swapped"
    }
    # A single sample out of place next to the edge reads as 0..0 1 0 1..1
    set chatter [expr {[llength $runs] == 4
        && [lindex $runs 1 1] == [lindex $runs 1 2]
        && [lindex $runs 2 1] == [lindex $runs 2 2]}]
    if {[llength $runs] > 2 && !$chatter} {
        error "meas: the decision changes [expr {[llength $runs] - 1}] times along the ramp"
    }

    set below [lindex $runs 0 2]
    set above [lindex $runs end 1]
    return [expr {0.5 * ([lindex $inputs $below] + [lindex $inputs $above])}]
}

# TRIM SEARCH

namespace eval meas {
    variable decision_lead 20e-9  ;# s, reading ahead of the clock edge inside the strobe
    variable switch_lead 2e-9     ;# s, reading ahead of a sample switch's edge
}

# Times at which value crosses threshold in the given direction (fall or rise),
# interpolated between samples
proc meas::crossings {time value threshold direction} {
    set sign [expr {$direction eq "fall" ? -1.0 : 1.0}]
    set times {}
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
            v0 [lrange $value 0 end-1] v1 [lrange $value 1 end] {
        if {$sign * ($v0 - $threshold) < 0.0 && $sign * ($v1 - $threshold) >= 0.0} {
            lappend times [expr {$t0 + ($t1 - $t0) * ($threshold - $v0) / ($v1 - $v0)}]
        }
    }
    return $times
}

proc meas::value_at {time value t} {
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "meas: $t s lies outside the record"
    }
    set index [lsearch -real -sorted -bisect $time $t]
    if {$index >= [llength $time] - 1} {
        return [lindex $value end]
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set v0 [lindex $value $index]
    set v1 [lindex $value $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# One dict per trial of the search: its code, the shaper's own change between the
# instants at which hold and sample open, what the comparator holds just before
# the clock edge in the middle of the strobe, and its decision at the read.
# signals holds the records hold, sample, strobe, comp, out, vs, vb and trim0
# to trim4 on the time points given.
proc meas::trials {time signals} {
    variable decision_lead
    variable switch_lead
    foreach name {hold sample strobe comp out vs vb trim0 trim1 trim2 trim3 trim4} {
        if {![dict exists $signals $name]} {
            error "meas: the trim record has no $name"
        }
        check_record $time [dict get $signals $name]
    }
    set level 0.0
    foreach v [dict get $signals hold] {
        set level [expr {max($level, $v)}]
    }
    if {$level <= 0.0} {
        error "meas: hold never rises, so the record holds no logic levels"
    }
    set threshold [expr {0.5 * $level}]

    set hold_falls [crossings $time [dict get $signals hold] $threshold fall]
    set sample_falls [crossings $time [dict get $signals sample] $threshold fall]
    set strobe_rises [crossings $time [dict get $signals strobe] $threshold rise]
    set strobe_falls [crossings $time [dict get $signals strobe] $threshold fall]
    if {![llength $strobe_rises]} {
        error "meas: the strobe never rises, so no decision was made"
    }

    set trials {}
    set previous [lindex $time 0]
    foreach rise $strobe_rises {
        set fall [lindex $strobe_falls [expr {[lsearch -real -sorted -bisect $strobe_falls $rise] + 1}]]
        if {$fall eq ""} {
            error "meas: the strobe that rises at $rise s never falls"
        }
        # sample opens on the same clock edge as the strobe rises, so either may come first
        set decide [expr {0.5 * ($rise + $fall) - $decision_lead}]
        set read [expr {$fall - $decision_lead}]
        set hold_fall {}
        foreach t $hold_falls {
            if {$t > $previous && $t < $decide} {
                set hold_fall $t
            }
        }
        set sample_fall {}
        foreach t $sample_falls {
            if {$hold_fall ne "" && $t > $hold_fall && $t < $decide} {
                set sample_fall $t
            }
        }
        if {$hold_fall eq "" || $sample_fall eq ""} {
            error "meas: the strobe at $rise s comes without hold and then sample opening before it"
        }

        set code 0
        foreach bit {0 1 2 3 4} {
            if {[value_at $time [dict get $signals trim$bit] $decide] > $threshold} {
                incr code [expr {1 << $bit}]
            }
        }
        # Each switch's own edge kicks out by a few mV for some 10 ns, which a reading at
        # the crossing would take for signal, so out is read just ahead of it.
        set shaper [expr {[value_at $time [dict get $signals out] [expr {$sample_fall - $switch_lead}]]
                          - [value_at $time [dict get $signals out] [expr {$hold_fall - $switch_lead}]]}]
        set held [expr {[value_at $time [dict get $signals vs] $decide]
                        - [value_at $time [dict get $signals vb] $decide]}]
        set decision [expr {[value_at $time [dict get $signals comp] $read] > $threshold ? 1 : 0}]
        lappend trials [dict create time $decide code $code shaper $shaper held $held decision $decision]
        set previous $fall
    }
    return $trials
}

proc meas::final_code {time signals} {
    set level 0.0
    foreach v [dict get $signals hold] {
        set level [expr {max($level, $v)}]
    }
    set code 0
    foreach bit {0 1 2 3 4} {
        if {![dict exists $signals trim$bit]} {
            error "meas: the trim record has no trim$bit"
        }
        if {[lindex [dict get $signals trim$bit] end] > 0.5 * $level} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Decision figures of a search from its trials. A decision is wrong where the
# comparator's bit differs from the sign of the shaper's own change (1 for a rise) and
# the change is larger than tie (V).
proc meas::decision_figures {trials tie} {
    if {![llength $trials]} {
        error "meas: no trials"
    }
    set tie [number $tie "the tie"]
    set wrong 0
    set held_error 0.0
    foreach trial $trials {
        set shaper [dict get $trial shaper]
        set bit [expr {$shaper > 0.0 ? 1 : 0}]
        if {abs($shaper) > $tie && [dict get $trial decision] != $bit} {
            incr wrong
        }
        set held_error [expr {max($held_error, abs([dict get $trial held] - $shaper))}]
    }
    return [dict create wrong_decisions $wrong held_error_mv [expr {1000.0 * $held_error}]]
}

# Decision figures and the balance, interpolated between the two nearest codes whose
# changes have opposite signs. Where every change has one sign, as when the first trial
# lies within a tie of balance or an offset holds the search on one side, the balance is
# extrapolated from the two trials nearest to it.
proc meas::search_figures {trials found tie} {
    set figures [decision_figures $trials $tie]
    set found [number $found "the found code"]
    set best {}
    foreach trial $trials {
        foreach other $trials {
            set low_code [dict get $trial code]
            set high_code [dict get $other code]
            set low_change [dict get $trial shaper]
            set high_change [dict get $other shaper]
            if {$low_change * $high_change >= 0.0 || $low_code == $high_code} {
                continue
            }
            set span [expr {abs($high_code - $low_code)}]
            if {$best eq "" || $span < [lindex $best 0]} {
                set balance [expr {$low_code + ($high_code - $low_code) * $low_change / ($low_change - $high_change)}]
                set best [list $span $balance]
            }
        }
    }
    if {$best eq ""} {
        set nearest [lsort -command {apply {{a b} {
            expr {abs([dict get $a shaper]) < abs([dict get $b shaper]) ? -1 : 1}
        }}} $trials]
        set first [lindex $nearest 0]
        set second {}
        foreach trial [lrange $nearest 1 end] {
            if {[dict get $trial code] != [dict get $first code]
                    && [dict get $trial shaper] != [dict get $first shaper]} {
                set second $trial
                break
            }
        }
        if {$second eq ""} {
            error "meas: the shaper's change keeps one sign and one value over every trial, so balance cannot be placed"
        }
        set code0 [dict get $first code]
        set change0 [dict get $first shaper]
        set slope [expr {([dict get $second shaper] - $change0) / ([dict get $second code] - $code0)}]
        set best [list 0 [expr {$code0 - $change0 / $slope}]]
    }
    set balance [lindex $best 1]
    dict set figures balance_code $balance
    dict set figures balance_distance [expr {$found - $balance}]
    return $figures
}

package provide meas 1.0
