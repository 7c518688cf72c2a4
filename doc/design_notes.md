# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from ngspice. Where an entry names a `signoff sim` command or a CI run, that run made it, and the entry says whether the power core was its schematic or its extracted layout (every `signoff sim` run of a whole-converter bench uses the extracted core unless `--schematic` is given). The other figures come from block benches and copies of bench decks run while designing, which are not committed, so you cannot rerun them from the repository as it stands.

## Power stage and S5

**S5's gate lost its off level when B1 moved.** A first plan coupled a VDD-high edge onto G5 and its complement, with a cross-coupled NMOS pair to B1 holding the low side. Working through the phases by hand showed the problem: in ratio 1/2, B1 swings between 0 and VOUT every phase while S5 stays open, and a floating node on a 0.9 V kick cannot follow a 1.5 V step of its reference. The pair then lets G5 drift above B1 by about a threshold. The fix keeps the coupled pair but drives the coupling capacitors from a full VHI swing, taken from a level shifter and driver of the same kind as the other switches. The larger kick (about half of VHI) keeps the holding NMOS on through the B1 steps, and the S5 path gets the same delay as the other gates. The s5_switch bench gives 1.45 V of drive and 11.7 ohm at slow_cold and a 1.2 V input (`signoff sim signoff/rolling_ratio.toml s5_switch --corner slow_cold`, schematic).

**A cold start at the pin voltage chose the wrong ratio.** The first converter run started the rectifier's 10 nF at 0 V. The third clock edge sampled the input while it was still charging through 1 kohm, chose 3/2, and the converter then held the pin near 1.3 V with a 1.8 V target, drawing 1.5 times the load through the source resistance. The benches now start the pin at its working voltage. The case itself is a real start-up hazard, listed under the review findings.

**The whole-converter transient was too slow for CI.** At reltol 1e-4 and a 2 ns print step, 8 us took 96 s of CPU (11,382 time points). With reltol 1e-3 and a 20 ns print step it took 41 s with the same output voltage to 10 uV, but at a 1.3 V input the step to 3/2, where VHI moves from VIN to VOUT, then stopped on 'timestep too small'. The whole-converter decks then kept reltol 1e-4 with the 20 ns print step alone, which took 55 s for the same 8 us; they later moved to reltol 1e-3 with trtol 1 (Benches). These figures come from copies of the converter deck at typical while designing, with the schematic core.

**VHI sagged below VIN at the switching edges.** With a 100 um VHI switch and 50 pF on the rail, the converter bench printed vhi_margin_mv of -139 mV at slow_cold and 3.2 V, and -105 mV at typical and 2.6 V, because the drivers take about 20 pC from the rail at each edge. The switches grew to 300 um and the rail capacitor to 200 pF; the margin at typical and 3.2 V is now -42 mV (`signoff sim signoff/rolling_ratio.toml converter --corner typical --at vin=3.2 --at iload=0.0002`, schematic).

## Sensing

The figures in this section come from the sensing blocks' own benches run on the schematic while designing, before the first CI run; the committed benches of these blocks (`trip`, `buffer_loop`, `vout_monitor`) give the current figures in the README.

**The bias core ran at 3 uA instead of 0.5 uA.** Its devices sit in moderate inversion, so the resistor saw more voltage than the square law gives. The bias resistor is 180 kohm.

**The buffer's input pair went into triode at slow_hot** with 170 mV of offset, because the currents and the mirror's gate voltage were too large for 1.08 V. Lower currents and a wider load fixed it.

**Long NMOS mirrors copied 1.6 to 2.2 times their width ratio,** since their threshold moves with drain voltage. The widths are set by simulation.

**The phase margin fell to 35 to 48 deg** after the currents were cut, with the mirror pole near unity gain and a weak output stage. A smaller mirror, a 4.5 uA output stage and a 1.2 pF Miller capacitor give 66 deg at fast_hot.

**Divider taps settled slowly** with 1 um wide resistors and about 1 pF on the string. The string is 0.5 um wide and its mismatch stays within budget.

**Comparators stuck at their trip at slow_cold.** The rising-tap switch was gated from a drooping output node and clamped the input on the trip. The tap change is regenerative now: the falling tap closes before the rising tap opens, driven by two inverters of different thresholds.

**150 nA of VDD leakage in power-down** at fast and 85 C. Footer switches under the bias resistor and the tail removed it.

**The k = 1.07 input device slowed the monitor.** The wake search's new threshold first had its input device MA107 (10u/2u, as MA1) on the tail's side alone. Idle, with its gate on K107 at up to 0.32 VIN, it conducted and its floating source sat near the pair's output node CD, so its whole channel loaded CD, and the settling after a selection step rose from 0.167 to 0.176, 0.189 to 0.238, 0.222 to 0.296 and 0.157 to 0.161 us at typical, slow_cold, slow_hot and fast_hot, against 0.3 us. A smaller device of the same W/L sat 29 to 38 mV off MA1 in VGS over the corners, because the shorter channel has a higher threshold, and no tap could centre that in per cent at both ends of its input band. A drain select MWD107 (4u/0.13u, on SEL107) now keeps the idle channel off CD, and the tap moved by 3.6 um of RI1 to cancel the select's 28 to 41 mV drop. Settling is 0.167, 0.189, 0.220 and 0.156 us, and the k = 1.07 error +0.31 to +0.43 % rising and -0.25 to -0.40 % falling over the corners, 3 sigma -0.48 to +1.32 % over 30 mismatch samples at typical (`signoff sim signoff/rolling_ratio.toml vout_monitor --corner C -j 1`, with `--samples 0` at each corner and without it at typical, schematic).

**Still open: the CMP1 input device goes into triode when its tap is far above the trip** and draws charge from the string for about 1 us after EN. The outputs are still right within 0.8 us.

## Benches

**The co-simulated logic cannot run twice in one deck.** A `reset` followed by a second `tran` stops with "This VVP simulation has already run and can not be reused", and the logic's outputs then stay low. The wake bench therefore runs both EN placements in one transient, EN just before an edge from cold first and EN just after an edge after a 5.7 us sleep, and the range bench is a single transient.

**The range bench's input could not follow its ramps.** The first range run at typical ramped the open-circuit voltage and let the output follow by itself. In ratio 1 the pin drives the 100 nF output through 1 kohm, a time constant of about 110 us, so the pin stayed near 2.0 V where the bench meant 2.975 V and several trips were never crossed. The bench now holds the output on its ratio's balance voltage through a switch of the test set while the input moves between holds, releases it 8 us before each measurement window, and crosses each trip with a 150 mV step of the source.

**The wake bench never saw the converter awake at 3.2 V.** The first CI run printed no wake_us at 3.2 V at any corner although the logic had chosen 1/2 and S1 was switching. The check compared the ratio code with a node at 3 V through the control language's `eq`, which never matched there, while the same check held for codes 0, 1 and 2. The bench now compares each ratio bit with its own 0 or 1 V node, and gives 3.02 us at typical and 3.2 V (`signoff sim` of the wake deck at typical, schematic).

**The power-down bench found a wrong operating point.** In the first CI run at typical the operating point failed through gmin and source stepping, the transient started from a pin far below 3.3 V, and the bench printed 3.95 uA of charging current; at slow_cold the transient operating point stopped with timestep too small. The same deck in the work tree converged and gave 0.84 nA. The bench now gives the operating point the pin, the gate-drive rail, the output and the flying capacitors as initial conditions, as the other whole-converter benches do.

**Trip samples stopped on timestep too small.** A few per cent of the trip bench's runs stopped at a comparator edge on the slow input ramp. Smaller steps, backward Euler, trapezoidal integration, more iterations and KLU each helped single runs and cured none; one probe that turned off the kit's gate-current model avoided it. The bench set a smaller charge tolerance, a 1 pA/V shunt at every node and a 200 ns step, and the first CI run then gave all 30 samples and the four corners, but it still stopped at fast_cold, off the corners. A truncation factor of 1 (`trtol=1`) cured that point (Corner crossings below) and costs about 20 % more time a run.

**The range bench read back its own presets.** Its holds ended 2.5 to 7.5 us after the output preset was released, against output time constants of 40 to 280 us, and one hold sat in 1/2 at 3.5 V where it meant 2/3 below 3.0 V, so it printed 113.5 to 116.7 % efficiency. The holds and crossings are now separate short runs (`benches/range.sp` with `hold`, `benches/crossing.sp` with `cross`). A hold trims the source to its target, presets the output to its estimated balance, releases it, and reads two 5 us windows, the second after a 60 mV charge step on the output; `scripts/settled.py` takes the output where the net output current is zero, counts the energy in the flying capacitors and on VHI, and prints nothing when the settled pin is more than 10 mV from its target, the ratio code is not the expected one, or efficiency falls outside 0 to 100 %.

**A crossing woke in the wrong ratio at slow_hot.** Crossing 1 woke at 1.585 V, 15 mV below the 1.6 V rising trip, and the logic chose ratio 1 at the first sample, so the bench printed no figure (`signoff run`, slow_hot). A comparator wakes with either of its taps, so a pin inside the hysteresis may wake in either ratio; both are right there. The crossings and the holds inside a hysteresis band now wake outside it, 40 mV below the falling trip or 60 mV above the rising trip, and move the source into the band before the first window.

