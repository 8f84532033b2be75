namespace eval wurrel {
    variable lead_bits 16      ;# victim pulse at the summer output stays within 1% of its peak 12.0 UI after it (ss, code 15)
    variable compared_bits 128 ;# four 32-bit words
    variable tail_bits 24      ;# t* (4.4 UI) and the 16-UI capture offset (demux latency 14.7 UI), within a word of phase
    variable bisections 8      ;# 120 ps bracket down to 0.47 ps
    variable first_edge 200    ;# ps, the first even clock edge of the clock-to-sample search
    variable lane_seed 1       ;# the lane's mismatch sample, the first of the offset run's seeds
    variable tap_loop_first 200e-12 ;# first even clock edge of the tap-loop run
}

# One DC source a code pin; every bus LSB first. A trim is signed and goes out as sign and
# magnitude, bit 6 set for a negative trim, as wurrel_dig drives it.
proc wurrel::code_sources {boost tap level {trims {0 0 0}}} {
    set lines [list "Vcal cal 0 0"]
    set codes [list b $boost 4 t $tap 6 l $level 6]
    foreach prefix {re ro rx} trim $trims {
        if {![string is integer -strict $trim] || abs($trim) > 63} {
            fail "trim '$trim' is not an integer from -63 to 63"
        }
        lappend codes $prefix [expr {($trim < 0 ? 64 : 0) | abs($trim)}] 7
    }
    foreach {prefix code count} $codes {
        set index 0
        foreach bit [code_bits $code $count] {
            lappend lines "V$prefix$index $prefix$index 0 {$bit*vdd}"
            incr index
        }
    }
    return [join $lines \n]
}

# SAMPLING INSTANT

# One ngspice session moves a step at the pads against the first even clock edge and bisects
# it to the step that flips the even slicer's decision. Times in ps.
proc wurrel::sample_delay_start {boost} {
    variable bisections
    variable first_edge
    set first $first_edge
    set tokens [list {*}[boost_tokens $boost] FIRST $first EARLY [expr {$first - 80}] LATE [expr {$first + 40}] \
                    READ [expr {$first + 100}] STOP [expr {$first + 105}] BISECTIONS $bisections]
    return [spice_start [deck sample_delay sample_delay $tokens]]
}

proc wurrel::sample_delay_result {} {
    variable bisections
    variable first_edge
    set found [parse [python -m model.timing sample-delay [data sample_delay.txt [expr {$bisections + 2}]] \
                          --first $first_edge --bisections $bisections --vdd [given SIGNOFF_VDD]]]
    return [expr {[need $found sample_delay_ps] * 1e-12}]
}

# DIRECT TAP LOOP

# A step at the odd slicer's input flips its decision at one clock edge, which steps the
# even summer's tap. The delay runs from that clock edge at the bench source to 90% of the
# step at the even summer output.
proc wurrel::tap_loop_start {boost tap} {
    variable tap_loop_first
    set tokens [list FIRST $tap_loop_first FLIP [tap_loop_flip] STOP [tap_loop_stop] CODES [code_sources $boost $tap 0]]
    return [spice_start [deck tap_loop tap_loop $tokens]]
}

# The step comes after the first odd decision has settled, a flip at 650 ps gave the same delay
# to within the 0.5 ps time step.
proc wurrel::tap_loop_flip {} {
    return 400e-12
}

# Two UI past the odd clock edge that follows the flip, beyond the 1.8 UI at which the step is
# read as settled.
proc wurrel::tap_loop_stop {} {
    variable tap_loop_first
    set unit [expr {1 / 12e9}]
    set edge [expr {$tap_loop_first + $unit}]
    while {$edge <= [tap_loop_flip]} {
        set edge [expr {$edge + 2 * $unit}]
    }
    return [format %.6e [expr {$edge + 2 * $unit}]]
}

proc wurrel::tap_loop_result {} {
    return [python -m model.lane tap-loop [data tap_loop.txt 100] --after [tap_loop_flip]]
}

# LANE

# The lane repeats the model bench's block runs and training at its corner, because benches
# share no results. The logic trains on the model of the lane's mismatch sample, and the lane
# deck draws that sample's mismatch with those codes and trims. The tap-loop and clock-to-sample
# runs stay without mismatch, as block timing runs.
proc wurrel::lane {} {
    variable lead_bits
    variable compared_bits
    variable tail_bits
    variable lane_seed
    corner
    set vdd [given SIGNOFF_VDD]
    set folder [run_folder]
    set replay [logic_binary wurrel_replay]

    set trained [trained $lane_seed]
    set boost [need $trained boost_code]
    set tap [need $trained tap_code]
    set level [need $trained level_code]
    set trims [lmap name {trim_even trim_odd trim_error} {need $trained $name}]
    set instant [need $trained instant_ps]
    set table [file join $folder wurrel_table.txt]

    # The tap loop and the clock-to-sample search run at once. A trained tap of 0 steers no
    # current and gives no step to time, so the loop is then timed at full scale.
    set loop_tap [expr {$tap > 0 ? $tap : 63}]
    puts "tap_loop_code = $loop_tap"
    set loop [tap_loop_start $boost $loop_tap]
    set search [sample_delay_start $boost]
    spice_wait $loop
    figures [tap_loop_result]
    figures [python -m model.timing tap-settled [data tap_loop.txt 100] --after [tap_loop_flip]]
    spice_wait $search
    set delay [sample_delay_result]
    puts [format "sample_delay_ps = %.2f" [expr {$delay * 1e12}]]

    # AGGRESSORS AT THEIR WORST DELAY FOR THE LANE'S OWN PATTERN
    set bits [expr {$lead_bits + $compared_bits + $tail_bits}]
    set pattern [list --table $table --boost $boost --tap $tap --instant $instant --bits $bits \
                     --lead $lead_bits --compared $compared_bits]
    set worst [parse [python -m model.lane aggressor-delay $folder {*}$pattern]]
    figures [join [lmap {name value} $worst {string cat "$name = $value"}] \n]
    set delays [list --aggressor1-delay [need $worst aggressor1_delay_ps] --aggressor2-delay [need $worst aggressor2_delay_ps]]

    # TRANSISTOR LANE
    set sources [file join $folder lane_sources.sp]
    figures [python -m model.lane sources $sources --bits $bits --instant $instant \
                 --sample-delay [expr {$delay * 1e12}] --vdd $vdd {*}$delays]
    set stop [format %.6e [expr {$bits / 12e9}]]
    spice [mismatch_deck lane lane [list SOURCES $sources STOP $stop CODES [code_sources $boost $tap $level $trims]] $lane_seed]
    set wave [data lane.txt 1000]

    # BITS THROUGH THE LOGIC
    set captures [file join $folder lane_captures.txt]
    set words [file join $folder lane_words.txt]
    figures [python -m model.lane captures $wave --out $captures --lead $lead_bits --instant $instant --vdd $vdd]
    if {[catch {exec -ignorestderr $replay --captures $captures --words $words 2>@stderr} message]} {
        fail "wurrel_replay failed: $message"
    }
    set measured [python -m model.lane measure $wave --bits $bits --lead $lead_bits --compared $compared_bits \
                      --instant $instant --vdd $vdd --words $words]
    figures $measured

    # MODEL ON THE SAME BITS
    figures [python -m model.lane model-eye $folder {*}$pattern {*}$delays \
                 --lane-eye [need [parse $measured] eye_height_mv]]
    puts "cpu_minutes = [cpu_minutes]"
}
