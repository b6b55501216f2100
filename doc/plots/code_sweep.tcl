source [file join [file dirname [info script]] plot.tcl]

set reuse [expr {[lindex $argv 0] eq "-reuse"}]
lassign [lrange $argv $reuse end] out png
if {!$reuse} {
    simulate $out code_sweep --corner tt
}

# TAIL AT EACH CODE
# The bench prints its vector as an index table in the run log.
set log [file join [run_folder $out code_sweep tt] run.log]
set text [meas::read_text $log]
set rows {}
foreach {match code tail} [regexp -all -inline -line {^(\d+)\t(\S+)\t?$} $text] {
    lappend rows [list $code $tail]
}
if {[llength $rows] != 32} {
    error "$log holds [llength $rows] codes of tail_mv where the sweep has 32"
}
if {![regexp -line {^sweep_zero_code = (\S+)} $text -> zero]} {
    error "$log prints no sweep_zero_code"
}
set data [file join $out code_sweep.dat]
write_data $data $rows

# PLOT
gnuplot $png "
set title 'Output 5 us after a 20 fC test charge against the code at tt (code_sweep bench)'
set grid
set xlabel 'code'
set ylabel 'out 5 us after the charge, from its baseline (mV)'
set xrange \[-0.5:31.5\]
set xtics 4
set arrow from $zero, graph 0 to $zero, graph 1 nohead dt 2 lc 'black'
set label sprintf('balance at code %.1f', $zero) at $zero, graph 0.9 offset 1,0
plot '$data' using 1:2 with linespoints pt 7 ps 0.7 lw 1.5 notitle, 0 with lines lc 'black' notitle
"
