#!/usr/bin/env tclsh
# tclsh benches/converter.tcl power|rin|missed_trip|crossing|vddramp|numerics

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
source [file join $root benches netlist.tcl]

# CPU seconds of this bench and of every ngspice process it has waited
# for, from the kernel's counts (utime, stime, cutime and cstime)
proc command_cpu {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    set ticks [lrange $fields 11 14]
    if {[llength $ticks] != 4} {
        error "unreadable /proc/self/stat"
    }
    foreach count $ticks {
        if {![string is entier -strict $count]} {
            error "unreadable /proc/self/stat"
        }
    }
    return [expr {([tcl::mathop::+ {*}$ticks]) / double([exec getconf CLK_TCK])}]
}

proc print_cpu {} {
    if {[catch {command_cpu} seconds]} {
        puts "command cpu unknown: $seconds"
    } else {
        puts [format "command_cpu_s = %.2f" $seconds]
    }
}

proc fail {message} {
    print_cpu
    puts stderr "converter bench: $message"
    exit 1
}

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

# integration settings
# Every set keeps the step limit at or below the co-simulator's 10 ns output
# delay in lubeboost.sp. pacer is the step pacer's frequency, discharge 1
# runs it through the whole off phase rather than only while ro_en is high
# or no switch is commanded on, and pause is the interval of the cpu-mark
# pauses of power, rin and missed_trip, which restart the step control like
# a breakpoint. A process that stops with too small a step is run again on
# the next set of attempt_sets, at most three attempts in all. make
# reference runs every set of attempt_sets, and a set's figures are results
# only where the records show that it reproduced the reference.
set numerics_sets {
    bench {options {method=gear reltol=1e-3 xtrtol=7 rshunt=1e12} tmax 10e-9 pacer 150e6 discharge 0 pause 0.25e-6}
    pacer_190 {options {method=gear reltol=1e-3 xtrtol=7 rshunt=1e12} tmax 10e-9 pacer 190e6 discharge 0 pause 0.25e-6}
    limit_8ns {options {method=gear reltol=1e-3 xtrtol=7 rshunt=1e12} tmax 8e-9 pacer 150e6 discharge 0 pause 0.25e-6}
    reference {options {method=gear reltol=1e-4 rshunt=1e12} tmax 0.5e-9 pacer 300e6 discharge 1 pause 0.25e-6}
}
set attempt_sets {bench pacer_190 limit_8ns}

set mode [lindex $argv 0]
if {$mode eq "numerics"} {
    puts [join $attempt_sets \n]
    exit 0
}
if {$mode ni {power rin missed_trip crossing vddramp}} {
    fail "first argument must be power, rin, missed_trip, crossing, vddramp or numerics, not '$mode'"
}

# LUBEBOOST_NUMERICS runs one set alone, with no further attempt
if {[info exists ::env(LUBEBOOST_NUMERICS)] && $::env(LUBEBOOST_NUMERICS) ne ""} {
    set attempt_sets [list $::env(LUBEBOOST_NUMERICS)]
}
foreach numerics $attempt_sets {
    if {![dict exists $numerics_sets $numerics]} {
        fail "unknown integration settings '$numerics'"
    }
}

set run_dir [env_value SIGNOFF_DIR]
set header [env_value SIGNOFF_HEADER]
set netlist [env_value SIGNOFF_NETLIST]
set vdd [env_value SIGNOFF_VDD]
set temp [env_value SIGNOFF_TEMP]
set vrail [env_value SIGNOFF_VRAIL]
set seed {}
if {[info exists ::env(SIGNOFF_SEED)]} {
    set seed $::env(SIGNOFF_SEED)
}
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

