.subckt zcd_n inp inn clk en out vdd gnd vnc

* input resistors and clamps
* 5k: clamp current about 0.4 mA at +2.5 V
xr1 inp sp gnd rppd w=0.5u l=9u
xr2 inn sn gnd rppd w=0.5u l=9u
* well at gnd, since the source goes 2.5 V below it
xmc1 gnd gnd sp gnd sg13_hv_pmos w=2u l=0.5u
xmc2 gnd gnd sn gnd sg13_hv_pmos w=2u l=0.5u

* clock shifter, vdd and gnd to gnd and vnc
* the hv latch swings from vnc to vdd, so its nmos are current-limited by gnd-gated devices to let the weak hv pull-ups win at the slow corner
xc1n clkb clk gnd gnd sg13_lv_nmos w=1u l=0.13u
xc1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xc2n clkd clkb gnd gnd sg13_lv_nmos w=1u l=0.13u
xc2p clkd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
* 16u: about 80 uA at the slow corner with only vdd of gate drive
xc3p ka clkb vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4
xc4p kb clkd vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4
xc3n ka kb la vnc sg13_hv_nmos w=1u l=0.6u
xc4n kb ka lb vnc sg13_hv_nmos w=1u l=0.6u
xc3l la gnd vnc vnc sg13_hv_nmos w=0.5u l=1u
xc4l lb gnd vnc vnc sg13_hv_nmos w=0.5u l=1u
xc5p ckn ka gnd gnd sg13_hv_pmos w=1u l=0.5u
xc5n ckn ka vnc vnc sg13_hv_nmos w=0.3u l=0.6u

* enable shifter, a copy of the clock shifter, so the latch can be cleared
xe1n enb en gnd gnd sg13_lv_nmos w=1u l=0.13u
xe1p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
xe2n ed enb gnd gnd sg13_lv_nmos w=1u l=0.13u
xe2p ed enb vdd vdd sg13_lv_pmos w=2u l=0.13u
xe3p ea enb vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4
xe4p eb ed vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4
xe3n ea eb ma vnc sg13_hv_nmos w=1u l=0.6u
xe4n eb ea mb vnc sg13_hv_nmos w=1u l=0.6u
xe3l ma gnd vnc vnc sg13_hv_nmos w=0.5u l=1u
xe4l mb gnd vnc vnc sg13_hv_nmos w=0.5u l=1u
* enn = not en and clr = en, between gnd and vnc
xe5p enn ea gnd gnd sg13_hv_pmos w=1u l=0.5u
xe5n enn ea vnc vnc sg13_hv_nmos w=0.3u l=0.6u
xe6p clr enn gnd gnd sg13_hv_pmos w=1u l=0.5u
xe6n clr enn vnc vnc sg13_hv_nmos w=0.5u l=0.6u

* tail clock, delayed so the precharge devices are off before the tail conducts
xd1n cknn ckn vnc vnc sg13_lv_nmos w=0.3u l=0.5u
xd1p cknn ckn gnd gnd sg13_lv_pmos w=0.6u l=0.5u
xd2n cknt cknn vnc vnc sg13_lv_nmos w=0.5u l=0.13u
xd2p cknt cknn gnd gnd sg13_lv_pmos w=1u l=0.13u

* strongarm, evaluates while ckn is low
xmt tail cknt gnd gnd sg13_lv_pmos w=2u l=0.5u
* tail held at vnc while precharging, so the excursion below vn leaves no
* charge on it and every decision starts from the same state; without it the
* first decisions after the excursion tripped 3 mV on the no-trip side
xmth tail cknt vnc vnc sg13_lv_nmos w=1u l=0.13u
* 80 um2: 0.7 mV sigma for the pair
xm1 dp sp tail gnd sg13_hv_pmos w=40u l=2u ng=4
xm2 dn sn tail gnd sg13_hv_pmos w=40u l=2u ng=4
* 6 um2 each: the latch pairs set most of the offset
xm3 op on dp gnd sg13_lv_pmos w=6u l=1u
xm4 on op dn gnd sg13_lv_pmos w=6u l=1u
xm5 op on vnc vnc sg13_lv_nmos w=6u l=1u
xm6 on op vnc vnc sg13_lv_nmos w=6u l=1u
xmr1 op ckn vnc vnc sg13_lv_nmos w=0.5u l=0.13u
xmr2 on ckn vnc vnc sg13_lv_nmos w=0.5u l=0.13u
xmr3 dp ckn vnc vnc sg13_lv_nmos w=0.5u l=0.13u
xmr4 dn ckn vnc vnc sg13_lv_nmos w=0.5u l=0.13u

