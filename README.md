# rolling-ratio

rolling-ratio is a switched-capacitor converter in IHP SG13G2 that feeds the LDO of a battery-less 2.4 GHz tag from its rectified input. It takes 1.2 to 3.3 V at VIN and holds VOUT between 1.35 and 2.5 V at 200 uA by choosing one of four series-parallel ratios (3/2, 1, 2/3 and 1/2) from three comparators on a divided copy of VIN. It has no output regulation loop and switches at the 1 MHz clock of the tag. Between bursts it sleeps with EN low.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the operating conditions, the electrical characteristics over the corners, the main curves and the output-voltage error budget. `make datasheet` writes it from the last sign-off run.

The floating switch S5 between the two flying capacitors is what sets the design apart. Its gate is referred to the capacitor node B1 and lifted above it by a coupled edge, so S5 conducts well at a 1.2 V input where a gate swinging between capacitor nodes would get 0.6 V of drive.

## Block diagram

```
 VREF 0.6 V --> ref_buffer --VREFB--+
               (own bias, start-up) v
 VIN --> input_divider --taps--> comparator x3 --CMP1..3--+
        (gated rppd string)                                |
 VIN, VOUT --> vout_monitor (VOUT against k VIN) --CMPO---+
                                                           v
 EN -------------------------------------------------> ratio_fsm (SystemVerilog, d_cosim)
 CLK 1 MHz --> nonoverlap_clock (enabled by PHEN) ----> |  SW1..SW11, VHIIN, VHIOUT, PRE
                                                         v
 +---------------------- power_core (drawn, extracted) ------------------------+
 |  level_shifter --> gate_driver (x14)       float_gate_shifter (gate of S5)  |
 |  vhi_switch (VHI from VIN or VOUT, passive selector in sleep)               |
 |  precharge (VIN to VOUT, current-limited, at a start from empty)            |
 VIN ===========> power_stage (S1..S11, C1, C2) ==============================> VOUT
 +-----------------------------------------------------------------------------+
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | power in | 1.2 to 3.3 V | rectified input |
| VOUT | power out | 1.35 to 2.5 V | LDO input, 100 nF outside |
| VDD | supply | 1.08 to 1.32 V | always-on rail for the logic, buffer and comparators |
| VSS | ground | 0 V | |
| EN | in | VDD logic | low resets the logic at once, opens every switch and turns the sensing off |
| CLK | in | VDD logic | 1 MHz switching clock |
| VREF | in | 0.6 V | reference of the ratio thresholds |

## Operation

At EN the bias, buffer, divider, comparators and output monitor start at once, and the logic sees EN through a two-flop synchroniser. From the third falling clock edge after EN, when the comparators and the monitor have settled, the logic takes the registered comparator code as its sample and searches the first ratio with three monitor comparisons half a period apart. It starts in the ratio nearest to the sample whose window (0.8 k VIN to k VIN) holds VOUT, as far as its three comparisons reach. Where no neighbouring ratio qualifies, the sampled ratio precharges (VOUT below its window, as at a start from empty) or holds in a guard (VOUT above it). A sample of ratio 1 with VOUT above VIN is compared with 1.07 VIN. Above it, the sleep left the converter in 3/2, and 3/2 starts on the VOUT rail, because ratio 1 would run backwards and hold the pin at VOUT, above its falling trip, although the source may not hold it there under ratio 1's load. Below it, ratio 1 runs on the VOUT rail, because the monitor's k = 1 error is larger than ratio 1's own drop. A sample of ratio 1 with VOUT between 2/3 VIN and 0.8 VIN starts 2/3, which runs backwards until two samples change it to ratio 1 after a precharge. Both gate-drive rail switches stay open through the search, with the passive selector holding VHI, until a comparison of VOUT against VIN has been registered. Every run starts in phase B, which returns the flying capacitors' charge to VOUT. Switching starts 4.0 to 4.5 us after EN, depending on the phase of EN against the clock, and the datasheet gives the worst case over the corners.

While running, the logic changes ratio after two consecutive samples that agree. Samples taken before the first switching edge after a wake do not count, because they see the pin at its open-circuit level, and a change to a lower ratio counts samples only from 2.5 periods into the run. In ratio 1 the pin is tied to the output, and by then the divider and comparators have followed it under load. In 3/2, 2/3 and 1/2 the pin follows the load only with the source's time constant, 10 us with 1 kohm and 10 nF, so a wake just above a rising trip can change to the lower ratio through a guard. In the long-sleep wake at trip 3 (source 3.138 V, 2/3 settled before the sleep with the pin at 2.97 V, 200 uA, typical), 2/3 switched from 4.52 us after EN, the samples changed to 1/2 at 8.5 us, and every switch stayed open in the guard for 185.0 us, until VOUT fell under half the pin (`signoff sim signoff/rolling_ratio.toml wake_sleep --corner typical --at trip=3 --at iload=0.0002 --at after=260` in the work tree on 2026-12-25, before the output monitor got its drain select MWD107, extracted core). A change to a lower ratio holds every switch open until VOUT is below the new ratio times VIN. A change to a higher ratio whose output is below 0.8 times the new ratio times VIN precharges first, so the pin does not fall past the next trip. The gate-drive rail follows each comparison of VOUT against VIN, except in 3/2 while VOUT is below VIN and in the first period after a guard, where the pin can fall under VOUT before the next comparison; both rail switches are then open and the rail capacitor holds VHI. EN low opens every switch at once, and the sleep keeper in `vhi_switch` then holds a rail switch on the higher of VIN and VOUT and parks the top plates on VOUT.

## Results

Every figure of the converter is in the datasheet, [doc/datasheet.md](doc/datasheet.md), which names the run that made it at its top. `make datasheet` writes it from the last `signoff run` in `build/signoff/rolling_ratio`, so the datasheet and its figures always come from one run. Its section "Sign-off rows" lists every row of that run as `signoff` judged it, with its limit, its least and greatest value, the corner of its worst value and its netlist, and its other sections give the main figures, the output-voltage error budget and the model's parameters. This README gives no figure of its own from a sign-off run, so it cannot fall behind the datasheet. The datasheet in the repository was written from run I, the clean-clone CI run named under CPU time.

Every figure comes from ngspice with the kit's models, except the model's agreement, which compares the model with the transistors, and the logic's rows, which come from Icarus and the stock flow. Two kinds of netlist are used:

- **extracted core**: the whole-converter benches (converter, range, crossing, start, sleep, wake, wake_sleep, powerdown) run the drawn and extracted power core with the sensing blocks and the logic as schematics with estimated wire loads. `signoff` labels these rows "on the schematic" because the sensing blocks are schematics.
- **schematic**: the block benches (trip, buffer_loop, vout_monitor, precharge, switch_body, s5_switch).

The range and crossing runs report that their operating point converged only through ngspice's transient fallback; the benches then read only settled windows after the output preset is released.

The whole set is judged by `make test`, which leaves its table in `build/signoff/rolling_ratio/spec/table.md`. Rows still unmet, and every part not built yet, stand in `signoff/pending`, which CI prints.

## Getting started

You need the tools of the `chip` machine image: ngspice 45 with its Icarus bridge, Icarus Verilog 13, xschem, Magic, netgen, KLayout, Python 3 with Matplotlib for `make sweep` (`pip install matplotlib`), GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool, which the project needs for every check. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL that something failed that is not.

Two commands cover the daily work:

```
make sim                  # whole converter at typical, 1.8 V, 200 uA: output voltage, ratio, efficiency
make test                 # unit tests, signoff run on every configuration, signoff/pending, what failed
```

`make sim` exits 0 once it has printed its three figures, and fails when any is missing, whatever the cause. `signoff sim` also lists the converter bench's rows at other operating points (the quiescent power at no load, for example) as not measured; the command leaves those out. CI runs `make sim` at its defaults after `make test`, so this first command is proven on every landing.

## Commands

| Command | What it does |
|---|---|
| `make netlist` | netlists every xschem leaf cell into `build/spice` |
| `make build` | netlists, compiles the logic for co-simulation, and draws the power core into `build/layout/power_core.gds` |
| `make sim CORNER=typ VIN=1.8 ILOAD=200u` | runs the whole converter and prints output voltage, ratio and efficiency; it fails when a figure is missing |
| `make wake CORNER=slow TEMP=-20` | steps EN just before and just after a rising clock edge and just after a falling one, and prints the worst wake-up time |
| `make start-full CORNER=typ VIN=1.8` | runs a start from an empty pin and output until the converter switches in the source's own ratio, and prints the time to it, the highest output on the way and the run's CPU time |
| `make layout` | draws the power core with Magic (`layout/power_core.tcl`), prints its size and extracts its netlist |
| `make drc`, `make lvs`, `make pex` | runs one check of `signoff/power_core.toml` on the drawn core |
| `make layout-png` | draws `doc/power_core.png` from the GDS with KLayout |
| `make sweep CORNER=typ TEMP=85 JOBS=2` | runs the whole converter from 1.2 to 3.3 V in both directions at 200 uA and writes a table and two plots into `build/sweep` |
| `make sweep-doc CORNER=typ [TEMP=85]` | copies the plots of that sweep into `doc/` |
| `make crossings` | runs each block's shortest bench at six corner crossings off the sign-off corners (`scripts/crossings.sh`) |
| `make model` | runs the block benches of the extracted core and the sensing blocks, the trip bench and the converter at 1.3, 1.8, 2.6 and 3.2 V at typical, builds the real-number model from the block runs alone and prints its agreement with the converter at each input |
| `make logic` | runs the logic bench and the reset test in Icarus (`make logic-bench`), then the stock flow (`make flow`) |
| `make flow` | runs the stock OpenROAD flow on `ratio_fsm` at the slow and fast corners with a 5 % derate and prints slack and routing violations |
| `make wake-gates VIN=1.8` | runs the wake bench at typical with the routed `ratio_fsm` as standard cells at transistor level |
| `make datasheet` | writes `doc/datasheet.md` and `doc/wake_typ.png` from the last sign-off run in `build/signoff`, running `make test` first if there is none |
| `make test` | runs the unit tests, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` and, again at the end, signoff's lines for each check that did not pass and each verdict, so that the tail of a CI log names them |
| `make help`, `make clean` | list the targets, remove `build/` |

