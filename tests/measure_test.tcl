#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
source [file join $root benches netlist.tcl]
source [file join $root benches reference.tcl]
source [file join $root benches cost.tcl]

set passed 0
set failed 0

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $condition"
    }
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc fails {script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        return [string match $pattern $message]
    }
    return 0
}

# a triangle 0 -> 1 -> 0 over 0..2 with unit steps of 0.1
set times {}
set values {}
for {set index 0} {$index <= 20} {incr index} {
    set time [expr {$index * 0.1}]
    lappend times $time
    lappend values [expr {$time <= 1.0 ? $time : 2.0 - $time}]
}

# crossings: edge and level
set rises [measure::crossings $times $values 0.25 rise]
set falls [measure::crossings $times $values 0.25 fall]
check "one rising crossing" {[llength $rises] == 1}
check "rising crossing at 0.25" {[near [lindex $rises 0] 0.25 1e-9]}
check "falling crossing at 1.75" {[near [lindex $falls 0] 1.75 1e-9]}
check "edges not swapped" {[lindex $rises 0] < [lindex $falls 0]}
check "bad edge name" {[fails {measure::crossings $times $values 0.5 up} "*rise or fall*"]}
check "unequal lengths" {[fails {measure::crossings {0 1} {0} 0.5 rise} "*against*"]}

# sample interpolates
check "sample at 0.55" {[near [measure::sample $times $values 0.55] 0.55 1e-9]}
check "sample on falling side" {[near [measure::sample $times $values 1.5] 0.5 1e-9]}
check "sample outside fails" {[fails {measure::sample $times $values 3.0} "*outside*"]}

# window mean from a running integral of a constant 2 is 2, not 1 or 4
set integral [lmap time $times {expr {2.0 * $time}}]
check "window mean of 2" {[near [measure::window_mean $times $integral 0.3 1.7] 2.0 1e-9]}
check "empty window fails" {[fails {measure::window_mean $times $integral 1.0 1.0} "*empty*"]}

# worst keeps sign, either order
check "worst negative first" {[measure::worst {-3.0 2.0}] == -3.0}
check "worst negative last" {[measure::worst {2.0 -3.0}] == -3.0}
check "worst positive last" {[measure::worst {-2.0 3.0}] == 3.0}
check "worst positive first" {[measure::worst {3.0 -2.0}] == 3.0}
check "worst of nothing fails" {[fails {measure::worst {}} "*no values*"]}

check "median odd" {[measure::median {5 1 3}] == 3}
check "median even" {[measure::median {4 1 3 2}] == 2.5}

# cycles: on at 0, 10, 20, 30; off 4 later; rectifier off 8 later
set on {0 10 20 30}
set off {4 14 24 34}
set rectifier {8 18 28}
set cycles [measure::cycles $on $off $rectifier]
check "three cycles" {[llength $cycles] == 3}
check "on-time 4" {[dict get [lindex $cycles 0] ton] == 4}
check "period 10" {[dict get [lindex $cycles 1] period] == 10}
check "rectifier off in its cycle" {[dict get [lindex $cycles 2] rectifier_off] == 28}
set missing [measure::cycles $on $off {18 28}]
check "cycle without rectifier off is incomplete" {![dict get [lindex $missing 0] complete]}

# steady flags and start-up count
set on {0 13 23 33 43 53}
set off {4 17 27 37 47 57}
set rectifier {8 21 31 41 51}
set cycles [measure::cycles $on $off $rectifier]
set flags [measure::steady_flags $cycles {0 80 2 -3 1} 50 0.05]
check "long first cycle not steady" {[lindex $flags 0] == 0}
check "large restart current not steady" {[lindex $flags 1] == 0}
check "late cycles steady" {[lrange $flags 2 end] eq {1 1 1}}
check "startup at third cycle" {[measure::startup_cycles $flags] == 3}
check "startup all steady" {[measure::startup_cycles {1 1 1}] == 1}
check "startup never steady" {[measure::startup_cycles {1 0 1 0}] == 5}
check "startup of nothing fails" {[fails {measure::startup_cycles {}} "*no cycles*"]}

# a start-up run of 15 cycles with no steady tail reports more than 10
check "no steady tail over 15 cycles" {[measure::startup_cycles [lrepeat 15 0]] == 16}
check "steady only in the last cycle" {[measure::startup_cycles [concat [lrepeat 14 0] 1]] == 15}
check "steady from cycle 4 of 15" {[measure::startup_cycles [concat {0 0 0} [lrepeat 12 1]] 14] == 4}
check "run shorter than its start-up needs" {[measure::startup_cycles {1 1 1 1 1} 14] == 15}
check "flags length mismatch fails" {[fails {measure::steady_flags $cycles {0 1} 50 0.05} "*against*"]}