**A start 100 mV away from balance.** The converter bench's `start_offset` moves the output preset. At typical and 1.3 V a preset 0.1 V high gave 1.8499 V against 1.8491 V from the balanced preset, 0.8 mV apart, with efficiency 82.86 against 83.06 % (`signoff sim signoff/rolling_ratio.toml converter --corner typical --at vin=1.3 --at iload=0.0002 --at start_offset=0,0.1`, extracted core). The offset run's first window still carries 29 % of the load into the output, which is why the drift row holds the balanced run only.

**Whole-converter runs at reltol 1e-4 took 7 CPU minutes.** A range hold in 1/2 at typical took 7 minutes for 22 us, about 730 time points a clock period (19 s a microsecond). The converter, range and crossing decks set reltol 1e-3; a 10 us copy of that hold then took 82 s (8 s a microsecond), and at typical and 1.3 V the output moved 0.3 mV and efficiency 0.1 points.

**Two slow_cold runs stopped at a phase edge.** In the first whole run with the extracted core, the converter at slow_cold and 3.2 V stopped at 11.53 us and crossing 3 at slow_cold at 180.03 us, both on timestep too small at the junctions of S5's isolated p-well (the kit's `isolbox` on B1), at the edge where the top switches close in 1/2. gmin 1e-11, gear integration and 100 iterations a step each left the converter stopping at the same edge; a 100 pA/V shunt at every node moved the stop to 19.53 us, and leaving out the `isolbox` let it finish, so the sharp edge on B1 with that junction's capacitance is where Newton fails after a long step. A truncation factor of 1 in place of 7 (`trtol=1`) keeps the steps short into the edges: the converter then gave 1.5716 V, 72.78 % and 134.7 ohm at slow_cold and 3.2 V against 1.5716 V, 72.64 % and 134.7 ohm from a copy of the deck at reltol 1e-4, crossing 3 at slow_cold gave vin_peak 3.261 V, and at typical and 1.8 V the figures stayed at 1.7966 V and 94.18 % (`signoff sim signoff/rolling_ratio.toml converter --corner slow_cold --at vin=3.2 --at iload=0.0002`, the same for crossing 3 and for typical at 1.8 V, extracted core; the reltol 1e-4 copy was run with ngspice in the run's folder). It costs about 1.6 to 1.8 times the CPU time of those runs.

**The switch_body row stopped a CI run.** A CI run of an earlier state of this work ended with exit code 2 after 1917 s, because `signoff` reported an error, not a miss, for `switch_body_ron`: the corners set VDD, and the deck of a lone switch never uses it. The row now gives its reason (the bench holds S3 alone, with no VDD supply), and run C of the README ran it at every corner.

**Hold 1 at slow_cold printed no figure after the comparators were registered.** In the first clean-clone run with CMP registered on the falling edge, the range bench at slow_cold and hold 1 settled its pin at 3.0122 V against 2.985 V. The source trim averaged the first two periods after the clamps let go, and the first of them carried the flying capacitors' settling: 198 uA of input current against 122 uA in the next period, so the trim set the source 27 mV high. The range bench now trims over the second period alone. Hold 1 then gave 1.4665 V with its pin at 2.9901 V at slow_cold, hold 4 2.3771 V, and hold 1 at fast_hot 1.4602 V (`signoff sim signoff/rolling_ratio.toml range --corner slow_cold --at iload=0.0002 --at hold=1,4`, and fast_hot at hold 1, extracted core).

**The sweep lost its rising 1.6 V point.** In the first typical sweep the 60 mV output step between the two windows pulled the pin down by about 50 mV in ratio 1, across the 1.56 V falling trip, and the second window ran in 3/2, so the bench printed no figure. The sweep bench now steps the output away from the nearer edge of its ratio, and the whole sweep then measured all 50 points (run S, `make sweep CORNER=typ`, extracted core).

**The same trim window sits in the converter, crossing and sweep decks.** They also trim the source over 3.75 to 5.75 us, from just after the clamps let go. They met every row in run D, so they were left as they are, but a pin that misses its 10 mV tolerance in one of them will most likely have the same cause as hold 1 above, and the same fix.

**The first datasheet stopped on a missing figure.** `scripts/datasheet.py` read each run's `run.log`, but `signoff` writes a post script's figures to `post.log`, so the converter's rout_ohm was not found at the end of run D. The writer now reads both and takes its figure parser from `scripts/model_bench.py`.

**A 250 ns step cap stalled a crossing.** The crossing deck's guard after a change to a lower ratio is up to 250 us with nothing switching, so the deck was given the start deck's 250 ns step cap. Crossing 1 at typical then took 26,631 in place of 32,117 time points with the same figures to 0.03 mV, but no less CPU time (421 against 408 s, run one after the other), and crossing 2 at slow_hot stopped on timestep too small at 261.7 us, at S5's p-well junction on the first phase edge after its guard, as in the slow_cold stalls above. The crossing deck keeps the 20 ns cap, and the same run then gave its figures in 9.2 CPU minutes (`signoff sim signoff/rolling_ratio.toml crossing --corner slow_hot --at cross=2 --at iload=0.0002`, extracted core). The start deck keeps its cap: each of its runs at typical and slow_cold went through, and the cap saves a third of the precharge's CPU time.

**Whole-converter runs spent their time in the sparse solver and in idle stretches.** The extracted core makes a matrix that ngspice's default solver factors slowly. With `.options klu` the converter at typical and 1.8 V took 130 in place of 153 CPU seconds, with every printed figure the same to the last digit (`signoff sim signoff/rolling_ratio.toml converter --corner typical --at vin=1.8 --at iload=0.0002`, and the same deck with KLU run by ngspice in a copy of its folder, extracted core), so every whole-converter deck uses KLU. A guard or a sleep switches nothing, yet a 20 ns step cap gave it about 100 time points a microsecond, half of them from the cap. A 100 ns cap in the crossing deck took crossing 1 at typical from 32,386 to 27,572 time points and crossing 2 at slow_hot from 10.9 to 9.7 CPU minutes, each with the same figures to 0.02 mV (`signoff sim signoff/rolling_ratio.toml crossing --corner typical --at cross=1 --at iload=0.0002`, and at slow_hot with cross 2, extracted core, both with the other cores busy). The wake_sleep deck takes the same cap for its sleep, which took trip 2 at typical from 15,550 to 12,780 time points and from 303 to 228 CPU seconds with the same figures (`signoff sim signoff/rolling_ratio.toml wake_sleep --corner typical --at trip=2 --at iload=0.0002`, extracted core).

**The model bench's converter runs had no logic in a clean clone.** In run H the model bench's own runs of the converter deck printed "Unable to open input file" for the logic and ran with every switch open: ngspice lower-cases the netlist, `sim_args` too, and the clone's folder had capitals in its name, so at 1.8 V the bench found 3/2 in its first window and at the other inputs it ran into its 20-minute limit. The bench now links the logic into each run folder under a lower-case name, as `signoff` does for its own decks, and the same bench in that clone then gave `model_agreement` 0.146 mV (`signoff sim signoff/rolling_ratio.toml model --corner typical --at vin=1.8 --at iload=0.0002`, model against the extracted core).

**`make sim` failed at its defaults.** On a fresh clone it printed the output, ratio and efficiency at typical, 1.8 V and 200 uA and then exited non-zero, because `signoff sim` also reports the converter bench's other rows (the quiescent power at no load) as not measured there and exits 1 for them, and the make recipe passed that status on. `scripts/report_line.sh` now decides alone: it passes when every run of the bench printed every figure asked for and fails otherwise, and the make targets no longer use the status of `signoff sim`. `make sim` then printed 1.7966 V, ratio 1 and 94.183 % and exited 0 (2.1 CPU minutes), and `make sim ILOAD=0`, where the bench prints the quiescent power in place of an efficiency, printed the output and ratio, named the missing efficiency and exited non-zero (make's own status 2 on the script's 1), both on the extracted core.

**The S5 rows ran 3/2 at inputs that 3/2 never sees.** The s5_switch bench took VIN from the corner, so at fast_hot it ran 3/2 at 3.3 V with VHI at 4.8 V, past the hv devices' rating, and at typical at 1.8 V. The rows now name their input, 1.2 V and 1.55 V (just below the 1.6 V rising trip, the top of 3/2), and the deck runs nothing outside 1.2 to 1.6 V. With the rows first at 1.2 and 1.6 V, over the four corners the drive is 1.170 to 1.825 V, the on-resistance 9.1 to 21.5 ohm, the off level -0.408 to -0.006 V and the residual after B1 rises at most 0.090 mV (`signoff sim signoff/rolling_ratio.toml s5_switch --corner typical,slow_cold,slow_hot,fast_hot --at vin=1.2,1.6`, schematic). The planted fault `small_coupling_cap` still fails `s5_drive` at all eight points.