CORNER is `typ`, `slow` or `fast`. With `slow`, a TEMP above 27 C runs the slow_hot corner and anything else slow_cold. VIN must lie within 1.2 to 3.3 V, ILOAD must not be negative and TEMP must lie within -20 to 85 C; any other value stops the command before it writes anything. JOBS sets the cores of `make sweep` and defaults to `nproc`.

To run one bench yourself, name it and a corner, and set the bench's parameters with `--at`:

```
signoff sim signoff/rolling_ratio.toml range --corner typical --at hold=4 --at iload=0.0002
signoff sim signoff/rolling_ratio.toml crossing --corner slow_cold --at cross=3 --at iload=0.0002
signoff sim signoff/rolling_ratio.toml start --corner typical --at vin=3.3
```

Every whole-converter run uses the extracted core unless you add `--schematic`.

## How the benches run

Every bench is a plain ngspice deck in `benches/`. It feeds VDD from the corner's supply, VIN from the rectifier's open-circuit voltage behind 1 kohm with 10 nF at the pin, and the clock and enable through 100 ohm with 2 ns edges. VOUT carries 100 nF and the load. A bench prints its figures only at the operating point that its row names; otherwise it prints why and no figure.

The converter and range benches wake the converter with the output preset near its balance, trim the source so that the pin settles on its target, release the preset, and read two 5 us windows with a 60 mV charge step on the output between them. `scripts/settled.py` takes each figure where the net output current is zero, so the output is the settled one and not the preset; the pin must be within 10 mV of its target and the ratio code the expected one. Efficiency is an energy balance of both supplies, less the change of energy in the flying capacitors and on VHI, and a figure outside 0 to 100 % is a bench fault that prints nothing.

