#!/usr/bin/env tclsh
package require csv
package require md5

namespace eval corners {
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
    variable crossed_benches {ac model}   ;# the shortest bench of every block, at every crossing
    variable crossed_lanes 2              ;# lane runs, at the worst crossings
    variable lane_rule [join {
        "a training that did not converge ranks worst, then the lowest model pd_margin_mv,"
        "in the order of the plan for a tie, and a crossing whose model run failed is left out"}]

    variable wire2_benches {ac model lane}
    variable wire2_load 2

    # FIGURES FOR THE DOCUMENTS

    # Every printed figure goes to results.csv, and these also go to the tables in doc/.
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

    # What the doubled wire loads are compared on, wire 1 beside wire 2.
    variable compared {
        ac {return_loss_db boost_code0_db boost_code1_db boost_code2_db boost_code3_db boost_code4_db
            boost_code5_db boost_code6_db boost_code7_db boost_code8_db boost_code9_db boost_code10_db
            boost_code11_db boost_code12_db boost_code13_db boost_code14_db boost_code15_db}
        model {pd_eye_mv pd_margin_mv main_cursor_mv first_post_cursor_mv boost_code tap_code level_code
            training_time_us}
        lane {eye_height_mv eye_width_ui tap_loop_delay_ps sample_delay_ps bit_errors model_eye_mv
            energy_pj_per_bit}
    }

    variable manifest_keys {plan run label bench corner at wire exit_status wall_minutes cpu_minutes
        commit changed tree_start tree_end chosen command}
    variable table_header {Row Limit Worst Unit Where Least Greatest Status}
    variable values_header {row where value unit netlist}
    variable csv_header {run bench label where wire kind name about value unit limit status file}
}

proc corners::fail {message} {
    puts stderr "corners: $message"
    exit 1
}

proc corners::usage {} {
    fail "usage:
  tclsh scripts/corners.tcl crossed \[-jobs N\] \[-benches ac,model,lane\] \[-crossings NAME,...\] \[-lane worst|none|NAME,NAME\]
  tclsh scripts/corners.tcl wire2 \[-jobs N\] \[-benches ac,model,lane\] \[-corners tt,ss,ff\] -reference DIR | -wire1
  tclsh scripts/corners.tcl table crossed|wire2 \[-runs DIR\] \[-reference DIR\] \[-csv FILE\] \[-doc FILE\]
  tclsh scripts/corners.tcl worst \[-runs DIR\]"
}

# FILES AND PATHS

proc corners::shown_path {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc corners::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "[shown_path $path] is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc corners::spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc corners::last_line {path} {
    if {![file readable $path]} {
        return ""
    }
    set lines [lmap line [split [slurp $path] \n] {expr {[string trim $line] eq "" ? [continue] : [string trim $line]}}]
    return [lindex $lines end]
}

proc corners::split_list {text} {
    return [lmap word [split $text ,] {expr {[string trim $word] eq "" ? [continue] : [string trim $word]}}]
}

# OPTIONS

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
    if {[dict exists $given $name]} {
        return [dict get $given $name]
    }
    return $default
}

proc corners::jobs {given} {
    set jobs [option $given -jobs 2]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 8} {
        fail "-jobs takes a whole number from 1 to 8, not '$jobs'"
    }
    return $jobs
}

proc corners::chosen_benches {given default} {
    variable benches
    set chosen [split_list [option $given -benches [join $default ,]]]
    if {![llength $chosen]} {
        fail "-benches names no bench"
    }
    foreach bench $chosen {
        if {$bench ni $default} {
            fail "unknown bench '$bench'; this plan runs: [join $default {, }]"
        }
    }
    return [lmap bench $benches {expr {$bench in $chosen ? $bench : [continue]}}]
}

proc corners::chosen_crossings {names} {
    variable crossings
    foreach name $names {
        if {![dict exists $crossings $name]} {
            fail "unknown crossing '$name'; the plan has: [join [dict keys $crossings] {, }]"
        }
    }
    return [lmap name [dict keys $crossings] {expr {$name in $names ? $name : [continue]}}]
}

proc corners::chosen_corners {names} {
    variable locked
    foreach name $names {
        if {$name ni $locked} {
            fail "unknown corner '$name'; the locked corners are: [join $locked {, }]"
        }
    }
    return [lmap name $locked {expr {$name in $names ? $name : [continue]}}]
}

# TREE STATE

proc corners::tree {} {
    variable root
    if {[catch {exec -ignorestderr git -C $root rev-parse --short HEAD} commit]} {
        fail "git cannot name the commit of $root: $commit"
    }
    if {[catch {exec -ignorestderr git -C $root status --porcelain} status]} {
        fail "git cannot read the state of $root: $status"
    }
    set changed [lmap line [split $status \n] {expr {[string trim $line] eq "" ? [continue] : [string range $line 3 end]}}]
    if {[llength $changed]} {
        append commit -dirty
    }
    return [list $commit $changed]
}