**The datasheet writer missed a run folder, and a run name ran a command.** `scripts/datasheet.py` found run folders by text, but `signoff` writes a parameter as the row gives it, `trip_4` from a row and `trip_4.0` from the command line, so the lookup of the falling-source long-sleep run found nothing in the folders of the clean-clone run of 74bdb76. The writer now compares each parameter's value as a number. Then `make datasheet` with a run name in backticks ran that name as a shell command inside the clone, because the recipe put `$(RUN)` inside a double-quoted shell string; it started `.ci/run` again and emptied the report of run I before it was killed. The name now reaches the writer through the environment and is passed on as text (`make datasheet RUN='...'` with backticks, on the report of the clean-clone run of 7b272da). The committed datasheet is therefore the one that run I's own `make datasheet` wrote, with its run name filled in.

**The sleeping load still drew from the output.** The long-sleep and sleep decks put the load behind a switch that opened with EN, but the current source kept its current through the switch's 1e12 ohm off resistance, half of it from VOUT against the 1e12 ohm shunt at its node. In case 5 of the long-sleep bench VOUT fell from 1.823 to 1.765 V in the 58.7 us sleep, about 100 uA (`signoff sim signoff/rolling_ratio.toml wake_sleep --corner typical --at trip=5 --at iload=0.0002`, extracted core, logic of 4b89e14). Both decks now draw the load as a current that follows EN, and VOUT then held 1.823 V through the same sleep. The sleep bench then gave a VHI margin of -3.6 and -25.7 mV in case 1 and a forward bias of 42.0 and 49.3 mV in case 2 at typical and slow_cold (`signoff sim signoff/rolling_ratio.toml sleep --corner typical --at case=1`, the same with case 2 and at slow_cold, extracted core), against -1.3, -20.9, 42.9 and 50.1 mV with the drawing load. With VOUT held through the sleep, the long-sleep wake at trip 2 draws less from the pin in ratio 1, the pin stays above the 2.36 V falling trip, and the samples change once to 2/3 at 78.5 us, 8.5 us after EN, where the drawing load gave no change; the row allows one (`signoff sim signoff/rolling_ratio.toml wake_sleep --corner typical --at trip=2 --at iload=0.0002`, extracted core).

**A parameter product in a B-source read as one expression.** In the long-sleep deck `{1 - fixed}*{start0}` with fixed = 1 gave -0.57 V in place of 0, as if it read 1 - fixed*start0, and case 5 ran its source at 1.045 V. Each choice between two levels is now a parameter of its own.

**The power-down bench read the pin's recovery as leakage.** In the clean-clone `.ci/run` of 74bdb76 the operating point at slow_cold failed through gmin and source stepping, ngspice's transient fallback dropped the initial conditions and left the pin at 2.23 V and VOUT at 0.23 V, and the window read 3938.7 nA against the 500 nA row (extracted core). The netlist differed from the last one that converged only by the output monitor's k = 1.07 devices, and copies of the run's deck showed the operating point at the edge of convergence: with MA107's drain on CD it converged (12.5 nA), with MA107 and MW107 left out it failed again. The deck now holds the pin and the output on their levels through 2 ohm clamps for the first 3 us, as the other whole-converter decks do, and prints nothing where the pin is more than 5 mV from its level or the input current moves by more than a fifth between the two halves of the window. It gives 14.6, 35.0, 26.3 and 101.5 nA at slow_cold, typical, slow_hot and fast_hot (`signoff sim signoff/rolling_ratio.toml powerdown --corner C --at vin=3.3`, extracted core).

**The sleep bench stopped in case 1 at typical.** In the clean-clone `.ci/run` of 7b272da, with the monitor's drain select in, case 1 at typical stopped on timestep too small at 43.2 us, in the sleep, at the junction of S5's isolated well (extracted core); the same case had run through with the monitor of the commit before. The deck now takes the truncation factor of 1 that the whole-converter decks use against such stalls, and all eight runs went through: case 1 VHI margin -3.6, -25.9, -6.6 and -0.02 mV, case 2 forward bias 42.4, 49.4, 52.4 and 42.6 mV at typical, slow_cold, slow_hot and fast_hot (`signoff sim signoff/rolling_ratio.toml sleep --corner C --at case=N`, extracted core).

**The trip bench lost its sense bank.** The same clean-clone run stopped every trip run, and with them the model's, on "Too few parameters for subcircuit type sense_bank": the trip deck wires the bank by position and had not been given the new SEL107 node. It has it now, and the trip bench at typical gives the trips of before, 1.5993, 2.3987 and 2.9983 V (`signoff sim signoff/rolling_ratio.toml trip --corner typical --samples 0`, schematic).

**CI failed on a row that its log did not show.** The CI run of 7a7dd53 ended with `failed: spec` in the `rolling_ratio` sign-off, but the part of its log that could be read began after the spec check's lines, so the row is not known. Run I (d2c4af2, the same decks) and run J (7a7dd53 with its absolute tolerances raised by a tenth, on a machine 1.8 times slower) both ended OPEN on the two pending rows alone, and eight tolerance changes of the power-down bench at slow_cold all gave a figure (README, CPU time). The cause is still open. `make test` now prints signoff's lines for each check that did not pass once more at its end, after `signoff/pending`, and the time limits of the long benches are at least twice run J's longest runs, where crossing 2 at fast_hot had come within 3.4 minutes of its 20.

## Corner crossings

`make crossings` runs each block's shortest bench at six crossings of the specification's ranges that are not sign-off corners: ff at 1.32 V and -20 C (fast_cold), ff at 1.08 V and 85 C (fast_hot_low_supply), sf and fs at 1.2 V and 27 C, ss transistors at 1.08 V and -20 C with bcs passives, and ff transistors at 1.32 V and 85 C with wcs passives. The run below is `make crossings` in the work tree on 2026-12-23, schematic blocks and, for `core_switch`, the extracted core; the trip bench was then run again at the six crossings after the fix named in its line.

| Bench | Rows and figures over the six crossings | Result |
|---|---|---|
| trip | rising trips 1.5986 to 1.5996, 2.3973 to 2.4002, 2.9968 to 3.0034 V; hysteresis 40.5 to 42.3 mV | met; fast_cold first stopped at 1.71 ms on timestep too small, and with `trtol=1` it gives 3.0009 V and 41.8 mV |
| buffer_loop | phase margin 65.8 to 74.1 deg | met |
| vout_monitor | thresholds within -0.44 to +0.57 %, settling 0.15 to 0.19 us, enable 0.73 to 1.00 us, VDD current 0.70 to 0.98 uA, power-down currents at most 11.6 nA | met |
| vout_monitor | input power 4.05 to 5.03 uW | 5.03 uW at fast_cold and at ss with bcs passives (both with bcs passives), over the 5 uW that the project row sets at typical only |
| precharge | current into an empty output 269 to 529 uA, bias headroom at least 0.28 V | met |
| switch_body | S3 at 2.91 V with its well on VIN, 61 to 111 ohm | met (at most 150) |
| s5_switch | drive 1.08 to 3.54 V, on-resistance 3.4 to 24.3 ohm, off level at most -0.012 V, residual after B1 rises at most 0.010 mV | met |
| powerdown | 1.6 to 26.5 nA at 3.3 V | met |
| core_switch | extracted S1 58 to 114 ohm, S5 15.6 to 31.9 ohm | met |
| wake | 3.02 us at 1.8 V, reference 0.54 to 0.78 us | met; the stretch row of 2 us is missed as at the sign-off corners |

The trip bench's stall was the same kind as the whole converter's below: the step into a comparator edge, after long steps on the slow ramp, failed to converge. With `trtol=1` the 30 mismatch samples at typical also ran through, 22 CPU minutes for the 31 runs (`signoff sim signoff/rolling_ratio.toml trip --corner typical`).

## Transitions

**The converter never started from an empty output.** In 3/2 the rail moves to VOUT, which is 0 V at power-up, and the drivers lose their supply. The `precharge` leaf charges VOUT from VIN through an hv current mirror of about 0.27 to 0.53 mA (`precharge` bench, every corner and 1.2, 1.8, 3.3 V) while the output monitor says VOUT is below 0.8 k VIN, and the logic starts switching only after that; VHI stays on the higher rail through the passive selector.

**The first power-up was too slow to simulate.** The start runs stopped at a power-up node (a shifter latch at VHI near 0) and then spent about 5 CPU seconds a microsecond while nothing switched, because the phase generator ran from the first clock edge and its delay lines took about 95 time points an edge. The start deck sets reltol 1e-3 and a 1 nS shunt at every node, and the logic now enables the phase generator only while it switches (PHEN, high only in RUN), so a quiet microsecond takes about 0.6 s. The start at typical and 3.3 V then took 7 CPU minutes for 360 us.

