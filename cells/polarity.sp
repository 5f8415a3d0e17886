.subckt polarity inp inn out vdd gnd ibias

* bias
xm1 ibias ibias gnd gnd sg13_lv_nmos w=1u l=2u $ long diode for the 1 uA input
xm2 pbias ibias gnd gnd sg13_lv_nmos w=0.5u l=2u $ half copy, 0.5 uA
xm3 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u $ diode at 0.5 uA
xm4 tail pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 $ twice the diode, 1 uA tail
xm5 stage2 pbias vdd vdd sg13_lv_pmos w=2u l=2u $ 0.5 uA second-stage load

* hysteresis, 2 vdd rs/rf, about 20 mV
xr1 inp gate_p gnd rppd w=0.5u l=20u $ rs, 10k
xr2 inn gate_n gnd rppd w=0.5u l=20u $ rs, matches xr1
xr3 out fb_p1 gnd rppd w=0.5u l=600u $ rf in four 300k pieces, 1.2M
xr4 fb_p1 fb_p2 gnd rppd w=0.5u l=600u $ piece
xr5 fb_p2 fb_p3 gnd rppd w=0.5u l=600u $ piece
xr6 fb_p3 gate_p gnd rppd w=0.5u l=600u $ piece
xr7 out_n fb_n1 gnd rppd w=0.5u l=600u $ matches xr3
xr8 fb_n1 fb_n2 gnd rppd w=0.5u l=600u $ piece
xr9 fb_n2 fb_n3 gnd rppd w=0.5u l=600u $ piece
xr10 fb_n3 gate_n gnd rppd w=0.5u l=600u $ piece

* input stage
xm6 stage1 gate_p tail tail sg13_hv_pmos w=8u l=1u ng=2 $ hv since the gate swings to -1 V, bulk on the source to keep tail headroom at ss, -40 C, 1.08 V
xm7 diode gate_n tail tail sg13_hv_pmos w=8u l=1u ng=2 $ matches xm6
xm8 diode diode gnd gnd sg13_lv_nmos w=1u l=2u $ long load for gain
xm9 stage1 diode gnd gnd sg13_lv_nmos w=1u l=2u $ matches xm8

* second stage and output
xm10 stage2 stage1 gnd gnd sg13_lv_nmos w=1u l=1u $ twice the load's w/l at the same 0.5 uA, so it trips just off balance
xm11 out_n stage2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xm12 out_n stage2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xm13 out out_n gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xm14 out out_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter

.ends polarity
