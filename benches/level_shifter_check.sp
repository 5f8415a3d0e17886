level_shifter off state at power-up and delay

* supplies
vsup supply 0 pwl(0 0 200n 0 2.2u {vdd})
rsup supply vdd 1
csup vdd 0 100n
vvp vp 0 {vrail}
vvn vn 0 {-vrail}

* input through a kit buffer
vstim stim 0 pulse(0 {vdd} 4u 1n 1n 99n 200n)
rstim stim stim_r 50
xbuf in stim_r vdd 0 sg13g2_buf_1

xls in out vdd vp vn 0 level_shifter

* gate driver first stage
cload out 0 50f
xmpl drv out vp vp sg13_hv_pmos w=4u l=0.5u
xmnl drv out vn vn sg13_hv_nmos w=2u l=0.6u

* both latches start in the on state while vdd is absent
.ic v(xls.up)={vrail} v(xls.up_b)=0 v(xls.swing)={vrail} v(xls.swing_b)={-vrail} v(out)={vrail}

.option method=gear
.tran 0.1n 4.6u uic

.control
run
meas tran out_absent find v(out) at=150n
meas tran out_ramped find v(out) at=3.5u
meas tran out_peak max v(out) from=150n to=3.9u
meas tran rise when v(in)=0.5*vdd rise=1 td=3.9u
meas tran out_rise when v(out)=0 rise=1 td=3.9u
meas tran fall when v(in)=0.5*vdd fall=1 td=3.9u
meas tran out_fall when v(out)=0 fall=1 td=3.9u
meas tran vp_on avg i(vvp) from=4.08u to=4.1u
meas tran vn_on avg i(vvn) from=4.08u to=4.1u
meas tran vp_off avg i(vvp) from=4.18u to=4.2u
meas tran vn_off avg i(vvn) from=4.18u to=4.2u
echo "out_absent_v = $&out_absent"
echo "out_ramped_v = $&out_ramped"
echo "out_peak_v = $&out_peak"
let delay_rise = (out_rise - rise) * 1e9
let delay_fall = (out_fall - fall) * 1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
let static_on = max(abs(vp_on), abs(vn_on)) * 1e9
let static_off = max(abs(vp_off), abs(vn_off)) * 1e9
echo "static_on_na = $&static_on"
echo "static_off_na = $&static_off"
.endc
.end
