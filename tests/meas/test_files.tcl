# WAVEFORMS

case "read a wrdata file" {
    set wave [meas::read_wave [case_file two_vectors.txt]]
    expect_true "three vectors" {[dict keys $wave] eq {time v(out) v(in)}}
    set out [meas::column $wave v(out)]
    expect_true "six rows" {[llength $out] == 6}
    expect_close "v(out) at 40 ns" [lindex $out 4] 1.1995 1e-12
    expect_close "v(in) at 50 ns" [lindex [meas::column $wave v(in)] 5] 0.901 1e-12
    expect_close "time at 30 ns" [lindex [meas::column $wave time] 3] 30e-9 1e-20
}

case "read back a computed record" {
    lassign [shaper::record 20e-6 2.003e-6 1.2 {t {shaper::cancelled $t -0.2}}] time value
    set file [file join [scratch_folder files] cancelled.txt]
    shaper::write $file $time $value
    set wave [meas::read_wave $file]
    expect_true "every row" {[llength [meas::column $wave time]] == [llength $time]}
    set result [meas::pulse [meas::column $wave time] [meas::column $wave v(out)] 2.003e-6]
    expect_close amplitude [dict get $result amplitude] -0.2 2e-6
}

case "broken waveform files" {
    expect_error "missing file" {meas::read_wave [case_file no_such_file.txt]} "cannot read"
    expect_error "empty file" {meas::read_wave [case_file empty.txt]} "empty"
    expect_error "blank file" {meas::read_wave [case_file blank.txt]} "empty"
    expect_error "no header" {meas::read_wave [case_file no_header.txt]} "no header"
    expect_error "garbled row" {meas::read_wave [case_file garbled_row.txt]} "line 4 holds '1.2000O000e+00'"
    expect_error "ragged row" {meas::read_wave [case_file ragged_row.txt]} "line 5 has 1 fields"
    expect_error "nan" {meas::read_wave [case_file nan_row.txt]} "not a number"
    expect_error "few rows" {meas::read_wave [case_file short.txt]} "fewer than"
    expect_error "time repeats" {meas::read_wave [case_file time_repeats.txt]} "does not increase"
    expect_error "a folder" {meas::read_wave $check::cases} "cannot read"
}

case "missing column" {
    set wave [meas::read_wave [case_file no_out_column.txt]]
    expect_error "v(out)" {meas::column $wave v(out)} "no vector v(out)"
}

# INFO FILES

case "read an info file" {
    set file [file join [scratch_folder files] good.info]
    set channel [open $file w]
    puts $channel "# injection\nt_inject = 2.003e-06\n\ncharges_fc = 1 2 4 8 12 16 20"
    close $channel
    set info [meas::read_info $file {t_inject charges_fc}]
    expect_close t_inject [dict get $info t_inject] 2.003e-6 1e-20
    expect_true "charge list" {[dict get $info charges_fc] eq {1 2 4 8 12 16 20}}
}

case "broken info files" {
    expect_error "missing key" {meas::read_info [case_file pulse_no_charge.info] {t_inject charge_fc}} "has no charge_fc"
    expect_error "line without =" {meas::read_info [case_file pulse_garbled.info]} "line 2"
    expect_error "missing file" {meas::read_info [case_file no_such.info]} "cannot read"
}
