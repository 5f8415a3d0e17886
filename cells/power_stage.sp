.subckt power_stage vsw vp vn gnd in1 in4 in5 pol

* bidirectional switch with bulk selection
xm1 vsw m1g gnd m1b sg13_hv_nmos w=10u l=0.6u ng=2 m=10000 $ 100 mm: 47 mohm at vgs 1.45 (4.7 kohm um)
xm2 gnd vsw m1b m1b sg13_hv_nmos w=10u l=0.6u ng=2 m=100 $ 1 mm: bulk to gnd while vsw is high, carries only well charge
xm3 vsw gnd m1b m1b sg13_hv_nmos w=10u l=0.6u ng=2 m=200 $ 2 mm: bulk to vsw below gnd, passes the clamp current with 0.13 V

* rectifier to vp, cascode gate at gnd
* The switches are sized for their gate-drain stress rather than for Ron. While
* a switch conducts, its drain sits I Ron beyond the rail opposite its gate.
xm4a x4 m4g vp vp sg13_hv_pmos w=10u l=0.5u ng=2 m=13000 $ 130 mm: 50 mohm at vgs 2.9, 2 vrail + 45 mV at 1.1 A
xm4b vsw gnd x4 vp sg13_hv_pmos w=10u l=0.5u ng=2 m=15000 $ 150 mm: 93 mohm at vgs 1.45, holds x4 above |vtp| when vsw falls to vn

* rectifier to vn, cascode gate at gnd
xm5a x5 m5g vn vn sg13_hv_nmos w=10u l=0.6u ng=2 m=4200 $ 42 mm: 49 mohm at vgs 2.9, 2 vrail + 45 mV at 1.1 A
xm5b vsw gnd x5 vn sg13_hv_nmos w=10u l=0.6u ng=2 m=6000 $ 60 mm: 78 mohm at vgs 1.45, holds x5 below -vth when vsw rises to vp

* m1 gate: pull-up through a cascode, pull-down to gnd or vn, clamp to bulk
* The pull-up's cascode keeps the pmos off its 4 V gate-drain stress when the
* clamp drags m1g below gnd in a negative half cycle.
xpu pux pug vp vp sg13_hv_pmos w=10u l=0.5u ng=2 m=100 $ 1 mm: 140 mA at vgs 2.9, charges 310 pC in 3 ns
xpuc m1g gnd pux vp sg13_hv_pmos w=10u l=0.5u ng=2 m=900 $ 9 mm: its drive is the rail alone; at 3 mm m1 turned on 31 ns after phi1 at slow with 1.3 V rails, 16 ns with 1.6 V
xpd m1g pdg gnd m1b sg13_hv_nmos w=10u l=0.6u ng=2 m=150 $ 1.5 mm: 100 mA at vgs 1.45, bulk in m1 well so its drain never forward-biases
xclamp m1g gnd m1b m1b sg13_hv_nmos w=10u l=0.6u ng=2 m=600 $ 6 mm: pulls 250 pF of m1 gate to the bulk within 1 ns at 1 V
xkeep m1g gnd gnd rppd w=0.5u l=200u $ 100 kohm: holds m1 off while no input is driven

* In a negative half cycle m1g is taken to vn as soon as m1 turns off, so
* m1 is off before vsw falls and the clamp only has the body-diode drop left
* to follow. The gate of xpn swings vn..gnd, so it never sees more than 2.5 V
* when the clamp drags m1g below vn.
xpn m1g png vn vn sg13_hv_nmos w=10u l=0.6u ng=2 m=60 $ 0.6 mm: m1g to vn within 20 ns, weak against the clamp below vn

* m1 input buffer
xi1p in1b in1 vp vp sg13_hv_pmos w=4u l=0.5u $ light load on the level shifter
xi1n in1b in1 vn vn sg13_hv_nmos w=2u l=0.6u
xi2p a in1b vp vp sg13_hv_pmos w=10u l=0.5u $ 10u: a drives three gate groups and its edge cap
xi2n a in1b vn vn sg13_hv_nmos w=5u l=0.6u

