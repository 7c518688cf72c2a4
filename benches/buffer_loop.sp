* reference buffer loop gain

* The loop is broken at the feedback input: 1 MH closes it for DC, so the
* operating point is the closed loop's, and 1 F injects the AC drive there.
* The loop gain is -V(VREFB)/V(VFB), and the phase margin is 180 degrees plus
* its phase where its magnitude crosses 0 dB.

* Drive the rail, the enable and the reference
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vref vref_src 0 0.6
rref vref_src vref 10k

* Bias the divider taps from the rectifier model
vrect vin_oc 0 {vin}
rrect vin_oc vin 1k
crect vin 0 10n
xdiv vin en 0 tap1r tap1f tap2r tap2f tap3r tap3f input_divider

* Load the buffer with the three comparator reference inputs
xbuf vref en vdd 0 vrefb ibias1 ibias2 ibias3 ibias4 ibias5 vfb ref_buffer
xcmp1 tap1r tap1f vrefb en ibias1 vdd 0 cmp1 comparator
xcmp2 tap2r tap2f vrefb en ibias2 vdd 0 cmp2 comparator
xcmp3 tap3r tap3f vrefb en ibias3 vdd 0 cmp3 comparator

* Load the two new bias outputs: the output monitor, which takes no VREFB,
* and the precharge diode with the precharge held off
vvout vout 0 1.8
xmon vin vout en vdd 0 0 0 0 ibias4 vdd 0 cmpo vout_monitor
xpre vin vout vin 0 0 ibias5 precharge

* Break the loop at the feedback input, closed for DC through L, driven for AC through C
lbreak vrefb vfb 1e6
cbreak vfb vinj 1
vinj vinj 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 10 1g

* Take the return at VREFB for a unit drive at the feedback input
let loop = -v(vrefb)/v(vfb)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac dc_gain_db find loop_db at=10
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let phase_margin_deg = 180 + phase_deg
print phase_margin_deg
.endc
.end
