* Wake-up from enable, EN just before and just after a rising and a falling clock edge

* EN rises 5 ns before a rising clock edge from cold, then 5 ns after one
* after a sleep, then 5 ns after a falling edge after another sleep, in one
* transient, because the co-simulated logic runs once a deck. A wake-up ends
* when S3's gate closes with the ratio bits on the expected code (S3 closes
* in phase B of every ratio and in ratio 1, and every run starts in phase
* B), and the figure is the worst of the three. The reference settling time
* is the last time VREFB is 1 mV from its value at the end of the wake.

.include $ROOT/spice/rolling_ratio.spice
.include $ROOT/spice/sense_bank.spice
.include $ROOT/spice/logic_bank.spice
.include $ROOT/spice/power_core.spice

* KLU solves the extracted core's matrix about 15 % faster, same figures
.options klu

* expected ratio code and start voltages
.param code0 = {vin < 1.6 ? 0 : vin < 2.4 ? 1 : vin < 3.0 ? 2 : 3}
.param ratio0 = {vin < 1.6 ? 1.5 : vin < 2.4 ? 1 : vin < 3.0 ? 0.6667 : 0.5}
.param vcap0 = {vin < 1.6 ? vin/2 : vin < 2.4 ? vin : vin < 3.0 ? vin/3 : vin/2}
.param rout0 = {vin < 1.6 ? 500 : vin < 2.4 ? 60 : vin < 3.0 ? 300 : 200}
.param vout0 = {ratio0*vin - 200u*rout0}
.param iin0 = {ratio0*200u/0.9 + 30u}

* always-on rail
vvdd vdd 0 {vdd}

* rectifier: open-circuit voltage behind 1 kohm, 10 nF at the pin
vrect voc 0 {vin + 1k*iin0}
rrect voc vin 1k
cpin vin 0 10n

* clock rising at every whole microsecond
vclk clks 0 pulse(0 {vdd} 0.999u 2n 2n 498n 1u)
rclk clks clk 100

* enable: 5 ns before a rising edge from cold, 5 ns after one after a sleep,
* then 5 ns after a falling edge after another sleep
ven ens 0 pwl(0 0 1.995u 0 1.997u {vdd} 7.3u {vdd} 7.302u 0 13.005u 0 13.007u {vdd}
+ 18.3u {vdd} 18.302u 0 23.505u 0 23.507u {vdd})
ren ens en 100
vref refs 0 0.6
rref refs vref 10k

* expected ratio bits as nodes for the measurements
vbit0 bit0 0 {code0 == 1 || code0 == 3 ? 1 : 0}
vbit1 bit1 0 {code0 >= 2 ? 1 : 0}

* output: 100 nF, precharged, and the load
cout vout 0 100n
iload vout 0 200u

xdut vin vout vdd 0 en clk vref rolling_ratio

.ic v(vin)={vin} v(xdut.vhi)={vin} v(vout)={vout0} v(xdut.t1)={vcap0} v(xdut.b1)=0 v(xdut.t2)={vcap0} v(xdut.b2)=0


.control
set num_threads=1
save v(vin) v(vout) v(en) v(vdd) v(bit0) v(bit1) v(xdut.vrefb) v(xdut.vhi) v(xdut.g3) v(xdut.r0) v(xdut.r1)
tran 20n 29.5u
meas tran t_en1 when v(en)=0.6 rise=1
meas tran t_en2 when v(en)=0.6 rise=2
meas tran t_en3 when v(en)=0.6 rise=3
meas tran vdd_now find v(vdd) at=6u
meas tran vin_pin avg v(vin) from=4u to=7u

* switching has started once S3 closes in the right ratio
let b0 = v(xdut.r0) gt vdd_now/2
let b1 = v(xdut.r1) gt vdd_now/2
let right = (1 - abs(b0 - v(bit0)))*(1 - abs(b1 - v(bit1)))
let s3on = right*((v(xdut.vhi) - v(xdut.g3)) gt v(xdut.vhi)/2)
meas tran t_awake1 when s3on=0.5 rise=1
meas tran t_awake2 when s3on=0.5 rise=1 td=13u
meas tran t_awake3 when s3on=0.5 rise=1 td=23.5u

* least margin of VHI over max(VIN, VOUT) from each wake's first switching
let top = v(vin)*(v(vin) ge v(vout)) + v(vout)*(v(vout) gt v(vin))
let margin = v(xdut.vhi) - top
meas tran margin1 min margin from=$&t_awake1 to=7.29u
meas tran margin2 min margin from=$&t_awake2 to=18.29u
meas tran margin3 min margin from=$&t_awake3 to=29.5u
let margin12 = (margin1 + margin2 - abs(margin1 - margin2))/2
let vhi_margin_mv = 1e3*(margin12 + margin3 - abs(margin12 - margin3))/2

* reference within 1 mV of its value at the end of each wake
meas tran vrefb_end1 find v(xdut.vrefb) at=7.2u
meas tran vrefb_end2 find v(xdut.vrefb) at=18.2u
meas tran vrefb_end3 find v(xdut.vrefb) at=29.4u
let err1 = abs(v(xdut.vrefb) - vrefb_end1)*(time lt 7.2u)
let err2 = abs(v(xdut.vrefb) - vrefb_end2)*(time gt 13u)*(time lt 18.2u)
let err3 = abs(v(xdut.vrefb) - vrefb_end3)*(time gt 23.5u)
meas tran t_ref1 when err1=1m fall=last
meas tran t_ref2 when err2=1m fall=last
meas tran t_ref3 when err3=1m fall=last

* worst of the three wakes
let wake1 = (t_awake1 - t_en1)*1e6
let wake2 = (t_awake2 - t_en2)*1e6
let wake3 = (t_awake3 - t_en3)*1e6
let ref1 = (t_ref1 - t_en1)*1e6
let ref2 = (t_ref2 - t_en2)*1e6
let ref3 = (t_ref3 - t_en3)*1e6
print wake1 wake2 wake3 ref1 ref2 ref3
let wake12 = (wake1 + wake2 + abs(wake1 - wake2))/2
let wake_us = (wake12 + wake3 + abs(wake12 - wake3))/2
let ref12 = (ref1 + ref2 + abs(ref1 - ref2))/2
let ref_settle_us = (ref12 + ref3 + abs(ref12 - ref3))/2
print wake_us ref_settle_us vhi_margin_mv

* record for the datasheet's wake-up curve
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(xdut.vrefb) v(xdut.vhi) v(xdut.g3) v(xdut.r0) v(xdut.r1)
.endc
.end
