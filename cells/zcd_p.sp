.subckt zcd_p inp inn clk en out vdd vpc gnd

* input resistors and clamps
* 5k: clamp current about 0.4 mA at -2.5 V, gate rc about 2 ns
* 1k made the whole-converter transient stall in a discharge
* 2 um wide: the pair's kickback flows through them, so their width
* spread turns into offset
xr1 inp sp gnd rppd w=2u l=36u
* matches xr1 so both gates settle alike
xr2 inn sn gnd rppd w=2u l=36u
xmc1 gnd gnd sp gnd sg13_hv_nmos w=2u l=0.6u
* dummy clamp, equal load
xmc2 gnd gnd sn gnd sg13_hv_nmos w=2u l=0.6u

* tail clock, delayed so the precharge devices are off before the tail conducts
* otherwise their mismatch is sampled onto dp and dn
xd1n clkn clk gnd gnd sg13_lv_nmos w=0.3u l=0.5u
xd1p clkn clk vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xd2n clkt clkn gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xd2p clkt clkn vdd vdd sg13_lv_pmos w=1u l=0.13u

* strongarm
* weak tail keeps the pair near moderate inversion
xmt tail clkt gnd gnd sg13_lv_nmos w=0.5u l=0.5u
* tail held at vdd while precharging: the dead-time excursion on inp would
* otherwise pump the floating common source past the tail's rating, and
* every decision, the first after a stop too, starts from the same state
xmtp tail clkt vdd vdd sg13_lv_pmos w=1u l=0.13u
* 3% wider than xm2: trip at +1 mV (tt)
xm1 dp sp tail gnd sg13_hv_nmos w=41.25u l=2u ng=4
* 80 um2: 1.1 mV sigma for the pair
xm2 dn sn tail gnd sg13_hv_nmos w=40u l=2u ng=4
* 3 um2 against latch offset
xm3 op on dp gnd sg13_lv_nmos w=3u l=1u
xm4 on op dn gnd sg13_lv_nmos w=3u l=1u
* latch and precharge on vpc, the rail at the pair's gates, so the pair
* stays saturated until the latch engages and latch mismatch is divided by
* its gain
* 2u/1u: a larger pair slows the decision
xm5 op on vpc vpc sg13_lv_pmos w=2u l=1u
xm6 on op vpc vpc sg13_lv_pmos w=2u l=1u
* hv: the clock reaches only VDD, 0.2 to 0.5 V below vpc, which leaves an hv
* pmos off but not an lv one
xmr1 op clk vpc vpc sg13_hv_pmos w=1u l=0.4u
xmr2 on clk vpc vpc sg13_hv_pmos w=1u l=0.4u
* restores dp within the low phase
xmr3 dp clk vpc vpc sg13_hv_pmos w=2u l=0.4u
xmr4 dn clk vpc vpc sg13_hv_pmos w=2u l=0.4u

* inverters, one on each output, so op and on carry equal loads
* hv on vpc: op and on overshoot vpc by up to 0.2 V when the precharge
* lifts the whole stack, past what an lv gate takes at the fast corner
xb1n ip op gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xb1p ip op vpc vpc sg13_hv_pmos w=1u l=0.4u
xb2n in on gnd gnd sg13_hv_nmos w=0.5u l=0.45u
xb2p in on vpc vpc sg13_hv_pmos w=1u l=0.4u
* and back to VDD for the nor inputs
xc1n opd ip gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xc1p opd ip vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xc2n ond in gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xc2p ond in vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* settled decisions: set = nor(ond, ip), on low and op back high (trip);
* rst = nor(opd, in), op low and on back high (no trip)
* ip and in each drive one inverter and one nor input, equal loads again.
* series pmos at twice the width of the nmos, minimum otherwise
xs1p s1 ond vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2p set ip s1 vdd sg13_lv_pmos w=1u l=0.13u
xs1n set ond gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xs2n set ip gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xt1p t1 opd vdd vdd sg13_lv_pmos w=1u l=0.13u
xt2p rst in t1 vdd sg13_lv_pmos w=1u l=0.13u
xt1n rst opd gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xt2n rst in gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* clear while en is low
xe1n enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xe1p enb en vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* nor latch: q = nor(rst, enb, qb), qb = nor(set, q)
* A held state is a static cmos latch: nothing but a settled set or rst,
* or the clear, can move it.
xl1p l1 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xl2p l2 enb l1 vdd sg13_lv_pmos w=1.5u l=0.13u
xl3p q qb l2 vdd sg13_lv_pmos w=1.5u l=0.13u
xl1n q rst gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xl2n q enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xl3n q qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xl4p l3 set vdd vdd sg13_lv_pmos w=1u l=0.13u
xl5p qb q l3 vdd sg13_lv_pmos w=1u l=0.13u
xl4n qb set gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xl5n qb q gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* 20 fF on each latch node: a held state must not move within one coarse
* solver step, so a wrong Newton solution across the latch costs enough
* charge to be rejected; it adds about 0.5 ns to a decision
xcq q gnd cap_cmim w=3.6u l=3.6u
xcqb qb gnd cap_cmim w=3.6u l=3.6u

* output, with a matching dummy load on q
xo1n out qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xo1p out qb vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xo2n outd q gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xo2p outd q vdd vdd sg13_lv_pmos w=0.75u l=0.13u
.ends
