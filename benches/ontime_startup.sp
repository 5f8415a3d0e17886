ontime start-up from a supply ramp

* supply ramp, 1 us through the board's 1 ohm and 100 nF
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
cdecouple vdd 0 100n

* run low, trim code 7
vrun run_in 0 0
xrun run run_in vdd 0 sg13g2_buf_1
xtrim3 trim3 0 vdd 0 sg13g2_buf_1
xtrim2 trim2 vdd vdd 0 sg13g2_buf_1
xtrim1 trim1 vdd vdd 0 sg13g2_buf_1
xtrim0 trim0 vdd vdd 0 sg13g2_buf_1

* the ring bias copies the charging mirror, so its current is watched
vsense ibias_ro ring_load 0
xring_load ring_load ring_load 0 0 sg13_lv_nmos w=2u l=1u
xpol_load ibias_pol ibias_pol 0 0 sg13_lv_nmos w=1u l=1u
xdone_load done_n done vdd 0 sg13g2_inv_1

xdut run done trim3 trim2 trim1 trim0 vdd 0 ibias_ro ibias_pol ontime

.option method=gear
.control
tran 5n 40u
let final = i(vsense)[length(i(vsense)) - 1]
let vfinal = v(vdd)[length(v(vdd)) - 1]
let below = v(vdd) lt 0.9 * vfinal
let t90 = vecmax(below * time)
let outside = abs(i(vsense) / final - 1) gt 0.01
let tlast = vecmax(outside * time)
let settle = (tlast - t90) * 1e6
let final_ua = final * 1e6
echo "final_ua = $&final_ua"
echo "settle_us = $&settle"
.endc
.end
