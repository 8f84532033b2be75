namespace eval wurrel {
    variable offset_seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
    variable offset_tap_boost 15         ;# boost code of the tap DAC sweep
    variable offset_zero_width 9e-3      ;# first half-width around a slicer's own threshold
    variable offset_zero_bracket 20e-3   ;# widest bracket that gives a slicer's own threshold
    variable offset_gain_spread 0.1      ;# first half-width of a gain probe, a share of its nominal move
    variable offset_residual_width 4.5e-3 ;# first half-width around a trimmed slicer's expected flip
    variable offset_sessions 2           ;# ngspice sessions a threshold round runs in at once
    variable offset_blocks {
        frontend {xterm xctle xsum_e xsum_o}
        slicers {xclk xslice_e xslice_o xslice_x}
    }
}

# SEEDED DECKS

# signoff's header sets `.option seed=1`, and ngspice keeps the first seed it reads, so a
# mismatch run of another seed includes a copy of the header with that line changed.
proc wurrel::seeded_header {seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        fail "mismatch seed '$seed' is not a positive integer"
    }
    set source [readable SIGNOFF_HEADER]
    set handle [open $source]
    set text [read $handle]
    close $handle
    set count [regsub -all -line -nocase {^\s*\.option\s+seed\s*=\s*\d+\s*$} $text ".option seed=$seed" text]
    if {$count != 1} {
        fail "$source holds $count `.option seed` lines, expected exactly one"
    }
    set path [file join [run_folder] header_seed$seed.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A deck filled as `deck` fills it, then drawing mismatch under seed: the header's include
# points at the seeded copy and the template's `mismatch=0` becomes 1.
proc wurrel::mismatch_deck {template name tokens seed} {
    set header [seeded_header $seed]
    set path [deck $template $name $tokens]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set include ".include [readable SIGNOFF_HEADER]"
    set includes [lsearch -all -exact [lmap line $lines {string trim $line}] $include]
    if {[llength $includes] != 1} {
        fail "deck $name includes the signoff header [llength $includes] times, expected once"
    }
    lset lines [lindex $includes 0] ".include $header"
    set switched 0
    set lines [lmap line $lines {
        if {[regsub {^(\s*\.param\M.*\mmismatch\s*=\s*)0\M} $line {\11} line]} {
            incr switched
        }
        set line
    }]
    if {$switched != 1} {
        fail "deck $name sets `mismatch=0` on $switched .param lines, expected one"
    }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

# DRAWS

# Each seed's draws are listed from the whole receiver as the lane places it, and turned into
# alter lines for the front-end and slicer decks. Returns seed -> {frontend FILE slicers FILE}.
proc wurrel::offset_draws {seeds} {
    set listings {}
    foreach seed $seeds {
        spice [mismatch_deck offset_draws offset_draws_$seed [list LISTING offset_draws_$seed.txt] $seed]
        lappend listings [data offset_draws_$seed.txt 100]
    }
    python -m model.offsets alters {*}$listings
    set alters {}
    foreach seed $seeds listing $listings {
        set stem [file rootname $listing]
        foreach kind {frontend slicers} {
            dict set alters $seed $kind [data [file tail ${stem}_$kind.alter] 10]
        }
    }
    return $alters
}

# A slicer's own offset is mostly its input pair's threshold difference, which makes the
# first guess of its flip at trim 0. Returns e, o and x -> volts.
proc wurrel::offset_own_guess {files} {
    set draws {}
    foreach line [alter_lines [dict get $files slicers]] {
        if {[regexp {^alter @n\.(xslice_[eox])\.nin_([pn])\[delvtrand\]=(\S+)$} $line -> block side value]} {
            dict set draws $block $side $value
        }
    }
    set guess {}
    foreach tag {e o x} {
        if {![dict exists $draws xslice_$tag p] || ![dict exists $draws xslice_$tag n]} {
            fail "[dict get $files slicers] sets no draw of xslice_$tag's input pair"
        }
        dict set guess $tag [expr {[dict get $draws xslice_$tag n] - [dict get $draws xslice_$tag p]}]
    }
    return $guess
}

proc wurrel::alter_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [string trim $text] \n]
}

