proc wurrel::logic {} {
    variable root
    set train [logic_binary wurrel_train]
    set cases [lsort [glob -nocomplain -directory [file join $root tests cases logic] *.case]]
    if {![llength $cases]} {
        fail "no cases in tests/cases/logic"
    }
    set folder [bench_folder logic]

    # CASES
    set checks 0
    set failures 0
    set flagged 0
    foreach path $cases {
        set name [file rootname [file tail $path]]
        set expects [logic_expects $path]
        if {![llength $expects]} {
            fail "$path has no expect lines"
        }
        incr checks [expr {[llength $expects] / 3 + 1}]
        if {[catch {exec -ignorestderr $train --table $path} output]} {
            puts stderr "logic: $name: wurrel_train failed: $output"
            incr failures [expr {[llength $expects] / 3 + 1}]
            continue
        }
        set handle [open [file join $folder $name.out] w]
        puts $handle $output
        close $handle

        set figures [dict create]
        foreach line [split $output \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> key value]} {
                dict set figures $key $value
            }
        }
        set missed {}
        foreach {key low high} $expects {
            if {![dict exists $figures $key]} {
                lappend missed "$key not printed"
                continue
            }
            set value [dict get $figures $key]
            if {![string is double -strict $value] || $value < $low || $value > $high} {
                lappend missed "$key = $value outside $low..$high"
            }
        }
        incr failures [llength $missed]
        if {[llength $missed]} {
            puts stderr "logic: $name: FAIL: [join $missed {; }]"
        } else {
            puts stderr "logic: $name: pass"
        }

        # An offset past the trim range must end flagged, never converged, and the time-out must
        # name a slicer. A time-out for a far end that never fell idle names none.
        if {[logic_beyond_trim $path] && [logic_slicer_flagged $figures]} {
            incr flagged
        }
    }

    # RESET TEST
    set unknown [logic_reset_test $folder]

    puts "cases = [llength $cases]"
    puts "checks = $checks"
    puts "failures = $failures"
    puts "cal_timeouts_flagged = $flagged"
    puts "reset_unknown_bits = $unknown"
    puts "cpu_minutes = [cpu_minutes]"
}

proc wurrel::logic_slicer_flagged {figures} {
    foreach key {cal_timeout converged cal_timeout_even cal_timeout_odd cal_timeout_error} {
        if {![dict exists $figures $key]} {
            return 0
        }
    }
    set named [expr {[dict get $figures cal_timeout_even] + [dict get $figures cal_timeout_odd]
                     + [dict get $figures cal_timeout_error]}]
    return [expr {[dict get $figures cal_timeout] == 1 && [dict get $figures converged] == 0 && $named > 0}]
}

# expect NAME LOW HIGH, as a flat list
proc wurrel::logic_expects {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set expects {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[lindex $words 0] ne "expect"} {
            continue
        }
        lassign $words -> key low high
        if {[llength $words] != 4 || ![string is double -strict $low] || ![string is double -strict $high]} {
            fail "$path:$number: expect needs a name and two numbers"
        }
        lappend expects $key $low $high
    }
    return $expects
}

# True when some slicer's offset at the top boost code, where calibration starts, lies past
# every value of its trim. The error slicer is calibrated against level code 0.
proc wurrel::logic_beyond_trim {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set offsets [dict create]
    set trims [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        switch -- [lindex $words 0] {
            offset { dict set offsets [lindex $words 1] [lrange $words 2 end] }
            trim { dict set trims [lindex $words 1] [lrange $words 2 end] }
            level { set level0 [lindex $words 1] }
        }
    }
    if {![info exists level0]} {
        fail "$path: no level line"
    }
    foreach slicer {even odd error} {
        if {![dict exists $offsets $slicer] || ![dict exists $trims $slicer]} {
            fail "$path: no offset or trim line for the $slicer slicer"
        }
        set offset [lindex [dict get $offsets $slicer] 15]
        if {$slicer eq "error"} {
            set offset [expr {$offset - $level0}]
        }
        set values [dict get $trims $slicer]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {$offset + $high < 0 || $offset + $low > 0} {
            return 1
        }
    }
    return 0
}

# Icarus reset test; its figure line is required.
proc wurrel::logic_reset_test {folder} {
    variable root
    set bench [file join $root tb reset_tb.sv]
    if {![file readable $bench]} {
        fail "$bench is missing"
    }
    set sources [lsort [glob -nocomplain -directory [file join $root rtl] *_pkg.sv]]
    foreach path [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]] {
        if {$path ni $sources} {
            lappend sources $path
        }
    }
    if {![llength $sources]} {
        fail "no RTL in rtl/"
    }
    set image [file join $folder reset_tb.vvp]
    if {[catch {exec -ignorestderr iverilog -g2012 -o $image {*}$sources $bench 2>@1} output]} {
        fail "iverilog could not build the reset test: $output"
    }
    if {[catch {exec -ignorestderr vvp -n $image 2>@1} output]} {
        fail "the reset test failed to run: $output"
    }
    set handle [open [file join $folder reset_tb.log] w]
    puts $handle $output
    close $handle
    set found [regexp -all -inline -line {^\s*reset_unknown_bits\s*=\s*(\d+)\s*$} $output]
    if {[llength $found] != 2} {
        fail "the reset test printed [expr {[llength $found] / 2}] reset_unknown_bits lines, not one (log [file join $folder reset_tb.log])"
    }
    return [lindex $found 1]
}