# run length by switching cycles
# power starts at the start edge with Cin at the open-circuit EMF and holds
# sixteen cycles, so that a start-up of more than ten cycles shows and a
# tail of several steady cycles remains for Cin to settle over: the restart
# current scatters by a few mA from cycle to cycle, and vi follows each
# cycle's input resistance within about two cycles. rin runs
# nine, so that its figure averages eight cycles after the first. rin, the
# mismatch seeds and missed_trip start from the steady terminal voltage,
# EMF/2. The stop time comes from an ideal cycle model, with 3% and half a
# steady cycle to spare.
set target_ton 4.2e-6
set min_cycles 0
set vi_start [expr {$emf / 2.0}]
switch $mode {
    power {
        if {$seed ne ""} {
            set switching_cycles 4
        } else {
            set switching_cycles 16
            set min_cycles 12
            set vi_start $emf
        }
    }
    rin {
        set switching_cycles 9
    }
    missed_trip {
        set switching_cycles 2
    }
    default {
        set switching_cycles 0
        set vi_start 0.0
    }
}
set start_delay 0.3e-6
set stop_time 0.0
if {$mode in {power rin missed_trip}} {
    if {[catch {measure::cycle_model $emf $vrail $target_ton [expr {$switching_cycles + 1}] $vi_start} model_starts]} {
        fail $model_starts
    }
    set steady_period [expr {[lindex $model_starts end] - [lindex $model_starts end-1]}]
    set stop_time [expr {$start_delay + 1.03 * [lindex $model_starts end-1] + 0.5 * $steady_period}]
}
set fixed_code 8
set max_restart_ma 50.0
set period_tolerance 0.05

# missed trip
# zcd_p's clock is held low from the middle of the third on-time, so the
# third discharge can only end on its time-out. The transient's stop time
# covers the longest start time-out (6 us), a dead2 held for up to 3 us and
# the next turn-on, but the run ends at the first pause after that turn-on.
if {$mode eq "missed_trip"} {
    if {$emf <= 0} {
        fail "missed_trip holds zcd_p's clock, so it needs a positive EMF, not $emf"
    }
    set hold_time [expr {$start_delay + [lindex $model_starts 2] + 0.5 * $target_ton}]
    set stop_time [expr {$hold_time + 0.6 * $target_ton + 6.0e-6 + 3.0e-6 + 0.5e-6}]
}

# parameters of each mode
set parameters [dict create emf_start $emf emf_end $emf vi_start $vi_start]
switch $mode {
    crossing {
        # The emf ramps from -emf to +emf at about the slope of a 700 Hz,
        # 1.5 V sine and then holds, so that vi, which lags by about 11 us
        # through Cin, passes the comparator's band and a cycle latches the
        # change. The run starts 16 us into that ramp, two or three cycles
        # before vi's zero crossing, with vi where it tracks the ramp: half
        # the emf less the lag of the ramp over Cin with Rs and Rin in
        # parallel. A start at -emf spent those 16 us settling the lag.
        set ramp_time 30e-6
        set skipped 16e-6
        set lag 11e-6
        set slope [expr {2.0 * $emf / $ramp_time}]
        set emf_start [expr {-$emf + $slope * $skipped}]
        set crossing_time [expr {$ramp_time - $skipped}]
        set parameters [dict create emf_start $emf_start emf_end $emf ramp_end $crossing_time \
            vi_start [expr {($emf_start - $slope * $lag) / 2.0}]]
        set stop_time [expr {$crossing_time + 10e-6}]
    }
    vddramp {
        # rails charged, generator open, reset held, vdd ramped from zero
        set ramp_start 1e-6
        set ramp_time 5e-6
        set parameters [dict create vi_start $emf supply_start 0 supply_delay $ramp_start \
            supply_rise $ramp_time released 0]
        set stop_time [expr {2.0 * $ramp_start + $ramp_time + 2e-6}]
    }
}

