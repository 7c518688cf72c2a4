* Output switch resistance with body effect, ratio 1/2

* S3 alone, closed, with 50 mV across it and its well on VIN as built and,
* for comparison, on its own source. The on-resistance is 50 mV over the
* current.

* S3 closes T1 onto VOUT in 1/2 phase B, just above the falling 3.0 V trip
.param vin_hold = 2.91
.param vout_hold = {0.5*vin_hold}

* well on VHI, which sits on VIN in 1/2, as built
vvhi vhi 0 {vin_hold}
vvin vin 0 {vin_hold}
vvout vout 0 {vout_hold}
vtest t1 0 {vout_hold + 0.05}
xwell vin vout vhi 0 vhi vhi 0 vhi 0 vhi vhi 0 0 vhi vhi t1 b1 t2 b2 power_stage

* the same switch with its well on its own source, for comparison
vvout2 vout2 0 {vout_hold}
vtest2 t1s 0 {vout_hold + 0.05}
xsource vout2 vout2 vout2 0 vout2 vout2 0 vout2 0 vout2 vout2 0 0 vout2 vout2 t1s b1s t2s b2s power_stage

.control
set num_threads=1
op
let s3_ron_ohm = 0.05/(-i(vtest))
let s3_ron_source_well_ohm = 0.05/(-i(vtest2))
print s3_ron_ohm s3_ron_source_well_ohm
.endc
.end