**A start at 1.8 V ends in 3/2.** The precharge draws up to 0.53 mA through the source's 1 kohm, so at typical and 1.8 V (2.05 V open-circuit) the pin sags below the 1.6 V trip and the logic, sampling the pin as it is, starts in 3/2; the pin fell to 1.10 V and the output reached the window at 292 us with the pin at 1.23 V (`signoff sim signoff/rolling_ratio.toml start --corner typical --at vin=1.8,3.3`, extracted core). That is the right ratio for the pin, and the row counts it so. The later change to ratio 1, once the output has filled and the pin has come back over 1.6 V, lies after the end of the run and is not simulated. At slow_cold and 1.2 V the start took 447 us with the pin down to 0.93 V, and at typical and 3.3 V 315.5 us.

**The slow_cold start took 29 CPU minutes.** It ran to a fixed 620 us although the output was in the window at 447 us. The start deck now stops once S1 has been closed for 10 us with the output above 1.45 V, about 20 us of switching in the window.

**The slow_cold start still took 17.4 CPU minutes.** In a copy of the run the precharge took 357 us at 76 time points a microsecond, because the 20 ns print step also capped every step while nothing switched, and the output took 80 us of switching in 3/2 to climb from 1.35 to 1.45 V after the start time had been read; 60,000 of the run's 87,000 time points were switching (`signoff sim signoff/rolling_ratio.toml start --corner slow_cold --at vin=1.2`, extracted core, 20.0 CPU minutes on a loaded machine). The deck now caps the step at 250 ns, so a quiet microsecond takes about 35 time points (between two clock edges the step grows from 0.2 ns by doubling, which sets the count), and it stops once the converter has switched for 10 us with the output in the window. `scripts/start_time.py` then checks that the output still rises over the last 5 us with the load on, so a start that cannot hold the window gives no figure. The same run took 41,000 time points and 9.7 CPU minutes (14.4 minutes with every core of the machine busy) and gave the same start time, 447.07 us; the starts at typical took 3.5 minutes (1.8 V, 292.02 us) and 3.1 minutes (3.3 V, 315.51 us), unchanged from run C (the same command at each corner, extracted core). The switching from the hand-over to the window, 85 us and 25,000 time points at slow_cold, cannot be shortened without a change of the circuit or a looser tolerance, so with every core busy the run stays over 10 CPU minutes. KLU in place of ngspice's default sparse solver and device bypass each left the CPU time of the precharge unchanged.

**The first ratio 1 period after a guard pulls the pin below VOUT.** The crossing bench now prints the least margin of VHI over max(VIN, VOUT) from the source step on. Crossing 1 (3/2 to 1) gave -80.6 mV at typical, -86.2 at slow_cold, -85.8 at slow_hot and -75.2 mV at fast_hot. When the guard ends, VOUT is a few mV below VIN and the rail is on VIN; closing the ratio 1 switches puts the flying capacitors, still at their 3/2 charge, on the pin, which falls by 100 mV (2.034 to 1.932 V at typical, 144.53 us) while VOUT, on its 100 nF, stays at 2.01 V, so VHI follows the pin about 80 mV under VOUT for 100 ns. Crossings 2 and 3 gave -30.0 to -42.5 mV at every corner (`signoff sim signoff/rolling_ratio.toml crossing --corner typical,slow_cold,slow_hot,fast_hot --at cross=1,2,3 --at iload=0.0002`, extracted core, run with a 250 ns step cap that was then taken out again, see Benches; crossing 1 at typical gave the same margin to 0.02 mV without it). The logic now leaves the rail to the selector for the first period after a guard, so the rail capacitor holds VHI at its level from the guard, which is above both. Crossing 1 at typical then gave -38.0 mV, with the other figures unchanged to 0.1 mV (`signoff sim signoff/rolling_ratio.toml crossing --corner typical --at cross=1 --at iload=0.0002`, extracted core).

**The change from ratio 1 to 3/2 leaves the rail on the falling pin.** Crossing 6 steps the source down across the 1.56 V trip at typical. When ratio 1 ends (16 us), the pin falls toward its source, to 1.31 V, while VOUT stays at 1.58 V on its 100 nF, and the first 3/2 period runs with the rail still on VIN, because the last registered comparison of VOUT against VIN dates from ratio 1, where the two were equal. VHI sat 272 to 285 mV under VOUT for about 1 us, until the next falling edge registered VOUT above VIN. Crossings 4 and 5 gave -38.7 and -26.2 mV (`signoff sim signoff/rolling_ratio.toml crossing --corner typical --at cross=4,5,6 --at iload=0.0002`, extracted core). With the rail register of the wake search, which is held through the guard and follows every comparison of VOUT against VIN, and the rail left to the selector in 3/2 while VOUT is below VIN, crossing 6 at typical gave -21.7 mV (`signoff sim signoff/rolling_ratio.toml crossing --corner typical --at cross=6 --at iload=0.0002`, extracted core).

**S5 stays half on when ratio 1 resumes after a long guard.** A start at typical and 1.8 V run on to the source's own ratio (`make start-full`) reached the window in 3/2 at 292 us, charged the output in 3/2 to 2.27 V while the pin came back over the 1.6 V trip at 738 us, changed to ratio 1 at 785.5 us and held every switch open in the guard until VOUT fell below VIN at 893.5 us. Through that 108 us guard S5's inner gate GB5 decayed from 2.36 to 0.93 V, below B1 (1.30 V), so the holding device no longer tied G5 to B1. When S8 then pulled B1 to ground, G5 stayed 0.84 V above it, S5 conducted from T2 (on the pin through S2) to ground, and the pin and the output fell together at about 20 mV/us, 2 mA, down through the 1.56 V falling trip; the logic went back to 3/2 at 923.5 us with the pin at 1.29 V. Crossing 1 has a guard of the same length but its GB5 stayed at 2.16 V, so it did not show this. The fix lies in S5's gate shifter or the logic: G5 must be tied to B1 whenever S5 is open, also through a guard, for example by refreshing the holding device's gate while the phase generator idles. The run printed no figure (49.4 CPU minutes, extracted core).

**The rail sits on VOUT below VIN in the first period after the precharge.** The start bench now prints the least margin of VHI over max(VIN, VOUT) from the first period in which a switch closes. At slow_cold and 1.2 V the first phase A after the precharge (363.5 us) moved VHI from VIN onto VOUT at 1.026 V with the pin at 1.254 V, a margin of -223 mV for half a period; at typical and 1.8 V it gave -284 mV, at typical and 3.3 V -28 mV. In the precharge the logic registered no comparison of VOUT against VIN, so the rail fell back to the ratio (VOUT in 3/2). Three attempts followed at typical and 1.8 V (`signoff sim signoff/rolling_ratio.toml start --corner typical --at vin=1.8`, extracted core). With the rail register of the wake search, which follows each comparison of VOUT against VIN, the margin was -103.7 mV: 3/2 pulls the pin down by 40 to 120 mV at each phase edge while VOUT rises, and the pin fell under VOUT a period before a comparison could show it. With both rail switches open in 3/2 while VOUT is below VIN, the rail capacitor holds VHI at the pin's level from the precharge, but the drivers' gate charge lowers it by about 65 mV a period, and after two periods it sat 51.0 mV under VOUT at a phase edge. That last rule is kept, since it is the best of the three, and the row `start_vhi_margin` stands in `signoff/pending` with -51.0 mV. With it the start at slow_cold and 1.2 V gives -44.2 mV and meets its row (`signoff sim signoff/rolling_ratio.toml start --corner slow_cold --at vin=1.2`, extracted core, 14.0 CPU minutes with the other cores busy). A faster comparison would not help, because the pin falls under VOUT in the half period after a phase edge; a threshold between 0.8 VIN and VIN in the output monitor would, by moving the rail to VOUT before the crossing.

**The first switching period took its rail from a derated check.** The logic chose VOUT or VIN for VHI from the monitor's last decision, which at the start is the derated one (0.8 k VIN), so at a wake the first period could put VHI on VOUT with VOUT below VIN; the pin fell from 3.2 to 2.27 V at one wake. The logic now keeps the decision against VIN (`vin_compare_q`) apart from the start check.

**A wake after a rising pin failed at 1.8 V.** In sleep the pin rose by 8 to 16 %, so at the wake VOUT/VIN was 0.914 against the start check's 0.92, and the logic precharged instead of switching. The start check is now 0.8 k VIN (monitor taps RO1 3685.79 um, RO2 11.05 um, RO3 433.31 um); the wake bench gave 3.02 us at typical and fast_cold, 1.8 V.

**Reverse pumping after a change to a lower ratio.** With the old output above the new ratio times VIN the switches pumped the pin to 3.50 to 3.55 V after 2/3 to 1/2 in the first cut. The logic now holds every switch open after a change to a lower ratio (GUARD) until the monitor, set to the new ratio, says VOUT is below k VIN, and the phase generator idles meanwhile. The crossing bench runs on until the converter has switched for 10 us in the new ratio.

**Ratio 1 opened every switch twice a cycle.** A latch in the logic (`static_one`) now holds the ratio 1 switches closed through the dead times; it is cleared when the logic is not live. At typical and 1.8 V the converter gave 94.2 % (`signoff sim signoff/rolling_ratio.toml converter --corner typical --at vin=1.8 --at iload=0.0002`, extracted core).

