Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who got only the specification and the plan, and a second pass over the plan added four more cases. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Rows marked *open* stand in ``signoff/pending`` with their reason. Figures are from schematic simulations in ngspice; the run named in each row made them.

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
     - ``converter`` prints ``dead_time_ns`` at the gates (``scripts/dead_time.py``, with unit tests): 22.3 ns at typical and 29.0 ns at slow_cold.
   * - 6
     - A ratio change can push the old capacitor charge onto VIN (about 4.85 V from 1 to 2/3).
     - Serious
     - A new ratio starts in its phase B, which sends the old charge into VOUT.
     - ``range`` bench ramps VIN across every trip both ways and prints ``vin_peak`` and ``vhi_peak``.
   * - 7
     - Input ripple makes the comparators judge the lowest input, so the converter leaves 3/2 late.
     - Serious
     - The rectifier model is written down (1 kohm, 10 nF), and the range bench finds the trips from the running converter.
     - ``output_max`` from the ``range`` bench.
   * - 8
     - PMOS wells on VHI lose overdrive to body effect (S3, S4 in 1/2 at 2.91 V, ss, -20 C).
     - Serious
     - *Open*: every PMOS well sits on VHI in this cut. Switched wells are not built yet.
     - ``output_min`` at slow_cold from the ``range`` bench. A block bench of switch resistance is not built yet.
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
     - 4.7 pF from each bottom plate to ground is an estimated wire load in ``power_stage``.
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
     - *Open*: not built yet. The plan is a weak current-limited precharge of VOUT while EN is low, and VHI moved to VOUT only once VOUT reaches VIN, with a bench that starts from VOUT = 0.
     - None yet; listed in ``signoff/pending``.
   * - 15
     - After a step to a lower ratio the converter runs backwards and pumps VIN above 3.3 V.
     - Serious
     - *Open*: not built yet. The plan is to keep every switch open after a change to a lower ratio until VOUT falls below the new ratio times VIN, with a project row on ``vin_peak``.
     - ``range`` prints ``vin_peak``. The case holds: at typical the pin reached 3.11 V after the change from 1 to 2/3 and 3.52 V after the change to 1/2, well above the source's own level (``signoff sim signoff/rolling_ratio.toml range --corner typical``, schematic).
   * - 16
     - VHI and the PMOS wells return to VIN in sleep while VOUT is far above VIN, which forward-biases S3's well.
     - Serious
     - *Open*: not built yet. VHI should stay on VOUT whenever VOUT is above VIN, in sleep and during ratio changes.
     - None yet; listed in ``signoff/pending``.
   * - 17
     - A wake bench with EN only just after an edge passes analog blocks that settle too late for the 2 us case.
     - Serious
     - The wake bench runs EN just before an edge from cold and just after an edge, and counts a wrong first ratio as not awake.
     - ``wake`` bench.
   * - 18
     - A cold start with the rectifier's 10 nF empty: the third edge samples a half-charged input, chooses 3/2, and the converter then holds the pin near 1.3 V against a 1.8 V source through 1 kohm.
     - Serious
     - *Open*: the benches start the pin at its working voltage. A start from an empty pin needs the same precharge and ratio hold-off as row 14.
     - Seen in a first converter run at typical and 1.8 V; listed in ``signoff/pending``.
   * - 19
     - In ratio 1 the phase gating opens every switch for the dead time twice a cycle, so the drivers switch the six large gates for nothing.
     - Minor
     - *Open*: costs efficiency only (90.6 % at typical, 1.8 V). Holding the enables through the dead time in ratio 1 is the fix.
     - ``efficiency`` row.
