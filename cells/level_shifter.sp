.subckt level_shifter in out vdd vp vn gnd

* input complement
xmn0 in_b in gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ minimum: loads only xmn1b
xmp0 in_b in vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ 0.6u: balances xmn0

* stage 1, gnd to vp
* Every device here is hv, because vp reaches 1.6 V plus ripple and the kicks
* of the edges, past the 1.65 V rating of the lv oxide.
xmn1a up_b in gnd gnd sg13_hv_nmos w=2u l=0.6u $ 2u: overpowers xmp1a on 1.08 V of gate drive at -40 C
xmn1b up in_b gnd gnd sg13_hv_nmos w=2u l=0.6u $ 2u: as xmn1a
xmp1a up_b up vp vp sg13_hv_pmos w=0.5u l=0.5u $ weak latch the pulldowns can flip
xmp1b up up_b vp vp sg13_hv_pmos w=0.5u l=0.5u $ as xmp1a

* vdd absent clamp
* with vdd at 0 both inputs sit low and the latches would keep any state, so vdd_low
* rises to vp and forces up low, which sets both stages to the off state (out at vn)
xmp3 vdd_low vdd vp vp sg13_hv_pmos w=0.3u l=2u $ 2u long: high vth keeps leakage in nA with vdd up to 0.5 V below vp
xmn3 vdd_low vdd gnd gnd sg13_hv_nmos w=0.3u l=0.6u $ releases the clamp once vdd passes about 0.6 V
xmn1c up vdd_low gnd gnd sg13_hv_nmos w=0.5u l=0.6u $ overpowers xmp1b with a full vp gate

* stage 2, vn to vp
xmp2a swing up_b vp vp sg13_hv_pmos w=4u l=0.5u ng=2 $ 4u: 1.3 V of gate drive must beat an nmos with 2.6 V
xmp2b swing_b up vp vp sg13_hv_pmos w=4u l=0.5u ng=2 $ 4u: as xmp2a
xmn2a swing swing_b vn vn sg13_hv_nmos w=0.3u l=1.5u $ 1.5u long: weak for the pmos fight, stronger than xmn2b to favour off
xmn2b swing_b swing vn vn sg13_hv_nmos w=0.3u l=2u $ 2u long: weak for the pmos fight

* output
xmp4 out swing_b vp vp sg13_hv_pmos w=2u l=0.5u $ 2u: drives 50 fF plus the 2u/4u driver gate
xmn4 out swing_b vn vn sg13_hv_nmos w=1u l=0.6u $ 1u: as xmp4, nmos has twice the gate drive

* edge caps
* up and up_b must fall no faster than about 0.5 ns, or the gate-drain
* capacitance of the stage 2 pmos kicks swing 0.35 V past vn while swing_b
* sits at vp. The weak nmos latch cannot hold either node against it.
xcup up gnd cap_cmim w=3.6u l=3.6u $ 20 fF
xcupb up_b gnd cap_cmim w=3.6u l=3.6u $ 20 fF
xcsw swing vn cap_cmim w=2.5u l=2.5u $ 10 fF
xcswb swing_b vn cap_cmim w=2.5u l=2.5u $ 10 fF
xcout out vn cap_cmim w=5.7u l=5.7u $ 50 fF
xcinb in_b gnd cap_cmim w=2.5u l=2.5u $ 10 fF

* wire loads
cwup up gnd 2f
cwupb up_b gnd 2f
cwsw swing gnd 2f
cwswb swing_b gnd 2f
cwout out gnd 5f
.ends
