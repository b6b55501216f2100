namespace eval script_case {
    variable start 2.003e-6
    variable untrimmed_tau_z 20e-6      ;# code 0 leaves the network under-cancelled
    variable charges {1 2 4 8 12 16 20}
    variable residuals {12e-5 0 0 -19e-5 0 0 7e-5}  ;# orthogonal to 1 and to the charge
}

# HELPERS

proc script_case::write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc script_case::write_pulse {file shape} {
    variable start
    lassign [shaper::record 20e-6 $start 1.2 $shape] time value
    shaper::write $file $time $value
}

proc script_case::pulse_folder {name} {
    variable start
    variable untrimmed_tau_z
    set folder [scratch_folder $name]
    write_text [file join $folder pulse.info] "t_inject = $start\ncharge_fc = 10\n"
    write_pulse [file join $folder pulse_code16.txt] {t {shaper::cancelled $t -0.2}}
    write_pulse [file join $folder pulse_code0.txt] [list t "shaper::response \$t -0.55 $untrimmed_tau_z"]
    return $folder
}

proc script_case::linearity_folder {name charges residuals} {
    variable start
    set folder [scratch_folder $name]
    write_text [file join $folder linearity.info] "t_inject = $start\ncharges_fc = $charges\n"
    set index 0
    foreach charge $charges residual $residuals {
        incr index
        set peak [expr {-(0.02 * $charge + 0.0005 + $residual)}]
        write_pulse [file join $folder lin_$index.txt] [list t "shaper::cancelled \$t $peak"]
    }
    return $folder
}

# The scripts run under the interpreter that runs these tests
proc script_case::command {script} {
    if {[namespace exists ::ord]} {
        return [list [auto_execok openroad] -no_init -no_splash -exit $script]
    }
    return [list [info nameofexecutable] $script]
}

# Runs a post script on a folder, given as the working folder (cwd) or as
# SIGNOFF_DIR from the project root (signoff). Returns {status stdout stderr}.
proc script_case::run {name folder {mode cwd}} {
    set script [file join $::root meas bin $name]
    set errors [file join $check::scratch stderr.txt]
    set saved_folder [pwd]
    set saved_env [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        if {$mode eq "cwd"} {
            cd $folder
        } else {
            cd $::root
            set ::env(SIGNOFF_DIR) $folder
        }
        set status 0
        if {[catch {exec {*}[command $script] 2> $errors} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            set status [lindex $code 2]
            set output [string trimright [regsub {child process exited abnormally$} $output ""]]
        }
    } finally {
        cd $saved_folder
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved_env
    }
    set channel [open $errors r]
    set error_text [read $channel]
    close $channel
    return [list $status $output $error_text]
}

# Figures printed as "name = number", in the given order
proc script_case::figures {result names} {
    lassign $result status output error_text
    if {$status != 0} {
        error "exit status $status: [string trim $error_text]"
    }
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] || ![meas::is_number $value]} {
            error "printed '$line', not 'name = number'"
        }
        dict set figures $name $value
    }
    if {[dict keys $figures] ne $names} {
        error "printed [dict keys $figures], expected $names"
    }
    return $figures
}

# OpenROAD sends stderr to stdout, so the message is looked for in both
proc script_case::expect_failure {result} {
    lassign $result status output error_text
    if {$status == 0} {
        error "exit status 0, printed '$output'"
    }
    if {[regexp -line {^[a-z0-9_]+ = \S+$} $output line]} {
        error "printed a figure after an error: $line"
    }
    if {![string match "*meas: *" "$output\n$error_text"]} {
        error "no meas error printed: '[string trim "$output $error_text"]'"
    }
}