* pull-up chain, three stages from a
xp1p p1 a vp vp sg13_hv_pmos w=10u l=0.5u
xp1n p1 a vn vn sg13_hv_nmos w=5u l=0.6u
xp2p p2 p1 vp vp sg13_hv_pmos w=40u l=0.5u ng=4 $ taper of four
xp2n p2 p1 vn vn sg13_hv_nmos w=20u l=0.6u ng=2
xp3p pug p2 vp vp sg13_hv_pmos w=200u l=0.5u ng=20 $ drives 2 pF of xpu gate in about 1 ns
xp3n pug p2 vn vn sg13_hv_nmos w=100u l=0.6u ng=10

* pull-down to gnd for a window after m1 turns off in a positive half cycle,
* not a and pol and not d1
* After the window only xkeep and the clamp hold m1g, so when the switch
* node rings below gnd the gate follows the bulk and m1 stays off. Held at
* gnd, m1 conducted there from gnd and m1 restarted 11 mA off the valley.
xx1p xn pol vp vp sg13_hv_pmos w=48u l=0.5u ng=4 $ holds xn against the kick of pde through xy2p
xx1n xn pol vn vn sg13_hv_nmos w=24u l=0.6u ng=2
xy1p ys1 a vp vp sg13_hv_pmos w=24u l=0.5u ng=2 $ series three at three times the width
xy3p ys2 d1 ys1 vp sg13_hv_pmos w=24u l=0.5u ng=2
xy2p pde xn ys2 vp sg13_hv_pmos w=24u l=0.5u ng=2
xy1n pde a vn vn sg13_hv_nmos w=4u l=0.6u
xy2n pde xn vn vn sg13_hv_nmos w=4u l=0.6u
xy3n pde d1 vn vn sg13_hv_nmos w=4u l=0.6u
xe1p pde1 pde vp vp sg13_hv_pmos w=30u l=0.5u ng=3
xe1n pde1 pde vn vn sg13_hv_nmos w=15u l=0.6u ng=2
xe2p pdg pde1 vp vp sg13_hv_pmos w=300u l=0.5u ng=30 $ drives 3 pF of xpd gate in about 1 ns
xe2n pdg pde1 vn vn sg13_hv_nmos w=300u l=0.6u ng=30 $ holds pdg at vn while m1g falls 4 V past it

* pull-down to vn for a window after m1 turns off in a negative half cycle
* The window ends before the switch node can ring back above gnd, because
* with the bulk at gnd the clamp conducts from the bulk into a gate held at
* vn, a path from gnd to vn.
xdr a dr gnd rppd w=0.5u l=190u $ 100 kohm into 0.6 pF: window of about 40 ns after a falls, in either half cycle
xdc dr vn cap_cmim w=20u l=20u $ 0.6 pF
xd1p d1 dr vp vp sg13_hv_pmos w=2u l=0.5u $ drives only xq3 and xy3
xd1n d1 dr vn vn sg13_hv_nmos w=1u l=0.6u

* not a and not pol and not d1, on vn..gnd
xq1p q1 pol gnd gnd sg13_hv_pmos w=24u l=0.5u ng=2 $ series three on 1.45 V of drive
xq2p q2 a q1 gnd sg13_hv_pmos w=24u l=0.5u ng=2
xq3p pnx d1 q2 gnd sg13_hv_pmos w=24u l=0.5u ng=2
xq1n pnx pol vn vn sg13_hv_nmos w=2u l=0.6u
xq2n pnx a vn vn sg13_hv_nmos w=2u l=0.6u
xq3n pnx d1 vn vn sg13_hv_nmos w=2u l=0.6u
xr1p pny pnx gnd gnd sg13_hv_pmos w=20u l=0.5u ng=2
xr1n pny pnx vn vn sg13_hv_nmos w=6u l=0.6u
xr2p png pny gnd gnd sg13_hv_pmos w=200u l=0.5u ng=20 $ drives 1.3 pF of xpn gate in about 2 ns
xr2n png pny vn vn sg13_hv_nmos w=40u l=0.6u ng=4

