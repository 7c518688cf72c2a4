* Output monitor thresholds, settling and supply currents

* VOUT is driven across each threshold with VIN held behind 1 kohm. The
* threshold error is the VOUT at which OUT crosses half of VDD, less k VIN
* (0.8 k VIN when derated), in per cent of that threshold. Settling and
* enable times are read from OUT's crossing after each step, and the supply
* currents are means over holds.

* Set the input points: k = 1 at both ends of its range and derated at the
* low end, k = 2/3 and k = 1/2 at both ends of theirs, k = 1.07 at 1.6 and
* 1.8 V, where the wake check uses it
.param vder=1.2 v1a=1.2 v1b=2.45 v23a=2.35 v23b=3.05 v12a=2.95 v12b=3.3
.param v107a=1.6 v107b=1.8
.param thder={0.8*vder} th1a={v1a} th1b={v1b}
.param th23a={v23a*2/3} th23b={v23b*2/3} th12a={v12a/2} th12b={v12b/2}
.param th107a={1.07*v107a} th107b={1.07*v107b}

* Give each ramp 46 us, with 4 us to settle 2 % below the threshold, 20 us
* up to 2 % above and 20 us back down
.param t1=12u tseg=46u
.param t2={t1+tseg} t3={t1+2*tseg} t4={t1+3*tseg} t5={t1+4*tseg} t6={t1+5*tseg} t7={t1+6*tseg}
.param t8={t1+7*tseg} t9={t1+8*tseg}
.param tsel={t1+9*tseg} tstep={tsel+30u} tpd={tstep+28u} ten={tpd+12u} ten2={ten+8u} tend={ten2+6u}
.csparam t1={t1}
.csparam tseg={tseg}
.csparam t7={t7}
.csparam tsel={tsel}
.csparam tstep={tstep}
.csparam tpd={tpd}
.csparam ten={ten}
.csparam ten2={ten2}
.csparam tend={tend}

* Tighten the charge tolerance as in the trip bench. Without it the run at
* typical stops with timestep too small at a comparator edge on a slow ramp.
.options chgtol=1e-16

* Feed the monitor from its own VDD source, so that its current can be read
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}

* Enable at 1 us, disable for the power-down hold, then enable at ten with
* VOUT above the threshold and at ten2 with VOUT below
ven ens 0 pwl(0 0 1u 0 1.002u {vdd} {tpd} {vdd} {tpd+2n} 0 {ten} 0 {ten+2n} {vdd}
+ {ten+4u} {vdd} {ten+4u+2n} 0 {ten2} 0 {ten2+2n} {vdd})
ren ens en 100

* Drive VIN from an ideal source behind 1 kohm (test equipment), so that it
* steps between segments
vinsrc vins 0 pwl(0 0 3u 0 6u {vder}
+ {t2} {vder} {t2+1u} {v1a} {t3} {v1a} {t3+1u} {v1b} {t4} {v1b} {t4+1u} {v23a}
+ {t5} {v23a} {t5+1u} {v23b} {t6} {v23b} {t6+1u} {v12a} {t7} {v12a} {t7+1u} {v12b}
+ {t8} {v12b} {t8+1u} {v107a} {t9} {v107a} {t9+1u} {v107b}
+ {tsel} {v107b} {tsel+1u} 2.4 {tsel+12u} 2.4 {tsel+13u} 3.0 {tsel+24u} 3.0 {tsel+25u} 1.8
+ {tpd+1u} 1.8 {tpd+2u} 3.3 {tpd+8u} 3.3 {tpd+9u} 1.8)
rin vins vin 1k

