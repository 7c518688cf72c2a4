* Output range: holds beside each trip and ratio changes both ways

.include $ROOT/spice/rolling_ratio.spice
.include $ROOT/spice/sense_bank.spice
.include $ROOT/spice/logic_bank.spice
.include $ROOT/spice/drive_bank.spice

* one case: balanced start, hold beside a trip, then across it
.param vstart = 1.2
.param vhold = 1.2
.param vend = 1.2
.param ratio_start = 1.5
.param ratio_hold = 1.5
.param ratio_end = 1.5
.param vcap0 = {vstart/2}

* input current of each segment sets the open-circuit voltage
.param iin_start = {ratio_start*iload/0.9 + 30u}
.param iin_hold = {ratio_hold*iload/0.9 + 30u}
.param iin_end = {ratio_end*iload/0.9 + 30u}

* always-on rail
vvdd vdd 0 {vdd}

* rectifier: open-circuit voltage behind 1 kohm, 10 nF at the pin
vrect voc 0 pwl(0 {vstart + 1k*iin_start} 4u {vstart + 1k*iin_start} 8u {vhold + 1k*iin_hold}
+ 20u {vhold + 1k*iin_hold} 24u {vend + 1k*iin_end})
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

.ic v(vin)={vstart} v(xdut.vhi)={vstart} v(vout)={ratio_start*vstart - iload*300} v(xdut.t1)={vcap0} v(xdut.b1)=0 v(xdut.t2)={vcap0} v(xdut.b2)=0


.control
set num_threads=1
save v(vin) v(vout) v(vdd) i(vsense) i(vvdd) i(vload) v(xdut.vhi)

* cases: start, hold, end, and the ratio of each, charge of the flying capacitors
compose starts values 1.2 1.56 1.64 2.30 2.45 2.90 3.06 3.3
compose holds values 1.2 1.585 1.575 2.385 2.375 2.985 2.975 3.3
compose ends values 1.2 1.64 1.52 2.45 2.31 3.06 2.90 3.3
compose rstarts values 1.5 1.5 1 1 0.6667 0.6667 0.5 0.5
compose rholds values 1.5 1.5 1 1 0.6667 0.6667 0.5 0.5
compose rends values 1.5 1 1.5 0.6667 1 0.5 0.6667 0.5
compose caps values 0.6 0.78 1.64 2.30 0.817 0.967 1.53 1.65

let vout_min = 10
let vout_max = 0
let vin_peak = 0
let vhi_peak = 0
let efficiency_peak_pct = 0
let index = 0
while index lt 8
  alterparam vstart = $&starts[$&index]
  alterparam vhold = $&holds[$&index]
  alterparam vend = $&ends[$&index]
  alterparam ratio_start = $&rstarts[$&index]
  alterparam ratio_hold = $&rholds[$&index]
  alterparam ratio_end = $&rends[$&index]
  alterparam vcap0 = $&caps[$&index]
  reset
  tran 20n 34u
  meas tran low min v(vout) from=14u to=20u
  meas tran high max v(vout) from=14u to=20u
  meas tran vin_top max v(vin) from=20u to=34u
  meas tran vhi_top max v(xdut.vhi) from=20u to=34u
  let pin = v(vin)*i(vsense)
  let pdd = v(vdd)*(-i(vvdd))
  let pload = v(vout)*i(vload)
  meas tran ein integ pin from=10u to=20u
  meas tran edd integ pdd from=10u to=20u
  meas tran eload integ pload from=10u to=20u
  meas tran vout1 find v(vout) at=10u
  meas tran vout2 find v(vout) at=20u
  let efficiency = 100*(eload + 0.5*100n*(vout2^2 - vout1^2))/(ein + edd)
  echo "case $&index hold $&holds[$&index] V: vout $&low to $&high, vin peak $&vin_top, vhi peak $&vhi_top, efficiency $&efficiency"
  if low lt vout_min
    let vout_min = low
  end
  if high gt vout_max
    let vout_max = high
  end
  if vin_top gt vin_peak
    let vin_peak = vin_top
  end
  if vhi_top gt vhi_peak
    let vhi_peak = vhi_top
  end
  if efficiency gt efficiency_peak_pct
    let efficiency_peak_pct = efficiency
  end
  let index = index + 1
end
print vout_min vout_max vin_peak vhi_peak efficiency_peak_pct
.endc
.end
