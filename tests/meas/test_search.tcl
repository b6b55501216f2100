# TRIALS OF A SEARCH

case "trials of an ideal comparator" {
    lassign [search::record 17.3 1e-3] time signals found codes
    set trials [meas::trials $time $signals]
    expect_true "five trials" {[llength $trials] == 5}
    expect_true "codes of the search" {[lmap trial $trials {dict get $trial code}] eq {16 24 20 18 17}}
    expect_close "first change" [dict get [lindex $trials 0] shaper] 1.3e-3 1e-9
    expect_close "first held" [dict get [lindex $trials 0] held] 1.3e-3 1e-9
    expect_true "decisions" {[lmap trial $trials {dict get $trial decision}] eq {1 0 0 0 1}}
    expect_true "found code" {$found == 17 && [meas::final_code $time $signals] == 17}
}

case "search figures at balance" {
    lassign [search::record 17.3 1e-3] time signals found
    set figures [meas::search_figures [meas::trials $time $signals] $found 1e-4]
    expect_true "no wrong decision" {[dict get $figures wrong_decisions] == 0}
    expect_close held_error_mv [dict get $figures held_error_mv] 0.0 1e-6
    expect_close balance_code [dict get $figures balance_code] 17.3 1e-6
    expect_close balance_distance [dict get $figures balance_distance] -0.3 1e-6
}

case "a comparator offset that moves the search off balance" {
    lassign [search::record 17.3 1e-3 offset 0.5e-3] time signals found
    expect_true "the search ends at 16" {$found == 16}
    set figures [meas::search_figures [meas::trials $time $signals] $found 1e-4]
    expect_true "one wrong decision" {[dict get $figures wrong_decisions] == 1}
    expect_close balance_distance [dict get $figures balance_distance] -1.3 1e-6
}

case "the switches' own kicks on out are not read" {
    lassign [search::record 17.3 1e-3 kick_hold 5e-3 kick_sample -3e-3] time signals found
    set trials [meas::trials $time $signals]
    expect_close "first change" [dict get [lindex $trials 0] shaper] 1.3e-3 1e-9
    expect_close "last change" [dict get [lindex $trials 4] shaper] 0.3e-3 1e-9
    set figures [meas::search_figures $trials $found 1e-4]
    expect_true "no wrong decision" {[dict get $figures wrong_decisions] == 0}
    expect_close held_error_mv [dict get $figures held_error_mv] 0.0 1e-6
}

case "a change below the tie is no wrong decision" {
    lassign [search::record 17.05 1e-3 offset 0.08e-3] time signals found
    set figures [meas::search_figures [meas::trials $time $signals] $found 1e-4]
    expect_true "no wrong decision" {[dict get $figures wrong_decisions] == 0}
}

case "swapped comparator polarity" {
    lassign [search::record 17.3 1e-3 polarity -1] time signals found
    set trials [meas::trials $time $signals]
    expect_true "every decision wrong" {[lmap trial $trials {dict get $trial decision}] eq {0 0 0 0 0}}
    expect_true "the search runs to 0" {$found == 0}
    set figures [meas::search_figures $trials $found 1e-4]
    expect_true "five wrong decisions" {[dict get $figures wrong_decisions] == 5}
    expect_close "balance extrapolated from one side" [dict get $figures balance_code] 17.3 1e-6
    expect_close "far from balance" [dict get $figures balance_distance] -17.3 1e-6
}

# Unequal errors in both orders
foreach {label errors} {
    "largest first" {0.4e-3 0.1e-3 -0.05e-3 0 0}
    "largest last" {0 0 -0.05e-3 0.1e-3 -0.4e-3}
} {
    case "held error, $label" [list apply {{errors} {
        lassign [search::record 10.5 2e-3 held_errors $errors] time signals found
        set figures [meas::search_figures [meas::trials $time $signals] $found 1e-4]
        expect_close held_error_mv [dict get $figures held_error_mv] 0.4 1e-6
    }} $errors]
}

# Balance on one side, the nearest trials first and last
foreach {label changes} {
    "nearest first" {16 -0.06e-3 24 -4.06e-3 20 -2.06e-3 18 -1.06e-3 17 -0.56e-3}
    "nearest last" {24 -4.06e-3 20 -2.06e-3 18 -1.06e-3 17 -0.56e-3 16 -0.06e-3}
} {
    case "balance extrapolated, $label" [list apply {{changes} {
        set trials {}
        foreach {code change} $changes {
            lappend trials [dict create code $code shaper $change held $change decision 0]
        }
        set figures [meas::search_figures $trials 16 1e-4]
        expect_close balance_code [dict get $figures balance_code] 15.88 1e-6
    }} $changes]
}

case "balance from the nearest codes of opposite sign" {
    set trials {}
    foreach {code change} {16 4e-3 24 -1e-3 20 -0.2e-3 18 0.4e-3 19 0.1e-3} {
        lappend trials [dict create code $code shaper $change held $change decision [expr {$change > 0}]]
    }
    set forward [meas::search_figures $trials 19 1e-4]
    set backward [meas::search_figures [lreverse $trials] 19 1e-4]
    expect_close "forward" [dict get $forward balance_code] [expr {19 + 0.1 / 0.3}] 1e-6
    expect_close "backward" [dict get $backward balance_code] [expr {19 + 0.1 / 0.3}] 1e-6
}

# ERRORS

case "search record errors" {
    lassign [search::record 17.3 1e-3] time signals found
    expect_error "no vs" {meas::trials $time [dict remove $signals vs]} "no vs"
    expect_error "no trim bit" {meas::final_code $time [dict remove $signals trim3]} "no trim3"
    expect_error "no strobe" {meas::trials $time [dict replace $signals strobe [lrepeat [llength $time] 0.0]]} \
        "never rises"
    expect_error "no hold" {meas::trials $time [dict replace $signals hold [lrepeat [llength $time] 0.0]]} \
        "never rises"
    expect_error "hold stays shut" {meas::trials $time [dict replace $signals hold [lrepeat [llength $time] 1.8]]} \
        "without hold"
    expect_error "short record" {meas::trials [lrange $time 0 end-1] $signals} "time points against"
    expect_error "garbled sample" {meas::trials $time [dict replace $signals out [lreplace [dict get $signals out] 9 9 x]]} \
        "not a number"
    set flat [lmap trial [meas::trials $time $signals] {dict replace $trial shaper 1e-3}]
    expect_error "one sign and one value" {meas::search_figures $flat $found 1e-4} "one value"
    expect_error "no trials" {meas::search_figures {} $found 1e-4} "no trials"
    expect_error "no trials for decisions" {meas::decision_figures {} 1e-4} "no trials"
}
