* Drawn power core in one ratio: switch resistance, capacitance and drive

* The extracted core runs the phases of the ratio that its input selects,
* with VIN, VOUT, VHI and the four capacitor plates held by sources. Each
* closed switch then carries a known voltage dv and its on-resistance is dv
* over its plate source's current. The phases are drawn from the switch
* inputs with 200 ns of dead time, so that the plate sources step only while
* every gate is open. The capacitances of the plates come from an AC run at
* 1 MHz before the transient, one plate driven at a time. The drive charge is
* the charge taken from VHI and VDD over the second whole period, in which
* the plates' own charge cancels. The clock generator runs beside the core
* on its own VDD source, for its power and its phase times.

* expected ratio, output and rail, as the converter bench sets them
.param code0 = {vin < 1.6 ? 0 : vin < 2.4 ? 1 : vin < 3.0 ? 2 : 3}
.param ratio0 = {code0 == 0 ? 1.5 : code0 == 1 ? 1 : code0 == 2 ? 2/3 : 0.5}
.param rout0 = {code0 == 0 ? 520 : code0 == 1 ? 25 : code0 == 2 ? 280 : 200}
.param dv = 25m
.param vo = {code0 == 1 ? vin - 2*dv : ratio0*vin - iload*rout0}
.param vrail = {code0 == 0 ? vo : vin}
.csparam code0 = {code0}
.csparam hold_vin = {vin}
.csparam hold_vout = {vo}
.csparam hold_dv = {dv}

* plate voltages in phase A and phase B, dv across every closed switch in
* the direction of its current
.param t1a = {vin - dv}
.param t1b = {code0 == 1 ? vin - dv : vo + dv}
.param b1a = {code0 == 0 ? vin/2 + dv/2 : code0 == 1 ? 0 : vo + dv}
.param b1b = {code0 == 0 ? vin - dv : code0 == 1 ? 0 : code0 == 2 ? vo/2 - dv/2 : 0 - dv}
.param t2a = {code0 == 0 ? vin/2 - dv/2 : vin - dv}
.param t2b = {code0 == 0 ? vo + dv : code0 == 1 ? vin - dv : code0 == 2 ? vo/2 + dv/2 : vo + dv}
.param b2a = {code0 == 0 ? dv : code0 == 1 ? 0 : vo + dv}
.param b2b = {code0 == 0 ? vin - dv : code0 == 1 ? 0 : 0 - dv}

* switch sets of phase A and B; ratio 1 holds its set closed throughout
.param a1 = 1
.param b1 = {code0 == 1 ? 1 : 0}
.param a2 = {code0 == 0 ? 0 : 1}
.param b2 = {code0 == 1 ? 1 : 0}
.param a3 = {code0 == 1 ? 1 : 0}
.param b3 = 1
.param a4 = {code0 == 1 ? 1 : 0}
.param b4 = {code0 == 2 ? 0 : 1}
.param a5 = {code0 == 0 ? 1 : 0}
.param b5 = {code0 == 2 ? 1 : 0}
.param a6 = {code0 >= 2 ? 1 : 0}
.param b6 = 0
.param a7 = {code0 >= 2 ? 1 : 0}
.param b7 = 0
.param a8 = {code0 == 1 ? 1 : 0}
.param b8 = {code0 == 1 || code0 == 3 ? 1 : 0}
.param a9 = {code0 <= 1 ? 1 : 0}
.param b9 = {code0 == 0 ? 0 : 1}
.param a10 = 0
.param b10 = {code0 == 0 ? 1 : 0}
.param a11 = 0
.param b11 = {code0 == 0 ? 1 : 0}
.param static = {code0 == 1 ? 1 : 0}

* supplies: the core's VDD feeds the shifters, VDDL the logic buffers and
* VDDC the clock generator
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvddc vddc 0 {vdd}
vvin vin 0 {vin}
vvout vout 0 {vo}
vvhi vhi 0 {vrail}

* plates, stepped at 0.48 and 0.98 us of each period
vt1 t1 0 ac 0 pwl(0 {t1a} 0.48u {t1a} 0.5u {t1b} 0.98u {t1b} 1u {t1a} 1.48u {t1a} 1.5u {t1b} 1.98u {t1b} 2u {t1a})
vb1 b1 0 ac 0 pwl(0 {b1a} 0.48u {b1a} 0.5u {b1b} 0.98u {b1b} 1u {b1a} 1.48u {b1a} 1.5u {b1b} 1.98u {b1b} 2u {b1a})
vt2 t2 0 ac 0 pwl(0 {t2a} 0.48u {t2a} 0.5u {t2b} 0.98u {t2b} 1u {t2a} 1.48u {t2a} 1.5u {t2b} 1.98u {t2b} 2u {t2a})
vb2 b2 0 ac 0 pwl(0 {b2a} 0.48u {b2a} 0.5u {b2b} 0.98u {b2b} 1u {b2a} 1.48u {b2a} 1.5u {b2b} 1.98u {b2b} 2u {b2a})

