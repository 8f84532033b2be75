# What the scripts that run a bench at several corners through `signoff sim` and write a file
# from its figures share: demux_delays.tcl and offset_fresh.tcl. A script sets runs::name to its
# own name for its messages, runs::root to the project's folder, and imports these procedures
# into its namespace.

namespace eval runs {
    variable name runs
    variable root [file normalize [file join [file dirname [info script]] ..]]
    namespace export fail slurp options shown figures header_corner replace
}

proc runs::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

proc runs::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Options of the form -name VALUE, each a path, over the defaults given as option -> path.
proc runs::options {arguments defaults} {
    set given $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![dict exists $defaults $option]} {
            fail "unknown option '$option'; the options are [join [dict keys $defaults] { and }]"
        }
        if {![llength $arguments]} {
            fail "$option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set given $option [file normalize $value]
    }
    return $given
}

# A path inside the project as the project names it, any other as it is.
proc runs::shown {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# The named figures that a bench printed as `name = value` lines in its log, each a number
# printed once. A missing one means the run stopped short.
proc runs::figures {log names corner} {
    set found {}
    set number 0
    foreach line [split [slurp $log] \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> figure value] || $figure ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            fail "$log:$number: $figure is '$value', not a number"
        }
        if {[dict exists $found $figure]} {
            fail "$log:$number: $figure is printed twice"
        }
        dict set found $figure $value
    }
    foreach figure $names {
        if {![dict exists $found $figure]} {
            fail "$log has no $figure, so the run at $corner did not finish"
        }
    }
    return $found
}

# The one run folder of a bench under a corner's signoff output, checked to be of that corner
# alone.
proc runs::header_corner {out bench corner} {
    variable name
    set points [glob -nocomplain -type d -directory [file join $out spec $bench] *]
    if {[llength $points] != 1} {
        fail "$out holds [llength $points] runs of the $bench bench, not one; run `tclsh scripts/$name.tcl run`"
    }
    set point [lindex $points 0]
    set header [file join $point header.spice]
    set first [string trim [lindex [split [slurp $header] \n] 0]]
    if {$first ne "* $corner"} {
        fail "$header is of '[string range $first 2 end]', not of corner $corner alone"
    }
    return $point
}

# The new text replaces the file in one rename, so a failed write leaves the old file whole.
proc runs::replace {path text} {
    if {![file isdirectory [file dirname $path]]} {
        fail "the folder of $path is missing"
    }
    set temporary $path.new
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

# Every corner is read before the file is touched. NS is the script's namespace, which gives the
# corners and the procedures read_run and text.
proc runs::write {ns folder path} {
    variable name
    if {![file isdirectory $folder]} {
        fail "the run folder $folder is missing; run `tclsh scripts/$name.tcl run`"
    }
    set measured {}
    foreach corner [set ${ns}::corners] {
        dict set measured $corner [${ns}::read_run $folder $corner]
    }
    set text [${ns}::text $measured $folder]
    replace $path $text
    puts -nonewline $text
}

# The commands run (the bench at every corner, then the file) and write (the file from runs
# already made). OUTPUT is the option that names the file.
proc runs::main {ns arguments output} {
    set arguments [lassign $arguments command]
    switch -- $command {
        run - write {
            set given [${ns}::options $arguments]
            if {$command eq "run"} {
                ${ns}::simulate [dict get $given -runs]
            }
            write $ns [dict get $given -runs] [dict get $given $output]
        }
        "" {${ns}::usage}
        default {fail "unknown command '$command'; the commands are run and write"}
    }
}