proc script_case::expect_pulse_figures {figures} {
    variable start
    variable untrimmed_tau_z
    lassign [shaper::grid $start 5e-6 [expr {20e-6 - $start}]] first last
    set trimmed_tail [shaper::cancelled $first -0.2]
    lassign [shaper::extreme -0.55 $untrimmed_tau_z 1e-9 3e-6] peak_time peak
    lassign [shaper::grid $start $peak_time $last] after
    lassign [shaper::tail -0.55 $untrimmed_tau_z $after $first $last $last] tail_time tail
    expect_close gain_mv_fc [dict get $figures gain_mv_fc] 20.0 0.01
    expect_close peaking_ns [dict get $figures peaking_ns] 500.0 0.2
    expect_close undershoot_code16_pct [dict get $figures undershoot_code16_pct] \
        [expr {-100.0 * $trimmed_tail / -0.2}] 1e-3
    expect_close undershoot_code0_pct [dict get $figures undershoot_code0_pct] \
        [expr {-100.0 * $tail / $peak}] 1e-3
    expect_true "code 0 undershoots" {[dict get $figures undershoot_code0_pct] > 4.0}
}

set script_case::pulse_names {gain_mv_fc peaking_ns undershoot_code16_pct undershoot_code0_pct}
set script_case::linearity_names {inl_pct gain_mv_fc gain20_mv_fc}

# PULSE FIGURES

case "pulse figures in the working folder" {
    set folder [script_case::pulse_folder pulse_cwd]
    set result [script_case::run pulse_figures.tcl $folder cwd]
    script_case::expect_pulse_figures [script_case::figures $result $script_case::pulse_names]
}

case "pulse figures in SIGNOFF_DIR" {
    set folder [script_case::pulse_folder pulse_signoff]
    set result [script_case::run pulse_figures.tcl $folder signoff]
    script_case::expect_pulse_figures [script_case::figures $result $script_case::pulse_names]
}

foreach {label file replacement} {
    "missing code 0 record" pulse_code0.txt {}
    "empty code 16 record" pulse_code16.txt empty.txt
    "garbled code 16 row" pulse_code16.txt garbled_row.txt
    "code 0 without v(out)" pulse_code0.txt no_out_column.txt
    "pulse.info without charge_fc" pulse.info pulse_no_charge.info
    "missing pulse.info" pulse.info {}
} {
    case "pulse figures fail: $label" [list apply {{label file replacement} {
        set folder [script_case::pulse_folder [string map {" " _ . _} $label]]
        file delete [file join $folder $file]
        if {$replacement ne ""} {
            file copy [case_file $replacement] [file join $folder $file]
        }
        script_case::expect_failure [script_case::run pulse_figures.tcl $folder]
    }} $label $file $replacement]
}

# LINEARITY FIGURES

case "linearity figures" {
    set folder [script_case::linearity_folder linearity \
        $script_case::charges $script_case::residuals]
    set figures [script_case::figures [script_case::run linearity_figures.tcl $folder signoff] \
        $script_case::linearity_names]
    expect_close inl_pct [dict get $figures inl_pct] [expr {100.0 * 19e-5 / 0.40057}] 1e-4
    expect_close gain_mv_fc [dict get $figures gain_mv_fc] 20.0 0.01
    expect_close gain20_mv_fc [dict get $figures gain20_mv_fc] [expr {1000.0 * 0.40057 / 20}] 0.01
}

case "linearity figures follow the order of the charge list" {
    set order {6 0 5 1 4 2 3}
    set charges [lmap index $order {lindex $script_case::charges $index}]
    set residuals [lmap index $order {lindex $script_case::residuals $index}]
    set folder [script_case::linearity_folder linearity_order $charges $residuals]
    set figures [script_case::figures [script_case::run linearity_figures.tcl $folder] \
        $script_case::linearity_names]
    expect_close inl_pct [dict get $figures inl_pct] [expr {100.0 * 19e-5 / 0.40057}] 1e-4
    expect_close gain20_mv_fc [dict get $figures gain20_mv_fc] [expr {1000.0 * 0.40057 / 20}] 0.01
}

# The gain at 20 fC needs its own record
case "linearity figures fail without a 20 fC record" {
    set folder [script_case::linearity_folder linearity_no_20fc \
        {1 2 4 8 12 16 18} $script_case::residuals]
    script_case::expect_failure [script_case::run linearity_figures.tcl $folder]
}

