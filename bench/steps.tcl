namespace eval wurrel {
    # Probe plan a slicer: kind and code of each threshold in the order they are found, then
    # the codes it probes only while another slicer is still busy. Code 0 comes first, and the
    # error slicer's trim 0 is also its level 0.
    variable steps_plan {
        e even {trim 0 trim 1 trim 16 trim -16 trim 31 trim 32 trim 63 trim -63} {trim 40 trim -40 trim 8 trim 52 trim -1}
        o odd {trim 0 trim 1 trim 16 trim -16 trim 31 trim 32 trim 63 trim -63} {trim 40 trim -40 trim 8 trim 52 trim -1}
        x error {trim 0 trim 1 trim 16 level 16 level 40 level 63 trim -16 trim 31 trim 32 trim 63 trim -63} {}
    }
    variable steps_tap 21            ;# near the trained tap at every corner of the first lane
    # A slicer leaves its operating point over its first few decisions. At ss its flip at
    # trim +31 read 2.7 mV off two decisions after the operating point, 0.9 mV off after
    # four and within 0.2 mV after six, so every probe follows four warm-up decisions. The
    # slicer bench's trim_settling holds reads from there against reads 30 decisions later.
    variable steps_warm 4
    variable steps_retries 18        ;# rounds the deck may add for pairs that miss
    variable steps_tries 8           ;# extra pairs one code may take
    variable steps_trim_slope 4e-3   ;# first guesses, volts per code at the summer output
    variable steps_level_slope 5e-3
    variable steps_level_unit 1.3    ;# level unit against a trim unit, for the first level guess
    variable steps_error_scale 1.0   ;# error slicer's trim against the even slicer's
    variable steps_width 3e-3        ;# least half-width of a probe pair
    variable steps_bracket 10e-3     ;# widest bracket that ends a search
    variable steps_delays {8e-12 11e-12 14e-12 17e-12 20e-12 23e-12}  ;# after the slicer clock edge
    variable steps_linear 0.3        ;# regeneration difference short of saturation
    variable kickback_levels {0.03 0.06 0.09 0.12 0.15 0.18}  ;# differential at the summer inputs
}

# SLICER STEPS

# Each round sets every slicer's code and probes it twice, below and above its guessed
# threshold, after one short decision that brings the StrongARM from its operating point into
# the state it has between decisions. A pair whose decisions differ brackets the flip, and
# model/slicer.py reads the flip between the two probes from the StrongARM's regeneration
# difference. A pair that misses, or brackets too widely, is probed again around its own
# estimate within a bounded number of rounds.
proc wurrel::slicer_steps {} {
    variable steps_plan
    variable steps_linear
    variable steps_bracket
    corner
    set vdd [given SIGNOFF_VDD]
    set cm [steps_common_mode]
    set timing [steps_timing]

    set slicers {}
    set expect {}
    foreach {tag name required optional} $steps_plan {
        lappend slicers [list $tag $name [concat $required $optional] [expr {[llength $required] / 2}]]
        foreach {kind code} $required {
            lappend expect $kind:$name:$code
        }
    }
    spice [deck slicer_steps slicer_steps [list CM $cm {*}[steps_clocks $timing $vdd] \
        CONTROL [steps_control $slicers $timing $vdd slicer_steps_probes.txt]]]

    set steps [file join [run_folder] slicer_steps.txt]
    figures [python -m model.slicer steps [data slicer_steps_probes.txt [expr {[llength $expect] + 1}]] --vdd $vdd \
                 --linear $steps_linear --bracket $steps_bracket --expect [join $expect ,] --out $steps]
    return $steps
}

