* Output range over the input range, trips crossed both ways

.include $ROOT/spice/rolling_ratio.spice
.include $ROOT/spice/sense_bank.spice
.include $ROOT/spice/logic_bank.spice
.include $ROOT/spice/power_core.spice

* input current and output resistance of each ratio
.param iin32 = {1.5*iload/0.9 + 30u}
.param iin1 = {iload/0.9 + 30u}
.param iin23 = {0.6667*iload/0.9 + 30u}
.param iin12 = {0.5*iload/0.9 + 30u}
.param r32 = 525
.param r1 = 35
.param r23 = 280
.param r12 = 200

* source steps across each trip, larger where the pin drives the 100 nF output in ratio 1
.param up32 = 0.2
.param up1 = 0.4
.param up23 = 0.2
.param down12 = 0.2
.param down23 = 0.2
.param down1 = 0.3

* always-on rail
vvdd vdd 0 {vdd}

* rectifier: open-circuit voltage behind 1 kohm, 10 nF at the pin
* Holds sit 15 to 25 mV inside each trip. A crossing steps the source with the old
* ratio's current still drawn, so the pin passes the trip before the ratio changes.
vrect voc 0 pwl(
+ 0u {1.2 + 1k*iin32} 14u {1.2 + 1k*iin32}
+ 16u {1.575 + 1k*iin32} 24u {1.575 + 1k*iin32}
+ 24.1u {1.575 + up32 + 1k*iin32} 34u {1.575 + up32 + 1k*iin32}
+ 38u {2.385 + 1k*iin1} 46u {2.385 + 1k*iin1}
+ 46.1u {2.385 + up1 + 1k*iin1} 56u {2.385 + up1 + 1k*iin1}
+ 60u {2.975 + 1k*iin23} 68u {2.975 + 1k*iin23}
+ 68.1u {2.975 + up23 + 1k*iin23} 78u {2.975 + up23 + 1k*iin23}
+ 80u {3.3 + 1k*iin12} 88u {3.3 + 1k*iin12}
+ 92u {2.985 + 1k*iin12} 100u {2.985 + 1k*iin12}
+ 100.1u {2.985 - down12 + 1k*iin12} 110u {2.985 - down12 + 1k*iin12}
+ 114u {2.385 + 1k*iin23} 122u {2.385 + 1k*iin23}
+ 122.1u {2.385 - down23 + 1k*iin23} 132u {2.385 - down23 + 1k*iin23}
+ 136u {1.585 + 1k*iin1} 144u {1.585 + 1k*iin1}
+ 144.1u {1.585 - down1 + 1k*iin1} 154u {1.585 - down1 + 1k*iin1})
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

* test set: holds the output on the ratio's balance voltage while the input moves
* to the next hold, because 100 nF through 1 kohm settles in 100 us in ratio 1
vpreset preset 0 pwl(
+ 14u {1.5*1.2 - iload*r32} 16u {1.5*1.575 - iload*r32} 24u {1.5*1.575 - iload*r32}
+ 34u {1.575 + up32 - iload*r1} 38u {2.385 - iload*r1} 46u {2.385 - iload*r1}
+ 56u {0.6667*(2.385 + up1) - iload*r23} 60u {0.6667*2.975 - iload*r23} 68u {0.6667*2.975 - iload*r23}
+ 78u {0.5*(2.975 + up23) - iload*r12} 80u {0.5*3.3 - iload*r12}
+ 88u {0.5*3.3 - iload*r12} 92u {0.5*2.985 - iload*r12} 100u {0.5*2.985 - iload*r12}
+ 110u {0.6667*(2.985 - down12) - iload*r23} 114u {0.6667*2.385 - iload*r23} 122u {0.6667*2.385 - iload*r23}
+ 132u {2.385 - down23 - iload*r1} 136u {1.585 - iload*r1} 144u {1.585 - iload*r1})
vpulse presetting 0 pwl(0 0
+ 14u 0 14.01u 1 16.5u 1 16.51u 0 34u 0 34.01u 1 38.5u 1 38.51u 0
+ 56u 0 56.01u 1 60.5u 1 60.51u 0 78u 0 78.01u 1 80.5u 1 80.51u 0
+ 88u 0 88.01u 1 92.5u 1 92.51u 0 110u 0 110.01u 1 114.5u 1 114.51u 0
+ 132u 0 132.01u 1 136.5u 1 136.51u 0)
spreset vout preset presetting 0 presetswitch
.model presetswitch sw vt=0.5 vh=0 ron=1 roff=1e12

xdut vin_ip vout vdd 0 en clk vref rolling_ratio

.ic v(vin)=1.2 v(vin_ip)=1.2 v(xdut.vhi)=1.2 v(vout)={1.8 - iload*r32}
+ v(xdut.t1)=0.6 v(xdut.b1)=0 v(xdut.t2)=0.6 v(xdut.b2)=0

.control
set num_threads=1
save v(vin) v(vout) v(vdd) i(vsense) i(vvdd) i(vload) v(xdut.vhi) v(xdut.r0) v(xdut.r1)
tran 20n 154u
let pin = v(vin)*i(vsense)
let pdd = v(vdd)*(-i(vvdd))
let pload = v(vout)*i(vload)

* holds: output extremes and efficiency over the last 5 us of each
let vout_min = 10
let vout_max = 0
let efficiency_peak_pct = 0
foreach stop 14 24 46 68 88 100 122 144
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
  meas tran code0 find v(xdut.r0) at=$&finish
  meas tran code1 find v(xdut.r1) at=$&finish
  let efficiency = 100*(eload + 0.5*100n*(vout2^2 - vout1^2))/(ein + edd)
  echo "hold to $stop us at $&held V, ratio code $&code1 $&code0: vout $&low to $&high, efficiency $&efficiency"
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

* crossings: output, input and gate-drive rail while the ratio changes
let vin_peak = 0
let vhi_peak = 0
foreach stop 34 56 78 110 132 154
  let start = ($stop - 10)*1e-6
  let finish = $stop*1e-6
  meas tran low min v(vout) from=$&start to=$&finish
  meas tran high max v(vout) from=$&start to=$&finish
  meas tran vin_top max v(vin) from=$&start to=$&finish
  meas tran vhi_top max v(xdut.vhi) from=$&start to=$&finish
  meas tran code0 find v(xdut.r0) at=$&finish
  meas tran code1 find v(xdut.r1) at=$&finish
  echo "crossing to $stop us, ratio code $&code1 $&code0 at its end: vout $&low to $&high, vin peak $&vin_top, vhi peak $&vhi_top"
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
