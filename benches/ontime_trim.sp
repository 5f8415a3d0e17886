ontime trim range, steps and reset

.param code=0 tstop=9u
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecouple vdd 0 100n

* run and trim through kit buffers
vrun run_in 0 pwl(0 0 2u 0 2.001u {vdd} {tstop} {vdd} {tstop+1n} 0)
rrun run_in run_r 50
xrun run run_r vdd 0 sg13g2_buf_1
vt3 t3x 0 {vdd*floor(code/8)}
vt2 t2x 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1x 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0x 0 {vdd*(code-2*floor(code/2))}
xtrim3 trim3 t3x vdd 0 sg13g2_buf_1
xtrim2 trim2 t2x vdd 0 sg13g2_buf_1
xtrim1 trim1 t1x vdd 0 sg13g2_buf_1
xtrim0 trim0 t0x vdd 0 sg13g2_buf_1

* bias loads and done load
xring_load ibias_ro ibias_ro 0 0 sg13_lv_nmos w=2u l=1u
xpol_load ibias_pol ibias_pol 0 0 sg13_lv_nmos w=1u l=1u
xdone_load done_b done vdd 0 sg13g2_buf_1

xdut run done trim3 trim2 trim1 trim0 vdd 0 ibias_ro ibias_pol ontime

.option method=gear

.control
set noaskquit

* reset at the corner itself, code 0 has the largest capacitor
alterparam code = 0
alterparam tstop = 9u
reset
tran 2n 9.2u
meas tran trun when v(run)=0.6 rise=1
meas tran tdone when v(done)=0.6 rise=1
meas tran supply_current avg i(vsupply) from=1.5u to=1.9u
let idle_ua = -supply_current * 1e6
let tnext = tdone + 40n
let tend = tnext + 200n
let tbegin = tnext - 100n
alterparam tstop = $&tnext
reset
tran 0.2n $&tend $&tbegin
meas tran tfall when v(run)=0.6 fall=1
meas tran tclear when v(xdut.ramp)=1m fall=1
let reset_ns = (tclear - tfall) * 1e9
echo "reset_ns = $&reset_ns"

* highest current at code 15
alterparam code = 15
reset
tran 2n 1.9u
meas tran supply_current avg i(vsupply) from=1.5u to=1.9u
let current_ua = -supply_current * 1e6
echo "current_ua = $&current_ua"

* codes at 27 C and 1.2 V
* The converter's search measures at M1's gate, about 25 ns after done, so
* the block's target is 4.175 us.
alterparam vdd = 1.2
alterparam tstop = 9u
option temp = 27
set best = -1
set best_error = 1
set previous = 0
set step_max = 0
set step_min = 100
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $step
  reset
  tran 2n 9.2u
  meas tran trun when v(run)=0.6 rise=1
  meas tran tdone when v(done)=0.6 rise=1
  let ton = tdone - trun
  let ton_us = ton * 1e6
  echo "code $step ton $&ton_us us"
  let error = abs(ton - 4.175e-6)
  if error < $best_error
    set best_error = "$&error"
    set best = $step
    set best_ton = "$&ton_us"
  end
  if $previous > 0
    let step_pct = 100 * ($previous / ton - 1)
    if step_pct > $step_max
      set step_max = "$&step_pct"
    end
    if step_pct < $step_min
      set step_min = "$&step_pct"
    end
  end
  set previous = "$&ton"
end
echo "trim_code = $best"
echo "trim_ton_us = $best_ton"
echo "step_max_pct = $step_max"
echo "step_min_pct = $step_min"
.endc
.end