**B1 dips below ground for a few ns** on the first 2/3 phase B after ratio 1, to -0.70 to -0.74 V at the four corners (s5_switch, rising-B1 case). The junctions of S8 and of S5's isolated well clamp it, and the transfer still completes: the residual across S5 at the end of the phase is at most 0.1 mV.

**The wells forward-biased in sleep.** In the first cut every switch opened at EN low, the flying capacitors floated with their charge, and the passive selector held VHI only within its subthreshold drop of max(VIN, VOUT). Case 1 of the sleep bench puts the converter in 1/2 at 3.2 V and lets the pin fall to 1.3 V, below VOUT. The top plates float at the old pin and, as the pin falls, shed their charge into VHI through the top switches' channels and drain junctions, at a rate set by the plates' own wiring (5.0 and 5.3 pF from B1 and B2 to VSS in the extracted core). Case 2 puts it in 3/2 at 1.3 V and lets the pin rise to 2.2 V, 0.4 V above VOUT. That is inside the selector's dead zone, so VHI stays near VOUT and every p+ terminal on VIN ends up forward-biased by nearly the whole difference. On the extracted core the forward bias was 344.0 and 331.4 mV at slow_cold and 243.8 and 289.8 mV at typical, against the 300 mV of the row `well_forward_sleep` (`signoff sim signoff/rolling_ratio.toml sleep --corner slow_cold --at case=1 -j 1 --out build/sleep_base1` and `case=2`, and the same at typical, extracted core). A block deck of one 400 um output switch at ff and 85 C, drain and source 0.3 V above its well, passed 1.8 nA (0.68 nA at 0.25 V), so the current at stake is small. Three earlier attempts on the selector and the rail capacitor ran on the schematic (`--schematic`), where the core carries none of the extracted wiring and case 1 gives only 257.6 mV, so they showed nothing about the extracted core and are not counted here.

The attempts below ran on the extracted core. Each figure comes from `signoff sim signoff/rolling_ratio.toml sleep --corner CORNER --at case=N -j 1 --out build/sleep_X`, and the power-down current from `signoff sim signoff/rolling_ratio.toml powerdown --corner fast_hot --at vin=3.3 -j 1`. Attempts 2 and 3 change the drawn core and passed `make layout drc lvs pex` first (DRC clean but for the pending MIM.gR).

| Attempt | Case 1, slow_cold | Case 2, slow_cold | Case 1, typical | Case 2, typical | Power-down at 3.3 V, fast_hot |
|---|---|---|---|---|---|
| First cut | 344.0 mV | 331.4 mV | 243.8 mV | 289.8 mV | 26.5 nA |
| 1. S3 and S4 held closed at EN low, top plates on VOUT (logic change) | 7.1 mV | 333.5 mV | 5.6 mV | 283.4 mV | 31.5 nA |
| 2. A sleep comparator of VIN against VOUT holds a rail switch closed (the comparator of attempt 3) | 345.9 mV | 50.3 mV | 248.8 mV | 42.5 mV | 97.5 nA |
| 3. Attempt 2 with both top plates parked on VOUT inside `vhi_switch` | 20.9 mV | 50.1 mV | 1.3 mV | 42.9 mV | 101.6 nA |

Attempt 1 needs the logic to hold two switches in sleep. It was run with a copy of `ratio_fsm` whose switch outputs are `({11{en}} & (...)) | ({11{!en}} & SET_SLEEP)`, with S3 and S4 in `SET_SLEEP`. It fixes case 1 alone, because in case 2 the plates are not the source of the bias. It also breaks the row `logic_bench`, 260 failures (`signoff sim signoff/rolling_ratio.toml logic --corner typical`, RTL), since the logic bench expects every output low 1 ps after EN falls, so the bench's reference model would have to change with it. Attempt 2 fixes case 2 alone. At slow_cold its case 1 run stopped before the sleep on a too small timestep at the load switch (8.53 us), and its figure comes from a copy of that run's deck with `trtol=1`.

Attempt 3 is the circuit now in `vhi_switch`. Both rail switches are open only in sleep and before the first sample, and a NAND of their gates (SLEEP) marks that state in the rail's own domain, so the logic is unchanged. While SLEEP is high, two 10 um PMOS (MPK1, MPK2) hold T1 and T2 on VOUT, and a common-gate comparator compares VIN with VOUT. Its output closes a 10 um switch from the higher rail to VHI (MKIN or MKOUT), which keeps VHI on max(VIN, VOUT) inside the passive selector's dead zone. The comparator's sinks are hv NMOS of 0.15 by 80 um with their gates on VDD, 10 nA each at slow_cold and 70 nA at fast_hot, and it draws nothing while the converter switches. The VIN-side sink and the off current of S1 and S2 into the parked plates add 75 nA to the power-down current (101.6 against 26.5 nA at fast_hot and 3.3 V). That is inside the 500 nA allowed and the 250 nA target, but over the 50 nA that the budget gives the divider and the VHI switches. The VOUT-side sink takes as much from the output in sleep. The input device MCI is half as wide as MCO, so the comparator moves the rail to VOUT about 20 mV before the pin reaches VOUT. This helps the margin row in case 1 and adds about 15 mV in case 2.

| Corner | Case 1, forward bias | Case 1, VHI margin | Case 2, forward bias |
|---|---|---|---|
| typical | 1.3 mV | -1.3 mV | 42.9 mV |
| slow_cold | 20.9 mV | -20.9 mV | 50.1 mV |
| slow_hot | 3.4 mV | -3.4 mV | 53.3 mV |
| fast_hot | 0.06 mV | -0.06 mV | 42.5 mV |

With attempt 3 the converter at typical and 1.8 V gave 1.7966 V and 94.18 % as before (`signoff sim signoff/rolling_ratio.toml converter --corner typical --at vin=1.8 --at iload=0.0002`), the wake 3.022 to 3.031 us at typical (`signoff sim signoff/rolling_ratio.toml wake --corner typical`), and the start from empty 292.0 us at typical and 1.8 V (`signoff sim signoff/rolling_ratio.toml start --corner typical --at vin=1.8`), all on the extracted core. The row `well_forward_sleep` is met at every corner, but `signoff` reads a figure under a few mV as a unit slip and reports case 1 at typical, slow_hot and fast_hot as not measured. The sleep bench's entry in `signoff/rolling_ratio.toml` needs `as_printed = ["well_forward_mv"]`, as the s5_switch bench has, and until then the row stays in `signoff/pending`.

**The sleep comparator first fell too slowly.** In the first layout of attempt 3 the comparator's output CX crossed both rows and carried about 25 fF of wire, which its 10 nA sink pulled down at 0.3 V/us at slow_cold. Case 1 gave 70.3 mV with a VHI margin of -70.3 mV, past the -50 mV of `sleep_vhi_margin`. With each sink beside the device on its drain it gave 50.7 mV, still past, and with the first inverter beside the comparator, so that only its output CXB crosses to the other row, 34.0 mV (36.5 mV in case 2). Half the width on MCI then gave the figures above (`signoff sim signoff/rolling_ratio.toml sleep --corner slow_cold --at case=1` and `case=2`, extracted core of each layout).

**A wake after a long sleep pumped the output back into the pin.** The only check at a wake was the derated one (VOUT above 0.8 k VIN), so after a sleep in which the pin rose across a rising trip the logic started the sampled, lower ratio with VOUT above k VIN, and the converter ran backwards: 2/3 left at 2.95 V woke in 1/2 with the pin at 3.13 V and pumped it to 3.41 to 3.47 V. The logic now searches the first ratio at every wake. Three monitor comparisons, half a period apart, ask whether VOUT is above k VIN of the sample, then the check the answer leaves open in the neighbouring ratio (0.8 k VIN, or VIN for the rail), and the converter starts in the ratio nearest to the sample whose window (0.8 k VIN to k VIN) holds VOUT. Where no neighbour qualifies, the sampled ratio holds in a guard (VOUT above it) or precharges (VOUT below it). The monitor is also registered on the rising edge for this, and both rail switches stay open until the search has registered a comparison of VOUT against VIN or one that implies it. The first comparison is taken at the third falling edge after EN, because a code registered earlier than about 1 us after EN can be a valid wrong code (the wake-up stretch attempts, attempt 3). The wake-up is therefore 4.02 us with EN just after a rising edge and 4.52 us just after a falling edge, against 3.02 us before and the specification's 5 us (`signoff sim signoff/rolling_ratio.toml wake --corner typical --at vin=2.6`, extracted core, three EN placements in one transient). Every whole-converter bench now waits 2 us longer for the first switching before it trims its source.

**Every run starts in phase B.** The PHA half carries phase B in every ratio, so the first phase after a wake or a change returns the flying capacitors' old charge to VOUT (the plan asked this only after a change). S1 closes only in phase A, so the wake bench now marks the first switching by S3, which closes in phase B of every ratio and in ratio 1.

