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