* switch inputs through kit buffers, as the logic drives them: phase A from
* 0.1 to 0.38 us, phase B from 0.6 to 0.88 us of each period
.subckt model_phase_source OUT VDDL on_a=0 on_b=0 held=0 level=1.2
vsrc src 0 pwl(0 0 0.1u 0 0.102u {level*on_a} 0.38u {level*on_a} 0.382u {level*held} 0.6u {level*held}
+ 0.602u {level*on_b} 0.88u {level*on_b} 0.882u {level*held} 1.1u {level*held} 1.102u {level*on_a}
+ 1.38u {level*on_a} 1.382u {level*held} 1.6u {level*held} 1.602u {level*on_b} 1.88u {level*on_b}
+ 1.882u {level*held})
rsrc src in 100
xbuf OUT in VDDL 0 sg13g2_buf_1
.ends model_phase_source

xp1 sw1 vddl model_phase_source on_a={a1} on_b={b1} held={static} level={vdd}
xp2 sw2 vddl model_phase_source on_a={a2} on_b={b2} held={static} level={vdd}
xp3 sw3 vddl model_phase_source on_a={a3} on_b={b3} held={static} level={vdd}
xp4 sw4 vddl model_phase_source on_a={a4} on_b={b4} held={static} level={vdd}
xp5 sw5 vddl model_phase_source on_a={a5} on_b={b5} held=0 level={vdd}
xp6 sw6 vddl model_phase_source on_a={a6} on_b={b6} held=0 level={vdd}
xp7 sw7 vddl model_phase_source on_a={a7} on_b={b7} held=0 level={vdd}
xp8 sw8 vddl model_phase_source on_a={a8} on_b={b8} held={static} level={vdd}
xp9 sw9 vddl model_phase_source on_a={a9} on_b={b9} held={static} level={vdd}
xp10 sw10 vddl model_phase_source on_a={a10} on_b={b10} held=0 level={vdd}
xp11 sw11 vddl model_phase_source on_a={a11} on_b={b11} held=0 level={vdd}

* rail select as the logic sets it while running, precharge off
vselin selins 0 {code0 == 0 ? 0 : vdd}
vselout selouts 0 {code0 == 0 ? vdd : 0}
xbufin vhiin selins vddl 0 sg13g2_buf_1
xbufout vhiout selouts vddl 0 sg13g2_buf_1
xbufpre pre 0 vddl 0 sg13g2_buf_1
ipre 0 ibpre 1u

xcore vin vout vdd 0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 vhiin vhiout pre ibpre
+ vhi g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 t1 b1 t2 b2 power_core

* junctions of the isolated p-wells under S5 and its gate shifter, as in the top cell
xiso5 b1 vhi 0 isolbox l=60u w=60u
xisogate b1 vhi 0 isolbox l=20u w=20u

* clock generator with its pin loads, enabled through a buffer
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
vphen phens 0 pwl(0 0 0.05u 0 0.052u {vdd})
xbufphen phen phens vddc 0 sg13g2_buf_1
xclock clk phen vddc 0 pha phb nonoverlap_clock
xcpha pha 0 cparasitic C=30f
xcphb phb 0 cparasitic C=30f

.control
set num_threads=1

