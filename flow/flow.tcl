package require json

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_file {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# PATHS
set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "give the run folder, or set SIGNOFF_DIR"
}
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set stem sky130hd/trim_search/base
set logs [file join $work logs $stem]
set results [file join $work results $stem]

# STOCK FLOW
# yosys-abc can hang under a long TMPDIR, so it is set to /tmp.
set env(TMPDIR) /tmp
file mkdir $work
cd $work
foreach folder {logs objects reports results} {
    file delete -force $folder
}
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$make >& flow.log}]} {
    fail "the flow stopped, see [file join $work flow.log]"
}

# ROUTING
set route [::json::json2dict [read_file [file join $logs 5_2_route.json]]]
set violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![dict exists $route $key] || ![string is integer -strict [dict get $route $key]]} {
        fail "no $key in the route metrics"
    }
    puts "$key: [dict get $route $key]"
    incr violations [dict get $route $key]
}

# CORNERS OF THE FLOW
set libraries [dict create]
foreach line [split [read_file [file join $logs 6_report.log]] \n] {
    if {[regexp {^read_liberty -corner (\S+) (\S+)$} $line -> corner library]} {
        dict lappend libraries $corner $library
    }
}
if {[lsort [dict keys $libraries]] ne {fast slow}} {
    fail "the final report read corners [dict keys $libraries], not slow and fast"
}

# TIMING ONE CORNER AT A TIME
set number {^-?[0-9]+(\.[0-9]+)?$}
set setup {}
set hold {}
dict for {corner files} $libraries {
    set script [file join $work sta_$corner.tcl]
    set channel [open $script w]
    foreach library $files {
        puts $channel "read_liberty $library"
    }
    puts $channel "read_db [file join $results 6_final.odb]"
    puts $channel "read_sdc [file join $root flow constraint.sdc]"
    puts $channel "read_spef [file join $results 6_final.spef]"
    puts $channel "set_propagated_clock \[all_clocks\]"
    puts $channel "report_worst_slack -max -digits 4"
    puts $channel "report_worst_slack -min -digits 4"
    puts $channel "report_checks -path_delay min_max -digits 4"
    close $channel

    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log}]} {
        fail "timing at the $corner corner stopped, see $log"
    }
    set text [read_file $log]
    foreach {kind figure} {max setup min hold} {
        if {![regexp -line "^worst slack $kind (\\S+)\$" $text -> slack] || ![regexp $number $slack]} {
            fail "no finite $kind slack in $log"
        }
        lappend $figure $slack
    }
    puts "$corner corner: setup slack [lindex $setup end] ns, hold slack [lindex $hold end] ns"
}

# FIGURES
puts "route_violations = $violations"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
