# Wake-up stretch row

The stretch row `wake_time_fast` holds `wake.wake_us` at most 2 us at every corner, at inputs of 1.3, 1.8, 2.6 and 3.2 V. The wake bench steps EN 5 ns before a rising CLK edge from cold and 5 ns after one after a sleep, and prints the worse of the two times from EN to S1 closing in the right ratio. The logic as committed registers CMP on the falling CLK edge, synchronises EN with two flops and takes the sample and the first phase A at the third rising edge. It gives 2.03 us with EN before an edge and 3.02 us with EN after one (typical, 1.8 V, extracted core), so the row is missed.

Three changes of `rtl/ratio_fsm.sv` were tried, each in a copy of the work tree. None is committed, and the RTL in this repository is still the version described above. Every wake figure below comes from `signoff sim signoff/rolling_ratio.toml wake --corner CORNER -j 2`, which runs the extracted power core with the sensing blocks and the phase generator as schematics and the logic in Icarus through d_cosim. `signoff` labels these rows "on the schematic" because the sensing blocks are schematics.

## Why 2 us is hard

EN is asynchronous to CLK, so the first edge that sees it comes anywhere from 0 to 0.5 us after EN. A sample that must come at least T after EN therefore comes up to T + 0.5 us after it on one edge polarity, and up to T + 1.0 us when only rising edges count. The logic adds the time between registering CMP and acting on it, and the shifters and drivers add 26 to 36 ns. The comparators and the output monitor need about 1.0 us after EN (reference within 1 mV at 0.65 to 0.83 us, monitor enable to valid decision 0.73 to 1.00 us at the corner crossings).

With CMP registered half a period ahead of the decision and the sample at least 1 us after EN, the worst case is 1.0 + 0.5 + 0.5 us plus the driver delay, or about 2.03 us, even when either clock edge may start the run. The row can be met only if the sample comes earlier than 1 us after EN (attempts 1 and 3) or if the first decision is taken on the same edge that registers CMP (attempt 2).

## Attempts

| Attempt | Change | Status |
|---|---|---|
| 1 | One-flop EN synchroniser, sample and first phase A at the second rising edge | run earlier, missed |
| 2 | Run on the first CLK edge of either polarity, first sample registered on the start edge | met at typical and slow_cold |
| 3 | As attempt 2, but the first sample registered half a period ahead of the start edge | missed, and `wake_time` missed at 3.2 V |

### Attempt 1

The synchroniser was cut to one flop, and the sample and first phase A moved to the second rising edge after EN. This run was made before the other two, with the same bench at typical.

| VIN | wake_us | ref_settle_us |
|---|---|---|
| 1.3 V | 2.0218 | 0.654 to 0.696 over the four inputs |
| 1.8 V | 2.0217 | |
| 2.6 V | 2.0309 | |
| 3.2 V | 2.0208 | |

With EN after an edge the run starts 1.995 us after EN, and the driver delay puts it 21 to 31 ns over the row. With EN before an edge the first sample came 1.005 us after EN from a CMP copy registered only 0.5 us after EN, and at 2.6 V it was not taken, so that wake also took 2.03 us.

### Attempt 2

