#!/usr/bin/env tclsh

source [file join [file dirname [info script]] runs.tcl]
set runs::name corners

namespace eval corners {
    namespace import ::runs::fail ::runs::slurp
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config signoff/wurrel.toml
    variable locked {tt ss ff}
    variable benches {ac model lane}

    # PLANS

    # A crossing is a locked corner with some of its settings moved by `signoff sim --at`.
    variable crossings {
        ss_cold    {corner ss at {temp 0}}
        ff_hot_low {corner ff at {temp 105 vdd 0.665}}
        ss_rc_low  {corner ss at {rscale 0.8 cscale 0.8}}
        ff_rc_high {corner ff at {rscale 1.2 cscale 1.2}}
        tt_rc_high {corner tt at {rscale 1.2 cscale 1.2}}
    }
    variable crossed_lanes 2
    variable lane_rule [join {
        "a training that did not converge ranks worst, then the lowest model pd_margin_mv,"
        "in the order of the plan for a tie, and a crossing whose model run failed is left out"}]

    # FIGURES FOR THE DOCUMENTS
    variable shown {
        ac {return_loss_db boost_top_db boost_bottom_db
            boost_code0_db boost_code1_db boost_code2_db boost_code3_db boost_code4_db boost_code5_db
            boost_code6_db boost_code7_db boost_code8_db boost_code9_db boost_code10_db boost_code11_db
            boost_code12_db boost_code13_db boost_code14_db boost_code15_db
            ctle_dc_gain_top_db ctle_gain_6ghz_top_db ctle_dc_gain_bottom_db ctle_gain_6ghz_bottom_db
            summer_dc_gain_top_db summer_gain_6ghz_top_db channel_loss_db fext_below_through_db cpu_minutes}
        model {pd_margin_mv pd_eye_mv pd_budget_mv main_cursor_mv first_post_cursor_mv crosstalk_mv
            instant_ps search_boost_code search_tap_code converged cal_timeout lms_timeout training_time_us
            boost_code tap_code level_code trim_even trim_odd trim_error err_share_at_level trained_pd_eye_mv
            level_full_scale_mv level_step_max_mv trim_even_top_mv trim_even_bottom_mv trim_even_step_max_mv
            trim_error_top_mv trim_error_bottom_mv trim_error_step_max_mv tap_full_scale_mv cal_leak
            kickback_mv cpu_minutes}
        lane {bits_compared bit_errors eye_height_mv eye_width_ui energy_pj_per_bit model_eye_mv
            model_error_pct tap_loop_delay_ps sample_delay_ps boost_code tap_code level_code
            training_time_us pd_margin_mv cpu_minutes}
    }
    variable table_header {Row Limit Worst Unit Where Least Greatest Status}
}

proc corners::usage {} {
    fail "usage:
  tclsh scripts/corners.tcl crossed \[-jobs N\]
  tclsh scripts/corners.tcl wire2 \[-jobs N\] -reference DIR | -wire1
  tclsh scripts/corners.tcl table crossed|wire2 \[-runs DIR\] \[-reference DIR\] \[-doc FILE\]
  tclsh scripts/corners.tcl worst \[-runs DIR\]"
}

proc corners::options {arguments allowed} {
    set given {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![dict exists $allowed $option]} {
            fail "unknown option '$option'; this command takes: [join [dict keys $allowed] {, }]"
        }
        if {[dict get $allowed $option] eq "flag"} {
            dict set given $option 1
            continue
        }
        if {![llength $arguments]} {
            fail "$option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set given $option $value
    }
    return $given
}

proc corners::option {given name default} {
    return [expr {[dict exists $given $name] ? [dict get $given $name] : $default}]
}

proc corners::jobs {given} {
    set jobs [option $given -jobs 2]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 8} {
        fail "-jobs takes a whole number from 1 to 8, not '$jobs'"
    }
    return $jobs
}

proc corners::plan_folder {plan} {
    variable root
    return [file join $root build $plan]
}

# RUNS