# A digest of every uncommitted change outside doc/, where this script writes. Other work goes
# on in the same tree, so a run compares the digest at its start and at its end.
proc corners::fingerprint {} {
    variable root
    set outside [list -- . :(exclude)doc]
    if {[catch {exec -ignorestderr git -C $root diff HEAD {*}$outside} text] ||
        [catch {exec -ignorestderr git -C $root ls-files --others --exclude-standard {*}$outside} untracked]} {
        fail "git cannot read the changes in $root"
    }
    foreach path [split $untracked \n] {
        set file [file join $root $path]
        if {$path ne "" && [file isfile $file]} {
            set handle [open $file rb]
            append text \n$path\n [read $handle]
            close $handle
        }
    }
    return [string range [::md5::md5 -hex $text] 0 11]
}

# RUNS

proc corners::at_words {at} {
    return [join [lmap {name value} $at {string cat $name = $value}]]
}

proc corners::run_spec {plan run label bench corner at wire chosen} {
    return [dict create plan $plan run $run label $label bench $bench corner $corner at $at wire $wire chosen $chosen]
}

proc corners::launch {spec folder} {
    variable config
    variable root
    set run [dict get $spec run]
    set out [file join $folder $run]
    foreach suffix {.run .log .time} {
        file delete -force $out$suffix
    }
    lassign [tree] commit changed
    set command [list signoff sim -j 1 $config [dict get $spec bench] --corner [dict get $spec corner]]
    foreach {name value} [dict get $spec at] {
        lappend command --at $name=$value
    }
    lappend command --out $out
    dict set spec command "WURREL_WIRE=[dict get $spec wire] [join $command]"
    dict set spec commit $commit
    dict set spec changed [join $changed]
    dict set spec tree_start [fingerprint]
    dict set spec started [clock milliseconds]

    set log [open $out.log w]
    set here [pwd]
    cd $root
    set pipe [open |[list /usr/bin/time -o $out.time -f "%e %U %S" env WURREL_WIRE=[dict get $spec wire] {*}$command 2>@1]]
    cd $here
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list corners::drain $pipe $log $out $spec]
    puts stderr "corners: started $run: [dict get $spec command]"
}

proc corners::drain {pipe log out spec} {
    variable finished
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            puts $log "corners: $message"
            set status -1
        }
    }
    close $log
    dict set spec exit_status $status
    lappend finished [list $out $spec]
}

# /usr/bin/time puts a note above its own line when the command exits non-zero.
proc corners::times {path} {
    set words [last_line $path]
    if {[llength $words] != 3 || ![string is double -strict [lindex $words 0]]} {
        return {}
    }
    lassign $words wall user system
    return [list [format %.2f [expr {$wall / 60.0}]] [format %.2f [expr {($user + $system) / 60.0}]]]
}

proc corners::write_manifest {out spec} {
    variable manifest_keys
    set times [times $out.time]
    if {![llength $times]} {
        set wall [format %.2f [expr {([clock milliseconds] - [dict get $spec started]) / 60000.0}]]
        set times [list $wall ""]
    }
    lassign $times wall cpu
    dict set spec wall_minutes $wall
    dict set spec cpu_minutes $cpu
    dict set spec tree_end [fingerprint]
    dict set spec at [at_words [dict get $spec at]]
    set text ""
    foreach key $manifest_keys {
        append text "$key = [dict get $spec $key]\n"
    }
    spill $out.run $text
    puts stderr "corners: finished [dict get $spec run], exit status [dict get $spec exit_status], $wall min wall, $cpu min CPU"
}

# Runs at most `jobs` at once. The loop ends after one completion a run.
proc corners::tools {} {
    if {![file executable /usr/bin/time] || [auto_execok signoff] eq "" || [auto_execok env] eq ""} {
        fail "the runs need /usr/bin/time, env and signoff on PATH"
    }
}

proc corners::run_all {specs folder jobs} {
    variable finished
    tools
    file mkdir $folder
    set finished {}
    set queue $specs
    set active 0
    for {set count 0} {$count < [llength $specs]} {incr count} {
        while {$active < $jobs && [llength $queue]} {
            set queue [lassign $queue spec]
            launch $spec $folder
            incr active
        }
        while {![llength $finished]} {
            vwait corners::finished
        }
        set finished [lassign $finished done]
        incr active -1
        write_manifest {*}$done
    }
}

# READING A RUN