The machine gets a clock frame of its own at each wake. A latch, transparent while EN is low, keeps the CLK level at which EN rose, and the machine runs on `mclk`, CLK exclusive-ORed with that level. Its rising edge is therefore the CLK edge that comes first after EN, rising or falling. In a frame started on a falling edge, PHA and PHB swap roles inside the logic, so phase A is carried by the PHB half and every rule on switch sets (each half's set held by its own latch, the ratio-1 static set, a new ratio starting in phase B) holds unchanged in that frame. Other changes:

- EN is synchronised by one flop on `mclk`, which is read a whole period later.
- The first sample is a copy of CMP and CMPO registered on the second `mclk` rising edge after that flop (1.0 to 1.5 us after EN). The outputs decode this copy at once, so phase A starts on that edge, and the next `mclk` rising edge loads the state from the same copy. The copy is retaken at each rising edge while the sample is invalid.
- While idle, the monitor threshold follows the decoded comparators directly instead of the falling-edge copy, so the monitor has settled on the right ratio when the wake sample is taken.
- After the first sample, CMP is registered on the falling `mclk` edge and decoded on the rising edge, as before.

The first decision breaks one rule of the committed logic. A marginal flop of the wake copy has only about one dead time (20 to 33 ns) before the first phase to resolve, where every later sample has half a period. Every output still reads one copy, so no two registers can take different codes.

| Corner | VIN | EN before an edge (us) | EN after an edge (us) | wake_us | ref_settle_us |
|---|---|---|---|---|---|
| typical | 1.3 V | 1.0319 | 1.5218 | 1.5218 | 0.6536 |
| typical | 1.8 V | 1.0318 | 1.5218 | 1.5218 | 0.6562 |
| typical | 2.6 V | 1.0309 | 1.5209 | 1.5209 | 0.6961 |
| typical | 3.2 V | 1.0308 | 1.5208 | 1.5208 | 0.6857 |
| slow_cold | 1.3 V | 1.0398 | 1.5298 | 1.5298 | 0.6589 |
| slow_cold | 1.8 V | 1.0398 | 1.5297 | 1.5297 | 0.6592 |
| slow_cold | 2.6 V | 1.0389 | 1.5290 | 1.5290 | 0.6672 |
| slow_cold | 3.2 V | 1.0388 | 1.5289 | 1.5289 | 0.6590 |

`wake_time` (5 us) and `reference_startup` (2 us) stay met at both corners. The worst case of this scheme is EN just after an edge, 1.5 us plus the driver delay, and the least settling time is EN just before an edge, when the sample comes 1.0 us after EN. The bench covers both. slow_hot and fast_hot were not run.

### Attempt 3

This keeps the clock frame, the one-flop synchroniser and the idle threshold of attempt 2, but takes the first sample from the copy registered on the falling `mclk` edge half a period before the start edge, as every later sample is. Every register then has half a period to resolve, as in the committed logic, but the first copy is registered only 0.5 to 1.0 us after EN.

| Corner | VIN | EN before an edge (us) | EN after an edge (us) | wake_us | ref_settle_us |
|---|---|---|---|---|---|
| typical | 1.3 V | 1.0319 | 1.5218 | 1.5218 | 0.6536 |
| typical | 1.8 V | 1.0318 | 1.5218 | 1.5218 | 0.6562 |
| typical | 2.6 V | 4.0310 | 1.5211 | 4.0310 | 0.6958 |
| typical | 3.2 V | 12.5308 | 1.5208 | 12.5308 | 0.6857 |

With EN before an edge the first copy is registered 0.504 us after EN. At 2.6 and 3.2 V it decoded to a valid code of the wrong ratio, and the converter switched in that ratio. At 2.6 V the right ratio followed two samples later (4.03 us). At 3.2 V it never came before the sleep, so the bench measured S1 of the second wake (12.53 us), and the locked row `wake_time` (5 us) is missed. The mean pin voltage from 4 to 7 us was 2.569 and 3.122 V against 2.617 and 3.211 V in attempt 2, which shows the extra input current of the wrong ratio. The ratio code itself was not saved by the run. `reference_startup` stays met. A copy taken earlier than about 1 us after EN is therefore not only slow but unsafe, because unsettled comparators give valid codes. slow_cold was not run.

## Logic bench

The logic bench (`signoff sim signoff/rolling_ratio.toml logic --corner typical`) was run unchanged on attempts 2 and 3. Its reference model keeps the committed sequence, so it disagrees with both.

| Case | Attempt 2 | Attempt 3 |
|---|---|---|
| change_two_samples | 55 | 55 |
| cmp_clock_edges | 23 | 23 |
| en_low | 84 | 84 |
| guard | 77 | 77 |
| invalid_codes | 4 | 6 |
| precharge | 28 | 28 |
| ratio_one | 45 | 45 |
| wake_first_ratio | 33 | 33 |
| failures | 349 | 351 |
| reset_unknowns | 0 | 0 |

The counts per case come from the same bench compiled with one case in its list at a time. Two causes account for every failure that the bench prints:

- The run starts one or one and a half periods before the reference expects it, so the checkpoints that the reference still holds in its synchroniser or idle states see PHEN, DER, the rail switches, the threshold select, the ratio code and the switches of a run.
- Every case raises EN 5 ns after a rising edge at least once, which starts a frame on the falling edge. The machine then acts on falling CLK edges, phase A is in the PHB half, and samples, ratio changes and guards fall half a period after the reference's. The bench reads this as phase A and phase B swapped and as ratio changes half a period late.

The bench prints at most 40 failures a case. Among those printed, none is a forbidden switch pair or an output still set 1 ps after EN fell, and the reset test counts no unknown output. The failures that were not printed in change_two_samples, en_low and guard were not classified.

## Not checked

The stock flow was not run on either variant. The clock of attempt 2 passes through a latch and an exclusive-OR, so the flow's timing would need a generated clock, and the first decision's path from the wake copy to the phase latches is a timing exception that the current constraints do not name. The monitor's enable time at the corner crossings (0.73 to 1.00 us) is close to the 1.0 us that attempt 2 gives the comparators with EN just before an edge, and that case was run only at typical and slow_cold.

## Decision

Attempt 2 is not taken into the product. It meets the row only because its first decision reads a copy of CMP registered on the edge that starts phase A, which gives a marginal flop about one dead time to resolve. That undoes, for the first sample, the half period that finding 17 of the design review asks for, and finding 17 is rated serious while this row is a stretch goal. The attempt also derives the machine's clock through a latch and an exclusive-OR, which needs its own review of glitches at EN and a generated clock in the flow, and it was not run at slow_hot or fast_hot. The logic keeps the sequence of the plan: the row stays unmet at 3.02 us (typical, EN just after an edge) and is printed as a stretch row, which gates nothing. It is not listed in `signoff/pending`, because `signoff` asks for a pending row under which nothing fails to be removed, and a missed stretch row does not fail.

The wake search added later moves the row further away. It takes its first comparison at the third falling edge after EN and two more half a period apart, so switching starts 4.02 us after EN just after a rising edge and 4.52 us after EN just after a falling edge (`signoff sim signoff/rolling_ratio.toml wake --corner typical --at vin=2.6`, extracted core), against the specification's 5 us. A wake under 2 us would now need the search and the settled flag of the plan's section on modes beyond the specification together, and neither attempt above has been repeated with the search.