* m4a driver, gate low to conduct
* When m1 turns off, x4 jumps past vp + |vtp| and the channel of m4a pulls
* m4g up to 0.2 V above vp. Nothing on m4g may then have its gate at vn: the
* holding pmos is driven only down to vn + vth by the diode xf2d, and the
* pull-down sits behind a cascode with its gate at gnd.
xf1p f1 in4 vp vp sg13_hv_pmos w=16u l=0.5u ng=2
xf1n f1 in4 vn vn sg13_hv_nmos w=8u l=0.6u
xf2p f2p f1 vp vp sg13_hv_pmos w=200u l=0.5u ng=20 $ turns xf3p off within 1 ns
xf2d f2p f2p f2m vn sg13_hv_nmos w=130u l=0.6u ng=13 $ low level of f2p a threshold above vn
xf2n f2m f1 vn vn sg13_hv_nmos w=130u l=0.6u ng=13 $ as xf2d
xf2q f2n f1 vp vp sg13_hv_pmos w=200u l=0.5u ng=20 $ drives 3.5 pF of xf3n gate in about 1 ns
xf2r f2n f1 vn vn sg13_hv_nmos w=100u l=0.6u ng=10
xf3p m4g f2p vp vp sg13_hv_pmos w=2600u l=0.5u ng=260 $ turns m4a off within 5 ns on vgs down to 1.8 V
xf3c m4g gnd n4 vn sg13_hv_nmos w=5000u l=0.6u ng=500 $ cascode at vgs vrail: moves 800 pC of m4a gate within 5 ns
xf3n n4 f2n vn vn sg13_hv_nmos w=2000u l=0.6u ng=200 $ keeps n4 within 0.1 V of vn below the cascode

* m5a driver, gate high to conduct
* m4a's kick has a mirror here: when m1 turns off in a negative half cycle, x5
* falls past vn - vth and pulls m5g below vn. xrg5 keeps that kick off the
* inverter's drains.
xg1p g1 in5 vp vp sg13_hv_pmos w=4u l=0.5u $ light load on the level shifter
xg1n g1 in5 vn vn sg13_hv_nmos w=2u l=0.6u
xg2p g2 g1 vp vp sg13_hv_pmos w=24u l=0.5u ng=2 $ taper of six
xg2n g2 g1 vn vn sg13_hv_nmos w=12u l=0.6u
xg3p g3 g2 vp vp sg13_hv_pmos w=240u l=0.5u ng=24 $ drives 3.8 pF of xg4 gates in about 1 ns
xg3n g3 g2 vn vn sg13_hv_nmos w=120u l=0.6u ng=12
xg4p d5 g3 vp vp sg13_hv_pmos w=1600u l=0.5u ng=160 $ 5 ohm against 12 ohm of xrg5: m5a on within 5 ns
xg4n d5 g3 vn vn sg13_hv_nmos w=1600u l=0.6u ng=160 $ 2 ohm: holds d5 within 35 mV of vn while m5g is kicked
xrg5 d5 m5g gnd rppd w=50u l=2u $ 12 ohm into 130 pF of m5a gate

* edge caps
* Each node that drives a vn..vp stage must switch no faster than about
* 1 ns, because a faster input kicks the output past its rail through the
* gate-drain capacitance by about 5 ps times the input slope.
xcin1b in1b vn cap_cmim w=5.7u l=5.7u $ 50 fF
xca a vn cap_cmim w=8u l=8u $ 100 fF
xcp1 p1 vn cap_cmim w=8u l=8u $ 100 fF
xcxn xn vn cap_cmim w=11.5u l=11.5u $ 200 fF against the pde edge
xcpde pde vn cap_cmim w=5.7u l=5.7u $ 50 fF
xcg1 g1 vn cap_cmim w=5.7u l=5.7u $ 50 fF

* wire loads
cwsw vsw gnd 20p
cwm1 m1g gnd 5p
cwm4 m4g vp 5p
cwm5 m5g vn 2p
cwf2p f2p vp 50f
cwf2n f2n vn 50f
cwg3 g3 vn 50f
cwpng png vn 20f
.ends power_stage
