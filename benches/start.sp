* Start from an empty pin and an empty output

* The source steps from 0 V with the pin and the output empty. start_time.py
* reads the time from the step until VOUT is inside the window with the
* converter switching in the expected ratio, and the lowest and highest pin
* on the way.

.include $ROOT/spice/rolling_ratio.spice
.include $ROOT/spice/sense_bank.spice
.include $ROOT/spice/logic_bank.spice
.include $ROOT/spice/power_core.spice

* source sized for the row's input at full load
.param ratio0 = {vin < 1.6 ? 1.5 : vin < 2.4 ? 1 : vin < 3.0 ? 0.6667 : 0.5}
.param iin0 = {ratio0*200u/0.9 + 30u}
.param voc = {min(vin + 1k*iin0, 3.3)}
.param tstep = 1u
.param tstop = {vin < 1.6 ? 620u : 360u}
.csparam stop_time = {tstop}

* Help the solver through the power-up of the rail and the shifter latches,
* whose nodes float while VHI is below a threshold: 1 nS at every node.
.options reltol=1e-3 rshunt=1e9

* always-on rail
vvdd vdd 0 {vdd}

* rectifier stepped from 0 V, 10 nF pin empty
vrect voc 0 pwl(0 0 {tstep} 0 {tstep + 100n} {voc})
rrect voc vin 1k
cpin vin 0 10n

* clock, enable and reference through their source resistance
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
ven ens 0 pwl(0 0 0.2u 0 0.202u {vdd})
ren ens en 100
vref refs 0 0.6
rref refs vref 10k

* output: empty 100 nF, and the LDO load switched on by its power-good at 1.35 V
* The load is test equipment: a sink of 200 uA once VOUT has first reached
* the window, as a tag holds its radio off until its supply is good.
cout vout 0 100n
vone one 0 1
sgood one goodq vout 0 goodswitch
rgood goodq 0 1meg
.model goodswitch sw vt=1.0 vh=0.35 ron=1 roff=1e12
bload vout 0 i = 200u*v(goodq)*tanh(v(vout)/0.1)

xdut vin vout vdd 0 en clk vref rolling_ratio

* stress counted over the whole start
vstage stage 0 1

* test set: time with S1 closed and VOUT over 1.45 V (us)
* The run stops once the converter has switched for about 20 us with the
* output inside the window, or at the stop time.
bdone 0 done i = 1e-3*u(v(vout) - 1.45)*u(v(xdut.vhi) - v(xdut.g1) - v(xdut.vhi)/2)
cdone done 0 1n

.ic v(vin)=0 v(vout)=0 v(xdut.vhi)=0 v(xdut.t1)=0 v(xdut.b1)=0 v(xdut.t2)=0 v(xdut.b2)=0

.control
set num_threads=1
save v(voc) v(vin) v(vout) v(xdut.vhi) v(xdut.r0) v(xdut.r1) v(vdd) v(stage) v(done)
+ v(xdut.t1) v(xdut.b1) v(xdut.t2) v(xdut.b2) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
+ v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.xcore.gb5)
stop when v(done) > 10
tran 20n $&stop_time

* record for the start time and the device stress
set wr_singlescale
set wr_vecnames
wrdata start.txt v(voc) v(vin) v(vout) v(xdut.vhi) v(xdut.r0) v(xdut.r1) v(vdd) v(stage)
+ v(xdut.t1) v(xdut.b1) v(xdut.t2) v(xdut.b2) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
+ v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.xcore.gb5)
.endc
.end
