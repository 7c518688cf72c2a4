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

* test set: 2 ohm clamps on the pin and the output for the first 3 us
* Where the operating point fails, ngspice's transient fallback drops the
* initial conditions, and at slow_cold it left the pin at 2.23 V and VOUT
* at 0.23 V, so the window read the pin's recovery as leakage.
vholding holding 0 pwl(0 1 3u 1 3.1u 0)
bpin vin 0 i = v(holding)*(v(vin) - {vin})/2
bout vout 0 i = v(holding)*(v(vout) - 1.65)/2
.csparam pin_level = {vin}

.control
set num_threads=1
save i(vsense) v(vin) v(vout)
tran 10n 30u
meas tran iin avg i(vsense) from=10u to=30u
meas tran vin_pin avg v(vin) from=10u to=30u
meas tran iin_early avg i(vsense) from=10u to=20u
meas tran iin_late avg i(vsense) from=20u to=30u
let iin_na = 1e9*iin

* Print the figure only with the pin at its level and the current settled
let pin_error = abs(vin_pin - pin_level)
let drift = abs(iin_early - iin_late)
if pin_error > 5m
  echo "powerdown: no figure, the pin is $&pin_error V from its level"
else
  if drift > 0.2*abs(iin_late) + 2n
    echo "powerdown: no figure, the input current moved by $&drift A over the window"
  else
    print iin_na
  end
end
.endc
.end
