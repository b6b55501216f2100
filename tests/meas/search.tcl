namespace eval search {
    variable level 1.8
    variable baseline 1.2
    variable step 50e-9
    variable first_trial 2e-6
    variable names {time v(hold) v(sample) v(strobe) v(inject) v(comp) v(out) v(xch.xo.xc.vs)
        v(xch.xo.xc.vb) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xch.vgf)}
}

# SEARCH RECORD
#
# Five trials of 20 us on the logic's schedule from first_trial: hold opens at 1 us,
# sample at 7 us, the strobe is high from 7 to 8 us, and the code moves at 8 us.
# The shaper's change between hold and sample, a ramp from 1.1 to 6.9 us, is
# slope (V a code) times (balance - code). The comparator holds that change plus
# the trial's entry of held_errors (V) and decides 1 above offset; polarity -1
# swaps it. kick_hold and kick_sample (V) add a 10 ns kick to out at each switch's
# edge. Returns {time signals found codes}.
proc search::record {balance slope args} {
    variable level
    variable baseline
    variable step
    variable first_trial
    set options [dict merge {offset 0.0 polarity 1 held_errors {0 0 0 0 0} kick_hold 0.0 kick_sample 0.0} $args]

    set code 16
    set test_bit 16
    set codes {}
    set changes {}
    set decisions {}
    foreach held_error [dict get $options held_errors] {
        set change [expr {$slope * ($balance - $code)}]
        set bit [expr {$change + $held_error > [dict get $options offset] ? 1 : 0}]
        if {[dict get $options polarity] < 0} {
            set bit [expr {1 - $bit}]
        }
        lappend codes $code
        lappend changes $change
        lappend decisions $bit
        set code [expr {($bit ? $code : $code & ~$test_bit) | ($test_bit >> 1)}]
        set test_bit [expr {$test_bit >> 1}]
    }
    set found $code

    # TIME POINTS
    # A uniform grid, with points 1 ns apart around every switch edge, as the simulator
    # places them. Points are counted in ps, so that no two of them nearly coincide.
    set points {}
    set end [expr {$first_trial + 5 * 20e-6 + 4e-6}]
    set count [expr {int(round($end / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [expr {round($index * $step * 1e12)}]
    }
    for {set trial 0} {$trial < 5} {incr trial} {
        foreach edge {1e-6 7e-6} {
            for {set k -20} {$k <= 20} {incr k} {
                lappend points [expr {round(($first_trial + 20e-6 * $trial + $edge + $k * 1e-9) * 1e12)}]
            }
        }
    }
    set kick_hold [dict get $options kick_hold]
    set kick_sample [dict get $options kick_sample]

    set time {}
    set signals [dict create]
    foreach point [lsort -integer -unique $points] {
        set t [expr {$point * 1e-12}]
        lappend time $t
        set trial [expr {int(floor(($t - $first_trial) / 20e-6))}]
        set local [expr {$t - $first_trial - 20e-6 * $trial}]
        set last [expr {$trial >= 4}]
        if {$trial < 0} {
            set trial_code 16
            set held_code 16
            set values {hold 1 sample 1 strobe 0 inject 0 comp 0}
            set out $baseline
            set vs $baseline
            set vb $baseline
        } else {
            if {$trial > 4} {
                set trial 4
                set local [expr {$t - $first_trial - 80e-6}]
            }
            set change [lindex $changes $trial]
            set held_error [lindex [dict get $options held_errors] $trial]
            set trial_code [lindex $codes $trial]
            set next_code [expr {$trial < 4 ? [lindex $codes $trial+1] : $found}]
            set shown_code [expr {$local < 8e-6 ? $trial_code : $next_code}]
            set ramp [expr {min(max(($local - 1.1e-6) / 5.8e-6, 0.0), 1.0)}]
            set out [expr {$baseline + $change * $ramp}]
            if {$local >= 1e-6 && $local < 1.01e-6} {
                set out [expr {$out + $kick_hold}]
            }
            if {$local >= 7e-6 && $local < 7.01e-6} {
                set out [expr {$out + $kick_sample}]
            }
            set vb [expr {$local < 1e-6 ? $out : $baseline}]
            set vs [expr {$local < 7e-6 ? $out : $baseline + $change + $held_error}]
            set switch_open [expr {$local >= 1e-6 && ($local < 8e-6 || $last)}]
            set sample_open [expr {$local >= 7e-6 && ($local < 8e-6 || $last)}]
            set strobe [expr {$local >= 7e-6 && $local < 8e-6}]
            set decided [expr {$local >= 7.6e-6 ? [lindex $decisions $trial]
                               : ($trial > 0 ? [lindex $decisions $trial-1] : 0)}]
            set values [list hold [expr {!$switch_open}] sample [expr {!$sample_open}] \
                strobe $strobe inject [expr {$local >= 2e-6 && $local < 12e-6}] comp $decided]
            set held_code $shown_code
        }
        foreach {name bit} $values {
            dict lappend signals $name [expr {$bit * $level}]
        }
        dict lappend signals out $out
        dict lappend signals vs $vs
        dict lappend signals vb $vb
        foreach bit {0 1 2 3 4} {
            dict lappend signals trim$bit [expr {(($held_code >> $bit) & 1) * $level}]
        }
        dict lappend signals vgf 0.68
    }
    return [list $time $signals $found $codes]
}

proc search::write {file time signals} {
    variable names
    set channel [open $file w]
    puts $channel [join $names " "]
    set columns [list $time]
    foreach name {hold sample strobe inject comp out vs vb trim0 trim1 trim2 trim3 trim4 vgf} {
        lappend columns [dict get $signals $name]
    }
    set count [llength $time]
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach column $columns {
            lappend row [format %.9e [lindex $column $index]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}