**The search's samples changed the ratio after a wake.** At typical, ratio 1 left just below 2.4 V woke with the pin at 2.573 V: 2/3 sampled, ratio 1 chosen on the VIN rail, and one period later the two samples of 2/3, both taken before the run, changed to 2/3 and its guard. Once ratio 1 draws from the source the pin falls to 2.345 V within half a period, under the 2.36 V falling trip, so the change was wrong, and in the guard the pin rose again: the clean-clone run of 6e5fdab gave 2 changes in 20 us at slow_cold and slow_hot and 4 at fast_hot (row `wake_sleep_changes`, at most 1). Counting only samples taken from half a period into the run left 0 changes at slow_cold and fast_hot but gave 2 at typical, where the comparator, left high by the open-circuit pin, needed 1.5 to 2 us to follow the pin 15 mV under its falling trip. After a wake a change to a lower ratio, which only a higher pin asks for, now counts samples from 2.5 periods into the run; a change to a higher ratio counts them from half a period, since the load only lowers the pin. Trip 2 then gave 0 changes at all four corners, and trips 1 and 4 at typical 0 and 1 (`signoff sim signoff/rolling_ratio.toml wake_sleep --corner typical,slow_cold,slow_hot,fast_hot --at trip=2 --at iload=0.0002`, and at typical with trip 1 and 4, extracted core). The logic case `wake_pin_sags` holds both rules.

**A change to a higher ratio after a falling pin crossed a second trip.** With the source fallen from 2.56 to 2.30 V in sleep, the wake chose 2/3 (VOUT 1.47 V, below 0.8 VIN), and two samples later the change to ratio 1 joined the 100 nF output at 1.47 V to the pin. The pin fell below the 1.56 V trip and the logic changed again to 3/2, two changes, with VHI 249 mV under max(VIN, VOUT) (wake_sleep, trip 4, typical, extracted core). A change to a higher ratio now waits for the monitor's check of 0.8 k VIN of the new ratio, taken in the CLK-low half while that ratio is pending, and precharges first where VOUT is below it. The same case then gives one change and a margin of -25.9 mV. The falling crossings now also run until the new ratio has switched for 10 us, since the precharge can last longer than their old 10 us stop (crossing 5 at typical: one change, pin down to 1.639 V, switching 10 us in ratio 1).

**A wake in ratio 1 read VOUT above VIN and ran 3/2.** In ratio 1 VOUT is only the drop across R(1) below VIN (4.5 mV at 200 uA), while the monitor's k = 1 threshold error is -0.86 to +1.72 % over the corners and mismatch. In a clean-clone `.ci/run` the converter bench at slow_cold and 1.8 V woke with VOUT 5 mV under VIN, the search read VOUT above VIN and started 3/2, and the bench found 840 uA flowing into the output and printed nothing. A wake whose sample was ratio 1 then ran ratio 1 even with VOUT above VIN, on the VOUT rail. A backward ratio 1 can lift the pin no higher than VOUT, which the output window keeps under 2.5 V, so the 3.3 V limit is never at risk. That rule trapped a wake at a source just above the 1.6 V trip (next entry), and it now holds only up to 1.07 VIN.

