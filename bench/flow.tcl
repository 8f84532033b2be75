proc wurrel::flow {} {
    variable root
    set folder [bench_folder flow]
    set work [file join $folder orfs]

    # FLOW
    if {[catch {exec -ignorestderr tclsh [file join $root flow run.tcl] $work 2>@stderr} message]} {
        fail "the flow did not finish: $message"
    }
    set results [file join $work results asap7 wurrel_dig base]
    foreach name {6_final.odb 6_final.spef} {
        if {![file readable [file join $results $name]]} {
            fail "the flow wrote no $name in $results"
        }
    }
    set violations [flow_route_violations $work]

    # TIMING
    # One corner is loaded in each session, because a generated clock's latency mixes the
    # corners of a session that holds both.
    set runs {}
    foreach corner {slow fast} {
        lappend runs $corner [flow_timing_start $folder $corner $results]
    }
    set figures [dict create]
    foreach {corner run} $runs {
        dict set figures $corner [flow_timing_wait $corner $run]
    }

    set slow [dict get $figures slow]
    set fast [dict get $figures fast]
    foreach name {clk_1g5_period_ns clk_word_period_ns} {
        if {[dict get $slow $name] != [dict get $fast $name]} {
            fail "$name differs between the corners: [dict get $slow $name] and [dict get $fast $name]"
        }
    }
    set derate [tcl::mathfunc::min [dict get $slow derate_late_pct] [dict get $slow derate_early_pct] \
                    [dict get $fast derate_late_pct] [dict get $fast derate_early_pct]]
    set unconstrained [tcl::mathfunc::max [dict get $slow unconstrained_endpoints] \
                           [dict get $fast unconstrained_endpoints]]
    set unannotated [tcl::mathfunc::max [dict get $slow unannotated_nets] [dict get $fast unannotated_nets]]

    puts "route_violations = $violations"
    puts "derate_pct = [format %.2f $derate]"
    puts "clk_1g5_period_ns = [dict get $slow clk_1g5_period_ns]"
    puts "clk_word_period_ns = [dict get $slow clk_word_period_ns]"
    puts "setup_slack_slow_ns = [dict get $slow setup_slack_ns]"
    puts "hold_slack_slow_ns = [dict get $slow hold_slack_ns]"
    puts "setup_slack_fast_ns = [dict get $fast setup_slack_ns]"
    puts "hold_slack_fast_ns = [dict get $fast hold_slack_ns]"
    puts "unconstrained_endpoints = $unconstrained"
    puts "unannotated_nets = $unannotated"
    puts "code_path_ps = [flow_code_path $folder $results]"
    puts "cpu_minutes = [cpu_minutes]"

    # The slacks above leave out what no check reaches, so either count fails the bench.
    if {$unconstrained > 0} {
        fail "$unconstrained endpoints have no timing check (reports in $folder)"
    }
    if {$unannotated > 0} {
        fail "$unannotated driven nets have no parasitics from the routed design"
    }
}

# CODE PATH