# FRONT END

# Summer outputs of every sample at every boost code with cal closed, the tap at code 0 and the
# input at rest; with tap then every tap code with cal open at offset_tap_boost.
proc wurrel::offset_frontend {alters {tap 1}} {
    variable offset_tap_boost
    set vdd [given SIGNOFF_VDD]
    set file offset_frontend.txt
    set lines [list "echo \"* kind seed code even odd, differential summer outputs in volts\" > $file"]
    dict for {seed files} $alters {
        lappend lines "* SAMPLE $seed" {*}[alter_lines [dict get $files frontend]] "alter vcal dc = $vdd"
        foreach index {0 1 2 3 4 5} {
            lappend lines "alter vt$index dc = 0"
        }
        for {set code 0} {$code < 16} {incr code} {
            foreach bit [code_bits $code 4] index {0 1 2 3} {
                lappend lines "alter vb$index dc = [expr {$bit * $vdd}]"
            }
            lappend lines {*}[offset_point boost $seed $code $file]
        }
        if {!$tap} {
            continue
        }
        lappend lines "alter vcal dc = 0"
        foreach bit [code_bits $offset_tap_boost 4] index {0 1 2 3} {
            lappend lines "alter vb$index dc = [expr {$bit * $vdd}]"
        }
        for {set code 0} {$code < 64} {incr code} {
            foreach bit [code_bits $code 6] index {0 1 2 3 4 5} {
                lappend lines "alter vt$index dc = [expr {$bit * $vdd}]"
            }
            lappend lines {*}[offset_point tap $seed $code $file]
        }
    }
    lappend lines rusage
    spice [deck offset_frontend offset_frontend [list CONTROL [join $lines \n]]]
    set codes [expr {$tap ? 80 : 16}]
    return [data $file [expr {[dict size $alters] * $codes + 1}]]
}

proc wurrel::offset_point {kind seed code file} {
    return [list op "let even = v(sep) - v(sen)" "let odd = v(sop) - v(son)" \
                "echo \"$kind $seed $code \$&even \$&odd\" >> $file" "destroy all"]
}

# SLICER THRESHOLDS

proc wurrel::offset_slicers {plans} {
    return [lmap tag {e o x} name {even odd error} {
        set plan [dict get $plans $tag]
        list $tag $name $plan [expr {[llength $plan] / 2}]
    }]
}

# Transient sessions over the samples, offset_sessions of them at once, one ngspice process and
# thread each: each sample's draws, then a search of the three slicers' flips at the given
# codes, first around the given guesses. Every sample's alter lines set every device, so a
# sample's records do not depend on the session it runs in. The round ran as one session
# until the offset bench became the longest job of CI. Returns seed -> records.
proc wurrel::offset_thresholds {name alters plans guesses {widest {}}} {
    variable offset_sessions
    set vdd [given SIGNOFF_VDD]
    set timing [steps_timing]
    set records {}
    set parts {}
    set index 0
    dict for {seed files} $alters {
        set file ${name}_$seed.txt
        dict set records $seed $file
        set known {}
        foreach tag {e o x} {
            dict set known $tag,1 [list [dict get $guesses $seed $tag] [dict get $guesses $seed width]]
            if {[dict exists $guesses $seed $tag,2]} {
                dict set known $tag,2 [dict get $guesses $seed $tag,2]
            }
        }
        dict lappend parts [expr {$index % $offset_sessions}] "* SAMPLE $seed" \
            {*}[alter_lines [dict get $files slicers]] \
            [steps_pass [offset_slicers [dict get $plans $seed]] $timing $vdd $file $known $widest]
        incr index
    }
    set runs {}
    dict for {part lines} $parts {
        # Every round's operating point goes straight to source stepping. Both gmin stepping
        # methods failed on 6 of the 22 residual rounds at tt before source stepping converged,
        # which took a third of the session, and the records came out within 0.07 mV of those
        # runs.
        set control [join [list "option gminsteps=0" {*}$lines rusage] \n]
        lappend runs [spice_start [deck slicer_steps ${name}_part$part \
                                      [list CM [steps_common_mode] {*}[steps_clocks $timing $vdd] CONTROL $control]]]
    }
    foreach run $runs {
        spice_wait $run
    }
    dict for {seed file} $records {
        dict set records $seed [data $file 2]
    }
    return $records
}

