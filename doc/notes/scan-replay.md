# Scan replay on transistors

The scan_bracket row asks whether the monitor's threshold scan, run on transistors, finds the pad eye's inner edges. A scan on the lane deck itself would cost hours, so the lane bench records the pads and the slice's phases with the monitor in place, and a second, smaller deck replays them into the transistor front end of the monitor.

## Monitor in the lane

The slice places `monitor` on txp and txn, clocked by the corrected phases p0 to p270, with the slice's ckdiv4 and rstn. It has its own supply pin (vdd_mon) and reference (iref_mon), so the lane prints `power_monitor_mw` as a group of its own. In the lane deck the monitor decides all along at a fixed setting, so the pads carry its load and kickback:

| Pin | Lane setting |
|---|---|
| mon_thr6..0 | 64 (zero threshold) |
| mon_swap | 0 |
| mon_ph1..0 | 0, the logic's phase after reset |
| iref_mon | 25 uA, from the monitor group's probe |
| mon3..0 | 1 fF each, about one logic input |

The clock-path decks of the trim characterisation carry a monclk with ph at 0 in `train_phload`, so the trims are characterised on the same phase load as the lane.

## Replay deck

Each search gets its own front end: the monitor level with the deserialiser taken out (monswap, mondac, monclk and sa from the same cell files, with the level's wire caps). The deserialiser's clock buffer stays on the monitor clock as a gate-only load, so the sa is clocked as in the monitor. Its data input is a pass gate and is left out.

- Each pad is the recorded single-ended pad voltage through 25 ohm, the driver's 50 ohm in parallel with the line. The pad capacitance is not added again, because the recorded voltage already carries it.
- p0 to p270 are the recorded slice phases, as ideal sources.
- ph is 0, ckdiv4 and rstn are tied low, and every front end has its own 25 uA reference.
- The DAC bits are PWL levels with 10 ps edges. swap is static in each front end.
- The deck starts from its operating point, not from zero with ramped supplies (see Start-up and settling).

The recorded waveforms enter through one XSPICE `filesource`, not PWL sources. A PWL source puts a breakpoint at every recorded point, and after each breakpoint the solver restarts with a tenth of the step. In a test on an RC load a PWL source of 5,000 points took about six times the time points of a 2 ps grid, while a filesource of 60,000 points took 1.3 times.

### Timing of a round

One transient replays several codes in turn. Every code replays the same span of the recording: from two periods ahead of the compared window's first sample to the period after its last decision. The joins lie 20 ps ahead of a rising p0, midway between two phase edges, so every phase is flat where the recording restarts. The first code is preceded by two more periods of recording for the deck's start-up. Samples whose decision would fall after the end of the recording are left out of the window.

## Measured edges

The monitor samples at `sample_after_phase_ps` after each rising 50 % crossing of p0, the figure characterised by the monitor bench. At each such instant inside the lane's compared window we take the recorded pad differential and the bit under it. The bits come from the lane's own alignment of the pad differential against the bits sent, and every instant must fall in slot 0 (the slot that ph 0 selects). Then

- the upper edge E is the lowest pad level of a 1,
- the lower edge E is the highest pad level of a 0.

The window holds about 65 such samples.

## Search

The search follows tscan's walk. A code hits when a 1 is read as 0 (upper edge) or a 0 is read as 1 (lower edge), with the decision inverted in swap 1. From its start code the walk moves outward while the code is clean and inward while it hits, and the edge code is the first one that hits, seen from the eye. In swap 1 the code is mirrored about 64, as tscan does.

Each code is replayed over the whole window and judged at its first hit. This gives the same code as stopping there, only the rest of the segment is spent.

A walk from code 64 would replay every clean code between mid code and the edge, about 15 windows an edge at typical. We start each walk instead one code inside the edge that the characterised levels predict for E, and replay that code with the next one outward in the same round. When the prediction is right, one round of four front ends with two codes each settles all four searches. A wrong prediction costs one more round and cannot change the result, since the walk then goes on from the codes already judged. The shortcut rests on a monotonic DAC, so the bench refuses levels that do not rise with the code. A search may judge at most 12 codes.

The scan's edge is the midpoint of the two swap states' first-hit codes through the corner's characterised levels L (swap 0, nominal devices):

    scan edge = (L(c_straight) - L(c_swapped)) / 2

The sa sees the pad reversed in swap 1, so code c there has the pad-referred threshold -L(c), and the offset in L cancels. A miss is a scan edge more than 8.5 mV from its E.

## Checks

The replay fails rather than print a figure when any of these does not hold:

| Check | Limit |
|---|---|
| pad bits at the pad's own eye centre | no error |
| slot of every sampling instant | 0 |
| replayed p0 against the recording | 2 ps |
| monitor clock against the characterised instant | 20 ps |
| sa output at the falling clock | decided, at least vdd/2 apart |
| DAC reference node (iref pin) over each code's window, last quarter against first | 0.3 mV |
| walk | edge inside 64 +- 62, at most 12 codes |

## Start-up and settling

The DAC's reference pin carries 2 pF of decoupling. Started from zero with the supply ramped and the lane's reference boost, the pin still sat 5 mV above its operating point after 6 ns and was falling by about 0.3 mV a ns, so a code would have moved during its window. The deck now starts from its operating point (no `uic`, every source at its value from time zero), and the pin then stays within 0.1 mV from the first period.

We first checked settling on the DAC's level shift (sa inputs less swap outputs at the sampling instants, the signal gain fitted out). That figure moved by about 5 mV between quarters on a settled circuit, because the RC lag of the level shift follows the pad's transitions and the pattern differs between quarters. The check now watches the reference pin, which sets every unit current and carries no signal.

## Results

Both lane runs are at typical with the bench's clock errors and the codes that the logic found in the last sign-off run (dcc I 12, dcc Q 52, qtrim Q 29, tail 25, FFE 16/8/0), run by `benches/lane.py` alone, schematic. The monitor cells were still being built, so the two runs carry different versions: the second has the monitor clock with its replica delay and the DAC's reference decoupling. Both ran on a machine loaded to 10 or 12 on 8 cores.

| Figure | First run | Second run | Sign-off, no monitor |
|---|---|---|---|
| errors / bits | 0 / 259 | 0 / 259 | 0 / 259 |
| eye height (mV) | 73.70 | 73.61 | 74.1 |
| eye width (UI) | 0.90 | 0.90 | 0.90 |
| energy (pJ/bit) | 0.3364 | 0.3351 | 0.328 |
| monitor power (mW) | 0.231 | 0.215 | |
| settle driver / 1s / 0s (%) | -0.30 / 0.45 / 0.27 | -0.17 / 0.43 / 0.27 | -0.32 / 0.48 / 0.28 |
| UI spread at the phase drivers (ps) | 0.567 | 0.594 | 0.55 |
| lane deck CPU (s) | 1591 | 1564 | |

The replay of each run:

| Figure | First run | Second run |
|---|---|---|
| sampling instant after p0 (ps) | 52.7, replayed monitor clock | 44.34, characterised |
| pad_upper_mv (E) | 58.86 | 64.05 |
| scan_upper_mv | 62.19 | 69.48 |
| pad_lower_mv (E) | -62.78 | -61.73 |
| scan_lower_mv | -60.02 | -64.75 |
| first-hit codes, upper (swap 0, swap 1) | 77, 50 | 78, 48 |
| first-hit codes, lower (swap 0, swap 1) | 50, 76 | 49, 77 |
| scan_bracket_misses | 0 | 0 |
| rounds, codes replayed | 2, 14 | 2, 10 |
| front-end windows | 14.8 | 10.6 |
| replay CPU (s) | 399 | 226 |

The second run is the one to quote. Its levels come from the monitor bench's level characterisation and its sampling instant from the monitor timing bench, both run on the lane's own monitor cells (170 CPU s and 116 CPU s). In the first run the timing bench did not yet run, so the instant was the 50 % rise of the replayed monitor clock, and its levels come from the second run's DAC, which differs by the reference decoupling only.

In the second run both scan edges lie outside their pad edges, by 5.4 mV above and 3.0 mV below, against the 8.5 mV limit. About 2.3 mV of each is expected, since a first-hit code lies up to a step beyond the edge in each swap state.

## Cost

The start code from the characterised levels was one code off in three of the four searches of the first run and in one of the second, and every such search took a second round. One round of four front ends with two codes each is about 8.5 windows of the compared length. A second round for one search adds about 2, so the second run came to 10.6 windows.

With the characterisation, the replay costs about 510 CPU s at typical, 18 % of the first lane's 2,898 s. The lane deck with the monitor alone cost 1,564 s under this load (54 %), so a lane run with its training, the monitor and the replay stays well above the 50 % aim.

## Sign-off run

In the sign-off run of commit 4b6a588 (schematic) the replay missed no edge at any corner. The upper scan edge lay 7.83, 5.92 and 4.01 mV outside the measured edge at slow, typical and fast, and the lower 0.98, 2.07 and -0.07 mV, against 8.5 mV. The replay with its characterisation cost 709, 584 and 960 CPU s.

## Edge midway between the last clean code and the first hit

In the clean-clone CI run of commit 911e706 (schematic) the replay at slow missed the upper edge: the scan read 72.95 mV against the pad's 62.21 mV, 10.75 mV outside against 8.5 mV. The straight state's first hit had moved from code 75 to 76 since the sign-off run of d6efab0, with the pad's edge unchanged within 0.1 mV. The same replay on that lane's recording with the front end's earlier clock loads gave the same codes, so the loads were not the cause.

The first-hit rule puts each state's edge up to a whole DAC step (6.1 mV at slow) outside the pad's edge, so with the 8.5 mV allowed the slow corner had only 0.65 mV to spare before. tscan now places each state's edge midway between its last clean code and its first hit, half a step inside the first hit, and the replay and the model's scan convert the codes the same way through the decided levels of both codes. The replay decides the level of each last clean code as well.

Replay alone on the recordings of that CI run's lanes, with the midpoint rule (schematic, `replay.py` with the bench's header and netlist):

