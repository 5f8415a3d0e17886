* zcd_p offset and decision time

* a 1e12 ohm shunt on every node lets one mismatch sample past a stalled
* step in the ring oscillator's enable latch
.option method=gear rshunt=1e12
* the ramp spans +-20 mV, more than six times the 3 mV sigma limit, so a
* sample far out on its tail still trips inside the ramp and gives a figure
.param ramp=20m high=0 low=0 tstep=1u

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 50
ibias 0 ibias_src 5u
rbias ibias_src ibias 1meg
xring en clk vdd 0 ibias ring_osc

* rail and switch node, each through 10 ohm
vrail rail_src 0 {vrail}
rrail rail_src inn 10
vramp sw_src sw_mid pwl(0 {ramp} 0.2u {ramp} 1.2u {-ramp})
vstep sw_mid 0 pwl(0 {vrail+high} {tstep} {vrail+high} {tstep+1n} {vrail+low})
rsw sw_src inp 10

xdut inp inn clk en out vdd 0 zcd_p
xload out_b out vdd 0 sg13g2_inv_1

.control
* offset: the switch node falls slowly through the threshold
tran 0.2n 1.2u
let vhalf = v(vdd)[0]/2
let ttrip = 0
meas tran ttrip when v(out)=$&vhalf rise=1 td=0.25u
if ttrip > 0
  meas tran vtrip find v(inp) at=$&ttrip
  meas tran vref find v(inn) at=$&ttrip
  let offset_mv = 1000*(vtrip-vref)
  echo "offset_mv = $&offset_mv"
else
  echo "error: out never tripped"
  quit 1
end

* decision: 5 mV above the trip point, then 5 mV below it, stepped just after a clock edge
set vhalf = $&vhalf
meas tran tedge when v(clk)=$&vhalf rise=1 td=0.4u
let tstep = tedge+3n
set tstep = $&tstep
let high = offset_mv/1000+5m
let low = offset_mv/1000-5m
alterparam ramp=0
alterparam high=$&high
alterparam low=$&low
alterparam tstep=$&tstep
reset
tran 0.2n 0.5u
meas tran tout when v(out)=$vhalf rise=1 td=$tstep
meas tran tclk when v(clk)=$vhalf rise=last from=$tstep to=$&tout
let decision_ns = 1e9*(tout-tclk)
echo "decision_ns = $&decision_ns"
.endc

.end
