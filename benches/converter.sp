* Converter at one input and load, charge-balanced start

.include $ROOT/spice/rolling_ratio.spice
.include $ROOT/spice/sense_bank.spice
.include $ROOT/spice/logic_bank.spice
.include $ROOT/spice/power_core.spice

* expected ratio, output resistance and start voltages
.param ratio0 = {vin < 1.6 ? 1.5 : vin < 2.4 ? 1 : vin < 3.0 ? 0.6667 : 0.5}
.param rout0 = {vin < 1.6 ? 500 : vin < 2.4 ? 60 : vin < 3.0 ? 300 : 200}
.param vcap0 = {vin < 1.6 ? vin/2 : vin < 2.4 ? vin : vin < 3.0 ? vin/3 : vin/2}
.param vout0 = {ratio0*vin - iload*rout0}
.param iin0 = {ratio0*iload/0.9 + 30u}

* always-on rail
vvdd vdd 0 {vdd}

* rectifier: open-circuit voltage behind 1 kohm, 10 nF at the pin
vrect voc 0 {vin + 1k*iin0}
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
cout vout 0 100n
vload vout vload 0
iload vload 0 {iload}

xdut vin_ip vout vdd 0 en clk vref rolling_ratio

.ic v(vin)={vin} v(xdut.vhi)={vin} v(vout)={vout0} v(xdut.t1)={vcap0} v(xdut.b1)=0 v(xdut.t2)={vcap0} v(xdut.b2)=0


.control
set num_threads=1
save v(vin) v(vout) v(vdd) i(vsense) i(vvdd) i(vload) v(xdut.vhi) v(xdut.r0) v(xdut.r1) v(xdut.b1)
+ v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8)
+ v(xdut.g9) v(xdut.g10) v(xdut.g11)
tran 20n 26.2u
meas tran vout_avg avg v(vout) from=6u to=26u
meas tran vin_pin avg v(vin) from=6u to=26u
let pin = v(vin)*i(vsense)
let pdd = v(vdd)*(-i(vvdd))
let pload = v(vout)*i(vload)
meas tran ein integ pin from=6u to=26u
meas tran edd integ pdd from=6u to=26u
meas tran vout1 find v(vout) at=6u
meas tran vout2 find v(vout) at=26u
let estore = 0.5*100n*(vout2^2 - vout1^2)
meas tran eload integ pload from=6u to=26u
let efficiency_pct = 100*(eload + estore)/(ein + edd)
let pq_uw = 1e6*(ein + edd - estore - eload)/20u
echo "vout = $&vout_avg"
print efficiency_pct pq_uw
let m1 = v(xdut.vhi) - v(vin)
let m2 = v(xdut.vhi) - v(vout)
meas tran margin_in min m1 from=6u to=26u
meas tran margin_out min m2 from=6u to=26u
let vhi_margin_mv = 500*(margin_in + margin_out - abs(margin_in - margin_out))
print vhi_margin_mv
meas tran r0 find v(xdut.r0) at=26u
meas tran r1 find v(xdut.r1) at=26u
meas tran vddm find v(vdd) at=26u
let b0 = r0 gt vddm/2
let b1 = r1 gt vddm/2
let ratio = (1 - b1)*((1 - b0)*1.5 + b0*1) + b1*((1 - b0)*0.6667 + b0*0.5)
print ratio

* gate record for the dead-time measurement
set wr_singlescale
set wr_vecnames
wrdata gates.txt v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)
+ v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.vhi) v(xdut.b1) v(xdut.r0) v(xdut.r1) v(vdd)
.endc
.end
