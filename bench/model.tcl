namespace eval wurrel {
    variable train_seed 1
}

# BLOCK RUNS

# The victim runs at every boost code, then once more at the top code with cal closed, which
# gives the share of the signal that leaks past the short. The aggressors run once: what they
# put on the victim's pads does not depend on the code, and the model carries it through each
# code's own front end.
proc wurrel::lane_ac_start {} {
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
    lappend lines "alter vcal dc = $vdd" $sweep "wrdata lane_ac_cal_15.txt $probes" "alter vcal dc = 0"
    lappend lines "alter vvp acmag = 0" "alter vvn acmag = 0"
    foreach aggressor {1 2} {
        lappend lines "alter va${aggressor}p acmag = 0.5" "alter va${aggressor}n acmag = 0.5" $sweep \
            "wrdata lane_ac_aggressor$aggressor.txt $probes" "alter va${aggressor}p acmag = 0" "alter va${aggressor}n acmag = 0"
    }
    return [spice_start [deck lane_ac lane_ac [list ANALYSES [join $lines \n]]]]
}

proc wurrel::lane_ac_check {} {
    for {set code 0} {$code < 16} {incr code} {
        data lane_ac_victim_$code.txt 100
    }
    foreach name {lane_ac_cal_15 lane_ac_aggressor1 lane_ac_aggressor2} {
        data $name.txt 100
    }
}

# The tap step runs at the top code, where the summer's input pair sees the largest swing. Every
# code is an operating point with each feedback sign, because the DAC compresses at the top.
proc wurrel::tap_run {} {
    set vdd [given SIGNOFF_VDD]
    set lines {}
    for {set code 0} {$code < 64} {incr code} {
        set into [expr {$code == 0 ? ">" : ">>"}]
        foreach bit [code_bits $code 6] index {0 1 2 3 4 5} {
            lappend lines "alter vt$index dc = [expr {$bit * $vdd}]"
        }
        lappend lines "alter vfbp dc = $vdd" "alter vfbn dc = 0" op "let high = v(sep) - v(sen)" \
            "set high = \"\$&high\"" "destroy all" \
            "alter vfbp dc = 0" "alter vfbn dc = $vdd" op "let low = v(sep) - v(sen)" \
            "echo \"tap $code \$high \$&low\" $into tap_step.txt" "destroy all"
    }
    spice [deck tap_step tap_step [list {*}[boost_tokens 15] CONTROL [join $lines \n]]]
    return [data tap_step.txt 64]
}

proc wurrel::slicer_script {} {
    variable root
    set script [file join $root bench steps.tcl]
    if {![file readable $script]} {
        fail "$script is missing, so the level and trim steps of the slicers cannot be run"
    }
    return $script
}

# The script is read at global level, where its procs name their own namespace.
proc wurrel::slicer_run {} {
    set script [slicer_script]
    uplevel #0 [list source $script]
    if {[llength [info commands ::wurrel::slicer_steps]] == 0} {
        fail "$script defines no wurrel::slicer_steps"
    }
    set path [slicer_steps]
    if {![file readable $path]} {
        fail "wurrel::slicer_steps returned $path, which cannot be read"
    }
    return $path
}

# NOISE AND TAP SETTLING

# The summer output's noise hardly moves with the boost code, since the summer's own loads and
# pair dominate it, so the ends of the code range run and the larger counts. The band runs from
# 1 MHz, below which flicker noise is a slow drift of offset that the budget's residual-offset
# term carries, to 30 GHz, about the noise bandwidth of a StrongARM that integrates for 15 ps.
proc wurrel::noise_start {} {
    return [spice_start [deck noise_frontend noise_frontend [list LOW 1e6 HIGH 30e9 CODES {0 15}]]]
}

proc wurrel::noise_result {} {
    return [python -m model.frontend noise [data noise_frontend.txt 2]]
}

# The summer alone, swept about the CTLE's output common mode, against the main cursor and four
# sigma of path offset.
proc wurrel::summer_range {main_mv} {
    spice [deck summer_dc summer_dc]
    return [python -m model.frontend summer [data summer_dc.txt 100] --main-mv $main_mv]
}

# The tap loop at the top boost and tap codes, the largest step, gives the share of the step
# settled when the even slicer next samples.
proc wurrel::tap_settled_start {} {
    return [tap_loop_start 15 63]
}