| Bench | Parameters | What it prints |
|---|---|---|
| converter | vin, iload, start_offset | vout, efficiency_pct or pq_uw, rout_ohm, drift_pct, vin_pin, ratio, vhi_margin_mv, dead_time_ns (`scripts/dead_time.py`), stress_v (`scripts/stress.py`) |
| sweep | pin, rising, trip1 to trip3, hyst, iload | vout, efficiency_pct, vin_pin, ratio, rout_ohm, drift_pct, vhi_margin_mv at one point of `make sweep` |
| range | hold 1 to 8, iload | the same as converter and vout_min, vout_max, efficiency_peak_pct; holds 1.2 V (2), below 1.6 V (3), below 2.4 V (4), below 3.0 V (5), 3.3 V (6), above 2.36 V (7), above 1.56 V (8), above 2.96 V (1) |
| crossing | cross 1 to 6, iload | vin_peak, vhi_peak, vin_min, changes, vout_min, vout_max, switching_us, vhi_margin_mv (`scripts/crossing.py`), stress_v; crossings 1 to 3 step the source up across 1.6, 2.4 and 3.0 V, 4 to 6 down across 2.96, 2.36 and 1.56 V |
| start | vin, full | startup_us, vin_min, vin_peak, vout_max, vhi_margin_mv, stress_v from an empty pin and output (`scripts/start_time.py`); with full=1 it runs on to the source's own ratio and prints own_ratio_us in place of startup_us |
| sleep | case 1 or 2 | sleep_margin_mv and well_forward_mv while the pin falls below (1) or rises above (2) VOUT in sleep |
| wake | vin | wake_us, the worst of EN 5 ns before a rising edge from cold, 5 ns after one after a sleep and 5 ns after a falling edge after another sleep, ref_settle_us and vhi_margin_mv |
| wake_sleep | trip 1 to 5, iload, after | wake_us, vin_wake, vin_peak, vhi_margin_mv, vout_min, vout_max and changes of a wake after 60 us of sleep, and right_ratio_us, the time from EN to switching in the one ratio that holds the loaded pin, where there is one (`scripts/wake_sleep.py`); trips 1 to 3 settle 30 mV below the 1.6, 2.4 and 3.0 V rising trips and the pin rises past them in sleep, trip 4 settles in 2/3 just above 2.36 V and the source falls to 2.30 V in sleep (ratio 1 is right after it), trip 5 settles in 3/2 from a source held at 1.615 V, where only 3/2 holds the loaded pin; the run ends `after` us after the wake (21 unless set) |
| powerdown | vin | iin_na with EN low |
| buffer_loop | | phase_margin_deg of the reference buffer with its comparator load |
| trip | | rising trips and hysteresis of the three comparators |
| vout_monitor | | threshold errors, settling, enable time, power and power-down currents of the output monitor |
| precharge | vin | ipre_empty_ua, the precharge current into an empty output |
| switch_body | | s3_ron_ohm, S3 in 1/2 at 2.91 V with its well on VIN |
| s5_switch | vin | drive, on-resistance and off level of S5 in 3/2, and the residual after B1 rises under it; it prints nothing at an input outside 3/2's range of 1.2 to 1.6 V |
| core_switch (power_core.toml) | | on-resistance of S1 and S5 in the drawn core |
| model | vin, iload | the model's fitted parameters, vout_model against vout_transistor, vout_error_mv (`scripts/model_bench.py`, a command bench) |
| logic | | failures and reset_unknowns of `benches/logic/ratio_fsm_tb.sv` over the cases in `tests/cases/logic` (a command bench) |
| flow | | setup_slack_ns, hold_slack_ns and route_violations of the stock flow (`scripts/flow.sh`, a command bench) |

