namespace eval wurrel {
    variable demux_outputs {d0 d1 d2 d3 d4 d5 d6 d7 err}
    variable demux_first 100    ;# ps, first rising edge of cki
    variable demux_latch 45     ;# ps, slicer clock edge to its latch output
    variable demux_settle 1700  ;# ps, the shift registers full and every output toggling
    variable demux_windows 6    ;# words measured, three edges each way on every output
    variable demux_sdc [file join flow wurrel_dig demux_delays.sdc]
}

# The demux's clock-to-data delays from the falling edge of clk_1g5, set against the input
# delays that the logic's flow takes from the committed constraint file.
proc wurrel::demux {} {
    variable root
    variable demux_outputs
    variable demux_first
    variable demux_latch
    variable demux_settle
    variable demux_windows
    variable demux_sdc
    corner
    set vdd [given SIGNOFF_VDD]
    set sdc [demux_sdc [file join $root $demux_sdc]]

    # CLOCK BUFFER AND DEMUX
    set word [expr {8 / 12e9 * 1e12}]
    set stop [format %.0f [expr {$demux_settle + ($demux_windows + 1) * $word + 50}]]
    set tokens [list FIRST $demux_first LATCH $demux_latch SETTLE $demux_settle WINDOWS $demux_windows STOP $stop]
    spice [deck demux_delay demux_delay $tokens]
    set table [data demux_delay.txt [expr {$demux_windows * [llength $demux_outputs] + 1}]]
    set edges [demux_edges $table $vdd $demux_windows]

    # FIGURES
    set result [demux_figures $edges $sdc]
    foreach name {clk_to_data_min_ps clk_to_data_max_ps rise_edge_distance_ps sdc_min_margin_ps sdc_max_margin_ps} {
        puts "$name = [dict get $result $name]"
    }
    puts "decision_latency_ui = [demux_latency $table $vdd $demux_windows]"
    puts "output_edges = [llength $edges]"
    puts "cpu_minutes = [cpu_minutes]"
}

# The demux deck's data rows, ten fields each, as pairs of FILE:LINE and the row's words;
# blank lines and lines starting with * are passed over.
proc wurrel::demux_rows {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {[llength $words] != 10} {
            fail "$path:$number: [llength $words] fields, not 10"
        }
        lappend rows $path:$number $words
    }
    return $rows
}

# One edge a line: output, rise or fall, delay from the falling edge of clk_1g5 and the
# distance to the nearer rising edge, both in ps. A window whose output does not make exactly
# one clean edge between two rising edges of clk_1g5 fails the bench.
proc wurrel::demux_edges {path vdd windows} {
    variable demux_outputs
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "vdd '$vdd' is not a positive number"
    }
    set mid [expr {$vdd / 2.0}]
    set rail [expr {0.1 * $vdd}]
    set edges {}
    set seen {}
    foreach {where words} [demux_rows $path] {
        set values [lassign $words window output]
        if {![string is integer -strict $window] || $window < 1 || $window > $windows} {
            fail "$where: window '$window' is not one of 1 to $windows"
        }
        if {$output ni $demux_outputs} {
            fail "$where: '$output' is not a demux output"
        }
        if {[dict exists $seen $window,$output]} {
            fail "$where: window $window of $output is listed twice"
        }
        dict set seen $window,$output 1
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "$where: '$value' is not a number"
            }
            # Every vector starts at -1 in the deck, so -1 is a meas that found nothing.
            if {$value == -1} {
                fail "$where: a measurement of window $window on $output failed"
            }
        }
        lassign $values fall cross open close level_open level_close low high
        set name "window $window of $output"
        if {!($open < $fall && $fall < $close)} {
            fail "$where: $name has no falling edge of clk_1g5 between its rising edges"
        }
        if {!($open < $cross && $cross < $close)} {
            fail "$where: $output does not change in window $window"
        }
        if {$level_open < $rail && $level_close > $vdd - $rail} {
            set direction rise
            set held [expr {$low > $mid}]
        } elseif {$level_open > $vdd - $rail && $level_close < $rail} {
            set direction fall
            set held [expr {$high < $mid}]
        } else {
            fail "$where: $name goes from $level_open V to $level_close V, not from one rail to the other"
        }
        if {!$held} {
            fail "$where: $output crosses vdd/2 again in window $window (least $low V, greatest $high V after its edge)"
        }
        set delay [expr {($cross - $fall) * 1e12}]
        set distance [expr {min($cross - $open, $close - $cross) * 1e12}]
        lappend edges [list $output $direction $delay $distance]
    }
    for {set window 1} {$window <= $windows} {incr window} {
        foreach output $demux_outputs {
            if {![dict exists $seen $window,$output]} {
                fail "$path: no line for window $window of $output"
            }
        }
    }
    foreach output $demux_outputs {
        set own [lsearch -all -inline -exact -index 0 $edges $output]
        foreach direction {rise fall} {
            if {[lsearch -exact -index 1 $own $direction] < 0} {
                fail "$path: $output never makes a $direction edge"
            }
        }
    }
    return $edges
}