foreach {label file replacement} {
    "missing last record" lin_7.txt {}
    "empty first record" lin_1.txt empty.txt
    "garbled row in a record" lin_3.txt garbled_row.txt
    "record without v(out)" lin_2.txt no_out_column.txt
    "linearity.info without charges_fc" linearity.info linearity_no_charges.info
} {
    case "linearity figures fail: $label" [list apply {{label file replacement} {
        set folder [script_case::linearity_folder [string map {" " _ . _} $label] \
            $script_case::charges $script_case::residuals]
        file delete [file join $folder $file]
        if {$replacement ne ""} {
            file copy [case_file $replacement] [file join $folder $file]
        }
        script_case::expect_failure [script_case::run linearity_figures.tcl $folder]
    }} $label $file $replacement]
}

# CHANNEL FIGURES

proc script_case::channel_folder {name args} {
    variable start
    variable untrimmed_tau_z
    set folder [scratch_folder $name]
    write_text [file join $folder channel.info] "t_inject = $start\ncharge_fc = 10\n"
    write_pulse [file join $folder channel_out.txt] [list t "shaper::response \$t -0.2 $untrimmed_tau_z"]
    lassign [search::record 17.3 1e-3 {*}$args] time signals
    search::write [file join $folder channel_trim.txt] $time $signals
    return $folder
}

set script_case::channel_names [list undershoot_pct pulse_gain_mv_fc pulse_peaking_ns found_code wrong_decisions \
    held_error_mv balance_code balance_distance]

case "channel figures" {
    set folder [script_case::channel_folder channel]
    set figures [script_case::figures [script_case::run channel_figures.tcl $folder signoff] \
        $script_case::channel_names]
    lassign [shaper::grid $script_case::start 5e-6 [expr {20e-6 - $script_case::start}]] first last
    lassign [shaper::extreme -0.2 $script_case::untrimmed_tau_z 1e-9 3e-6] peak_time peak
    lassign [shaper::grid $script_case::start $peak_time $last] after
    lassign [shaper::tail -0.2 $script_case::untrimmed_tau_z $after $first $last $last] tail_time tail
    expect_close undershoot_pct [dict get $figures undershoot_pct] [expr {-100.0 * $tail / $peak}] 1e-3
    expect_true "the under-cancelled tail reads as an undershoot" {[dict get $figures undershoot_pct] > 1.0}
    expect_close pulse_gain_mv_fc [dict get $figures pulse_gain_mv_fc] [expr {-1000.0 * $peak / 10}] 0.01
    expect_true "found code" {[dict get $figures found_code] == 17}
    expect_true "no wrong decision" {[dict get $figures wrong_decisions] == 0}
    expect_close balance_distance [dict get $figures balance_distance] -0.3 1e-4
}

case "channel figures with every trial on one side of balance" {
    set folder [script_case::channel_folder channel_one_side offset 3e-3]
    set figures [script_case::figures [script_case::run channel_figures.tcl $folder signoff] \
        $script_case::channel_names]
    expect_true "the search ends at 14" {[dict get $figures found_code] == 14}
    expect_true "two wrong decisions" {[dict get $figures wrong_decisions] == 2}
    expect_close balance_distance [dict get $figures balance_distance] -3.3 1e-4
}

foreach {label file replacement} {
    "missing record" channel_out.txt {}
    "garbled row" channel_out.txt garbled_row.txt
    "missing channel.info" channel.info {}
    "missing trim record" channel_trim.txt {}
    "garbled trim record" channel_trim.txt garbled_row.txt
} {
    case "channel figures fail: $label" [list apply {{label file replacement} {
        set folder [script_case::channel_folder [string map {" " _ . _} "channel $label"]]
        file delete [file join $folder $file]
        if {$replacement ne ""} {
            file copy [case_file $replacement] [file join $folder $file]
        }
        script_case::expect_failure [script_case::run channel_figures.tcl $folder]
    }} $label $file $replacement]
}
