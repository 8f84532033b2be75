namespace eval wurrel {
    variable lead_bits 32      ;# channel memory and the start of the DFE loop
    variable compared_bits 136 ;# seventeen words, after four words that find the latency
    variable align_bits 32
    variable tail_bits 40      ;# demux latency and the last words
    variable bisections 7
}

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

# One DC source a code pin; every bus LSB first.
proc wurrel::code_sources {boost tap level} {
    set lines [list "Vcal cal 0 0"]
    foreach {prefix code count} [list b $boost 4 t $tap 6 l $level 6 re 0 6 ro 0 6 rx 0 6] {
        set index 0
        foreach bit [code_bits $code $count] {
            lappend lines "V$prefix$index $prefix$index 0 {$bit*vdd}"
            incr index
        }
    }
    return [join $lines \n]
}

# FRONT END ON THE MODEL

# The victim runs at every boost code. The aggressors run once, at the top code: what they
# put on the victim's pads does not depend on the code, and the model carries it through each
# code's own front end.
proc wurrel::search_codes {} {
    set vdd [given SIGNOFF_VDD]
    set sweep "ac dec 100 1e6 30e9"
    set probes "v(xrx.sep)-v(xrx.sen) v(padp)-v(padn)"
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        foreach bit [code_bits $code 4] index {0 1 2 3} {
            lappend lines "alter vb$index dc = [expr {$bit * $vdd}]"
        }
        lappend lines $sweep "wrdata lane_ac_victim_$code.txt $probes"
    }
    lappend lines "alter vvp acmag = 0" "alter vvn acmag = 0"
    foreach aggressor {1 2} {
        lappend lines "alter va${aggressor}p acmag = 0.5" "alter va${aggressor}n acmag = 0.5" $sweep \
            "wrdata lane_ac_aggressor$aggressor.txt $probes" "alter va${aggressor}p acmag = 0" "alter va${aggressor}n acmag = 0"
    }
    spice [deck lane_ac lane_ac [list ANALYSES [join $lines \n]]]
    for {set code 0} {$code < 16} {incr code} {
        data lane_ac_victim_$code.txt 100
    }
    data lane_ac_aggressor1.txt 100
    data lane_ac_aggressor2.txt 100

    spice [deck tap_step tap_step [boost_tokens 15]]
    set tap [parse [python -m model.lane tap [data tap_step.txt 4]]]
    set found [parse [python -m model.lane search [run_folder] --tap-step [need $tap tap_step_v]]]
    return [dict merge $tap $found]
}

# SAMPLING INSTANT

# The step at the pads moves later until the even slicer's first decision flips;
# the summer output's crossing at that step is the slicer's sampling instant.
proc wurrel::sample_delay {boost} {
    variable bisections
    set first 300e-12
    set stop [expr {$first + 140e-12}]
    set early [expr {$first - 160e-12}]
    set late [expr {$first + 80e-12}]
    foreach {end expected} [list $early 0 $late 1] {
        if {[step_decision $boost $first $end $stop] != $expected} {
            fail "the slicer's decision does not change between steps at [format %.1f [expr {$early * 1e12}]] and [format %.1f [expr {$late * 1e12}]] ps"
        }
    }
    for {set round 0} {$round < $bisections} {incr round} {
        set middle [expr {($early + $late) / 2}]
        if {[step_decision $boost $first $middle $stop]} {
            set late $middle
        } else {
            set early $middle
        }
    }
    set step [expr {($early + $late) / 2}]
    set crossing [parse [python -m model.lane crossing [data sample_delay.txt 10] --after $early]]
    set front [expr {[need $crossing crossing_ps] * 1e-12 - $early}]
    return [expr {$step + $front - $first}]
}

proc wurrel::step_decision {boost first step stop} {
    spice [deck sample_delay sample_delay [list {*}[boost_tokens $boost] FIRST $first STEP $step STOP $stop]]
    set values [parse [python -m model.lane decision [data sample_delay.txt 10] --at [expr {$first + 120e-12}]]]
    return [need $values decision]
}

# DIRECT TAP LOOP

# A step at the odd slicer's input flips its decision at one clock edge, which steps the
# even summer's tap. The delay runs from that clock edge at the bench source to 90% of the
# step at the even summer output.
proc wurrel::tap_loop {boost tap} {
    set flip 650e-12
    set stop 950e-12
    set tokens [list FLIP $flip STOP $stop CODES [code_sources $boost $tap 0]]
    spice [deck tap_loop tap_loop $tokens]
    return [python -m model.lane tap-loop [data tap_loop.txt 100] --after $flip]
}

# LANE

proc wurrel::lane {} {
    variable lead_bits
    variable compared_bits
    variable align_bits
    variable tail_bits
    corner
    set vdd [given SIGNOFF_VDD]

    set codes [search_codes]
    set boost [need $codes boost_code]
    set tap [need $codes tap_code]
    set level [need $codes level_code]
    figures [join [lmap {name value} $codes {string cat "$name = $value"}] \n]

    figures [tap_loop $boost $tap]
    set delay [sample_delay $boost]
    puts [format "sample_delay_ps = %.2f" [expr {$delay * 1e12}]]

    set bits [expr {$lead_bits + $align_bits + $compared_bits + $tail_bits}]
    set sources [file join [run_folder] lane_sources.sp]
    figures [python -m model.lane sources $sources --bits $bits --instant [need $codes instant_ps] \
                 --sample-delay [expr {$delay * 1e12}] --vdd $vdd]
    set stop [format %.6e [expr {$bits / 12e9}]]
    spice [deck lane lane [list SOURCES $sources STOP $stop CODES [code_sources $boost $tap $level]]]
    figures [python -m model.lane measure [data lane.txt 1000] --bits $bits --lead $lead_bits \
                 --compared $compared_bits --instant [need $codes instant_ps] --vdd $vdd]
}