# rectifier turn-off currents: every turn-off after the first cycle, with an
# early trip at 600 mA in cycle 2 of a triangle of 1 A peaks
set times {}
set current {}
foreach start {0 10 20 30} {
    foreach {offset value} {0 0.0 4 1.0 8 0.0} {
        lappend times [expr {$start + $offset}]
        lappend current $value
    }
    lappend times [expr {$start + 9.5}]
    lappend current 0.0
}
set offs {8 15.6 28 38}
set found [measure::turnoffs $times $current $offs 10]
check "turn-offs after the first cycle" {[llength $found] == 3}
check "early trip of cycle 2 shows" {[near [lindex $found 0] 600.0 1e-6]}
check "early trip beyond the limit" {abs([lindex $found 0]) > 150}
check "normal turn-off near zero" {[near [lindex $found 1] 0.0 1e-6]}
check "first cycle left out" {[measure::turnoffs $times $current {8} 10] eq {}}
check "turn-off outside the waveform fails" {[fails {measure::turnoffs $times $current {50} 10} "*outside*"]}

# input resistance from the inductor's current while Cin drifts: vi rises
# from 0.10 to 0.12 V over 10 us with 0.1 A in the inductor, so the
# converter's own mean is 0.11 / 0.1 = 1.1 ohm, while the generator also
# carries Cin dv/dt (22 uF at 2 kV/s, 44 mA) and would read 0.764 ohm
set times {}
set evi {}
set qin {}
set qgen {}
for {set index 0} {$index <= 100} {incr index} {
    set time [expr {$index * 1e-7}]
    lappend times $time
    lappend evi [expr {0.10 * $time + 1000.0 * $time * $time}]
    lappend qin [expr {0.1 * $time}]
    lappend qgen [expr {0.1 * $time + 22e-6 * 2000.0 * $time}]
}
check "rin from the inductor with drift" {[near [measure::ratio $times $evi $qin 0 [lindex $times end]] 1.1 1e-9]}
check "generator current reads low" {[near [measure::ratio $times $evi $qgen 0 [lindex $times end]] [expr {0.11 / 0.144}] 1e-9]}
check "ratio not inverted" {[measure::ratio $times $evi $qin 0 [lindex $times end]] > 1.0}
check "zero current fails" {[fails {measure::ratio $times $evi [lrepeat 101 0.0] 0 [lindex $times end]} "*averages zero*"]}

# settled tail: vi at the cycle starts falls towards 0.505 V while 1 J a
# cycle enters the terminal; with 1 F the tail from cycle 5 (index 5) gives
# up 0.127% and the one from index 4 0.256%
set times {0 1 2 3 4 5 6 7}
set vi {1.0 0.8 0.6 0.55 0.52 0.51 0.505 0.505}
set energy {0 1 2 3 4 5 6 7}
set cycles {}
foreach start [lrange $times 0 end-1] stop [lrange $times 1 end] {
    lappend cycles [dict create start $start stop $stop complete 1]
}
check "settled at 0.2%" {[measure::settled_from $times $vi $energy $cycles 0 1.0 0.002] == 5}
check "settled at 0.3%" {[measure::settled_from $times $vi $energy $cycles 0 1.0 0.003] == 4}
check "settled not before the first steady cycle" {[measure::settled_from $times $vi $energy $cycles 6 1.0 0.002] == 6}
check "rising vi settles the same way" {[measure::settled_from $times [lmap value $vi {expr {1.01 - $value}}] $energy $cycles 0 1.0 0.002] == 5}
check "never settled" {[measure::settled_from $times {1.0 0.8 0.6 0.55 0.52 0.51 0.505 0.3} $energy $cycles 0 1.0 0.002] == -1}
check "no energy through the terminal fails" {[fails {measure::settled_from $times $vi [lrepeat 8 0] $cycles 0 1.0 0.002} "*no energy*"]}

# time-outs: no detector high when the rectifier opened, or a long on-time
set times {0 1 2 3}
set high {0 1.2 1.2 1.2}
set low {0 0 0 0}
set cycle [dict create complete 1 rectifier_off 2.5 ton 4.2e-6]
check "trip is no time-out" {[measure::timed_out $cycle $times $high 0.6 5.5e-6] == 0}
check "no trip is a time-out" {[measure::timed_out $cycle $times $low 0.6 5.5e-6] == 1}
check "long on-time is a time-out" {[measure::timed_out [dict set cycle ton 6e-6] $times $high 0.6 5.5e-6] == 1}
check "incomplete cycle is no time-out" {[measure::timed_out [dict create complete 0] $times $low 0.6 5.5e-6] == 0}

# overlap: m1 above 0.5 V from 2 to 6, a rectifier from 5 to 9, the other never
set times {0 1 2 3 4 5 6 7 8 9 10}
set m1 {0 0 1 1 1 1 1 0 0 0 0}
set rectifier {0 0 0 0 0 0 1 1 1 1 0}
set idle [lrepeat 11 0]
check "overlap of 1" {[near [measure::overlap $times $m1 $rectifier $idle 0.5] 1.0 1e-9]}
check "overlap either rectifier" {[near [measure::overlap $times $m1 $idle $rectifier 0.5] 1.0 1e-9]}
check "no overlap without m1" {[measure::overlap $times $idle $rectifier $rectifier 0.5] == 0}
check "overlap length mismatch fails" {[fails {measure::overlap $times $m1 {0 1} $idle 0.5} "*against*"]}

