set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root meas]
package require meas

namespace eval check {
    variable passed 0
    variable failed 0
    variable cases [file join $::root tests cases meas]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        meas-test-[pid]-[clock clicks]]
}

# CASES

proc case {name body} {
    if {[catch {apply [list {} $body]} message]} {
        incr check::failed
        puts "FAIL $name: $message"
    } else {
        incr check::passed
    }
}

proc expect_close {what got expected tolerance} {
    if {![meas::is_number $got] || abs($got - $expected) > $tolerance} {
        error "$what = $got, expected $expected within $tolerance"
    }
}

proc expect_true {what condition} {
    if {![uplevel 1 [list expr $condition]]} {
        error "$what does not hold ($condition)"
    }
}

# The message must start with "meas:" and hold the given words
proc expect_error {what script {words {}}} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what gave '$message' instead of an error"
    }
    if {![string match "meas: *" $message] || ![string match -nocase "*$words*" $message]} {
        error "$what failed with '$message', expected a meas error about '$words'"
    }
}

proc case_file {name} {
    return [file join $check::cases $name]
}

proc scratch_folder {name} {
    set folder [file join $check::scratch $name]
    file mkdir $folder
    return $folder
}

# RUN

file mkdir $check::scratch
source [file join $here shaper.tcl]
source [file join $here search.tcl]
foreach file [lsort [glob -directory $here test_*.tcl]] {
    if {[catch {source $file} message]} {
        incr check::failed
        puts "FAIL [file tail $file]: $message"
    }
}
file delete -force $check::scratch

puts "$check::passed passed, $check::failed failed"
exit [expr {$check::failed ? 1 : 0}]
