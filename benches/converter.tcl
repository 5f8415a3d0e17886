#!/usr/bin/env tclsh
# whole-converter bench: tclsh benches/converter.tcl power|rin|crossing|vddramp

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
source [file join $root benches netlist.tcl]

proc fail {message} {
    puts stderr "converter bench: $message"
    exit 1
}

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

set mode [lindex $argv 0]
if {$mode ni {power rin crossing vddramp}} {
    fail "first argument must be power, rin, crossing or vddramp, not '$mode'"
}

set run_dir [env_value SIGNOFF_DIR]
set header [env_value SIGNOFF_HEADER]
set netlist [env_value SIGNOFF_NETLIST]
set vdd [env_value SIGNOFF_VDD]
set temp [env_value SIGNOFF_TEMP]
set vrail [env_value SIGNOFF_VRAIL]
if {$mode eq "vddramp"} {
    set emf 1.0
} else {
    set emf [env_value SIGNOFF_EMF]
}
set pdk [file join [env_value PDK_ROOT] ihp-sg13g2]
foreach path [list $header $netlist] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}
set sequencer [file join $root build rtl sequencer.vvp]
if {![file exists $sequencer]} {
    fail "$sequencer is missing; run make first"
}

# bench settings
set target_ton 4.2e-6
# A mismatch sample only feeds the turn-off row and rin needs only a few
# steady cycles, so both run shorter than the corner run of power.
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    set switching_cycles 2
} elseif {$mode eq "rin"} {
    set switching_cycles 3
} else {
    set switching_cycles 4
}
set cycle_estimate [expr {$target_ton * (1.0 + abs($emf) / 2.0 / ($vrail - abs($emf) / 2.0)) + 60e-9}]
set stop_time [expr {0.3e-6 + ($switching_cycles + 0.3) * $cycle_estimate}]
set step 1e-9
set fixed_code 8
set crossing_time 30e-6
set ramp_start 1e-6
set ramp_time 5e-6

# sources of each mode
set emf_source "vemf emf 0 {emf_run}"
set vi_start [expr {$emf / 2.0}]
set vdd_source "vsup supply 0 {vdd}"
set reset_source "vrst rstx 0 pwl(0 0 50n 0 51n {vdd})"
set start_source "vstart startx 0 pwl(0 0 150n 0 151n {vdd})"
switch $mode {
    crossing {
        # The emf ramps through zero at about the slope of a 700 Hz, 1.5 V
        # sine and then holds, so that vi, which lags by about 11 us through
        # Cin, passes the comparator's band and a cycle latches the change.
        set emf_source "vemf emf 0 pwl(0 [expr {-$emf}] [format %.4g $crossing_time] $emf)"
        set vi_start [expr {-$emf / 2.0}]
        set stop_time [expr {$crossing_time + 10e-6}]
    }
    vddramp {
        # rails charged, generator open, reset held, vdd ramped from zero
        set vi_start $emf
        set vdd_source "vsup supply 0 pwl(0 0 [format %.4g $ramp_start] 0 [format %.4g [expr {$ramp_start + $ramp_time}]] {vdd})"
        set reset_source "vrst rstx 0 0"
        set start_source "vstart startx 0 0"
        set stop_time [expr {2.0 * $ramp_start + $ramp_time + 2e-6}]
    }
}
set max_restart_ma 50.0
set period_tolerance 0.05

# hv devices of the whole circuit
set cells [netlist::read_subcircuits [list $netlist [file join $root cells lubeboost.sp]]]
set devices [netlist::flatten $cells lubeboost xdut {vi vsw vp vn vnc 0 vdd rst_n start trim3 trim2 trim1 trim0}]
set hv_devices {}
foreach device $devices {
    if {[string match sg13_hv_* [dict get $device model]]} {
        lappend hv_devices $device
    }
}
if {[llength $hv_devices] == 0} {
    fail "no hv device found in the netlist"
}

proc node_expression {node} {
    if {$node eq "0"} {
        return 0
    }
    return "v($node)"
}