# waveform tables
set directory [file join [pwd] build tests]
file mkdir $directory
set path [file join $directory table.txt]
set channel [open $path w]
puts $channel "time il\n0 0.0\n1e-9 0.5\n2e-9 1.0"
close $channel
set table [measure::read_table $path]
check "table column" {[measure::column $table il] eq {0.0 0.5 1.0}}
check "missing column fails" {[fails {measure::column $table m1g} "*no column*"]}
set channel [open $path w]
puts $channel "time il\n0 0.0\n1e-9 nan\n2e-9 1.0"
close $channel
check "garbled value fails" {[fails {measure::read_table $path} "*not a number*"]}
set channel [open $path w]
puts $channel "time il\n0 0.0\n1e-9\n2e-9 1.0"
close $channel
check "short line fails" {[fails {measure::read_table $path} "*fields*"]}
check "missing table fails" {[fails {measure::read_table [file join $directory none.txt]} "*missing*"]}

# netlist walk
set path [file join $root tests cases nested.sp]
set cells [netlist::read_subcircuits [list $path]]
set devices [netlist::flatten $cells top xdut {a b 0}]
check "four leaf devices" {[llength $devices] == 4}
set names [lmap device $devices {dict get $device path}]
check "hierarchical names" {"xdut.xinner.xm1" in $names}
set inner [lindex $devices [lsearch $names xdut.xinner.xm1]]
check "port resolved to parent net" {[dict get $inner d] eq "b"}
check "inner net named by path" {[dict get $inner g] eq "xdut.mid"}
check "ground kept" {[dict get $inner s] eq "0"}
check "continuation line read" {[dict get [lindex $devices [lsearch $names xdut.xm3]] b] eq "0"}
check "port count mismatch fails" {[fails {netlist::flatten $cells top xdut {a b}} "*ports*"]}
check "unknown cell fails" {[fails {netlist::flatten $cells nothing xdut {}} "*not defined*"]}

# trim search against the trim law of the on-time block
proc law {base code} {
    incr ::evaluations
    expr {$base * (1 - 0.0184 * $code) / (1 + $code / 41.0)}
}
set ::evaluations 0
lassign [measure::search_code 4.2e-6 8 {law 7.0e-6}] code ton
check "search finds code 12" {$code == 12}
check "search returns its on-time" {[near $ton [law 7.0e-6 12] 1e-12]}
check "search needs few runs" {$::evaluations <= 5}
lassign [measure::search_code 4.2e-6 8 {law 5.1e-6}] code ton
check "search finds code 5 from above" {$code == 5}
lassign [measure::search_code 4.2e-6 8 {law 5.9e-6}] code ton
check "search finds code 8 at the nominal law" {$code == 8}
check "slow process out of range fails" {[fails {measure::search_code 4.2e-6 8 {law 9.0e-6}} "*no code within range*"]}
check "fast process out of range fails" {[fails {measure::search_code 4.2e-6 8 {law 3.6e-6}} "*no code within range*"]}
set ::evaluations 0
lassign [measure::search_code 4.2e-6 8 {law 5.9e-6}] code ton
check "code within half a step needs one run" {$::evaluations == 1}
set ::evaluations 0
lassign [measure::search_code 4.2e-6 8 {law 5.75e-6}] code ton
check "code off by more than half a step moves on" {$code == 7 && $::evaluations == 2}
set misses 0
set most 0
for {set base 4.10e-6} {$base < 8.0e-6} {set base [expr {$base + 0.01e-6}]} {
    set nearest 0
    for {set candidate 1} {$candidate <= 15} {incr candidate} {
        if {abs([law $base $candidate] - 4.2e-6) < abs([law $base $nearest] - 4.2e-6)} {
            set nearest $candidate
        }
    }
    set ::evaluations 0
    if {[catch {measure::search_code 4.2e-6 8 [list law $base]} result]} {
        if {abs([law $base $nearest] - 4.2e-6) <= 0.035 * 4.2e-6} {
            incr misses
        }
        continue
    }
    if {[lindex $result 0] != $nearest} {
        incr misses
    }
    set most [expr {max($most, $::evaluations)}]
}
check "search finds the nearest code over the whole range" {$misses == 0}
check "search never needs more than four runs" {$most <= 4}
proc broken {code} {error "no on-time measured"}
check "failed measurement fails the search" {[fails {measure::search_code 4.2e-6 7 broken} "*no on-time*"]}