**A wake at a source just above the 1.6 V trip ran ratio 1 backwards.** Case 5 of the long-sleep bench settles 3/2 from a source held at 1.615 V behind 1 kohm, with the pin loaded to 1.283 V and VOUT at 1.823 V at 200 uA, and sleeps until the pin is at the source. The unloaded pin read ratio 1 and VOUT was above VIN, so by the rule above ratio 1 ran on the VOUT rail from 4.52 us. It ran backwards, the pin rose to 1.77 V on VOUT, above the 1.56 V falling trip, no sample could ask for 3/2, and no 3/2 switching came within the 21 us of the run (`signoff sim signoff/rolling_ratio.toml wake_sleep --corner typical --at trip=5 --at iload=0.0002`, extracted core, logic of 4b89e14). Loaded by ratio 1 the pin would sit near 1.40 V (1.615 V less 1 kohm times ratio 1's draw of about 215 uA), so only 3/2 holds it there. By the same count every source from the trip up to about 1.77 V gives the same fault at 200 uA, and the band widens at a smaller load or a larger source resistance. The cause is that the rule cannot tell a VOUT left by 3/2 from a VOUT that the monitor's error puts above ratio 1's own drop. The output monitor now has a k = 1.07 threshold (tap K107, input device MA107 and select MW107 on the new pin SEL107), and a sample of ratio 1 with VOUT above VIN takes its second comparison there. Above 1.07 VIN, 3/2 starts on the VOUT rail and the samples of the pin loaded by 3/2 decide any later change; below it, ratio 1 runs as before. At the wake of case 5 VOUT was 1.124 to 1.134 VIN over the four corners, and ratio 1 with the monitor's error reads at most about 1.02 VIN, so the threshold has about 5 % on each side. The same wake then switched 3/2 from 4.518 to 4.532 us at every corner and held it with no change, VHI margin -25.0 to -29.3 mV (the same command at typical, slow_cold, slow_hot and fast_hot, extracted core).

The long-sleep wake at trip 1, where VOUT is 1.176 to 1.184 VIN, now also starts 3/2. It is right there, since 3/2 held the same source before the sleep with the pin at 1.568 V, inside the hysteresis band. That pin stays above the 1.56 V falling trip, so the samples change to ratio 1 at 78.5 us, 8.5 us after EN, and the guard then holds every switch open until VOUT is below VIN. VOUT fell at 2 mV/us in the guard, so at 200 uA that takes about 175 us, where before ratio 1 ran backwards from the first edge. Its rows stay met at every corner: one change, first switching at 4.517 to 4.531 us, VHI margin -29.6 to -34.3 mV (`signoff sim signoff/rolling_ratio.toml wake_sleep --corner typical,slow_cold,slow_hot,fast_hot --at trip=1 --at iload=0.0002`, extracted core, run one corner at a time). The guard is of the length in which S5's inner gate can decay (the entry on S5 in a long guard above), and the run ends before ratio 1 resumes.

**Crossing 3 puts VHI 50 to 64 mV under the higher rail.** With the rail rules above, crossings 1 and 2 give -30.2 to -39.0 mV at every corner, but crossing 3 (2/3 to 1/2 at the 3.0 V trip) gives -55.2 mV at typical, -51.4 at slow_hot, -63.7 at fast_hot and -49.5 mV at slow_cold, the same in run H and in the final clean-clone run of c1443ec (extracted core). Its cause has not been examined yet, so no fix has been tried, and the row `crossing_vhi_margin` stands in `signoff/pending`. The long-sleep wake at trip 3 run on for 260 us after the wake gives -53.7 mV of the same kind, when 1/2 resumes after its 185 us guard (`signoff sim signoff/rolling_ratio.toml wake_sleep --corner typical --at trip=3 --at iload=0.0002 --at after=260`, extracted core); its rows end 21 us after the wake and do not see it.

**Rail and S5 faults in long starts and crossings.** Runs of the start and crossing benches that print the VHI margin from the first switching on, made with the logic before the wake search, showed four faults, each described above. The rail after the precharge, the first ratio 1 period after a guard and the change from ratio 1 to 3/2 are now handled by the logic's rail rules; the start's margin at typical and 1.8 V is still 1 mV short of its row. S5's inner gate decaying through a long guard is not fixed by the logic.

## Layout of the power core

**signoff's LVS refuses the kit's isolbox device.** S5 and its shifter's holding pair sit in isolated p-wells, whose junctions the schematic modelled with isolbox. The core has no isolbox; its two isolbox instances moved to the top cell, where they model the junctions in simulation.

**MIM units over MIM.g.** The first flying capacitors were 204 um MIM squares, over the kit's largest unit. They are 74 um units, 120 for each flying capacitor and 24 for the rail capacitor.

**MIM.gR is missed.** The kit recommends at most 174,800 um2 of MIM on a chip; the core holds 1,548,656 um2, because the specification's two 1 nF flying capacitors alone need about 1.4 mm2 of MIM at the kit's density. No layout can meet it with those capacitors on MIM; the row stays in `signoff/pending`.

**Extraction wrote every finger.** Magic's extraction kept each finger of the large switches as a device, which made the whole converter 2.5 times slower. `layout/extract.tcl` merges parallel devices and drops coupling capacitors under 0.1 fF, and the MIM units merge into one device with m; a copy of the converter deck at typical then took about 1.04 times the CPU on the extracted core that it took on the schematic.

**A smaller array left the sleep keeper unconnected.** The sleep keeper lands T1 and T2 at fixed points near the ends of their buses, and the buses ended just past the array's guard ring. The planted fault `small_flying_caps` draws 12 columns in place of 16, so its buses stopped short, the keeper's T1 and T2 switches were left open, and the faulted copy's extraction had 154 nets against the schematic's 152; the fault then gave no value and the landing CI failed. The buses now reach past the landings whatever the array's width, which leaves the drawn core unchanged, and the faulted copy passes LVS with 278 devices (`make build` and `make lvs` in a patched copy, extracted core).

**S5's shifter raced in the drawn core.** With X and XB from two drivers, the wiring let X rise before XB fell, so the holding device fought the kick. X5 is now the inverse of X5B from an `hv_inverter`, so the kick always follows.

**S5's inner gate is labelled.** The shifter's node GB is a pin of `float_gate_shifter` and carries the label GB5 in the layout, so that the stress script reads the same node in the schematic and the extracted core.

## Logic and clock

The figures in this section come from the phase generator's bench and copies of the converter deck run on the schematic while designing.

**Phases overlapped at start-up.** With EN rising 5 ns before a CLK edge, PHA and PHB both sat at 0.645 V, because the delayed copies of the phases started low and released the first phase with no wait. The delay drivers became NOR2 gates on inverted EN, which preset the copies high. The peak overlap is now 1.5 mV.

**Dead time too close to its floor.** The first delay resistor (200 um) gave 16.1 ns at fast_hot. At 210 um it gives 17.3 ns at fast_hot and 21.6 ns at typical.

**The co-simulated logic never started when EN rose before the first clock edge.** ngspice sets every d_cosim input to 0 before the Verilog starts, so the flip-flops saw no EN edge and stayed unknown, and an unknown output reads as low. The co-simulation top holds the machine's EN high for the first picosecond, so an EN that starts low arrives as a falling edge, as it does in silicon. Decks must start with EN low.

**A netlist compiled by the older Icarus was refused.** `/usr/bin/iverilog` (12.0) writes files that ngspice's libvvp 13.0 refuses. The build checks the version and removes a mismatched file.

**Yosys rejected `return` inside functions.** The switch sets became constant tables.

**CMP was decoded as it came.** The plan registers the comparators on the falling CLK edge, but only the monitor's output was registered, and the decode read CMP directly. The logic bench's case `cmp_clock_edges` moves CMP from 001 to 111 2 ns after a falling edge at the wake, and the first sample then took 1/2 where the registered copy says ratio 1. A move 1 ns before a rising edge also confirmed a change one edge early. CMP is now registered with the monitor's output on the falling edge and only that copy is decoded. The bench gave 27 failures before and 0 after (`signoff sim signoff/rolling_ratio.toml logic --corner typical`, RTL). The converter at typical and 1.8 V gave the same 1.7966 V and 94.18 % after the change (`signoff sim signoff/rolling_ratio.toml converter --corner typical --at vin=1.8 --at iload=0.0002`, extracted core).

**Ratio 1 resumed at the clock edge.** The latch that holds ratio 1's switches through the dead times was cleared only while the logic was held in reset. A run in ratio 1, a change to 2/3, and a change back to 1 inside the guard left it set, so S1 to S4, S8 and S9 closed at the CLK edge when the run resumed instead of one dead time later (case `ratio_one`). No other switch was closed at that moment, so nothing shorted. The latch is now cleared whenever the logic is not running.

## Logic in the stock flow

`scripts/flow.sh` runs the OpenROAD flow scripts on `ratio_fsm` for ihp-sg13g2 with the slow and fast Liberty corners, a 5 % derate and OR_SEED 7, from `flow/config.mk` and `flow/constraint.sdc`. PHA and PHB are clocks of their own that rise 15 ns after their CLK edge, below the least dead time of 17.3 ns found at fast_hot, and paths between them are false because each set reaches the outputs only while its own phase is high. CMP and CMPO are asynchronous, so they get a 20 ns maximum delay to the registers, which keeps the bits of one code together, and no hold check. EN is a false path.

**The flow's own setup slack read 0.00 ns.** OpenSTA reports zero slack at a latch input that borrows time, and the phase latches `held_a` and `held_b` borrow by design. `flow/final_slack.tcl` lists every endpoint at each corner, skips latch inputs that pass, and takes the slack where the paths end, at the switch enables. A latch check that fails still counts. With the registered CMP the bench gave 12.66 ns of setup slack, 0.118 ns of hold slack and no routing violation (`signoff sim signoff/rolling_ratio.toml flow --corner typical`, routed gates). The flow takes about 5 CPU minutes.

**The routed logic in the wake bench.** `make wake-gates` converts the routed netlist of `ratio_fsm` (257 kit standard cells) with `scripts/gates_spice.py` into SPICE with the cells' transistor netlists and the 258 routed wires as capacitances, and runs the wake bench with it in place of the co-simulation. At the configuration's tolerances and at reltol 1e-3 with trtol 1 the deck stopped on a too small timestep at the first phase edges, at 4.02 us inside the logic, and gmin 1e-10 reached 5.52 us. A charge tolerance of 1e-16 with trtol 1, as in the trip bench, runs through, and the copy ends at 16.45 us, after the second wake-up. At typical and 1.8 V the gates woke in the right ratio in 2.0328 us (EN before an edge) and 3.0227 us (EN after an edge), 1.0 ns later than the co-simulation's 2.0318 and 3.0217 us, with the reference settled in 0.658 us (`make wake-gates`, 34 minutes of wall time, extracted core with the sensing blocks as schematics).

**Observations from the routed logic.** The rail selects VHIIN and VHIOUT move at the falling CLK edge, inside the dead time before PHB, because they follow the falling-edge copy of the monitor, and no phase switch moves there. Synthesis merged the latches of S10 and S11 in the PHA half, whose sets are always equal.

**A guard that changed threshold every half period was slow to simulate.** To keep the rail live, a guard first compared VOUT with k VIN while CLK was high and with VIN while it was low. The monitor then switched threshold and output twice a period through guards of up to 300 us, and crossing 2 at typical ran for over 20 minutes in a clean-clone `.ci/run` on a loaded machine, where crossing 1 took 11.4. The guard now compares with VIN in the CLK-low half only while its rail is on VOUT, the one case where VOUT falling below VIN would leave VHI under VIN, and stays on k VIN otherwise.

**The wake search broke clock tree synthesis.** With the new logic, synthesis shared the PHB-gated output gates of several switch enables, CTS treated the shared net as a subtree of PHB and balanced it with 5,530 delay buffers, and detailed placement failed. `-delay_buffer_derate 0` did not stop it. The flow now builds a tree for CLK alone (`CTS_ARGS` with `-clk_nets clk`), and PHA and PHB drive their latches unbuffered: setup slack 12.03 ns, hold slack 0.113 ns, 0 routing violations (`signoff sim signoff/rolling_ratio.toml flow`, stock flow).

## Model

The real-number model (`model/rolling_ratio_model.sv`) runs the product's `ratio_fsm` against comparators at the trips and hysteresis of the trip bench and an output monitor on k VIN. Its power stage is averaged. In ratio M the converter moves (M VIN - VOUT) / R(M) into VOUT and M times that out of VIN. Beside that transfer the plates' parasitic capacitance takes Cpout(M) VOUT f from VOUT and Cpin(M) VIN f from VIN, the shifters and drivers take Cdrive(M) VHI f from the rail (VOUT while VOUT is above VIN, as the logic sets it, VIN otherwise), the divider and the output monitor draw Gin VIN and Gout VOUT, and VDD draws Idd(M). The comparators answer settle_ns after EN, and switching starts drive_ns after the first phase A. The model has no precharge path, so it starts with the output near its balance, as the efficiency benches do.

Every parameter comes from a block run at the row's corner, and none from the converter. The two block decks are `benches/model_switch.sp` (the extracted power core with the clock generator and the logic's output buffers beside it) and `benches/model_sense.sp` (the reference buffer, divider, comparators and output monitor).

| Parameter | Block run | How it is taken |
|---|---|---|
| R(M) | `model_switch`, ratio of the input | Sources hold VIN, VOUT, VHI and the four plates at the ratio's levels with 25 mV across every closed switch in the direction of its current, and each on-resistance is 25 mV over its plate source's current late in the phase. C1 and C2 come from the AC run below. Each capacitor adds a^2 F / (C f), where a is its charge for a unit of output charge (1/2, 1/3, 1/4), F = (1 - kA kB) / ((1 - kA)(1 - kB)) and k = exp(-t / tau) for each phase. tau is the loop's switch resistance times C, or times the pair in series for a series loop, and t is the phase time of the clock generator. F is 1 when both phases settle and tends to the fast-switching limit when neither does. Ratio 1 is (S1 + S3) in parallel with (S2 + S4). |
| Cpin(M), Cpout(M) | `model_switch`, AC at 1 MHz with every switch open | The 4 x 4 capacitance matrix of T1, B1, T2 and B2 to everything else, less the flying capacitors' own coupling, times each ratio's ideal plate swing. Each plate's charge is taken from the rail that lifts it: in 3/2 the bottom plates rise on VIN and the top plates on VOUT, in 2/3 and 1/2 the reverse. |
| Cdrive(M) | `model_switch` | Charge from the VHI source over the second whole period, over VHI. The plates' own charge into the wells cancels over a period. |
| Idd(M) | `model_sense`, `model_switch` | VDD current of the sensing path, plus the shifters', the logic buffers' and the clock generator's charge over a period. |
| Gin, Gout | `model_sense` | VIN and VOUT currents with EN high and the monitor on its running compare, over the held voltages. |
| Trips and hysteresis | `trip` | Rising and falling trips of the trip bench. |
| settle_ns | `model_sense` | The later of VREFB's last excursion beyond 1 mV and the comparators' and monitor's last change after EN. |
| drive_ns | `model_switch` | CLK to PHA of the clock generator plus a buffer's input to S1's gate at half of VHI. |