## Input sweep

`make sweep` runs the sweep bench (`benches/sweep.sp`) at every 0.1 V of the pin from 1.2 to 3.3 V, 20 mV below each rising trip and 20 mV above each falling trip, where the output is at its extremes, all at 200 uA. Each point is settled from two output levels as in the converter and range benches. The bench wakes the converter at a level where every comparator is clear of its hysteresis, then moves the source to the pin target, from below for a rising input and from above for a falling one, so a point inside a hysteresis band keeps the ratio of its direction. It expects the ratio of the nominal trips (1.6, 2.4 and 3.0 V rising, 40 mV lower falling), which `scripts/sweep.py` passes as parameters, and a run that ends in another ratio prints nothing. Outside the hysteresis bands the ratio does not depend on the direction, so those grid points run once and are listed under both directions. `scripts/sweep.py --both-ways` runs them twice.

The results go into `build/sweep/CORNER`, or `build/sweep/CORNER_TEMP` when TEMP is given:

| File | Contents |
|---|---|
| sweep.csv | direction, pin_target_v, pin_settled_v, ratio, vout_v, efficiency_pct, status, reason, run_folder |
| sweep_output.png | settled VOUT against the settled pin in both directions, with the 1.35 and 2.5 V limits and the trips |
| sweep_efficiency.png | efficiency against the settled pin, with the 55 % limit and the trips |
| rising.log, falling.log | output of each `signoff sim` |