# One signoff sim a call, its console in FOLDER.log. signoff exits 1 when a row misses, which
# the tables show, so only a status above 1 stops the plan.
proc corners::simulate {folder wire jobs benches corner at} {
    variable root
    variable config
    set command [list signoff sim -j $jobs $config {*}$benches --corner $corner]
    foreach {name value} $at {
        lappend command --at $name=$value
    }
    lappend command --out $folder
    puts stderr "corners: WURREL_WIRE=$wire [join $command]"
    file mkdir [file dirname $folder]
    set here [pwd]
    cd $root
    set status [catch {exec -ignorestderr env WURREL_WIRE=$wire {*}$command >$folder.log 2>@1} message options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] > 1} {
            fail "signoff sim stopped: $message (log $folder.log)"
        }
    }
}

# READING A RUN

# signoff's own table of rows, one dict a line.
proc corners::read_table {path} {
    variable table_header
    set lines [lmap line [split [slurp $path] \n] {expr {[string trim $line] eq "" ? [continue] : [string trim $line]}}]
    set cells [lmap line $lines {lmap cell [split [string trim $line |] |] {string trim $cell}}]
    if {[lindex $cells 0] ne $table_header || ![regexp {^\|(---\|){8}$} [lindex $lines 1]]} {
        fail "$path: the header is not | [join $table_header { | }] |"
    }
    set rows {}
    set number 2
    foreach row [lrange $cells 2 end] {
        incr number
        if {[llength $row] != 8} {
            fail "$path:$number: [llength $row] columns, not 8"
        }
        lassign $row about limit worst unit where least greatest status
        if {$about eq "" || $status eq "" || ($worst ne "" && ![string is double -strict $worst])} {
            fail "$path:$number: garbled row"
        }
        lappend rows [dict create about $about limit "$limit $unit" worst $worst status $status]
    }
    return $rows
}

# A figure may be printed more than once (one line an aggressor), so each keeps a list.
proc corners::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# The wire load of every deck of a point, from the .param line that bench/lib.tcl fills in.
proc corners::wire_loads {folder} {
    set loads {}
    foreach deck [glob -nocomplain -directory $folder *.sp] {
        foreach line [split [slurp $deck] \n] {
            if {[regexp -nocase {^\s*\.param\s+(?:.*\s)?wire\s*=\s*(\S+)} $line -> load]} {
                lappend loads $load
            }
        }
    }
    return [lsort -unique -real $loads]
}

# Every wurrel bench prints cpu_minutes after its last simulation passed, so a point without it
# crashed or was stopped.
proc corners::read_point {folder wire} {
    set header [file join $folder header.spice]
    set log [file join $folder command.log]
    set where [string trim [string range [lindex [split [slurp $header] \n] 0] 1 end]]
    if {$where eq ""} {
        fail "$header names no corner on its first line"
    }
    set point [dict create where $where log $log failed "" figures {}]
    if {![file readable $log]} {
        dict set point failed "no command.log"
        return $point
    }
    set text [slurp $log]
    dict set point figures [figures $text]
    if {![dict exists $point figures cpu_minutes]} {
        set said {}
        foreach line [split $text \n] {
            if {![regexp {^\s*$|^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$} $line]} {
                lappend said [string range [string trim $line] 0 159]
            }
        }
        dict set point failed [expr {[llength $said] ? [join [lrange $said end-1 end] " / "] : "the bench printed nothing"}]
        return $point
    }
    set loads [wire_loads $folder]
    if {[llength $loads] != 1 || [lindex $loads 0] != $wire} {
        dict set point failed "its decks carry wire loads '[join $loads {, }]', not $wire"
    }
    return $point
}

# The point folders of a bench in one run folder, or of one corner alone. A CI run's folder
# may hold the run one level further down.
proc corners::point_folders {out bench {corner *}} {
    if {![file isdirectory $out]} {
        fail "the run folder $out is missing"
    }
    set folders [lsort [concat [glob -nocomplain -type d [file join $out spec $bench $corner]] \
                            [glob -nocomplain -type d [file join $out * spec $bench $corner]]]]
    if {![llength $folders] || ($corner ne "*" && [llength $folders] != 1)} {
        fail "$out holds [llength $folders] runs of bench $bench at [string map {* {any corner}} $corner], not one or more"
    }
    return $folders
}

