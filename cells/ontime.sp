.subckt ontime run done trim3 trim2 trim1 trim0 vdd gnd ibias_ro ibias_pol

* reference divider
xr1 vdd top1 gnd rppd w=1u l=186u $ 48k unit: five units hold the divider to 5 uA
xr2 top1 top2 gnd rppd w=1u l=186u $ unit
xr3 top2 ref gnd rppd w=1u l=186u $ unit, tap at 0.4 vdd
xr4 ref bottom gnd rppd w=1u l=186u $ unit
xr5 bottom gnd gnd rppd w=1u l=186u $ unit

* timing resistor
xr6 sense middle gnd rppd w=1u l=186u $ two units: I0 = 0.4 vdd / 96k, about 5 uA
xr7 middle gnd gnd rppd w=1u l=186u $ unit

* current-setting amplifier
xm1 tail pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=4 $ four mirror fingers, 0.54 uA tail
xm2 diode ref tail vdd sg13_lv_pmos w=4u l=1u ng=2 $ weak inversion keeps the tail saturated at ss, -40 C, 1.08 V
xm3 drive sense tail vdd sg13_lv_pmos w=4u l=1u ng=2 $ matches xm2
xm4 diode diode gnd gnd sg13_lv_nmos w=1u l=2u $ long load for gain
xm5 drive diode gnd gnd sg13_lv_nmos w=1u l=2u $ matches xm4
xm6 pgate drive gnd gnd sg13_lv_nmos w=8u l=2u ng=8 $ eight load fingers at eight times the current, so drive sits at the diode voltage
xm7 pgate pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=16 $ 16 fingers, 2.2 uA: enough gm to keep the mirror-gate pole above 3 MHz
xr8 drive zero gnd rppd w=1u l=60u $ 15k: zero near the mirror-gate pole
xc7 zero gnd cap_cmim w=49u l=49u $ 3.6 pF puts the crossover near 3 MHz

* start-up
xm8 alive pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=4 $ four fingers, 0.54 uA once the loop runs
xm9 alive ref gnd gnd sg13_lv_nmos w=0.15u l=20u $ gate at ref: weak at every corner, still beats the leakage of a dead mirror
xm10 drive alive vdd vdd sg13_lv_pmos w=0.3u l=1u $ lifts drive out of the dead state, off once alive is high

* reference branch and bias outputs
xm11 sense pgate vdd vdd sg13_lv_pmos w=37u l=2u ng=37 $ 37 fingers of 1u/2u carry I0
xm12 ibias_ro pgate vdd vdd sg13_lv_pmos w=37u l=2u ng=37 $ 37 fingers, 5 uA
xm13 ibias_pol pgate vdd vdd sg13_lv_pmos w=7.4u l=2u ng=7 $ 7.4 finger widths, 1 uA

* trim decoding
xm14 trim_n0 trim0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xm15 trim_n0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xm16 trim_n1 trim1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xm17 trim_n1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xm18 trim_n2 trim2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xm19 trim_n2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xm20 trim_n3 trim3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xm21 trim_n3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter

* charging mirror, I0 (41 + code) / 37
* The trim sets both the current and the capacitance, so that
* Ton = k R C0 (1 - 0.0184 code) / (41 + code) falls by 4.2 to 4.35% a
* step at every code. A current trim alone gives 1/(base + code), whose first
* step is largest, and cannot span the kit's R C corners within codes 2 to
* 13 at 4.5% a step.
xm22 fixed pgate vdd vdd sg13_lv_pmos w=41u l=2u ng=41 $ 41 fingers
xm23 step0 pgate vdd vdd sg13_lv_pmos w=1u l=2u $ one finger
xm24 step1 pgate vdd vdd sg13_lv_pmos w=2u l=2u ng=2 $ two fingers
xm25 step2 pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=4 $ four fingers
xm26 step3 pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=8 $ eight fingers
xm27 ramp gnd fixed vdd sg13_lv_pmos w=1u l=0.13u $ always on, so the fixed branch sees the same drop as the switched ones
xm28 ramp trim_n0 step0 vdd sg13_lv_pmos w=1u l=0.13u $ minimum length, its drop stays well inside the mirror headroom
xm29 ramp trim_n1 step1 vdd sg13_lv_pmos w=1u l=0.13u $ as xm28
xm30 ramp trim_n2 step2 vdd sg13_lv_pmos w=1u l=0.13u $ as xm28
xm31 ramp trim_n3 step3 vdd sg13_lv_pmos w=1u l=0.13u $ as xm28

* timing capacitor, C0 = 65.7 pF with every trim plate in
xc1 ramp gnd cap_cmim w=67.3u l=67.3u $ seven 6.8 pF plates, 47.6 pF fixed
xc2 ramp gnd cap_cmim w=67.3u l=67.3u $ plate
xc3 ramp gnd cap_cmim w=67.3u l=67.3u $ plate
xc4 ramp gnd cap_cmim w=67.3u l=67.3u $ plate
xc5 ramp gnd cap_cmim w=67.3u l=67.3u $ plate
xc6 ramp gnd cap_cmim w=67.3u l=67.3u $ plate
xc8 ramp gnd cap_cmim w=67.3u l=67.3u $ plate

* trim plates, each taken out when its bit is set
* An open switch leaves its plate floating on the ramp, with only the
* switch's drain junction in series, so the plate adds a few fF.
xc9 ramp plate0 cap_cmim w=28.3u l=28.3u $ 1.2 pF, 0.0184 C0
xc10 ramp plate1 cap_cmim w=40u l=40u $ 2.4 pF
xc11 ramp plate2 cap_cmim w=56.6u l=56.6u $ 4.8 pF
xc12 ramp plate3 cap_cmim w=56.6u l=56.6u $ 9.6 pF in two plates
xc13 ramp plate3 cap_cmim w=56.6u l=56.6u $ second plate of bit 3
xm48 plate0 trim_n0 gnd gnd sg13_lv_nmos w=1u l=0.13u $ plate switches sized to clear their plate with the ramp
xm49 plate1 trim_n1 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm50 plate2 trim_n2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
xm51 plate3 trim_n3 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4

* reset
xm32 run_n run gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ drives the reset gate within a few ns
xm33 run_n run vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xm32
xm34 ramp run_n gnd gnd sg13_lv_nmos w=16u l=0.13u ng=8 $ 50 ohm: clears 66 pF to 1 mV within 30 ns

* threshold comparator
xm35 ctail pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=8 $ eight fingers, 1.1 uA
xm36 cdiode ref ctail vdd sg13_lv_pmos w=4u l=1u ng=2 $ as xm2
xm37 stage1 ramp ctail vdd sg13_lv_pmos w=4u l=1u ng=2 $ matches xm36
xm38 cdiode cdiode gnd gnd sg13_lv_nmos w=1u l=1u $ load
xm39 stage1 cdiode gnd gnd sg13_lv_nmos w=1u l=1u $ matches xm38
xm40 stage2 stage1 gnd gnd sg13_lv_nmos w=2u l=0.5u $ second stage, four times the density of xm39
xm41 stage2 pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=4 $ four fingers, 0.54 uA

* output gating
xm42 gated stage2 mid_n gnd sg13_lv_nmos w=0.5u l=0.13u $ nand with run
xm43 mid_n run gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ nand with run
xm44 gated stage2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand with run
xm45 gated run vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand with run
xm46 done gated gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ drives one kit gate input
xm47 done gated vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives one kit gate input

.ends ontime
