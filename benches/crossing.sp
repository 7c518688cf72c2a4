* One trip crossing with the whole converter running

* The converter wakes outside the hysteresis and settles on one side of a
* trip, then the source steps across it. crossing.py counts the ratio changes
* and reads the highest and lowest pin, output and VHI, and the least margin
* of VHI over the higher of VIN and VOUT, from the step to the end of the run,
* which comes once the converter has switched in the new ratio for 10 us.

.include $ROOT/spice/rolling_ratio.spice
.include $ROOT/spice/sense_bank.spice
.include $ROOT/spice/logic_bank.spice
.include $ROOT/spice/power_core.spice

* Tolerances as in the converter bench, which gives the reasons: reltol 1e-3
* for a run of a few CPU minutes, trtol 1 against stalls at the phase edges.
.options reltol=1e-3 trtol=1

* KLU solves the extracted core's matrix about 15 % faster, same figures
.options klu

* crossing: start pin, old and new ratio codes, wake level and source step
* A comparator wakes with either tap, so a pin inside the hysteresis can wake
* in either ratio: at slow_hot a wake at 1.585 V chose ratio 1. Every crossing
* therefore wakes outside the hysteresis and moves the source into it.
* Crossings 1 to 3 wake 40 mV below their falling trip and start 30 mV below
* their rising trip. Crossings 4 to 6 wake 60 mV above their rising trip and
* start 15 mV above their falling trip. The step leaves the pin 100 mV beyond the trip while the old
* ratio's current is still drawn. In ratio 1 the pin drives the 100 nF output and
* moves about 1 mV/us for each 100 mV of step, so crossings 2 and 6 step 300 mV.
.param cross = 1
.param start0 = {cross == 1 ? 1.57 : cross == 2 ? 2.37 : cross == 3 ? 2.97 : cross == 4 ? 2.975
+ : cross == 5 ? 2.375 : 1.575}
.param code0 = {cross == 1 ? 0 : cross == 2 ? 1 : cross == 3 ? 2 : cross == 4 ? 3 : cross == 5 ? 2 : 1}
.param code1 = {cross == 1 ? 1 : cross == 2 ? 2 : cross == 3 ? 3 : cross == 4 ? 2 : cross == 5 ? 1 : 0}
.param old0 = {code0 == 1 || code0 == 3 ? 1 : 0}
.param old1 = {code0 >= 2 ? 1 : 0}
.param new0 = {code1 == 1 || code1 == 3 ? 1 : 0}
.param new1 = {code1 >= 2 ? 1 : 0}
.param approach = {cross == 1 ? 1.52 : cross == 2 ? 2.32 : cross == 3 ? 2.92 : cross == 4 ? 3.06
+ : cross == 5 ? 2.46 : 1.66}
.param trip = {cross == 1 ? 1.6 : cross == 2 ? 2.4 : cross == 3 ? 3.0 : cross == 4 ? 2.96
+ : cross == 5 ? 2.36 : 1.56}
.param step_v = {cross == 2 ? 0.3 : cross == 6 ? -0.3 : cross <= 3 ? trip + 0.1 - start0 : trip - 0.1 - start0}

* ratio, output resistance and start voltages
.param ratio0 = {code0 == 0 ? 1.5 : code0 == 1 ? 1 : code0 == 2 ? 2/3 : 0.5}
.param rout0 = {code0 == 0 ? 520 : code0 == 1 ? 25 : code0 == 2 ? 280 : 200}
.param vout0 = {ratio0*approach - iload*rout0}
.param vcap0 = {code0 == 0 ? approach/2 : code0 == 1 ? approach : code0 == 2 ? approach/3 : approach/2}
.param vstart = {vout0 < approach ? vout0 : approach}
.param iprior = {ratio0*iload/0.9 + 30u}

* test-set timing (us)
* Crossings 1 to 3 change to a lower ratio, after which every switch stays open
* until the output has fallen below the new ratio times the pin. Crossings 4 to 6
* change to a higher ratio, which precharges first where the output is below 0.8
* times the new ratio times the pin. Every crossing therefore runs on until the
* converter has switched for 10 us in the new ratio.
.param wake = 4.5
.param clamp_to = 5.6
.param trim_from = 5.75
.param trim_to = 7.75
.param preset_from = 8
.param preset_to = 9
.param step_at = 11.25
.param after = 10
.csparam tstop = {(step_at + 400)*1u}
.csparam busy_limit = {after}