set saved [dict create]
foreach device $hv_devices {
    foreach terminal {d g s} {
        set node [dict get $device $terminal]
        if {$node ne "0"} {
            dict set saved $node 1
        }
    }
}
foreach node {vi vsw vp vn vdd xdut.xps.m1g xdut.xps.m4g xdut.xps.m5g xdut.polh xdut.pol_a} {
    dict set saved $node 1
}

# deck
file link -symbolic [file join $run_dir sequencer.vvp] $sequencer
set spiceinit [open [file join $run_dir .spiceinit] w]
puts $spiceinit "set num_threads=1"
puts $spiceinit "set ng_nomodcheck"
foreach osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
    puts $spiceinit "osdi [file join $pdk libs.tech ngspice osdi $osdi]"
}
close $spiceinit

set circuit "lubeboost $mode bench
.include $header
.include $netlist
.include [file join $root cells lubeboost.sp]
.param code=$fixed_code emf_run=$emf
* The configuration's reltol of 1e-4 serves the block benches. Here the
* default is kept, and trtol is 2 rather than the 1 that ngspice sets for
* XSPICE devices. trtol 1 stalls at m1's turn-off, and 3 or more lets a step
* jump a detector clock edge and flip its latch. A run that stalls is
* repeated with the trapezoidal rule damped (xmu below 0.5).
@integration@

* generator and input capacitor
$emf_source
rs emf vi 1
cin vi cinx 22u
resr cinx 0 5m

* inductor with its dcr
rdcr vi lx 30m tc1=3.9e-3
l1 lx lsense 2.1u
vsense lsense vsw 0

* rails and shunt loads
c1 vp 0 10u
c2 vn 0 10u
c3 vp vn 10u
rshp vp shp 10m
vshp shp 0 {vrail}
rshn vn shn 10m
vshn shn 0 {-vrail}
vvnc vnc vn 0

* control supply and inputs
$vdd_source
rvdd supply vdd 1
cvdd vdd 0 100n
$reset_source
rrst rstx rst_n 50
$start_source
rstart startx start 50
vt3 t3x 0 {vdd*floor(code/8)}
vt2 t2x 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1x 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0x 0 {vdd*(code-2*floor(code/2))}
rt3 t3x trim3 50
rt2 t2x trim2 50
rt1 t1x trim1 50
rt0 t0x trim0 50

xdut vi vsw vp vn vnc 0 vdd rst_n start trim3 trim2 trim1 trim0 lubeboost

.ic v(vi)=$vi_start v(vp)=$vrail v(vn)=-$vrail v(shp)=$vrail v(shn)=-$vrail
"