# devices whose oxide is watched
set cells [netlist::read_subcircuits [list $netlist [file join $root cells lubeboost.sp] \
    [file join $pdk libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]]
set devices [netlist::flatten $cells lubeboost xdut {vi vsw vp vn vpc vnc 0 vdd rst_n start trim3 trim2 trim1 trim0}]
set oxide_devices [dict create hv {} lv {}]
foreach device $devices {
    switch -glob [dict get $device model] {
        sg13_hv_* {dict lappend oxide_devices hv $device}
        sg13_lv_* {dict lappend oxide_devices lv $device}
    }
}
foreach kind {hv lv} {
    if {[llength [dict get $oxide_devices $kind]] == 0} {
        fail "no $kind device found in the netlist"
    }
}

proc node_expression {node} {
    if {$node eq "0"} {
        return 0
    }
    return "v($node)"
}

set saved [dict create]
foreach device $devices {
    foreach terminal {d g s} {
        set node [dict get $device $terminal]
        if {$node ne "0"} {
            dict set saved $node 1
        }
    }
}
foreach node {vi vsw vp vn vdd emf supply xdut.xps.m1g xdut.xps.m4g xdut.xps.m5g xdut.polh xdut.pol_a \
        xdut.zp_a xdut.zn_a} {
    dict set saved $node 1
}

# test circuit from the plain deck, less the lines for a run by hand
set channel [open [file join $root benches converter.sp] r]
set deck [read $channel]
close $channel
set first [string first "* bench parameters" $deck]
set last [string first "* numerics of the sign-off benches" $deck]
if {$first < 0 || $last < $first} {
    fail "benches/converter.sp lacks its bench parameter or numerics section"
}
set test_circuit [string range $deck $first [expr {$last - 1}]]

file link -symbolic [file join $run_dir sequencer.vvp] $sequencer
set spiceinit [open [file join $run_dir .spiceinit] w]
puts $spiceinit "set num_threads=1"
puts $spiceinit "set ng_nomodcheck"
foreach osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
    puts $spiceinit "osdi [file join $pdk libs.tech ngspice osdi $osdi]"
}
close $spiceinit

# the deck of one process: the corner's header, the cells and the test
# circuit, then the process's parameters and integration settings, which
# override those of the header and the plain deck
proc deck_text {numerics values extra} {
    global mode header netlist root test_circuit numerics_sets
    set settings [dict get $numerics_sets $numerics]
    set lines [list "lubeboost $mode bench" ".include $header" ".include $netlist" \
        ".include [file join $root cells lubeboost.sp]" $test_circuit]
    dict for {name value} $values {
        lappend lines ".param $name=$value"
    }
    lappend lines ".param pace_freq=[dict get $settings pacer] pace_discharge=[dict get $settings discharge]" {*}$extra
    lappend lines ".option [dict get $settings options]"
    return [join $lines \n]
}

proc settings_text {numerics} {
    global numerics_sets mode
    set settings [dict get $numerics_sets $numerics]
    set pauses "no pauses"
    if {$mode in {power rin missed_trip}} {
        set pauses [format "pauses %.3g us" [expr {[dict get $settings pause] * 1e6}]]
    }
    set phase [expr {[dict get $settings discharge] ? "the whole off phase" : "ro_en and the dead times"}]
    format "%s, step limit %.3g ns, pacer %.4g MHz through %s, %s" [join [dict get $settings options] { }] \
        [expr {[dict get $settings tmax] * 1e9}] [expr {[dict get $settings pacer] * 1e-6}] $phase $pauses
}