* always-on rail
vvdd vdd 0 {vdd}

* rectifier: open-circuit voltage behind 1 kohm, 10 nF at the pin
vtarget target 0 pwl(0 {approach} {preset_from*1u} {approach} {preset_to*1u} {start0}
+ {step_at*1u} {start0} {step_at*1u + 50n} {start0 + step_v})
rrect voc vin 1k
cpin vin 0 10n
vsense vin vin_ip 0

* clock, enable and reference through their source resistance
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
ven ens 0 pwl(0 0 0.2u 0 0.202u {vdd})
ren ens en 100
vref refs 0 0.6
rref refs vref 10k

* output: 100 nF and the load
vcout vout coutn 0
cout coutn 0 100n
vload vout vload 0
iload vload 0 {iload}

xdut vin_ip vout vdd 0 en clk vref rolling_ratio

* test set: source trim
* The open-circuit voltage is the pin target plus 1 kohm times the input current:
* a prior estimate from the wake, then the average over the trim periods less the
* ratio's share of the output capacitor current. It stays constant from then on,
* apart from the step, so the crossing sees a plain 1 kohm source.
hin iin 0 vsense 1k
hcout icout 0 vcout 1k
vwoken woken 0 pwl(0 0 {wake*1u - 0.1u} 0 {wake*1u + 0.1u} 1)
vtrimming trimming 0 pwl(0 0 {trim_from*1u} 0 {trim_from*1u + 10n} 1 {trim_to*1u} 1 {trim_to*1u + 10n} 0)
vtrimmed trimmed 0 pwl(0 0 {trim_to*1u + 10n} 0 {trim_to*1u + 0.11u} 1)
btrimin 0 trimin i = 1e-9*v(trimming)*(v(iin) - {ratio0}*v(icout))/({(trim_to - trim_from)*1u})
ctrimin trimin 0 1n
btrimpin 0 trimpin i = 1e-9*v(trimming)*v(vin)/({(trim_to - trim_from)*1u})
ctrimpin trimpin 0 1n
btrimout 0 trimout i = 1e-9*v(trimming)*v(vout)/({(trim_to - trim_from)*1u})
ctrimout trimout 0 1n
btrimcout 0 trimcout i = 1e-9*v(trimming)*v(icout)/({(trim_to - trim_from)*1u})
ctrimcout trimcout 0 1n
* The open-circuit voltage is never set above 3.3 V.
brect voc 0 v = min(v(target) + (1 - v(trimmed))*{1k*iprior}*v(woken) + v(trimmed)*v(trimin), 3.3)

* test set: 2 ohm clamps on the pin and the output
* Both clamps hold the pin on its wake level and the output near its balance until
* the first cycles have charged the flying capacitors. Until the wake, VHI sits on
* VIN and the output is held no higher than the input, because an output above the
* input leaks into the pin through the PMOS wells, enough to move the first sample.
* Ideal switches here stopped the transient on timestep too small.
vholding holding 0 pwl(0 1 {clamp_to*1u} 1 {clamp_to*1u + 0.1u} 0 {preset_from*1u} 0
+ {preset_from*1u + 10n} 1 {preset_to*1u} 1 {preset_to*1u + 0.1u} 0)
vlate late 0 pwl(0 0 {preset_from*1u - 0.5u} 0 {preset_from*1u - 0.4u} 1)
vstartlevel startlevel 0 pwl(0 {vstart} {wake*1u} {vstart} {wake*1u + 0.2u} {vout0})
bpin vin 0 i = v(holding)*(v(vin) - v(target))/2

* test set: the output preset moves to its estimated balance at the start
* The estimate takes the output resistance from the trim periods, where the pin,
* the output and the net output current are known. The source moves to the start
* level meanwhile.
brout rout 0 v = min(max(({ratio0}*v(trimpin) - v(trimout))/max(v(trimcout)/1000 + {iload}, 20e-6), 0), 2000)
bpreset vout 0 i = v(holding)*(v(vout) - (1 - v(late))*v(startlevel) - v(late)*({ratio0}*{start0} - {iload}*v(rout)))/2

