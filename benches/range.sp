* Output range over the input range, trips crossed both ways

.include $ROOT/spice/rolling_ratio.spice
.include $ROOT/spice/sense_bank.spice
.include $ROOT/spice/logic_bank.spice
.include $ROOT/spice/drive_bank.spice

* input current and output resistance of each ratio
.param iin32 = {1.5*iload/0.9 + 30u}
.param iin1 = {iload/0.9 + 30u}
.param iin23 = {0.6667*iload/0.9 + 30u}
.param iin12 = {0.5*iload/0.9 + 30u}
.param r32 = 525
.param r1 = 35
.param r23 = 280
.param r12 = 200

* always-on rail
vvdd vdd 0 {vdd}

* rectifier: open-circuit voltage behind 1 kohm, 10 nF at the pin
* Holds sit 25 mV inside each trip, crossings go 40 mV past it.
vrect voc 0 pwl(
+ 0u {1.2 + 1k*iin32} 14u {1.2 + 1k*iin32}
+ 16u {1.575 + 1k*iin32} 24u {1.575 + 1k*iin32}
+ 26u {1.64 + 1k*iin1} 32u {1.64 + 1k*iin1}
+ 36u {2.375 + 1k*iin1} 44u {2.375 + 1k*iin1}
+ 46u {2.44 + 1k*iin23} 52u {2.44 + 1k*iin23}
+ 56u {2.975 + 1k*iin23} 64u {2.975 + 1k*iin23}
+ 66u {3.04 + 1k*iin12} 72u {3.04 + 1k*iin12}
+ 74u {3.3 + 1k*iin12} 82u {3.3 + 1k*iin12}
+ 86u {2.985 + 1k*iin12} 94u {2.985 + 1k*iin12}
+ 96u {2.92 + 1k*iin23} 102u {2.92 + 1k*iin23}
+ 106u {2.385 + 1k*iin23} 114u {2.385 + 1k*iin23}
+ 116u {2.32 + 1k*iin1} 122u {2.32 + 1k*iin1}
+ 126u {1.585 + 1k*iin1} 134u {1.585 + 1k*iin1}
+ 136u {1.52 + 1k*iin32} 142u {1.52 + 1k*iin32})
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

* test set: presets the output to its estimated balance at the start of each hold,
* because the output settles with 50 us in ratio 3/2
vpreset preset 0 pwl(
+ 16u {1.5*1.575 - iload*r32} 26u {1.5*1.575 - iload*r32}
+ 36u {2.375 - iload*r1} 46u {2.375 - iload*r1}
+ 56u {0.6667*2.975 - iload*r23} 66u {0.6667*2.975 - iload*r23}
+ 74u {0.5*3.3 - iload*r12} 84u {0.5*3.3 - iload*r12}
+ 86u {0.5*2.985 - iload*r12} 96u {0.5*2.985 - iload*r12}
+ 106u {0.6667*2.385 - iload*r23} 116u {0.6667*2.385 - iload*r23}
+ 126u {1.585 - iload*r1} 136u {1.585 - iload*r1})
vpulse presetting 0 pwl(0 0
+ 16u 0 16.01u 1 16.5u 1 16.51u 0 36u 0 36.01u 1 36.5u 1 36.51u 0
+ 56u 0 56.01u 1 56.5u 1 56.51u 0 74u 0 74.01u 1 74.5u 1 74.51u 0
+ 86u 0 86.01u 1 86.5u 1 86.51u 0 106u 0 106.01u 1 106.5u 1 106.51u 0
+ 126u 0 126.01u 1 126.5u 1 126.51u 0)
spreset vout preset presetting 0 presetswitch
.model presetswitch sw vt=0.5 vh=0 ron=1 roff=1e12

xdut vin_ip vout vdd 0 en clk vref rolling_ratio

.ic v(vin)=1.2 v(vin_ip)=1.2 v(xdut.vhi)=1.2 v(vout)={1.8 - iload*r32}
+ v(xdut.t1)=0.6 v(xdut.b1)=0 v(xdut.t2)=0.6 v(xdut.b2)=0

.control
set num_threads=1
save v(vin) v(vout) v(vdd) i(vsense) i(vvdd) i(vload) v(xdut.vhi)
tran 20n 142u
let pin = v(vin)*i(vsense)
let pdd = v(vdd)*(-i(vvdd))
let pload = v(vout)*i(vload)

* holds: output extremes and efficiency, last 5 us of each
let vout_min = 10
let vout_max = 0
let efficiency_peak_pct = 0
foreach stop 14 24 44 64 82 94 114 134
  let start = ($stop - 5)*1e-6
  let finish = $stop*1e-6
  meas tran low min v(vout) from=$&start to=$&finish
  meas tran high max v(vout) from=$&start to=$&finish
  meas tran held avg v(vin) from=$&start to=$&finish
  meas tran ein integ pin from=$&start to=$&finish
  meas tran edd integ pdd from=$&start to=$&finish
  meas tran eload integ pload from=$&start to=$&finish
  meas tran vout1 find v(vout) at=$&start
  meas tran vout2 find v(vout) at=$&finish
  let efficiency = 100*(eload + 0.5*100n*(vout2^2 - vout1^2))/(ein + edd)
  echo "hold to $stop us at $&held V: vout $&low to $&high, efficiency $&efficiency"
  if low lt vout_min
    let vout_min = low
  end
  if high gt vout_max
    let vout_max = high
  end
  if efficiency gt efficiency_peak_pct
    let efficiency_peak_pct = efficiency
  end
end

* crossings: input and gate-drive rail while the ratio changes
let vin_peak = 0
let vhi_peak = 0
foreach stop 32 52 72 102 122 142
  let start = ($stop - 8)*1e-6
  let finish = $stop*1e-6
  meas tran low min v(vout) from=$&start to=$&finish
  meas tran high max v(vout) from=$&start to=$&finish
  meas tran vin_top max v(vin) from=$&start to=$&finish
  meas tran vhi_top max v(xdut.vhi) from=$&start to=$&finish
  echo "crossing to $stop us: vout $&low to $&high, vin peak $&vin_top, vhi peak $&vhi_top"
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
end
print vout_min vout_max vin_peak vhi_peak efficiency_peak_pct
.endc
.end