# DRAW CHECK

# The lane deck filled as the lane fills it, with the seed's draws, lists its devices without
# an analysis. The offset decks then read back what their alter lines set, and every device
# of the front end and the slicers must hold the lane's draw. Returns the count that do not.
proc wurrel::offset_draw_check {seed alters {blocks {}}} {
    variable offset_blocks
    if {$blocks eq ""} {
        set blocks [concat {*}[dict values $offset_blocks]]
    }
    set vdd [given SIGNOFF_VDD]
    set folder [run_folder]

    set sources [file join $folder offset_check_sources.sp]
    python -m model.lane sources $sources --bits 16 --instant 300 --sample-delay 25 --vdd $vdd
    set path [mismatch_deck lane offset_check_lane [list SOURCES $sources STOP 1e-9 CODES [code_sources 15 0 0]] $seed]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set trimmed [lmap line $lines {string tolower [string trim $line]}]
    set first [lsearch -all -exact $trimmed .control]
    set last [lsearch -all -exact $trimmed .endc]
    if {[llength $first] != 1 || [llength $last] != 1 || $last < $first} {
        fail "$path holds no single .control block to replace with a listing"
    }
    set lines [lreplace $lines $first $last .control "listing expand > offset_check_lane.txt" quit .endc]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    spice $path

    set files [dict get $alters $seed]
    set readback {}
    foreach kind [dict keys $offset_blocks] {
        set file offset_check_$kind.txt
        set lines [list "set numdgt=15" "echo \"* draws read back after the alter lines\" > $file"]
        foreach line [alter_lines [dict get $files $kind]] {
            if {![regexp {^alter (@\S+\[delvtrand\])=} $line -> device]} {
                fail "[dict get $files $kind]: cannot read the device of '$line'"
            }
            lappend lines $line "print $device >> $file"
        }
        if {$kind eq "frontend"} {
            spice [deck offset_frontend offset_check_$kind [list CONTROL [join $lines \n]]]
        } else {
            set timing [steps_timing]
            spice [deck slicer_steps offset_check_$kind [list CM 0.5 {*}[steps_clocks $timing $vdd] \
                                                             CONTROL [join $lines \n]]]
        }
        lappend readback [data $file 10]
    }
    set found [parse [python -m model.offsets check [data offset_check_lane.txt 100] {*}$readback \
                          --blocks [join $blocks ,]]]
    return [need $found draw_mismatches]
}

# OWN THRESHOLDS

# Each slicer's flip at trim 0 for every sample, from a first pair wide enough to hold most
# flips, which ends the search at once. The same pass then finds the flip at one more trim code
# near where calibration will land, which gives the sample's trim gain. Returns SEED:FILE items.
proc wurrel::offset_own {alters table frontend} {
    variable offset_zero_width
    variable offset_zero_bracket
    variable offset_gain_spread
    variable steps_width
    set guesses {}
    dict for {seed files} $alters {
        dict set guesses $seed [dict merge [offset_own_guess $files] [dict create width $offset_zero_width]]
    }
    set items [lmap seed [dict keys $guesses] {
        string cat $seed : [join [lmap tag {e o x} {format %.6e [dict get $guesses $seed $tag]}] ,]
    }]
    set found [python -m model.offsets probes --nominal $table --frontend $frontend --guess {*}$items]

    set plans {}
    foreach line [split [string trim $found] \n] {
        if {![regexp {^probe (\d+) even (-?\d+) (\S+) odd (-?\d+) (\S+) error (-?\d+) (\S+)$} $line -> seed \
                  even_code even_shift odd_code odd_shift error_code error_shift]} {
            fail "model.offsets probes: cannot read '$line'"
        }
        foreach tag {e o x} code [list $even_code $odd_code $error_code] shift [list $even_shift $odd_shift $error_shift] {
            dict set plans $seed $tag [list trim 0 trim $code]
            set width [expr {min($offset_zero_width, $offset_gain_spread * abs($shift) + $steps_width)}]
            dict set guesses $seed $tag,2 [list relative $shift $width]
        }
    }
    if {[lsort -integer [dict keys $plans]] ne [lsort -integer [dict keys $alters]]} {
        fail "model.offsets probes gave probes for samples [dict keys $plans], expected [dict keys $alters]"
    }
    set records [offset_thresholds offset_zero $alters $plans $guesses $offset_zero_bracket]
    return [lmap {seed file} $records {string cat $seed : $file}]
}

