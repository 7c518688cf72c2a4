Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who got only the specification and the plan, and a second pass over the plan added four more cases (the first table). The first cut was then reviewed the same way, which gave findings 14 to 21 (the second table). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Rows marked *open* stand in ``signoff/pending`` with their reason. Figures are from ngspice; each names the run that made it and whether the power core in it was the schematic or the extracted layout. Run A is the first CI run (2026-12-22, schematic). Run C is ``.ci/run`` on a clean clone of commit 2a86511 (2026-12-23), with the extracted core in the whole-converter benches. The runs named by a ``signoff sim`` command were made in the work tree on 2026-12-23, with the extracted core where the bench is a whole-converter one; ``trip``, ``switch_body`` and ``s5_switch`` are schematic block benches in every run. "The first CI run" below is run A.

Findings of the review of the plan
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - S5 in 3/2 at a 1.2 V input: a gate swinging between capacitor nodes gets 0.6 V of drive over 0.6 V of source bias, about 1e9 ohm um at ss and -20 C.
     - Serious
     - Coupled gate shifter with B1 as the off level and a bootstrapped on level. The coupling edges swing the full VHI, so the on level is about half of VHI above B1 and grows as B1 falls under the closed switch. S5 and its holding pair sit in an isolated p-well on B1.
     - Bench ``s5_switch`` at every corner, rows ``s5_drive`` (at least 1.0 V), ``s5_on_resistance`` (at most 40 ohm) and ``s5_off``.
   * - 2
     - The cross-coupled max(VIN, VOUT) selector is dead while the rails differ by less than a threshold (ratio 1, 3/2 at 1.3 V), so VHI sags and PMOS switches leak.
     - Serious
     - VHI switched from the ratio by two full-swing hv PMOS switches (``vhi_switch``), starting on VIN.
     - ``converter`` prints ``vhi_margin_mv``, the least margin of VHI over max(VIN, VOUT), held by the project row ``vhi_margin`` (at least -50 mV). The first CI run gave -16 to -46 mV over the four inputs and corners, the worst at fast_hot and 3.2 V. Sleep and ratio changes are row 16.
   * - 3
     - One comparator cell cannot give 30 to 50 mV of hysteresis at all three trips.
     - Serious
     - Each comparator switches its input between a rising and a falling divider tap, so hysteresis is a resistor ratio.
     - ``trip`` bench: ``hysteresis_*`` rows at every corner and ``hysteresis_*_mismatch`` at 30 samples, 40.4 to 42.5 mV in the first CI run.
   * - 4
     - The wake-up budget dropped one clock period (4.05 us worst).
     - Serious
     - Reset asserted by EN low and released by the synchronised EN, sample and first phase A at the third edge.
     - ``wake`` bench, EN 5 ns before an edge from cold and 5 ns after an edge after a sleep; prints the worse time to switching in the right ratio. The first CI run gave 3.01 to 3.03 us at every corner for 1.3, 1.8 and 2.6 V, and the reference settled within 0.73 us.
   * - 5
     - S5's coupled path was tens of ns faster than the other gates, so S5 closed before S2 and S6 opened.
     - Serious
     - S5's coupling edges come from a level shifter and two gate drivers of the same cells as every other switch, so its delay matches by construction.
     - ``converter`` prints ``dead_time_ns`` at the gates (``scripts/dead_time.py``, with unit tests): 22.3 ns at typical and 29.0 ns at slow_cold in run A; 24.4 ns at typical and 19.9 to 33.0 ns over the corners in run C.
   * - 6
     - A ratio change can push the old capacitor charge onto VIN (about 4.85 V from 1 to 2/3).
     - Serious
     - A new ratio starts in the phase that sends the old charge into VOUT, and after a change to a lower ratio every switch stays open until VOUT is below the new ratio times VIN (second table, finding 16).
     - ``crossing`` bench, one run a trip and direction, prints ``vin_peak`` and ``vhi_peak``; row ``vin_peak``.
   * - 7
     - Input ripple makes the comparators judge the lowest input, so the converter leaves 3/2 late.
     - Serious
     - The rectifier model is written down (1 kohm, 10 nF), and the crossing bench meets the trips with the converter running.
     - ``output_max_hold`` from the ``range`` bench, hold 4 (ratio 1 just below 2.4 V).
   * - 8
     - PMOS wells on VHI lose overdrive to body effect (S3, S4 in 1/2 at 2.91 V, ss, -20 C).
     - Serious
     - The wells stay on VHI. A block bench puts a number on the body effect, and the output rows keep their margin with it, so switched wells are not built.
     - ``switch_body`` bench, row ``switch_body_ron`` (at most 150 ohm): S3 in 1/2 at 2.91 V gave 81, 111, 106 and 65 ohm with the well on VIN against 29, 31, 36 and 27 ohm with the well on its source (typical, slow_cold, slow_hot, fast_hot, ``signoff sim signoff/rolling_ratio.toml switch_body``). ``output_min`` (hold 1, 1/2 just above 2.96 V) at every corner.
   * - 9
     - CI could not finish in 30 minutes with every run settling its output from a wrong start.
     - Serious
     - Flying and output capacitors start at their charge-balance voltages, efficiency is an energy balance over 20 cycles, and function and efficiency share runs.
     - CPU time of each bench, recorded in the README.
   * - 10
     - Taps at the nominal trips would put a symmetric hysteresis's rising trip 15 to 25 mV high.
     - Minor
     - The switched taps put the rising trip on its tap.
     - ``trip_*`` rows.
   * - 11
     - The bottom-plate loss was half its true size.
     - Minor
     - Budget corrected. The bottom plates' load to ground comes from the extraction of the drawn core (5.0 pF from B1 and 5.3 pF from B2 to VSS), which every whole-converter bench simulates, and ``power_stage`` carries no estimate of it.
     - ``quiescent_power`` row.
   * - 12
     - The output-window arithmetic was wrong.
     - Minor
     - Budget corrected; the window is measured.
     - ``output_min`` and ``output_max`` rows.
   * - 13
     - The trip-error lines did not add up.
     - Minor
     - Random terms root-sum-square, systematic terms linear.
     - ``trip_*`` rows at 30 samples.
   * - 14
     - First power-up with VOUT at 0 V: 3/2 moves VHI to an empty VOUT and the drivers lose their supply, so the converter never starts.
     - Serious
     - The ``precharge`` leaf charges VOUT from VIN through an hv mirror (0.27 to 0.53 mA) until the output monitor sees VOUT above 0.8 k VIN; the logic starts switching only then, and VHI stays on the higher rail meanwhile.
     - ``start`` bench (second table, finding 20), rows ``startup`` and ``startup_slow``; ``precharge`` bench, row ``precharge_current``.
   * - 15
     - After a step to a lower ratio the converter runs backwards and pumps VIN above 3.3 V.
     - Serious
     - After a change to a lower ratio the logic holds every switch open (GUARD) until the monitor, set to the new ratio, sees VOUT below k VIN.
     - ``crossing`` bench, crossings 1 to 3 at every corner, row ``vin_peak`` (second table, finding 16).
   * - 16
     - VHI and the PMOS wells return to VIN in sleep while VOUT is far above VIN, which forward-biases S3's well.
     - Serious
     - A passive cross-coupled selector holds VHI within its subthreshold drop of max(VIN, VOUT) while nothing switches, and the sleep keeper in ``vhi_switch`` covers its dead zone: while both rail switches are open, a comparator closes a small switch from the higher rail to VHI and the top plates are parked on VOUT. The switched rail follows VOUT whenever the monitor sees VOUT above VIN.
     - ``sleep`` bench, rows ``sleep_vhi_margin`` (at least -50 mV with the pin falling below VOUT) and ``well_forward_sleep`` (at most 300 mV). With the selector alone the extracted core gave 344.0 mV (pin falling) and 331.4 mV (pin rising) at slow_cold. The sleep keeper in ``vhi_switch`` now parks both top plates on VOUT and holds VHI on the higher rail through a comparator while both rail switches are open. On the extracted core it gives at most 20.9 mV with the pin falling and 53.3 mV with it rising over the four corners, with VHI at least -20.9 mV from VOUT, for 75 nA more power-down current at fast_hot and 3.3 V (``signoff sim signoff/rolling_ratio.toml sleep --corner slow_cold --at case=1``, the same for case 2 and the other corners). The row stays in ``signoff/pending`` until the configuration takes the bench's figures of a few mV as printed (design notes, Transitions).
   * - 17
     - A wake bench with EN only just after an edge passes analog blocks that settle too late for the 2 us case.
     - Serious
     - The wake bench runs EN just before an edge from cold and just after an edge, and counts a wrong first ratio as not awake.
     - ``wake`` bench.
   * - 18
     - A cold start with the rectifier's 10 nF empty: the third edge samples a half-charged input, chooses 3/2, and the converter then holds the pin near 1.3 V against a 1.8 V source through 1 kohm.
     - Serious
     - The same precharge and start check as row 14; the logic samples the pin again every period and changes ratio as the pin comes up.
     - ``start`` bench with the pin's 10 nF empty, which prints the lowest pin voltage once switching has started.
   * - 19
     - In ratio 1 the phase gating opens every switch for the dead time twice a cycle, so the drivers switch the six large gates for nothing.
     - Minor
     - A latch in the logic holds the ratio 1 switches closed through the dead times.
     - ``efficiency`` row: 94.2 % at typical, 1.8 V (``signoff sim signoff/rolling_ratio.toml converter --corner typical --at vin=1.8 --at iload=0.0002``).

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 14
     - The range bench measured its own presets at the wrong inputs: holds sat in 1/2 at 3.5 V where 2/3 was meant, outputs were read 2.5 to 7.5 us after the preset's release against time constants of 40 to 280 us, and the stretch row ``peak_efficiency`` was reported met at 114.8 %.
     - Serious
     - Holds and crossings are short runs. A hold trims the source to its target, settles the output from two output levels (``scripts/settled.py``), counts the energy in the flying capacitors and on VHI, and prints nothing when its settled pin is more than 10 mV from its target, its ratio code is wrong, or efficiency leaves 0 to 100 %.
     - ``range`` bench with ``hold`` 1 to 8; unit tests ``tests/test_settled.py``. Hold 1 at typical: 1.4628 V settled, pin 2.9833 V, 72.4 % (``signoff sim signoff/rolling_ratio.toml range --corner typical --at hold=1 --at iload=0.0002``).
   * - 15
     - Converter figures carried the start estimate: the output still rose 5.5 to 8.3 mV in each window, 14 to 21 % of the load.
     - Serious
     - The converter bench settles the output from two output levels, prints ``rout_ohm``, and the row ``converter_drift`` holds the net output current in the first window within 5 % of the load.
     - ``converter`` bench, rows ``converter_drift``, ``function``, ``efficiency``. At typical and 1.8 V: 1.7966 V, 94.2 %, drift 0.47 %. A start 0.1 V from balance: see ``doc/design_notes.md``.
   * - 16
     - Reverse pumping after a change to a lower ratio: the pin reached 3.50 to 3.55 V after 2/3 to 1/2.
     - Serious
     - GUARD in the logic: after a change to a lower ratio every switch stays open, and the phase generator idles, until the monitor sees VOUT below the new k VIN.
     - ``crossing`` bench, crossings 1 to 3 at every corner, rows ``vin_peak`` (at most 3.3 V), ``crossing_changes`` and ``crossing_switching``. At typical the pin peaked at 1.878, 2.705 and 3.263 V, each the source's own level, and the converter switched again in the new ratio (``signoff sim signoff/rolling_ratio.toml crossing --corner typical --at cross=1,2,3 --at iload=0.0002``).
   * - 17
     - Comparator outputs entered the state machine unsynchronised, so a capture in the aperture could register 3/2 or 1/2 at the 2.4 V trip.
     - Serious
     - CMP and the monitor's output are registered on the falling CLK edge and only that copy is decoded. Until the logic bench ran, only the monitor's output was registered and CMP was decoded as it came, which the bench's case ``cmp_clock_edges`` caught (design notes, Logic and clock).
     - ``logic`` bench, case ``cmp_clock_edges`` (CMP moving 2 ns after a falling edge and 1 ns before a rising edge), row ``logic_bench``: 0 failures with the copy decoded, 27 without it (``signoff sim signoff/rolling_ratio.toml logic --corner typical``, RTL). The wake bench keeps both EN placements: 2.03 and 3.02 us at typical and 1.8 V with the copy decoded (extracted core).
   * - 18
     - S5 loses its drive when B1 rises under it in the first 2/3 phase B after ratio 1.
     - Serious
     - No circuit change: the kicked on level holds long enough, and a row shows that the transfer completes.
     - ``s5_switch`` rising-B1 case at every corner, row ``s5_rise_residual`` (at most 50 mV): 0.0025 mV at typical with 0.92 V of drive (``signoff sim signoff/rolling_ratio.toml s5_switch --corner typical``). B1 dips to about -0.71 V for a few ns at the start of that phase, clamped by the junctions.
   * - 19
     - Possible gate-oxide stress in the S5 shifter, 3.5 to 3.8 V by hand estimate.
     - Serious
     - Measured: ``scripts/stress.py`` takes the highest voltage across any two terminals of the eleven switches and of the shifter's two hv devices (its inner gate is a pin, GB5).
     - Rows ``stress_converter``, ``stress_crossing``, ``stress_start`` and ``stress_start_slow`` (at most 3.6 V). Highest at typical: 3.448 V, S11 drain to source, after the change to 1/2 (crossing 3).
   * - 20
     - No start from an empty output, the normal case at every power-up of a battery-less tag.
     - Serious
     - Precharge and start check (first table, row 14), and the phase generator runs only while the logic switches, which makes the start simulable.
     - ``start`` bench, rows ``startup``, ``startup_slow``, ``start_vin_peak``. At typical: 292.0 us at 1.8 V and 315.5 us at 3.3 V, pin at most 2.84 V (``signoff sim signoff/rolling_ratio.toml start --corner typical --at vin=1.8,3.3``).
   * - 21
     - CI's critical path was the range bench, 33 to 40 CPU minutes a corner in one transient.
     - Serious
     - Holds and crossings are separate runs, and the whole-converter decks run at reltol 1e-3.
     - CPU time of each bench in the README. ``.ci/run`` on a clean clone (2026-12-23): 258.5 CPU minutes and 45 minutes of wall time on 8 cores; the longest run is the slow_cold start, 17.4 minutes, and no hold or crossing takes over 7.6 minutes.

