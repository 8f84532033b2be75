#!/usr/bin/env tclsh
# Usage: tclsh flow/run.tcl OUT [TARGET]

proc stop {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    stop "usage: tclsh flow/run.tcl OUT \[TARGET\]"
}
set out [file normalize [lindex $argv 0]]
set target [expr {[llength $argv] == 2 ? [lindex $argv 1] : "finish"}]
set design [file normalize [file join [file dirname [info script]] wurrel_dig]]

if {![info exists ::env(FLOW_HOME)] || ![file readable [file join $::env(FLOW_HOME) Makefile]]} {
    stop "FLOW_HOME does not name an ORFS flow folder"
}
foreach name {config.mk constraint.sdc demux_delays.sdc} {
    if {![file readable [file join $design $name]]} {
        stop "[file join $design $name] is missing"
    }
}
set root [file dirname [file dirname $design]]
if {[string first $root/ $out/] == 0 && [string first $root/build/ $out/] != 0} {
    stop "the run folder $out lies inside the project but outside build/"
}
set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 4}]
if {![string is integer -strict $cores] || $cores < 1} {
    stop "NUM_CORES must be a positive integer, not '$cores'"
}

# THREADS
# Only detailed routing runs on NUM_CORES threads. On two threads placement and the clock tree
# took up to 2.5 times the CPU and ran no faster, while the detailed router ran almost twice as
# fast for about 4% more CPU.
if {$target eq "finish"} {
    set steps [list grt 1 route $cores finish 1]
} else {
    set steps [list $target $cores]
}

# RUN
file mkdir $out
set ::env(WURREL_DEMUX_DELAYS) [file join $design demux_delays.sdc]
set log [file join $out flow.log]
close [open $log w]
cd $out
foreach {step threads} $steps {
    set status [catch {
        exec make -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $design config.mk] WORK_HOME=$out NUM_CORES=$threads \
            $step >>$log 2>@1
    } message]
    if {$status} {
        set handle [open $log]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        stop "the flow failed at '$step' ($message), log $log ends:\n[join [lrange $lines end-9 end] \n]"
    }
}
puts "flow: $target done in $out"
