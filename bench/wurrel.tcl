source [file join [file dirname [info script]] lib.tcl]

set benches {ac model offset lane logic demux flow slicer}
set bench [lindex $argv 0]
if {[llength $argv] != 1 || $bench ni $benches} {
    wurrel::fail "usage: tclsh bench/wurrel.tcl BENCH, where BENCH is one of: $benches"
}
# Every bench file only defines procedures, and the lane runs the model's too.
foreach file [list {*}$benches steps] {
    set path [file join [file dirname [info script]] $file.tcl]
    if {![file readable $path]} {
        wurrel::fail "$path is missing"
    }
    source $path
}
wurrel::$bench
