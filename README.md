# rolling-ratio

rolling-ratio is a switched-capacitor converter in IHP SG13G2 that feeds the LDO of a battery-less 2.4 GHz tag from its rectified input. It takes 1.2 to 3.3 V at VIN and holds VOUT between 1.35 and 2.5 V at 200 uA by choosing one of four series-parallel ratios (3/2, 1, 2/3 and 1/2) from three comparators on a divided copy of VIN. It has no output regulation loop and switches at the 1 MHz clock of the tag. Between bursts it sleeps with EN low.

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

Every figure below comes from schematic simulations in ngspice with the kit's models, with estimated wire loads. None comes from an extracted layout, because no layout is drawn yet, and none from the model, which is not built yet. The run that made each figure is named in the last column.

Run A is `.ci/run` on a clean clone (2026-12-22), which runs `signoff run signoff/rolling_ratio.toml` at every corner and 30 mismatch samples. Runs B are single benches in the work tree with `signoff sim signoff/rolling_ratio.toml BENCH --corner CORNER`, made after fixes to the wake, power-down and range benches that run A showed to be needed.

| Figure | Specification | Result | Run (schematic) |
|---|---|---|---|
| Output at 1.8 V and 200 uA, typical | 1.35 to 2.5 V | 1.794 V | A |
| Output at 1.3, 1.8, 2.6 and 3.2 V, 200 uA, every corner | 1.35 to 2.5 V | 1.564 to 1.848 V | A |
| Efficiency at the same inputs, every corner, both rails | at least 55 % | 74.1 % worst (fast_hot, 3.2 V) to 90.9 % | A |
| Power of both rails at 3.3 V with no load, typical | at most 180 uW | 122 uW | A |
| Least margin of VHI over max(VIN, VOUT) | at least -50 mV (project row) | -46 mV worst (fast_hot, 3.2 V) | A |
| Least dead time at the switch gates | at least 5 ns (plan) | 22.3 ns typical, 29.0 ns slow_cold | A, `scripts/dead_time.py` |
| Rising trips over corners | within 40 mV of 1.6, 2.4, 3.0 V | 1.5985 to 1.5995, 2.3974 to 2.3999, 2.9962 to 3.0027 V | A |
| Rising trips, 3 sigma of 30 samples | within 40 mV | 1.587 to 1.611, 2.378 to 2.419, 2.975 to 3.021 V | A |
| Hysteresis over corners and 3 sigma of 30 samples | 30 to 50 mV | 40.4 to 42.5 mV | A |
| Buffer phase margin | at least 55 deg | 66.1 deg worst (fast_hot) | A |
| S5 drive and on-resistance at a 1.2 V input | 1.0 V and 40 ohm (project rows) | 1.44 V and 20.9 ohm worst (slow_hot) | A |
| Wake-up, worse of EN before and after an edge | at most 5 us | 3.01 to 3.03 us at 1.3, 1.8 and 2.6 V (A); 3.02 us at 3.2 V, typical (B) | A, B |
| Reference settling to 1 mV | at most 2 us | 0.56 to 0.73 us (A); 0.64 us at 3.2 V, typical (B) | A, B |
| Power-down input current at 3.3 V | at most 500 nA | 0.40 nA typical, 0.055 nA slow_cold (B); 1.7 nA slow_hot (A) | A, B |
| Lowest and highest output over the range, typical, slow_cold, fast_hot | 1.35 to 2.5 V | 1.464 to 2.408 V (slow_hot not run yet) | B, range |
| Highest input during ratio changes, typical, slow_cold, fast_hot | 3.3 V (no row yet) | 3.50 to 3.54 V | B, range |
| Peak efficiency, typical | at least 75 % (stretch) | 94.9 % | B, range at typical |

The whole set at every corner and under mismatch is judged by `make test`, which leaves its table in `build/signoff/rolling_ratio/spec/table.md`.

Rows still unmet, and every part not built yet, stand in `signoff/pending`, which CI prints.

## Getting started

You need the tools of the `chip` machine image: ngspice 45 with its Icarus bridge, Icarus Verilog 13, xschem, Magic, netgen, KLayout, Python 3, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool, which the project needs for every check. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL that something failed that is not.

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
| `make crossings` | runs each block's shortest bench at six corner crossings off the sign-off corners (`scripts/crossings.sh`) |
| `make test` | runs the unit tests, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

CORNER is `typ`, `slow` or `fast`. With `slow`, a TEMP above 27 C runs the slow_hot corner and anything else slow_cold. VIN must lie within 1.2 to 3.3 V, ILOAD must not be negative and TEMP must lie within -20 to 85 C; any other value stops the command before it writes anything. `make sweep`, `make model`, `make logic` and `make datasheet` are not built yet and stand in `signoff/pending`.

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

## CPU time

CPU time was read from single-threaded runs on this machine (8 cores). It is recorded as a benchmark, not held by a test.

| Run | CPU time |
|---|---|
| converter, one input, 26 us | about 4 to 5 minutes |
| wake, one input, 18 us | about 2 to 3 minutes |
| range, one corner, 154 us | about 33 to 40 minutes |
| powerdown, one corner | about 1 minute |
| trip, one corner or sample | 15 seconds |
| s5_switch, one corner | 10 seconds |
| whole CI run, run A | 44 minutes of wall time on 8 cores; the range runs were stopped there by the 30-minute limit, which is now 60 minutes for that bench |

## Layout of the power core

![Power core layout](doc/power_core.png)

The power core holds the eleven switches, the two flying capacitors, the fourteen level shifters and drivers, S5's gate shifter, the gate-drive rail and the precharge. It is 1574.0 by 1562.3 um (2.459 mm2), drawn by `layout/power_core.tcl` in Magic, and `signoff/power_core.toml` checks it: LVS matches 250 devices and 35 ports, extraction adds 36.5 pF of wiring capacitance, and the planted fault `swapped_centroid_unit` is caught by LVS. DRC is clean but for the recommended rule MIM.gR (at most 174,800 um2 of MIM a chip), which the specification's two 1 nF flying capacitors cannot meet on MIM; it stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | hand-written levels above the leaves: the top cell `rolling_ratio`, the banks and `power_core` |
| `rtl/` | the ratio state machine |
| `layout/` | the Magic script of the power core and its extraction script |
| `benches/` | ngspice benches |
| `signoff/` | sign-off configurations, the copy of the locked limits, and the pending list |
| `scripts/` | the measurement scripts of the benches, the corner-crossing script, the layout picture and the argument check of the make targets |
| `tests/` | unit tests of the measurements and the planted faults |
| `doc/` | review table, design notes and the layout picture |