proc wurrel::offset_measure {} {
    variable steps_linear
    variable steps_bracket
    variable offset_zero_bracket
    return [list --vdd [given SIGNOFF_VDD] --linear $steps_linear --bracket $steps_bracket \
                --zero-bracket $offset_zero_bracket]
}

# LANE'S SAMPLE

# Path offsets of one seed per boost code for the three slicers, in the table's convention,
# against the corner's model table, and each slicer's trim gain. Returns even, odd and error ->
# sixteen volts each, and gain -> even, odd and error -> the gain.
proc wurrel::sample_offsets {seed table} {
    set alters [offset_draws [list $seed]]
    set frontend [offset_frontend $alters 0]
    set found [python -m model.offsets sample --nominal $table --frontend $frontend \
                   --zero {*}[offset_own $alters $table $frontend] {*}[offset_measure]]
    return [offset_rows $found sample]
}

# The front end's own offsets without mismatch, from its operating points at every boost code,
# in the same form as sample_offsets with trim gains of 1.
proc wurrel::systematic_offsets {table} {
    set empty [file join [run_folder] nominal_alters.txt]
    close [open $empty w]
    set frontend [offset_frontend [dict create 0 [dict create frontend $empty]] 0]
    set found [python -m model.offsets systematic --nominal $table --frontend $frontend]
    return [offset_rows $found systematic]
}

proc wurrel::offset_rows {found verb} {
    set offsets {}
    foreach line [split $found \n] {
        if {[regexp {^offset\s+(even|odd|error)\s+(.*)$} $line -> slicer values]} {
            dict set offsets $slicer $values
        } elseif {[regexp {^gain\s+(even|odd|error)\s+(\S+)$} $line -> slicer value]} {
            dict set offsets gain $slicer $value
        }
    }
    foreach slicer {even odd error} {
        if {![dict exists $offsets $slicer] || [llength [dict get $offsets $slicer]] != 16} {
            fail "model.offsets $verb gave no sixteen offsets for the $slicer slicer"
        }
        if {![dict exists $offsets gain $slicer] || ![string is double -strict [dict get $offsets gain $slicer]]} {
            fail "model.offsets $verb gave no trim gain for the $slicer slicer"
        }
    }
    return $offsets
}

# The corner's model table with the sample's offsets and trim rows, written as name.txt in the
# run folder.
proc wurrel::sample_table {table offsets name} {
    set path [file join [run_folder] $name.txt]
    set file [file join [run_folder] $name.offsets]
    set handle [open $file w]
    foreach slicer {even odd error} {
        puts $handle "offset $slicer [dict get $offsets $slicer]"
    }
    foreach slicer {even odd error} {
        puts $handle "gain $slicer [dict get $offsets gain $slicer]"
    }
    close $handle
    python -m model.offsets table --nominal $table --offsets $file --out $path
    return [data $name.txt 40]
}

# OFFSET BENCH

# The corner's model table, built as the model bench builds it, with no offsets.
proc wurrel::offset_table {} {
    variable offset_spent
    set table [lindex [corner_table] 0]
    dict set offset_spent table [cpu_minutes]
    return $table
}

