lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require meas

proc run_folder {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    return [pwd]
}

# A change of the shaper smaller than this (V) is a tie that either decision may take
set decision_tie 1e-4

proc figures {folder} {
    set info [meas::read_info [file join $folder channel.info] {t_inject charge_fc}]
    set t_inject [meas::number [dict get $info t_inject] "t_inject in channel.info"]
    set charge [meas::number [dict get $info charge_fc] "charge_fc in channel.info"]

    set file [file join $folder channel_out.txt]
    set wave [meas::read_wave $file]
    if {[catch {list [meas::column $wave time] [meas::column $wave v(out)]} columns]} {
        error "$columns, in $file"
    }
    lassign $columns time value
    set pulse [meas::pulse $time $value $t_inject]

    set file [file join $folder channel_trim.txt]
    set trim [meas::read_wave $file]
    set signals [dict create]
    if {[catch {
        set trim_time [meas::column $trim time]
        foreach {name vector} {
            hold v(hold) sample v(sample) strobe v(strobe) comp v(comp) out v(out)
            vs v(xch.xo.xc.vs) vb v(xch.xo.xc.vb) trim0 v(trim0) trim1 v(trim1)
            trim2 v(trim2) trim3 v(trim3) trim4 v(trim4)
        } {
            dict set signals $name [meas::column $trim $vector]
        }
    } message]} {
        error "$message, in $file"
    }
    set trials [meas::trials $trim_time $signals]
    if {[llength $trials] != 5} {
        error "meas: $file holds [llength $trials] decisions where the search makes 5"
    }
    set found [meas::final_code $trim_time $signals]
    set decisions [meas::decision_figures $trials $::decision_tie]

    set result [list \
        undershoot_pct [dict get $pulse undershoot_pct] \
        pulse_gain_mv_fc [meas::gain [dict get $pulse amplitude] $charge] \
        pulse_peaking_ns [expr {1e9 * [dict get $pulse peaking_time]}] \
        found_code $found \
        wrong_decisions [dict get $decisions wrong_decisions] \
        held_error_mv [dict get $decisions held_error_mv]]

    # BALANCE
    # A comparator offset of a few steps, as mismatch gives, can keep every trial on one
    # side of balance. The balance figures are then left out, and a row that needs them
    # fails as not measured.
    if {[catch {meas::search_figures $trials $found $::decision_tie} search]} {
        puts stderr "channel_figures: no balance figures: $search"
    } else {
        lappend result balance_code [dict get $search balance_code] \
            balance_distance [dict get $search balance_distance]
    }
    return $result
}

# Print nothing unless every figure but the balance could be measured
if {[catch {figures [run_folder]} result]} {
    puts stderr "channel_figures: $result"
    exit 1
}
foreach {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
exit 0
