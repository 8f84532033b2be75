#!/usr/bin/env tclsh

source [file join [file dirname [info script]] runs.tcl]
set runs::name offset_fresh

namespace eval offset_fresh {
    namespace import ::runs::*
    variable root $::runs::root
    variable config signoff/wurrel.toml
    variable corners {ss tt}
    variable seeds {501 502 503 504 505 506 507 508 509 510 511 512 513 514 515 516 517 518 519 520}
    variable figures {
        offset_samples offset_sigma_mv offset_residual_mv offset_residual_even_mv offset_residual_odd_mv
        offset_residual_error_mv offset_residual_seed cal_timeouts trim_reach_mv trim_step_max_mv
        trim_gain_min trim_gain_max trim_cover_ratio cpu_minutes
    }
    variable runs [file join build offset_fresh]
    variable page [file join doc offset_fresh.rst]
}

proc offset_fresh::usage {} {
    fail "usage:
  tclsh scripts/offset_fresh.tcl run \[-runs DIR\] \[-page FILE\]     the offset bench at ss and tt on seeds 501 to 520, then the page
  tclsh scripts/offset_fresh.tcl write \[-runs DIR\] \[-page FILE\]   the page from runs already made"
}

proc offset_fresh::options {arguments} {
    variable root
    variable runs
    variable page
    return [runs::options $arguments [dict create -runs [file join $root $runs] -page [file join $root $page]]]
}

# The commit the runs start from, and whether the tree differs from it.
proc offset_fresh::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        fail "cannot read the commit of $root: $head"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        fail "cannot read the state of $root: $changes"
    }
    return [list $head [expr {[string trim $changes] ne ""}]]
}

# RUNS

# Both corners run at once, each in its own folder, at wire 1.
proc offset_fresh::simulate {folder} {
    variable root
    variable config
    variable corners
    variable seeds
    if {[auto_execok signoff] eq ""} {
        fail "signoff is not on PATH"
    }
    unset -nocomplain ::env(WURREL_WIRE)
    set ::env(WURREL_OFFSET_SEEDS) [join $seeds " "]
    file mkdir $folder
    lassign [commit] head changed
    set handle [open [file join $folder commit.txt] w]
    puts $handle "$head $changed"
    close $handle

    set here [pwd]
    cd $root
    set runs {}
    foreach corner $corners {
        set out [file join $folder $corner]
        file delete -force $out $out.log
        set command [list signoff sim -j 1 $config offset --corner $corner --out $out]
        puts stderr "offset_fresh: WURREL_OFFSET_SEEDS='$::env(WURREL_OFFSET_SEEDS)' [join $command]"
        lappend runs $corner [open [list | {*}$command 2>@1] r]
    }
    cd $here
    set failed {}
    foreach {corner channel} $runs {
        set output [read $channel]
        set status [catch {close $channel}]
        set handle [open [file join $folder $corner.log] w]
        puts -nonewline $handle $output
        close $handle
        if {$status} {
            lappend failed $corner
        }
    }
    # signoff sim also exits non-zero on a missed row, which is a result here. A run that
    # stopped short is caught when its figures are read.
    if {[llength $failed]} {
        puts stderr "offset_fresh: signoff sim exited non-zero at [join $failed {, }] (logs in $folder)"
    }
}

# The figures of one corner's run as the offset bench printed them, and its worst residual line.
proc offset_fresh::read_run {folder corner} {
    variable figures
    variable seeds
    set point [header_corner [file join $folder $corner] offset $corner]
    foreach seed $seeds {
        if {![file isfile [file join $point header_seed$seed.spice]]} {
            fail "$point drew no sample of seed $seed"
        }
    }
    set log [file join $point command.log]
    set found [figures $log $figures $corner]
    if {[dict get $found offset_samples] != [llength $seeds]} {
        fail "$log: [dict get $found offset_samples] samples, not [llength $seeds]"
    }
    set worst {}
    foreach line [split [slurp $log] \n] {
        regexp {^worst residual: (.*)$} [string trim $line] -> worst
    }
    if {$worst eq ""} {
        fail "$log names no worst residual"
    }
    dict set found worst $worst
    return $found
}

# PAGE

proc offset_fresh::row {label values} {
    set lines [list "   * - $label"]
    foreach value $values {
        lappend lines "     - $value"
    }
    return [join $lines \n]
}

proc offset_fresh::text {measured folder} {
    variable corners
    variable seeds
    lassign [split [string trim [slurp [file join $folder commit.txt]]]] head changed
    set state [expr {$changed ? ", with uncommitted changes" : ""}]
    set text ".. scripts/offset_fresh.tcl wrote this file from the signoff sim runs in [shown $folder] at commit $head$state.\n\n"
    append text "Offset run on fresh seeds\n=========================\n\n"
    append text "The offset bench ran at [join $corners { and }] on mismatch seeds [lindex $seeds 0] to [lindex $seeds end]\
instead of its own 1 to 20 (``WURREL_OFFSET_SEEDS``, ``make offset-fresh``), on commit $head$state. No\
recorded run of the project drew these seeds before, and the trims were not designed on them.\
Figures are the values that the bench printed.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text [row Figure $corners]\n
    foreach {label name format} {
        "Samples" offset_samples %d
        "Path offset sigma before trim" offset_sigma_mv "%.1f mV"
        "Worst residual after trim (specification's limit 10 mV)" offset_residual_mv "%.2f mV"
        "Worst residual, even slicers" offset_residual_even_mv "%.2f mV"
        "Worst residual, odd slicers" offset_residual_odd_mv "%.2f mV"
        "Worst residual, error slicers" offset_residual_error_mv "%.2f mV"
        "Seed of the worst residual" offset_residual_seed %d
        "Calibration time-outs" cal_timeouts %d
        "Trim gain of the samples against nominal, least" trim_gain_min %.3f
        "Trim gain of the samples against nominal, most" trim_gain_max %.3f
        "Weakest sample's trim reach" trim_reach_mv "%.1f mV"
        "Weakest sample's trim reach against four sigma" trim_cover_ratio %.3f
        "Largest trim step with a sample's own gain" trim_step_max_mv "%.2f mV"
        "CPU minutes" cpu_minutes %.1f
    } {
        set values [lmap corner $corners {format $format [dict get $measured $corner $name]}]
        append text [row $label $values]\n
    }
    append text "\nThe worst residual of each run, as the bench's log gives it, against the 10 mV limit of the\
specification:\n\n"
    foreach corner $corners {
        set residual [dict get $measured $corner offset_residual_mv]
        set verdict [expr {$residual <= 10 ? "met" : "missed"}]
        append text "- $corner, $verdict: [dict get $measured $corner worst]\n"
    }
    return $text
}

runs::main offset_fresh $argv -page
