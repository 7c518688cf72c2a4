# rolling-ratio

rolling-ratio is a switched-capacitor converter in IHP SG13G2 that feeds the LDO of a battery-less 2.4 GHz tag from its rectified input. It takes 1.2 to 3.3 V at VIN and holds VOUT between 1.35 and 2.5 V at 200 uA by choosing one of four series-parallel ratios (3/2, 1, 2/3 and 1/2) from three comparators on a divided copy of VIN. It has no output regulation loop and switches at the 1 MHz clock of the tag. Between bursts it sleeps with EN low.

The floating switch S5 between the two flying capacitors is what sets the design apart. Its gate is referred to the capacitor node B1 and lifted above it by a coupled edge, so S5 conducts well at a 1.2 V input where a gate swinging between capacitor nodes would get 0.6 V of drive.

## Block diagram

```
 VREF 0.6 V --> ref_buffer --VREFB--+
               (own bias, start-up) v
 VIN --> input_divider --taps--> comparator x3 --CMP1..3--+
        (gated rppd string)                                v
 EN -------------------------------------------------> ratio_fsm (SystemVerilog, d_cosim)
 CLK 1 MHz --> nonoverlap_clock --PHA, PHB--------------> |  SW1..SW11, VHISEL
                                                          v
                                 level_shifter --> gate_driver  (x12)
                                                          v
 VIN ======================> power_stage (S1..S11, C1, C2) =====> VOUT
                               ^                  ^
          float_gate_shifter (gate of S5)    vhi_switch (VHI from VIN or VOUT)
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

| Figure | Specification | Result | Run (schematic) |
|---|---|---|---|
| Output at 1.3 / 1.8 / 2.6 / 3.2 V, 200 uA, typical | 1.35 to 2.5 V | 1.845 / 1.765 / 1.677 / 1.565 V in 3/2, 1, 2/3, 1/2 | `signoff sim signoff/rolling_ratio.toml converter --corner typical` |
| Output at the same inputs, slow_cold | 1.35 to 2.5 V | 1.849 / 1.794 / 1.678 / 1.565 V | `signoff sim signoff/rolling_ratio.toml converter --corner slow_cold` |
| Efficiency at 1.3 / 1.8 / 2.6 / 3.2 V, typical | at least 55 % | 85.1 / 90.6 / 81.2 / 75.6 % | converter, typical |
| Efficiency at the same inputs, slow_cold | at least 55 % | 86.0 / 90.9 / 82.2 / 76.3 % | converter, slow_cold |
| Losses at 3.3 V with no load, both rails, slow_cold | (typical: at most 180 uW) | 119 uW | converter, slow_cold |
| Least dead time at the switch gates | at least 5 ns (plan) | 22.3 ns typical, 29.0 ns slow_cold | converter, `scripts/dead_time.py` |
| Least margin of VHI over max(VIN, VOUT) at 3.2 V, typical | -50 mV (plan) | -42 mV | converter, typical, 3.2 V |
| Lowest and highest output over the range, typical | 1.35 to 2.5 V | 1.465 to 2.404 V | `signoff sim signoff/rolling_ratio.toml range --corner typical` |
| Highest input during ratio changes, typical | (3.3 V, no row yet) | 3.52 V | range, typical |
| Wake-up, worse of EN before and after an edge, 1.3 V, typical | at most 5 us | 3.02 us | `signoff sim signoff/rolling_ratio.toml wake --corner typical --at vin=1.3` |
| Reference settling to 1 mV, 1.3 V, typical | at most 2 us | 0.55 us | wake, typical |
| Power-down input current, 3.3 V, fast_hot | at most 500 nA | 16.7 nA | `signoff sim signoff/rolling_ratio.toml powerdown --corner fast_hot` |
| Buffer phase margin, slow_cold | at least 55 deg | 80.0 deg | `signoff sim signoff/rolling_ratio.toml buffer_loop --corner slow_cold` |
| Rising trips, typical | within 40 mV of 1.6, 2.4, 3.0 V | 1.599, 2.399, 2.998 V | `signoff sim signoff/rolling_ratio.toml trip --corner typical --samples 0` |
| Hysteresis, typical | 30 to 50 mV | 41.5, 41.7, 41.5 mV | trip, typical |
| S5 on-resistance and drive at 1.2 V, slow_cold | (40 ohm and 1.0 V, project rows) | 11.7 ohm, 1.45 V | `signoff sim signoff/rolling_ratio.toml s5_switch --corner slow_cold` |

The whole set at every corner and under mismatch is judged by `make test`, which leaves its table in `build/signoff/rolling_ratio/spec/table.md`.

Rows still unmet, and every part not built yet, stand in `signoff/pending`, which CI prints.

## Getting started

You need the tools of the `chip` machine image: ngspice 45 with its Icarus bridge, Icarus Verilog 13, xschem, Python 3, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands cover the daily work:

```
make sim                  # whole converter at typical, 1.8 V, 200 uA: output voltage, ratio, efficiency
make test                 # unit tests, signoff run on every configuration, then signoff/pending
```

## Commands

| Command | What it does |
|---|---|
| `make netlist` | netlists every xschem leaf cell into `build/spice` |
| `make build` | netlists and compiles the logic for co-simulation |
| `make sim CORNER=typ VIN=1.8 ILOAD=200u` | runs the whole converter and prints output voltage, ratio and efficiency |
| `make wake CORNER=slow TEMP=-20` | steps EN just before and just after a clock edge and prints the worse wake-up time |
| `make test` | runs the unit tests, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

CORNER is `typ`, `slow` or `fast`. With `slow`, a TEMP above 27 C runs the slow_hot corner and anything else slow_cold. VIN must lie within 1.2 to 3.3 V, ILOAD must not be negative and TEMP must lie within -20 to 85 C; any other value stops the command before it writes anything. `make sweep`, `make layout lvs pex`, `make model`, `make logic` and `make datasheet` are not built yet and stand in `signoff/pending`.

## How the benches run

Every bench is a plain ngspice deck in `benches/`. It feeds VDD from the corner's supply, VIN from the rectifier's open-circuit voltage behind 1 kohm with 10 nF at the pin, and the clock and enable through 100 ohm with 2 ns edges. VOUT carries 100 nF and the load. The whole-converter benches start the flying and output capacitors at their charge-balance voltages and judge efficiency as an energy balance over 20 cycles, corrected for the change of energy stored in the output capacitor. Both supplies count as input power.

| Bench | What it prints |
|---|---|
| converter | vout, efficiency_pct, pq_uw, ratio, vin_pin, vhi_margin_mv, dead_time_ns (by `scripts/dead_time.py` from the gate voltages) |
| range | vout_min, vout_max, efficiency_peak_pct, vin_peak, vhi_peak over holds beside every trip and crossings both ways |
| wake | wake_us, the worse of EN 5 ns before an edge from cold and 5 ns after an edge after a sleep, and ref_settle_us |
| powerdown | iin_na with EN low |
| buffer_loop | phase_margin_deg of the reference buffer with its comparator load |
| trip | rising trips and hysteresis of the three comparators |
| s5_switch | drive, on-resistance and off level of S5 with its coupled gate shifter |

The range bench runs as one transient, because the co-simulated logic cannot be restarted within a deck. It presets the output to its estimated balance voltage through a switch in the bench at the start of each hold, since the output settles with about 50 us in ratio 3/2.

## CPU time

CPU time was read from single-threaded runs on this machine (8 cores). It is recorded as a benchmark, not held by a test.

| Run | CPU time |
|---|---|
| converter, one input, 26 us | about 4 to 5 minutes |
| wake, one input, 18 us | about 2 to 3 minutes |
| range, one corner, 154 us | about 33 minutes |
| powerdown, one corner | about 1 minute |
| trip, one corner or sample | 15 seconds |
| s5_switch, one corner | 10 seconds |
| whole CI run (`.ci/run`) | CI_TIME |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | hand-written levels above the leaves: the top cell `rolling_ratio` and the banks |
| `rtl/` | the ratio state machine |
| `benches/` | ngspice benches |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `scripts/` | the dead-time measurement and the argument check of the make targets |
| `tests/` | unit tests of the measurements and the planted fault |
| `doc/` | review table and design notes |