# A column of a document: a title, its points and the rows of its run.
proc corners::column {title folders wire {rows {}}} {
    set points [lmap folder $folders {read_point $folder $wire}]
    return [dict create title $title points [lsort -command corners::by_settings $points] rows $rows]
}

# A run's own point first, then those with more settings moved.
proc corners::by_settings {left right} {
    set order [expr {[llength [dict get $left where]] - [llength [dict get $right where]]}]
    return [expr {$order ? $order : [string compare [dict get $left where] [dict get $right where]]}]
}

# WORST CROSSINGS

proc corners::worst {folder count} {
    variable crossings
    set ranked {}
    set index 0
    foreach name [dict keys $crossings] {
        incr index
        set point [read_point [lindex [point_folders [file join $folder $name] model] 0] 1]
        if {[dict get $point failed] ne ""} {
            puts stderr "corners: $name is left out of the worst crossings, because its model run failed"
            continue
        }
        set figures [dict get $point figures]
        foreach figure {converged pd_margin_mv} {
            if {![dict exists $figures $figure]} {
                fail "the model run at $name printed no $figure"
            }
        }
        set rank [expr {[lindex [dict get $figures converged] end] == 1 ? 1 : 0}]
        lappend ranked [list $rank [tcl::mathfunc::min {*}[dict get $figures pd_margin_mv]] $index $name]
    }
    set ranked [lsort -integer -index 0 [lsort -real -index 1 [lsort -integer -index 2 $ranked]]]
    return [lmap item [lrange $ranked 0 [expr {$count - 1}]] {lindex $item 3}]
}

# DOCUMENTS

proc corners::list_table {header lines} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach line [linsert $lines 0 $header] {
        set lead "   * -"
        foreach cell $line {
            append text [string trimright "$lead $cell"] \n
            set lead "     -"
        }
    }
    return $text\n
}

proc corners::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n\n"
}

proc corners::at_words {at} {
    return [join [lmap {name value} $at {string cat $name = $value}]]
}

# One line a figure, one cell a point of every column.
proc corners::figure_table {columns names} {
    variable missing
    set titles {}
    foreach column $columns {
        foreach point [dict get $column points] {
            lappend titles "[dict get $column title] ([dict get $point where])"
        }
    }
    set lines {}
    foreach name $names {
        set line [list "``$name``"]
        foreach column $columns {
            foreach point [dict get $column points] {
                if {[dict exists $point figures $name]} {
                    lappend line [join [dict get $point figures $name] {, }]
                } elseif {[dict get $point failed] ne ""} {
                    lappend line failed
                } else {
                    lappend line missing
                    lappend missing "$name at [dict get $column title] ([dict get $point where])"
                }
            }
        }
        lappend lines $line
    }
    return [list_table [list Figure {*}$titles] $lines]
}

# signoff's rows of the runs: the worst over a run's points and the status, one cell a column.
proc corners::row_table {columns} {
    set abouts {}
    foreach column $columns {
        foreach row [dict get $column rows] {
            if {[dict get $row about] ni $abouts} {
                lappend abouts [dict get $row about]
                set limits([dict get $row about]) [dict get $row limit]
            }
        }
    }
    if {![llength $abouts]} {
        return ""
    }
    set lines {}
    foreach about $abouts {
        set line [list $about $limits($about)]
        foreach column $columns {
            set cell ""
            foreach row [dict get $column rows] {
                if {[dict get $row about] eq $about} {
                    set cell [string trim "[dict get $row worst] [dict get $row status]"]
                }
            }
            lappend line $cell
        }
        lappend lines $line
    }
    return [list_table [list Row Limit {*}[lmap column $columns {dict get $column title}]] $lines]
}