# The summer output's common mode at the corner with the tap on. The trim and level units
# follow it, and the slicers' steps depend on it.
proc wurrel::steps_common_mode {} {
    variable steps_tap
    set vdd [given SIGNOFF_VDD]
    set lines {}
    foreach bit [steps_bits 15 4] index {0 1 2 3} {
        lappend lines "Vb$index b$index 0 [expr {$bit * $vdd}]"
    }
    foreach bit [steps_bits $steps_tap 6] index {0 1 2 3 4 5} {
        lappend lines "Vt$index t$index 0 [expr {$bit * $vdd}]"
    }
    spice [deck slicer_steps_bias slicer_steps_bias [list CODES [join $lines \n]]]
    set handle [open [data slicer_steps_bias.txt 1]]
    set text [read $handle]
    close $handle
    if {![regexp {^\s*cm\s+(\S+)\s*$} $text -> cm] || ![string is double -strict $cm] || $cm <= 0} {
        fail "slicer_steps_bias.txt holds no common mode: '[string trim $text]'"
    }
    return $cm
}

# Bench clock edges (50% points, seconds). Each probe follows steps_warm decisions of 0, the
# last of them on a short pulse, and a full half period of precharge at the lane's 6 GHz. Each
# latch is read as its clock falls, the end of the time the lane gives a decision.
proc wurrel::steps_timing {} {
    variable steps_warm
    set half [expr {1 / 12e9}]
    set warm 15e-12
    set pulses {}
    for {set k 1} {$k < $steps_warm} {incr k} {
        lappend pulses [expr {$warm + 2 * ($k - 1) * $half}] [expr {$warm + (2 * $k - 1) * $half}]
    }
    set last [expr {$warm + 2 * ($steps_warm - 1) * $half}]
    lappend pulses $last [expr {$last + 40e-12}]
    set first [expr {$last + 40e-12 + $half}]
    set second [expr {$first + 2 * $half}]
    return [dict create half $half warm $warm warm_end [expr {$last + 40e-12}] warm_pulses $pulses first $first \
                second $second step [expr {$first + $half + 5e-12}] read [expr {$half - 3e-12}] \
                stop [expr {$second + $half}]]
}

proc wurrel::steps_clocks {timing vdd} {
    set edge 15e-12
    set half [dict get $timing half]
    set points [list 0 0]
    foreach {rise fall} [list {*}[dict get $timing warm_pulses] \
                             [dict get $timing first] [expr {[dict get $timing first] + $half}] \
                             [dict get $timing second] [expr {[dict get $timing second] + $half}]] {
        lappend points [expr {$rise - $edge / 2}] 0 [expr {$rise + $edge / 2}] $vdd \
            [expr {$fall - $edge / 2}] $vdd [expr {$fall + $edge / 2}] 0
    }
    set step [dict get $timing step]
    set warm [expr {[dict get $timing warm_end] + 5e-12}]
    return [list CLOCK [join [lmap value $points {format %.6g $value}]] \
                STEP [format "0 0 %.6g 0 %.6g 1" $step [expr {$step + 10e-12}]] \
                WARM [format "0 1 %.6g 1 %.6g 0" $warm [expr {$warm + 10e-12}]]]
}

# CONTROL SCRIPT

