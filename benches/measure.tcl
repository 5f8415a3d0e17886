namespace eval measure {
    namespace export *
}

proc measure::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# table io
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "waveform table $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform table $path has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "waveform table $path line $row has [llength $values] fields, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![measure::is_number $value]} {
                error "waveform table $path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform table has no column $name"
    }
    return [dict get $table $name]
}

# edges and samples
proc measure::crossings {times values level edge} {
    if {[llength $times] != [llength $values]} {
        error "crossings: [llength $times] times against [llength $values] values"
    }
    if {$edge ni {rise fall}} {
        error "crossings: edge must be rise or fall, not '$edge'"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

proc measure::sample {times values at} {
    set count [llength $times]
    if {$count == 0 || $count != [llength $values]} {
        error "sample: empty or unequal waveform"
    }
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "sample: time $at lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# mean over a window from a running integral
proc measure::window_mean {times integral t0 t1} {
    if {$t1 <= $t0} {
        error "window_mean: empty window $t0 to $t1"
    }
    set e0 [measure::sample $times $integral $t0]
    set e1 [measure::sample $times $integral $t1]
    return [expr {($e1 - $e0) / ($t1 - $t0)}]
}

# worst of a list by magnitude, keeping its sign
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

proc measure::median {values} {
    if {[llength $values] == 0} {
        error "median: no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# switching cycles
# A cycle runs from one m1 turn-on to the next. It is steady when its
# rectifier was opened by the detector, its restart current is small and
# its period is within the tolerance of the late cycles' median.
proc measure::cycles {on_times off_times rectifier_off_times} {
    set cycles {}
    foreach start [lrange $on_times 0 end-1] stop [lrange $on_times 1 end] {
        set off {}
        foreach time $off_times {
            if {$time > $start && $time < $stop} {
                set off $time
                break
            }
        }
        set opened {}
        foreach time $rectifier_off_times {
            if {$time > $start && $time < $stop} {
                set opened $time
            }
        }
        if {$off eq "" || $opened eq ""} {
            lappend cycles [dict create start $start stop $stop complete 0]
            continue
        }
        lappend cycles [dict create start $start stop $stop complete 1 \
            ton [expr {$off - $start}] rectifier_off $opened period [expr {$stop - $start}]]
    }
    return $cycles
}

proc measure::steady_flags {cycles restart_currents max_restart period_tolerance} {
    if {[llength $cycles] != [llength $restart_currents]} {
        error "steady_flags: [llength $cycles] cycles against [llength $restart_currents] restart currents"
    }
    set late {}
    foreach cycle [lrange $cycles end-3 end] {
        if {[dict get $cycle complete]} {
            lappend late [dict get $cycle period]
        }
    }
    if {[llength $late] == 0} {
        return [lrepeat [llength $cycles] 0]
    }
    set reference [measure::median $late]
    set flags {}
    foreach cycle $cycles current $restart_currents {
        set steady [dict get $cycle complete]
        if {$steady} {
            set period [dict get $cycle period]
            if {abs($period - $reference) > $period_tolerance * $reference} {
                set steady 0
            }
            if {abs($current) > $max_restart} {
                set steady 0
            }
        }
        lappend flags $steady
    }
    return $flags
}

# cycles from the start edge until every later cycle is steady
# A run with no steady tail, or shorter than the cycles it needed, reports
# one more than the larger of the two, so a short run cannot pass.
proc measure::startup_cycles {flags {min_cycles 0}} {
    set count [llength $flags]
    if {$count == 0} {
        error "startup_cycles: no cycles"
    }
    if {![lindex $flags end] || $count < $min_cycles} {
        return [expr {max($count, $min_cycles) + 1}]
    }
    set first $count
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        if {![lindex $flags $index]} {
            break
        }
        set first $index
    }
    return [expr {$first + 1}]
}

# first cycle, from index first on, of the longest tail over which Cin gives
# up or takes at most a share of the energy through the converter's
# terminal, or -1 when no tail settles so
proc measure::settled_from {times vterm eterm cycles first cin share} {
    if {[llength $cycles] == 0} {
        error "settled_from: no cycles"
    }
    set t1 [dict get [lindex $cycles end] stop]
    set v1 [measure::sample $times $vterm $t1]
    for {set index $first} {$index < [llength $cycles]} {incr index} {
        set t0 [dict get [lindex $cycles $index] start]
        set v0 [measure::sample $times $vterm $t0]
        set stored [expr {0.5 * $cin * ($v1 * $v1 - $v0 * $v0)}]
        set through [expr {[measure::sample $times $eterm $t1] - [measure::sample $times $eterm $t0]}]
        if {$through <= 0} {
            error "settled_from: no energy entered the terminal from $t0 on"
        }
        if {abs($stored) <= $share * $through} {
            return $index
        }
    }
    return -1
}

# mean of one waveform over the mean of another, from their running integrals
proc measure::ratio {times numerator denominator t0 t1} {
    set bottom [measure::window_mean $times $denominator $t0 $t1]
    if {$bottom == 0} {
        error "ratio: the denominator averages zero from $t0 to $t1"
    }
    return [expr {[measure::window_mean $times $numerator $t0 $t1] / $bottom}]
}

# current at every rectifier turn-off after a time, in mA
proc measure::turnoffs {times current rectifier_off_times after} {
    set found {}
    foreach time $rectifier_off_times {
        if {$time > $after} {
            lappend found [expr {1e3 * [measure::sample $times $current $time]}]
        }
    }
    return $found
}

# A time-out opens the rectifier while its own detector reads no trip, or
# holds m1 on past the longest on-time. The other detector is left out: it
# decides from dead2 on, which starts with the opening.
proc measure::timed_out {cycle times trip level max_ton} {
    if {![dict get $cycle complete]} {
        return 0
    }
    if {[measure::sample $times $trip [dict get $cycle rectifier_off]] < $level} {
        return 1
    }
    expr {[dict get $cycle ton] > $max_ton}
}

# time that the first signal and either of the others all exceed a level
proc measure::overlap {times first second third level} {
    set count [llength $times]
    foreach values [list $first $second $third] {
        if {[llength $values] != $count} {
            error "overlap: [llength $values] values against $count times"
        }
    }
    set total 0.0
    set previous_time [lindex $times 0]
    foreach time $times a $first b $second c $third {
        if {$a > $level && ($b > $level || $c > $level)} {
            set total [expr {$total + $time - $previous_time}]
        }
        set previous_time $time
    }
    return $total
}

# trim code whose on-time is nearest the target
# The on-time falls by 4.2 to 4.35% a code (ontime_trim), so the first
# measurement predicts the code. A code whose on-time lies within half of
# min_step of the target is the nearest one and ends the search; otherwise
# the neighbour towards the target is measured too. Each measurement is a
# whole ngspice process, so the window saves one in most runs.
proc measure::search_code {target start evaluate {lowest 0} {highest 15} {max_error 0.035} {min_step 0.04}} {
    set high [expr {2.0 * (1.0 + $min_step) / (2.0 + $min_step)}]
    set low [expr {2.0 / (2.0 + $min_step)}]
    set tons [dict create]
    set ton [{*}$evaluate $start]
    dict set tons $start $ton
    set code $start
    if {$ton / $target > $high || $ton / $target < $low} {
        set code [expr {$start + int(round(log($ton / $target) / log(1.043)))}]
        set code [expr {min($highest, max($lowest, $code))}]
    }
    set visited 0
    while {$visited < 6} {
        incr visited
        if {![dict exists $tons $code]} {
            dict set tons $code [{*}$evaluate $code]
        }
        set ton [dict get $tons $code]
        if {$ton / $target <= $high && $ton / $target >= $low} {
            break
        }
        set next [expr {$ton > $target ? $code + 1 : $code - 1}]
        if {$next < $lowest || $next > $highest} {
            break
        }
        if {![dict exists $tons $next]} {
            dict set tons $next [{*}$evaluate $next]
        }
        set next_ton [dict get $tons $next]
        if {($ton - $target) * ($next_ton - $target) <= 0} {
            break
        }
        set code $next
    }
    set best {}
    dict for {candidate candidate_ton} $tons {
        if {$best eq "" || abs($candidate_ton - $target) < abs([dict get $tons $best] - $target)} {
            set best $candidate
        }
    }
    set best_ton [dict get $tons $best]
    if {abs($best_ton - $target) > $max_error * $target} {
        error [format "no code within range: nearest is code %d at %.4g s against %.4g s" $best $best_ton $target]
    }
    return [list $best $best_ton]
}

# ideal boundary conduction from the generator through Rs into Cin, for the
# length of a run: the times of the first count + 1 m1 turn-ons after the
# first, at a constant rail and on-time, with dead times lumped per cycle
proc measure::cycle_model {emf vrail ton count vi_start {dead 0.1e-6} {step 5e-9}} {
    set rs 1.0
    set cin 22e-6
    set inductance 2.1e-6
    set emf [expr {abs($emf)}]
    set vi [expr {abs($vi_start)}]
    if {$vrail <= $emf} {
        error "cycle_model: a rail of $vrail V never discharges the inductor from $emf V"
    }
    set limit [expr {int(40e-6 / $step)}]
    set time 0.0
    set starts [list $time]
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set current 0.0
        set steps [expr {int(round($ton / $step))}]
        for {set index 0} {$index < $steps} {incr index} {
            set current [expr {$current + $vi / $inductance * $step}]
            set vi [expr {$vi + (($emf - $vi) / $rs - $current) / $cin * $step}]
        }
        set time [expr {$time + $steps * $step}]
        set index 0
        while {$current > 0} {
            if {[incr index] > $limit} {
                error "cycle_model: discharge of cycle [expr {$cycle + 1}] does not end"
            }
            set current [expr {$current - ($vrail - $vi) / $inductance * $step}]
            set vi [expr {$vi + (($emf - $vi) / $rs - max($current, 0.0)) / $cin * $step}]
        }
        set time [expr {$time + $index * $step + $dead}]
        lappend starts $time
    }
    return $starts
}

# the first cycle that ended on a time-out: its index from zero and, in mA,
# the current at its rectifier's turn-off, at the first rise of m1's command
# after it and at m1's next turn-on at the gate
proc measure::timeout_currents {cycles times current commands} {
    set index 0
    foreach cycle $cycles {
        if {[dict exists $cycle timed_out] && [dict get $cycle timed_out]} {
            set opened [dict get $cycle rectifier_off]
            set command {}
            foreach time $commands {
                if {$time > $opened && $time <= [dict get $cycle stop]} {
                    set command $time
                    break
                }
            }
            if {$command eq ""} {
                error "timeout_currents: no command to turn m1 on after the time-out at $opened"
            }
            return [list $index [expr {1e3 * [measure::sample $times $current $opened]}] \
                [expr {1e3 * [measure::sample $times $current $command]}] \
                [expr {1e3 * [measure::sample $times $current [dict get $cycle stop]]}]]
        }
        incr index
    }
    error "timeout_currents: no cycle ended on a time-out"
}

# CPU time of the simulation, split by simulated time
# The corner run pauses at marks in simulated time and prints, at each,
# "cpu mark T" and then ngspice's CPU seconds since the previous mark; the
# last mark is "end", at the stop time. cpu_marks returns {time seconds}
# pairs, each the CPU spent from the previous mark (or time zero) to time.
proc measure::cpu_marks {text stop_time} {
    set marks {}
    set pending {}
    foreach line [split $text \n] {
        if {[regexp {^cpu mark (\S+)\s*$} $line -> mark]} {
            if {$pending ne ""} {
                error "cpu_marks: no cpu time after mark $pending"
            }
            if {$mark eq "end"} {
                set mark $stop_time
            } elseif {![measure::is_number $mark]} {
                error "cpu_marks: garbled mark '$mark'"
            }
            set pending $mark
        } elseif {[regexp {since last call \(seconds\) = (\S+)} $line -> seconds]} {
            if {$pending eq ""} {
                continue
            }
            if {![measure::is_number $seconds] || $seconds < 0} {
                error "cpu_marks: garbled cpu time '$seconds'"
            }
            if {[llength $marks] > 0 && $pending <= [lindex $marks end-1]} {
                error "cpu_marks: mark $pending does not follow [lindex $marks end-1]"
            }
            lappend marks $pending $seconds
            set pending {}
        }
    }
    if {$pending ne ""} {
        error "cpu_marks: no cpu time after mark $pending"
    }
    if {[llength $marks] == 0} {
        error "cpu_marks: no cpu marks"
    }
    return $marks
}

# events later than t0
proc measure::count_after {times t0} {
    set count 0
    foreach time $times {
        if {$time > $t0} {
            incr count
        }
    }
    return $count
}

# simulated time at which a run that ends early stopped ("run end T"), or
# the stop time of its transient
proc measure::end_time {text stop_time} {
    set ends [regexp -all -line -inline {^run end (.*)$} $text]
    if {[llength $ends] == 0} {
        return $stop_time
    }
    if {[llength $ends] > 2} {
        error "end_time: more than one run end"
    }
    set time [string trim [lindex $ends 1]]
    if {![measure::is_number $time] || $time <= 0 || $time > $stop_time} {
        error "end_time: garbled run end '$time'"
    }
    return $time
}

# rows of a table up to a time; linearize fills a run that ended early up
# to its transient's stop time, and those rows hold no solution
proc measure::table_until {table end} {
    set times [measure::column $table time]
    set count 0
    foreach time $times {
        if {$time > $end * (1.0 + 1e-9)} {
            break
        }
        incr count
    }
    if {$count < 2} {
        error "table_until: no rows before $end"
    }
    set cut [dict create]
    dict for {name values} $table {
        dict set cut $name [lrange $values 0 [expr {$count - 1}]]
    }
    return $cut
}

# CPU seconds spent from simulated time t0 to t1, shared linearly within a
# mark's interval
proc measure::cpu_between {marks t0 t1} {
    if {$t1 <= $t0} {
        error "cpu_between: empty window $t0 to $t1"
    }
    if {$t1 > [lindex $marks end-1] * (1.0 + 1e-9)} {
        error "cpu_between: $t1 is after the last mark"
    }
    set total 0.0
    set previous 0.0
    foreach {time seconds} $marks {
        set low [expr {max($previous, $t0)}]
        set high [expr {min($time, $t1)}]
        if {$high > $low} {
            set total [expr {$total + $seconds * ($high - $low) / ($time - $previous)}]
        }
        set previous $time
    }
    return $total
}

# ngspice log of a bench run: the count of co-simulator time reversals, or
# an error naming the first line that reports a failure
# A stop condition ("condition met: stop") pauses a transient and prints
# two lines: "doAnalyses: Too many iterations without convergence" or
# "doAnalyses: pause requested", then "tran simulation interrupted" or
# "simulation interrupted". They pass only as often as stop conditions
# were met, and in a run with cpu marks only if every mark met its stop. A
# run that ends early prints "run end T" in place of its last mark.
proc measure::log_reversals {text} {
    set lines [split $text \n]
    set first {^(doAnalyses: Too many iterations without convergence|doAnalyses: pause requested)$}
    set second {^(tran simulation interrupted|simulation interrupted)$}
    set stops [regexp -all {condition met: stop} $text]
    set marks 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {([regexp {^cpu mark \S+$} $trimmed] && $trimmed ne "cpu mark end") || [regexp {^run end \S+$} $trimmed]} {
            incr marks
        }
    }
    set reversals 0
    set firsts 0
    set seconds 0
    foreach line $lines {
        set trimmed [string trim $line]
        # the co-simulation shim reports an analog step rejected behind Icarus time
        if {[regexp {time reversal .* in Icarus Shim VPI} $line]} {
            incr reversals
            continue
        }
        if {[regexp $first $trimmed] && [incr firsts] <= $stops} {
            continue
        }
        if {[regexp $second $trimmed] && [incr seconds] <= $stops} {
            continue
        }
        if {[regexp -nocase {^\s*error|fatal|timestep too small|simulation interrupted|without convergence|pause requested} $line]} {
            error $trimmed
        }
    }
    if {$marks > 0 && $stops != $marks} {
        error "$marks cpu marks against $stops stop conditions met"
    }
    return $reversals
}

# simulated time at which a transient stopped with too small a step, or
# empty for a log with no such stop
# ngspice writes the message on stderr, so it can land inside a line of
# other output.
proc measure::stop_time {text} {
    if {![regexp -nocase {timestep too small} $text]} {
        return {}
    }
    if {![regexp -nocase {timestep too small; time = ([^,\s]+),} $text -> time] || ![measure::is_number $time]} {
        error "stop_time: garbled stop message in the log"
    }
    return $time
}

# One process on each set of settings in turn, at most limit of them, until
# one runs through. run is called with the set's name and the attempt's
# number and returns the log. Returns a dict: attempts, a list of {set stop}
# with stop empty for the run that went through, and the set and log of
# that run, both empty when every attempt stopped.
proc measure::attempts {sets run {limit 3}} {
    if {[llength $sets] == 0} {
        error "attempts: no settings to run on"
    }
    if {[llength [lsort -unique $sets]] != [llength $sets]} {
        error "attempts: a set of settings is listed twice in '$sets'"
    }
    set attempts {}
    set number 0
    foreach set [lrange $sets 0 [expr {$limit - 1}]] {
        incr number
        set log [{*}$run $set $number]
        set stop [measure::stop_time $log]
        lappend attempts [list $set $stop]
        if {$stop eq ""} {
            return [dict create attempts $attempts set $set log $log]
        }
    }
    return [dict create attempts $attempts set {} log {}]
}
