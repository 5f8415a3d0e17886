#!/usr/bin/env tclsh
# tclsh benches/reference.tcl power|rin REFERENCE_OUTPUT SETTINGS=OUTPUT...

source [file join [file dirname [info script]] measure.tcl]

namespace eval reference {
    namespace export *
}

# figures printed as "name = value", each name with every value in order
# Tcl's own test for a number takes nan, inf and hex, so a value must be a
# finite decimal number (measure::is_number, and 1e400 overflows to Inf);
# any other value after "name = " garbles the output.
proc reference::figures {path} {
    if {![file exists $path]} {
        error "bench output $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_]+) = (.*)$} $line -> name value]} {
            set value [string trim $value]
            if {![measure::is_number $value] || !(abs($value) < Inf)} {
                error "$path: '$value' of $name is not a number"
            }
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc reference::values {figures name} {
    if {![dict exists $figures $name]} {
        error "no $name in the output"
    }
    return [dict get $figures $name]
}

# a figure printed once a run
proc reference::value {figures name} {
    set values [reference::values $figures $name]
    if {[llength $values] != 1} {
        error "[llength $values] values of $name in the output"
    }
    return [lindex $values 0]
}

# worst difference of two series taken in order, set minus reference, and
# the misses: another count, or a difference beyond the tolerance
proc reference::series {tight loose noun tolerance} {
    if {[llength $tight] == 0} {
        error "the reference has no ${noun}s to compare"
    }
    set misses {}
    if {[llength $tight] != [llength $loose]} {
        lappend misses "[llength $loose] ${noun}s against [llength $tight] in the reference"
    }
    set worst 0.0
    foreach a $tight b $loose {
        if {$a eq "" || $b eq ""} {
            break
        }
        if {abs($b - $a) > abs($worst)} {
            set worst [expr {$b - $a}]
        }
    }
    if {abs($worst) > $tolerance} {
        lappend misses [format "a %s differs by %.2f mA" $noun $worst]
    }
    return [list $worst $misses]
}

# power reproduces the reference when harvest lies within its tolerance
# and every turn-off current, taken in order, within its own
proc reference::compare_power {tight loose {harvest_points 0.5} {turnoff_ma 10.0}} {
    set misses {}
    set harvest [expr {[reference::value $loose harvest_pct] - [reference::value $tight harvest_pct]}]
    if {abs($harvest) > $harvest_points} {
        lappend misses [format "harvest differs by %.3f points" $harvest]
    }
    lassign [reference::series [reference::values $tight turnoff_ma] [reference::values $loose turnoff_ma] \
        turn-off $turnoff_ma] turnoff turnoff_misses
    return [list $harvest $turnoff [concat $misses $turnoff_misses]]
}

# rin reproduces the reference when rin_ohm lies within its tolerance and
# every restart current after the first cycle and every turn-off current,
# taken in order, within their own; the first restart comes from the
# bench's initial state, not from the settings
proc reference::compare_rin {tight loose {rin_ohm 0.02} {restart_ma 5.0} {turnoff_ma 10.0}} {
    foreach figures [list $tight $loose] {
        if {[dict exists $figures harvest_pct]} {
            error "a power output, with harvest_pct, in the rin comparison"
        }
    }
    set misses {}
    set rin [expr {[reference::value $loose rin_ohm] - [reference::value $tight rin_ohm]}]
    if {abs($rin) > $rin_ohm} {
        lappend misses [format "rin differs by %.4f ohm" $rin]
    }
    lassign [reference::series [lrange [reference::values $tight restart_ma] 1 end] \
        [lrange [reference::values $loose restart_ma] 1 end] restart $restart_ma] restart restart_misses
    lassign [reference::series [reference::values $tight turnoff_ma] [reference::values $loose turnoff_ma] \
        turn-off $turnoff_ma] turnoff turnoff_misses
    return [list $rin $restart $turnoff [concat $misses $restart_misses $turnoff_misses]]
}

# settings that a bench output names in its "integration" line
proc reference::integration {path} {
    if {![file exists $path]} {
        error "bench output $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name} [regexp -all -line -inline {^integration (\S+)$} $text] {
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "$path names no integration settings"
    }
    if {[llength $names] > 1} {
        error "$path names integration settings more than once"
    }
    return [lindex $names 0]
}

# one line for each set of settings, and whether every set reproduced the
# reference; a set whose output is missing or garbled did not
proc reference::report {bench tight_path outputs} {
    if {$bench ni {power rin}} {
        error "no comparison for the bench $bench"
    }
    set tight [reference::figures $tight_path]
    if {[reference::integration $tight_path] ne "reference"} {
        error "$tight_path was not run on the reference settings"
    }
    set lines {}
    set reproduced 1
    foreach {name path} $outputs {
        if {[catch {
            set loose [reference::figures $path]
            set used [reference::integration $path]
            if {$used ne $name} {
                error "the run used the settings $used"
            }
            if {$bench eq "power"} {
                lassign [reference::compare_power $tight $loose] harvest turnoff misses
                set line [format "%s: harvest %.3f against %.3f %%, worst turn-off difference %.2f mA" $name \
                    [reference::value $loose harvest_pct] [reference::value $tight harvest_pct] $turnoff]
            } else {
                lassign [reference::compare_rin $tight $loose] rin restart turnoff misses
                set line [format "%s: rin %.4f against %.4f ohm, worst restart difference %.2f mA, worst turn-off difference %.2f mA" \
                    $name [reference::value $loose rin_ohm] [reference::value $tight rin_ohm] $restart $turnoff]
            }
            append line [format ", cpu %s against %s s" \
                [reference::value $loose command_cpu_s] [reference::value $tight command_cpu_s]]
        } message]} {
            lappend lines "$name: not reproduced: $message"
            set reproduced 0
            continue
        }
        if {[llength $misses] > 0} {
            append line ", not reproduced: [join $misses {, }]"
            set reproduced 0
        } else {
            append line ", reproduced"
        }
        lappend lines $line
    }
    return [list $lines $reproduced]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh benches/reference.tcl power|rin REFERENCE_OUTPUT SETTINGS=OUTPUT..."
        exit 2
    }
    set outputs {}
    foreach argument [lrange $argv 2 end] {
        if {![regexp {^([a-z0-9_]+)=(.+)$} $argument -> name path]} {
            puts stderr "reference: '$argument' is not SETTINGS=OUTPUT"
            exit 2
        }
        lappend outputs $name $path
    }
    if {[catch {reference::report [lindex $argv 0] [lindex $argv 1] $outputs} result]} {
        puts stderr "reference: $result"
        exit 1
    }
    lassign $result lines reproduced
    puts [join $lines \n]
    exit [expr {!$reproduced}]
}
