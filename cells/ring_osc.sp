.subckt ring_osc en clk vdd gnd ibias

* bias
* 2u/2u diode takes the 5 uA, each starve nmos mirrors half of it
xmb0 ibias ibias gnd gnd sg13_lv_nmos w=2u l=2u
xmb1 pbias ibias gnd gnd sg13_lv_nmos w=1u l=2u
xmb2 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u

* enable latch, open while n0 is high
* en is taken only while the nand output is high, so a stop never cuts a low pulse of n0 and clk sees no runt
xml0 n0b n0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xml1 n0b n0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xml2 en n0 enq gnd sg13_lv_nmos w=0.3u l=0.13u
xml3 en n0b enq vdd sg13_lv_pmos w=0.45u l=0.13u
xml4 enqb enq gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xml5 enqb enq vdd vdd sg13_lv_pmos w=0.45u l=0.13u
* keeper: a minimum inverter restores enq from enqb and a transmission gate
* closes the loop while n0 is low. Every node is driven or joined to a
* driven node; a clocked keeper stack left its middle node floating and
* kicked 0.3 V below ground by n0b, and the transient stalled there.
* All four are minimum size: the keeper only holds enq, and is open while
* the 0.3u/0.45u input gate drives it, so it never fights that gate.
xml6 fb enqb gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xml7 fb enqb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xml8 enq n0b fb gnd sg13_lv_nmos w=0.15u l=0.13u
xml9 enq n0 fb vdd sg13_lv_pmos w=0.15u l=0.13u

* stage 0, starved nand
* 0.5u/0.5u switches set the stage load, about 60 mhz at tt with 2.5 uA a stage
xs0p0 p0 pbias vdd vdd sg13_lv_pmos w=2u l=2u
xs0p1 n0 enq p0 vdd sg13_lv_pmos w=0.5u l=0.5u
xs0p2 n0 n4 p0 vdd sg13_lv_pmos w=0.5u l=0.5u
xs0n1 n0 n4 s0 gnd sg13_lv_nmos w=0.5u l=0.5u
xs0n2 s0 enq t0 gnd sg13_lv_nmos w=0.5u l=0.5u
xs0n0 t0 ibias gnd gnd sg13_lv_nmos w=1u l=2u

* stages 1 to 4, starved inverters
xs1p0 p1 pbias vdd vdd sg13_lv_pmos w=2u l=2u
xs1p1 n1 n0 p1 vdd sg13_lv_pmos w=0.5u l=0.5u
xs1n1 n1 n0 t1 gnd sg13_lv_nmos w=0.5u l=0.5u
xs1n0 t1 ibias gnd gnd sg13_lv_nmos w=1u l=2u

xs2p0 p2 pbias vdd vdd sg13_lv_pmos w=2u l=2u
xs2p1 n2 n1 p2 vdd sg13_lv_pmos w=0.5u l=0.5u
xs2n1 n2 n1 t2 gnd sg13_lv_nmos w=0.5u l=0.5u
xs2n0 t2 ibias gnd gnd sg13_lv_nmos w=1u l=2u

xs3p0 p3 pbias vdd vdd sg13_lv_pmos w=2u l=2u
xs3p1 n3 n2 p3 vdd sg13_lv_pmos w=0.5u l=0.5u
xs3n1 n3 n2 t3 gnd sg13_lv_nmos w=0.5u l=0.5u
xs3n0 t3 ibias gnd gnd sg13_lv_nmos w=1u l=2u

xs4p0 p4 pbias vdd vdd sg13_lv_pmos w=2u l=2u
xs4p1 n4 n3 p4 vdd sg13_lv_pmos w=0.5u l=0.5u
xs4n1 n4 n3 t4 gnd sg13_lv_nmos w=0.5u l=0.5u
xs4n0 t4 ibias gnd gnd sg13_lv_nmos w=1u l=2u

* output buffer
* 1u/1.5u drives both detector clocks, about 40 ff
xmo0 b0 n1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmo1 b0 n1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmo2 clk b0 gnd gnd sg13_lv_nmos w=1u l=0.13u
xmo3 clk b0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
.ends