proc wurrel::tap_settled_result {} {
    return [python -m model.timing tap-settled [data tap_loop.txt 100] --after [tap_loop_flip]]
}

# One transient run at the trained codes checks the AC-derived pulse at full swing. Its fit is
# left in the run folder, where every later eye of the model reads it.
proc wurrel::pulse_run {trained tap_step budget} {
    set folder [run_folder]
    set boost [need $trained boost_code]
    set instant [need $trained instant_ps]
    set trims [lmap name {trim_even trim_odd trim_error} {need $trained $name}]
    set codes [code_sources $boost [need $trained tap_code] [need $trained level_code] $trims]

    set sources [file join $folder lane_pulse_sources.sp]
    set stop [need [parse [python -m model.pulse sources $sources --instant $instant]] stop_s]
    spice [deck lane_pulse lane_pulse [list SOURCES $sources STOP $stop CODES $codes]]
    return [python -m model.pulse check $folder [data lane_pulse.txt 1000] --boost $boost --instant $instant \
                --tap $tap_step {*}$budget]
}

# CODE LATENCY

# Each code steps by one across a carry, so that several bits switch. The boost steps from 11
# to 12 and the tap from 15 to 16, near the codes that training finds (boost 10 to 14 and tap 0
# to 14 over the corners). The level steps from 31 to 32, its major carry, where every unit gate
# switches and the top bit's gates draw the most charge, so that the tables hold the slowest
# level step that training can make. The trims act only while calibration runs, and the slicer
# bench's trim settling already bounds them.
namespace eval wurrel {
    variable code_step_at 100       ;# ps, the boost and tap steps at the pins
    variable code_level_at 1100     ;# ps, the level step, once the tap has settled
    variable code_step_stop 30000   ;# ps
    variable code_steps {boost {a_b 4 11 12} tap {b_t 6 15 16} level {b_l 6 31 32}}
}

# Source lines for the code pins PREFIX0 and up. A bit that changes is driven through the
# deck's drive resistor and route at the deck's parameter AT, the others are held.
proc wurrel::code_pins {prefix count from to {at step}} {
    set lines {}
    foreach before [code_bits $from $count] after [code_bits $to $count] index [lrange {0 1 2 3 4 5 6} 0 $count-1] {
        set pin $prefix$index
        if {$before == $after} {
            lappend lines "V$pin $pin 0 {$before*vdd}"
        } else {
            lappend lines "V${pin}_drive ${pin}_drive 0 pwl(0 {$before*vdd} {$at-edge/2} {$before*vdd} {$at+edge/2} {$after*vdd})" \
                "R${pin}_drive ${pin}_drive $pin {drive}" "C${pin}_route $pin 0 {route*wire}"
        }
    }
    return [join $lines \n]
}

# The bits of a step that rise and that fall, as two lists of indices.
proc wurrel::code_switched {count from to} {
    set rising {}
    set falling {}
    foreach before [code_bits $from $count] after [code_bits $to $count] index [lrange {0 1 2 3 4 5 6} 0 $count-1] {
        if {$after > $before} {
            lappend rising $index
        } elseif {$after < $before} {
            lappend falling $index
        }
    }
    if {![llength $rising] || ![llength $falling]} {
        fail "the code step from $from to $to raises or lowers no bit of $count"
    }
    return [list $rising $falling]
}

# Probes in the order that model.timing reads them: for each code a rising and a falling pin,
# then its node. The level's node is the unit gate of every bit that switches.
proc wurrel::code_steps_start {} {
    variable code_step_at
    variable code_level_at
    variable code_step_stop
    variable code_steps
    set probes {}
    dict for {name step} $code_steps {
        lassign $step prefix count from to
        lassign [code_switched $count $from $to] rising falling
        lappend probes "v($prefix[lindex $rising 0])" "v($prefix[lindex $falling 0])"
        switch -- $name {
            boost {lappend probes "v(a_ctp)-v(a_ctn)"}
            tap {lappend probes "v(b_sep)-v(b_sen)"}
            level {
                foreach bit [lsort -integer [concat $rising $falling]] {
                    lappend probes "v(xb_slice_x.level_bias$bit)"
                }
                set gates [llength [concat $rising $falling]]
            }
        }
    }
    lassign [dict get $code_steps boost] - - from to
    set boost [list [code_pins a_b 4 $from $to] [code_pins a_t 6 0 0]]
    lassign [dict get $code_steps tap] - - from to
    lassign [dict get $code_steps level] - - level_from level_to
    set others [list [code_pins b_b 4 11 11] [code_pins b_t 6 $from $to] [code_pins b_l 6 $level_from $level_to level_step]]
    foreach prefix {b_re b_rx} {
        lappend others [code_pins $prefix 7 0 0]
    }
    set saved [lsort -unique [regexp -all -inline {v\([^)]+\)} [join $probes]]]
    set tokens [list STEP $code_step_at LEVEL_STEP $code_level_at STOP $code_step_stop BOOST_PINS [join $boost \n] \
                    TAP_LEVEL_PINS [join $others \n] SAVE [join $saved] PROBES [join $probes]]
    return [list [spice_start [deck code_steps code_steps $tokens]] $gates]
}