Findings of the review of the built specification
-------------------------------------------------

The converter with its drawn core, model, logic flow, sweep and datasheet was reviewed the same way, with short runs of the whole converter at typical, and the plan's new parts were reviewed by hand. This gave findings 22 to 35. The runs named by a ``signoff sim`` command were made in the work tree on 2026-12-24 with the extracted core; the CI run that checks every row is named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 22
     - A wake after a sleep in which the pin rose across a rising trip started the sampled, lower ratio with VOUT above k VIN and pumped the pin to 3.41 to 3.47 V.
     - Serious
     - Wake search in ``ratio_fsm``: three monitor comparisons pick the ratio nearest to the sample whose window (0.8 k VIN to k VIN) holds VOUT, and every run starts in phase B, which returns the old charge to VOUT. Samples taken before the run do not count towards a change, and a change to a lower ratio counts samples from 2.5 periods into the run, while the divider and comparators follow the loaded pin.
     - ``wake_sleep`` bench, trips 1 to 3 at every corner, rows ``wake_sleep_vin_peak``, ``wake_sleep_output_min``, ``wake_sleep_output_max``, ``wake_sleep_changes``, ``wake_sleep_time``, ``wake_sleep_vhi_margin``; logic cases ``wake_pin_rose``, ``wake_pin_sags``, ``wake_no_ratio``. Trip 2 gave 0 changes at every corner, where the search's own samples had given 2 to 4 (``signoff sim signoff/rolling_ratio.toml wake_sleep --corner typical,slow_cold,slow_hot,fast_hot --at trip=2 --at iload=0.0002``, extracted core). At typical, before a wake in ratio 1 kept ratio 1, the pin peaked at its open-circuit level (1.907, 2.573, 3.136 V), one change each, 4.52 us to switching (``signoff sim signoff/rolling_ratio.toml wake_sleep --corner typical --at trip=1,2,3 --at iload=0.0002``); every corner is in the CI run named in the README.
   * - 23
     - The model's agreement could not fail: it was fitted on the run it was compared with.
     - Serious
     - Every model parameter comes from block runs of the extracted core and the sensing blocks (``model_switch``, ``model_sense``, trip); the two-phase RC formula gives each ratio's output resistance.
     - ``model`` bench, rows ``model_agreement``, ``model_vout_ratios``, ``model_rout_ratios``, ``model_input_power``. At typical: 0.143 mV at 1.8 V, 0.36 to 2.80 mV, 1.25 to 2.38 % and 0.31 to 0.69 % at 1.3, 2.6 and 3.2 V (``signoff sim signoff/rolling_ratio.toml model --corner typical``, model against the extracted core).
   * - 24
     - ``output_max`` and ``peak_efficiency`` ran at hold 1, where their figures are not extreme.
     - Serious
     - The locked file, copied anew, names hold 4 for both and hold 1 for ``output_min``; the project row that repeated ``output_max`` is gone and ``peak_efficiency_holds`` is the lowest efficiency of the holds.
     - ``range`` hold 4 at typical: 2.3774 V and 94.85 % (``signoff sim signoff/rolling_ratio.toml range --corner typical --at hold=4 --at iload=0.0002``).
   * - 25
     - The S5 rows ran 3/2 at the corner's input, 3.3 V at fast_hot, with VHI at 4.8 V.
     - Serious
     - The rows name 1.2 and 1.55 V, and the bench prints nothing outside 3/2's input range.
     - ``s5_switch`` bench, rows ``s5_drive``, ``s5_on_resistance``, ``s5_off``, ``s5_rise_residual``.
   * - 26
     - After a precharge in 3/2 the rail went to VOUT with VOUT at about 0.8 VIN.
     - Minor
     - The rail is a register that changes only on a comparison of VOUT against VIN, or one that implies it, and both rail switches stay open until the first one. In 3/2 while VOUT is below VIN, and in the first period after a guard, both rail switches are open and the rail capacitor holds VHI.
     - Logic cases ``precharge`` and ``guard``; the start, wake and crossing benches print ``vhi_margin_mv`` with rows of at least -50 mV. The start at typical and 1.8 V gives -51.0 mV after three attempts (``signoff sim signoff/rolling_ratio.toml start --corner typical --at vin=1.8``, extracted core, and the same in the final clean-clone run of c1443ec) and stands in ``signoff/pending`` (design notes, Transitions).
   * - 27
     - The start from empty at 1.8 V ended in 3/2 with the pin sagged, and the way to ratio 1 was never simulated.
     - Minor
     - The start bench can run on to the source's own ratio and prints its highest output.
     - ``make start-full`` at typical and 1.8 V, result in the README.
   * - 28
     - The attempts on ``well_forward_sleep`` ran on the schematic, where the row nearly passes, and row 11 misplaced the bottom-plate load.
     - Serious
     - Three attempts on the extracted core; the third (a sleep comparator that holds a rail switch, with the top plates parked on VOUT while both rail switches are open) is kept and costs 75 nA of power-down current at fast_hot. Row 11 corrected.
     - ``sleep`` bench cases 1 and 2 at every corner, row ``well_forward_sleep``: 20.9 and 50.1 mV at slow_cold (design notes, Transitions); ``powerdown`` at fast_hot: 101.6 nA.
   * - 29
     - The README's results were older than the run they named, and ``make sim`` exited 1 after printing its figures.
     - Minor
     - ``make sim`` passes on its own three figures, and ``.ci/run`` runs it after ``make test``; the README points to the datasheet, which ``make datasheet`` writes from the last run.
     - ``.ci/run``.
   * - 30
     - CI took 74 minutes and 394.5 CPU minutes.
     - Serious
     - The planted model fault runs only the model's switch block, falling crossings stop once the new ratio has switched, starts stop once their figure is read; each bench's CPU time is recorded in the README.
     - The CI run named in the README.
   * - 31
     - A guard at every wake holds the converter for 108 to 325 us, and a pin fallen across a falling trip precharges for 11 to 134 us.
     - Serious
     - As row 22: the search picks a neighbouring ratio, and only where none qualifies does the sampled ratio guard or precharge. A later change to a higher ratio with VOUT below 0.8 k VIN of the new ratio precharges first, so the pin does not fall past the next trip.
     - ``wake_sleep`` trip 4 (source falling to 2.30 V in sleep) at typical: 2/3 chosen at once, one change, margin -25.9 mV, where the change to ratio 1 without the precharge gave two changes and -249 mV; logic cases ``wake_pin_fell``, ``change_up_precharge``.
   * - 32
     - A rail held on VIN puts VHI under VOUT at every wake in 3/2.
     - Serious
     - Both rail switches stay open through the search, and the search's comparison of VOUT against VIN sets the rail at the first switching edge. The rail is held through a guard, and while it is on VOUT the guard compares VOUT with VIN in the CLK-low half, so it leaves VOUT once VOUT falls below VIN.
     - ``wake`` bench prints ``vhi_margin_mv`` (row ``wake_vhi_margin``): -27.2 mV at typical and 1.3 V (``signoff sim signoff/rolling_ratio.toml wake --corner typical --at vin=1.3``); logic case ``wake_no_ratio``.
   * - 33
     - A settled flag with one sampling edge gives 2.02 to 2.37 us, not 2 us.
     - Minor
     - Not built. The wake search adds two comparisons and starts at the third falling edge after EN, so the wake-up is 4.02 to 4.52 us; the stretch row ``wake_time_fast`` stays printed as missed.
     - ``wake`` bench with EN before and after a rising edge and after a falling edge: 4.031, 4.021 and 4.521 us at typical and 2.6 V (``signoff sim signoff/rolling_ratio.toml wake --corner typical --at vin=2.6``).
   * - 34
     - The width rule for ratio-scaled switches gains nothing and breaks the window at reduced width.
     - Minor
     - Not built; ratio-scaled switches are a mode beyond the specification and stay full width.
     - None.
   * - 35
     - A model of switches and capacitors alone misses the bottom plates' share of the output resistance and a quarter of the loss.
     - Serious
     - The plates' capacitance times each ratio's swing and the sensing currents are model parameters from block runs (row 23).
     - As row 23.
   * - 36
     - Wake from a source held at 1.615 V after 3/2: the unloaded pin reads ratio 1, which runs backwards.
     - Serious
     - A ratio-1 sample with VOUT above 1.07 VIN starts 3/2.
     - ``wake_sleep`` trip 5; logic case ``wake_held_source``.