* Drive VOUT from an ideal source (test equipment) across each threshold,
* then through the selection and step tests, then at 2.5 V while disabled
voutsrc vout 0 pwl(0 0 {t1} 0 {t1+1u} {0.98*thder}
+ {t1+4u} {0.98*thder} {t1+24u} {1.02*thder} {t1+44u} {0.98*thder} {t2} {0.98*thder}
+ {t2+1u} {0.98*th1a} {t2+4u} {0.98*th1a} {t2+24u} {1.02*th1a} {t2+44u} {0.98*th1a} {t3} {0.98*th1a}
+ {t3+1u} {0.98*th1b} {t3+4u} {0.98*th1b} {t3+24u} {1.02*th1b} {t3+44u} {0.98*th1b} {t4} {0.98*th1b}
+ {t4+1u} {0.98*th23a} {t4+4u} {0.98*th23a} {t4+24u} {1.02*th23a} {t4+44u} {0.98*th23a} {t5} {0.98*th23a}
+ {t5+1u} {0.98*th23b} {t5+4u} {0.98*th23b} {t5+24u} {1.02*th23b} {t5+44u} {0.98*th23b} {t6} {0.98*th23b}
+ {t6+1u} {0.98*th12a} {t6+4u} {0.98*th12a} {t6+24u} {1.02*th12a} {t6+44u} {0.98*th12a} {t7} {0.98*th12a}
+ {t7+1u} {0.98*th12b} {t7+4u} {0.98*th12b} {t7+24u} {1.02*th12b} {t7+44u} {0.98*th12b} {t8} {0.98*th12b}
+ {t8+1u} {0.98*th107a} {t8+4u} {0.98*th107a} {t8+24u} {1.02*th107a} {t8+44u} {0.98*th107a} {t9} {0.98*th107a}
+ {t9+1u} {0.98*th107b} {t9+4u} {0.98*th107b} {t9+24u} {1.02*th107b} {t9+44u} {0.98*th107b} {tsel} {0.98*th107b}
+ {tsel+1u} 2.35 {tsel+6u} 2.35 {tsel+7u} 1.65 {tsel+12u} 1.65 {tsel+13u} 1.55
+ {tsel+18u} 1.55 {tsel+19u} 1.95 {tsel+24u} 1.95 {tsel+25u} 1.75
+ {tstep+4u} 1.75 {tstep+4u+2n} 1.85 {tstep+8u} 1.85 {tstep+8u+2n} 1.75
+ {tstep+11u} 1.75 {tstep+12u} 1.876 {tstep+19u} 1.876 {tstep+20u} 1.85
+ {tstep+25u} 1.85 {tstep+26u} 1.75 {tpd+1u} 1.75 {tpd+2u} 2.5 {tpd+8u} 2.5 {tpd+9u} 1.85 {ten+5u} 1.85 {ten+6u} 1.75)

* Select derated k = 1 first, then k = 1, 2/3, 1/2 and 1.07. From tsel each
* step is between neighbours and ends 50 mV beyond the new threshold, 2/3 to
* 1 and back at 2.4 V, 2/3 to 1/2 and back at 3.0 V, then derating off at
* k = 1 and 1.8 V, and after the VOUT steps 1 to 1.07 and back at 1.8 V.
vs1 s1s 0 pwl(0 {vdd} {t4} {vdd} {t4+2n} 0 {tsel+4u} 0 {tsel+4u+2n} {vdd}
+ {tsel+10u} {vdd} {tsel+10u+2n} 0 {tsel+24u} 0 {tsel+24u+2n} {vdd}
+ {tstep+16u} {vdd} {tstep+16u+2n} 0 {tstep+22u} 0 {tstep+22u+2n} {vdd})
vs23 s23s 0 pwl(0 0 {t4} 0 {t4+2n} {vdd} {t6} {vdd} {t6+2n} 0 {tsel} 0 {tsel+2n} {vdd}
+ {tsel+4u} {vdd} {tsel+4u+2n} 0 {tsel+10u} 0 {tsel+10u+2n} {vdd} {tsel+16u} {vdd} {tsel+16u+2n} 0
+ {tsel+22u} 0 {tsel+22u+2n} {vdd} {tsel+24u} {vdd} {tsel+24u+2n} 0)
vs12 s12s 0 pwl(0 0 {t6} 0 {t6+2n} {vdd} {t8} {vdd} {t8+2n} 0
+ {tsel+16u} 0 {tsel+16u+2n} {vdd} {tsel+22u} {vdd} {tsel+22u+2n} 0)
vs107 s107s 0 pwl(0 0 {t8} 0 {t8+2n} {vdd} {tsel} {vdd} {tsel+2n} 0
+ {tstep+16u} 0 {tstep+16u+2n} {vdd} {tstep+22u} {vdd} {tstep+22u+2n} 0)
vder ders 0 pwl(0 {vdd} {t2} {vdd} {t2+2n} 0 {tsel+24u} 0 {tsel+24u+2n} {vdd}
+ {tsel+28u} {vdd} {tsel+28u+2n} 0)
rs1 s1s sel1 100
rs23 s23s sel23 100
rs12 s12s sel12 100
rs107 s107s sel107 100
rder ders der 100