| Corner | Upper edge error | Lower edge error | Misses | CPU |
|---|---|---|---|---|
| slow | 7.48 mV | 2.09 mV | 0 | 421 s |
| typical | 3.23 mV | 0.57 mV | 0 | 342 s |
| fast | 1.97 mV | 2.18 mV | 0 | 598 s |

A positive lower error lies inside the eye. The first-hit codes are unchanged (slow 76, 52 and 53, 74), since only the conversion moved.

## No operating point for a round at fast

Symptom: in the clean-clone CI run of e060296 the fast lane stopped in its replay. Round 1's deck of all four searches found no operating point under KLU with the 1 Tohm shunt, then the first search alone found none from a zero start, and the round in one deck failed the same way ("Transient op failed, timestep too small", trouble with node padp0). So the lane printed none of its rows at fast. The tree had just added the din latch's two gates to the replay's clock loads, each with a never-on holder of its own.

Fix: every replay deck, the operating-point deck included, now runs under KLU with the 1 Tohm shunt, then KLU with a 1 Gohm shunt, then the sparse solver with 1 Gohm, until one finds its point (`replay.run_either_solver`), and prints on stderr each time it moves on. A garbled point counts as none found. The same round-1 operating-point deck of that run solved at once under KLU with 1 Gohm (0.6 CPU s), and in 1.8 CPU s under the sparse solver with 1 Gohm, while the sparse solver with 1 Tohm failed after 82 CPU s, so that setting is not tried. A 1 Gohm shunt leaks under 1 nA a node. The replay of that run's recorded fast pads with the fix (`benches/replay.py --lane-folder` on the run's train_lane, SIGNOFF_CORNER=fast, schematic, 179 CPU s) took the second setting in round 1 and missed no edge, with a worst distance of 3.60 mV (lower edge) against 8.5 mV.
