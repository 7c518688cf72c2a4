* Precharge current into an empty and a nearly charged output

* The precharge cell alone, with its output held by sources at 0 V and at
* 90 % of VIN. The figures are the currents that it delivers into them.

* supplies and reference current
vvin vin 0 {vin}
vvhi vhi 0 {vin}
vvdd vdd 0 {vdd}
ib vdd ib 1u
von on 0 {vin}

* output at 0 V and at 90 % of the input
vlow outlow 0 0
vhigh outhigh 0 {0.9*vin}
xempty vin outlow vhi 0 on ib precharge
xnear vin outhigh vhi 0 on ib2 precharge
ib2 vdd ib2 1u

.control
set num_threads=1
op
let ipre_empty_ua = 1e6*i(vlow)
let ipre_near_ua = 1e6*i(vhigh)
print ipre_empty_ua ipre_near_ua
.endc
.end
