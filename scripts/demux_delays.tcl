#!/usr/bin/env tclsh

namespace eval demux_delays {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config signoff/wurrel.toml
    variable corners {tt ss ff}
    variable figures {clk_to_data_min_ps clk_to_data_max_ps rise_edge_distance_ps cpu_minutes}
    variable runs [file join build demux_delays]
    variable sdc [file join flow wurrel_dig demux_delays.sdc]
}

proc demux_delays::fail {message} {
    puts stderr "demux_delays: $message"
    exit 1
}

proc demux_delays::usage {} {
    fail "usage:
  tclsh scripts/demux_delays.tcl run \[-runs DIR\] \[-sdc FILE\]     the demux bench at tt, ss and ff, then the file
  tclsh scripts/demux_delays.tcl write \[-runs DIR\] \[-sdc FILE\]   the file from runs already made"
}

proc demux_delays::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc demux_delays::options {arguments} {
    variable root
    variable runs
    variable sdc
    set given [dict create -runs [file join $root $runs] -sdc [file join $root $sdc]]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option ni {-runs -sdc}} {
            fail "unknown option '$option'; the options are -runs and -sdc"
        }
        if {![llength $arguments]} {
            fail "$option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set given $option [file normalize $value]
    }
    return $given
}

# RUNS

# One signoff sim a corner, each in its own folder. The wire loads stay at 1, whatever the
# shell holds, because the flow is constrained at the loads of the schematic.
proc demux_delays::simulate {folder} {
    variable root
    variable config
    variable corners
    if {[auto_execok signoff] eq ""} {
        fail "signoff is not on PATH"
    }
    unset -nocomplain ::env(WURREL_WIRE)
    file mkdir $folder
    foreach corner $corners {
        set out [file join $folder $corner]
        file delete -force $out $out.log
        set command [list signoff sim -j 1 $config demux --corner $corner --out $out]
        puts stderr "demux_delays: [join $command]"
        set here [pwd]
        cd $root
        set status [catch {exec -ignorestderr {*}$command >& $out.log} message]
        cd $here
        if {$status} {
            fail "signoff sim failed at $corner: [string trim [lindex [split [slurp $out.log] \n] 0]] (log $out.log)"
        }
    }
}

# The figures of one corner's run, as the demux bench printed them.
proc demux_delays::read_run {folder corner} {
    variable figures
    set out [file join $folder $corner]
    set points [glob -nocomplain -type d -directory [file join $out spec demux] *]
    if {[llength $points] != 1} {
        fail "$out holds [llength $points] runs of the demux bench, not one; run `tclsh scripts/demux_delays.tcl run`"
    }
    set point [lindex $points 0]
    set header [file join $point header.spice]
    set first [string trim [lindex [split [slurp $header] \n] 0]]
    if {$first ne "* $corner"} {
        fail "$header is of '[string range $first 2 end]', not of corner $corner alone"
    }
    set deck [file join $point demux_delay.sp]
    if {![regexp -line {^\.param wire=(\S+) mismatch=0$} [slurp $deck] -> wire] ||
        ![string is double -strict $wire] || $wire != 1} {
        fail "$deck does not run at wire 1 without mismatch"
    }
    set log [file join $point command.log]
    set found {}
    set number 0
    foreach line [split [slurp $log] \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $figures} {
            continue
        }
        if {![string is double -strict $value]} {
            fail "$log:$number: $name is '$value', not a number"
        }
        if {[dict exists $found $name]} {
            fail "$log:$number: $name is printed twice"
        }
        dict set found $name $value
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            fail "$log has no $name, so the run at $corner did not finish"
        }
    }
    if {[dict get $found clk_to_data_min_ps] > [dict get $found clk_to_data_max_ps]} {
        fail "$log: clk_to_data_min_ps exceeds clk_to_data_max_ps"
    }
    return $found
}

# FILE

# Rounded outward to 0.1 ps. The small allowance keeps a figure printed as 7.20 at 7.2.
proc demux_delays::floor_tenth {value} {
    return [format %.1f [expr {floor($value * 10 + 1e-6) / 10.0}]]
}

proc demux_delays::ceil_tenth {value} {
    return [format %.1f [expr {ceil($value * 10 - 1e-6) / 10.0}]]
}

proc demux_delays::shown {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc demux_delays::text {measured folder} {
    variable corners
    variable config
    set least [tcl::mathfunc::min {*}[lmap corner $corners {dict get $measured $corner clk_to_data_min_ps}]]
    set most [tcl::mathfunc::max {*}[lmap corner $corners {dict get $measured $corner clk_to_data_max_ps}]]
    set text "# Generated by scripts/demux_delays.tcl (make demux-delays) from the demux bench; do not edit.\n"
    append text "# rx_demux changes d0..d7 and err after the falling edge of clk_1g5 by these delays (ps),\n"
    append text "# over every edge that the bench measures on each output, schematic at wire load 1, from\n"
    append text "# `signoff sim $config demux --corner CORNER --out [shown $folder]/CORNER`:\n"
    append text "#   corner  min     max\n"
    foreach corner $corners {
        append text [format "#   %-6s  %-6.2f  %.2f\n" $corner \
                         [dict get $measured $corner clk_to_data_min_ps] [dict get $measured $corner clk_to_data_max_ps]]
    }
    append text "# The least min and the greatest max, rounded outward to 0.1 ps.\n"
    append text "set demux_clk_to_data_min_ps [floor_tenth $least]\n"
    append text "set demux_clk_to_data_max_ps [ceil_tenth $most]\n"
    return $text
}

# Every corner is read before the file is touched, and the new text replaces it in one rename.
proc demux_delays::write {folder path} {
    variable corners
    if {![file isdirectory $folder]} {
        fail "the run folder $folder is missing; run `tclsh scripts/demux_delays.tcl run`"
    }
    set measured {}
    foreach corner $corners {
        dict set measured $corner [read_run $folder $corner]
    }
    set text [text $measured $folder]
    if {![file isdirectory [file dirname $path]]} {
        fail "the folder of $path is missing"
    }
    set temporary $path.new
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
    puts -nonewline $text
}

proc demux_delays::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        run {
            set given [options $arguments]
            simulate [dict get $given -runs]
            write [dict get $given -runs] [dict get $given -sdc]
        }
        write {
            set given [options $arguments]
            write [dict get $given -runs] [dict get $given -sdc]
        }
        "" {usage}
        default {fail "unknown command '$command'; the commands are run and write"}
    }
}

demux_delays::main $argv
