* Gate-drive rail and wells in sleep while the pin moves

* The converter runs at its balance, EN falls at 9 us and the source then
* moves so that the pin ends past VOUT. From 0.5 us after EN falls, the margin
* is VHI less max(VIN, VOUT), and the forward bias is the highest of VIN,
* VOUT and the four plates less VHI, which the PMOS wells follow.

.include $ROOT/spice/rolling_ratio.spice
.include $ROOT/spice/sense_bank.spice
.include $ROOT/spice/logic_bank.spice
.include $ROOT/spice/power_core.spice

* A relative tolerance of 1e-3 in place of the configuration's 1e-4, as in
* the converter bench, for the switching before the sleep. A truncation
* factor of 1 keeps the steps short into the isolated well's junction,
* where case 1 at typical stopped on timestep too small at 43.2 us.
.options reltol=1e-3 trtol=1

* KLU solves the extracted core's matrix about 15 % faster, same figures
.options klu

* case 1: 1/2 at 3.2 V, pin falls below VOUT in sleep
* case 2: 3/2 at 1.3 V, pin rises above VOUT in sleep
.param case = 1
.param vrun = {case == 1 ? 3.2 : 1.3}
.param vsleep = {case == 1 ? 1.3 : 2.2}
.param ratio0 = {case == 1 ? 0.5 : 1.5}
.param rout0 = {case == 1 ? 200 : 500}
.param vcap0 = {vrun/2}
.param vout0 = {ratio0*vrun - 200u*rout0}
.param iin0 = {ratio0*200u/0.9 + 30u}
.param code0 = {case == 1 ? 3 : 0}
.csparam code_run = {code0}
.csparam side = {case == 1 ? -1 : 1}

* always-on rail
vvdd vdd 0 {vdd}

* rectifier: running level, then a slow move while asleep; the pin
* lags the source by 1 kohm times 10 nF and is past VOUT by the end
vrect voc 0 pwl(0 {vrun + 1k*iin0} 8u {vrun + 1k*iin0} 9u {vrun} 11u {vrun} 31u {vsleep})
rrect voc vin 1k
cpin vin 0 10n

* clock, enable and reference; enable falls at 9 us
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
ven ens 0 pwl(0 0 0.2u 0 0.202u {vdd} 9u {vdd} 9.002u 0)
ren ens en 100
vref refs 0 0.6
rref refs vref 10k

* output: 100 nF at balance; the LDO draws nothing while the tag sleeps
* The load follows EN. A current source behind an open switch would still
* draw its current through the switch's off resistance.
cout vout 0 100n
bload vout 0 i = 200u*min(max(v(en)/{vdd}, 0), 1)

xdut vin vout vdd 0 en clk vref rolling_ratio

.ic v(vin)={vrun} v(xdut.vhi)={max(vrun, vout0)} v(vout)={vout0} v(xdut.t1)={vcap0} v(xdut.b1)=0
+ v(xdut.t2)={vcap0} v(xdut.b2)=0

.control
set num_threads=1
save v(vin) v(vout) v(vdd) v(xdut.vhi) v(xdut.t1) v(xdut.t2) v(xdut.b1) v(xdut.b2) v(xdut.r0) v(xdut.r1)
tran 20n 70u

* rail against the higher of VIN and VOUT, and the highest p+ terminal over the wells
let top = v(vin)*(v(vin) ge v(vout)) + v(vout)*(v(vout) gt v(vin))
let margin = v(xdut.vhi) - top
let terminal = top
let terminal = terminal*(terminal ge v(xdut.t1)) + v(xdut.t1)*(v(xdut.t1) gt terminal)
let terminal = terminal*(terminal ge v(xdut.t2)) + v(xdut.t2)*(v(xdut.t2) gt terminal)
let terminal = terminal*(terminal ge v(xdut.b1)) + v(xdut.b1)*(v(xdut.b1) gt terminal)
let terminal = terminal*(terminal ge v(xdut.b2)) + v(xdut.b2)*(v(xdut.b2) gt terminal)
let forward = terminal - v(xdut.vhi)
meas tran margin_low min margin from=9.5u to=70u
meas tran forward_high max forward from=9.5u to=70u
meas tran vin_end find v(vin) at=69.9u
meas tran vout_end find v(vout) at=69.9u
meas tran r0_run find v(xdut.r0) at=8.9u
meas tran r1_run find v(xdut.r1) at=8.9u
meas tran vdd_run find v(vdd) at=8.9u

* figures only in the named state: the ratio before sleep, the pin past VOUT at the end
let code = (r0_run gt vdd_run/2) + 2*(r1_run gt vdd_run/2)
let apart = $&side*(vin_end - vout_end)
if (code = $&code_run) & (apart > 0.1)
  let sleep_margin_mv = 1000*margin_low
  let well_forward_mv = 1000*forward_high
  print sleep_margin_mv well_forward_mv
else
  echo sleep: not in the named state, no figures
  print code apart
end
.endc
.end