* buffers, so the latch state does not load op and on unequally
xb1n ip op vnc vnc sg13_lv_nmos w=0.5u l=0.13u
xb1p ip op gnd gnd sg13_lv_pmos w=0.75u l=0.13u
xb2n in on vnc vnc sg13_lv_nmos w=0.5u l=0.13u
xb2p in on gnd gnd sg13_lv_pmos w=0.75u l=0.13u

* settled decisions, active low: setb = nand(on, ip), on high and op back
* low (trip); rstb = nand(op, in), op high and on back low (no trip)
* Each output drives one inverter and one nand input, equal loads.
xs1a setb on gnd gnd sg13_lv_pmos w=0.75u l=0.13u
xs2a setb ip gnd gnd sg13_lv_pmos w=0.75u l=0.13u
xs1b setb on s1 vnc sg13_lv_nmos w=1u l=0.13u
xs2b s1 ip vnc vnc sg13_lv_nmos w=1u l=0.13u
xt1a rstb op gnd gnd sg13_lv_pmos w=0.75u l=0.13u
xt2a rstb in gnd gnd sg13_lv_pmos w=0.75u l=0.13u
xt1b rstb op t1 vnc sg13_lv_nmos w=1u l=0.13u
xt2b t1 in vnc vnc sg13_lv_nmos w=1u l=0.13u

* nand latch: h = nand(setb, hb), hb = nand(rstb, clr, h); h high is a trip
* A held state is a static cmos latch: only a settled set or reset, or the
* clear, moves it.
xl1p h setb gnd gnd sg13_lv_pmos w=0.75u l=0.13u
xl2p h hb gnd gnd sg13_lv_pmos w=0.75u l=0.13u
xl1n h setb l1 vnc sg13_lv_nmos w=1u l=0.13u
xl2n l1 hb vnc vnc sg13_lv_nmos w=1u l=0.13u
xl3p hb rstb gnd gnd sg13_lv_pmos w=0.75u l=0.13u
xl4p hb clr gnd gnd sg13_lv_pmos w=0.75u l=0.13u
xl5p hb h gnd gnd sg13_lv_pmos w=0.75u l=0.13u
* three in series at three times the width
xl3n hb rstb l2 vnc sg13_lv_nmos w=1.5u l=0.13u
xl4n l2 clr l3 vnc sg13_lv_nmos w=1.5u l=0.13u
xl5n l3 h vnc vnc sg13_lv_nmos w=1.5u l=0.13u
* 20 fF on each latch node, as in zcd_p: a held state must not move within
* one coarse solver step
xch h vnc cap_cmim w=3.6u l=3.6u
xchb hb vnc cap_cmim w=3.6u l=3.6u

* output shifter, gnd and vnc to vdd and gnd
* A cmos latch between vdd and gnd is flipped through an nmos cascode with
* its gate at gnd and a pmos cascode with its gate at vc, about halfway
* down to vnc, so no device spans vnc to vdd. A pmos cascode gated at gnd
* could pull its source no lower than its threshold, short of the latch's
* trip point at the slow corner.
xs1n ya3 h vnc vnc sg13_hv_nmos w=2u l=0.6u
xs2n yb3 hb vnc vnc sg13_hv_nmos w=2u l=0.6u
xs1c ya2 gnd ya3 vnc sg13_hv_nmos w=2u l=0.6u
xs2c yb2 gnd yb3 vnc sg13_hv_nmos w=2u l=0.6u
xs1d ya2 vc ya ya sg13_hv_pmos w=4u l=0.5u
xs2d yb2 vc yb yb sg13_hv_pmos w=4u l=0.5u
* weak latch, so the cascoded pull-downs win at the slow corner
xs1p ya yb vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xs2p yb ya vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xs1q ya yb gnd gnd sg13_lv_nmos w=0.3u l=0.5u
xs2q yb ya gnd gnd sg13_lv_nmos w=0.3u l=0.5u
xs3p out ya vdd vdd sg13_lv_pmos w=1u l=0.13u
xs3n out ya gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* cascode gate: two equal pmos diodes from gnd to vnc, each in its own well,
* 2.4 uA at tt; the cap holds vc against the cascodes' gate charge
* Longer diodes or an nmos pair left the operating point unsolved on some
* mismatch samples.
xv1 vc vc gnd gnd sg13_hv_pmos w=0.3u l=2u
xv2 vnc vnc vc vc sg13_hv_pmos w=0.3u l=2u
xcv vc gnd cap_cmim w=8u l=8u
.ends
