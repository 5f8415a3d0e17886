#!/usr/bin/env tclsh
# tclsh benches/cost.tcl [SIGNOFF_RUN_DIR]

namespace eval cost {
    namespace export *
}

proc cost::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# seconds of one run folder and where they come from
# A command bench prints its own and its ngspice processes' CPU time as
# command_cpu_s, from the kernel's counts. A deck bench's ngspice prints
# rusage cputime lines, the first call the process total and later ones the
# time since the last; ngspice counts wall time there, which equals CPU time
# only while the process has a core to itself.
proc cost::run_seconds {directory} {
    set command [file join $directory command.log]
    set deck [file join $directory run.log]
    if {[file exists $command]} {
        set values [regexp -all -line -inline {^command_cpu_s = (.*)$} [cost::read_text $command]]
        if {[llength $values] != 2} {
            error "$command has [expr {[llength $values] / 2}] command_cpu_s lines, not one"
        }
        set seconds [string trim [lindex $values 1]]
        if {![string is double -strict $seconds] || $seconds < 0} {
            error "$command: garbled command_cpu_s '$seconds'"
        }
        return [list $seconds cpu]
    }
    if {[file exists $deck]} {
        set total 0.0
        set count 0
        foreach {line seconds} [regexp -all -line -inline {^\s*(?:Total elapsed time|elapsed time since last call) \(seconds\) = (.*)$} [cost::read_text $deck]] {
            set seconds [string trim $seconds]
            if {![string is double -strict $seconds] || $seconds < 0} {
                error "$deck: garbled cpu time '$seconds'"
            }
            set total [expr {$total + $seconds}]
            incr count
        }
        if {$count == 0} {
            error "$deck prints no cpu time"
        }
        return [list $total wall]
    }
    error "$directory holds neither command.log nor run.log"
}

# every run folder below a sign-off run's directory, named by the bench
# folder under spec and whatever leads to it (a fault's copy, for one)
proc cost::runs {root} {
    set spec_folders {}
    set pending [list $root]
    while {[llength $pending] > 0} {
        set directory [lindex $pending 0]
        set pending [lrange $pending 1 end]
        if {[file tail $directory] eq "spec"} {
            lappend spec_folders $directory
            continue
        }
        lappend pending {*}[lsort [glob -nocomplain -type d -directory $directory *]]
    }
    if {[llength $spec_folders] == 0} {
        error "no spec folder below $root"
    }
    set runs {}
    foreach spec $spec_folders {
        set prefix [file split [string range [file dirname $spec] [string length $root] end]]
        set prefix [lrange $prefix [expr {[lindex $prefix 0] eq "/"}] end]
        foreach bench_folder [lsort [glob -nocomplain -type d -directory $spec *]] {
            set bench [join [concat $prefix [file tail $bench_folder]] /]
            set found 0
            set pending [list $bench_folder]
            while {[llength $pending] > 0} {
                set directory [lindex $pending 0]
                set pending [lrange $pending 1 end]
                if {[file exists [file join $directory command.log]] || [file exists [file join $directory run.log]]} {
                    lappend runs $bench $directory
                    incr found
                    continue
                }
                lappend pending {*}[lsort [glob -nocomplain -type d -directory $directory *]]
            }
            if {$found == 0} {
                error "bench folder $bench_folder holds no run"
            }
        }
    }
    if {[llength $runs] == 0} {
        error "no run below $root"
    }
    return $runs
}

# bench -> {runs seconds sources}
proc cost::benches {root} {
    set benches [dict create]
    foreach {bench directory} [cost::runs $root] {
        lassign [cost::run_seconds $directory] seconds source
        if {![dict exists $benches $bench]} {
            dict set benches $bench {0 0.0 {}}
        }
        lassign [dict get $benches $bench] count total sources
        dict set benches $bench [list [incr count] [expr {$total + $seconds}] [lsort -unique [concat $sources $source]]]
    }
    return $benches
}

# one line a bench, dearest first, and the sum
proc cost::report {benches} {
    set sum 0.0
    dict for {bench entry} $benches {
        set sum [expr {$sum + [lindex $entry 1]}]
    }
    set rows {}
    dict for {bench entry} $benches {
        lappend rows [list $bench {*}$entry]
    }
    set lines [list [format "%-40s %5s %10s %7s  %s" bench runs cpu_s share from]]
    foreach row [lsort -real -decreasing -index 2 $rows] {
        lassign $row bench count seconds sources
        set share [expr {$sum > 0 ? 100.0 * $seconds / $sum : 0.0}]
        set from [join [lmap source $sources {expr {$source eq "cpu" ? "kernel cpu" : "ngspice wall"}}] ", "]
        lappend lines [format "%-40s %5d %10.1f %6.1f%%  %s" $bench $count $seconds $share $from]
    }
    lappend lines [format "%-40s %5s %10.1f %6.1f%%" sum "" $sum 100.0]
    lappend lines [format "sum %.1f CPU-minutes" [expr {$sum / 60.0}]]
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/cost.tcl \[SIGNOFF_RUN_DIR\]"
        exit 2
    }
    set root [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/lubeboost"}]
    if {![file isdirectory $root]} {
        puts stderr "cost: $root is not a directory"
        exit 1
    }
    if {[catch {cost::report [cost::benches [file normalize $root]]} lines]} {
        puts stderr "cost: $lines"
        exit 1
    }
    puts [join $lines \n]
}
