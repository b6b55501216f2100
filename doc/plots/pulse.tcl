source [file join [file dirname [info script]] plot.tcl]

set reuse [expr {[lindex $argv 0] eq "-reuse"}]
lassign [lrange $argv $reuse end] out png
set corners [corners]
if {!$reuse} {
    simulate $out pulse --corner [join $corners ,] -j 3
}

# BASELINE OF EACH CORNER
set plots {}
set tails {}
foreach corner $corners {
    set folder [run_folder $out pulse $corner]
    set t_inject [dict get [meas::read_info [file join $folder pulse.info] t_inject] t_inject]
    set file [file join $folder pulse_code16.txt]
    set wave [meas::read_wave $file]
    set time [meas::column $wave time]
    set value [meas::column $wave v(out)]
    set window [meas::window $time [expr {$t_inject - 0.5e-6}] $t_inject "baseline of $file"]
    set base [meas::window_mean $time $value $window]
    set using "using ((\$1 - $t_inject) * 1e6):((\$2 - $base) * 1e3)"
    lappend plots "'$file' skip 1 $using with lines lw 1.5 title '$corner'"
    lappend tails "'$file' skip 1 $using with lines lw 1.5 notitle"
}

# PLOT
gnuplot $png "
set multiplot layout 2,1 title 'Shaped 10 fC pulse at code 16 after the production trim (pulse bench)'
set grid
set xlabel 'time after the charge (us)'
set ylabel 'out - baseline (mV)'
set xrange \[-0.5:15\]
set key bottom right
plot [join $plots {, }]
set ylabel 'tail (mV)'
set xrange \[2:15\]
set yrange \[-2:2\]
plot [join $tails {, }], 0 with lines lc 'black' dt 2 notitle
unset multiplot
"
