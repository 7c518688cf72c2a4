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

## Results

Every figure below comes from ngspice with the kit's models, except the model's agreement, which compares the model with the transistors, and the logic's rows, which come from Icarus and the stock flow. Two kinds of netlist are used, named in the last column:

- **extracted core**: the whole-converter benches (converter, range, crossing, start, sleep, wake, powerdown) run the drawn and extracted power core with the sensing blocks and the logic as schematics with estimated wire loads. `signoff` labels these rows "on the schematic" because the sensing blocks are schematics.
- **schematic**: the block benches (trip, buffer_loop, vout_monitor, precharge, switch_body, s5_switch).

Run C is `.ci/run` on a clean clone of commit 2a86511 on 2026-12-23: `signoff run` of both configurations at the four corners, with 30 mismatch samples at typical for the trip and monitor rows. It took 45 minutes of wall time on 8 cores and exited 0 with SIGNOFF OPEN, every failure being on the pending list. Run D is `.ci/run` on a clean clone of commit 4bcfe47 on 2026-12-23, with the model, the logic bench, the stock flow and the registered comparators. Its `make test` exited 0 with SIGNOFF OPEN in 74 minutes of wall time and 394.5 CPU minutes (`time` of the run; a gate-level wake run of 34 minutes overlapped its first minutes). Every figure that both runs give is the same in run D as in run C, except the hold 1 output at slow_cold, 1.4665 V, after the range bench's trim change. Its last step, `make datasheet`, stopped because the datasheet writer did not read the converter's post log; the writer now reads it, and `doc/datasheet.md` was written from run D's report.

