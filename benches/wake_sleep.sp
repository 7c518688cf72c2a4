* Wake after a long sleep with the pin at its open-circuit level

* The converter settles just below a rising trip, sleeps for 60 us while
* the pin rises to the source's open-circuit level above that trip, and
* wakes 5 ns after a falling clock edge, the latest phase of EN. Case 4
* settles in 2/3 just above the falling 2.36 V trip instead, and the source
* falls below it while the tag sleeps. Case 5 settles in 3/2 from a source
* of 1.615 V, above the 1.6 V trip but below the level at which ratio 1
* holds its loaded pin, so 3/2 is the only right ratio after the sleep.
* The LDO draws nothing in sleep. wake_sleep.py reads the pin, the output
* and the rail from the wake on.

.include $ROOT/spice/rolling_ratio.spice
.include $ROOT/spice/sense_bank.spice
.include $ROOT/spice/logic_bank.spice
.include $ROOT/spice/power_core.spice

* Tolerances as in the converter bench, which gives the reasons: reltol 1e-3
* for a run of a few CPU minutes, trtol 1 against stalls at the phase edges.
.options reltol=1e-3 trtol=1

* KLU solves the extracted core's matrix about 15 % faster, same figures
.options klu

* trip: 1 to 3 settle 30 mV below the 1.6, 2.4 and 3.0 V rising trips,
* 4 settles 15 mV above the falling 2.36 V trip and the source falls to
* 2.30 V in sleep. With no load the input current is the quiescent one, so
* the pin settles 12 mV below its trip to end above it in sleep. 5 holds
* the source at 1.615 V, and the pin settles where 3/2 loads it.
.param trip = 1
.param code0 = {trip == 1 ? 0 : trip == 2 ? 1 : trip == 5 ? 0 : 2}
.param level = {trip == 1 ? 1.6 : trip == 2 ? 2.4 : trip == 3 ? 3.0 : trip == 5 ? 1.6 : 2.36}
.param start0 = {trip == 4 ? level + 0.015 : iload > 0 ? level - 0.03 : level - 0.012}
.param approach = {trip == 1 ? 1.52 : trip == 2 ? 2.32 : trip == 3 ? 2.92 : trip == 5 ? 1.30 : 2.46}
.param fallen = 2.30
.param held = 1.615
.param fixed = {trip == 5 ? 1 : 0}
.param start_level = {trip == 5 ? 0 : start0}
.csparam trip_level = {level}
.csparam rising = {trip == 4 ? 0 : 1}
.csparam code_before = {code0}
.csparam source_held = {trip == 5 ? held : 0}

* Ratio that holds the loaded pin after the sleep, where only one does: in
* case 4 ratio 1 loads the fallen source to about 2.09 V and 2/3 to about
* 2.15 V, both in ratio 1's band, and in case 5 only 3/2 loads the pin
* under 1.56 V. In cases 1 to 3 the old ratio's loaded pin lies inside the
* hysteresis band, so either neighbour is right.
.csparam right_code = {trip == 4 ? 1 : trip == 5 ? 0 : -1}

* ratio, output resistance and start voltages
.param ratio0 = {code0 == 0 ? 1.5 : code0 == 1 ? 1 : 2/3}
.param rout0 = {code0 == 0 ? 520 : code0 == 1 ? 25 : 280}
.param vout0 = {ratio0*approach - iload*rout0}
.param vcap0 = {code0 == 0 ? approach/2 : code0 == 1 ? approach : approach/3}
.param vstart = {vout0 < approach ? vout0 : approach}
.param iprior = {ratio0*iload/0.9 + 30u}

* test-set timing (us)
.param wake = 4.5
.param clamp_to = 5.6
.param trim_from = 5.75
.param trim_to = 7.75
.param preset_from = 8
.param preset_to = 9
.param sleep_at = 11.3
.param wake_at = 70.005
.csparam sleep_time = {sleep_at*1u}
.csparam wake_time = {wake_at*1u}
* run length after the wake (us)
.param after = 21
.param run_after = {after}
.csparam tstop = {(wake_at + run_after)*1u}

* always-on rail
vvdd vdd 0 {vdd}

* rectifier: open-circuit voltage behind 1 kohm, 10 nF at the pin
* The pin target moves from the wake level to its settled level during the
* preset. In case 5 that level is the held source less the trimmed drop.
vmoving moving 0 pwl(0 0 {preset_from*1u} 0 {preset_to*1u} 1)
bsettled settled 0 v = {fixed}*({held} - v(trimin)) + {start_level}
btarget target 0 v = {approach} + v(moving)*(v(settled) - {approach})
rrect voc vin 1k
cpin vin 0 10n
vsense vin vin_ip 0

* clock rising at every half microsecond, enable through 100 ohm
* EN falls at the sleep and rises 5 ns after the falling clock edge at 70 us.
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
ven ens 0 pwl(0 0 0.2u 0 0.202u {vdd} {sleep_at*1u} {vdd} {sleep_at*1u + 2n} 0
+ {wake_at*1u} 0 {wake_at*1u + 2n} {vdd})
ren ens en 100
vref refs 0 0.6
rref refs vref 10k

* output: 100 nF and the load, which sleeps with the tag
* The load follows EN. A current source behind an open switch would still
* draw its current through the switch's off resistance.
vcout vout coutn 0
cout coutn 0 100n
bload vout 0 i = {iload}*min(max(v(en)/{vdd}, 0), 1)

