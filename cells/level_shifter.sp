.subckt level_shifter in out vdd vp vn gnd

* input complement
xmn0 in_b in gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ minimum: loads only xmn1b
xmp0 in_b in vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ 0.6u: balances xmn0

* stage 1, gnd to vp
xmn1a up_b in gnd gnd sg13_lv_nmos w=1u l=0.13u $ 1u: overpowers xmp1a at vdd 1.08 V against vp 1.6 V
xmn1b up in_b gnd gnd sg13_lv_nmos w=1u l=0.13u $ 1u: as xmn1a
xmp1a up_b up vp vp sg13_lv_pmos w=0.3u l=0.3u $ 0.3u/0.3u: weak latch the pulldowns can flip
xmp1b up up_b vp vp sg13_lv_pmos w=0.3u l=0.3u $ 0.3u/0.3u: as xmp1a

* vdd absent clamp
* with vdd at 0 both inputs sit low and the latches would keep any state, so vdd_low
* rises to vp and forces up low, which sets both stages to the off state (out at vn)
xmp3 vdd_low vdd vp vp sg13_hv_pmos w=0.3u l=2u $ hv, 2u long: high vth keeps leakage in nA with vdd up to 0.5 V below vp
xmn3 vdd_low vdd gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ 0.3u: releases the clamp once vdd passes about 0.4 V
xmn1c up vdd_low gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ 0.5u: overpowers xmp1b with a full vp gate

* stage 2, vn to vp
xmp2a swing up_b vp vp sg13_hv_pmos w=4u l=0.5u ng=2 $ 4u: 1.3 V of gate drive must beat an nmos with 2.6 V
xmp2b swing_b up vp vp sg13_hv_pmos w=4u l=0.5u ng=2 $ 4u: as xmp2a
xmn2a swing swing_b vn vn sg13_hv_nmos w=0.3u l=1.5u $ 1.5u long: weak for the pmos fight, stronger than xmn2b to favour off
xmn2b swing_b swing vn vn sg13_hv_nmos w=0.3u l=2u $ 2u long: weak for the pmos fight

* output
xmp4 out swing_b vp vp sg13_hv_pmos w=2u l=0.5u $ 2u: drives 50 fF plus the 2u/4u driver gate
xmn4 out swing_b vn vn sg13_hv_nmos w=1u l=0.6u $ 1u: as xmp4, nmos has twice the gate drive

.ends
