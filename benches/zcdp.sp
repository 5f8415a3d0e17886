* zcd_p trip point, decision time, false trips and tail voltage

.option method=gear

vdd vdd 0 {vdd}
* own supplies for the detector, so its power is read alone
vddd vddd 0 {vdd}
vcore vcore 0 {vrail}

* 100 MHz clock through a kit buffer, so its edges are a gate's
vclk clk_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.9n 10n)
xclk clk clk_src vdd 0 sg13g2_buf_2

* latch cleared at the operating point, enabled before the first edge
ven en_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
ren en_src en 50

* rail and switch node, each through 10 ohm; the switch node is the rail
* plus a held difference, a step and the dead-time excursion
vrail rail_src 0 {vrail}
rrail rail_src inn 10
vhold sw_a rail_src dc 0
vstep sw_b sw_a pulse(0 0 1u 0.1n 0.1n 1u 2u)
vexcursion sw_c sw_b pulse(0 0 1u 5n 5n 1u 2u)
rsw sw_c inp 10

xdut inp inn clk en out vddd vcore 0 zcd_p
xload out_b out vdd 0 sg13g2_inv_1

.control
* scalars live in the const plot, so they outlast each run's plot
setplot const
let vddv = 0
let vrailv = 0
let vhalf = 0
let bound = 16m
let low = -16m
let high = 16m
let probe = 0
let tries = 0
let tripped = 0
let offset_mv = 0
let resolution_mv = 0
let decision_ns = 0
let trips = 0
let tail_v = 0
let power_uw = 0

op
let vddv = v(vdd)
let vrailv = v(vcore)
let vhalf = vddv/2
destroy all
setplot const

* trip point: bisection on the first decision after the operating point,
* the switch node held below (trip) or above (no trip) the rail by vhold.
* A precharged StrongARM starts every decision from that same state.
while tries < 10
  let probe = (low+high)/2
  alter vhold dc = $&probe
  tran 0.2n 10n 0 0.2n
  meas tran vout find v(out) at=9.5n
  let tripped = vout gt vhalf
  destroy all
  setplot const
  if tripped
    let low = probe
  else
    let high = probe
  end
  let tries = tries+1
end
if low+bound le 0
  echo "error: no trip within 16 mV below the rail"
  quit 1
end
if high-bound ge 0
  echo "error: trips 16 mV above the rail"
  quit 1
end
let offset_mv = 500*(low+high)
let resolution_mv = 1000*(high-low)
echo "offset_mv = $&offset_mv"
echo "resolution_mv = $&resolution_mv"

* decision time, 5 mV past the trip point
let probe = offset_mv/1000-5m
alter vhold dc = $&probe
tran 0.2n 10n 0 0.2n
meas tran tout when v(out)=$&vhalf rise=1
meas tran tclk when v(clk)=$&vhalf rise=1
let decision_ns = 1e9*(tout-tclk)
destroy all
setplot const
echo "decision_ns = $&decision_ns"

* false trips, the switch node 3 mV on the no-trip side: a dead-time
* excursion of 0.8 V for 30 ns with the clock stopped, the clock restarting
* 20 ns or 100 ns after it for two decisions; then three decisions with the
* clock running from the start
let probe = offset_mv/1000+3m
alter vhold dc = $&probe
alter @vexcursion[pulse] = [ 0 0.8 2n 5n 5n 20n 1u ]
alter @vclk[pulse] = [ 0 $&vddv 52n 0.1n 0.1n 4.9n 10n ]
tran 0.2n 70n 0 0.2n
meas tran vout find v(out) at=69.5n
meas tran tail_peak max v(xdut.tail)
let trips = trips + (vout gt vhalf)
let tail_v = tail_peak
destroy all
setplot const

alter @vclk[pulse] = [ 0 $&vddv 132n 0.1n 0.1n 4.9n 10n ]
tran 0.2n 150n 0 0.2n
meas tran vout find v(out) at=149.5n
let trips = trips + (vout gt vhalf)
destroy all
setplot const

alter @vexcursion[pulse] = [ 0 0 1u 5n 5n 1u 2u ]
alter @vclk[pulse] = [ 0 $&vddv 1n 0.1n 0.1n 4.9n 10n ]
tran 0.2n 30n 0 0.2n
meas tran vout find v(out) at=29.5n
meas tran ivdd avg i(vddd) from=1n to=21n
meas tran icore avg i(vcore) from=1n to=21n
let trips = trips + (vout gt vhalf)
let power_uw = -1e6*(vddv*ivdd+vrailv*icore)
destroy all
setplot const
echo "false_trips = $&trips"
echo "tail_v = $&tail_v"
echo "power_uw = $&power_uw"
.endc

.end