* Drive each plate alone at 1 MHz; every other node is held. Each result
* is printed at once, because the next AC run starts a new plot.
alter @vt1[acmag] = 1
ac lin 1 1meg 1meg
let cap_t1_t1 = -imag(i(vt1))/(2*pi*1e6)
let cap_b1_t1 = -imag(i(vb1))/(2*pi*1e6)
let cap_t2_t1 = -imag(i(vt2))/(2*pi*1e6)
let cap_b2_t1 = -imag(i(vb2))/(2*pi*1e6)
print cap_t1_t1 cap_b1_t1 cap_t2_t1 cap_b2_t1
alter @vt1[acmag] = 0
alter @vb1[acmag] = 1
ac lin 1 1meg 1meg
let cap_t1_b1 = -imag(i(vt1))/(2*pi*1e6)
let cap_b1_b1 = -imag(i(vb1))/(2*pi*1e6)
let cap_t2_b1 = -imag(i(vt2))/(2*pi*1e6)
let cap_b2_b1 = -imag(i(vb2))/(2*pi*1e6)
print cap_t1_b1 cap_b1_b1 cap_t2_b1 cap_b2_b1
alter @vb1[acmag] = 0
alter @vt2[acmag] = 1
ac lin 1 1meg 1meg
let cap_t1_t2 = -imag(i(vt1))/(2*pi*1e6)
let cap_b1_t2 = -imag(i(vb1))/(2*pi*1e6)
let cap_t2_t2 = -imag(i(vt2))/(2*pi*1e6)
let cap_b2_t2 = -imag(i(vb2))/(2*pi*1e6)
print cap_t1_t2 cap_b1_t2 cap_t2_t2 cap_b2_t2
alter @vt2[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 1meg 1meg
let cap_t1_b2 = -imag(i(vt1))/(2*pi*1e6)
let cap_b1_b2 = -imag(i(vb1))/(2*pi*1e6)
let cap_t2_b2 = -imag(i(vt2))/(2*pi*1e6)
let cap_b2_b2 = -imag(i(vb2))/(2*pi*1e6)
print cap_t1_b2 cap_b1_b2 cap_t2_b2 cap_b2_b2
alter @vb2[acmag] = 0

save v(vddl) v(sw1) v(xp1.in) v(g1) v(clk) v(pha) v(phb) i(vt1) i(vb1) i(vt2) i(vb2) i(vvin) i(vvout)
+ i(vvhi) i(vvdd) i(vvddl) i(vvddc)
tran 2n 2.05u

* Take each plate's current late in each phase of the second period
meas tran ia_t1 avg i(vt1) from=1.25u to=1.38u
meas tran ia_b1 avg i(vb1) from=1.25u to=1.38u
meas tran ia_t2 avg i(vt2) from=1.25u to=1.38u
meas tran ia_b2 avg i(vb2) from=1.25u to=1.38u
meas tran ia_vin avg i(vvin) from=1.25u to=1.38u
meas tran ia_vout avg i(vvout) from=1.25u to=1.38u
meas tran ib_t1 avg i(vt1) from=1.75u to=1.88u
meas tran ib_b1 avg i(vb1) from=1.75u to=1.88u
meas tran ib_t2 avg i(vt2) from=1.75u to=1.88u
meas tran ib_b2 avg i(vb2) from=1.75u to=1.88u
meas tran ib_vin avg i(vvin) from=1.75u to=1.88u
meas tran ib_vout avg i(vvout) from=1.75u to=1.88u

* Take the charge of each supply over the second period, from a quiet
* moment with every gate open to the same moment one period later
meas tran q_vhi integ i(vvhi) from=1.02u to=2.02u
meas tran q_vdd integ i(vvdd) from=1.02u to=2.02u
meas tran q_vddl integ i(vvddl) from=1.02u to=2.02u
meas tran q_vddc integ i(vvddc) from=1.02u to=2.02u

* Time the first closing of S1 from its buffer's input, and the clock
* generator's phases in its second period
meas tran vdd_v find v(vddl) at=0.05u
meas tran vrail_v find v(g1) at=0.05u
let half = vdd_v/2
let rail_half = vrail_v/2
meas tran t_in when v(xp1.in)=$&half rise=1
meas tran t_gate when v(g1)=$&rail_half fall=1
meas tran t_clk when v(clk)=$&half rise=2
meas tran t_pha_on when v(pha)=$&half rise=1 td=1.4u
meas tran t_pha_off when v(pha)=$&half fall=1 td=1.4u
meas tran t_phb_on when v(phb)=$&half rise=1 td=0.9u
meas tran t_phb_off when v(phb)=$&half fall=1 td=0.9u
let drive_delay_ns = 1e9*(t_gate - t_in)
let clock_delay_ns = 1e9*(t_pha_on - t_clk)
let phase_a_ns = 1e9*(t_pha_off - t_pha_on)
let phase_b_ns = 1e9*(t_phb_off - t_phb_on)
print drive_delay_ns clock_delay_ns phase_a_ns phase_b_ns

* Report the operating point that the run held
let hold_code = code0
let hold_vin_v = hold_vin
let hold_vout_v = hold_vout
let hold_dv_v = hold_dv
print hold_code hold_vin_v hold_vout_v hold_dv_v vdd_v vrail_v
.endc
.end
