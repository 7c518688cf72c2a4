* S5 with its coupled gate shifter, ratio 3/2 phase A

* supplies
vvdd vdd 0 {vdd}
vvin vin 0 {vin}
vvout vout 0 {1.45*vin}
vvhi vhi 0 {1.45*vin}

* coupled edges as a VHI driver gives them
vx xs 0 pulse(0 {1.45*vin} 100n 3n 3n 500n 1u)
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
xfgs x xb b1 vhi 0 g5 float_gate_shifter
xpwr vin vout vhi 0 vhi vhi vhi vhi g5 vhi vhi 0 0 vhi vhi t1 b1 t2 b2 power_stage
rt1 t1 vin 1meg
rb2 b2 0 1meg

.control
set num_threads=1
save v(t2) v(b1) v(g5) i(vt2)
tran 1n 1u
let ron = (v(t2)-v(b1))/(-i(vt2))
let vgs = v(g5)-v(b1)
meas tran s5_ron_ohm find ron at=550n
meas tran s5_drive_v find vgs at=550n
meas tran s5_off_vgs_v max vgs from=640n to=1u
.endc
.end
