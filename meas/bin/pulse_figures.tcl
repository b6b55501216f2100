lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require meas

proc run_folder {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    return [pwd]
}

proc read_output {file} {
    set wave [meas::read_wave $file]
    if {[catch {list [meas::column $wave time] [meas::column $wave v(out)]} columns]} {
        error "$columns, in $file"
    }
    return $columns
}

proc code_pulse {folder code t_inject} {
    lassign [read_output [file join $folder pulse_code$code.txt]] time value
    return [meas::pulse $time $value $t_inject]
}

proc figures {folder} {
    set info [meas::read_info [file join $folder pulse.info] {t_inject charge_fc}]
    set t_inject [meas::number [dict get $info t_inject] "t_inject in pulse.info"]
    set charge [meas::number [dict get $info charge_fc] "charge_fc in pulse.info"]

    set trimmed [code_pulse $folder 16 $t_inject]
    set untrimmed [code_pulse $folder 0 $t_inject]

    return [list \
        gain_mv_fc [meas::gain [dict get $trimmed amplitude] $charge] \
        peaking_ns [expr {1e9 * [dict get $trimmed peaking_time]}] \
        undershoot_code16_pct [dict get $trimmed undershoot_pct] \
        undershoot_code0_pct [dict get $untrimmed undershoot_pct]]
}

# Print nothing unless every figure could be measured
if {[catch {figures [run_folder]} result]} {
    puts stderr "pulse_figures: $result"
    exit 1
}
foreach {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
exit 0
