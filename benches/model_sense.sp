* Sensing path while the converter runs: supply currents and settling

* The reference buffer, divider, comparators and output monitor wake at
* 1 us with VIN and VOUT held where the ratio of the input puts them and the
* monitor on its running compare (VOUT against VIN). The currents of VIN,
* VOUT and VDD are means from 5 to 7 us. The settling time is the later of
* VREFB's last excursion beyond 1 mV of its final value and the last time
* that a comparator or the monitor differs from its final state.

.include $ROOT/spice/sense_bank.spice

* expected ratio and output, as the converter bench sets them
.param code0 = {vin < 1.6 ? 0 : vin < 2.4 ? 1 : vin < 3.0 ? 2 : 3}
.param ratio0 = {code0 == 0 ? 1.5 : code0 == 1 ? 1 : code0 == 2 ? 2/3 : 0.5}
.param rout0 = {code0 == 0 ? 520 : code0 == 1 ? 25 : code0 == 2 ? 280 : 200}
.param vo = {ratio0*vin - iload*rout0}
.csparam code0 = {code0}
.csparam hold_vin = {vin}
.csparam hold_vout = {vo}

* supplies, enable and reference
vvdd vdd 0 {vdd}
vvin vin 0 {vin}
vvout vout 0 {vo}
ven ens 0 pwl(0 0 1u 0 1.002u {vdd})
ren ens en 100
vref refs 0 0.6
rref refs vref 10k

* monitor selection while running: k = 1, not derated
vsel1 sel1s 0 pwl(0 0 1u 0 1.002u {vdd})
rsel1 sel1s sel1 100
rsel23 sel23 0 100
rsel12 sel12 0 100
rsel107 sel107 0 100
rder der 0 100

* precharge bias into the core's diode, precharge off
xdpre ibpre ibpre 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

xbank vin vout vref en vdd 0 sel1 sel23 sel12 sel107 der cmp1 cmp2 cmp3 cmpo vrefb ibpre sense_bank

.control
set num_threads=1
save v(vdd) v(vrefb) v(cmp1) v(cmp2) v(cmp3) v(cmpo) i(vvin) i(vvout) i(vvdd)
tran 10n 7u

* Take the supply currents
meas tran iin_a avg i(vvin) from=5u to=7u
meas tran iout_a avg i(vvout) from=5u to=7u
meas tran idd_a avg i(vvdd) from=5u to=7u
let sense_vin_ua = -1e6*iin_a
let sense_vout_ua = -1e6*iout_a
let sense_vdd_ua = -1e6*idd_a

* Find the final states and the last time that each output was wrong
meas tran vdd_v find v(vdd) at=6u
let half = vdd_v/2
meas tran vrefb_end find v(vrefb) at=7u
let wrong = (abs(v(vrefb) - vrefb_end) gt 1m)*(time gt 1u)
let ref_settle_ns = 1e9*max(vecmax(wrong*time) - 1u, 0)
let cmp1_final = v(cmp1)[length(time) - 1] gt half
let cmp2_final = v(cmp2)[length(time) - 1] gt half
let cmp3_final = v(cmp3)[length(time) - 1] gt half
let cmpo_final = v(cmpo)[length(time) - 1] gt half
let wrong1 = abs((v(cmp1) gt half) - cmp1_final) + abs((v(cmp2) gt half) - cmp2_final)
let wrong = (wrong1 + abs((v(cmp3) gt half) - cmp3_final) + abs((v(cmpo) gt half) - cmpo_final))*(time gt 1u)
let decide_ns = 1e9*max(vecmax((wrong gt 0)*time) - 1u, 0)
print sense_vin_ua sense_vout_ua sense_vdd_ua ref_settle_ns decide_ns
print cmp1_final cmp2_final cmp3_final cmpo_final

* Report the operating point that the run held
let hold_code = code0
let hold_vin_v = hold_vin
let hold_vout_v = hold_vout
print hold_code hold_vin_v hold_vout_v vdd_v
.endc
.end
