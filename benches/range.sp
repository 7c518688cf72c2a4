* Output and efficiency at one hold beside a trip, settled from two output levels

* As the converter bench, at one hold beside a trip. The pin wakes outside
* the hysteresis and then moves into it, so the ratio is the one that the
* input's direction gives. vout_min and vout_max add the worst ripple below and
* above the period average to the settled output.

.include $ROOT/spice/rolling_ratio.spice
.include $ROOT/spice/sense_bank.spice
.include $ROOT/spice/logic_bank.spice
.include $ROOT/spice/power_core.spice

* Tolerances as in the converter bench, which gives the reasons: reltol 1e-3
* for a run of a few CPU minutes, trtol 1 against stalls at the phase edges.
.options reltol=1e-3 trtol=1

* KLU solves the extracted core's matrix about 15 % faster, same figures
.options klu

* hold: pin target, ratio code and the level the logic wakes at
* A comparator wakes with either tap, so a pin inside the hysteresis can wake
* in either ratio. Holds 1, 7 and 8 wake above the rising trip and then lower
* the source into the hysteresis, so that the logic holds the lower ratio;
* holds 3, 4 and 5 wake 40 mV below the falling trip and raise it.
.param hold = 1
.param target0 = {hold == 1 ? 2.985 : hold == 2 ? 1.2 : hold == 3 ? 1.58 : hold == 4 ? 2.38
+ : hold == 5 ? 2.98 : hold == 6 ? 3.3 : hold == 7 ? 2.38 : 1.58}
.param code0 = {hold == 1 ? 3 : hold <= 3 ? 0 : hold == 4 ? 1 : hold == 5 ? 2 : hold == 6 ? 3
+ : hold == 7 ? 2 : 1}
.param approach = {hold == 1 ? 3.06 : hold == 7 ? 2.46 : hold == 8 ? 1.66 : hold == 3 ? 1.52
+ : hold == 4 ? 2.32 : hold == 5 ? 2.92 : target0}

* ratio, output resistance and start voltages
.param ratio0 = {code0 == 0 ? 1.5 : code0 == 1 ? 1 : code0 == 2 ? 2/3 : 0.5}
.param rout0 = {code0 == 0 ? 520 : code0 == 1 ? 25 : code0 == 2 ? 280 : 200}
.param vout0 = {ratio0*approach - iload*rout0}
.param vcap0 = {code0 == 0 ? approach/2 : code0 == 1 ? approach : code0 == 2 ? approach/3 : approach/2}
.param vstart = {vout0 < approach ? vout0 : approach}
.param iprior = {ratio0*iload/0.9 + 30u}

* test-set timing (us)
.param wake = 4.5
.param clamp_to = 5.6
* The trim averages one period only, from 4.75 us, because the first period
* after the clamps let go carries the flying capacitors' settling: at
* slow_cold it drew 198 uA against 122 uA after it, which set the pin 27 mV
* above its target at hold 1.
.param trim_from = 6.75
.param trim_to = 7.75
.param preset_from = 8
.param preset_to = 9
.param win1 = 10.75
.param step_at = 16
.param win2 = 18.75
.param periods = 5
* output step away from the nearer trip
.param step_v = {hold == 1 || hold == 7 || hold == 8 ? 0.06 : -0.06}
.csparam tstop = {(win2 + periods + 0.05)*1u}

* always-on rail
vvdd vdd 0 {vdd}

* rectifier: open-circuit voltage behind 1 kohm, 10 nF at the pin
vtarget target 0 pwl(0 {approach} {preset_from*1u} {approach} {preset_to*1u} {target0})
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
* so the windows see a plain 1 kohm source.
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
brect voc 0 v = v(target) + (1 - v(trimmed))*{1k*iprior}*v(woken) + v(trimmed)*v(trimin)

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

* test set: the output preset moves to its estimated balance at the hold
* The estimate takes the output resistance from the trim periods, where the pin,
* the output and the net output current are known. The source moves to the hold
* target meanwhile.
brout rout 0 v = min(max(({ratio0}*v(trimpin) - v(trimout))/max(v(trimcout)/1000 + {iload}, 20e-6), 0), 2000)
bpreset vout 0 i = v(holding)*(v(vout) - (1 - v(late))*v(startlevel) - v(late)*({ratio0}*{target0} - {iload}*v(rout)))/2

* test set: a charge step on the output between the windows
istep vout 0 pwl(0 0 {step_at*1u} 0 {step_at*1u + 10n} {-step_v*100n/0.5u}
+ {step_at*1u + 0.5u} {-step_v*100n/0.5u} {step_at*1u + 0.51u} 0)

* wake, windows and expected ratio code for the measurement
vstage stage 0 pwl(0 0 {wake*1u} 0 {wake*1u + 1n} 1)
vwindow window 0 pwl(0 0 {win1*1u} 0 {win1*1u + 1n} 1 {(win1 + periods)*1u} 1
+ {(win1 + periods)*1u + 1n} 0 {win2*1u} 0 {win2*1u + 1n} 2 {(win2 + periods)*1u} 2
+ {(win2 + periods)*1u + 1n} 0)
vexpect expect 0 {code0}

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

save v(vin) v(vout) v(vdd) i(vsense) i(vvdd) i(vload) i(vcout) v(xdut.vhi)
+ v(xdut.t1) v(xdut.b1) v(xdut.t2) v(xdut.b2) v(xdut.r0) v(xdut.r1)
+ v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8)
+ v(xdut.g9) v(xdut.g10) v(xdut.g11) v($gbnet) v(stage) v(window) v(target) v(expect) v(voc) v(rout)
tran 20n $&tstop

* record for the measurement scripts
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vin) v(vout) v(vdd) i(vsense) i(vvdd) i(vload) i(vcout) v(xdut.vhi)
+ v(xdut.t1) v(xdut.b1) v(xdut.t2) v(xdut.b2) v(xdut.r0) v(xdut.r1)
+ v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8)
+ v(xdut.g9) v(xdut.g10) v(xdut.g11) v($gbnet) v(stage) v(window) v(target) v(expect) v(voc) v(rout)
.endc
.end
