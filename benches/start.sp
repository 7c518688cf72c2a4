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

* end of the run
* A start ends in the first ratio that is right for the pin, which can be a
* higher ratio than the source's own while the precharge sags the pin. With
* full = 1 the run goes on until the converter switches in the source's own
* ratio, through the change and its guard, with its output settled.
.param full = 0
.param own_code = {vin < 1.6 ? 0 : vin < 2.4 ? 1 : vin < 3.0 ? 2 : 3}
.param own0 = {own_code == 1 || own_code == 3 ? 1 : 0}
.param own1 = {own_code >= 2 ? 1 : 0}
.param full_run = {full > 0.5 ? 1 : 0}
.param tstop = {full_run ? 1600u : vin < 1.6 ? 620u : 360u}
.csparam stop_time = {tstop}

* Help the solver through the power-up of the rail and the shifter latches,
* whose nodes float while VHI is below a threshold: 1 nS at every node.
.options reltol=1e-3 rshunt=1e9

* KLU solves the extracted core's matrix about 15 % faster, same figures
.options klu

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

* the source's own ratio code and the kind of run, for start_time.py
vown own 0 {own_code}
vfull full 0 {full_run}

* test set: time switching with VOUT inside the window (us)
* The start time is read where the output enters the window, so the run stops
* once the converter has switched for 10 us from there, or at the stop time.
* start_time.py checks that S1 closes and the output still rises at the end
* with the load on. A PMOS switch is closed with its gate below half of VHI,
* an NMOS switch with its gate above it, and S5 with its gate 0.5 V over B1,
* once VHI is over 1 V.
bclosed closed 0 v = min(1, u(v(xdut.vhi)/2 - v(xdut.g1)) + u(v(xdut.vhi)/2 - v(xdut.g2))
+ + u(v(xdut.vhi)/2 - v(xdut.g3)) + u(v(xdut.vhi)/2 - v(xdut.g4)) + u(v(xdut.g5) - v(xdut.b1) - 0.5)
+ + u(v(xdut.vhi)/2 - v(xdut.g6)) + u(v(xdut.vhi)/2 - v(xdut.g7)) + u(v(xdut.g8) - v(xdut.vhi)/2)
+ + u(v(xdut.g9) - v(xdut.vhi)/2) + u(v(xdut.vhi)/2 - v(xdut.g10)) + u(v(xdut.vhi)/2 - v(xdut.g11)))
+ *u(v(xdut.vhi) - 1)

* test set: a full run counts only in the source's own ratio with the output settled
* The output counts as settled while its slope would carry under 5 % of the
* load into 100 nF (100 V/s). The slope is the difference of two 5 us
* low-pass stages over their lag, which keeps the switching ripple out. A run
* that leaves the own ratio again after switching in it stops 2 us later,
* since its figure can no longer be read.
bownnow ownnow 0 v = ({own0}*u(v(xdut.r0) - ({vdd/2})) + ({1 - own0})*u(({vdd/2}) - v(xdut.r0)))
+ *({own1}*u(v(xdut.r1) - ({vdd/2})) + ({1 - own1})*u(({vdd/2}) - v(xdut.r1)))
bvcopy vcopy 0 v = v(vout)
rlag1 vcopy vlag1 5k
clag1 vlag1 0 1n
blag1 lag1 0 v = v(vlag1)
rlag2 lag1 vlag2 5k
clag2 vlag2 0 1n
bsettled settled 0 v = u(100 - abs(v(vlag1) - v(vlag2))/5u)
breached 0 reached i = 1e-3*{full_run}*v(ownnow)*v(closed)
creached reached 0 1n
bleft 0 left i = 1e-3*u(v(reached) - 0.5)*(1 - v(ownnow))
cleft left 0 1n
bdone 0 done i = 1e-3*u(v(vout) - 1.35)*v(closed)*({1 - full_run} + {full_run}*v(ownnow)*v(settled))
cdone done 0 1n

.ic v(vin)=0 v(vout)=0 v(xdut.vhi)=0 v(xdut.t1)=0 v(xdut.b1)=0 v(xdut.t2)=0 v(xdut.b2)=0

.control
set num_threads=1
save v(voc) v(vin) v(vout) v(xdut.vhi) v(xdut.r0) v(xdut.r1) v(vdd) v(stage) v(done) v(left) v(own) v(full)
+ v(xdut.t1) v(xdut.b1) v(xdut.t2) v(xdut.b2) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
+ v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.xcore.gb5)
stop when v(done) > 10
stop when v(left) > 2

* A step limit of 250 ns in place of the 20 ns print step lets the long quiet
* stretches before the first switching period take their steps from the
* tolerances. At slow_cold and 1.2 V the first 100 us took 3558 in place of
* 7632 time points and 48 in place of 73 CPU seconds, with the same pin and
* output to the millivolt.
tran 20n $&stop_time 0 250n

* record for the start time and the device stress
set wr_singlescale
set wr_vecnames
wrdata start.txt v(voc) v(vin) v(vout) v(xdut.vhi) v(xdut.r0) v(xdut.r1) v(vdd) v(stage) v(own) v(full)
+ v(xdut.t1) v(xdut.b1) v(xdut.t2) v(xdut.b2) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
+ v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.xcore.gb5)
.endc
.end
