.subckt inner in out gnd
xm1 out in gnd gnd sg13_hv_nmos w=1u l=0.6u $ inline comment
xm2 out in vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends inner
.subckt top a b gnd
xinner mid b gnd inner
xm3 mid a gnd
+ gnd sg13_hv_nmos w=1u l=0.6u
xr a b gnd rppd w=1u l=5u
xm4 b a gnd 0 sg13_hv_pmos w=1u l=0.5u
.ends top
