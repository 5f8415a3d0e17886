.subckt power_stage vsw vp vn gnd in1 in4 in5 pol

* bidirectional switch with bulk selection
xm1 vsw m1g gnd m1b sg13_hv_nmos w=10u l=0.6u ng=2 m=10000 $ 100 mm: 47 mohm at vgs 1.45 (4.7 kohm um)
xm2 gnd vsw m1b m1b sg13_hv_nmos w=10u l=0.6u ng=2 m=100 $ 1 mm: bulk to gnd while vsw is high, carries only well charge
xm3 vsw gnd m1b m1b sg13_hv_nmos w=10u l=0.6u ng=2 m=100 $ 1 mm: bulk to vsw while vsw is below gnd

* rectifier to vp, cascode gate at gnd
xm4a x4 m4g vp vp sg13_hv_pmos w=10u l=0.5u ng=2 m=10000 $ 100 mm: 65 mohm at vgs 2.9 (6.5 kohm um)
xm4b vsw gnd x4 vp sg13_hv_pmos w=10u l=0.5u ng=2 m=15000 $ 150 mm: 93 mohm at vgs 1.45, holds x4 above |vtp| when vsw falls to vn

* rectifier to vn, cascode gate at gnd
xm5a x5 m5g vn vn sg13_hv_nmos w=10u l=0.6u ng=2 m=3000 $ 30 mm: 68 mohm at vgs 2.9 (2.05 kohm um)
xm5b vsw gnd x5 vn sg13_hv_nmos w=10u l=0.6u ng=2 m=6000 $ 60 mm: 78 mohm at vgs 1.45, holds x5 below -vth when vsw rises to vp

* m1 gate: pull-up through a cascode, pull-down to gnd, clamp to bulk
* The pull-up's cascode keeps the pmos off its 4 V gate-drain stress when the
* clamp drags m1g below gnd in a negative half cycle.
xpu pux pug vp vp sg13_hv_pmos w=10u l=0.5u ng=2 m=100 $ 1 mm: 140 mA at vgs 2.9, charges 310 pC in 3 ns
xpuc m1g gnd pux vp sg13_hv_pmos w=10u l=0.5u ng=2 m=300 $ 3 mm: cascode at vgs 1.45 must pass the same current
xpd m1g pdg gnd m1b sg13_hv_nmos w=10u l=0.6u ng=2 m=150 $ 1.5 mm: 100 mA at vgs 1.45, bulk in m1 well so its drain never forward-biases
xclamp m1g gnd m1b m1b sg13_hv_nmos w=10u l=0.6u ng=2 m=600 $ 6 mm: pulls 200 pF of m1 gate to the bulk within 1 ns at 1 V, ahead of m5 turning on
xkeep m1g gnd gnd rppd w=0.5u l=200u $ 100 kohm: holds m1 off while no input is driven

* m1 input buffer
xi1p in1b in1 vp vp sg13_hv_pmos w=4u l=0.5u $ first stage: light load on the level shifter
xi1n in1b in1 vn vn sg13_hv_nmos w=2u l=0.6u
xi2p a in1b vp vp sg13_hv_pmos w=20u l=0.5u ng=2
xi2n a in1b vn vn sg13_hv_nmos w=10u l=0.6u ng=2

* pull-up chain, three stages from a
xp1p p1 a vp vp sg13_hv_pmos w=20u l=0.5u ng=2
xp1n p1 a vn vn sg13_hv_nmos w=10u l=0.6u ng=2
xp2p p2 p1 vp vp sg13_hv_pmos w=60u l=0.5u ng=6
xp2n p2 p1 vn vn sg13_hv_nmos w=30u l=0.6u ng=6
xp3p pug p2 vp vp sg13_hv_pmos w=200u l=0.5u ng=20 $ drives 2 pf of xpu gate in about 1 ns
xp3n pug p2 vn vn sg13_hv_nmos w=100u l=0.6u ng=10

* turn-off pulse for negative half cycles
* In a negative half cycle xpd may pull m1g to gnd only until m1 is off,
* because vsw then falls to vn - vd and m1 would conduct from gnd.
xdr a dr gnd rppd w=0.5u l=90u $ 47 kohm into 200 fF: about 9 ns after a falls
xdc dr vn cap_cmim w=11u l=11u $ 180 fF
xd1p d1 dr vp vp sg13_hv_pmos w=2u l=0.5u
xd1n d1 dr vn vn sg13_hv_nmos w=1u l=0.6u
xd2p d d1 vp vp sg13_hv_pmos w=2u l=0.5u
xd2n d d1 vn vn sg13_hv_nmos w=1u l=0.6u

* pulldown enable = not a and (pol or d)
xx1p xs1 pol vp vp sg13_hv_pmos w=8u l=0.5u
xx2p xn d xs1 vp sg13_hv_pmos w=8u l=0.5u
xx1n xn pol vn vn sg13_hv_nmos w=2u l=0.6u
xx2n xn d vn vn sg13_hv_nmos w=2u l=0.6u
xy1p ys1 a vp vp sg13_hv_pmos w=16u l=0.5u ng=2
xy2p pde xn ys1 vp sg13_hv_pmos w=16u l=0.5u ng=2
xy1n pde a vn vn sg13_hv_nmos w=4u l=0.6u
xy2n pde xn vn vn sg13_hv_nmos w=4u l=0.6u
xe1p pde1 pde vp vp sg13_hv_pmos w=40u l=0.5u ng=4
xe1n pde1 pde vn vn sg13_hv_nmos w=20u l=0.6u ng=2
xe2p pdg pde1 vp vp sg13_hv_pmos w=300u l=0.5u ng=30 $ drives 3 pF of xpd gate in about 1 ns
xe2n pdg pde1 vn vn sg13_hv_nmos w=150u l=0.6u ng=15

* m4a driver, three stages, gate low to conduct
xf1p f1 in4 vp vp sg13_hv_pmos w=8u l=0.5u
xf1n f1 in4 vn vn sg13_hv_nmos w=4u l=0.6u
xf2p f2 f1 vp vp sg13_hv_pmos w=80u l=0.5u ng=8
xf2n f2 f1 vn vn sg13_hv_nmos w=50u l=0.6u ng=5
xf3p m4g f2 vp vp sg13_hv_pmos w=1000u l=0.5u ng=100 $ 140 mA: turns m4a off within 5 ns
xf3n m4g f2 vn vn sg13_hv_nmos w=600u l=0.6u ng=60 $ 220 mA: moves 610 pC of m4a gate within 5 ns

* m5a driver, four stages, gate high to conduct
xg1p g1 in5 vp vp sg13_hv_pmos w=4u l=0.5u
xg1n g1 in5 vn vn sg13_hv_nmos w=2u l=0.6u
xg2p g2 g1 vp vp sg13_hv_pmos w=16u l=0.5u ng=2
xg2n g2 g1 vn vn sg13_hv_nmos w=8u l=0.6u
xg3p g3 g2 vp vp sg13_hv_pmos w=80u l=0.5u ng=8
xg3n g3 g2 vn vn sg13_hv_nmos w=40u l=0.6u ng=4
xg4p m5g g3 vp vp sg13_hv_pmos w=500u l=0.5u ng=50 $ 70 mA: 180 pC of m5a gate within 3 ns
xg4n m5g g3 vn vn sg13_hv_nmos w=200u l=0.6u ng=20

* wire loads
cwsw vsw gnd 20p
cwm1 m1g gnd 5p
cwm4 m4g vp 5p
cwm5 m5g vn 2p
.ends power_stage