* stages and expected ratio codes for the measurement
vstage stage 0 pwl(0 0 {wake*1u} 0 {wake*1u + 1n} 1 {step_at*1u} 1 {step_at*1u + 1n} 2)
vexpect expect 0 pwl(0 {code0} {step_at*1u} {code0} {step_at*1u + 1n} {code1})

* test set: time spent in a new ratio code after the step, and switching in it (us)
* A PMOS switch is closed with its gate below half of VHI, an NMOS switch with its
* gate above it, and S5 with its gate 0.5 V over B1.
bnew new 0 v = u(v(stage) - 1.5)*({new0}*u(v(xdut.r0) - ({vdd/2})) + ({1 - new0})*u(({vdd/2}) - v(xdut.r0)))
+ *({new1}*u(v(xdut.r1) - ({vdd/2})) + ({1 - new1})*u(({vdd/2}) - v(xdut.r1)))
bold old 0 v = ({old0}*u(v(xdut.r0) - ({vdd/2})) + ({1 - old0})*u(({vdd/2}) - v(xdut.r0)))
+ *({old1}*u(v(xdut.r1) - ({vdd/2})) + ({1 - old1})*u(({vdd/2}) - v(xdut.r1)))
bclosed closed 0 v = min(1, u(v(xdut.vhi)/2 - v(xdut.g1)) + u(v(xdut.vhi)/2 - v(xdut.g2))
+ + u(v(xdut.vhi)/2 - v(xdut.g3)) + u(v(xdut.vhi)/2 - v(xdut.g4)) + u(v(xdut.g5) - v(xdut.b1) - 0.5)
+ + u(v(xdut.vhi)/2 - v(xdut.g6)) + u(v(xdut.vhi)/2 - v(xdut.g7)) + u(v(xdut.g8) - v(xdut.vhi)/2)
+ + u(v(xdut.g9) - v(xdut.vhi)/2) + u(v(xdut.vhi)/2 - v(xdut.g10)) + u(v(xdut.vhi)/2 - v(xdut.g11)))
bchanged 0 changed i = 1e-3*u(v(stage) - 1.5)*(1 - v(old))
cchanged changed 0 1n
bbusy 0 busy i = 1e-3*v(new)*v(closed)
cbusy busy 0 1n

* sleep state
* The operating point is solved with EN low from the pin, the output, VHI and the
* flying capacitors. It failed at some corners and inputs until every node got a
* 1 pA/V shunt. A start from 0 V instead leaves the sensing in a state that a long
* sleep never has.
.options rshunt=1e12
.ic v(vin)={approach} v(xdut.vhi)={approach} v(vout)={vstart} v(coutn)={vstart}
+ v(xdut.t1)={vcap0} v(xdut.b1)=0 v(xdut.t2)={vcap0} v(xdut.b2)=0

.control
set num_threads=1

* inner gate of the S5 gate shifter
set gbnet = xdut.xcore.gb5

save v(vin) v(vout) v(vdd) v(xdut.vhi) v(xdut.t1) v(xdut.b1) v(xdut.t2) v(xdut.b2)
+ v(xdut.r0) v(xdut.r1) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6)
+ v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v($gbnet) v(stage) v(expect) v(voc)
+ v(changed) v(busy)
stop when v(busy) > $&busy_limit

* The step is capped at 100 ns for the guard, where nothing switches. With a
* 250 ns cap crossing 2 at slow_hot once stopped on timestep too small at S5's
* p-well junction, at the first phase edge after its 250 us guard.
tran 20n $&tstop 0 100n

* record for the measurement scripts
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vin) v(vout) v(vdd) v(xdut.vhi) v(xdut.t1) v(xdut.b1) v(xdut.t2) v(xdut.b2)
+ v(xdut.r0) v(xdut.r1) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6)
+ v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v($gbnet) v(stage) v(expect) v(voc)
+ v(changed) v(busy)
.endc
.end