A point without figures has the status missing and the post script's reason, and it is drawn as a red cross at its pin target. `make sweep` then exits 1 after it has written the table and the plots.

The plots below come from run S, `make sweep CORNER=typ JOBS=2` at commit 1df7d00 on 2026-12-23, ngspice on the extracted core with the sensing blocks and the logic as schematics. All 50 points were measured in 28 runs, which took 43.6 minutes of wall time and 83.0 CPU minutes (the sweep's own count over its child processes). The settled output stays between 1.4603 V (falling, 1/2 at 2.98 V) and 2.3773 V (rising, ratio 1 at 2.38 V), inside the specification's 1.35 to 2.5 V. Efficiency lies between 70.999 % (1/2 at 3.3 V) and 94.854 % (ratio 1 at 2.38 V), above the specification's 55 % at every point. 

Run T is `make sweep CORNER=slow TEMP=85 JOBS=6` at commit 5ae899f on 2026-12-23, at the slow_hot corner (ss, VDD 1.08 V, 85 C) on the same netlists, with the comparators registered on the falling CLK edge. All 50 points were measured in 17.1 minutes of wall time and 81.4 CPU minutes. The output stays between 1.4592 V (falling, 1/2 at 2.98 V) and 2.3766 V (rising, ratio 1 at 2.38 V), and efficiency between 71.58 % (1/2 at 3.3 V) and 95.35 % (ratio 1 at 2.38 V). At 1.3, 1.8, 2.6 and 3.2 V it gives 1.8516, 1.7960, 1.6862 and 1.5711 V at 83.5, 94.8, 77.1 and 72.0 %. The fast sweep has not been run.

![Output voltage against input, typical](doc/sweep_output_typ.png)

![Efficiency against input, typical](doc/sweep_efficiency_typ.png)

![Output voltage against input, slow, 85 C](doc/sweep_output_slow_85.png)

![Efficiency against input, slow, 85 C](doc/sweep_efficiency_slow_85.png)

## Start to the source's own ratio

A start from an empty pin and output ends in the first ratio that is right for the pin, and the start rows are read there. At typical and 1.8 V the precharge sags the pin below the 1.6 V trip, so that start ends in 3/2 with the pin at 1.23 V. `make start-full` runs the same start on until the converter switches in the source's own ratio (ratio 1 at 1.8 V) with its output settled, its net output current within 5 % of the load, and prints the time to it (own_ratio_us), the highest output on the way (vout_max), the lowest and highest pin, the least VHI margin and the device stress. A run that leaves the source's own ratio again after reaching it prints nothing. The run is too long for CI, so it gets 150 minutes in a copy of the configuration.

Run U is `make start-full` (typical, 1.8 V) in the work tree on 2026-12-24, extracted core with the sensing blocks and the logic as schematics. It printed no figure and exited non-zero after 49.4 CPU minutes, on a machine whose other cores were busy. The output reached the window in 3/2 at 292 us and rose in 3/2 to 2.2745 V, inside the window, while the pin came back over the 1.6 V trip. The logic changed to ratio 1 at 785.5 us and held every switch open in the guard until 893.5 us. Ratio 1 then ran with S5 half on, so the pin and the output fell together at about 20 mV/us and the logic went back to 3/2 at 923.5 us with the pin at 1.29 V; the design notes (Transitions) give the cause. Its record (`build/start_full/sim`) gives a highest output of 2.2745 V, a lowest pin of 1.103 V from the first switching period to the start of ratio 1, a highest pin of 2.050 V and a least VHI margin of -284 mV, in the first period after the precharge. The run cannot finish under 10 CPU minutes: 500 us of it are switching in 3/2 at about 300 time points a microsecond, about 40 minutes.

## CPU time

Run I is `.ci/run` on a clean clone of commit d2c4af2 on 2026-12-25, with nothing else running on the machine. It took 413.4 CPU minutes (`/usr/bin/time` of the whole run, user and system) and 57.8 minutes of wall time on 8 cores, of which `make test` took 56.0 minutes. That is far above the 220 CPU minutes that a 2-core machine would allow, and on 2 cores the run would need about 3.5 hours, past CI's 120 minutes.

Run J is `signoff run signoff/rolling_ratio.toml` on a clean clone of commit 7a7dd53 on 2026-12-25, on a machine about 1.8 times slower than run I's, with the configuration's `abstol` and `vntol` raised by a tenth (1.1 pA and 1.1 uV) to see whether any deck stops on a small change of its path. None stopped: the verdict was OPEN on the same two pending rows, and the figures matched run I's (extracted core with the sensing blocks and the logic as schematics; start_vhi_margin -52.9839 against -52.9824 mV, the powerdown current at fast_hot 101.513 against 101.51 nA). It took 98.0 minutes of wall time and 743.6 CPU minutes on 8 cores. Its longest runs were the slow_cold start (22.8 minutes of wall time), crossing 2 at fast_hot (16.6) and the held-source wake at typical (11.2); the time limits in `signoff/rolling_ratio.toml` are at least twice these. A probe of the power-down bench at slow_cold with eight such changes of the tolerances (`signoff sim` with a copy of the configuration in the work tree of 7a7dd53, extracted core) gave 14.633 to 14.641 nA in seven, each after ngspice's transient fallback, and 12.441 nA in the eighth (`vntol` 0.8 uV), whose operating point converged by gmin stepping.

Run K is `.ci/run` on a clean clone of commit fa17296 (the time limits and the end of `make test` above) on 2026-12-25, on run J's machine with nothing else running. It exited 0: rolling_ratio OPEN on the two pending rows with run I's figures (extracted core; start_vhi_margin -52.9824 mV, crossing_vhi_margin -63.6694 mV at fast_hot), power_core OPEN on MIM.gR alone, all planted faults caught, and `make sim` printed 1.7966 V, ratio 1 and 94.183 %. It took 107.6 minutes of wall time, of which `make test` took 104.3, and 777.0 CPU minutes, so on that machine CI's 120 minutes leave about 12 to spare.

The table gives the sums over the run folders of the clean-clone run of commit 7b272da on 2026-12-25, the run before run I, whose decks differ from run I's only in the sleep deck's truncation factor (407.0 CPU minutes in all). Each sum runs from a deck's start to its last file, so it is a wall time of runs that shared the 8 cores. The table is recorded as a benchmark, not held by a test.

| Bench | Runs | Time | Longest run |
|---|---|---|---|
| crossing | 15 | 97.2 min | 8.6 min (crossing 2, fast_hot) |
| wake_sleep | 18 | 70.5 min | 6.1 min (trip 5, fast_hot) |
| converter | 17 | 56.8 min | 4.2 min |
| range | 14 | 44.1 min | 4.0 min |
| wake | 16 | 32.4 min | 2.4 min |
| trip | 34 | 28.2 min | 0.9 min |
| vout_monitor | 34 | 21.2 min | 0.7 min |
| start | 3 | 18.4 min | 11.8 min (slow_cold, 1.2 V) |
| model | 5 | 15.9 min | 4.0 min |
| sleep | 8 | 10.5 min | 1.5 min |
| powerdown | 4 | 3.2 min | 1.0 min |
| flow | 1 | 2.2 min | |
| buffer_loop, s5_switch, precharge, switch_body, logic | 29 | under 0.3 min | |

The slow_cold start is the one run over 10 minutes: 25,000 of its time points are the 85 us of switching from the end of the precharge to the window, which no stop rule can shorten. `make start-full` (start to ratio 1, typical, 1.8 V, not in CI) took 49.4 CPU minutes in run U.

## Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project, rebuilds and runs against the row named below. A fault counts as caught when that row fails.

| Fault | Slip | Caught by |
|---|---|---|
| `small_coupling_cap` | the S5 shifter's coupling capacitor drawn 8 um square in place of 26 um | row `s5_drive` |
| `swapped_centroid_unit` | one unit of the capacitor array's centroid pattern drawn as the other capacitor | LVS of `power_core` |
| `one_sample_change` | the logic confirms a ratio change on one sample | row `logic_bench` |
| `small_flying_caps` | both flying capacitors sized at 90 units in place of 120 in both views, as from a wrong MIM density | row `model_rout_3_2` (the model's output resistance in 3/2 from the switch and capacitor block run at 1.3 V, `compare=0`, at most 600 ohm) |

## Layout of the power core

![Power core layout](doc/power_core.png)

The power core holds the eleven switches, the two flying capacitors, the fourteen level shifters and drivers, S5's gate shifter, the gate-drive rail with its sleep keeper and the precharge. It is 1574.0 by 1562.3 um (2.459 mm2), drawn by `layout/power_core.tcl` in Magic, and `signoff/power_core.toml` checks it: with the sleep keeper drawn, LVS matches 278 devices and 35 ports, extraction adds 36.99 pF of wiring capacitance, and the planted fault `swapped_centroid_unit` is caught by LVS (`signoff run signoff/power_core.toml` in the work tree, 2026-12-24). DRC is clean but for the recommended rule MIM.gR (at most 174,800 um2 of MIM a chip), which the specification's two 1 nF flying capacitors cannot meet on MIM; it stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | hand-written levels above the leaves: the top cell `rolling_ratio`, the banks and `power_core` |
| `rtl/` | the ratio state machine |
| `model/` | the real-number model of the converter and its testbench |
| `flow/` | the stock flow's configuration, constraints and hooks for `ratio_fsm` |
| `layout/` | the Magic script of the power core and its extraction script |
| `benches/` | ngspice benches |
| `signoff/` | sign-off configurations, the copy of the locked limits, and the pending list |
| `scripts/` | the measurement scripts of the benches, the model's fit, the input sweep, the datasheet writer, the stock flow, the corner-crossing script, the layout picture and the argument check of the make targets |
| `tests/` | unit tests of the measurements, the logic bench's cases (`tests/cases/logic`) and the planted faults |
| `doc/` | datasheet, review table, design notes, the wake-up attempts, the layout picture and the plots of the input sweep |