proc wurrel::steps_bits {code count} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $count)} {
        fail "steps: code $code does not fit $count bits"
    }
    set bits {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

# Code sources of one slicer as alter lines. The error slicer's other bank goes to zero.
proc wurrel::steps_code_lines {tag kind code vdd} {
    set trim [expr {$kind eq "trim" ? $code : 0}]
    set bits [steps_bits [expr {abs($trim)}] 6]
    lappend bits [expr {$trim < 0}]
    set lines {}
    foreach bit $bits index {0 1 2 3 4 5 6} {
        lappend lines "alter vr$tag$index dc = [expr {$bit * $vdd}]"
    }
    if {$tag eq "x"} {
        foreach bit [steps_bits [expr {$kind eq "level" ? $code : 0}] 6] index {0 1 2 3 4 5} {
            lappend lines "alter vl$index dc = [expr {$bit * $vdd}]"
        }
    } elseif {$kind ne "trim"} {
        fail "steps: only the error slicer has a level"
    }
    return $lines
}

# First guess and half-width of entry j (from 1) of a slicer's plan. Thresholds of the same
# kind found before it are extrapolated from code 0 as a*c + b*c^p, with p = 3 for the odd
# trims and 2 for the levels, and a negative trim mirrors its positive one. The mirror is
# only near, because each probe follows a 0 decision and that shifts both ends the same way.
proc wurrel::steps_guess {tag plan j} {
    variable steps_trim_slope
    variable steps_level_slope
    variable steps_level_unit
    variable steps_width
    variable steps_bracket
    set entries [lmap {kind code} $plan {list $kind $code}]
    lassign [lindex $entries [expr {$j - 1}]] kind code
    set zero [lsearch -exact [lmap entry $entries {lindex $entry 1}] 0]
    if {$zero < 0 || ($code != 0 && $zero > $j - 2)} {
        fail "steps: code 0 must come first in '$plan'"
    }
    if {$code == 0} {
        return [list "let guess = 0" "let width = $steps_width"]
    }
    if {$kind eq "level" && $code < 0} {
        fail "steps: level $code is negative"
    }
    set origin "\$r_${tag}_[expr {$zero + 1}]"
    set known {}
    set trim {}
    for {set i 0} {$i < $j - 1} {incr i} {
        lassign [lindex $entries $i] earlier_kind earlier
        if {$earlier_kind eq "trim" && $earlier > 0} {
            set trim [list $earlier "(\$r_${tag}_[expr {$i + 1}] - $origin)"]
        }
        if {$earlier_kind ne $kind || $earlier == 0} {
            continue
        }
        if {$kind eq "trim" && $earlier == -$code} {
            set mirror [list "let guess = 2 * $origin - \$r_${tag}_[expr {$i + 1}]" \
                            "let width = min([format %.6g [expr {0.5 * $steps_bracket}]], 0.01 * abs(guess - $origin) + $steps_width)"]
            if {$tag eq "x"} {
                return [steps_scaled $code $origin $trim $mirror]
            }
            return $mirror
        }
        if {($earlier > 0) == ($code > 0)} {
            lappend known [list [expr {abs($earlier)}] $earlier "(\$r_${tag}_[expr {$i + 1}] - $origin)"]
        }
    }
    set known [lsort -integer -index 0 [lmap item $known {list [expr {abs([lindex $item 1] - $code)}] {*}[lrange $item 1 end]}]]
    set known [lsort -integer -index 1 [lrange $known 0 1]]
    set own [steps_extrapolate $kind $code $origin $known $trim]
    if {$tag eq "x" && $kind eq "trim"} {
        return [steps_scaled $code $origin $trim $own]
    }
    return $own
}

proc wurrel::steps_extrapolate {kind code origin known trim} {
    variable steps_trim_slope
    variable steps_level_slope
    variable steps_level_unit
    variable steps_width
    set power [expr {$kind eq "trim" ? 3 : 2}]
    set slope [expr {$kind eq "trim" ? $steps_trim_slope : $steps_level_slope}]
    if {$kind eq "level" && [llength $known] == 0 && [llength $trim]} {
        lassign $trim trim_code trim_shift
        return [list "let guess = $origin + $trim_shift * [expr {$steps_level_unit * $code / double($trim_code)}]" \
                    "let width = 0.2 * abs(guess - $origin) + $steps_width"]
    }
    switch [llength $known] {
        0 {
            return [list "let guess = $origin + [expr {$slope * $code}]" \
                        "let width = [expr {0.25 * abs($slope * $code) + $steps_width}]"]
        }
        1 {
            lassign [lindex $known 0] - near shift
            return [list "let guess = $origin + $shift * [expr {double($code) / $near}]" \
                        "let width = 0.3 * abs(guess - $origin - $shift) + $steps_width"]
        }
        default {
            # The nearer of the two codes sets the width.
            lassign [lindex $known 0] - low_code low_shift
            lassign [lindex $known 1] - high_code high_shift
            set nearest [expr {abs($code - $low_code) < abs($code - $high_code) ? $low_shift : $high_shift}]
            set lower [expr {pow($low_code, $power - 1)}]
            set upper [expr {pow($high_code, $power - 1)}]
            return [list "let curve = ($high_shift / $high_code - $low_shift / $low_code) / [expr {$upper - $lower}]" \
                        "let line = $low_shift / $low_code - curve * $lower" \
                        "let guess = $origin + line * $code + curve * [expr {pow($code, $power)}]" \
                        "let width = 0.15 * abs(guess - $origin - $nearest) + $steps_width"]
        }
    }
}

# The error slicer's trim repeats the even slicer's at a smaller scale, so once the even
# slicer has found a code the error slicer's guess scales it, by the ratio of their last
# common positive code or else by a prior.
proc wurrel::steps_scaled {code origin trim own} {
    variable steps_plan
    variable steps_error_scale
    variable steps_width
    variable steps_bracket
    set even [concat {*}[lrange [lsearch -inline -index 0 [lmap {tag name required optional} $steps_plan {list $tag $required $optional}] e] 1 2]]
    set codes [lmap {kind value} $even {set value}]
    set index [lsearch -exact $codes $code]
    set zero [lsearch -exact $codes 0]
    if {$index < 0 || $zero < 0} {
        return $own
    }
    set even_shift "(\$r_e_[expr {$index + 1}] - \$r_e_[expr {$zero + 1}])"
    set lines [list "if \$k_e gt [expr {$index + 1}]"]
    set common -1
    if {[llength $trim]} {
        set common [lsearch -exact $codes [lindex $trim 0]]
    }
    if {$common >= 0} {
        lappend lines "  let scale = [lindex $trim 1] / (\$r_e_[expr {$common + 1}] - \$r_e_[expr {$zero + 1}])" \
            "  let guess = $origin + scale * $even_shift" \
            "  let width = min([format %.6g [expr {0.45 * $steps_bracket}]], 0.03 * abs(guess - $origin) + $steps_width)"
    } else {
        lappend lines "  let guess = $origin + $steps_error_scale * $even_shift" \
            "  let width = min([format %.6g [expr {0.45 * $steps_bracket}]], 0.06 * abs(guess - $origin) + $steps_width)"
    }
    return [list {*}$lines "else" {*}[lmap line $own {string cat "  " $line}] "end"]
}

# The first guess of whichever entry k_tag now points at. A caller that knows where a flip
# lies gives it as a guess and half-width for entry j under the key tag,j, or as
# {relative SHIFT WIDTH} from the flip of entry 1.
proc wurrel::steps_next_guess {tag plan indent {known {}}} {
    set lines {}
    for {set j 1} {$j <= [llength $plan] / 2} {incr j} {
        if {[dict exists $known $tag,$j] && [lindex [dict get $known $tag,$j] 0] eq "relative"} {
            lassign [dict get $known $tag,$j] - shift width
            set first [list [format "let guess = \$r_${tag}_1 + (%.6e)" $shift] [format "let width = %.6e" $width]]
        } elseif {[dict exists $known $tag,$j]} {
            lassign [dict get $known $tag,$j] guess width
            set first [list [format "let guess = %.6e" $guess] [format "let width = %.6e" $width]]
        } else {
            set first [steps_guess $tag $plan $j]
        }
        lappend lines "if \$k_$tag eq $j" {*}[lmap line $first {string cat "  " $line}] \
            "  set g_$tag = \"\$&guess\"" "  set w_$tag = \"\$&width\"" "end"
    }
    return [lmap line $lines {string cat $indent $line}]
}

# Nodes of each slicer in the deck: instance, inputs, latch and clock.
proc wurrel::steps_nodes {tag} {
    return [dict get {
        e {xslice_e sep sen qe qeb ck_e}
        o {xslice_o sop son qo qob ck_o}
        x {xslice_x sxp sxn qx qxb ck_x}
    } $tag]
}

# The line through a probe pair's regeneration differences at delay index i, where it crosses zero.
proc wurrel::steps_secant {tag i} {
    return "x1_$tag + y1_${tag}_$i * (x2_$tag - x1_$tag) / (y1_${tag}_$i - y2_${tag}_$i + 1e-12)"
}

proc wurrel::steps_control {slicers timing vdd file} {
    return [join [list [steps_pass $slicers $timing $vdd $file] rusage] \n]
}

# One search over the slicers' plans, which writes its pairs to file. Several passes can
# share a session, each after its own alter lines. A pass may end on a bracket wider than
# steps_bracket, up to widest.
proc wurrel::steps_pass {slicers timing vdd file {known {}} {widest {}}} {
    variable steps_retries
    variable steps_tries
    variable steps_delays
    variable steps_linear
    variable steps_width
    variable steps_bracket
    if {$widest eq ""} {
        set widest $steps_bracket
    }
    set half [dict get $timing half]
    set longest [tcl::mathfunc::max {*}[lmap item $slicers {expr {[llength [lindex $item 2]] / 2}}]]
    set required [tcl::mathfunc::max {*}[lmap item $slicers {lindex $item 3}]]
    set lines [list "echo \"* kind slicer code x1 q1 x2 q2, then delay y1 y2 for each delay\" > $file"]

    # FIRST GUESSES
    foreach item $slicers {
        lassign $item tag name plan
        lappend lines "set k_$tag = 1" "set tries_$tag = 0" "set low_$tag = -1" "set high_$tag = 1" \
            "set gain_$tag = 1" "set shift_$tag = 0"
        for {set j 1} {$j <= [llength $plan] / 2} {incr j} {
            lappend lines "set r_${tag}_$j = 0"
        }
    }
    foreach item $slicers {
        lassign $item tag name plan
        lappend lines {*}[steps_next_guess $tag $plan "" $known]
    }

    lappend lines "repeat [expr {$required + $steps_retries}]"
    set done [join [lmap item $slicers {string cat "\$k_[lindex $item 0] gt [lindex $item 3]"}] " and "]
    lappend lines "  if $done" "    break" "  end"

    # CODES AND PROBES
    foreach item $slicers {
        lassign $item tag name plan
        set count [expr {[llength $plan] / 2}]
        lappend lines "  if \$k_$tag le $count"
        set j 0
        foreach {kind code} $plan {
            incr j
            lappend lines "    if \$k_$tag eq $j" "      set kind_$tag = $kind" "      set code_$tag = $code"
            foreach line [steps_code_lines $tag $kind $code $vdd] {
                lappend lines "      $line"
            }
            lappend lines "    end"
        }
        lappend lines "    let source = (\$g_$tag - \$w_$tag - \$shift_$tag) / \$gain_$tag" "    set low_source_$tag = \"\$&source\"" \
            "    alter vlow_$tag dc = \$low_source_$tag" \
            "    let source = (\$g_$tag + \$w_$tag - \$shift_$tag) / \$gain_$tag" "    set high_source_$tag = \"\$&source\"" \
            "    alter vhigh_$tag dc = \$high_source_$tag" "  end"
    }
    lappend lines "  tran 1p [format %.6g [dict get $timing stop]] 0 1p"

    # DECISIONS
    foreach item $slicers {
        lassign $item tag name plan
        set count [expr {[llength $plan] / 2}]
        lassign [steps_nodes $tag] instance plus minus q qb clock
        lappend lines "  if \$k_$tag le $count" \
            "    let regen_$tag = v($instance.setb) - v($instance.resetb)" \
            "    let input_$tag = v($plus) - v($minus)" \
            "    let latch_$tag = v($q) - v($qb)"
        foreach probe {1 2} edge [list [dict get $timing first] [dict get $timing second]] {
            lappend lines \
                "    meas tran x${probe}_$tag find input_$tag at=[format %.6g [expr {$edge - 1e-12}]]" \
                "    meas tran q${probe}_$tag find latch_$tag at=[format %.6g [expr {$edge + [dict get $timing read]}]]" \
                "    meas tran c${probe}_$tag when v($clock)=[expr {$vdd / 2}] rise=1 from=[format %.6g [expr {$edge - 5e-12}]] to=[format %.6g [expr {$edge + $half / 2}]]"
            set index 0
            foreach delay $steps_delays {
                lappend lines "    let instant = c${probe}_$tag + $delay" \
                    "    meas tran y${probe}_${tag}_$index find regen_$tag at=\$&instant"
                incr index
            }
        }
        set record "\$kind_$tag $name \$code_$tag \$&x1_$tag \$&q1_$tag \$&x2_$tag \$&q2_$tag"
        set index 0
        foreach delay $steps_delays {
            append record " $delay \$&y1_${tag}_$index \$&y2_${tag}_$index"
            incr index
        }
        lappend lines "    echo \"probes: $name \$kind_$tag \$code_$tag, \$&x1_$tag V decides \$&q1_$tag, \$&x2_$tag V decides \$&q2_$tag\"" \
            "    let gain = max(0.97, min(1, (x2_$tag - x1_$tag) / (\$high_source_$tag - \$low_source_$tag)))" \
            "    let shift = x1_$tag - gain * \$low_source_$tag" \
            "    set gain_$tag = \"\$&gain\"" "    set shift_$tag = \"\$&shift\""

        # The estimate comes from the latest delay whose pair is still linear, and with a
        # bracket its signs must agree with the decisions as well.
        set bracketed "(q1_$tag lt 0) and (q2_$tag gt 0)"
        set decided "(abs(q1_$tag) gt [expr {$vdd / 2}]) and (abs(q2_$tag) gt [expr {$vdd / 2}])"
        lappend lines "    let estimate = (x1_$tag + x2_$tag) / 2"
        for {set index 0} {$index < [llength $steps_delays]} {incr index} {
            set linear "(abs(y1_${tag}_$index) lt $steps_linear) and (abs(y2_${tag}_$index) lt $steps_linear)"
            lappend lines "    if $linear and (not ($bracketed) or ((y1_${tag}_$index gt 0) and (y2_${tag}_$index lt 0)))" \
                "      let estimate = [steps_secant $tag $index]" "    end"
        }
        # Every decision narrows the bounds on the flip.
        foreach probe {1 2} {
            lappend lines "    if abs(q${probe}_$tag) gt [expr {$vdd / 2}]" \
                "      if q${probe}_$tag lt 0" \
                "        let bound = max(\$low_$tag, x${probe}_$tag)" "        set low_$tag = \"\$&bound\"" \
                "      else" \
                "        let bound = min(\$high_$tag, x${probe}_$tag)" "        set high_$tag = \"\$&bound\"" \
                "      end" \
                "    end"
        }
        lappend lines "    if $decided and $bracketed and ((x2_$tag - x1_$tag) le $widest)" "      echo \"$record\" >> $file"
        for {set j 1} {$j <= $count} {incr j} {
            lappend lines "      if \$k_$tag eq $j" "        set r_${tag}_$j = \"\$&estimate\"" "      end"
        }
        lappend lines "      let next = \$k_$tag + 1" "      set k_$tag = \"\$&next\"" \
            "      set tries_$tag = 0" "      set low_$tag = -1" "      set high_$tag = 1" "      set shift_$tag = 0" \
            {*}[steps_next_guess $tag $plan "      " $known] \
            "    else"

        # An undecided pair is probed again twice as wide. With the flip bounded on both sides
        # the next pair closes in on the estimate inside the bounds, and a miss moves past the
        # probe on the flip's side, as far as the estimate asks and at least one half-width.
        # A probe never lands on a bound, because a bound that barely decided lies on the flip
        # and a probe there cannot decide again: bounds closer than about one pair are
        # straddled by the next pair, and a wider pair keeps a quarter of its half-width inside.
        # Bounds that cross, because the first probe flips a little apart from the second,
        # give a pair just inside the widest bracket around their middle.
        lappend lines "      if not ($decided)" \
            "        let guess = \$g_$tag" \
            "        let width = 2 * \$w_$tag" \
            "      else" \
            "        if (\$low_$tag gt -1) and (\$high_$tag lt 1) and (\$low_$tag lt \$high_$tag)" \
            "          let width = min([format %.6g [expr {0.45 * $steps_bracket}]], max($steps_width, (\$high_$tag - \$low_$tag) / 6))" \
            "          if (\$high_$tag - \$low_$tag) lt 2.5 * width" \
            "            let guess = (\$low_$tag + \$high_$tag) / 2" \
            "            let width = min([format %.6g [expr {0.45 * $steps_bracket}]], max([format %.6g [expr {0.5 * $steps_width}]], 0.6 * (\$high_$tag - \$low_$tag)))" \
            "          else" \
            "            let guess = max(\$low_$tag + 1.25 * width, min(\$high_$tag - 1.25 * width, estimate))" \
            "          end" \
            "        else" \
            "          let width = \$w_$tag" \
            "          if \$low_$tag ge \$high_$tag" \
            "            let guess = (\$low_$tag + \$high_$tag) / 2" \
            "            let width = [format %.6g [expr {0.4 * $steps_bracket}]]" \
            "            set low_$tag = -1" "            set high_$tag = 1" \
            "          else" \
            "            if q1_$tag gt 0" \
            "              let guess = max(x1_$tag - 4 * width, min(x1_$tag - width, estimate))" \
            "            else" \
            "              let guess = min(x2_$tag + 4 * width, max(x2_$tag + width, estimate))" \
            "            end" \
            "          end" \
            "        end" \
            "      end" \
            "      set g_$tag = \"\$&guess\"" "      set w_$tag = \"\$&width\"" \
            "      echo \"probes: $name next around \$g_$tag V +- \$w_$tag V, flip within \$low_$tag to \$high_$tag V\"" \
            "      let next = \$tries_$tag + 1" "      set tries_$tag = \"\$&next\"" \
            "      if \$tries_$tag gt $steps_tries"
        for {set j 1} {$j <= $count} {incr j} {
            lappend lines "        if \$k_$tag eq $j" "          set r_${tag}_$j = \"\$&estimate\"" "        end"
        }
        lappend lines "        echo \"probes: $name gives up \$kind_$tag \$code_$tag\"" \
            "        let next = \$k_$tag + 1" "        set k_$tag = \"\$&next\"" "        set tries_$tag = 0" \
            "        set low_$tag = -1" "        set high_$tag = 1" "        set shift_$tag = 0" \
            {*}[steps_next_guess $tag $plan "        " $known] \
            "      end" "    end" "  end"
    }
    lappend lines "  destroy all" "end"
    return [join $lines \n]
}

# KICKBACK

# The summers drive the slicers as in the lane while the signal steps up once a cycle after a
# first decision. Each slicer's decision pulls its summer output toward zero, and
# model/slicer.py measures that dip against the output just before the clock edge.
proc wurrel::kickback {} {
    variable steps_tap
    variable kickback_levels
    corner
    set vdd [given SIGNOFF_VDD]
    set period [expr {1 / 6e9}]
    set edge 15e-12
    set first 30e-12

    set lines [list "Vcal cal 0 0"]
    foreach bit [steps_bits 15 4] index {0 1 2 3} {
        lappend lines "Vb$index b$index 0 [expr {$bit * $vdd}]"
    }
    foreach bit [steps_bits $steps_tap 6] index {0 1 2 3 4 5} {
        lappend lines "Vt$index t$index 0 [expr {$bit * $vdd}]"
    }

    # One cycle a level, the first one twice. Each change comes a quarter period after the odd
    # clock edge, so both summer outputs settle before their next edge.
    set points [list 0 [lindex $kickback_levels 0]]
    set cycle 1
    foreach level [lrange $kickback_levels 1 end] {
        incr cycle
        set change [expr {$first + ($cycle - 0.25) * $period}]
        lappend points $change [lindex $points end] [expr {$change + 10e-12}] $level
    }
    set plus [join [lmap {time level} $points {format "%.6g %.6g" $time [expr {$level / 2}]}]]
    set minus [join [lmap {time level} $points {format "%.6g %.6g" $time [expr {-$level / 2}]}]]
    set width [expr {$period / 2 - $edge}]
    set stop [expr {$first + $cycle * $period + 60e-12}]
    spice [deck kickback kickback [list CODES [join $lines \n] LEVELS_P $plus LEVELS_N $minus \
        CKI [format "%.6g %.6g %.6g %.6g %.6g" [expr {$first - $edge / 2}] $edge $edge $width $period] \
        CKBI [format "%.6g %.6g %.6g %.6g %.6g" [expr {$first + $period / 2 - $edge / 2}] $edge $edge $width $period] \
        STOP [format %.6g $stop]]]
    figures [python -m model.slicer kickback [data kickback.txt 100] --vdd $vdd]
}