# one ngspice process a run, so that the co-simulated sequencer starts at time zero
# A run that stalls with too small a time step is repeated with more
# damping, and the run says so.
set integrations {
    ".option method=trap reltol=1e-3 xtrtol=2"
    ".option method=trap xmu=0.4 reltol=1e-3 xtrtol=2"
    ".option method=trap xmu=0.3 reltol=1e-3 xtrtol=2"
}
set integration [lindex $integrations 0]
set reversals 0
proc simulate {name control} {
    global circuit run_dir reversals integration
    set channel [open [file join $run_dir $name.sp] w]
    puts $channel [string map [list @integration@ $integration] $circuit]
    puts $channel ".control\nset noaskquit\n$control\nquit 0\n.endc\n.end"
    close $channel
    set log [file join $run_dir $name.log]
    if {[catch {exec ngspice -b $name.sp < /dev/null > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] in $name; see $log"
        }
        error "ngspice could not run $name: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    # a stop condition ends the transient with these two lines
    set stopped [regexp {condition met: stop} $text]
    foreach line [split $text \n] {
        # the co-simulation shim reports an analog step rejected behind Icarus time
        if {[regexp {time reversal .* in Icarus Shim VPI} $line]} {
            incr reversals
            continue
        }
        if {$stopped && [regexp {^(doAnalyses: Too many iterations without convergence|tran simulation interrupted)$} [string trim $line]]} {
            continue
        }
        if {[regexp -nocase {^\s*error|fatal|timestep too small|simulation interrupted|without convergence} $line]} {
            error "ngspice reported in $name: [string trim $line]"
        }
    }
    return $text
}

cd $run_dir
set started [clock milliseconds]

# trim search at 27 C and 1.2 V
# Each code runs in its own process with the same seed, so the mismatch draw
# is the one of the corner run. The run stops when m1 first turns off.
set m1g "v(xdut.xps.m1g)"
set half_vp [expr {$vrail / 2.0}]
proc on_time {code} {
    global m1g half_vp step
    if {[catch {simulate search_$code "
alterparam vdd = 1.2
alterparam code = $code
reset
option temp = 27
stop when time > 0.3u when $m1g < $half_vp
tran $step 6u 0 5n
meas tran ton trig $m1g val=$half_vp rise=1 targ $m1g val=$half_vp fall=1
echo \"search code $code ton \$&ton\""} text]} {
        fail $text
    }
    if {![regexp -line "^search code $code ton (\\S+)\$" $text -> ton] || ![measure::is_number $ton]} {
        fail "trim search: no on-time measured at code $code"
    }
    puts [format "search code %d ton %.5g us" $code [expr {$ton * 1e6}]]
    return $ton
}
if {$mode in {power rin}} {
    if {[catch {measure::search_code $target_ton $fixed_code on_time} result]} {
        fail "trim search: $result"
    }
    lassign $result trim_code trim_ton
} else {
    set trim_code $fixed_code
    set trim_ton {}
}

# corner run
set control "
save [join [lmap node [dict keys $saved] {string cat v( $node )}] { }] i(vsense) i(vshp) i(vshn) i(vsup) i(vvnc) i(vemf)
alterparam vdd = $vdd
alterparam code = $trim_code
reset
option temp = $temp
rusage cputime
tran $step [format %.4g $stop_time] 0 5n
rusage cputime
"

# oxide peaks
foreach device $hv_devices {
    set name [dict get $device path]
    set g [node_expression [dict get $device g]]
    set d [node_expression [dict get $device d]]
    set s [node_expression [dict get $device s]]
    append control "let gs = vecmax(abs($g - $s))\n"
    append control "let gd = vecmax(abs($g - $d))\n"
    append control "echo \"oxide $name \$&gs \$&gd\"\n"
}

# waveforms for the measurement code
append control "
let vpmax = vecmax(v(vp))
let vnmin = vecmin(v(vn))
echo \"rails peak \$&vpmax \$&vnmin\"
let il = i(vsense)
let erail = integ(v(vp)*i(vshp) + v(vn)*i(vshn))
let eterm = integ(v(vi)*(v(emf)-v(vi)))
let qgen = integ(v(emf)-v(vi))
let evi = integ(v(vi))
let evp = integ(v(vp))
let evn = integ(v(vn))
let econtrol = integ(v(supply)*i(vsup)*(-1) - v(vnc)*i(vvnc))
let m1g = $m1g
let m4g = v(xdut.xps.m4g)
let m5g = v(xdut.xps.m5g)
let swn = v(vsw)
let polh = v(xdut.polh)
let pola = v(xdut.pol_a)
let lower = v(vsw)*(v(vsw) lt 0)
let drive1 = $m1g - lower
let drive4 = v(vp) - v(xdut.xps.m4g)
let drive5 = v(xdut.xps.m5g) - v(vn)
let vpn = v(vp)
let vnn = v(vn)
linearize il m1g m4g m5g swn polh pola drive1 drive4 drive5 vpn vnn erail eterm qgen evi evp evn econtrol
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata waves.txt il m1g m4g m5g swn polh pola drive1 drive4 drive5 vpn vnn erail eterm qgen evi evp evn econtrol"
# signoff voids a run whose output carries ngspice's error text, so a
# repeated run says so in plain words and keeps the earlier log
set log_text {}
set attempt 0
foreach integration $integrations {
    incr attempt
    if {![catch {simulate corner $control} log_text]} {
        break
    }
    if {![string match "*too small*" $log_text] || $integration eq [lindex $integrations end]} {
        fail $log_text
    }
    file rename -force [file join $run_dir corner.log] [file join $run_dir corner_$attempt.log]
    puts "corner run repeated with a damped trapezoidal rule, attempt [expr {$attempt + 1}] of [llength $integrations]; the earlier log is kept as corner_$attempt.log"
}
set log [file join $run_dir corner.log]
set wall_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# oxide and rails
set oxide_peak 0.0
set oxide_device {}
set oxide_count 0
foreach line [split $log_text \n] {
    if {[regexp {^oxide (\S+) (\S+) (\S+)$} $line -> name gs gd]} {
        if {![measure::is_number $gs] || ![measure::is_number $gd]} {
            fail "garbled oxide line: $line"
        }
        incr oxide_count
        foreach value [list $gs $gd] {
            if {$value > $oxide_peak} {
                set oxide_peak $value
                set oxide_device $name
            }
        }
    }
}
if {$oxide_count != [llength $hv_devices]} {
    fail "oxide peaks for $oxide_count of [llength $hv_devices] hv devices"
}
if {![regexp -line {^rails peak (\S+) (\S+)$} $log_text -> vp_peak vn_peak]} {
    fail "rail peaks missing from $log"
}
set cpu_seconds {}
# ngspice's rusage cputime reports the time since its previous call, and
# the last call follows the corner transient
set cpu_marks [regexp -all -inline -line {since last call \(seconds\) = (\S+)} $log_text]
if {[llength $cpu_marks] >= 2 && [measure::is_number [lindex $cpu_marks end]]} {
    set cpu_seconds [lindex $cpu_marks end]
}

set table [measure::read_table [file join $run_dir waves.txt]]
set times [measure::column $table time]
set il [measure::column $table il]

proc finish {} {
    global cpu_seconds wall_seconds reversals oxide_peak oxide_device
    puts [format "hv_oxide_v = %.4f" $oxide_peak]
    puts "hv_oxide_device $oxide_device"
    if {$cpu_seconds ne ""} {
        puts [format "cpu_s = %.4g" $cpu_seconds]
    }
    puts [format "wall_s = %.1f" $wall_seconds]
    puts "cosim_time_reversals $reversals"
    exit 0
}

# supply ramp: every switch off, rails kept
if {$mode eq "vddramp"} {
    set drive [measure::column $table drive1]
    set peak_drive [tcl::mathfunc::max {*}$drive {*}[measure::column $table drive4] {*}[measure::column $table drive5]]
    set vp_low [tcl::mathfunc::min {*}[measure::column $table vpn]]
    set vn_high [tcl::mathfunc::max {*}[measure::column $table vnn]]
    puts [format "gate_drive_v = %.4f" $peak_drive]
    puts [format "rail_droop_mv = %.3f" [expr {1e3 * max($vrail - $vp_low, $vrail + $vn_high)}]]
    puts [format "inductor_peak_ma = %.3f" [expr {1e3 * abs([measure::worst $il])}]]
    finish
}

# zero crossing: m1 never conducts with a rectifier
if {$mode eq "crossing"} {
    set overlap 0.0
    set previous_time [lindex $times 0]
    foreach time $times drive1 [measure::column $table drive1] drive4 [measure::column $table drive4] \
            drive5 [measure::column $table drive5] {
        if {$drive1 > 0.5 && ($drive4 > 0.5 || $drive5 > 0.5)} {
            set overlap [expr {$overlap + $time - $previous_time}]
        }
        set previous_time $time
    }
    set polh [measure::column $table polh]
    set changes [expr {[llength [measure::crossings $times $polh 0.0 rise]] + [llength [measure::crossings $times $polh 0.0 fall]]}]
    puts [format "overlap_ns = %.3f" [expr {1e9 * $overlap}]]
    puts "polarity_changes = $changes"
    puts [format "inductor_peak_ma = %.3f" [expr {1e3 * abs([measure::worst $il])}]]
    puts "m1_turn_ons = [llength [measure::crossings $times [measure::column $table m1g] [expr {$vrail / 2.0}] rise]]"
    finish
}

# cycles
set m1_on [measure::crossings $times [measure::column $table m1g] [expr {$vrail / 2.0}] rise]
set m1_off [measure::crossings $times [measure::column $table m1g] [expr {$vrail / 2.0}] fall]
set rectifier_off [lsort -real [concat \
    [measure::crossings $times [measure::column $table m4g] 0.0 rise] \
    [measure::crossings $times [measure::column $table m5g] 0.0 fall]]]
if {[llength $m1_on] < 2} {
    fail "only [llength $m1_on] m1 turn-on edges in [format %.3g $stop_time] s"
}
set cycles [measure::cycles $m1_on $m1_off $rectifier_off]
set restart {}
foreach cycle $cycles {
    lappend restart [expr {1e3 * [measure::sample $times $il [dict get $cycle start]]}]
}
set flags [measure::steady_flags $cycles $restart $max_restart_ma $period_tolerance]
set startup [measure::startup_cycles $flags]
foreach cycle $cycles flag $flags current $restart {
    puts [format "cycle start %.4g us ton %s restart %.1f mA steady %d" \
        [expr {[dict get $cycle start] * 1e6}] \
        [expr {[dict get $cycle complete] ? [format %.4g [expr {[dict get $cycle ton] * 1e6}]] : "-"}] \
        $current $flag]
}

# the figures average the unbroken run of steady cycles at the end
# With no steady tail, every complete cycle is averaged, said so, and the
# start-up figure of more cycles than were run fails its row.
set steady [lrange $cycles [expr {$startup - 1}] end]
if {[llength $steady] == 0} {
    puts "no steady cycle at the end of the run: figures average every complete cycle"
    foreach cycle $cycles {
        if {[dict get $cycle complete]} {
            lappend steady $cycle
        }
    }
}
if {[llength $steady] == 0} {
    fail "no complete switching cycle in the run"
}
set t0 [dict get [lindex $steady 0] start]
set t1 [dict get [lindex $steady end] stop]

# figures
set p_rail [measure::window_mean $times [measure::column $table erail] $t0 $t1]
set p_term [measure::window_mean $times [measure::column $table eterm] $t0 $t1]
set i_gen [measure::window_mean $times [measure::column $table qgen] $t0 $t1]
set v_term [measure::window_mean $times [measure::column $table evi] $t0 $t1]
set p_control [measure::window_mean $times [measure::column $table econtrol] $t0 $t1]
set vp_mean [measure::window_mean $times [measure::column $table evp] $t0 $t1]
set vn_mean [measure::window_mean $times [measure::column $table evn] $t0 $t1]
set available [expr {$emf * $emf / 4.0}]
if {$p_term <= 0 || $i_gen == 0} {
    fail "no power reached the converter (terminal power $p_term W)"
}

puts "trim_code = $trim_code"
puts [format "trim_ton_us = %.5g" [expr {$trim_ton * 1e6}]]
puts "steady_cycles = [llength $steady]"
foreach cycle $steady {
    puts [format "restart_ma = %.2f" [expr {1e3 * [measure::sample $times $il [dict get $cycle start]]}]]
}
if {$mode eq "rin"} {
    puts [format "rin_ohm = %.4f" [expr {$v_term / $i_gen}]]
} else {
    puts [format "harvest_pct = %.3f" [expr {100.0 * $p_rail / $available}]]
    puts [format "efficiency_pct = %.3f" [expr {100.0 * $p_rail / $p_term}]]
    puts [format "rin_ohm = %.4f" [expr {$v_term / $i_gen}]]
    puts [format "control_mw = %.4f" [expr {1e3 * $p_control}]]
    puts "startup_cycles = $startup"
    foreach cycle $steady {
        puts [format "turnoff_ma = %.2f" [expr {1e3 * [measure::sample $times $il [dict get $cycle rectifier_off]]}]]
    }
    puts [format "vp_mean_v = %.4f" $vp_mean]
    puts [format "vp_peak_v = %.4f" $vp_peak]
    puts [format "vn_mean_v = %.4f" $vn_mean]
    puts [format "vn_peak_v = %.4f" $vn_peak]
}
if {$cpu_seconds ne ""} {
    puts [format "cpu_s_per_cycle = %.3g" [expr {$cpu_seconds / double([llength $cycles] + 1)}]]
}
finish
