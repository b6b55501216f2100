set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
lappend auto_path [file join $root meas]
package require meas

# SIMULATION
# A missed row still leaves its waveforms, so signoff's status is passed on as a warning
# and the plot fails only where a file it needs is missing.
proc simulate {out benches args} {
    set command [list signoff sim signoff/channel.toml {*}$benches --samples 0 --out $out {*}$args]
    puts [join $command]
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
        puts stderr "warning: signoff sim ended with: $message"
    }
}

proc run_folder {out bench corner} {
    set folder [file join $out spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return $folder
}

# Corners of the specification, in the order of the limits file
proc corners {} {
    set result {}
    set table {}
    foreach line [split [meas::read_text signoff/channel.limits.toml] \n] {
        if {[regexp {^\[\[?([a-z_]+)\]} $line -> table]} {
            continue
        }
        if {$table eq "corner" && [regexp {^name = "([^"]+)"} $line -> name]} {
            lappend result $name
        }
    }
    if {![llength $result]} {
        error "signoff/channel.limits.toml names no corner"
    }
    return $result
}

# GNUPLOT
proc gnuplot {png script} {
    file mkdir [file dirname $png]
    set header "set terminal pngcairo noenhanced size 800,500 font 'DejaVu Sans,10'\nset output '$png'\n"
    exec gnuplot << "$header$script" >@ stdout 2>@ stderr
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    puts "$png, [file size $png] bytes"
}

proc write_data {file rows} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
}