* Bias the monitor from the reference buffer, with the other bias outputs in
* kit-device diodes as in the comparators and the precharge
vref refs 0 0.6
rref refs vref 10k
xbuf vref en vdd 0 vrefb ib1 ib2 ib3 ib4 ib5 vrefb ref_buffer
xd1 ib1 ib1 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xd2 ib2 ib2 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xd3 ib3 ib3 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
vib5 ib5 ib5d 0
xd5 ib5d ib5d 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

vib4 ib4 ib4m 0
xdut vin vout en sel1 sel23 sel12 sel107 der ib4m vddm 0 out vout_monitor

.control
set num_threads=1
save v(vin) v(vout) v(out) v(vdd) v(ib5) i(vinsrc) i(voutsrc) i(vddm) i(vib4) i(vib5)
tran 10n $&tend 0 50n

meas tran vdd_v find v(vdd) at=1u
let half = vdd_v/2

* Read OUT while both inputs are empty and while only VIN rises
meas tran empty_out_v max v(out) from=1.1u to=$&t1

* Find the threshold error of each edge in percent of k d VIN, rising edges
* (VOUT going up) in erise and falling edges in efall
let kd = vector(9)
let kd[0] = 0.8
let kd[1] = 1
let kd[2] = 1
let kd[3] = 2/3
let kd[4] = 2/3
let kd[5] = 1/2
let kd[6] = 1/2
let kd[7] = 1.07
let kd[8] = 1.07
let erise = vector(9)
let efall = vector(9)
foreach i 0 1 2 3 4 5 6 7 8
  let ta = t1 + $i*tseg + 2u
  let tb = t1 + $i*tseg + 24.5u
  let tc = t1 + $i*tseg + 24u
  let td = t1 + $i*tseg + 44.5u
  meas tran vor$i find v(vout) when v(out)=$&half rise=1 from=$&ta to=$&tb
  meas tran vir$i find v(vin) when v(out)=$&half rise=1 from=$&ta to=$&tb
  meas tran vof$i find v(vout) when v(out)=$&half fall=1 from=$&tc to=$&td
  meas tran vif$i find v(vin) when v(out)=$&half fall=1 from=$&tc to=$&td
  let erise[$i] = 100*(vor$i/(kd[$i]*vir$i) - 1)
  let efall[$i] = 100*(vof$i/(kd[$i]*vif$i) - 1)
end
print erise efall

* Keep, for each edge and selection, the input end farther from nominal
let errder_pct = erise[0]
let errder_fall_pct = efall[0]
let err1_pct = erise[1]
let err1_fall_pct = efall[1]
if abs(erise[2]) > abs(err1_pct)
  let err1_pct = erise[2]
end
if abs(efall[2]) > abs(err1_fall_pct)
  let err1_fall_pct = efall[2]
end
let err23_pct = erise[3]
let err23_fall_pct = efall[3]
if abs(erise[4]) > abs(err23_pct)
  let err23_pct = erise[4]
end
if abs(efall[4]) > abs(err23_fall_pct)
  let err23_fall_pct = efall[4]
end
let err12_pct = erise[5]
let err12_fall_pct = efall[5]
if abs(erise[6]) > abs(err12_pct)
  let err12_pct = erise[6]
end
if abs(efall[6]) > abs(err12_fall_pct)
  let err12_fall_pct = efall[6]
end
let err107_pct = erise[7]
let err107_fall_pct = efall[7]
if abs(erise[8]) > abs(err107_pct)
  let err107_pct = erise[8]
