ontime current-setting loop gain

* supply and idle controls
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecouple vdd 0 100n
vrun run_in 0 0
xrun run run_in vdd 0 sg13g2_buf_1
vtrim_on trim_on 0 {vdd}
vtrim_off trim_off 0 0
xtrim3 trim3 trim_off vdd 0 sg13g2_buf_1
xtrim2 trim2 trim_on vdd 0 sg13g2_buf_1
xtrim1 trim1 trim_on vdd 0 sg13g2_buf_1
xtrim0 trim0 trim_on vdd 0 sg13g2_buf_1

* bias loads and done load
xring_load ibias_ro ibias_ro 0 0 sg13_lv_nmos w=2u l=1u
xpol_load ibias_pol ibias_pol 0 0 sg13_lv_nmos w=1u l=1u
xdone_load done_n done vdd 0 sg13g2_inv_1

xdut run done trim3 trim2 trim1 trim0 vdd 0 ibias_ro ibias_pol ontime

* The amplifier output has no net of its own to cut, so the loop gain comes from Blackman's
* formula at the sense node, T = Zopen/Zclosed - 1. cpin holds drive at AC ground for Zopen and
* is open at DC, so both runs share one operating point.
iinject 0 xdut.sense dc 0 ac 1
cpin xdut.drive 0 1e-21

.control
ac dec 50 100 1g
let zclosed = v(xdut.sense)
alter cpin 1
ac dec 50 100 1g
let zopen = v(xdut.sense)
let loop = zopen / ac1.zclosed - 1
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let crossing = -1
meas ac crossing when loop_mag=1 fall=1
meas ac phase_at find loop_phase at=crossing
meas ac gain_100hz find loop_mag at=100
if crossing < 0
  echo "error: the loop gain never falls through unity"
else
  let phase_margin = 180 + phase_at
  let crossing_mhz = crossing / 1e6
  echo "crossing_mhz = $&crossing_mhz"
  echo "phase_margin_deg = $&phase_margin"
end
.endc
.end