`scripts/model_bench.py` is one command bench, run once for each input of its rows. At each input it makes the switch and sense runs of that input's ratio and the trip bench, then runs the converter bench at that input and the model in Icarus at the converter's settled pin, and compares output voltage, output resistance as the converter bench defines it ((M VIN - VOUT) over the load), the slope between the converter's two output levels against R(M), and the input power of both rails. At 1.8 V, the specification's agreement point, it makes the switch and sense runs of all four ratios (at 1.3, 1.8, 2.6 and 3.2 V), so that the model is complete there, and compares the model's wake-up with the wake bench. With `compare = 0` it makes the switch run alone and prints R(M), which is the run of the row `model_rout_3_2` and of its planted fault. `MODEL_JOBS` sets how many runs of one input go in parallel (2 unless set).

The last typical run is `MODEL_JOBS=2 signoff sim signoff/rolling_ratio.toml model --corner typical -j 1 --out build/model_typ`, the model against the extracted core:

| Input, ratio | Output, model / transistors (V) | Difference (mV) | Output resistance, model / transistors (ohm) | R(M) / converter slope (ohm) | Input power, model / transistors (uW) | Efficiency, model / transistors (%) |
|---|---|---|---|---|---|---|
| 1.3 V, 3/2 | 1.84482 / 1.84759 | -2.77 | 530.3 / 517.9 | 505.9 / 500.3 | 444.5 / 446.4 | 83.01 / 82.78 |
| 1.8 V, 1 | 1.79645 / 1.79659 | -0.14 | 23.2 / 22.6 | 23.1 / 27.0 | 381.3 / 381.5 | 94.23 / 94.18 |
| 2.6 V, 2/3 | 1.68422 / 1.68310 | +1.13 | 243.4 / 249.0 | 224.4 / 238.1 | 437.3 / 440.5 | 77.03 / 76.42 |
| 3.2 V, 1/2 | 1.57026 / 1.56988 | +0.38 | 141.3 / 143.2 | 127.1 / 134.0 | 440.7 / 439.5 | 71.26 / 71.44 |

The block runs gave C1 and C2 of 990.8 and 990.4 pF, switches of 13.5 (S5) to 58.4 ohm (S1, S10, S11) at 1.3 V and 7.1 (S8, S9) to 74.5 ohm (S3, S4, S6, S7, their wells on VIN) at 3.2 V, plate capacitances of 9.65 pF from VIN in 3/2 and 9.74 and 13.92 pF from VOUT in 2/3 and 1/2, drive charges of 7.8, 11.7 and 15.2 pC a period in 3/2, 2/3 and 1/2, a VDD current of 13.7 to 15.3 uA, settling of 0.65 to 1.08 us and a drive delay of 26.9 to 28.1 ns. The trips were 1.5993, 2.3987 and 2.9983 V with 41.5, 41.7 and 41.5 mV of hysteresis. At 1.8 V the model woke in 3.024 us against the wake bench's 3.022 us. The bench took 17.9 CPU minutes for its five runs at typical (`time` of the command above), the converter runs 85 to 194 CPU s each and no run over 3.3 CPU minutes; the run of `model_rout_3_2` alone, which its planted fault repeats, took 19 CPU s of ngspice.

**The agreement could not fail.** The first model bench fitted R(M) from the converter bench's two output levels at the row's own input and compared the model with that same run, so the figure was the offset of one run from its own straight line. In a copy with the flying capacitors at 90 units it gave R(3/2) = 658.5 ohm and still agreed within 0.9 mV. Before that, a layout-only cut of the planted fault could not move the model at all, because `signoff` refused to simulate an extracted core whose capacitors no longer matched the schematic, so `small_flying_caps` sizes both views alike, as a wrong MIM density would. With the block runs, the same fault gives C1 and C2 of 743 pF, R(3/2) = 673.2 ohm against the row's 600 ohm, and the model still follows the transistors at 1.3 V (1.8135 V against 1.8171 V, 3.7 mV), because the capacitors that moved are its own parameters now (`signoff sim signoff/rolling_ratio.toml model --corner typical --at vin=1.3 --at iload=0.0002` in a copy with the patch applied, extracted core of the faulty layout).

**The AC readings were lost.** The switch deck computed each capacitance after its AC run and printed them all at the end, but every `ac` starts a new plot, so the readings of the first three runs were gone. Each run now prints its own readings at once.

**A negative plate level stopped the deck.** ngspice read `-dv` at the end of a conditional parameter as a wrongly placed negation and left the parameter undefined. The plate levels write `0 - dv`.

**The formula's slope sits 5 to 6 % under the converter's in 2/3 and 1/2.** R(2/3) and R(1/2) from the formula are 224.4 and 127.1 ohm, against slopes of 238.1 and 134.0 ohm between the converter bench's two output levels, while in 3/2 the formula is 1.1 % above (505.9 against 500.3 ohm). The outputs still agree within 1.2 mV, and the output resistance as the converter bench defines it within 2.3 %, because the plates' charge taken from VOUT carries the rest of the drop. The difference in slope was not traced. The rectifier's 10 nF at the pin, which the averaged model never switches, is one candidate.

## Level shifters and drivers

The figures in this section come from a bench of one shifter and driver and of the bank of fourteen, run on the schematic while designing; neither bench is committed.

**Too slow at low VHI.** The first latch charged its output through a 0.3/1 um PMOS sized for the fight at 3.3 V, which gave up to 14.6 ns of spread at ss and 1.15 V. The pull-ups became 0.5/0.5 um against 4 um pull-downs, with a smaller first driver stage.

**Turn-on ran ahead of turn-off at 3.3 V.** At high VHI the pull-up is fast while the turn-off pull-down fights a fully-on PMOS, so the spread went to -0.3 to -0.9 ns. A symmetric latch, an OUTB skewed toward its pull-up, and a VHI-independent lv delay in front of the latch's set pull-down made turn-off lead at every corner.

**Power over budget.** A 20/6 um final stage and a 50 fF wire estimate gave 17 to 20 uW for the bank at 3.3 V. A 16/5 um final stage with a taper of about 8 and a 20 fF wire estimate gives 13.2 uW at typical.

## Changes to the planned ports

| Cell | Planned ports | Ports as built | Reason |
|---|---|---|---|
| power_stage | VIN VOUT VSS G1..G11 T1 B1 T2 B2 | VIN VOUT VHI VSS G1..G11 T1 B1 T2 B2 | the PMOS wells and S5's isolation sit on VHI |
| float_gate_shifter | PH VDD B1 T2 G5 | X XB B1 VHI VSS G5 GB | the coupling edges come from a VHI shifter and drivers, so the cell takes both edges and needs VHI and VSS for its isolation; GB, the inner gate, is a pin only so that the stress script can read it (GB5 in the core) |
| vhi_switch | (not planned as a cell) | VIN VOUT VHI GVIN GVOUT VSS VDD T1 T2 | the two VHI switches, the rail capacitor and the sleep keeper, whose comparator sinks are biased from VDD and which parks T1 and T2 on VOUT |
| ref_buffer | VREF EN VDD VSS VREFB IBIAS1..3 | the same and VFB | the feedback input is a port so that the loop bench can break the loop; sense_bank ties VFB to VREFB |
| ratio_fsm | CLK EN_N CMP[2:0] | clk en pha phb cmp[3:1] cmpo, sw[11:1] vhiin vhiout pre sel1 sel23 sel12 sel107 der phen ratio[1:0] | the switch enables are gated by the two clock phases inside the logic; it reads the output monitor (cmpo), selects its threshold (sel1, sel23, sel12, sel107, der), drives the two rail switches and the precharge, and enables the phase generator (phen) only while it switches |
| ref_buffer (second cut) | VREF EN VDD VSS VREFB IBIAS1..3 VFB | the same and IBIAS4 IBIAS5 | bias currents for the output monitor and the precharge |
| vout_monitor | (not planned as a cell) | VIN VOUT EN SEL1 SEL23 SEL12 SEL107 DER IBIAS VDD VSS OUT | compares VOUT with k VIN (k = 1, 2/3, 1/2, and 1.07 for the wake search) or 0.8 k VIN, for the start, the wake search and the guard after a ratio change |
| precharge | (not planned as a cell) | VIN VOUT VHI VSS ON IB | current-limited charge of an empty output from VIN |
| hv_inverter | (not planned as a cell) | IN VHI VLO OUT | makes S5's X edge from X5B, so the kick always follows the release |
| power_core | (not planned as a level) | VIN VOUT VDD VSS SW1..SW11 VHIIN VHIOUT PRE IBPRE VHI G1..G11 T1 B1 T2 B2 | the drawn part: power stage, shifters, drivers, S5's shifter, the rail and the precharge; the internal nodes are ports so that the benches can read them |
| sense_bank | (not planned as a level) | VIN VOUT VREF EN VDD VSS SEL1 SEL23 SEL12 SEL107 DER CMP1 CMP2 CMP3 CMPO VREFB IBPRE | reference buffer, divider, comparators and output monitor |
