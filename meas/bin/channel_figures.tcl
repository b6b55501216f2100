lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require meas

proc run_folder {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    return [pwd]
}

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

    return [list \
        undershoot_pct [dict get $pulse undershoot_pct] \
        pulse_gain_mv_fc [meas::gain [dict get $pulse amplitude] $charge] \
        pulse_peaking_ns [expr {1e9 * [dict get $pulse peaking_time]}]]
}

# Print nothing unless every figure could be measured
if {[catch {figures [run_folder]} result]} {
    puts stderr "channel_figures: $result"
    exit 1
}
foreach {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
exit 0