# cpu marks: 1 s to 0.5, 3 s to 1.0 and 2 s to the end at 1.5
set cpu_log "Doing analysis\ncpu mark 0.5\nelapsed time since last call (seconds) = 1.0 \ncpu mark 1.0\nelapsed time since last call (seconds) = 3.0\ncpu mark end\nelapsed time since last call (seconds) = 2.0"
set marks [measure::cpu_marks $cpu_log 1.5]
check "three marks" {[llength $marks] == 6}
check "end mark at the stop time" {[near [lindex $marks end-1] 1.5 1e-12]}
check "whole run" {[near [measure::cpu_between $marks 0.0 1.5] 6.0 1e-9]}
check "second interval alone" {[near [measure::cpu_between $marks 0.5 1.0] 3.0 1e-9]}
check "shared across marks" {[near [measure::cpu_between $marks 0.75 1.25] 2.5 1e-9]}
check "unequal intervals in the other order" {[near [measure::cpu_between $marks 1.0 1.5] 2.0 1e-9]}
check "swapped window fails" {[fails {measure::cpu_between $marks 1.0 0.5} "*empty*"]}
check "window past the last mark fails" {[fails {measure::cpu_between $marks 0.5 2.0} "*after the last mark*"]}
check "mark without cpu fails" {[fails {measure::cpu_marks "cpu mark 0.5\ncpu mark 1.0\nelapsed time since last call (seconds) = 3.0" 1.5} "*no cpu time after mark 0.5*"]}
check "last mark without cpu fails" {[fails {measure::cpu_marks "cpu mark 0.5" 1.5} "*no cpu time*"]}
check "garbled cpu fails" {[fails {measure::cpu_marks "cpu mark 0.5\nelapsed time since last call (seconds) = 1.x" 1.5} "*garbled*"]}
check "garbled mark fails" {[fails {measure::cpu_marks "cpu mark 0.5us\nelapsed time since last call (seconds) = 1.0" 1.5} "*garbled*"]}
check "no marks fails" {[fails {measure::cpu_marks "elapsed time since last call (seconds) = 1.0" 1.5} "*no cpu marks*"]}
check "marks out of order fail" {[fails {measure::cpu_marks "cpu mark 1.0\nelapsed time since last call (seconds) = 1.0\ncpu mark 0.5\nelapsed time since last call (seconds) = 1.0" 1.5} "*does not follow*"]}

# ngspice logs
set paused "Doing analysis\n 270: condition met: stop  when time > 2.5e-07\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\ncpu mark 2.5E-07\nelapsed time since last call (seconds) = 1.0\n\ndoAnalyses: pause requested\n\nsimulation interrupted\n 271: condition met: stop  when time > 5e-07\ncpu mark 5E-07\nelapsed time since last call (seconds) = 1.0\ncpu mark end"
check "pauses at cpu marks pass" {[measure::log_reversals $paused] == 0}
check "reversals counted" {[measure::log_reversals "time reversal 1e-9 in Icarus Shim VPI\nok\ntime reversal 2e-9 in Icarus Shim VPI"] == 2}
check "pause without a stop fails" {[fails {measure::log_reversals "doAnalyses: pause requested\n\nsimulation interrupted\nrails peak 1 -1"} "doAnalyses: pause requested"]}
check "non-convergence without a stop fails" {[fails {measure::log_reversals "doAnalyses: Too many iterations without convergence\nngspice-45 done"} "*without convergence*"]}
check "stop condition passes" {[measure::log_reversals "condition met: stop\ndoAnalyses: Too many iterations without convergence\ntran simulation interrupted\nsearch code 7 ton 4e-6"] == 0}
check "a third pause line for two stops fails" {[fails {measure::log_reversals "$paused\ndoAnalyses: Too many iterations without convergence"} "*without convergence*"]}
check "a mark without its stop fails" {[fails {measure::log_reversals "$paused\ncpu mark 7.5E-07"} "3 cpu marks against 2 stop*"]}
check "timestep too small fails after marks" {[fails {measure::log_reversals "$paused\ndoAnalyses: TRAN:  Timestep too small; time = 1e-6"} "*Timestep too small*"]}
check "error line fails" {[fails {measure::log_reversals "Error: no such vector"} "Error: no such vector"]}
check "a run end stands for the last mark" {[measure::log_reversals "$paused\n 272: condition met: stop  when time > 7.5e-07\nrun end 7.5E-07"] == 0}
check "a run end without its stop fails" {[fails {measure::log_reversals "$paused\nrun end 7.5E-07"} "3 cpu marks against 2 stop*"]}

# polarity changes after the first turn-on, in either order
check "changes after the first turn-on" {[measure::count_after {0.18e-6 13.1e-6} 0.19e-6] == 1}
check "changes in the other order" {[measure::count_after {13.1e-6 0.18e-6} 0.19e-6] == 1}
check "no change after" {[measure::count_after {0.18e-6} 0.19e-6] == 0}

