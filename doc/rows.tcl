package require Tcl 8.6
package require json
package require sha256

cd [file normalize [file join [file dirname [info script]] ..]]
lassign $argv channel_report core_report output
if {$output eq ""} {
    puts stderr "usage: tclsh doc/rows.tcl CHANNEL_REPORT CORE_REPORT OUTPUT"
    exit 2
}

proc read_file {path {translation auto}} {
    set channel [open $path r]
    fconfigure $channel -translation $translation
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# ROWS OF A CONFIGURATION
# Only the keys that a row uses are read, each on one line as the project writes them.
proc spec_rows {toml} {
    set rows {}
    set row {}
    set table {}
    foreach line [split [read_file $toml] \n] {
        if {[regexp {^\[\[?([a-z_.]+)\]} $line -> name]} {
            if {$table eq "spec"} {
                lappend rows $row
            }
            set table $name
            set row [dict create]
            continue
        }
        if {$table eq "spec" && [regexp {^([a-z_]+) = (.*)$} $line -> key value]} {
            dict set row $key [string trim $value {"}]
        }
    }
    if {$table eq "spec"} {
        lappend rows $row
    }
    return $rows
}

proc included {toml} {
    if {[regexp -line {^include = "([^"]+)"} [read_file $toml] -> path]} {
        return [concat [spec_rows $path] [spec_rows $toml]]
    }
    return [spec_rows $toml]
}

proc number {text} {
    return [format %.4g $text]
}

proc limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set low [expr {[dict exists $row min] ? [number [dict get $row min]] : ""}]
    set high [expr {[dict exists $row max] ? [number [dict get $row max]] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high$unit"
    } elseif {$high ne ""} {
        return "at most $high$unit"
    } elseif {$low ne ""} {
        return "at least $low$unit"
    }
    return "none, reported"
}

proc scope {row corners} {
    if {[dict exists $row samples]} {
        set text "[dict get $row samples] mismatch samples at tt"
        if {[dict exists $row statistic]} {
            set text "[dict get $row statistic] of $text"
        }
        return $text
    }
    set list $corners
    if {[dict exists $row corners]} {
        set list [regexp -all -inline {[a-z_0-9]+} [dict get $row corners]]
    }
    set text [expr {$list eq $corners ? "every corner" : [join $list ", "]}]
    if {[dict exists $row at]} {
        foreach {match name value} [regexp -all -inline {([a-z]+) = \[([^\]]+)\]} [dict get $row at]] {
            append text [expr {$name eq "temp" ? " at $value C" : " at $name $value"}]
        }
    }
    return $text
}

proc config_corners {toml} {
    set names {}
    set table {}
    set text [read_file $toml]
    if {[regexp -line {^include = "([^"]+)"} $text -> path]} {
        append text \n [read_file $path]
    }
    foreach line [split $text \n] {
        regexp {^\[\[?([a-z_.]+)\]} $line -> table
        if {$table eq "corner" && [regexp {^name = "([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# WHERE A FIGURE CAME FROM
# A bench whose runs hold the drawn core's extraction simulated it, with every other block
# as a schematic. Rows of the model and the logic have benches of their own kind.
proc netlist {report_folder bench} {
    if {$bench eq "model"} {
        return "model"
    }
    if {$bench in {logic reset flow}} {
        return "logic"
    }
    set runs [glob -nocomplain -directory [file join $report_folder spec $bench] */cells.spice]
    if {![llength $runs]} {
        return "not run"
    }
    if {[string match "*extracted by Magic*" [read_file [lindex $runs 0]]]} {
        return "extracted core"
    }
    return "schematic"
}

# Commits among the last 40 whose files match every input of the report, newest first,
# read from git since the report gives no commit
proc run_commits {report} {
    set result {}
    foreach commit [exec git rev-list --max-count=40 HEAD] {
        set match 1
        dict for {path hash} [dict get $report inputs] {
            if {[string match build/* $path]} {
                continue
            }
            if {[catch {blob $commit $path} data] || [sha2::sha256 -hex $data] ne $hash} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend result [exec git rev-parse --short $commit]
        }
    }
    return $result
}

proc blob {commit path} {
    set channel [open |[list git cat-file blob $commit:$path] r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    return $data
}

proc run_text {name report report_path} {
    set time [clock format [file mtime $report_path] -format "%Y-%m-%d %H:%M UTC" -timezone UTC]
    set commits [run_commits $report]
    if {![llength $commits]} {
        return [list "$name, no commit" \
            "The $name run (report written $time) matches none of the last 40 commits."]
    }
    set newest [lindex $commits 0]
    set oldest [lindex $commits end]
    set date [exec git show -s --format=%cd --date=format:%Y-%m-%d $oldest]
    if {$newest eq $oldest} {
        set text "The $name run (report written $time) used the files of commit $newest ($date)."
    } else {
        set text "The $name run (report written $time) used files that are the same in commits $oldest ($date) to $newest."
    }
    set changed {}
    dict for {path hash} [dict get $report inputs] {
        if {![string match build/* $path] && (![file exists $path]
                || [sha2::sha256 -hex [read_file $path binary]] ne $hash)} {
            lappend changed $path
        }
    }
    if {[llength $changed]} {
        append text " [llength $changed] of its inputs have changed since: [join $changed {, }]."
    }
    return [list "$name, $newest" $text]
}

# FIGURES OF ONE REPORT
# The worst figure and its place are taken from the check's own line, and a stretch row
# without a check line from the notes.
proc report_rows {rows report report_folder corners run pending config} {
    set lines [dict create]
    foreach item [dict get $report checks spec items] {
        dict set lines [dict get $item name] $item
    }
    set notes [dict get $report checks spec notes]
    set result {}
    foreach row $rows {
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        set text ""
        set status ""
        if {[dict exists $lines $name]} {
            set text [dict get $lines $name text]
            set status [dict get $lines $name status]
        } else {
            foreach note $notes {
                if {[regexp "^stretch row $name, (\[^:\]+): (.*)$" $note -> state text]} {
                    set status $state
                }
            }
        }

        set worst "none"
        set origin [netlist $report_folder $bench]
        if {[regexp {no \[\[bench\]\] named \S+ yet} $text]} {
            set state "not run yet"
        } elseif {[regexp {^(\S+)(?: \S+)* \(.*?\) at ([^;,]+)} $text -> value where]} {
            set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
            regsub { temp=(\S+)} $where { at \1 C} where
            set worst "[number $value]$unit at $where"
            set state [expr {$status eq "fail" ? "missed" : "met"}]
            if {[string match "measured*" $status]} {
                set state "reported"
            }
        } else {
            set state "not measured"
        }
        if {$stretch} {
            set state "$state (stretch)"
        }
        if {[dict exists $pending $config:spec:$name]} {
            set state "$state, open"
        }
        lappend result [list $name [scope $row $corners] [limit $row] $worst $origin $state \
            [expr {[string match "not run yet*" $state] ? "none" : $run}]]
    }
    return $result
}

proc pending_entries {} {
    set entries [dict create]
    foreach line [split [read_file signoff/pending] \n] {
        if {[regexp {^(\S+)\s+(.+)$} $line -> key reason] && ![string match #* $key]} {
            dict set entries $key $reason
        }
    }
    return $entries
}

# RST
proc table {title rows} {
    set text ".. list-table:: $title\n   :header-rows: 1\n   :widths: 20 14 12 18 12 12 12\n\n"
    set header {Row Scope Limit {Worst figure} Netlist Status Run}
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            if {$first && $row ne $header} {
                set cell "``$cell``"
            }
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return "$text\n"
}

set pending [pending_entries]
set channel [json::json2dict [read_file $channel_report]]
set core [json::json2dict [read_file $core_report]]
lassign [run_text channel $channel $channel_report] channel_run channel_text
lassign [run_text core $core $core_report] core_run core_text

set limits_rows [spec_rows signoff/channel.limits.toml]
set all_rows [included signoff/channel.toml]
set own_rows [lrange $all_rows [llength $limits_rows] end]
set channel_corners [config_corners signoff/channel.toml]
set core_corners [config_corners signoff/core.toml]
set channel_folder [file dirname $channel_report]
set core_folder [file dirname $core_report]

set out ".. Generated by doc/rows.tcl from $channel_report and $core_report.\n\n"
append out "$channel_text $core_text "
append out "The channel's verdict was [dict get $channel verdict] and the core's [dict get $core verdict]. "
append out "Where the netlist is the extracted core, the drawn core's extraction ran with bias, "
append out "shaper and comparator as schematics.\n\n"
append out [table "Rows of the specification" \
    [report_rows $limits_rows $channel $channel_folder $channel_corners $channel_run $pending channel]]
append out [table "The project's own rows" \
    [report_rows $own_rows $channel $channel_folder $channel_corners $channel_run $pending channel]]
append out [table "The drawn core alone" \
    [report_rows [spec_rows signoff/core.toml] $core $core_folder $core_corners $core_run $pending core]]

append out "The open list gives these reasons for what is not met or not built:\n\n"
dict for {key reason} $pending {
    regsub {^(channel|core):spec:} $key {} key
    append out "- ``$key``: $reason\n"
}

set channel [open $output w]
puts -nonewline $channel $out
close $channel
puts "$output written"
