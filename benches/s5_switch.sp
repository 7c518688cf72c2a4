* S5 with its coupled gate shifter, ratio 3/2 phase A

* S5 and its coupled gate shifter alone, with the coupled edges driven as the
* drivers give them and every other switch open. The on-resistance is the
* voltage across S5 over its current in phase A, and the off drive the
* highest G5 - B1 while S5 is open. A second copy repeats the first 2/3
* phase B after ratio 1, and its residual is T2 - B1 at the end of the
* phase.

* The first case is 3/2's own, so it runs only at an input inside 3/2's
* range, 1.2 V up to the 1.6 V rising trip; elsewhere VHI would sit at 1.45
* times a pin that 3/2 never sees.
.csparam in_range = {vin > 1.199 && vin < 1.601 ? 1 : 0}

* supplies
vvdd vdd 0 {vdd}
vvin vin 0 {vin}
vvout vout 0 {1.45*vin}
vvhi vhi 0 {1.45*vin}

* coupled edges as the drivers give them, X following XB inverted
vx xs 0 pulse(0 {1.45*vin} 103n 3n 3n 500n 1u)
vxb xbs 0 pulse({1.45*vin} 0 100n 3n 3n 500n 1u)
rx xs x 50
rxb xbs xb 50

* B1 falls to VIN/2 when S1 and S9 close, rises back to VIN in phase B
vb1 b1s 0 pwl(0 {vin} 130n {vin} 140n {vin/2} 610n {vin/2} 620n {vin} 1u {vin})
rb1 b1s b1 1
* T2 sits at 1.5 VIN when S5 is open, pulled through S5 when it closes
vt2 t2s 0 {1.5*vin}
rt2 t2s t2 4k

* S5 alone: every other switch held open
xfgs x xb b1 vhi 0 g5 gb float_gate_shifter
xiso5 b1 vhi 0 isolbox l=60u w=60u
xisogate b1 vhi 0 isolbox l=20u w=20u
xpwr vin vout vhi 0 vhi vhi vhi vhi g5 vhi vhi 0 0 vhi vhi t1 b1 t2 b2 power_stage
rt1 t1 vin 1meg
rb2 b2 0 1meg

* First 2/3 phase B after ratio 1: B1 rises under a closed S5
* Both capacitors hold 2.44 V from ratio 1 and VOUT sits at two thirds of
* the input after the guard. S3 and S9 close with the coupled edge, and the
* series string empties into VOUT through S5 while B1 rises under it.
vvhr vhr 0 2.44
vvor vor 0 1.63
vxr xrs 0 pulse(0 2.44 103n 3n 3n 500n 2u)
vxbr xbrs 0 pulse(2.44 0 100n 3n 3n 500n 2u)
rxr xrs xr 50
rxbr xbrs xbr 50
vg3r g3rs 0 pulse(2.44 0 100n 3n 3n 500n 2u)
vg9r g9rs 0 pulse(0 2.44 100n 3n 3n 500n 2u)
rg3r g3rs g3r 50
rg9r g9rs g9r 50
xfgr xr xbr b1r vhr 0 g5r gbr float_gate_shifter
xiso5r b1r vhr 0 isolbox l=60u w=60u
xisogater b1r vhr 0 isolbox l=20u w=20u
xpwr2 vhr vor vhr 0 vhr vhr g3r vhr g5r vhr vhr 0 g9r vhr vhr t1r b1r t2r b2r power_stage
.ic v(t1r)=2.44 v(t2r)=2.44 v(b1r)=0 v(b2r)=0 v(g5r)=0

.control
set num_threads=1
if $&in_range = 0
  echo s5_switch: no figures at an input outside 1.2 to 1.6 V where 3/2 runs
  quit
end
save v(t2) v(b1) v(g5) i(vt2) v(t2r) v(b1r) v(g5r) v(t1r) v(b2r)
tran 1n 1u
let ron = (v(t2)-v(b1))/(-i(vt2))
let vgs = v(g5)-v(b1)
meas tran s5_ron_ohm find ron at=550n
meas tran s5_drive_v find vgs at=550n
meas tran s5_off_vgs_v max vgs from=640n to=1u
let residual = v(t2r) - v(b1r)
let vgsr = v(g5r) - v(b1r)
meas tran residual_end find residual at=580n
meas tran s5_rise_drive_v min vgsr from=300n to=580n
meas tran b1_rise_low_v min v(b1r) from=90n to=600n
let s5_rise_residual_mv = 1000*residual_end
print s5_rise_residual_mv
.endc
.end
