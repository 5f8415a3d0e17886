namespace eval netlist {
    namespace export *
}

# subcircuits of spice files: name -> {ports {...} instances {{name nodes model} ...}}
proc netlist::read_subcircuits {paths} {
    set cells [dict create]
    foreach path $paths {
        if {![file exists $path]} {
            error "netlist $path is missing"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel

        # join continuation lines, drop comments
        set lines {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            regsub {\s+[$;].*$} $line {} line
            if {[string index $line 0] eq "+" && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }

        set current {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set keyword [lindex $words 0]
            if {$keyword eq ".subckt"} {
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                dict set cells $current [dict create ports $ports instances {}]
            } elseif {$keyword eq ".ends"} {
                set current {}
            } elseif {$current ne "" && [string index $keyword 0] eq "x"} {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes $word
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                set instances [dict get $cells $current instances]
                lappend instances [list $keyword $nodes $model]
                dict set cells $current instances $instances
            }
        }
    }
    return $cells
}

# leaf devices below one instance, with nets named as ngspice names them
proc netlist::flatten {cells model path nets} {
    if {![dict exists $cells $model]} {
        error "subcircuit $model is not defined"
    }
    set ports [dict get $cells $model ports]
    if {[llength $ports] != [llength $nets]} {
        error "$path: $model has [llength $ports] ports, the instance gives [llength $nets] nets"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set devices {}
    foreach instance [dict get $cells $model instances] {
        lassign $instance name nodes child
        set resolved {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend resolved [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend resolved 0
            } else {
                lappend resolved $path.$node
            }
        }
        if {[string match sg13_* $child] && [llength $resolved] == 4} {
            lassign $resolved d g s b
            lappend devices [dict create path $path.$name model $child d $d g $g s $s b $b]
        } elseif {[dict exists $cells $child]} {
            lappend devices {*}[netlist::flatten $cells $child $path.$name $resolved]
        }
    }
    return $devices
}
