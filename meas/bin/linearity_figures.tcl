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

proc figures {folder} {
    set info [meas::read_info [file join $folder linearity.info] {t_inject charges_fc}]
    set t_inject [meas::number [dict get $info t_inject] "t_inject in linearity.info"]
    set charges [dict get $info charges_fc]

    set amplitudes {}
    set index 0
    foreach charge $charges {
        incr index
        meas::number $charge "charge $index in linearity.info"
        lassign [read_output [file join $folder lin_$index.txt]] time value
        set result [meas::peak $time $value $t_inject]
        lappend amplitudes [dict get $result amplitude]
    }

    set fit [meas::inl $charges $amplitudes]
    set index [lsearch -real $charges 20]
    if {$index < 0} {
        error "meas: linearity.info holds no charge of 20 fC"
    }
    return [list \
        inl_pct [dict get $fit inl_pct] \
        gain_mv_fc [expr {1000.0 * [dict get $fit slope]}] \
        gain20_mv_fc [meas::gain [lindex $amplitudes $index] 20]]
}

# Print nothing unless every figure could be measured
if {[catch {figures [run_folder]} result]} {
    puts stderr "linearity_figures: $result"
    exit 1
}
foreach {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
exit 0