proc corners::read_manifest {path} {
    variable manifest_keys
    set manifest {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = ?(.*)$} $line -> key value]} {
            fail "[shown_path $path]:$number: garbled line '$line'"
        }
        dict set manifest $key $value
    }
    foreach key $manifest_keys {
        if {![dict exists $manifest $key]} {
            fail "[shown_path $path] has no $key"
        }
    }
    if {![string is integer -strict [dict get $manifest exit_status]]} {
        fail "[shown_path $path]: exit_status '[dict get $manifest exit_status]' is not a number"
    }
    return $manifest
}

proc corners::cells {line path number} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        fail "[shown_path $path]:$number: not a table line"
    }
    set line [string map [list "\\|" \u0001] [string range $line 1 end-1]]
    return [lmap cell [split $line |] {string map [list \u0001 |] [string trim $cell]}]
}

proc corners::read_table {path} {
    variable table_header
    set lines [lmap line [split [slurp $path] \n] {expr {[string trim $line] eq "" ? [continue] : $line}}]
    if {[llength $lines] < 2 || [cells [lindex $lines 0] $path 1] ne $table_header} {
        fail "[shown_path $path]: the header is not | [join $table_header { | }] |"
    }
    if {![regexp {^\|(---\|){8}$} [string trim [lindex $lines 1]]]} {
        fail "[shown_path $path]:2: no separator line under the header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set row [cells $line $path $number]
        if {[llength $row] != 8} {
            fail "[shown_path $path]:$number: [llength $row] columns, not 8"
        }
        lassign $row about limit worst unit where least greatest status
        if {$about eq "" || $status eq "" || ($worst ne "" && ![string is double -strict $worst])} {
            fail "[shown_path $path]:$number: garbled row"
        }
        lappend rows [dict create about $about limit $limit worst $worst unit $unit status $status]
    }
    return $rows
}

proc corners::read_values {path} {
    variable values_header
    set lines [split [string trimright [slurp $path] \n] \n]
    if {[::csv::split [lindex $lines 0]] ne $values_header} {
        fail "[shown_path $path]: the header is not [join $values_header ,]"
    }
    set groups {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {::csv::split $line} fields] || [llength $fields] != 5} {
            fail "[shown_path $path]:$number: not five fields"
        }
        lassign $fields name where value unit netlist
        if {$name eq "" || $where eq "" || ![string is double -strict $value]} {
            fail "[shown_path $path]:$number: garbled line '$line'"
        }
        if {[llength $groups] && [lindex $groups end 0] eq $name} {
            lset groups end 2 [concat [lindex $groups end 2] [list [list $where $value]]]
        } elseif {$name in [lmap group $groups {lindex $group 0}]} {
            fail "[shown_path $path]:$number: the values of row $name are not together"
        } else {
            lappend groups [list $name $unit [list [list $where $value]]]
        }
    }
    return $groups
}

# signoff writes both files from one list of rows: a measured row has a line in the table and
# its values in values.csv, an unmeasured one a line alone. So the two are paired in order.
proc corners::read_rows {spec} {
    set table [read_table [file join $spec table.md]]
    set groups [read_values [file join $spec values.csv]]
    set measured [lmap row $table {expr {[dict get $row worst] eq "" ? [continue] : $row}}]
    if {[llength $measured] != [llength $groups]} {
        fail "[shown_path $spec]: table.md has [llength $measured] measured rows and values.csv [llength $groups]"
    }
    set rows {}
    foreach row $table {
        if {[dict get $row worst] eq ""} {
            lappend rows [dict merge $row {name "" where "" value ""}]
            continue
        }
        set groups [lassign $groups group]
        lassign $group name unit values
        set worst [dict get $row worst]
        set close [lmap pair $values {expr {abs([lindex $pair 1] - $worst) <= 1e-4 * abs($worst) + 1e-12 ? 1 : [continue]}}]
        if {$unit ne [dict get $row unit] || ![llength $close]} {
            fail "[shown_path $spec]: row $name of values.csv does not match its line in table.md"
        }
        foreach pair $values {
            lappend rows [dict merge $row [list name $name where [lindex $pair 0] value [lindex $pair 1]]]
        }
    }
    return $rows
}

