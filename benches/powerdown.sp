* Input current in power-down, enable low

* EN is held low with the clock running, the pin at its open-circuit voltage
* and VOUT on its 100 nF. The figure is the mean input current from 10 to
* 30 us.

.include $ROOT/spice/rolling_ratio.spice
.include $ROOT/spice/sense_bank.spice
.include $ROOT/spice/logic_bank.spice
.include $ROOT/spice/power_core.spice

* KLU solves the extracted core's matrix about 15 % faster, same figures
.options klu

* always-on rail
vvdd vdd 0 {vdd}

* rectifier at its open-circuit voltage, 10 nF at the pin
vrect voc 0 {vin}
rrect voc vin 1k
cpin vin 0 10n
vsense vin vin_ip 0

* clock running, enable held low
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
ren 0 en 100
vref refs 0 0.6
rref refs vref 10k

* output held by its 100 nF near the LDO's input level
cout vout 0 100n

xdut vin_ip vout vdd 0 en clk vref rolling_ratio

.ic v(vin)={vin} v(vin_ip)={vin} v(xdut.vhi)={vin} v(vout)=1.65
+ v(xdut.t1)=1.65 v(xdut.b1)=0 v(xdut.t2)=1.65 v(xdut.b2)=0

.control
set num_threads=1
save i(vsense) v(vin)
tran 10n 30u
meas tran iin avg i(vsense) from=10u to=30u
meas tran vin_pin avg v(vin) from=10u to=30u
let iin_na = 1e9*iin
print iin_na
.endc
.end
