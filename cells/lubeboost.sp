.subckt lubeboost vi vsw vp vn vpc vnc gnd vdd rst_n start trim3 trim2 trim1 trim0

* analog blocks
xpol vi gnd pol_a vdd gnd ibias_pol polarity
xot run_b done_a trim3 trim2 trim1 trim0 vdd gnd ibias_ro ibias_pol ontime
xro ro_en_b zclk vdd gnd ibias_ro ring_osc
xzp vsw vp clk_p sense_p_b zp_a vdd vpc gnd zcd_p
xzn vsw vn clk_n sense_n_b zn_a vdd gnd vnc zcd_n
xps vsw vp vn gnd in1 in4 in5 polh power_stage

* analog to logic
xbrst rst_b rst_n vdd gnd sg13g2_buf_1
xbstart start_b start vdd gnd sg13g2_buf_1
xbpol pol_b pol_a vdd gnd sg13g2_buf_1
xbzp zp_b zp_a vdd gnd sg13g2_buf_1
xbzn zn_b zn_a vdd gnd sg13g2_buf_1
xbdone done_b done_a vdd gnd sg13g2_buf_1
* the trim code also sets the sequencer's restart count; buf_1, as each
* input only drives its bridge
xbt3 t3_b trim3 vdd gnd sg13g2_buf_1
xbt2 t2_b trim2 vdd gnd sg13g2_buf_1
xbt1 t1_b trim1 vdd gnd sg13g2_buf_1
xbt0 t0_b trim0 vdd gnd sg13g2_buf_1
aadc [rst_b start_b pol_b zp_b zn_b done_b t3_b t2_b t1_b t0_b]
+ [rst_d start_d pol_d zp_d zn_d done_d t3_d t2_d t1_d t0_d] lb_adc
.model lb_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer, with its 100 MHz clock inside the wrapper
* The node lists map to the wrapper's vectors most significant bit first.
* The wrapper sends each output one clock ahead, so the 10.5 ns delay puts
* every edge 0.5 ns after its clock edge, the output flops' clock-to-output
* delay with a buffer. The delay must stay at least the benches' 10 ns step
* limit: d_cosim then delivers every output inside the step that ends after
* it and never cuts back a step that the analog solver has already taken.
* With 1 ns it cut such steps, Icarus ran ahead of a retried step, and the
* transient stopped at the late output (see the design notes).
aseq [rst_d start_d pol_d zp_d zn_d done_d t3_d t2_d t1_d t0_d] [phi1_d phi2p_d phi2n_d arm_d run_d ro_en_d polq_d sense_p_d sense_n_d] lb_seq
.model lb_seq d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=10.5n

* logic to analog
* 500 ps edges stand for the sequencer's outputs on their long wires to the
* analog blocks, and the kit buffers sharpen them. 100 ps edges right after a
* long analog step stalled the transient at the event.
adac [phi1_d phi2p_d phi2n_d arm_d run_d ro_en_d polq_d sense_p_d sense_n_d]
+ [phi1_a phi2p_a phi2n_a arm_a run_a ro_en_a polq_a sense_p_a sense_n_a] lb_dac
.model lb_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=500p t_fall=500p
xbphi1 phi1_b phi1_a vdd gnd sg13g2_buf_1
xbphi2p phi2p_b phi2p_a vdd gnd sg13g2_buf_1
xbphi2n phi2n_b phi2n_a vdd gnd sg13g2_buf_1
xbarm arm_b arm_a vdd gnd sg13g2_buf_1
xbrun run_b run_a vdd gnd sg13g2_buf_1
xbroen ro_en_b ro_en_a vdd gnd sg13g2_buf_1
xbpolq polq_b polq_a vdd gnd sg13g2_buf_1
xbsensep sense_p_b sense_p_a vdd gnd sg13g2_buf_1
xbsensen sense_n_b sense_n_a vdd gnd sg13g2_buf_1

* detector clocks, each only while the sequencer senses that detector
* A trip stops its own detector's clock until phi2 falls: a decision in the
* turn-off's kick above the rail (about 11 ns) would otherwise read the node
* outside and hold a restart that is due.
xckp clk_p zclk sense_p_b keep_p vdd gnd sg13g2_and3_1
xckn clk_n zclk sense_n_b keep_n vdd gnd sg13g2_and3_1

* rectifier enable, dropped at once by an armed trip and held low by a
* set-reset latch until phi2 falls, whatever the detector decides next
xtp setn_p zp_a arm_b vdd gnd sg13g2_nand2_1
xqp trip_p setn_p keep_p vdd gnd sg13g2_nand2_1
xkp keep_p trip_p phi2p_b vdd gnd sg13g2_nand2_1
xep en4 phi2p_b keep_p vdd gnd sg13g2_and2_1
xtn setn_n zn_a arm_b vdd gnd sg13g2_nand2_1
xqn trip_n setn_n keep_n vdd gnd sg13g2_nand2_1
xkn keep_n trip_n phi2n_b vdd gnd sg13g2_nand2_1
xen en5 phi2n_b keep_n vdd gnd sg13g2_and2_1
* 20 fF on each node of the two trip latches, as in the detectors: a held
* state must not move within one coarse solver step
xctp trip_p gnd cap_cmim w=3.6u l=3.6u
xckp2 keep_p gnd cap_cmim w=3.6u l=3.6u
xctn trip_n gnd cap_cmim w=3.6u l=3.6u
xckn2 keep_n gnd cap_cmim w=3.6u l=3.6u

* drive rails
xls1 phi1_b in1 vdd vp vn gnd level_shifter
xls4 en4 in4 vdd vp vn gnd level_shifter
xls5 en5 in5 vdd vp vn gnd level_shifter
xlsp polq_b polh vdd vp vn gnd level_shifter
.ends lubeboost