end
if abs(efall[8]) > abs(err107_fall_pct)
  let err107_fall_pct = efall[8]
end
print errder_pct err1_pct err23_pct err12_pct err107_pct
print errder_fall_pct err1_fall_pct err23_fall_pct err12_fall_pct err107_fall_pct

* Report the hysteresis at k = 1 and 1.2 V in percent of the threshold
let hyst_pct = 100*(vor1 - vof1)/vir1
print hyst_pct

* Time the settling after each selection step and after a 100 mV step of
* VOUT, each ending 50 mV beyond the threshold, as the last time within 2 us
* that OUT is wrong
let high = vector(9)
let high[0] = 0
let high[1] = 1
let high[2] = 1
let high[3] = 0
let high[4] = 0
let high[5] = 1
let high[6] = 0
let high[7] = 0
let high[8] = 1
let tstart = vector(9)
foreach i 0 1 2 3 4
  let tstart[$i] = tsel + 4u + $i*6u
end
let tstart[5] = tstep + 4u
let tstart[6] = tstep + 8u
let tstart[7] = tstep + 16u
let tstart[8] = tstep + 22u
let delay = vector(9)
let isout = v(out) gt half
foreach i 0 1 2 3 4 5 6 7 8
  let ta = tstart[$i]
  let tb = ta + 2u
  let wrong = abs(isout - high[$i])*(time gt ta)*(time lt tb)
  let delay[$i] = max(1e6*(vecmax(wrong*time) - ta), 0)
end
print delay
let settle_us = vecmax(delay)
print settle_us

* Read the input power at 3.3 V, k = 1/2, VOUT 2 % below its threshold
let ta = t7 + 1.5u
let tb = t7 + 3.5u
meas tran iin_on avg i(vinsrc) from=$&ta to=$&tb
meas tran iout_on avg i(voutsrc) from=$&ta to=$&tb
meas tran vin_on avg v(vin) from=$&ta to=$&tb
meas tran vout_on avg v(vout) from=$&ta to=$&tb
meas tran idd_on avg i(vddm) from=$&ta to=$&tb
let pin_uw = -1e6*(vin_on*iin_on + vout_on*iout_on)

* Read the monitor's VDD current with OUT low as above and high at 3.0 V
let tc = tsel + 20u
let td = tsel + 22u
meas tran idd_high avg i(vddm) from=$&tc to=$&td
let idd_ua = -1e6*min(idd_on, idd_high)
print vin_on vout_on pin_uw idd_ua

* Read the bias currents and the headroom of IBIAS5 to VDD
meas tran ib4_a avg i(vib4) from=$&ta to=$&tb
meas tran ib5_a avg i(vib5) from=$&ta to=$&tb
meas tran ib5_v avg v(ib5) from=$&ta to=$&tb
let ibias4_ua = 1e6*ib4_a
let ibias5_ua = 1e6*ib5_a
let ib5_headroom_v = vdd_v - ib5_v
print ibias4_ua ibias5_ua ib5_headroom_v

* Read the currents with EN low, VIN at 3.3 V and VOUT at 2.5 V
let ta = tpd + 5u
let tb = tpd + 8u
meas tran iin_off avg i(vinsrc) from=$&ta to=$&tb
meas tran iout_off avg i(voutsrc) from=$&ta to=$&tb
meas tran idd_off avg i(vddm) from=$&ta to=$&tb
let iin_pd_na = -1e9*iin_off
let iout_pd_na = -1e9*iout_off
let idd_pd_na = -1e9*idd_off
print iin_pd_na iout_pd_na idd_pd_na

* Time the enable to a valid output, 50 mV above and below the k = 1
* threshold, as the last time that OUT is wrong after each enable edge
let late = ten + 4u
let wrong = (1 - isout)*(time gt ten)*(time lt late)
let en_high_us = max(1e6*(vecmax(wrong*time) - ten), 0)
let wrong = isout*(time gt ten2)
let en_low_us = max(1e6*(vecmax(wrong*time) - ten2), 0)
let en_valid_us = max(en_high_us, en_low_us)
print en_high_us en_low_us en_valid_us
.endc
.end