# Each seed's path offsets, the trims that the logic finds on its table, and the residual with
# those trims on transistors. Prints the figures and returns the count of devices whose draw
# differs from the lane's.
proc wurrel::offset_samples {table seeds} {
    variable offset_residual_width
    variable train_seed
    variable offset_spent
    set folder [run_folder]
    set binary [logic_binary wurrel_train]

    set alters [offset_draws $seeds]
    set mismatches [offset_draw_check [lindex $seeds 0] $alters]
    set frontend [offset_frontend $alters]
    dict set offset_spent frontend [cpu_minutes]
    set zeros [offset_own $alters $table $frontend]
    dict set offset_spent own [cpu_minutes]

    # TRAINING ON EACH SAMPLE'S TABLE
    set training [file join $folder offset_training.txt]
    python -m model.offsets train --nominal $table --frontend $frontend --zero {*}$zeros \
        --binary $binary --train-seed $train_seed --tables $folder --out $training {*}[offset_measure]
    set trained [offset_read_training [data offset_training.txt [llength $seeds]]]

    # RESIDUAL ON TRANSISTORS
    set plans {}
    set guesses {}
    foreach seed $seeds {
        set sample [dict get $trained $seed]
        dict set plans $seed [dict create e [list trim [dict get $sample trim_even]] \
                                  o [list trim [dict get $sample trim_odd]] x [list trim [dict get $sample trim_error]]]
        dict set guesses $seed [dict create e [dict get $sample guess_even] o [dict get $sample guess_odd] \
                                    x [dict get $sample guess_error] width $offset_residual_width]
    }
    set residuals [lmap {seed file} [offset_thresholds offset_residual $alters $plans $guesses] {string cat $seed : $file}]
    dict set offset_spent residual [cpu_minutes]

    figures [python -m model.offsets figures --nominal $table --frontend $frontend --zero {*}$zeros \
                 --training $training --residual {*}$residuals --csv [file join $folder offset_samples.csv] \
                 {*}[offset_measure]]
    puts "draw_mismatches = $mismatches"
    return $mismatches
}

# WURREL_OFFSET_SEEDS replaces the bench's own seeds with a list of positive integers,
# separated by spaces or commas, for runs on samples that CI never draws.
proc wurrel::offset_seed_list {} {
    variable offset_seeds
    if {![info exists ::env(WURREL_OFFSET_SEEDS)]} {
        return $offset_seeds
    }
    set text $::env(WURREL_OFFSET_SEEDS)
    set seeds [split [string trim [regsub -all {[\s,]+} $text " "]] " "]
    if {[llength $seeds] == 0 || [lindex $seeds 0] eq ""} {
        fail "WURREL_OFFSET_SEEDS holds no seed: '$text'"
    }
    set seeds [lmap seed $seeds {
        if {![regexp {^[0-9]+$} $seed] || [scan $seed %d] < 1} {
            fail "WURREL_OFFSET_SEEDS must list positive integers, and '$seed' is not one"
        }
        scan $seed %d
    }]
    if {[llength [lsort -unique -integer $seeds]] != [llength $seeds]} {
        fail "WURREL_OFFSET_SEEDS names a seed twice: '$text'"
    }
    return $seeds
}

proc wurrel::offset {} {
    variable offset_spent {}
    corner
    set seeds [offset_seed_list]
    set table [offset_table]
    set mismatches [offset_samples $table $seeds]

    # CPU SPLIT
    set spent [dict merge $offset_spent [dict create end [cpu_minutes]]]
    set previous 0
    foreach {step name} {table table frontend frontend own own_thresholds residual training_residual} {
        puts [format "cpu_%s_minutes = %.2f" $name [expr {[dict get $spent $step] - $previous}]]
        set previous [dict get $spent $step]
    }
    puts [format "cpu_per_sample_minutes = %.3f" \
              [expr {([dict get $spent end] - [dict get $spent table]) / [llength $seeds]}]]
    puts "cpu_minutes = [cpu_minutes]"
    if {$mismatches != 0} {
        fail "$mismatches devices hold other draws in the offset decks than in the lane deck"
    }
}

proc wurrel::offset_read_training {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set trained {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
            continue
        }
        set words [split [regsub -all {\s+} [string trim $line] " "]]
        if {[lindex $words 0] ne "seed" || [llength $words] % 2} {
            fail "$path: cannot read '$line'"
        }
        dict set trained [lindex $words 1] [dict create {*}[lrange $words 2 end]]
    }
    return $trained
}