| Figure | Specification | Result | Run, netlist |
|---|---|---|---|
| Output at 1.8 V and 200 uA, typical | 1.35 to 2.5 V | 1.7966 V | C, extracted core |
| Output at 1.3, 1.8, 2.6 and 3.2 V, 200 uA, every corner | 1.35 to 2.5 V | 1.5675 V (fast_hot, 3.2 V) to 1.8540 V (slow_cold, 1.3 V) | C, extracted core |
| Efficiency at the same inputs, every corner, both rails | at least 55 % | 69.6 % (fast_hot, 3.2 V) to 95.2 % (slow_cold, 1.8 V) | C, extracted core |
| Output resistance at typical, 1.3, 1.8, 2.6 and 3.2 V (3/2, 1, 2/3, 1/2) | (for the model) | 518, 22.6, 249, 143 ohm | C, extracted core |
| Net output current in the first window | within 5 % of the load (project row) | -2.28 to +0.75 % | C, extracted core |
| Power of both rails at 3.3 V with no load, typical | at most 180 uW | 127.3 uW | C, extracted core |
| Least margin of VHI over max(VIN, VOUT) while switching | at least -50 mV (project row) | -45.9 mV (fast_hot, 3.2 V) | C, extracted core |
| Least dead time at the switch gates | at least 5 ns (plan) | 19.9 ns (fast_hot) to 33.0 ns (slow_hot) | C, extracted core |
| Output at hold 1 (1/2 just above 2.96 V, the 3.0 V trip's falling edge), every corner | 1.35 to 2.5 V | 1.4602 to 1.4639 V | C, extracted core |
| Highest output, hold 4 (ratio 1 just below 2.4 V) at every corner | at most 2.5 V | 2.3773 V | C, extracted core |
| Output at the other six holds, typical | 1.35 to 2.5 V | 1.5368 to 2.2659 V | C, extracted core |
| Efficiency at the holds, typical | at least 75 % (stretch) | 70.99 % (3.3 V) to 94.85 % (ratio 1 below 2.4 V); missed | C, extracted core |
| Highest pin voltage after a change to a lower ratio, every corner | at most 3.3 V (project row) | 2.033 to 2.036, 2.872, 3.261 to 3.263 V for the 1.6, 2.4 and 3.0 V trips | C, extracted core |
| Output during a crossing of one trip, rising crossings at every corner, falling at typical | 1.35 to 2.5 V | 1.4571 to 2.3962 V, one ratio change each, 9.5 to 10 us of switching in the new ratio | C, extracted core |
| Start from an empty output and input to the window, right ratio | at most 700 us (project row) | 292.0 us (typical, 1.8 V), 315.5 us (typical, 3.3 V), 447.1 us (slow_cold, 1.2 V) | C, extracted core |
| Highest pin voltage in a start | at most 3.3 V (project row) | 2.768 V (typical, 3.3 V) | C, extracted core |
| Highest voltage across two terminals of an hv switch or the S5 shifter | at most 3.6 V (project row) | 3.451 V (slow_hot, crossing 3) | C, extracted core |
| Least margin of VHI over VOUT in sleep, pin falling below VOUT | at least -50 mV (project row) | -4.7 mV (slow_hot) | C, extracted core |
| Highest forward bias of a switch terminal over the wells in sleep | at most 300 mV (project row) | 174.6 to 344.0 mV; missed at slow_cold (344.0 and 331.4 mV), pending | C, extracted core |
| Wake-up, worse of EN before and after an edge | at most 5 us | 3.016 to 3.031 us | C, extracted core |
| Wake-up, stretch | at most 2 us | 3.031 us; missed | C, extracted core |
| Reference settling to 1 mV | at most 2 us | 0.654 to 0.832 us | C, extracted core |
| Power-down input current at 3.3 V | at most 500 nA | 1.75 to 26.5 nA | C, extracted core |
| Rising trips over corners | within 40 mV of 1.6, 2.4, 3.0 V | 1.5985 to 1.5995, 2.3974 to 2.3999, 2.9962 to 3.0029 V | C, schematic |
| Rising trips, 3 sigma of 30 samples | within 40 mV | 1.5887 to 1.6084, 2.3822 to 2.4163, 2.9789 to 3.0243 V | C, schematic |
| Hysteresis over corners and 3 sigma of 30 samples | 30 to 50 mV | 40.2 to 43.0 mV | C, schematic |
| Buffer phase margin | at least 55 deg | 66.1 deg (fast_hot) | C, schematic |
| S5 drive and on-resistance at a 1.2 V input | at least 1.0 V, at most 40 ohm (project rows) | 1.17 V (slow_cold), 21.5 ohm (slow_hot) | C, schematic |
| S5 after B1 rises under it | at most 50 mV left across it (project row) | 0.090 mV | C, schematic |
| S3 with body effect, 1/2 at 2.91 V, well on VIN | at most 150 ohm (project row) | 110.9 ohm (slow_cold) | C, schematic |
| S1 and S5 in the drawn core at a 1.2 V input | at most 150 and 40 ohm (project rows) | 114.7 ohm (slow_cold), 31.7 ohm (slow_hot) | C, extracted core alone (`core_switch`) |
| Output monitor thresholds, corners and 3 sigma | within 2 % | -0.86 to +1.72 % | C, schematic |
| Model against transistors, output at 1.8 V and 200 uA, typical | at most 30 mV | 0.895 mV (model 1.7957 V, transistors 1.7966 V) | D, model fitted to the extracted core |
| Model's output resistance in 3/2, typical | at most 600 ohm (project row) | 500.3 ohm | D, extracted core |
| Logic bench failures and outputs unknown after reset | 0 and 0 | 0 and 0 | D, RTL in Icarus |
| Routed logic: worst setup and hold slack, slow and fast, 5 % derate; routing violations | at least 0 ns; 0 | 12.66 ns, 0.118 ns; 0 | D, stock flow |

The locked rows "lowest" and "highest output over the input range" run the range bench at its default hold, hold 1; the project rows `output_max_hold`, `output_min_holds` and `output_max_holds` carry the other holds. The range and crossing runs report that their operating point converged only through ngspice's transient fallback; the benches then read only settled windows after the output preset is released.

The whole set is judged by `make test`, which leaves its table in `build/signoff/rolling_ratio/spec/table.md`. Rows still unmet, and every part not built yet, stand in `signoff/pending`, which CI prints.

## Getting started

You need the tools of the `chip` machine image: ngspice 45 with its Icarus bridge, Icarus Verilog 13, xschem, Magic, netgen, KLayout, Python 3 with Matplotlib for `make sweep` (`pip install matplotlib`), GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool, which the project needs for every check. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL that something failed that is not.

Two commands cover the daily work:

```
make sim                  # whole converter at typical, 1.8 V, 200 uA: output voltage, ratio, efficiency
make test                 # unit tests, signoff run on every configuration, then signoff/pending
```

## Commands

| Command | What it does |
|---|---|
| `make netlist` | netlists every xschem leaf cell into `build/spice` |
| `make build` | netlists, compiles the logic for co-simulation, and draws the power core into `build/layout/power_core.gds` |
| `make sim CORNER=typ VIN=1.8 ILOAD=200u` | runs the whole converter and prints output voltage, ratio and efficiency |
| `make wake CORNER=slow TEMP=-20` | steps EN just before and just after a clock edge and prints the worse wake-up time |
| `make layout` | draws the power core with Magic (`layout/power_core.tcl`), prints its size and extracts its netlist |
| `make drc`, `make lvs`, `make pex` | runs one check of `signoff/power_core.toml` on the drawn core |
| `make layout-png` | draws `doc/power_core.png` from the GDS with KLayout |
| `make sweep CORNER=typ TEMP=85 JOBS=2` | runs the whole converter from 1.2 to 3.3 V in both directions at 200 uA and writes a table and two plots into `build/sweep` |
| `make sweep-doc CORNER=typ [TEMP=85]` | copies the plots of that sweep into `doc/` |
| `make crossings` | runs each block's shortest bench at six corner crossings off the sign-off corners (`scripts/crossings.sh`) |
| `make model` | runs the converter in each ratio, the trip and the wake benches at typical, fits the real-number model and prints its agreement with the transistors |
| `make logic` | runs the logic bench and the reset test in Icarus (`make logic-bench`), then the stock flow (`make flow`) |
| `make flow` | runs the stock OpenROAD flow on `ratio_fsm` at the slow and fast corners with a 5 % derate and prints slack and routing violations |
| `make wake-gates VIN=1.8` | runs the wake bench at typical with the routed `ratio_fsm` as standard cells at transistor level |
| `make datasheet` | writes `doc/datasheet.md` and `doc/wake_typ.png` from the last sign-off run in `build/signoff`, running `make test` first if there is none |
| `make test` | runs the unit tests, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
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
| crossing | cross 1 to 6, iload | vin_peak, vhi_peak, vin_min, changes, vout_min, vout_max, switching_us, stress_v; crossings 1 to 3 step the source up across 1.6, 2.4 and 3.0 V, 4 to 6 down across 2.96, 2.36 and 1.56 V |
| start | vin | startup_us, vin_min, vin_peak, stress_v from an empty pin and output (`scripts/start_time.py`) |
| sleep | case 1 or 2 | sleep_margin_mv and well_forward_mv while the pin falls below (1) or rises above (2) VOUT in sleep |
| wake | vin | wake_us, the worse of EN 5 ns before an edge from cold and 5 ns after an edge after a sleep, and ref_settle_us |
| powerdown | vin | iin_na with EN low |
| buffer_loop | | phase_margin_deg of the reference buffer with its comparator load |
| trip | | rising trips and hysteresis of the three comparators |
| vout_monitor | | threshold errors, settling, enable time, power and power-down currents of the output monitor |
| precharge | vin | ipre_empty_ua, the precharge current into an empty output |
| switch_body | | s3_ron_ohm, S3 in 1/2 at 2.91 V with its well on VIN |
| s5_switch | | drive, on-resistance and off level of S5, and the residual after B1 rises under it |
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

## CPU time

The times below are the sums over the run folders of run C (from each deck's start to its last file), read with all 8 cores busy, so they are close to CPU time. They are recorded as a benchmark, not held by a test. The whole of `.ci/run` took 258.5 CPU minutes (`time` of the run) and 45 minutes of wall time. Run D took 394.5 CPU minutes and 74 minutes, over the 360 CPU minutes that a later machine with fewer cores allows: the model bench and its planted fault add two runs of about 17 CPU minutes each, and the model's fault runs after the slow_cold start, which sets the wall time. Its longest single run is the slow_cold start, 17.4 minutes.

| Bench | Runs | CPU time | Longest run |
|---|---|---|---|
| crossing | 15 | 83.1 min | 7.6 min |
| converter | 17 | 43.0 min | 3.0 min |
| range | 14 | 33.5 min | 3.1 min |
| start | 3 | 27.8 min | 17.4 min (slow_cold, 1.2 V) |
| trip | 34 | 24.3 min | 0.7 min |
| wake | 16 | 20.1 min | 1.6 min |
| vout_monitor | 34 | 14.1 min | 0.4 min |
| sleep | 8 | 9.1 min | 1.3 min |
| powerdown | 4 | 2.9 min | 0.8 min |
| buffer_loop, s5_switch, precharge, switch_body | 24 | under 0.2 min | |
| core_switch (`signoff/power_core.toml`) | 4 | 0.3 min | 0.1 min |
| layout, DRC, LVS and extraction of the core | | about 1 min | |

## Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project, rebuilds and runs against the row named below. A fault counts as caught when that row fails.

| Fault | Slip | Caught by |
|---|---|---|
| `small_coupling_cap` | the S5 shifter's coupling capacitor drawn 8 um square in place of 26 um | row `s5_drive` |
| `swapped_centroid_unit` | one unit of the capacitor array's centroid pattern drawn as the other capacitor | LVS of `power_core` |
| `one_sample_change` | the logic confirms a ratio change on one sample | row `logic_bench` |
| `small_flying_caps` | both flying capacitors sized at 90 units in place of 120 in both views, as from a wrong MIM density | row `model_rout_3_2` (the model's output resistance in 3/2, at most 600 ohm) |

## Layout of the power core

![Power core layout](doc/power_core.png)

The power core holds the eleven switches, the two flying capacitors, the fourteen level shifters and drivers, S5's gate shifter, the gate-drive rail and the precharge. In run C it is 1574.0 by 1562.3 um (2.459 mm2), drawn by `layout/power_core.tcl` in Magic, and `signoff/power_core.toml` checks it: LVS matches 250 devices and 35 ports, extraction adds 36.5 pF of wiring capacitance, and the planted fault `swapped_centroid_unit` is caught by LVS. DRC is clean but for the recommended rule MIM.gR (at most 174,800 um2 of MIM a chip), which the specification's two 1 nF flying capacitors cannot meet on MIM; it stands in `signoff/pending`.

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
