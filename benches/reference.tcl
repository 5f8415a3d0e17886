#!/usr/bin/env tclsh
# tclsh benches/reference.tcl REFERENCE_LOG BENCH_LOG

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

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/reference.tcl REFERENCE_LOG BENCH_LOG"
        exit 2
    }
    if {[catch {
        set tight [reference::figures [lindex $argv 0]]
        set loose [reference::figures [lindex $argv 1]]
        lassign [reference::compare $tight $loose] harvest worst misses
    } message]} {
        puts stderr "reference: $message"
        exit 1
    }
    puts [format "harvest %.3f / %.3f %%, worst turn-off difference %.2f mA, cpu %s / %s s" \
        [lindex [dict get $tight harvest_pct] 0] [lindex [dict get $loose harvest_pct] 0] $worst \
        [lindex [dict get $tight cpu_s] 0] [lindex [dict get $loose cpu_s] 0]]
    if {[llength $misses] > 0} {
        puts "not reproduced: [join $misses {; }]"
        exit 1
    }
    puts "reproduced"
}