proc corners::failures {columns} {
    set lines {}
    foreach column $columns {
        foreach point [dict get $column points] {
            if {[dict get $point failed] ne ""} {
                lappend lines [list [dict get $column title] [dict get $point where] [dict get $point failed] \
                                   "``[dict get $point log]``"]
            }
        }
    }
    if {![llength $lines]} {
        return ""
    }
    return "[heading {Failed runs} -][list_table {Run Where Reason Log} $lines]"
}

proc corners::provenance {folder} {
    variable root
    if {[catch {exec -ignorestderr git -C $root rev-parse --short HEAD} commit] ||
        [catch {exec -ignorestderr git -C $root status --porcelain --untracked-files=no} changed]} {
        fail "git cannot name the commit of $root"
    }
    if {[string trim $changed] ne ""} {
        append commit ", with uncommitted changes"
    }
    return ".. scripts/corners.tcl wrote this file from the signoff sim runs in $folder at commit $commit.\n\n"
}

proc corners::crossed_doc {folder} {
    variable crossings
    variable shown
    variable lane_rule
    set text [provenance $folder]
    append text [heading "Crossed corners" =]
    append text "The locked corners pair slow devices with a hot die and a low supply, and fast devices with a\
cold die and a high supply. We ran the ac and model benches once at the crossings that the\
specification's ranges also allow (supply 0.665 to 0.735 V, 0 to 105 C, resistors and capacitors\
20% either way), outside CI, and the lane at the worst two. Each crossing is a locked corner with\
some settings moved through ``signoff sim --at``. The locked corners are unchanged.\n\n"
    set lines {}
    dict for {name crossing} $crossings {
        lappend lines [list $name [dict get $crossing corner] [at_words [dict get $crossing at]]]
    }
    append text [list_table {Crossing Corner "Settings moved"} $lines]
    append text "Rows, limits and statuses are copied from the table that signoff wrote for each run, and\
figures are the values that the bench printed. A row that names a condition of its own (for\
example the boost row with resistors and capacitors 20% low) runs at it unless the crossing sets\
the same name, so some columns hold two points.\n\n"

    set all {}
    foreach runs {{ac model} lane} {
        foreach bench $runs {
            set columns {}
            foreach name [dict keys $crossings] {
                set out [file join $folder [expr {$bench eq "lane" ? "${name}_lane" : $name}]]
                if {$bench eq "lane" && ![file isdirectory $out]} {
                    continue
                }
                set rows [read_table [file join $out spec table.md]]
                lappend columns [column $name [point_folders $out $bench] 1 $rows]
            }
            append text [heading "Bench $bench" -]
            if {$bench eq "lane"} {
                append text "The lane ran at [join [lmap column $columns {dict get $column title}] { and }].\
Rule for the worst crossings: $lane_rule.\n\n"
            }
            append text [figure_table $columns [dict get $shown $bench]]
            lappend all {*}$columns
        }
        set rows [row_table $columns]
        if {$rows ne ""} {
            append text [heading "Rows of the [join $runs { and }] runs" -] $rows
        }
    }
    append text [failures $all]
    return [list $text $all]
}

proc corners::wire2_doc {folder reference} {
    variable benches
    variable shown
    variable locked
    set text [provenance $folder]
    append text [heading "Doubled wire loads" =]
    append text "Every local net of a block carries a wire load of 0.15 fF times the deck parameter wire. We\
ran the benches below with wire set to 2 through WURREL_WIRE, at each locked corner, and set\
their figures beside the same benches' figures at wire 1. The doubled load stands in for\
layout, because nothing analog is drawn.\n\n"
    if {$reference ne ""} {
        append text "The wire-1 figures come from the earlier run in ``$reference``.\n\n"
    }
    set one [expr {$reference eq "" ? [file join $folder wire1] : $reference}]
    set all {}
    foreach bench $benches {
        set columns {}
        foreach corner $locked {
            lappend columns [column "$corner, wire 1" [point_folders $one $bench $corner] 1]
            lappend columns [column "$corner, wire 2" [point_folders [file join $folder wire2] $bench $corner] 2]
        }
        append text [heading "Bench $bench" -] [figure_table $columns [dict get $shown $bench]]
        lappend all {*}$columns
    }
    append text [failures $all]
    return [list $text $all]
}

