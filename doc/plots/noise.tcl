source [file join [file dirname [info script]] plot.tcl]

set reuse [expr {[lindex $argv 0] eq "-reuse"}]
lassign [lrange $argv $reuse end] out png
if {!$reuse} {
    simulate $out noise --corner tt
}
set folder [run_folder $out noise tt]

# ROLES OF THE EXTRACTED CORE
# The drawn core's devices keep only their extracted numbers, so each is placed by its nets.
# Mf is found by its middle node, whose schematic name the layout keeps.
proc core_roles {netlist} {
    set roles [dict create]
    set inside 0
    foreach line [split [meas::read_text $netlist] \n] {
        if {[regexp {^\.subckt core } $line]} {
            set inside 1
        } elseif {[regexp {^\.ends} $line]} {
            set inside 0
        }
        if {!$inside || ![regexp {^(X\d+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[a-z0-9_]+)} $line \
                              -> name drain gate source bulk model]} {
            continue
        }
        if {[lsearch -exact [list $drain $source] xp_xf_xmf_mid] >= 0} {
            set role "feedback unit Mf"
        } elseif {$gate eq "ina"} {
            set role "input device"
        } elseif {$gate in {vbn vcn vbp}} {
            set role "preamp sink, cascode, load"
        } elseif {$gate in {vgf vgfn} && [string match *lvt $model]} {
            set role "pole-zero array"
        } else {
            set role "rest of the core"
        }
        dict set roles [string tolower $name] $role
    }
    if {[llength [lsearch -all [dict values $roles] "feedback unit Mf"]] != 3} {
        error "$netlist: Mf is not three devices on xp_xf_xmf_mid"
    }
    return $roles
}

proc role {roles source} {
    if {[regexp {^m\.xch\.xo\.xk\.(x\d+)\.} $source -> device]} {
        if {![dict exists $roles $device]} {
            error "noise source $source is no device of the extracted core"
        }
        return [dict get $roles $device]
    }
    foreach {pattern role} {
        {^[mr]\.xch\.xo\.xs\.xa\.} "shaper amplifier"
        {^[mr]\.xch\.xo\.xs\.}     "R1, Rsh and their switches"
        {^[mr]\.xch\.xo\.xb\.}     "bias block"
        {^[mr]\.xch\.xo\.xc\.}     "comparator"
        {^(dleak|r\.xdet\.)}       "detector leakage and its bias resistor"
    } {
        if {[regexp $pattern $source]} {
            return $role
        }
    }
    return "other"
}

# INTEGRATED NOISE OF EACH SOURCE
# The file lists each device and then each of its noise sources, so only the entries that
# no other entry extends are summed.
set file [file join $folder noise_contributions.txt]
set text [meas::read_text $file]
if {![regexp -line {^enc_e = (\S+)} $text -> enc] || ![regexp -line {^onoise_total = (\S+)} $text -> total]
        || ![regexp -line {^enc_stop_mhz = (\S+)} $text -> stop_mhz]} {
    error "$file holds no enc_e, onoise_total or enc_stop_mhz"
}
set entries [dict create]
foreach {match source value} [regexp -all -inline -line {^onoise_total[._](\S+) = (\S+)$} $text] {
    dict set entries $source $value
}
set names [lsort [dict keys $entries]]
set roles [core_roles [file join $folder cells.spice]]
set power [dict create]
set sum 0.0
foreach name $names next [lrange $names 1 end] {
    if {[string first $name. $next] == 0 || [string first ${name}_ $next] == 0} {
        continue
    }
    set share [expr {[dict get $entries $name] ** 2}]
    set role [role $roles $name]
    if {![dict exists $power $role]} {
        dict set power $role 0.0
    }
    dict set power $role [expr {[dict get $power $role] + $share}]
    set sum [expr {$sum + $share}]
}
if {abs($sum / $total ** 2 - 1.0) > 0.01} {
    error "the sources of $file add up to [expr {sqrt($sum)}] V rms against onoise_total $total V"
}

set rows {}
dict for {role share} $power {
    lappend rows [list "\"$role\"" [format %.2f [expr {100.0 * $share / $total ** 2}]]]
}
set rows [lsort -real -index 1 $rows]
set data [file join $out noise_breakdown.dat]
write_data $data $rows

# PLOT
gnuplot $png "
set label 1 sprintf(\"Output noise power by source at tt (noise bench)\\nan estimate from .noise, ENC %.0f e rms\", $enc) at screen 0.5, 0.95 center
set tmargin 4
set grid x
set xlabel sprintf('share of the output noise power, 1 kHz to %g GHz (%%)', $stop_mhz / 1000.0)
set yrange \[-0.6:[llength $rows] - 0.4\]
set xrange \[0:*\]
set offsets 0, 6, 0, 0
set style fill solid 0.6
plot '$data' using (\$2 / 2):0:(\$2 / 2):(0.35):ytic(1) with boxxyerror notitle, \
     '' using 2:0:(sprintf('%.1f', \$2)) with labels left offset 0.5,0 notitle
"
