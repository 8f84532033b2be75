namespace eval wurrel {
    variable train_seed 1
}

# BLOCK RUNS

# The victim runs at every boost code, then once more at the top code with cal closed, which
# gives the share of the signal that leaks past the short. The aggressors run once: what they
# put on the victim's pads does not depend on the code, and the model carries it through each
# code's own front end.
proc wurrel::lane_ac_runs {} {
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
    spice [deck lane_ac lane_ac [list ANALYSES [join $lines \n]]]
    for {set code 0} {$code < 16} {incr code} {
        data lane_ac_victim_$code.txt 100
    }
    foreach name {lane_ac_cal_15 lane_ac_aggressor1 lane_ac_aggressor2} {
        data $name.txt 100
    }
}

# The tap step runs at the top code, where the summer's input pair sees the largest swing.
proc wurrel::tap_run {} {
    spice [deck tap_step tap_step [boost_tokens 15]]
    return [data tap_step.txt 4]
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

# MODEL BENCH

# The block runs at the corner, the model's search and margin, the harness's table and the
# training on it. Every figure is printed, and the search's and the training's are returned.
proc wurrel::trained {} {
    variable train_seed
    set corner [corner]
    set binary [logic_binary wurrel_train]
    slicer_script

    lane_ac_runs
    set tap [tap_run]
    set steps [slicer_run]

    set table [file join [run_folder] wurrel_table.txt]
    set found [python -m model.link table [run_folder] --tap $tap --steps $steps --corner $corner --out $table]
    figures $found
    set trace [file join [run_folder] training_trace.csv]
    set outcome [python -m model.train $table --binary $binary --seed $train_seed --trace $trace]
    figures $outcome
    return [dict merge [parse $found] [parse $outcome]]
}

# The slicers' kickback into the summer output is measured here alone; the model does not carry it.
proc wurrel::model {} {
    trained
    kickback
    puts "cpu_minutes = [cpu_minutes]"
}