# The margins are taken from the delays as printed, to 0.01 ps, so that a file generated from
# these figures and rounded outward gives margins of zero or more.
proc wurrel::demux_figures {edges sdc} {
    if {![llength $edges]} {
        fail "no demux edges to measure"
    }
    set delays [lmap edge $edges {lindex $edge 2}]
    set distances [lmap edge $edges {lindex $edge 3}]
    set least [format %.2f [tcl::mathfunc::min {*}$delays]]
    set most [format %.2f [tcl::mathfunc::max {*}$delays]]
    lassign $sdc sdc_min sdc_max
    return [dict create clk_to_data_min_ps $least clk_to_data_max_ps $most \
                rise_edge_distance_ps [format %.2f [tcl::mathfunc::min {*}$distances]] \
                sdc_min_margin_ps [format %.2f [expr {$least - $sdc_min}]] \
                sdc_max_margin_ps [format %.2f [expr {$sdc_max - $most}]]]
}

# The committed input delays, min then max in ps. Comments and blank lines aside, the file
# holds the two set lines and nothing else.
proc wurrel::demux_sdc {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "the demux input delays $path are missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^set\s+demux_clk_to_data_(min|max)_ps\s+(\S+)$} $line -> bound value] ||
            ![string is double -strict $value]} {
            fail "$path:$number: garbled line '$line'"
        }
        if {[dict exists $found $bound]} {
            fail "$path:$number: demux_clk_to_data_${bound}_ps is set twice"
        }
        dict set found $bound $value
    }
    foreach bound {min max} {
        if {![dict exists $found $bound]} {
            fail "$path sets no demux_clk_to_data_${bound}_ps"
        }
    }
    if {[dict get $found min] > [dict get $found max]} {
        fail "$path: the min input delay [dict get $found min] ps exceeds the max [dict get $found max] ps"
    }
    return [list [dict get $found min] [dict get $found max]]
}

# DECISION LATENCY

# The bit that a latch output of demux_delay.sp carries at each of its clock edges: the even
# stream is high for bits 0 to 3 of every eight, the odd one for bits 2 to 5.
proc wurrel::demux_stream_bit {stream index} {
    set offset [dict get {even 0 odd 2} $stream]
    return [expr {($index - $offset) % 8 < 4}]
}

# Bits of the word as d0..d7 hold them at the capture edge, oldest first for each stream.
namespace eval wurrel {
    variable demux_word {even {d0 d2 d4 d6} odd {d1 d3 d5 d7}}
}

# The index modulo 8 of the newest bit of a stream whose four bits of the word read LEVELS,
# oldest first.
proc wurrel::demux_newest {stream levels where} {
    set found {}
    for {set newest 0} {$newest < 8} {incr newest} {
        set expected [lmap age {3 2 1 0} {demux_stream_bit $stream [expr {$newest - $age}]}]
        if {$expected eq $levels} {
            lappend found $newest
        }
    }
    if {[llength $found] != 1} {
        fail "$where: the $stream bits [join $levels {}] are no four bits of the bench's stream"
    }
    return [lindex $found 0]
}

# UI from the odd slicer's clock edge at the bench source for the newest bit of each word to
# the rising edge of clk_1g5 that takes the word into the logic, the largest over the windows.
# The levels at the capture edge give the newest bit modulo 8, since the streams repeat every
# eight bits (16 UI), and the newest bit is the last one whose latch output came before the
# falling edge at which the word register took it. The sampling instant follows the clock
# edge by the lane's clock-to-sample delay (19 to 33 ps), so the figure is that much long.
proc wurrel::demux_latency {path vdd windows} {
    variable demux_first
    variable demux_latch
    variable demux_word
    set period [expr {2 / 12e9}]
    set rows {}
    foreach {where words} [demux_rows $path] {
        lassign $words window output fall cross open close level_open level_close
        foreach value [list $window $fall $close $level_close] {
            if {![string is double -strict $value]} {
                fail "$where: '$value' is not a number"
            }
        }
        dict set rows $window $output [list $fall $close $level_close]
    }
    set latencies {}
    for {set window 1} {$window <= $windows} {incr window} {
        if {![dict exists $rows $window]} {
            fail "$path: no lines for window $window"
        }
        set where "$path: window $window"
        set newest {}
        foreach {stream outputs} $demux_word {
            set levels {}
            foreach output $outputs {
                if {![dict exists $rows $window $output]} {
                    fail "$where has no line for $output"
                }
                lassign [dict get $rows $window $output] fall close level
                if {$level < 0.1 * $vdd} {
                    lappend levels 0
                } elseif {$level > 0.9 * $vdd} {
                    lappend levels 1
                } else {
                    fail "$where: $output reads $level V at the capture edge, no logic level"
                }
            }
            dict set newest $stream [demux_newest $stream $levels $where]
        }
        if {[dict get $newest even] != [dict get $newest odd]} {
            fail "$where: the newest even bit is [dict get $newest even] and the odd one [dict get $newest odd] modulo 8, not one pair"
        }
        set index [dict get $newest odd]
        set edge [expr {$demux_first * 1e-12 + ($index + 0.5) * $period}]
        set step [expr {8 * $period}]
        set limit [expr {$fall - $demux_latch * 1e-12}]
        if {$edge > $limit} {
            fail "$where: no bit of its pattern reached the latch before the word register took it"
        }
        set edge [expr {$edge + floor(($limit - $edge) / $step) * $step}]
        if {$close <= $edge} {
            fail "$where: the capture edge comes before the newest bit"
        }
        lappend latencies [expr {($close - $edge) * 12e9}]
    }
    return [format %.2f [tcl::mathfunc::max {*}$latencies]]
}