proc corners::write_doc {plan folder reference doc} {
    variable missing
    set missing {}
    if {$plan eq "wire2"} {
        lassign [wire2_doc $folder $reference] text columns
    } else {
        lassign [crossed_doc $folder] text columns
    }
    set handle [open $doc w]
    puts -nonewline $handle $text
    close $handle
    puts stderr "corners: wrote $doc"
    set status 0
    foreach column $columns {
        foreach point [dict get $column points] {
            if {[dict get $point failed] ne ""} {
                puts stderr "corners: [dict get $column title] ([dict get $point where]) failed:\
                             [dict get $point failed] (log [dict get $point log])"
                set status 1
            }
        }
    }
    if {[llength $missing]} {
        puts stderr "corners: figures missing from complete runs: [join $missing {, }]"
        set status 1
    }
    return $status
}

# COMMANDS

proc corners::crossed {arguments} {
    variable crossings
    variable crossed_lanes
    variable root
    set jobs [jobs [options $arguments {-jobs value}]]
    set folder [plan_folder crossed]
    file delete -force $folder
    dict for {name crossing} $crossings {
        simulate [file join $folder $name] 1 $jobs {ac model} [dict get $crossing corner] [dict get $crossing at]
    }
    foreach name [worst $folder $crossed_lanes] {
        set crossing [dict get $crossings $name]
        simulate [file join $folder ${name}_lane] 1 1 lane [dict get $crossing corner] [dict get $crossing at]
    }
    exit [write_doc crossed $folder "" [file join $root doc crossed.rst]]
}

proc corners::wire2 {arguments} {
    variable locked
    variable root
    set given [options $arguments {-jobs value -reference value -wire1 flag}]
    set jobs [jobs $given]
    set reference [option $given -reference ""]
    if {[dict exists $given -wire1] == ($reference ne "")} {
        fail "wire2 takes exactly one of -reference DIR (an earlier run at wire 1) and -wire1 (run wire 1 too)"
    }
    if {$reference ne "" && ![file isdirectory $reference]} {
        fail "the reference folder $reference is missing"
    }
    set folder [plan_folder wire2]
    file delete -force $folder
    set wires [expr {$reference eq "" ? {1 2} : {2}}]
    foreach wire $wires {
        simulate [file join $folder wire$wire] $wire $jobs {ac model lane} [join $locked ,] {}
    }
    exit [write_doc wire2 $folder $reference [file join $root doc wire2.rst]]
}

proc corners::table {arguments} {
    variable root
    set arguments [lassign $arguments plan]
    if {$plan ni {crossed wire2}} {
        fail "unknown plan '$plan'; the plans are crossed and wire2"
    }
    set given [options $arguments {-runs value -reference value -doc value}]
    set reference [option $given -reference ""]
    if {$reference ne "" && $plan ne "wire2"} {
        fail "-reference serves the wire2 plan alone"
    }
    set folder [option $given -runs [plan_folder $plan]]
    if {![file isdirectory $folder]} {
        fail "the run folder $folder is missing"
    }
    exit [write_doc $plan $folder $reference [option $given -doc [file join $root doc $plan.rst]]]
}

proc corners::main {arguments} {
    variable crossed_lanes
    set arguments [lassign $arguments command]
    switch -- $command {
        crossed {crossed $arguments}
        wire2 {wire2 $arguments}
        table {table $arguments}
        worst {
            set given [options $arguments {-runs value}]
            puts [join [worst [option $given -runs [plan_folder crossed]] $crossed_lanes] \n]
        }
        "" {usage}
        default {fail "unknown plan or command '$command'; the commands are crossed, wire2, table and worst"}
    }
}

corners::main $argv
