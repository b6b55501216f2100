source [file join [file dirname [info script]] plot.tcl]

set reuse [expr {[lindex $argv 0] eq "-reuse"}]
lassign [lrange $argv $reuse end] out png
if {!$reuse} {
    simulate $out channel --corner tt
}

# TRIALS OF THE SEARCH
set record [file join [run_folder $out channel tt] channel_trim.txt]
set wave [meas::read_wave $record]
set time [meas::column $wave time]
set signals [dict create]
foreach {name vector} {
    hold v(hold) sample v(sample) strobe v(strobe) comp v(comp) out v(out)
    vs v(xch.xo.xc.vs) vb v(xch.xo.xc.vb) trim0 v(trim0) trim1 v(trim1)
    trim2 v(trim2) trim3 v(trim3) trim4 v(trim4)
} {
    dict set signals $name [meas::column $wave $vector]
}
set trials [meas::trials $time $signals]
set found [meas::final_code $time $signals]

set rows {}
foreach trial $trials {
    lappend rows [list [expr {1e6 * [dict get $trial time]}] [dict get $trial code] \
        [expr {1e3 * [dict get $trial shaper]}] [expr {1e3 * [dict get $trial held]}] \
        [dict get $trial decision]]
}
set data [file join $out trials.dat]
write_data $data $rows
set start [expr {[lindex $rows 0 0] - 30}]
set end [expr {[lindex $rows end 0] + 10}]
foreach {name vector} {out v(out) vs v(xch.xo.xc.vs) vb v(xch.xo.xc.vb)} {
    set column($name) [expr {[lsearch -exact [dict keys $wave] $vector] + 1}]
}

# PLOT
gnuplot $png "
set multiplot layout 2,1 title 'Power-up trim at tt, five trials from code 16, found code $found (channel bench)'
set grid
set xrange \[$start:$end\]
set key top left horizontal
set ylabel 'V'
plot '$record' skip 1 using (\$1 * 1e6):$column(out) with lines lw 1.2 title 'out', \
     '' skip 1 using (\$1 * 1e6):$column(vb) with lines lw 1.2 title 'vb (baseline cap)', \
     '' skip 1 using (\$1 * 1e6):$column(vs) with lines lw 1.2 dt 2 title 'vs (signal cap)'
set xlabel 'time (us)'
set ylabel 'change, hold to sample (mV)'
set offsets 0, 0, 0.5, 0.5
set key top right
plot '$data' using 1:3 with points pt 7 ps 1.2 title 'shaper', \
     '' using 1:4 with points pt 6 ps 2 title 'held by the comparator', \
     '' using 1:3:(sprintf('code %d', \$2)) with labels offset 0,1.2 notitle, \
     0 with lines lc 'black' notitle
unset multiplot
"