# a run that ends early
check "run end read" {[near [measure::end_time "cpu mark 1E-06\nrun end 1.25E-06\ncpu mark end" 3e-6] 1.25e-6 1e-15]}
check "no run end gives the stop time" {[measure::end_time "cpu mark end" 3e-6] == 3e-6}
check "garbled run end fails" {[fails {measure::end_time "run end 1.2us" 3e-6} "*garbled*"]}
check "run end after the stop time fails" {[fails {measure::end_time "run end 4e-6" 3e-6} "*garbled*"]}
check "two run ends fail" {[fails {measure::end_time "run end 1e-6\nrun end 2e-6" 3e-6} "*more than one*"]}
set table [dict create time {0 1 2 3 4} il {5 6 7 8 9}]
set cut [measure::table_until $table 2.0]
check "rows up to the end kept" {[measure::column $cut time] eq {0 1 2} && [measure::column $cut il] eq {5 6 7}}
check "end before the second row fails" {[fails {measure::table_until $table 0.5} "*no rows*"]}

# stops with too small a step, from an excerpt of a real ngspice log (rin,
# slow, -0.5 V EMF), where ngspice's message landed inside a warning line
proc case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}
set stopped [case stop_slow_rin.log]
check "recorded stop time" {[near [measure::stop_time $stopped] 4.93837e-6 1e-12]}
check "run without a stop" {[measure::stop_time $paused] eq ""}
check "garbled stop fails" {[fails {measure::stop_time [case stop_garbled.log]} "*garbled*"]}

# attempts: the bench set stops, the next one runs through
proc recorded {logs set number} {
    lappend ::calls "$number $set"
    return [dict get $logs $set]
}
set ran "Doing analysis\nrails peak 1.45 -1.45"
set ::calls {}
set result [measure::attempts {bench pacer_190 limit_8ns} [list recorded [dict create bench $stopped pacer_190 $ran limit_8ns $ran]]]
check "second attempt runs through" {[dict get $result set] eq "pacer_190"}
check "attempts listed with their stops" {[dict get $result attempts] eq {{bench 4.93837e-06} {pacer_190 {}}}}
check "attempt numbers in order" {$::calls eq {{1 bench} {2 pacer_190}}}
check "log of the run that went through" {[dict get $result log] eq $ran}
set ::calls {}
set result [measure::attempts {bench pacer_190} [list recorded [dict create bench $ran pacer_190 $stopped]]]
check "no retry after a run that went through" {[dict get $result set] eq "bench" && [llength $::calls] == 1}
set ::calls {}
set result [measure::attempts {bench pacer_190 limit_8ns reference} [list recorded [dict create bench $stopped pacer_190 $stopped limit_8ns $stopped reference $ran]]]
check "every attempt stopped gives no set" {[dict get $result set] eq "" && [dict get $result log] eq ""}
check "at most three attempts" {[llength $::calls] == 3 && [llength [dict get $result attempts]] == 3}
set ::calls {}
check "garbled stop ends the attempts" {[fails {measure::attempts {bench pacer_190} [list recorded [dict create bench [case stop_garbled.log] pacer_190 $ran]]} "*garbled*"]}
check "no attempt after a garbled stop" {[llength $::calls] == 1}
check "no settings fails" {[fails {measure::attempts {} [list recorded {}]} "*no settings*"]}
check "settings twice fail" {[fails {measure::attempts {bench bench} [list recorded {}]} "*twice*"]}

# cycle model of the run length: from EMF/2 the period is Ton Vrail / (Vrail - vi)
set starts [measure::cycle_model 1.0 1.45 4.2e-6 4 0.5]
check "five turn-ons for four cycles" {[llength $starts] == 5}
set period [expr {[lindex $starts end] - [lindex $starts end-1]}]
check "steady period" {[near $period [expr {4.2e-6 * 1.45 / 0.95 + 0.1e-6}] 0.1e-6]}
set open [measure::cycle_model 1.0 1.45 4.2e-6 4 1.0]
set first [expr {[lindex $open 1] - [lindex $open 0]}]
set second [expr {[lindex $open 2] - [lindex $open 1]}]
check "open-circuit first cycle longest" {$first > 1.3 * $period && $first > $second && $second > $period}
check "polarity does not matter" {[measure::cycle_model -1.0 1.45 4.2e-6 4 -1.0] eq $open}
check "rail below the emf fails" {[fails {measure::cycle_model 1.5 1.45 4.2e-6 4 0.75} "*never discharges*"]}

# time-out currents: the current at the turn-off, the command and the next
# turn-on of the first cycle that timed out, from a ramp of 1 A/s
set times {0 10 20 30 40}
set ramp {0.0 0.01 0.02 0.03 0.04}
set cycles [list [dict create start 0 stop 10 complete 1 rectifier_off 8 timed_out 0] \
    [dict create start 10 stop 20 complete 1 rectifier_off 16 timed_out 1] \
    [dict create start 20 stop 30 complete 1 rectifier_off 26 timed_out 1]]
lassign [measure::timeout_currents $cycles $times $ramp {9 18.5 28}] index opened command restart
check "first timed-out cycle" {$index == 1}
check "current at the time-out in mA" {[near $opened 16.0 1e-9]}
check "current at the command in mA" {[near $command 18.5 1e-9]}
check "current at the next turn-on in mA" {[near $restart 20.0 1e-9]}
check "no command after the time-out fails" {[fails {measure::timeout_currents $cycles $times $ramp {9 15}} "*no command*"]}
check "no time-out fails" {[fails {measure::timeout_currents [lrange $cycles 0 0] $times $ramp {9}} "*no cycle*"]}

