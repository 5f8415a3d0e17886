lubeboost whole converter

* models and cells for a run by hand: copy the kit's ngspice .spiceinit and
* build/rtl/sequencer.vvp into the run folder, set PDK=ihp-sg13g2, and run
* ngspice on this deck there; the sign-off benches replace these lines
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/power_stage.sp
.include ../cells/level_shifter.sp
.include ../cells/ontime.sp
.include ../cells/zcd_p.sp
.include ../cells/zcd_n.sp
.include ../cells/ring_osc.sp
.include ../cells/polarity.sp
.include ../cells/lubeboost.sp
.temp 27
.param vdd=1.2 vrail=1.45

* bench parameters
* emf ramps from emf_start to emf_end by ramp_end; the EMF is held where they are equal
.param emf_start=1.0 emf_end=1.0 ramp_end=1n
.param vi_start=1.0 code=7
.param supply_start=1 supply_rise=1u supply_delay=1n released=1

* generator and input capacitor
vemf emf 0 pwl(0 {emf_start} {ramp_end} {emf_end})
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
vvpc vp vpc 0
vvnc vnc vn 0

* control supply, reset, start and trim
vsup supply 0 pwl(0 {vdd*supply_start} {supply_delay} {vdd*supply_start} {supply_delay+supply_rise} {vdd})
rvdd supply vdd 1
cvdd vdd 0 100n
vrst rstx 0 pwl(0 0 50n 0 51n {vdd*released})
rrst rstx rst_n 50
vstart startx 0 pwl(0 0 150n 0 151n {vdd*released})
rstart startx start 50
vt3 t3x 0 {vdd*floor(code/8)}
vt2 t2x 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1x 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0x 0 {vdd*(code-2*floor(code/2))}
rt3 t3x trim3 50
rt2 t2x trim2 50
rt1 t1x trim1 50
rt0 t0x trim0 50

xdut vi vsw vp vn vpc vnc 0 vdd rst_n start trim3 trim2 trim1 trim0 lubeboost

.ic v(vi)={vi_start} v(vp)={vrail} v(vn)={-vrail} v(shp)={vrail} v(shn)={-vrail}

* step pacer, numerics only and no part of the design
* While ro_en is high the ring oscillator, the clock gates and a detector
* switch every few ns. A solver step of 1 ns or more across those edges let
* Newton's method wander until the kit's PSP model returned NaN, which no
* retry of the step clears, and the run stopped with too small a step
* (design notes, "Stops in clocked discharges"). A 150 MHz sine on 1 pF
* holds the truncation-error steps near 0.5 ns while it runs. A single sine
* let a 1.2 ns step through where its third derivative passes zero, twice a
* period; the cosine on a second 1 pF has its largest third derivative
* there, so the pair leaves no such gap (design notes). The pacer also runs
* while no switch is commanded on (dead1, and dead2 from the trip to M1's
* restart), where the switch node rings and the ring sets the restart
* current: gated by ro_en alone, the steps grew after dead2's continuous
* clocking and M1's restart read less reverse current (design notes, "M1
* restarted before the valley at the fast corner"). With pace_discharge=1
* it runs through the whole off phase, from M1's turn-off to its next
* turn-on, as the reference settings do. The sources only sense the
* sequencer's buffered outputs and drive their own nodes. The sign-off
* benches set pace_freq and pace_discharge from their integration settings.
.param pace_freq=150e6 pace_discharge=0
bgate pacegate 0 v=max(v(xdut.ro_en_b), v(vdd) - max(v(xdut.phi1_b),
+ (1 - pace_discharge)*max(v(xdut.phi2p_b), v(xdut.phi2n_b))))
bpace pace 0 v=v(pacegate)*sin(2*3.14159265*pace_freq*time)
cpace pace 0 1p
bpaceq paceq 0 v=v(pacegate)*cos(2*3.14159265*pace_freq*time)
cpaceq paceq 0 1p

* numerics of the sign-off benches' own settings (bench in converter.tcl)
.option method=gear reltol=1e-3 xtrtol=7 rshunt=1e12

.control
set num_threads=1
tran 1n 30u 0 10n
plot i(vsense) v(vsw)
.endc

.end
