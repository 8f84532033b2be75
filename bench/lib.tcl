namespace eval wurrel {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable python [file join $root build venv bin python]
}

proc wurrel::fail {message} {
    puts stderr "wurrel: $message"
    exit 1
}

# SIGNOFF CONTEXT

proc wurrel::given {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set, so this bench has no corner; run it through signoff"
    }
    return $::env($name)
}

proc wurrel::readable {name} {
    set path [given $name]
    if {![file readable $path]} {
        fail "$name names $path, which cannot be read"
    }
    return $path
}

proc wurrel::run_folder {} {
    set folder [given SIGNOFF_DIR]
    if {![file isdirectory $folder]} {
        fail "the run folder $folder does not exist"
    }
    return $folder
}

# The logic and flow benches have no corner. signoff still gives them a run folder, and outside
# signoff they run in build/BENCH/run.
proc wurrel::bench_folder {bench} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [run_folder]
    }
    set folder [file join $root build $bench run]
    file mkdir $folder
    return $folder
}

proc wurrel::corner {} {
    set name [given SIGNOFF_CORNER]
    foreach key {VDD TEMP PROCESS RSCALE CSCALE} {
        given SIGNOFF_$key
    }
    return $name
}

# DECKS

# A template is a plain ngspice deck; its @TOKENS@ are the run's paths and the
# bench's own values. A token left over is an error, never an empty string.
proc wurrel::deck {template name {tokens {}}} {
    variable root
    set source [file join $root bench decks $template.sp]
    if {![file readable $source]} {
        fail "deck template $source is missing"
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    set map [list @HEADER@ [readable SIGNOFF_HEADER] @NETLIST@ [readable SIGNOFF_NETLIST] \
                 @ROOT@ $root @WIRE@ [wire] @VDD@ [given SIGNOFF_VDD]]
    foreach {key value} $tokens {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        fail "deck $name: token $left has no value"
    }
    set path [file join [run_folder] $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc wurrel::wire {} {
    if {[info exists ::env(WURREL_WIRE)]} {
        if {![string is double -strict $::env(WURREL_WIRE)] || $::env(WURREL_WIRE) <= 0} {
            fail "WURREL_WIRE must be a positive number, not '$::env(WURREL_WIRE)'"
        }
        return $::env(WURREL_WIRE)
    }
    return 1
}

# NGSPICE

# ngspice can abort a run and still exit 0, so the log decides as much as the status.
proc wurrel::spice {deck} {
    return [spice_wait [spice_start $deck]]
}

# Independent runs can go at once, one ngspice process each: start them all, then wait for
# each in turn.
proc wurrel::spice_start {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {open [list |ngspice -b -o $log $deck 2>@1] r} channel]
    cd $here
    if {$status} {
        fail "ngspice could not start on [file tail $deck]: $channel"
    }
    return [list $channel $deck]
}

proc wurrel::spice_wait {run} {
    lassign $run channel deck
    set log [file rootname $deck].log
    set output [read $channel]
    set status [catch {close $channel} message]
    if {$status} {
        append output $message
    }
    if {![file readable $log]} {
        fail "ngspice wrote no log for $deck: $output"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|no such vector|unable to open|is not a valid|too (few|many) parameters|could not find|unknown (parameter|subckt|model)} $line]} {
            lappend bad [string trim $line]
        }
        if {[regexp -nocase {^\s*\S+\s+failed!?\s*$|measure.*failed} $line]} {
            lappend bad [string trim $line]
        }
    }
    if {[llength $bad]} {
        fail "ngspice run [file tail $deck] failed: [join [lrange $bad 0 3] {; }] (log $log)"
    }
    if {$status} {
        fail "ngspice run [file tail $deck] exited with an error: $output (log $log)"
    }
    return $log
}

# A data file that ngspice should have written, checked for presence and length.
proc wurrel::data {name {rows 2}} {
    set path [file join [run_folder] $name]
    if {![file readable $path]} {
        fail "ngspice did not write $name"
    }
    set handle [open $path]
    set count 0
    while {[gets $handle line] >= 0} {
        if {[string trim $line] ne ""} {
            incr count
        }
    }
    close $handle
    if {$count < $rows} {
        fail "$name has $count rows, fewer than $rows"
    }
    return $path
}

# CODES AND FIGURES

proc wurrel::code_bits {code count} {
    set bits {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

proc wurrel::boost_tokens {code} {
    set tokens {}
    foreach bit [code_bits $code 4] name {B0 B1 B2 B3} {
        lappend tokens $name $bit
    }
    return $tokens
}

proc wurrel::parse {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc wurrel::need {values name} {
    if {![dict exists $values $name]} {
        fail "the model printed no $name"
    }
    return [dict get $values $name]
}

# A binary of `make logic`.
proc wurrel::logic_binary {name} {
    variable root
    set binary [file join $root build logic $name]
    if {![file executable $binary]} {
        fail "$binary is missing; build it with `make logic`"
    }
    return $binary
}

# PYTHON

# Figures go to stdout as signoff reads them; anything else the model says goes to stderr.
proc wurrel::python {args} {
    variable python
    variable root
    if {![file executable $python]} {
        fail "no Python at $python; run make first"
    }
    set here [pwd]
    cd $root
    set status [catch {exec -ignorestderr $python {*}$args 2>@stderr} output]
    cd $here
    if {$status} {
        fail "python $args failed: $output"
    }
    return $output
}

proc wurrel::figures {text} {
    foreach line [split $text \n] {
        if {[regexp {^\s*[A-Za-z_]\w*\s*=\s*\S+} $line]} {
            puts $line
        } elseif {[string trim $line] ne ""} {
            puts stderr $line
        }
    }
}

# CPU TIME

# User and system time of this process and of every child it has waited for, from
# /proc/PID/stat (fields 14 to 17, in clock ticks of 1/100 s on Linux).
proc wurrel::cpu_minutes {} {
    set path /proc/[pid]/stat
    if {![file readable $path]} {
        fail "cannot read $path for the bench's CPU time"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    # The command name in parentheses may hold spaces, so count fields after its closing one.
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    set ticks 0
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is integer -strict $value]} {
            fail "unexpected field '$value' in $path"
        }
        incr ticks $value
    }
    return [format %.2f [expr {$ticks / 100.0 / 60.0}]]
}