proc wurrel::code_steps_result {gates} {
    return [python -m model.timing code-steps [data code_steps.txt 100] --vdd [given SIGNOFF_VDD] --level-gates $gates]
}

# MODEL BENCH

# The corner's table from its block runs, the lane AC session beside the tap and slicer steps,
# with the latencies of the code-step run written in. Returns the table, the tap-step file and
# the figures of the search and the latencies.
proc wurrel::corner_table {} {
    set corner [corner]
    slicer_script
    set ac [lane_ac_start]
    set noise [noise_start]
    set tap [tap_run]
    set loop [tap_settled_start]
    lassign [code_steps_start] code gates
    set steps [slicer_run]
    spice_wait $noise
    set noise_mv [need [parse [noise_result]] noise_mv]
    spice_wait $loop
    set settled [need [parse [tap_settled_result]] tap_settled_fraction]
    spice_wait $ac
    lane_ac_check
    set budget [list --noise-mv $noise_mv --tap-settled $settled]
    set table [file join [run_folder] wurrel_table.txt]
    set found [python -m model.link table [run_folder] --tap $tap --steps $steps --corner $corner --out $table \
                   {*}$budget]
    spice_wait $code
    set settle [code_steps_result $gates]
    set latency [python -m model.timing latency $table --settle-ps [need [parse $settle] code_settle_ps] \
                     --source "the model bench's code-step run at $corner"]
    return [list $table $tap [join [list $found $settle $latency] \n] $budget]
}

# The block runs at the corner, the model's search, the harness's table, the training on it and
# the pulse check with the margin at the trained codes. Every figure is printed and returned.
# Given a mismatch seed, the training runs on the table with that sample's path offsets, and
# without one on the front end's own offsets, so that a one-sided slip in it reaches training.
proc wurrel::trained {{seed {}}} {
    variable train_seed
    set binary [logic_binary wurrel_train]
    lassign [corner_table] table tap found budget
    figures $found
    figures [summer_range [need [parse $found] main_cursor_mv]]
    if {$seed ne ""} {
        set offsets [sample_offsets $seed $table]
        puts "mismatch_seed = $seed"
        foreach slicer {even odd error} {
            puts [format "sample_offset_%s_top_mv = %.2f" $slicer [expr {1e3 * [lindex [dict get $offsets $slicer] 15]}]]
        }
        set table [sample_table $table $offsets wurrel_table_seed$seed]
    } else {
        set offsets [systematic_offsets $table]
        foreach slicer {even odd error} {
            set row [dict get $offsets $slicer]
            puts [format "systematic_offset_%s_mv = %.2f" $slicer [expr {1e3 * max(abs([tcl::mathfunc::min {*}$row]), abs([tcl::mathfunc::max {*}$row]))}]]
        }
        set table [sample_table $table $offsets wurrel_table_nominal]
    }
    set trace [file join [run_folder] training_trace.csv]
    set outcome [python -m model.train $table --binary $binary --seed $train_seed --trace $trace]
    figures $outcome
    set trained [dict merge [parse $found] [parse $outcome]]

    set checked [pulse_run $trained $tap $budget]
    figures $checked
    return [dict merge $trained [parse $checked]]
}

# The slicers' kickback into the summer output is measured here alone; the model does not carry it.
proc wurrel::model {} {
    trained
    kickback
    puts "cpu_minutes = [cpu_minutes]"
}
