#!/usr/bin/env tclsh
# tclsh benches/reference.tcl REFERENCE_OUTPUT SETTINGS=OUTPUT...

namespace eval reference {
    namespace export *
}

# figures printed as "name = value", each name with every value in order
proc reference::figures {path} {
    if {![file exists $path]} {
        error "bench output $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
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

# bench settings reproduce the reference when harvest lies within its
# tolerance and every turn-off current, taken in order, within its own
proc reference::compare {tight loose {harvest_points 0.5} {turnoff_ma 10.0}} {
    set misses {}
    set harvest [expr {[lindex [reference::values $loose harvest_pct] 0] - [lindex [reference::values $tight harvest_pct] 0]}]
    if {abs($harvest) > $harvest_points} {
        lappend misses [format "harvest differs by %.3f points" $harvest]
    }
    set tight_offs [reference::values $tight turnoff_ma]
    set loose_offs [reference::values $loose turnoff_ma]
    if {[llength $tight_offs] != [llength $loose_offs]} {
        lappend misses "[llength $loose_offs] turn-offs against [llength $tight_offs] in the reference"
    }
    set worst 0.0
    foreach a $tight_offs b $loose_offs {
        if {$a eq "" || $b eq ""} {
            break
        }
        if {abs($b - $a) > abs($worst)} {
            set worst [expr {$b - $a}]
        }
    }
    if {abs($worst) > $turnoff_ma} {
        lappend misses [format "a turn-off differs by %.2f mA" $worst]
    }
    return [list $harvest $worst $misses]
}

# settings that a bench output names in its "integration" line
proc reference::integration {path} {
    if {![file exists $path]} {
        error "bench output $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^integration (\S+)$} $text -> name]} {
        error "$path names no integration settings"
    }
    return $name
}

# one line for each set of settings, and whether every set reproduced the
# reference; a set whose output is missing or garbled did not
proc reference::report {tight_path outputs} {
    set tight [reference::figures $tight_path]
    if {[reference::integration $tight_path] ne "reference"} {
        error "$tight_path was not run on the reference settings"
    }
    set lines {}
    set reproduced 1
    foreach {name path} $outputs {
        if {[catch {
            set loose [reference::figures $path]
            lassign [reference::compare $tight $loose] harvest worst misses
            set used [reference::integration $path]
            if {$used ne $name} {
                error "the run used the settings $used"
            }
            set line [format "%s: harvest %.3f against %.3f %%, worst turn-off difference %.2f mA, cpu %s against %s s" \
                $name [lindex [reference::values $loose harvest_pct] 0] [lindex [reference::values $tight harvest_pct] 0] \
                $worst [lindex [reference::values $loose command_cpu_s] 0] [lindex [reference::values $tight command_cpu_s] 0]]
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
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh benches/reference.tcl REFERENCE_OUTPUT SETTINGS=OUTPUT..."
        exit 2
    }
    set outputs {}
    foreach argument [lrange $argv 1 end] {
        if {![regexp {^([a-z0-9_]+)=(.+)$} $argument -> name path]} {
            puts stderr "reference: '$argument' is not SETTINGS=OUTPUT"
            exit 2
        }
        lappend outputs $name $path
    }
    if {[catch {reference::report [lindex $argv 0] $outputs} result]} {
        puts stderr "reference: $result"
        exit 1
    }
    lassign $result lines reproduced
    puts [join $lines \n]
    exit [expr {!$reproduced}]
}
