namespace eval shaper {
    variable tau_i 10e-6    ;# preamplifier feedback
    variable tau_s 500e-9   ;# CR and RC of the shaper
    variable step 10e-9     ;# sampling of every computed record
}

# CLOSED FORM
#
# The preamplifier gives A exp(-t/tau_i) from t = 0. The pole-zero network and
# the shaper give H(s) = (tau_s/tau_z) (1 + s tau_z) / (1 + s tau_s)^2, which for
# an infinite tau_z is the bare CR-RC, s tau_s / (1 + s tau_s)^2. With
# a = 1/tau_i, b = 1/tau_s and z = 1/tau_z, the output is
#
#   Y(s) = (A/tau_s) (s + z) / ((s + a) (s + b)^2)
#        = (A/tau_s) [k1/(s + a) + k2/(s + b) + k3/(s + b)^2]
#
#   k1 = (z - a)/(b - a)^2    from (s + a) Y at s = -a
#   k3 = (b - z)/(b - a)      from (s + b)^2 Y at s = -b
#   k2 = (a - z)/(b - a)^2    from d/ds of (s + b)^2 Y at s = -b
#
#   y(t) = (A/tau_s) [k1 exp(-a t) + k2 exp(-b t) + k3 t exp(-b t)]
#
# The tail is k1 exp(-a t): opposite to the peak for tau_z > tau_i (under-
# cancelled, and the bare CR-RC), on the peak's side for tau_z < tau_i
# (over-cancelled). At tau_z = tau_i it vanishes and y = A (t/tau_s) exp(-t/tau_s).

proc shaper::terms {tau_z} {
    variable tau_i
    variable tau_s
    set a [expr {1.0 / $tau_i}]
    set b [expr {1.0 / $tau_s}]
    set z [expr {1.0 / $tau_z}]
    return [list $a $b \
        [expr {($z - $a) / ($b - $a) ** 2}] \
        [expr {($a - $z) / ($b - $a) ** 2}] \
        [expr {($b - $z) / ($b - $a)}]]
}

proc shaper::response {t amplitude tau_z} {
    variable tau_s
    if {$t <= 0.0} {
        return 0.0
    }
    lassign [terms $tau_z] a b k1 k2 k3
    return [expr {$amplitude / $tau_s
        * ($k1 * exp(-$a * $t) + $k2 * exp(-$b * $t) + $k3 * $t * exp(-$b * $t))}]
}

proc shaper::slope {t amplitude tau_z} {
    variable tau_s
    lassign [terms $tau_z] a b k1 k2 k3
    return [expr {$amplitude / $tau_s
        * (-$a * $k1 * exp(-$a * $t) - $b * $k2 * exp(-$b * $t) + $k3 * (1.0 - $b * $t) * exp(-$b * $t))}]
}

# Pure CR-RC of a step, scaled to its peak
proc shaper::cancelled {t peak} {
    variable tau_s
    if {$t <= 0.0} {
        return 0.0
    }
    return [expr {$peak * $t / $tau_s * exp(1.0 - $t / $tau_s)}]
}

# Signed extreme of y on [from, to], from the ends and the roots of y'. With side
# +1 or -1, the largest excursion towards that side (value 0 where there is none).
# Returns {time value}.
proc shaper::extreme {amplitude tau_z from to {side 0}} {
    set candidates [list $from $to]
    set count 2000
    set width [expr {($to - $from) / $count}]
    set left $from
    set left_slope [slope $left $amplitude $tau_z]
    for {set index 1} {$index <= $count} {incr index} {
        set right [expr {$from + $index * $width}]
        set right_slope [slope $right $amplitude $tau_z]
        if {$left_slope * $right_slope < 0.0} {
            set low $left
            set high $right
            for {set halving 0} {$halving < 60} {incr halving} {
                set middle [expr {0.5 * ($low + $high)}]
                if {[slope $middle $amplitude $tau_z] * $left_slope > 0.0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend candidates [expr {0.5 * ($low + $high)}]
        }
        set left $right
        set left_slope $right_slope
    }

    set best {}
    foreach t $candidates {
        set y [response $t $amplitude $tau_z]
        set size [expr {$side == 0 ? abs($y) : $side * $y}]
        if {$best eq "" || $size > [lindex $best 2]} {
            set best [list $t $y $size]
        }
    }
    if {[lindex $best 2] <= 0.0} {
        return [list [lindex $best 0] 0.0]
    }
    return [lrange $best 0 1]
}

# The tail as the measurement defines it: the largest excursion opposite to the peak
# anywhere from the peak to the record's end, or a larger one on the peak's side
# within the tail window [from, to]. Returns {time value}.
proc shaper::tail {amplitude tau_z peak_time from to end} {
    set side [expr {$amplitude < 0.0 ? -1.0 : 1.0}]
    set opposite [extreme $amplitude $tau_z $peak_time $end [expr {-$side}]]
    set same [extreme $amplitude $tau_z $from $to $side]
    if {abs([lindex $opposite 1]) > 0.0 && abs([lindex $opposite 1]) >= abs([lindex $same 1])} {
        return $opposite
    }
    return $same
}

# RECORDS

# Samples every step from 0 to duration. shape is a lambda of the time since
# injection.
proc shaper::record {duration t_inject baseline shape} {
    variable step
    set time {}
    set value {}
    set count [expr {int(round($duration / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        lappend time $t
        lappend value [expr {$baseline + [apply $shape [expr {$t - $t_inject}]]}]
    }
    return [list $time $value]
}

# First and last sample times inside a window, counted from the injection
proc shaper::grid {start from to} {
    variable step
    set first [expr {ceil(($start + $from) / $step - 1e-6) * $step - $start}]
    set last [expr {floor(($start + $to) / $step + 1e-6) * $step - $start}]
    return [list $first $last]
}

proc shaper::write {file time value {names {time v(out)}}} {
    set channel [open $file w]
    puts $channel [format " %-15s %-15s" {*}$names]
    foreach t $time v $value {
        puts $channel [format " %.8e  %.8e " $t $v]
    }
    close $channel
}