# one ngspice process a run, so that the co-simulated sequencer starts at
# time zero; a log that shows a stop is handed back for the next attempt
set reversals 0
proc run_process {name values extra control numerics number} {
    global run_dir reversals numerics_sets
    set file [expr {$number == 1 ? $name : "$name.attempt$number"}]
    set settings [dict get $numerics_sets $numerics]
    set channel [open [file join $run_dir $file.sp] w]
    puts $channel [deck_text $numerics $values $extra]
    puts $channel ".control\nset noaskquit\n[{*}$control $settings]\nquit 0\n.endc\n.end"
    close $channel
    file delete [file join $run_dir waves.txt]
    set log [file join $run_dir $file.log]
    set status {}
    if {[catch {exec ngspice -b $file.sp < /dev/null > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice could not run $file: $message"
        }
        set status [lindex $code 2]
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[measure::stop_time $text] ne ""} {
        return $text
    }
    if {$status ne ""} {
        error "ngspice exited with status $status in $file; see $log"
    }
    if {[catch {measure::log_reversals $text} count]} {
        error "ngspice reported in $file: $count"
    }
    incr reversals $count
    return $text
}

# every attempt is printed; a process whose attempts all stopped fails the run
proc simulate {name values extra control} {
    global attempt_sets
    set result [measure::attempts $attempt_sets [list run_process $name $values $extra $control]]
    set number 0
    set stops {}
    foreach attempt [dict get $result attempts] {
        lassign $attempt numerics stop
        incr number
        set outcome [expr {$stop eq "" ? "ran through" : [format "stopped at %.6g us" [expr {$stop * 1e6}]]}]
        puts "attempt $number of $name on $numerics ([settings_text $numerics]): $outcome"
        if {$stop ne ""} {
            lappend stops [format "%.6g us on %s" [expr {$stop * 1e6}] $numerics]
        }
    }
    puts "attempts of $name: $number, [expr {[llength $stops] ? "stopped at [join $stops {, }]" : "no stop"}]"
    if {[dict get $result set] eq ""} {
        error "every attempt of $name stopped, so the run gives no figure"
    }
    return [list [dict get $result set] [dict get $result log] $number]
}

cd $run_dir
set started [clock milliseconds]

# trim search at 27 C and 1.2 V
# Each code runs in its own process with the same seed, so the mismatch draw
# is the one of the corner run. The run stops when m1 first turns off.
set m1g "v(xdut.xps.m1g)"
set half_vp [expr {$vrail / 2.0}]
proc search_control {code settings} {
    global m1g half_vp
    return "option temp = 27
stop when time > 0.3u when $m1g < $half_vp
tran 1n 6u 0 [dict get $settings tmax]
meas tran ton trig $m1g val=$half_vp rise=1 targ $m1g val=$half_vp fall=1
echo \"search code $code ton \$&ton\""
}
proc on_time {code} {
    global emf
    set values [dict create vdd 1.2 code $code emf_start $emf emf_end $emf vi_start [expr {$emf / 2.0}]]
    if {[catch {simulate search_$code $values {} [list search_control $code]} result]} {
        fail $result
    }
    set text [lindex $result 1]
    if {![regexp -line "^search code $code ton (\\S+)\$" $text -> ton] || ![measure::is_number $ton]} {
        fail "trim search: no on-time measured at code $code"
    }
    puts [format "search code %d ton %.5g us" $code [expr {$ton * 1e6}]]
    return $ton
}
if {$mode in {power rin missed_trip}} {
    if {[catch {measure::search_code $target_ton $fixed_code on_time} result]} {
        fail "trim search: $result"
    }
    lassign $result trim_code trim_ton
} else {
    set trim_code $fixed_code
    set trim_ton {}
}

# corner run
# power, rin and missed_trip pause at every interval of the settings'
# pause to print their CPU time, so that each switching cycle's cost can be
# printed. The benches that print no cycles run without pauses.
dict set parameters vdd $vdd
dict set parameters code $trim_code
set extra {}
if {$mode eq "missed_trip"} {
    # A bench stimulus stands for a stuck detector. The switch only pulls
    # the clock gate's output to ground, from the middle of the third on-time.
    lappend extra "shold xdut.clk_p 0 holdctl 0 lb_hold" \
        [format "vholdctl holdctl 0 pwl(0 0 %.6g 0 %.6g 1)" $hold_time [expr {$hold_time + 1e-9}]] \
        ".model lb_hold sw vt=0.5 vh=0.1 ron=10 roff=1e12"
}
proc corner_control {settings} {
    global mode saved stop_time oxide_devices m1g hold_time half_vp
    set tmax [dict get $settings tmax]
    set interval [dict get $settings pause]
    set control "
save [join [lmap node [dict keys $saved] {string cat v( $node )}] { }] i(vsense) i(vshp) i(vshn) i(vsup) i(vvpc) i(vvnc) i(vemf)
rusage cputime
"
    if {$mode in {power rin missed_trip}} {
        set pause "  echo \"cpu mark \$&cpu_t\"
  rusage cputime
  let cpu_t = cpu_t + $interval
  delete all
  if cpu_t < [format %.6g [expr {$stop_time - 0.5 * $interval}]]
    stop when time > \$&cpu_t
  else
    let paused = 0
  end
  resume"

        # missed_trip ends at the first mark after m1's gate rises again
        # after the held on-time, as its rows need nothing later
        if {$mode eq "missed_trip"} {
            set pause "  let m1_low = (time gt [format %.6g $hold_time]) * ($m1g lt $half_vp)
  let m1_off = vecmin(time + (1 - m1_low))
  let m1_again = vecmax((time gt m1_off) * ($m1g gt $half_vp))
  if m1_again > 0
    echo \"run end \$&cpu_t\"
    let paused = 0
  else
$pause
  end"
        }
        append control "
let cpu_t = $interval
let paused = 1
stop when time > $interval
tran 1n [format %.4g $stop_time] 0 $tmax
while paused
$pause
end
"
    } else {
        append control "tran 1n [format %.4g $stop_time] 0 $tmax\n"
    }
    append control "echo \"cpu mark end\"
rusage cputime
rusage totiter
rusage accept
"

    # oxide peaks, gate against source and drain
    foreach kind {hv lv} {
        foreach device [dict get $oxide_devices $kind] {
            set name [dict get $device path]
            set g [node_expression [dict get $device g]]
            set d [node_expression [dict get $device d]]
            set s [node_expression [dict get $device s]]
            append control "let gs = vecmax(abs($g - $s))\n"
            append control "let gd = vecmax(abs($g - $d))\n"
            append control "echo \"oxide $kind $name \$&gs \$&gd\"\n"
        }
    }

    # waveforms for the measurement code
    append control "
let vpmax = vecmax(v(vp))
let vnmin = vecmin(v(vn))
echo \"rails peak \$&vpmax \$&vnmin\"
let il = i(vsense)
let erail = integ(v(vp)*i(vshp) + v(vn)*i(vshn))
let eterm = integ(v(vi)*i(vsense))
let qin = integ(i(vsense))
let evi = integ(v(vi))
let evp = integ(v(vp))
let evn = integ(v(vn))
let econtrol = integ(v(supply)*i(vsup)*(-1) + v(vpc)*i(vvpc) - v(vnc)*i(vvnc))
let vterm = v(vi)
let m1g = $m1g
let phi1 = v(xdut.phi1_b)
let m4g = v(xdut.xps.m4g)
let m5g = v(xdut.xps.m5g)
let swn = v(vsw)
let polh = v(xdut.polh)
let zp = v(xdut.zp_a)
let zn = v(xdut.zn_a)
let lower = v(vsw)*(v(vsw) lt 0)
let drive1 = $m1g - lower
let drive4 = v(vp) - v(xdut.xps.m4g)
let drive5 = v(xdut.xps.m5g) - v(vn)
let vpn = v(vp)
let vnn = v(vn)
linearize il m1g phi1 m4g m5g swn polh zp zn drive1 drive4 drive5 vpn vnn vterm erail eterm qin evi evp evn econtrol
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata waves.txt il m1g phi1 m4g m5g swn polh zp zn drive1 drive4 drive5 vpn vnn vterm erail eterm qin evi evp evn econtrol"
    return $control
}
if {[catch {simulate corner $parameters $extra corner_control} result]} {
    fail $result
}
lassign $result numerics log_text number
set log [file join $run_dir [expr {$number == 1 ? "corner" : "corner.attempt$number"}].log]

set wall_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# oxide and rails
set oxide [dict create hv {0.0 {}} lv {0.0 {}}]
set oxide_count 0
foreach line [split $log_text \n] {
    if {[regexp {^oxide (hv|lv) (\S+) (\S+) (\S+)$} $line -> kind name gs gd]} {
        if {![measure::is_number $gs] || ![measure::is_number $gd]} {
            fail "garbled oxide line: $line"
        }
        incr oxide_count
        foreach value [list $gs $gd] {
            if {$value > [lindex [dict get $oxide $kind] 0]} {
                dict set oxide $kind [list $value $name]
            }
        }
    }
}
set device_count [expr {[llength [dict get $oxide_devices hv]] + [llength [dict get $oxide_devices lv]]}]
if {$oxide_count != $device_count} {
    fail "oxide peaks for $oxide_count of $device_count devices"
}
if {![regexp -line {^rails peak (\S+) (\S+)$} $log_text -> vp_peak vn_peak]} {
    fail "rail peaks missing from $log"
}
# ngspice's rusage cputime reports the time since its previous call; the
# first call, before the transient, prints nothing
if {[catch {measure::end_time $log_text $stop_time} end_time]} {
    fail "$log: $end_time"
}
if {[catch {measure::cpu_marks $log_text $end_time} cpu_marks]} {
    fail "cpu time of the corner run in $log: $cpu_marks"
}
set cpu_seconds [measure::cpu_between $cpu_marks 0.0 $end_time]
set timepoints {}
regexp -line {^Transient timepoints\s*=\s*(\d+)} $log_text -> timepoints
regexp -line {^Accepted timepoints\s*=\s*(\d+)} $log_text -> timepoints

if {[catch {measure::table_until [measure::read_table [file join $run_dir waves.txt]] $end_time} table]} {
    fail $table
}
set times [measure::column $table time]
set il [measure::column $table il]

proc finish {} {
    global cpu_seconds wall_seconds reversals oxide timepoints numerics
    foreach kind {hv lv} {
        lassign [dict get $oxide $kind] peak device
        puts [format "${kind}_oxide_v = %.4f" $peak]
        puts "${kind}_oxide_device $device"
    }
    puts "oxide_devices hv [llength [dict get $::oxide_devices hv]] lv [llength [dict get $::oxide_devices lv]]"
    puts "integration $numerics"
    puts [format "cpu_s = %.4g" $cpu_seconds]
    if {$timepoints ne ""} {
        puts "timepoints $timepoints"
    }
    puts [format "wall_s = %.1f" $wall_seconds]
    puts "cosim_time_reversals $reversals"
    print_cpu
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
    set overlap [measure::overlap $times [measure::column $table drive1] \
        [measure::column $table drive4] [measure::column $table drive5] 0.5]
    # The polarity latch settles from its reset state before the first
    # turn-on (at 0.18 us when vi starts positive), which is no crossing.
    set polh [measure::column $table polh]
    set turn_ons [measure::crossings $times [measure::column $table m1g] [expr {$vrail / 2.0}] rise]
    if {[llength $turn_ons] == 0} {
        fail "m1 never turned on"
    }
    set edges [concat [measure::crossings $times $polh 0.0 rise] [measure::crossings $times $polh 0.0 fall]]
    set changes [measure::count_after $edges [lindex $turn_ons 0]]
    puts [format "overlap_ns = %.3f" [expr {1e9 * $overlap}]]
    puts "polarity_changes = $changes"
    puts "polarity_settled [expr {[llength $edges] - $changes}]"
    puts [format "inductor_peak_ma = %.3f" [expr {1e3 * abs([measure::worst $il])}]]
    puts "m1_turn_ons = [llength $turn_ons]"
    finish
}

# cycles
set m1_on [measure::crossings $times [measure::column $table m1g] $half_vp rise]
set m1_off [measure::crossings $times [measure::column $table m1g] $half_vp fall]
set m4_off [measure::crossings $times [measure::column $table m4g] 0.0 rise]
set rectifier_off [lsort -real [concat $m4_off [measure::crossings $times [measure::column $table m5g] 0.0 fall]]]
if {[llength $m1_on] < 2} {
    fail "only [llength $m1_on] m1 turn-on edges in [format %.3g $stop_time] s"
}
set cycles [measure::cycles $m1_on $m1_off $rectifier_off]
set zp [measure::column $table zp]
set zn [measure::column $table zn]
set restart {}
set timeouts 0
set index 0
foreach cycle $cycles {
    lappend restart [expr {1e3 * [measure::sample $times $il [dict get $cycle start]]}]
    set trip $zn
    if {[dict get $cycle complete] && [lsearch -exact $m4_off [dict get $cycle rectifier_off]] >= 0} {
        set trip $zp
    }
    set timed_out [measure::timed_out $cycle $times $trip [expr {$vdd / 2.0}] 5.5e-6]
    incr timeouts $timed_out
    lset cycles $index [dict set cycle timed_out $timed_out]
    incr index
}
set flags [measure::steady_flags $cycles $restart $max_restart_ma $period_tolerance]
# The first cycle starts from the bench's initial state (Cin precharged, the
# rails and the sequencer's empty count), not from one the converter
# reached, so it never counts as settled.
if {[llength $flags] > 0} {
    lset flags 0 0
}
set startup [measure::startup_cycles $flags $min_cycles]

# every cycle, then the averages over the settled ones
# harvest is measured against the matched maximum EMF^2 / (4 Rs), Rs = 1 ohm
set available [expr {$emf * $emf / 4.0}]
set vterm [measure::column $table vterm]
set eterm [measure::column $table eterm]
set erail [measure::column $table erail]
set qin [measure::column $table qin]
set evi [measure::column $table evi]
foreach cycle $cycles flag $flags current $restart {
    set start [dict get $cycle start]
    set stop [dict get $cycle stop]
    set cycle_rin [measure::ratio $times $evi $qin $start $stop]
    set p_term [measure::window_mean $times $eterm $start $stop]
    set p_rail [measure::window_mean $times $erail $start $stop]
    puts [format "cycle start %.4g us ton %s restart %.1f mA turnoff %s period %.4g us rin %.4f harvest %.2f%% eff %.2f%% vi %.4f timeout %d steady %d cpu %.1f s" \
        [expr {$start * 1e6}] \
        [expr {[dict get $cycle complete] ? [format %.4g [expr {[dict get $cycle ton] * 1e6}]] : "-"}] \
        $current \
        [expr {[dict get $cycle complete] ? [format %.1f [expr {1e3 * [measure::sample $times $il [dict get $cycle rectifier_off]]}]] : "-"}] \
        [expr {($stop - $start) * 1e6}] $cycle_rin [expr {100.0 * $p_rail / $available}] \
        [expr {100.0 * $p_rail / $p_term}] \
        [measure::sample $times $vterm $start] [dict get $cycle timed_out] $flag \
        [measure::cpu_between $cpu_marks $start $stop]]
}

# missed trip: the third discharge ends on its time-out
if {$mode eq "missed_trip"} {
    if {[llength $cycles] < 3} {
        fail "only [llength $cycles] cycles before the stop time, so no turn-on followed the time-out"
    }
    set third [lindex $cycles 2]
    if {![dict get $third complete] || $hold_time <= [dict get $third start] || $hold_time >= [dict get $third start] + [dict get $third ton]} {
        fail [format "the detector clock was held from %.4g us, outside the third on-time" [expr {$hold_time * 1e6}]]
    }
    set commands [measure::crossings $times [measure::column $table phi1] [expr {$vdd / 2.0}] rise]
    if {[catch {measure::timeout_currents $cycles $times $il $commands} result]} {
        fail "no discharge ended on its time-out: $result"
    }
    lassign $result index timeout_ma timeout_restart_ma gate_on_ma
    if {$index != 2} {
        fail "cycle [expr {$index + 1}] ended on a time-out before the detector clock was held"
    }
    puts [format "hold_us %.4g" [expr {$hold_time * 1e6}]]
    puts "timeouts = $timeouts"
    puts [format "timeout_ma = %.2f" $timeout_ma]
    puts [format "timeout_restart_ma = %.2f" $timeout_restart_ma]
    puts [format "m1 gate turned on at %.2f mA" $gate_on_ma]
    finish
}

# averaging window
# rin averages every steady cycle, as its figure is the converter's own
# ratio of mean vi to mean inductor current. power averages only the steady
# tail over which Cin gives up or takes at most 0.2% of the energy through
# the terminal: from an open-circuit start the rails otherwise take Cin's
# charge as harvest (4.3 points too much from cycle 4 at tt, +1.0 V).
set first [expr {$startup - 1}]
if {$startup > [llength $cycles]} {
    set first -1
    puts "no steady tail at the end of the run, so no averaged figure"
} elseif {$mode eq "power"} {
    if {[catch {measure::settled_from $times $vterm $eterm $cycles $first 22e-6 0.002} first]} {
        fail $first
    }
    if {$first < 0} {
        puts "Cin has not settled by the end of the run, so no averaged figure"
    }
}

puts "trim_code = $trim_code"
puts [format "trim_ton_us = %.5g" [expr {$trim_ton * 1e6}]]
foreach current $restart {
    puts [format "restart_ma = %.2f" $current]
}
if {$mode eq "power"} {
    puts "startup_cycles = $startup"
}
puts "timeouts = $timeouts"
foreach current [measure::turnoffs $times $il $rectifier_off [dict get [lindex $cycles 0] stop]] {
    puts [format "turnoff_ma = %.2f" $current]
}
if {$mode eq "power"} {
    puts [format "vp_peak_v = %.4f" $vp_peak]
    puts [format "vn_peak_v = %.4f" $vn_peak]
}

# figures averaged over the window
if {$first >= 0} {
    set t0 [dict get [lindex $cycles $first] start]
    set t1 [dict get [lindex $cycles end] stop]
    set p_rail [measure::window_mean $times $erail $t0 $t1]
    set p_term [measure::window_mean $times $eterm $t0 $t1]
    if {$p_term <= 0} {
        fail "no power reached the converter (terminal power $p_term W)"
    }
    puts "averaged_cycles = [expr {[llength $cycles] - $first}]"
    puts [format "vi_settled_mv = %.2f" [expr {1e3 * ([measure::sample $times $vterm $t1] - [measure::sample $times $vterm $t0])}]]
    puts [format "rin_ohm = %.4f" [measure::ratio $times $evi $qin $t0 $t1]]
    if {$mode eq "power"} {
        puts [format "harvest_pct = %.3f" [expr {100.0 * $p_rail / $available}]]
        puts [format "efficiency_pct = %.3f" [expr {100.0 * $p_rail / $p_term}]]
        puts [format "control_mw = %.4f" [expr {1e3 * [measure::window_mean $times [measure::column $table econtrol] $t0 $t1]}]]
        puts [format "vp_mean_v = %.4f" [measure::window_mean $times [measure::column $table evp] $t0 $t1]]
        puts [format "vn_mean_v = %.4f" [measure::window_mean $times [measure::column $table evn] $t0 $t1]]
    }
}
puts [format "cpu_s_per_cycle = %.3g" [expr {$cpu_seconds / double([llength $cycles] + 1)}]]
finish
