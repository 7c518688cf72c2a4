* Wake-up from enable, EN just after and just before a clock edge

.include $ROOT/spice/rolling_ratio.spice
.include $ROOT/spice/sense_bank.spice
.include $ROOT/spice/logic_bank.spice
.include $ROOT/spice/drive_bank.spice

* expected ratio code and start voltages
.param code0 = {vin < 1.6 ? 0 : vin < 2.4 ? 1 : vin < 3.0 ? 2 : 3}
.param ratio0 = {vin < 1.6 ? 1.5 : vin < 2.4 ? 1 : vin < 3.0 ? 0.6667 : 0.5}
.param vcap0 = {vin < 1.6 ? vin/2 : vin < 2.4 ? vin : vin < 3.0 ? vin/3 : vin/2}
.param vout0 = {ratio0*vin}
.param ten = 2.005u

* always-on rail
vvdd vdd 0 {vdd}

* rectifier: open-circuit voltage behind 1 kohm, 10 nF at the pin
vrect voc 0 {vin}
rrect voc vin 1k
cpin vin 0 10n

* clock rising at every whole microsecond, enable stepped near an edge
vclk clks 0 pulse(0 {vdd} 0.999u 2n 2n 498n 1u)
rclk clks clk 100
ven ens 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
ren ens en 100
vref refs 0 0.6
rref refs vref 10k

* expected code as a node for the measurements
vcode code 0 {code0}

* output: 100 nF, precharged, and the load
cout vout 0 100n
iload vout 0 200u

xdut vin vout vdd 0 en clk vref rolling_ratio

.ic v(vin)={vin} v(xdut.vhi)={vin} v(vout)={vout0} v(xdut.t1)={vcap0} v(xdut.b1)=0 v(xdut.t2)={vcap0} v(xdut.b2)=0


.control
set num_threads=1
save v(en) v(vdd) v(code) v(xdut.vrefb) v(xdut.vhi) v(xdut.g1) v(xdut.r0) v(xdut.r1)
let worst = 0
let settle = 0

* run EN 5 ns after an edge, then 5 ns before one
foreach tenable 2.005e-6 1.995e-6
  alterparam ten = $tenable
  reset
  tran 20n 9u uic
  meas tran t_en when v(en)=0.6 rise=1
  meas tran vdd_now find v(vdd) at=8u
  let b0 = v(xdut.r0) gt vdd_now/2
  let b1 = v(xdut.r1) gt vdd_now/2
  let right = (b0 + 2*b1) eq v(code)
  let s1on = right*((v(xdut.vhi) - v(xdut.g1)) gt v(xdut.vhi)/2)
  meas tran t_awake when s1on=0.5 rise=1
  meas tran vrefb_end find v(xdut.vrefb) at=8.5u
  let err = abs(v(xdut.vrefb) - vrefb_end)
  meas tran t_ref when err=1m fall=last
  let wake = (t_awake - t_en)*1e6
  let refset = (t_ref - t_en)*1e6
  if wake gt worst
    let worst = wake
  end
  if refset gt settle
    let settle = refset
  end
end
let wake_us = worst
let ref_settle_us = settle
print wake_us ref_settle_us
.endc
.end