# reference comparison
proc output {name text} {
    set path [file join $::directory $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}
set tight [reference::figures [output tight.log "cycle start 1 us\nharvest_pct = 83.0\nturnoff_ma = -5\nturnoff_ma = -6\nturnoff_ma = -7\ncpu_s = 900"]]
check "figures in order" {[dict get $tight turnoff_ma] eq {-5 -6 -7}}
check "other lines ignored" {![dict exists $tight cycle]}
set loose [reference::figures [output loose.log "harvest_pct = 83.4\nturnoff_ma = -5\nturnoff_ma = -6\nturnoff_ma = -16"]]
lassign [reference::compare_power $tight $loose] harvest worst misses
check "harvest difference" {[near $harvest 0.4 1e-9]}
check "worst turn-off last" {[near $worst -9.0 1e-9]}
check "within tolerance" {[llength $misses] == 0}
set loose [reference::figures [output loose.log "harvest_pct = 82.4\nturnoff_ma = -17.5\nturnoff_ma = -6\nturnoff_ma = -7"]]
lassign [reference::compare_power $tight $loose] harvest worst misses
check "harvest short by 0.6 misses" {[string match "*harvest differs by -0.600*" $misses]}
check "worst turn-off first" {[near $worst -12.5 1e-9]}
check "turn-off beyond 10 mA misses" {[string match "*-12.50 mA*" $misses]}
set loose [reference::figures [output loose.log "harvest_pct = 83.0\nturnoff_ma = -5\nturnoff_ma = -6"]]
lassign [reference::compare_power $tight $loose] harvest worst misses
check "lost turn-off misses" {[string match "*2 turn-offs against 3*" $misses]}
set loose [reference::figures [output loose.log "turnoff_ma = -5"]]
check "missing harvest fails" {[fails {reference::compare_power $tight $loose} "*no harvest_pct*"]}
check "garbled figure fails" {[fails {reference::figures [output loose.log "harvest_pct = 8x3"]} "*not a number*"]}
check "missing output fails" {[fails {reference::figures [file join $directory none.log]} "*missing*"]}

# every set against the reference
set reference_output [output reference.log "harvest_pct = 83.0\nturnoff_ma = -5\nturnoff_ma = -6\ncommand_cpu_s = 2400\nintegration reference"]
set good [output good.log "harvest_pct = 83.2\nturnoff_ma = -4\nturnoff_ma = -7\ncommand_cpu_s = 500\nintegration bench"]
set bad [output bad.log "harvest_pct = 82.0\nturnoff_ma = -4\nturnoff_ma = -7\ncommand_cpu_s = 500\nintegration pacer_190"]
lassign [reference::report power $reference_output [list bench $good pacer_190 $bad]] lines reproduced
check "a set that misses fails the report" {!$reproduced}
check "reproduced set" {[string match "bench: harvest 83.200 against 83.000 %*reproduced" [lindex $lines 0]]}
check "command cpu of the set against the reference" {[string match "*cpu 500 against 2400 s*" [lindex $lines 0]]}
check "missed set" {[string match "pacer_190: *not reproduced: harvest differs by -1.000 points" [lindex $lines 1]]}
lassign [reference::report power $reference_output [list bench $good]] lines reproduced
check "every set reproduced" {$reproduced}
lassign [reference::report power $reference_output [list limit_8ns $good]] lines reproduced
check "output of other settings misses" {!$reproduced && [string match "limit_8ns: not reproduced: *used the settings bench" [lindex $lines 0]]}
lassign [reference::report power $reference_output [list bench [file join $directory none.log]]] lines reproduced
check "missing output misses" {!$reproduced && [string match "bench: not reproduced: *missing" [lindex $lines 0]]}
check "missing reference fails" {[fails {reference::report power [file join $directory none.log] [list bench $good]} "*missing*"]}
check "reference on other settings fails" {[fails {reference::report power $good [list bench $good]} "*not run on the reference*"]}

# rin against the reference: the first restart is left out though it
# differs by 50 mA; set a is off by +0.015 ohm, +4 mA first among the
# restarts and -4 mA first among the turn-offs, set b by -0.012 ohm, -4.5 mA
# last and +6.5 mA last
proc rin_text {settings cpu rin restarts turnoffs} {
    set lines [list "rin_ohm = $rin"]
    foreach current $restarts {
        lappend lines "restart_ma = $current"
    }
    foreach current $turnoffs {
        lappend lines "turnoff_ma = $current"
    }
    lappend lines "command_cpu_s = $cpu" "integration $settings"
    return [join $lines \n]
}
set rin_reference [output rin_reference.log [rin_text reference 1800 1.2500 {40.00 3.00 -2.00 1.00} {-5.00 -6.00 -7.00}]]
set tight [reference::figures $rin_reference]
set rin_a [output rin_a.log [rin_text bench 300 1.2650 {90.00 7.00 0.00 1.00} {-9.00 -6.00 -5.00}]]
lassign [reference::compare_rin $tight [reference::figures $rin_a]] rin restart turnoff misses
check "rin difference" {[near $rin 0.015 1e-9]}
check "worst restart first" {[near $restart 4.0 1e-9]}
check "worst rin turn-off first" {[near $turnoff -4.0 1e-9]}
check "rin within tolerance" {[llength $misses] == 0}
set rin_b [output rin_b.log [rin_text bench 300 1.2380 {40.00 2.00 -2.00 -3.50} {-5.00 -4.00 -0.50}]]
lassign [reference::compare_rin $tight [reference::figures $rin_b]] rin restart turnoff misses
check "rin difference below" {[near $rin -0.012 1e-9]}
check "worst restart last" {[near $restart -4.5 1e-9]}
check "worst rin turn-off last" {[near $turnoff 6.5 1e-9]}
check "rin below within tolerance" {[llength $misses] == 0}

# rin misses
set loose [reference::figures [output loose.log [rin_text bench 300 1.2750 {40.00 8.50 -2.00 1.00} {-5.00 -6.00 -7.00}]]]
lassign [reference::compare_rin $tight $loose] rin restart turnoff misses
check "rin high by 0.025 misses" {[string match "*rin differs by 0.0250 ohm*" $misses]}
check "restart high by 5.5 misses" {[string match "*a restart differs by 5.50 mA*" $misses]}
set loose [reference::figures [output loose.log [rin_text bench 300 1.2250 {40.00 3.00 -2.00 -4.50} {-5.00 -6.00 4.00}]]]
lassign [reference::compare_rin $tight $loose] rin restart turnoff misses
check "rin low by 0.025 misses" {[string match "*rin differs by -0.0250 ohm*" $misses]}
check "restart low by 5.5 misses" {[string match "*a restart differs by -5.50 mA*" $misses]}
check "rin turn-off beyond 10 mA misses" {[string match "*a turn-off differs by 11.00 mA*" $misses]}
set loose [reference::figures [output loose.log [rin_text bench 300 1.2500 {40.00 3.00 -2.00} {-5.00 -6.00 -7.00}]]]
lassign [reference::compare_rin $tight $loose] rin restart turnoff misses
check "lost restart misses" {[string match "*2 restarts against 3 in the reference*" $misses]}
set loose [reference::figures [output loose.log [rin_text bench 300 1.2500 {40.00 3.00 -2.00 1.00} {-5.00 -6.00}]]]
lassign [reference::compare_rin $tight $loose] rin restart turnoff misses
check "lost rin turn-off misses" {[string match "*2 turn-offs against 3*" $misses]}
set loose [reference::figures [output loose.log "restart_ma = 40.00\nrestart_ma = 3.00\nturnoff_ma = -5.00"]]
check "missing rin fails" {[fails {reference::compare_rin $tight $loose} "*no rin_ohm*"]}
set loose [reference::figures [output loose.log "rin_ohm = 1.2500\nturnoff_ma = -5.00"]]
check "missing restarts fail" {[fails {reference::compare_rin $tight $loose} "*no restart_ma*"]}
set loose [reference::figures [output loose.log "rin_ohm = 1.2500\nrin_ohm = 1.2500\nrestart_ma = 40.00\nturnoff_ma = -5.00"]]
check "rin twice fails" {[fails {reference::compare_rin $tight $loose} "*2 values of rin_ohm*"]}
set first_only [reference::figures [output loose.log [rin_text reference 1800 1.2500 {40.00} {-5.00}]]]
check "reference with only the first restart fails" {[fails {reference::compare_rin $first_only $tight} "*no restarts to compare*"]}
check "power output in the rin comparison fails" {[fails {reference::compare_rin $tight [reference::figures $good]} "*power output*"]}
check "garbled restart fails" {[fails {reference::figures [output loose.log "restart_ma = 3.O0"]} "*not a number*"]}
check "nan rin fails" {[fails {reference::figures [output loose.log "rin_ohm = nan"]} "*not a number*"]}
check "infinite rin fails" {[fails {reference::figures [output loose.log "rin_ohm = 1e400"]} "*not a number*"]}
check "rin with a unit fails" {[fails {reference::figures [output loose.log "rin_ohm = 1.25 ohm"]} "*not a number*"]}

# every rin set against the reference
set lost [output rin_lost.log [rin_text pacer_190 300 1.2500 {40.00 3.00 -2.00} {-5.00 -6.00 -7.00}]]
set garbled [output rin_garbled.log [string map {{restart_ma = -2.00} {restart_ma = -2.0.0}} [rin_text limit_8ns 300 1.2500 {40.00 3.00 -2.00 1.00} {-5.00 -6.00 -7.00}]]]
set unmeasured [output rin_unmeasured.log [string map {{rin_ohm = 1.2500} {}} [rin_text limit_8ns 300 1.2500 {40.00 3.00 -2.00 1.00} {-5.00 -6.00 -7.00}]]]
lassign [reference::report rin $rin_reference [list bench $rin_a pacer_190 $lost limit_8ns $garbled]] lines reproduced
check "a rin set that misses fails the report" {!$reproduced}
check "reproduced rin set" {[lindex $lines 0] eq "bench: rin 1.2650 against 1.2500 ohm, worst restart difference 4.00 mA, worst turn-off difference -4.00 mA, cpu 300 against 1800 s, reproduced"}
check "rin set with a lost restart" {[string match "pacer_190: rin 1.2500 against 1.2500 ohm, *not reproduced: 2 restarts against 3 in the reference" [lindex $lines 1]]}
check "rin set with a garbled restart" {[string match "limit_8ns: not reproduced: *'-2.0.0' of restart_ma is not a number" [lindex $lines 2]]}
lassign [reference::report rin $rin_reference [list limit_8ns $unmeasured]] lines reproduced
check "rin set without rin misses" {!$reproduced && [lindex $lines 0] eq "limit_8ns: not reproduced: no rin_ohm in the output"}
lassign [reference::report rin $rin_reference [list bench $rin_a pacer_190 $rin_b]] lines reproduced
check "rin output of other settings misses" {!$reproduced && [string match "pacer_190: not reproduced: *used the settings bench" [lindex $lines 1]]}
lassign [reference::report rin $rin_reference [list bench $rin_a]] lines reproduced
check "every rin set reproduced" {$reproduced}
lassign [reference::report rin $reference_output [list bench $good]] lines reproduced
check "power outputs in the rin report miss" {!$reproduced && [string match "bench: not reproduced: *power output*" [lindex $lines 0]]}
check "bench without a comparison fails" {[fails {reference::report zcdp $rin_reference [list bench $rin_a]} "*no comparison for the bench zcdp*"]}
set script [file join $root benches reference.tcl]
check "command passes a reproduced set" {![catch {exec [info nameofexecutable] $script rin $rin_reference bench=$rin_a}]}
check "command fails a lost restart" {[catch {exec [info nameofexecutable] $script rin $rin_reference bench=$rin_a pacer_190=$lost}]}
check "command without a bench fails" {[catch {exec [info nameofexecutable] $script $rin_reference bench=$rin_a}]}

# cost of a sign-off run: power 300 s over two runs, zcdp 60 s in one
# deck run with a total and a later rusage line, a fault's zcdp copy 30 s
proc run_log {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}
set signoff_run [file join $directory signoff_run]
file delete -force $signoff_run
run_log [file join $signoff_run spec power tt_emf_1.0 command.log] "harvest_pct = 86.0\ncommand_cpu_s = 100.00"
run_log [file join $signoff_run spec power tt_emf_-1.0 command.log] "command_cpu_s = 200.00"
run_log [file join $signoff_run spec zcdp tt run.log] "Total elapsed time (seconds) = 45.000 \nelapsed time since last call (seconds) = 15.000 "
run_log [file join $signoff_run faults zcd_p_narrow_pair spec zcdp tt run.log] "Total elapsed time (seconds) = 30.0"
set benches [cost::benches $signoff_run]
check "power summed over its runs" {[dict get $benches power] eq {2 300.0 cpu}}
check "deck time is ngspice's wall time" {[lindex [dict get $benches zcdp] 2] eq "wall"}
check "deck total and later call added" {[near [lindex [dict get $benches zcdp] 1] 60.0 1e-9]}
check "fault run named by its path" {[near [lindex [dict get $benches faults/zcd_p_narrow_pair/zcdp] 1] 30.0 1e-9]}
set lines [cost::report $benches]
check "dearest bench first" {[string match "power *2 *300.0 *76.9%  kernel cpu" [lindex $lines 1]]}
check "cheapest bench last" {[string match "faults/zcd_p_narrow_pair/zcdp *1 *30.0 *7.7%  ngspice wall" [lindex $lines 3]]}
check "sum of every run" {[string match "sum *390.0 *100.0%" [lindex $lines 4]] && [lindex $lines 5] eq "sum 6.5 CPU-minutes"}
run_log [file join $signoff_run spec crossing tt_emf_0.1 command.log] "overlap_ns = 0.000"
check "command log without its cpu line fails" {[fails {cost::benches $signoff_run} "*0 command_cpu_s lines*"]}
run_log [file join $signoff_run spec crossing tt_emf_0.1 command.log] "command_cpu_s = 1.2x"
check "garbled cpu line fails" {[fails {cost::benches $signoff_run} "*garbled*"]}
file delete -force [file join $signoff_run spec crossing]
run_log [file join $signoff_run spec zcdn tt run.log] "offset_mv = 1.0"
check "deck log without cpu time fails" {[fails {cost::benches $signoff_run} "*prints no cpu time*"]}
file delete -force [file join $signoff_run spec zcdn tt run.log]
check "bench folder without a run fails" {[fails {cost::benches $signoff_run} "*holds no run*"]}
check "folder without spec fails" {[fails {cost::benches [file join $directory none]} "*no spec folder*"]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
