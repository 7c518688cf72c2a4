* trip points of the sense bank

* The source behind 1 kohm ramps from 1.4 to 3.3 V and back in 2 ms each
* way, slow beside the comparators' decision time. Each trip is the pin
* voltage at which the comparator's output crosses half of VDD, and the
* hysteresis is the rising less the falling trip.

.include $ROOT/spice/sense_bank.spice

.param ramp=2m

* Help the solver into each comparator edge after the long steps of the slow
* ramp. Without these some mismatch samples stop with timestep too small.
* The shunt is 1 pA/V at every node. A truncation factor of 1 in place of 7
* keeps the step short into each edge: without it the run at ff, 1.32 V and
* -20 C stopped at 1.71 ms.
.options chgtol=1e-16 rshunt=1e12 trtol=1

* Supplies, enable and reference
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_src en 1k
vref vref_src 0 0.6
rref vref_src vref 10k

* Rectifier model, held at 1.4 V while the bank settles, then ramped up and down
vrect vin_oc 0 pwl(0 1.4 10u 1.4 {10u+ramp} 3.3 {10u+2*ramp} 1.4)
rrect vin_oc vin 1k
crect vin 0 10n

* Output monitor held on its k = 1 compare with VOUT at 1.5 V, and the
* precharge bias into a diode-like 0.7 V, as in the converter
vvout vout 0 1.5
vsel1 sel1 0 {vdd}
vibpre ibpre 0 0.7
xbank vin vout vref en vdd 0 sel1 0 0 0 0 cmp1 cmp2 cmp3 cmpo vrefb ibpre sense_bank

.control
set num_threads=1
save v(vin) v(cmp1) v(cmp2) v(cmp3) v(vdd)
tran 20n 4.01m 0 200n

* Take each edge at half the rail, after the start-up glitches
meas tran vdd_v find v(vdd) at=5u
let half = vdd_v/2
meas tran rise_1v6 find v(vin) when v(cmp1)=$&half rise=1 from=8u
meas tran rise_2v4 find v(vin) when v(cmp2)=$&half rise=1 from=8u
meas tran rise_3v0 find v(vin) when v(cmp3)=$&half rise=1 from=8u
meas tran fall_1v6 find v(vin) when v(cmp1)=$&half fall=1 from=8u
meas tran fall_2v4 find v(vin) when v(cmp2)=$&half fall=1 from=8u
meas tran fall_3v0 find v(vin) when v(cmp3)=$&half fall=1 from=8u

* Report hysteresis in mV
let hyst_1v6 = 1000*(rise_1v6 - fall_1v6)
let hyst_2v4 = 1000*(rise_2v4 - fall_2v4)
let hyst_3v0 = 1000*(rise_3v0 - fall_3v0)
print hyst_1v6 hyst_2v4 hyst_3v0
.endc
.end
