source [file join [file dirname [info script]] lib.tcl]

set benches {ac lane}
set bench [lindex $argv 0]
if {[llength $argv] != 1 || $bench ni $benches} {
    wurrel::fail "usage: tclsh bench/wurrel.tcl BENCH, where BENCH is one of: $benches"
}
source [file join [file dirname [info script]] $bench.tcl]
wurrel::$bench
