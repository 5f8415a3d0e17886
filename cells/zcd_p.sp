.subckt zcd_p inp inn clk out vdd gnd

* input resistors and clamps
* 5k: clamp current about 0.4 mA at -2.5 V, gate rc about 2 ns
* 1k made the whole-converter transient stall in a discharge
xr1 inp sp gnd rppd w=0.5u l=9u
* matches xr1 so both gates settle alike
xr2 inn sn gnd rppd w=0.5u l=9u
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
* 13% wider than xm2: trip at +1 mV (tt)
xm1 dp sp tail gnd sg13_hv_nmos w=45.2u l=2u ng=4
* 80 um2: 1.1 mV sigma for the pair
xm2 dn sn tail gnd sg13_hv_nmos w=40u l=2u ng=4
* 3 um2 against latch offset
xm3 op on dp gnd sg13_lv_nmos w=3u l=1u
xm4 on op dn gnd sg13_lv_nmos w=3u l=1u
* 2u/1u: a larger pair slows the decision
xm5 op on vdd vdd sg13_lv_pmos w=2u l=1u
xm6 on op vdd vdd sg13_lv_pmos w=2u l=1u
xmr1 op clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr2 on clk vdd vdd sg13_lv_pmos w=1u l=0.13u
* restores dp within the low phase
xmr3 dp clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xmr4 dn clk vdd vdd sg13_lv_pmos w=2u l=0.13u

* buffers, so the latch state does not load op and on unequally
xb1n ip op gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xb1p ip op vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xb2n in on gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xb2p in on vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* set-reset latch, held while both sides are precharged
xl1n qb in gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xl2n qb q gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xl1p l1 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xl2p qb q l1 vdd sg13_lv_pmos w=1u l=0.13u
xl3n q ip gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xl4n q qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xl3p l2 ip vdd vdd sg13_lv_pmos w=1u l=0.13u
xl4p q qb l2 vdd sg13_lv_pmos w=1u l=0.13u

* output, with a matching dummy load on q
xo1n out qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xo1p out qb vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xo2n outd q gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xo2p outd q vdd vdd sg13_lv_pmos w=0.75u l=0.13u
.ends