# The latest arrival at a code pin after the clk_1g5_i edge that launches it, routed, at the
# slow corner, in ps. It takes in the divider and the clk_word tree, because the harness
# counts a code's latency from the clk_1g5 edge on which clk_word rises.
proc wurrel::flow_code_path {folder results} {
    variable root
    set libraries [flow_libraries WC_NLDM_LIB_FILES [file join $folder orfs]]
    set script [file join $folder code_path.tcl]
    set handle [open $script w]
    puts $handle [list foreach path $libraries {read_liberty $path}]
    puts $handle [list read_db [file join $results 6_final.odb]]
    puts $handle [list set ::env(WURREL_DEMUX_DELAYS) [file join $root flow wurrel_dig demux_delays.sdc]]
    puts $handle [list read_sdc [file join $root flow wurrel_dig constraint.sdc]]
    puts $handle [list read_spef [file join $results 6_final.spef]]
    puts $handle {set_propagated_clock [all_clocks]
set latest {}
foreach port [get_ports {b_o[*] t_o[*] l_o[*] re_o[*] ro_o[*] rx_o[*] cal_o}] {
    set end [lindex [find_timing_paths -path_delay max -to $port] 0]
    if {$end eq ""} {
        error "no timed path to [get_full_name $port]"
    }
    lappend latest [$end data_arrival_time]
}
# b 4, t 6, l 6, the three 7-bit trims and cal
if {[llength $latest] != 38} {
    error "[llength $latest] code pins, expected 38"
}
puts "code_path: [format %.1f [expr {[tcl::mathfunc::max {*}$latest] * 1e12}]]"}
    close $handle
    set log [file join $folder code_path.log]
    if {[catch {exec -ignorestderr openroad -no_init -no_splash -threads 1 -exit $script >& $log} message]} {
        fail "the code path run failed: $message (log $log)"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {[regexp -line {^\s*(\[ERROR [A-Z]+-\d+\].*|Error:.*)$} $output -> line]} {
        fail "the code path run reported: $line (log $log)"
    }
    if {[regexp -all -line {^code_path: } $output] != 1 ||
        ![regexp -line {^code_path: (\S+)$} $output -> value] || ![string is double -strict $value] ||
        $value <= 0 || $value >= 2666.7} {
        fail "the code path run printed no single arrival within a clk_word period (log $log)"
    }
    return $value
}

# ROUTE

# The router's own count of its last iteration, checked against its report.
proc wurrel::flow_route_violations {work} {
    set metrics [file join $work logs asap7 wurrel_dig base 5_2_route.json]
    set report [file join $work reports asap7 wurrel_dig base 5_route_drc.rpt]
    foreach path [list $metrics $report] {
        if {![file readable $path]} {
            fail "the router wrote no [file tail $path] ($path)"
        }
    }
    set handle [open $metrics]
    set text [read $handle]
    close $handle
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $text -> count]} {
        fail "$metrics holds no detailedroute__route__drc_errors"
    }
    set handle [open $report]
    set text [read $handle]
    close $handle
    set listed [regexp -all -line {^\s*violation type:} $text]
    if {$listed != $count} {
        fail "the router counts $count violations but its report lists $listed ($report)"
    }
    return $count
}

# TIMING

proc wurrel::flow_timing_start {folder corner results} {
    variable root
    set key [dict get {slow WC_NLDM_LIB_FILES fast BC_NLDM_LIB_FILES} $corner]
    set libraries [flow_libraries $key [file join $folder orfs]]
    set script [file join $folder timing_$corner.tcl]
    set map [list @LIBRARIES@ [list $libraries] @ODB@ [list [file join $results 6_final.odb]] \
                 @SPEF@ [list [file join $results 6_final.spef]] \
                 @SDC@ [list [file join $root flow wurrel_dig constraint.sdc]] \
                 @DELAYS@ [list [file join $root flow wurrel_dig demux_delays.sdc]] \
                 @REPORTS@ [list [file join $folder timing_$corner]]]
    set handle [open $script w]
    puts -nonewline $handle [string map $map [flow_timing_script]]
    close $handle
    file mkdir [file join $folder timing_$corner]

    set log [file join $folder timing_$corner.log]
    set status [catch {open [list |openroad -no_init -no_splash -threads 1 -exit $script 2>@1] r} channel]
    if {$status} {
        fail "openroad could not start on $script: $channel"
    }
    return [list $channel $log]
}

