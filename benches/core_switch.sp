* power_core switches S1 and S5, ratio 3/2 phase A at a 1.2 V input

* The drawn core's S1 and S5 in ratio 3/2 phase A at a 1.2 V input, with
* VOUT and B1 held where the ratio puts them. Each on-resistance is the
* voltage across the switch over its current at 450 ns.

.param vtest=1.2
.param vo={1.45*vtest}

* supplies of the test set; VOUT is held where ratio 3/2 puts it
vvdd vdd 0 {vdd}
vvin vin 0 {vtest}
vvout vout 0 {vo}

* S1, S5 and S9 close for one short phase to set the coupled gate of S5 to
* its off level on B1, then close again at 150 ns; VHI sits on VOUT as in ratio 3/2
vsw1 sw1s 0 pwl(0 0 20n 0 22n {vdd} 60n {vdd} 62n 0 150n 0 152n {vdd})
vsw5 sw5s 0 pwl(0 0 20n 0 22n {vdd} 60n {vdd} 62n 0 150n 0 152n {vdd})
vsw9 sw9s 0 pwl(0 0 20n 0 22n {vdd} 60n {vdd} 62n 0 150n 0 152n {vdd})
vvho vhos 0 {vdd}
rsw1 sw1s sw1 100
rsw5 sw5s sw5 100
rsw9 sw9s sw9 100
rvho vhos vhiout 100
rlow lows 0 100
vlow lows low 0

* bias of the precharge, which stays off
ipre 0 ibpre 1u

* B1 held at VIN/2 as S9 and the series stack set it; T2 and T1 loaded through 4 kohm
vb1 b1s 0 {vtest/2}
rb1 b1s b1 1
vt2 t2m 0 {1.5*vtest}
rt2 t2m t2 4k
vt1 t1m 0 0
rt1 t1 t1m 4k

xcore vin vout vdd 0 sw1 low low low sw5 low low low sw9 low low
+ low vhiout low ibpre vhi g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 t1 b1 t2 b2 power_core

* junctions of the deep n-wells under S5 and its gate shifter, as in the top cell
xiso5 b1 vhi 0 isolbox l=60u w=60u
xisogate b1 vhi 0 isolbox l=20u w=20u

.ic v(vhi)={vo} v(t1)={vtest} v(b1)={vtest/2} v(t2)={1.5*vtest} v(b2)=0

* 1 pA/V at every node, so that the operating point settles the shifter latches
.option rshunt=1e12

.control
set num_threads=1
save v(vin) v(t1) v(t2) v(b1) v(g5) v(vhi) i(vt2) i(vt1)
tran 0.5n 500n
meas tran vin_on find v(vin) at=450n
meas tran t1_on find v(t1) at=450n
meas tran i1_on find i(vt1) at=450n
meas tran t2_on find v(t2) at=450n
meas tran b1_on find v(b1) at=450n
meas tran i5_on find i(vt2) at=450n
meas tran g5_on find v(g5) at=450n
meas tran vhi_v find v(vhi) at=450n
let s1_ron_ohm = (vin_on - t1_on) / i1_on
let s5_ron_ohm = (t2_on - b1_on) / (-i5_on)
let s5_drive_v = g5_on - b1_on
print s1_ron_ohm s5_ron_ohm s5_drive_v
.endc
.end
