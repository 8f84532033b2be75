namespace eval wurrel {
    # Slicers of the memory deck: name, tag, trim end (-1 or 1), and whose settling is a figure.
    variable slicer_list {
        data_low dl -1 1
        error_low xl -1 1
        data_high dh 1 0
        error_high xh 1 0
    }
    variable slicer_guess 0.235     ;# flip at a trim end, volts at the summer output
    variable slicer_ladder 7        ;# rising probes that find each flip
    variable slicer_rung 20e-3      ;# between ladder probes
    variable slicer_ladder_linear 0.1   ;# ladder flips from the early, linear regeneration only
    variable slicer_force 40e-3     ;# a forced decision's distance from the flip
    variable slicer_width 4e-3      ;# a probe's distance from the flip
    variable slicer_apart 30        ;# decisions between the two blocks
}

# SLICER MEMORY AND TRIM SETTLING

# Every slicer sits at a trim end, where the memory is largest. A first run finds each flip on
# a rising ladder of probes. The second probes each flip from just below and just above, after
# a forced 1 and after a forced 0, and again 30 decisions later, and model/slicer.py reads the
# flips from the StrongARM's regeneration difference as the slicer-step run does.
proc wurrel::slicer {} {
    variable slicer_list
    variable slicer_guess
    variable slicer_ladder
    variable slicer_ladder_linear
    variable steps_delays
    variable steps_linear
    corner
    set vdd [given SIGNOFF_VDD]
    set cm [steps_common_mode]
    set names [join [lmap {name tag end settle} $slicer_list {string cat $name : $tag}] ,]
    set common [list --slicers $names --vdd $vdd --linear $steps_linear --delays [join $steps_delays ,]]

    set plan [list force 0 force 1]
    for {set step 0} {$step < $slicer_ladder} {incr step} {
        lappend plan ladder $step
    }
    set bases {}
    foreach {name tag end settle} $slicer_list {
        dict set bases $tag [expr {$end * $slicer_guess}]
    }
    set ladder [slicer_deck slicer_ladder $plan $bases $cm $vdd]
    set found [parse [python -m model.slicer ladder $ladder --plan [file join [run_folder] slicer_ladder_plan.txt] \
                          {*}$common --linear $slicer_ladder_linear]]
    # The slicer sees its input a few mV from the source's value, so each base moves by the
    # flip's distance from the ladder's mean input as the slicer saw it.
    foreach {name tag end settle} $slicer_list {
        dict set bases $tag [expr {[dict get $bases $tag] + [need $found ladder_$name] - [need $found ladder_mean_$name]}]
    }

    set memory [slicer_deck slicer_memory [slicer_plan] $bases $cm $vdd]
    set settling {}
    foreach {name tag end settle} $slicer_list {
        if {$settle} {
            lappend settling $name
        }
    }
    figures [python -m model.slicer memory $memory --plan [file join [run_folder] slicer_memory_plan.txt] \
                 {*}$common --settle [join $settling ,]]
    puts "cpu_minutes = [cpu_minutes]"
}

# Forced decisions alternate until the first block. Each block probes both sides of the flip
# after a forced 1 and then after a forced 0, and the second block starts slicer_apart
# decisions after the first. Probes that are compared sit a multiple of three decisions
# apart, where the 6 GHz clock meets the 1 ps output grid at the same phase.
proc wurrel::slicer_plan {} {
    variable steps_warm
    variable slicer_apart
    # The first probe falls on the decision at which the slicer-step deck reads its first.
    set slicer_warm [expr {$steps_warm - 1}]
    if {$slicer_apart % 3} {
        fail "slicer: the blocks must lie a multiple of three decisions apart, not $slicer_apart"
    }
    set plan {}
    set bit 0
    foreach block {a b} {
        while {[llength $plan] / 2 < $slicer_warm + ($block eq "b" ? $slicer_apart : 0)} {
            lappend plan force $bit
            set bit [expr {1 - $bit}]
        }
        foreach history {1 0} {
            lappend plan force $history probe "$block $history low" force $history probe "$block $history high" \
                force $history force $history
        }
    }
    return $plan
}

# One run of the memory deck over plan, a flat list of role and value, one pair a decision.
# Returns the wrdata file and writes the plan beside it.
proc wurrel::slicer_deck {name plan bases cm vdd} {
    variable slicer_list
    variable slicer_ladder
    variable slicer_rung
    variable slicer_force
    variable slicer_width
    set period [expr {1 / 6e9}]
    set edge 15e-12
    set first 30e-12
    set centre [expr {($slicer_ladder - 1) / 2.0}]

    set offsets {}
    set lines {}
    foreach {role value} $plan {
        switch $role {
            force { lappend offsets [expr {$value ? $slicer_force : -$slicer_force}] }
            ladder { lappend offsets [expr {($value - $centre) * $slicer_rung}] }
            probe { lappend offsets [expr {[lindex $value 2] eq "high" ? $slicer_width : -$slicer_width}] }
            default { fail "slicer: unknown role $role" }
        }
        lappend lines "$role $value"
    }
    set handle [open [file join [run_folder] ${name}_plan.txt] w]
    puts $handle [join $lines \n]
    close $handle

    set inputs {}
    set vectors {}
    foreach {slicer tag end settle} $slicer_list {
        set base [dict get $bases $tag]
        set points [list 0 [expr {$base + [lindex $offsets 0]}]]
        for {set k 1} {$k < [llength $offsets]} {incr k} {
            set change [expr {$first + ($k - 0.5) * $period}]
            lappend points $change [lindex $points end] [expr {$change + 10e-12}] [expr {$base + [lindex $offsets $k]}]
        }
        lappend inputs "Vsig_$tag sig_$tag 0 pwl([join [lmap value $points {format %.6g $value}]])" \
            "Bp_$tag p_$tag 0 v = cm + v(sig_$tag) / 2" "Bn_$tag n_$tag 0 v = cm - v(sig_$tag) / 2" \
            "Rp_$tag p_$tag s${tag}p {600*rscale}" "Rn_$tag n_$tag s${tag}n {600*rscale}"
        set instance [expr {[string index $tag 0] eq "d" ? "xdata" : "xerror"}]_[expr {$end < 0 ? "low" : "high"}]
        lappend vectors [list $tag $instance]
    }
    set stop [expr {$first + [llength $offsets] * $period + 60e-12}]
    set saves {}
    set lets {}
    set columns {}
    foreach item $vectors {
        lassign $item tag instance
        lappend saves v(ck_$tag) v(s${tag}p) v(s${tag}n) v(q$tag) v(q${tag}b) v($instance.setb) v($instance.resetb)
        lappend lets "let clock_$tag = v(ck_$tag)" "let x_$tag = v(s${tag}p) - v(s${tag}n)" \
            "let q_$tag = v(q$tag) - v(q${tag}b)" "let y_$tag = v($instance.setb) - v($instance.resetb)"
        lappend columns clock_$tag x_$tag q_$tag y_$tag
    }
    set control [list "tran 1p [format %.6g $stop] 0 2p" linearize {*}$lets "set wr_vecnames" "set wr_singlescale" \
                     "wrdata $name.txt [join $columns]" rusage]
    spice [deck slicer_memory $name [list CM $cm INPUTS [join $inputs \n] \
        CLOCK [format "%.6g %.6g %.6g %.6g %.6g" [expr {$first - $edge / 2}] $edge $edge [expr {$period / 2 - $edge}] $period] \
        SAVE ".save [join $saves]" CONTROL [join $control \n]]]
    return [data $name.txt 100]
}