proc wurrel::flow_timing_wait {corner run} {
    lassign $run channel log
    set output [read $channel]
    set status [catch {close $channel} message]
    set handle [open $log w]
    puts -nonewline $handle $output
    close $handle
    if {$status} {
        fail "the $corner timing run failed: $message (log $log)"
    }
    if {[regexp -line {^\s*(\[ERROR [A-Z]+-\d+\].*|Error:.*)$} $output -> line]} {
        fail "the $corner timing run reported: $line (log $log)"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[string match "timing: *" $line]} {
            if {![regexp {^timing: ([a-z_0-9]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
                fail "the $corner timing run printed an unreadable line '$line' (log $log)"
            }
            dict set figures $name $value
        }
    }
    foreach name {clk_1g5_period_ns clk_word_period_ns setup_slack_ns hold_slack_ns
                  derate_late_pct derate_early_pct unconstrained_endpoints unannotated_nets} {
        if {![dict exists $figures $name]} {
            fail "the $corner timing run printed no $name (log $log)"
        }
    }
    return $figures
}

# The Liberty files of one of the platform's corner lists, asked of the flow's own make
# variables so that the bench and the flow read the same files.
proc wurrel::flow_libraries {key work} {
    variable root
    set config [file join $root flow wurrel_dig config.mk]
    if {![info exists ::env(FLOW_HOME)]} {
        fail "FLOW_HOME is not set"
    }
    set status [catch {
        exec make -s -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
            WORK_HOME=$work print-$key 2>@1
    } output]
    if {$status || ![regexp -line "^$key: (.+)$" $output -> files]} {
        fail "the flow gave no $key: $output"
    }
    set files [regexp -all -inline {\S+} $files]
    if {![llength $files]} {
        fail "$key is empty"
    }
    foreach path $files {
        if {![file readable $path]} {
            fail "$key names $path, which cannot be read"
        }
    }
    return $files
}

# Figures go out as 'timing: NAME = VALUE'. Slacks are the worst of every check of their
# kind (setup, recovery, the reset's delay bounds and output budgets; hold and removal).
# The derate is measured as the least stretch of the worst register paths' arrivals against
# the same paths with the derate taken away, so that it is the one the timer applied.
proc wurrel::flow_timing_script {} {
    return {foreach path @LIBRARIES@ {
    read_liberty $path
}
read_db @ODB@
set ::env(WURREL_DEMUX_DELAYS) @DELAYS@
read_sdc @SDC@
read_spef @SPEF@
set_propagated_clock [all_clocks]
set reports @REPORTS@

proc figure {name value} {
    puts "timing: $name = $value"
}

proc ns {seconds} {
    if {abs($seconds) > 1e-6} {
        error "no timed path (slack $seconds s)"
    }
    return [format %.4f [expr {$seconds * 1e9}]]
}

# SLACK
figure setup_slack_ns [ns [sta::worst_slack_cmd max]]
figure hold_slack_ns [ns [sta::worst_slack_cmd min]]
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 2 > [file join $reports setup.rpt]
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 2 > [file join $reports hold.rpt]
report_clock_latency > [file join $reports latency.rpt]

# PERIODS
# The generated clock's period is known once the timing is updated.
set time_unit [sta::unit_scale time]
foreach clock {clk_1g5 clk_word} {
    set period [get_property [get_clocks $clock] period]
    if {$period <= 0} {
        error "$clock has no period"
    }
    figure ${clock}_period_ns [format %.6f [expr {$period * $time_unit * 1e9}]]
}

# COVERAGE
check_setup -verbose > [file join $reports check_setup.rpt]
check_setup -unconstrained_endpoints > [file join $reports unconstrained.rpt]
set handle [open [file join $reports unconstrained.rpt]]
set text [read $handle]
close $handle
set unconstrained 0
if {[regexp {There (?:is|are) (\d+) unconstrained endpoints?} $text -> count]} {
    set unconstrained $count
} elseif {[string trim $text] ne ""} {
    error "unread check_setup output: $text"
}
figure unconstrained_endpoints $unconstrained

# Dangling adder outputs and the tree's dummy loads drive no pin, so only nets with a load count.
report_parasitic_annotation -report_unannotated > [file join $reports annotation.rpt]
set handle [open [file join $reports annotation.rpt]]
set lines [split [read $handle] \n]
close $handle
set unannotated 0
set listed 0
set found 0
foreach line $lines {
    if {[regexp {Found (\d+) unannotated drivers} $line -> count]} {
        set listed 1
        set found 1
        continue
    }
    if {[regexp {partially unannotated} $line]} {
        set listed 0
        continue
    }
    set name [string trim $line]
    if {!$listed || $name eq ""} {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
        incr unannotated
    }
}
if {!$found} {
    error "unread parasitic annotation report"
}
figure unannotated_nets $unannotated

# DERATE
# Filtered searches (-from, -through) crash on this generated clock, so the paths are found
# unfiltered and matched again by their endpoint.
proc arrivals {min_max} {
    set arrivals {}
    foreach end [find_timing_paths -path_delay $min_max -group_path_count 20 -endpoint_path_count 1 \
                     -sort_by_slack] {
        set start [get_property $end startpoint]
        if {![$end is_check] || [$end is_path_delay] || [get_property $start is_port]} {
            continue
        }
        lappend arrivals [list $start [get_property $end endpoint] [$end data_arrival_time]]
    }
    return $arrivals
}

proc stretch {min_max derated} {
    set ratios {}
    foreach item $derated {
        lassign $item start pin arrival
        set end [lindex [find_timing_paths -path_delay $min_max -to $pin] 0]
        if {$end ne "" && [get_property $end startpoint] eq $start} {
            lappend ratios [expr {$arrival / [$end data_arrival_time]}]
        }
    }
    if {![llength $ratios]} {
        error "no register path to measure the $min_max derate on"
    }
    return $ratios
}

set late [arrivals max]
set early [arrivals min]
unset_timing_derate
set ratios [stretch max $late]
figure derate_late_pct [format %.3f [expr {([tcl::mathfunc::min {*}$ratios] - 1.0) * 100.0}]]
set ratios [stretch min $early]
figure derate_early_pct [format %.3f [expr {(1.0 - [tcl::mathfunc::max {*}$ratios]) * 100.0}]]
}
}