# A name may be printed more than once (one line an aggressor), so each keeps a list.
proc corners::figures {path} {
    set figures {}
    foreach line [split [slurp $path] \n] {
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

proc corners::same_load {loads wire} {
    return [expr {[llength $loads] == 1 && [string is double -strict $wire] && [lindex $loads 0] == $wire}]
}

# The last two lines of a log that are not figures, each cut to a readable length.
proc corners::complaint {log} {
    set said {}
    foreach line [split [slurp $log] \n] {
        set line [string trim $line]
        if {$line ne "" && ![regexp {^[A-Za-z_]\w*\s*=\s*\S+$} $line]} {
            lappend said [expr {[string length $line] > 160 ? "[string range $line 0 156]..." : $line}]
        }
    }
    return [join [lrange $said end-1 end] " / "]
}

# Every wurrel bench prints cpu_minutes last, after its last simulation passed, so a point
# without it crashed or was stopped by signoff's time-out.
proc corners::read_point {folder bench wire} {
    set header [file join $folder header.spice]
    set log [file join $folder command.log]
    set where [string trim [string range [lindex [split [slurp $header] \n] 0] 1 end]]
    if {$where eq ""} {
        fail "[shown_path $header] names no corner on its first line"
    }
    set point [dict create bench $bench where $where folder $folder log $log complete 0 reason "" figures {}]
    if {![file readable $log]} {
        dict set point reason "no command.log"
        return $point
    }
    set figures [figures $log]
    dict set point figures $figures
    if {![dict exists $figures cpu_minutes]} {
        dict set point reason [complaint $log]
        if {[dict get $point reason] eq ""} {
            dict set point reason "the bench printed nothing"
        }
        return $point
    }
    set loads [wire_loads $folder]
    if {![same_load $loads $wire]} {
        dict set point reason "its decks carry wire loads '[join $loads {, }]', not $wire"
        return $point
    }
    dict set point complete 1
    return $point
}

proc corners::points {out bench wire} {
    set points {}
    foreach folder [glob -nocomplain -type d -directory [file join $out spec $bench] *] {
        lappend points [read_point $folder $bench $wire]
    }
    return [lsort -command corners::by_settings $points]
}

proc corners::by_settings {left right} {
    set order [expr {[llength [dict get $left where]] - [llength [dict get $right where]]}]
    if {$order == 0} {
        return [string compare [dict get $left where] [dict get $right where]]
    }
    return $order
}

proc corners::read_run {path} {
    set manifest [read_manifest $path]
    set out [file rootname $path]
    set log [shown_path $out.log]
    set run [dict merge $manifest [dict create folder $out rows {} points {} complete 0 reason "" log $log reference 0]]
    set status [dict get $manifest exit_status]
    if {$status ni {0 1}} {
        # signoff stopped before judging: a configuration error, a crash, or a signal
        dict set run reason "signoff exited with $status: [last_line $out.log]"
        return $run
    }
    if {![file isdirectory $out]} {
        fail "the run folder [shown_path $out] is missing"
    }
    dict set run rows [read_rows [file join $out spec]]
    set points [points $out [dict get $manifest bench] [dict get $manifest wire]]
    dict set run points $points
    if {![llength $points]} {
        dict set run reason "signoff left no run of bench [dict get $manifest bench]"
        return $run
    }
    foreach point $points {
        if {![dict get $point complete]} {
            set reason [dict get $point reason]
            if {[regexp {had not finished after [^;]*} [slurp $out.log] timed]} {
                set reason "timed out: $timed"
            }
            dict set run reason "[dict get $point where]: $reason"
            dict set run log [shown_path [dict get $point log]]
            return $run
        }
    }
    foreach row [dict get $run rows] {
        if {[string match "not measured*" [dict get $row status]]} {
            dict set run reason "row '[dict get $row about]' not measured"
            return $run
        }
    }
    dict set run complete 1
    return $run
}

proc corners::read_runs {folder plan} {
    if {![file isdirectory $folder]} {
        fail "the run folder [shown_path $folder] is missing"
    }
    set runs {}
    foreach path [lsort [glob -nocomplain -directory $folder *.run]] {
        set run [read_run $path]
        if {[dict get $run plan] ne $plan} {
            fail "[shown_path $path] belongs to plan [dict get $run plan], not $plan"
        }
        lappend runs $run
    }
    if {![llength $runs]} {
        fail "[shown_path $folder] holds no run of plan $plan"
    }
    return $runs
}

# A wire-1 figure of an earlier run: signoff's folder of one bench at one locked corner with no
# settings moved, found as DIR/spec/BENCH/CORNER or one level further down.
proc corners::reference {folder bench corner} {
    if {![file isdirectory $folder]} {
        fail "the reference folder [shown_path $folder] is missing"
    }
    set found {}
    foreach candidate [concat [glob -nocomplain -type d [file join $folder spec $bench $corner]] \
                           [glob -nocomplain -type d [file join $folder * spec $bench $corner]]] {
        set loads [wire_loads $candidate]
        if {![llength $loads] || [same_load $loads 1]} {
            lappend found $candidate
        }
    }
    if {[llength $found] != 1} {
        fail "[shown_path $folder] holds [llength $found] wire-1 runs of bench $bench at $corner, not one"
    }
    set point [read_point [lindex $found 0] $bench 1]
    set log [dict get $point log]
    set reason [expr {[dict get $point complete] ? "" : "[dict get $point where]: [dict get $point reason]"}]
    set cpu [expr {[dict exists $point figures cpu_minutes] ? [lindex [dict get $point figures cpu_minutes] end] : ""}]
    return [dict create plan wire2 run [shown_path [lindex $found 0]] label $corner bench $bench corner $corner \
                at "" wire 1 exit_status 0 wall_minutes "" cpu_minutes $cpu commit "" changed "" tree_start "" \
                tree_end "" chosen reference \
                command "" folder [lindex $found 0] rows {} points [list $point] complete [dict get $point complete] \
                reason $reason log [shown_path $log] reference 1]
}

# RESULTS TABLE

proc corners::status_of {run} {
    set status done
    if {![dict get $run complete]} {
        set status "failed: [dict get $run reason]"
    }
    if {[dict get $run tree_start] ne [dict get $run tree_end]} {
        append status " (the tree changed during the run)"
    }
    return $status
}

proc corners::records {runs} {
    variable csv_header
    set lines [list [::csv::join $csv_header]]
    foreach run $runs {
        set common [list [dict get $run run] [dict get $run bench] [dict get $run label]]
        set where [dict get $run corner]
        if {[llength [dict get $run points]]} {
            set where [dict get [lindex [dict get $run points] 0] where]
        }
        set status [status_of $run]
        foreach name {wall_minutes cpu_minutes} {
            lappend lines [::csv::join [list {*}$common $where [dict get $run wire] run $name "" \
                                            [dict get $run $name] min "" $status [dict get $run log]]]
        }
        set table [shown_path [file join [dict get $run folder] spec table.md]]
        foreach row [dict get $run rows] {
            lappend lines [::csv::join [list {*}$common [dict get $row where] [dict get $run wire] row \
                                            [dict get $row name] [dict get $row about] [dict get $row value] \
                                            [dict get $row unit] [dict get $row limit] [dict get $row status] $table]]
        }
        foreach point [dict get $run points] {
            set state [expr {[dict get $point complete] ? "printed" : "printed before the run failed"}]
            dict for {name values} [dict get $point figures] {
                foreach value $values {
                    lappend lines [::csv::join [list {*}$common [dict get $point where] [dict get $run wire] figure \
                                                    $name "" $value "" "" $state [shown_path [dict get $point log]]]]
                }
            }
        }
    }
    return [join $lines \n]\n
}

# DOCUMENTS

proc corners::list_table {header lines} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach line [linsert $lines 0 $header] {
        set first 1
        foreach cell $line {
            set lead [expr {$first ? "   * -" : "     -"}]
            append text [string trimright "$lead $cell"] \n
            set first 0
        }
    }
    return $text\n
}

proc corners::literal {text} {
    return "``$text``"
}

proc corners::state_word {status} {
    set word [lindex [split $status] 0]
    if {[string match "not measured*" $status]} {
        set word "not measured"
    }
    if {[string match "*(stretch)" $status]} {
        append word " (stretch)"
    }
    return $word
}

# One column a point of a run, in the order of the runs.
proc corners::columns {runs bench title} {
    set columns {}
    foreach run $runs {
        if {[dict get $run bench] ne $bench} {
            continue
        }
        set points [dict get $run points]
        if {![llength $points]} {
            lappend columns [dict create title [{*}$title $run ""] run $run point {}]
            continue
        }
        set main [dict get [lindex $points 0] where]
        foreach point $points {
            set extra [lmap word [dict get $point where] {expr {$word in $main ? [continue] : $word}}]
            lappend columns [dict create title [{*}$title $run [join $extra]] run $run point $point]
        }
    }
    return $columns
}

proc corners::figure_cell {column name} {
    variable missing
    set point [dict get $column point]
    if {$point ne {} && [dict exists $point figures $name]} {
        return [join [dict get $point figures $name] {, }]
    }
    if {![dict get $column run complete]} {
        return failed
    }
    lappend missing "$name of [dict get $column run run]"
    return missing
}

proc corners::figure_table {columns names} {
    set lines {}
    foreach name $names {
        lappend lines [list [literal $name] {*}[lmap column $columns {figure_cell $column $name}]]
    }
    return [list_table [list Figure {*}[lmap column $columns {dict get $column title}]] $lines]
}

proc corners::row_table {columns} {
    set columns [lmap column $columns {expr {[dict get $column run reference] ? [continue] : $column}}]
    set abouts {}
    foreach column $columns {
        foreach row [dict get $column run rows] {
            if {[dict get $row about] ni $abouts} {
                lappend abouts [dict get $row about]
                set limits([dict get $row about]) "[dict get $row limit] [dict get $row unit]"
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
            set point [dict get $column point]
            foreach row [dict get $column run rows] {
                if {[dict get $row about] ne $about} {
                    continue
                }
                if {[dict get $row value] eq ""} {
                    set cell [state_word [dict get $row status]]
                } elseif {$point ne {} && [dict get $row where] eq [dict get $point where]} {
                    set cell "[dict get $row value] [state_word [dict get $row status]]"
                }
            }
            lappend line $cell
        }
        lappend lines $line
    }
    return [list_table [list Row Limit {*}[lmap column $columns {dict get $column title}]] $lines]
}

proc corners::run_table {runs} {
    set lines {}
    foreach run $runs {
        set where [dict get $run corner]
        if {[llength [dict get $run points]]} {
            set where [join [lmap point [dict get $run points] {dict get $point where}] {; }]
        }
        set status [status_of $run]
        lappend lines [list [literal [dict get $run run]] [dict get $run bench] $where [dict get $run wire] $status \
                           [dict get $run wall_minutes] [dict get $run cpu_minutes] [literal [dict get $run log]]]
    }
    return [list_table {Run Bench Where Wire Status "Wall (min)" "CPU (min)" Log} $lines]
}

proc corners::provenance {runs folder} {
    set made [lmap run $runs {expr {[dict get $run reference] ? [continue] : $run}}]
    set commits {}
    foreach run $made {
        dict lappend commits [dict get $run commit] [dict get $run run]
    }
    set words {}
    dict for {commit names} $commits {
        lappend words "$commit ([join $names {, }])"
    }
    set line ".. scripts/corners.tcl wrote this file from the run folders in [shown_path $folder] at commit [join $words {; }]"
    set references [lmap run $runs {expr {[dict get $run reference] ? [dict get $run run] : [continue]}}]
    if {[llength $references]} {
        append line ", with wire-1 figures from [join $references {, }]"
    }
    return "$line.\n"
}

proc corners::changed_note {runs} {
    set changed {}
    foreach run $runs {
        foreach path [dict get $run changed] {
            if {$path ni $changed} {
                lappend changed $path
            }
        }
    }
    if {![llength $changed]} {
        return ""
    }
    return "The tree had uncommitted changes when these runs started, in [join [lmap path $changed {literal $path}] {, }].\n\n"
}

proc corners::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n\n"
}

proc corners::crossed_title {run extra} {
    set title [dict get $run label]
    if {$extra ne ""} {
        append title " at $extra"
    }
    return $title
}

proc corners::crossed_doc {runs folder} {
    variable crossings
    variable benches
    variable shown
    variable lane_rule
    set text [provenance $runs $folder]\n
    append text [heading "Crossed corners" =]
    append text "The locked corners pair slow devices with a hot die and a low supply, and fast devices with a\
cold die and a high supply. We ran each block's shortest bench once at the crossings that the\
specification's ranges also allow (supply 0.665 to 0.735 V, 0 to 105 C, resistors and capacitors\
20% either way), outside CI. Each crossing is a locked corner with some settings moved through\
``signoff sim --at``. The locked corners are unchanged.\n\n"
    set lines {}
    dict for {name crossing} $crossings {
        lappend lines [list $name [dict get $crossing corner] [at_words [dict get $crossing at]]]
    }
    append text [list_table {Crossing Corner "Settings moved"} $lines]
    append text "Rows and limits are copied from the table that signoff wrote for each run, and figures are\
the values that the bench printed. A row that names a condition of its own (for example the\
boost row with resistors and capacitors 20% low) runs at it unless the crossing sets the same\
name, so some runs hold two points.\n\n"
    append text [changed_note $runs]

    append text [heading Runs -]
    append text [run_table $runs]
    foreach bench $benches {
        set columns [columns $runs $bench corners::crossed_title]
        if {![llength $columns]} {
            continue
        }
        append text [heading "Bench $bench" -]
        if {$bench eq "lane"} {
            set reasons [lsort -unique [lmap run $runs {
                expr {[dict get $run bench] eq "lane" ? [dict get $run chosen] : [continue]}}]]
            append text "The lane ran at [join [lmap column $columns {dict get $column title}] { and }]\
([join $reasons {, }]). Rule for the worst crossings: $lane_rule.\n\n"
        }
        append text [row_table $columns]
        append text [figure_table $columns [dict get $shown $bench]]
    }
    return $text
}

proc corners::wire2_title {run extra} {
    set title "[dict get $run corner], wire [dict get $run wire]"
    if {$extra ne ""} {
        append title " at $extra"
    }
    return $title
}

proc corners::wire2_doc {runs folder} {
    variable benches
    variable compared
    variable shown
    variable locked
    set text [provenance $runs $folder]\n
    append text [heading "Doubled wire loads" =]
    append text "Every local net of a block carries a wire load of 0.15 fF times the deck parameter wire. We\
ran the benches below with wire set to 2 through WURREL_WIRE, at each locked corner, and set\
their figures beside the same benches' figures at wire 1. The doubled load stands in for\
layout, because nothing analog is drawn.\n\n"
    append text [changed_note $runs]

    # Wire 1 beside wire 2 at each corner
    set ordered {}
    foreach corner $locked {
        foreach wire {1 2} {
            foreach run $runs {
                if {[dict get $run corner] eq $corner && [dict get $run wire] == $wire} {
                    lappend ordered $run
                }
            }
        }
    }
    foreach bench $benches {
        set columns [columns $ordered $bench corners::wire2_title]
        if {![llength $columns]} {
            continue
        }
        append text [heading "Bench $bench" -]
        append text [figure_table $columns [dict get $compared $bench]]
        set rows [row_table $columns]
        if {$rows ne ""} {
            append text "Rows of the runs made here, from signoff's table of each run:\n\n" $rows
        }
        append text "Further figures:\n\n"
        set further [lmap name [dict get $shown $bench] {expr {$name in [dict get $compared $bench] ? [continue] : $name}}]
        append text [figure_table $columns $further]
    }
    append text [heading Runs -]
    append text [run_table $ordered]
    return $text
}

# PLAN ORDER

proc corners::ordered {runs plan} {
    variable crossings
    variable locked
    variable benches
    set labels [expr {$plan eq "crossed" ? [dict keys $crossings] : $locked}]
    set keyed {}
    foreach run $runs {
        set label [dict get $run label]
        if {$label ni $labels} {
            fail "run [dict get $run run] is at '$label', which plan $plan does not have"
        }
        if {[dict get $run bench] ni $benches} {
            fail "run [dict get $run run] is of bench '[dict get $run bench]', which plan $plan does not run"
        }
        lappend keyed [list [lsearch $labels $label] [lsearch $benches [dict get $run bench]] [dict get $run wire] $run]
    }
    set keyed [lsort -integer -index 0 [lsort -integer -index 1 [lsort -real -index 2 $keyed]]]
    return [lmap item $keyed {lindex $item 3}]
}

proc corners::write_tables {plan runs folder csv doc} {
    variable missing
    set missing {}
    set runs [ordered $runs $plan]
    spill $csv [records $runs]
    spill $doc [${plan}_doc $runs $folder]
    puts stderr "corners: wrote [shown_path $csv] and [shown_path $doc]"
    set status 0
    foreach run $runs {
        if {![dict get $run complete]} {
            puts stderr "corners: run [dict get $run run] failed: [dict get $run reason] (log [dict get $run log])"
            set status 1
        }
    }
    if {[llength $missing]} {
        puts stderr "corners: figures missing from complete runs: [join $missing {, }]"
        set status 1
    }
    return $status
}

# WORST CROSSINGS

proc corners::worst {runs count} {
    variable crossings
    set ranked {}
    set index 0
    foreach name [dict keys $crossings] {
        set found [lmap run $runs {expr {[dict get $run bench] eq "model" && [dict get $run label] eq $name ? $run : [continue]}}]
        if {[llength $found] != 1} {
            fail "the worst crossings need one model run at every crossing, and $name has [llength $found];\
                  run -benches model first or name the crossings with -lane"
        }
        set run [lindex $found 0]
        incr index
        if {![dict get $run complete]} {
            puts stderr "corners: $name is left out of the worst crossings, because its model run failed"
            continue
        }
        set figures [dict get [lindex [dict get $run points] 0] figures]
        foreach figure {converged pd_margin_mv} {
            if {![dict exists $figures $figure]} {
                fail "model run [dict get $run run] printed no $figure"
            }
        }
        set rank [expr {[lindex [dict get $figures converged] end] == 1 ? 1 : 0}]
        lappend ranked [list $rank [tcl::mathfunc::min {*}[dict get $figures pd_margin_mv]] $index $name]
    }
    set ranked [lsort -integer -index 0 [lsort -real -index 1 [lsort -integer -index 2 $ranked]]]
    return [lmap item [lrange $ranked 0 [expr {$count - 1}]] {lindex $item 3}]
}

# COMMANDS

proc corners::plan_folder {plan} {
    variable root
    return [file join $root build $plan]
}

proc corners::doc_path {plan} {
    variable root
    return [file join $root doc $plan.rst]
}

proc corners::crossed {arguments} {
    variable crossings
    variable crossed_benches
    variable crossed_lanes
    set given [options $arguments {-jobs value -benches value -crossings value -lane value}]
    set jobs [jobs $given]
    set benches [chosen_benches $given [list {*}$crossed_benches lane]]
    set names [chosen_crossings [split_list [option $given -crossings [join [dict keys $crossings] ,]]]]
    set lane [option $given -lane worst]
    if {[dict exists $given -lane] && "lane" ni $benches} {
        fail "-lane needs the lane among -benches"
    }
    if {$lane ni {worst none}} {
        set lanes [chosen_crossings [split_list $lane]]
        if {![llength $lanes]} {
            fail "-lane names no crossing"
        }
        set chosen "named on the command line"
    }
    tools
    set folder [file join [plan_folder crossed] runs]

    # A whole plan starts from an empty folder, so the tables hold no run of an earlier tree.
    if {![dict exists $given -benches] && ![dict exists $given -crossings]} {
        file delete -force $folder
    }
    set specs {}
    foreach name $names {
        set crossing [dict get $crossings $name]
        foreach bench $benches {
            if {$bench ne "lane"} {
                lappend specs [run_spec crossed ${name}_$bench $name $bench [dict get $crossing corner] \
                                   [dict get $crossing at] 1 plan]
            }
        }
    }
    if {[llength $specs]} {
        run_all $specs $folder $jobs
    }
    if {"lane" in $benches && $lane ne "none"} {
        if {$lane eq "worst"} {
            set lanes [worst [read_runs $folder crossed] $crossed_lanes]
            set chosen "the $crossed_lanes worst by the rule"
        }
        set specs {}
        foreach name $lanes {
            set crossing [dict get $crossings $name]
            lappend specs [run_spec crossed ${name}_lane $name lane [dict get $crossing corner] [dict get $crossing at] 1 $chosen]
        }
        run_all $specs $folder $jobs
    }
    set runs [read_runs $folder crossed]
    exit [write_tables crossed $runs $folder [file join [plan_folder crossed] results.csv] [doc_path crossed]]
}

proc corners::wire2 {arguments} {
    variable wire2_benches
    variable wire2_load
    variable locked
    set given [options $arguments {-jobs value -benches value -corners value -reference value -wire1 flag}]
    set jobs [jobs $given]
    set benches [chosen_benches $given $wire2_benches]
    set corners [chosen_corners [split_list [option $given -corners [join $locked ,]]]]
    set wire1 [dict exists $given -wire1]
    set reference [option $given -reference ""]
    if {$wire1 == ($reference ne "")} {
        fail "wire2 takes exactly one of -reference DIR (an earlier run at wire 1) and -wire1 (run wire 1 too)"
    }
    if {$reference ne "" && ![file isdirectory $reference]} {
        fail "the reference folder $reference is missing"
    }
    tools
    set folder [file join [plan_folder wire2] runs]

    if {![dict exists $given -benches] && ![dict exists $given -corners]} {
        file delete -force $folder
    }
    set specs {}
    foreach corner $corners {
        foreach bench $benches {
            set wires [expr {$wire1 ? [list 1 $wire2_load] : [list $wire2_load]}]
            foreach wire $wires {
                lappend specs [run_spec wire2 ${corner}_wire${wire}_$bench $corner $bench $corner {} $wire plan]
            }
        }
    }
    run_all $specs $folder $jobs
    set runs [read_runs $folder wire2]
    if {$reference ne ""} {
        set runs [with_reference $runs $reference]
    }
    exit [write_tables wire2 $runs $folder [file join [plan_folder wire2] results.csv] [doc_path wire2]]
}

proc corners::with_reference {runs reference} {
    if {[llength [lmap run $runs {expr {[dict get $run wire] == 1 ? $run : [continue]}}]]} {
        fail "the run folder already holds wire-1 runs, so -reference would give two of them"
    }
    set pairs {}
    foreach run $runs {
        set pair [list [dict get $run bench] [dict get $run corner]]
        if {$pair ni $pairs} {
            lappend pairs $pair
        }
    }
    foreach pair $pairs {
        lappend runs [reference $reference {*}$pair]
    }
    return $runs
}

proc corners::table {arguments} {
    set arguments [lassign $arguments plan]
    if {$plan ni {crossed wire2}} {
        fail "unknown plan '$plan'; the plans are crossed and wire2"
    }
    set given [options $arguments {-runs value -reference value -csv value -doc value}]
    set folder [option $given -runs [file join [plan_folder $plan] runs]]
    set runs [read_runs $folder $plan]
    if {[dict exists $given -reference]} {
        if {$plan ne "wire2"} {
            fail "-reference serves the wire2 plan alone"
        }
        set runs [with_reference $runs [dict get $given -reference]]
    }
    set csv [option $given -csv [file join [plan_folder $plan] results.csv]]
    set doc [option $given -doc [doc_path $plan]]
    exit [write_tables $plan $runs $folder $csv $doc]
}

proc corners::worst_command {arguments} {
    variable crossed_lanes
    set given [options $arguments {-runs value}]
    set folder [option $given -runs [file join [plan_folder crossed] runs]]
    puts [join [worst [read_runs $folder crossed] $crossed_lanes] \n]
}

proc corners::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        crossed {crossed $arguments}
        wire2 {wire2 $arguments}
        table {table $arguments}
        worst {worst_command $arguments}
        "" {usage}
        default {fail "unknown plan or command '$command'; the commands are crossed, wire2, table and worst"}
    }
}

corners::main $argv