xdut vin_ip vout vdd 0 en clk vref rolling_ratio

* test set: source trim
* The open-circuit voltage is the pin target plus 1 kohm times the input current:
* a prior estimate from the wake, then the average over the trim periods less the
* ratio's share of the output capacitor current. It stays constant from then on,
* so the pin rises to it in sleep, except in case 4, where it falls to 2.30 V.
hin iin 0 vsense 1k
hcout icout 0 vcout 1k
vwoken woken 0 pwl(0 0 {wake*1u - 0.1u} 0 {wake*1u + 0.1u} 1)
vtrimming trimming 0 pwl(0 0 {trim_from*1u} 0 {trim_from*1u + 10n} 1 {trim_to*1u} 1 {trim_to*1u + 10n} 0)
vtrimmed trimmed 0 pwl(0 0 {trim_to*1u + 10n} 0 {trim_to*1u + 0.11u} 1)
vfalling falling 0 pwl(0 0 {sleep_at*1u + 1u} 0 {sleep_at*1u + 3u} {trip == 4 ? 1 : 0})
btrimin 0 trimin i = 1e-9*v(trimming)*(v(iin) - {ratio0}*v(icout))/({(trim_to - trim_from)*1u})
ctrimin trimin 0 1n
btrimpin 0 trimpin i = 1e-9*v(trimming)*v(vin)/({(trim_to - trim_from)*1u})
ctrimpin trimpin 0 1n
btrimout 0 trimout i = 1e-9*v(trimming)*v(vout)/({(trim_to - trim_from)*1u})
ctrimout trimout 0 1n
btrimcout 0 trimcout i = 1e-9*v(trimming)*v(icout)/({(trim_to - trim_from)*1u})
ctrimcout trimcout 0 1n
* The open-circuit voltage is never set above 3.3 V.
brect voc 0 v = (1 - v(falling))*min(v(target) + (1 - v(trimmed))*{1k*iprior}*v(woken)
+ + v(trimmed)*v(trimin), 3.3) + v(falling)*{fallen}

* test set: 2 ohm clamps on the pin and the output
* Both clamps hold the pin on its wake level and the output near its balance until
* the first cycles have charged the flying capacitors, as in the crossing bench.
vholding holding 0 pwl(0 1 {clamp_to*1u} 1 {clamp_to*1u + 0.1u} 0 {preset_from*1u} 0
+ {preset_from*1u + 10n} 1 {preset_to*1u} 1 {preset_to*1u + 0.1u} 0)
vlate late 0 pwl(0 0 {preset_from*1u - 0.5u} 0 {preset_from*1u - 0.4u} 1)
vstartlevel startlevel 0 pwl(0 {vstart} {wake*1u} {vstart} {wake*1u + 0.2u} {vout0})
bpin vin 0 i = v(holding)*(v(vin) - v(target))/2

* test set: the output preset moves to its estimated balance at the start
brout rout 0 v = min(max(({ratio0}*v(trimpin) - v(trimout))/max(v(trimcout)/1000 + {iload}, 20e-6), 0), 2000)
bpreset vout 0 i = v(holding)*(v(vout) - (1 - v(late))*v(startlevel) - v(late)*({ratio0}*v(settled) - {iload}*v(rout)))/2

* test set: a switch is closed
* A PMOS switch is closed with its gate below half of VHI, an NMOS switch with its
* gate above it, and S5 with its gate 0.5 V over B1.
bclosed closed 0 v = min(1, u(v(xdut.vhi)/2 - v(xdut.g1)) + u(v(xdut.vhi)/2 - v(xdut.g2))
+ + u(v(xdut.vhi)/2 - v(xdut.g3)) + u(v(xdut.vhi)/2 - v(xdut.g4)) + u(v(xdut.g5) - v(xdut.b1) - 0.5)
+ + u(v(xdut.vhi)/2 - v(xdut.g6)) + u(v(xdut.vhi)/2 - v(xdut.g7)) + u(v(xdut.g8) - v(xdut.vhi)/2)
+ + u(v(xdut.g9) - v(xdut.vhi)/2) + u(v(xdut.vhi)/2 - v(xdut.g10)) + u(v(xdut.vhi)/2 - v(xdut.g11)))

* sleep state for the operating point, as in the crossing bench
.options rshunt=1e12
.ic v(vin)={approach} v(xdut.vhi)={approach} v(vout)={vstart} v(coutn)={vstart}
+ v(xdut.t1)={vcap0} v(xdut.b1)=0 v(xdut.t2)={vcap0} v(xdut.b2)=0

.control
set num_threads=1
save v(vin) v(vout) v(vdd) v(en) v(xdut.vhi) v(xdut.r0) v(xdut.r1) v(voc) v(closed)
* The step is capped at 100 ns for the sleep, where nothing switches
tran 20n $&tstop 0 100n

* record for the measurement script
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vin) v(vout) v(vdd) v(en) v(xdut.vhi) v(xdut.r0) v(xdut.r1) v(voc) v(closed)
echo "sleep_time = $&sleep_time" > timing.txt
echo "wake_time = $&wake_time" >> timing.txt
echo "trip_level = $&trip_level" >> timing.txt
echo "rising = $&rising" >> timing.txt
echo "code_before = $&code_before" >> timing.txt
echo "source_held = $&source_held" >> timing.txt
echo "right_code = $&right_code" >> timing.txt
.endc
.end
