# Crossed corners

The signoff corners move process, supply, temperature and the R and C spread together. We also run each block's shortest bench at four crossings that the specification's ranges allow, where those move apart. They are entries in the corner table of benches/spice.py, so SIGNOFF_CORNER selects them outside signoff, and `make crossings` (benches/crossings.py) runs them. They are not part of CI.

| Crossing | Process | vdd | Temperature | rfactor and cfactor |
|---|---|---|---|---|
| cross_ss_cold | SS | 0.665 V | 0 C | 1.2 |
| cross_ff_hot_low | FF | 0.665 V | 105 C | 0.8 |
| cross_ss_rc_low | SS | 0.665 V | 105 C | 0.8 |
| cross_ff_rc_high | FF | 0.735 V | 0 C | 1.2 |

## Benches

- driver: benches/driver.py as it stands (pre-drivers, segments, tail DAC at code 25, pads into 100 ohm).
- serialiser: benches/serialiser.py (div, ser16to4, two mux4 and two pre-drivers, 144 PRBS7 bits).
- clock: the deck of benches/clockpath.py with the I dcc and the Q qtrim at codes 0, 1, 31, 62, 63 and 32, each held 14 periods (24 for the first), so the range and the steps at both ends and across the major carry are seen. A dcc step is the move of one of the pair's two crossings, as in the clock-path bench.
- detectors: benches/detectors.py (both detectors' gain, offset, poles and decision time), with its two ngspice runs one after the other.

Each job runs at one thread in its own folder under build/runs/<crossing>/. The runs and their figures are stored in build/runs/crossings/ and collected into build/runs/crossings/results.md.

## Results

| Figure | Limit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| swing (mVppd) | 300 or more | 396.1 | 375.2 | 321.7 | 460.8 |
| largest de-emphasis (dB) | 8 or more | 9.47 | 9.50 | 9.49 | 9.46 |
| largest de-emphasis step (dB) | 2 or less | 1.15 | 1.15 | 1.15 | 1.15 |
| serialiser bits out of order, of 144 | 0 | 0 | 0 | 0 | 0 |
| post-cursor and mux errors | 0 | 0 | 0 | 0 | 0 |
| smallest retime margin (ps) | 25 or more | 51.0 | 47.3 | 49.7 | 46.7 |
| dcc range, plus / minus (ps) | 7 or more | 8.99 / 9.30 | **6.51 / 6.72** | **5.14 / 5.32** | 14.80 / 15.25 |
| dcc largest step (ps) | 0.35 or less | 0.302 | 0.252 | 0.205 | **0.615** |
| qtrim largest step (ps) | 0.15 or less | 0.118 | 0.140 | 0.132 | 0.134 |
| dutydet gain (mV/ps) | | 8.86 | 9.13 | 9.09 | not measured |
| quaddet gain (mV/ps) | | 19.4 | 19.2 | 21.0 | not measured |
| sa decision time (ps) | | 35.3 | 25.1 | 34.2 | not measured |

Failures are in bold. Every driver, serialiser and qtrim figure meets its limit at every crossing. The lowest swing, 321.7 mVppd at ss_rc_low, comes from the 40 ohm loads there and still clears the row by 22 mV.

## Failures

### dcc range and step

The dcc range follows the capacitor spread far more than the signoff corners show. At ss_rc_low it is 5.1 ps, 1.9 ps short of the 7 ps it needs, and at ff_hot_low 6.5 ps, 0.5 ps short. At ss_cold, with the capacitor at 1.2, it is 9.0 ps with a largest step of 0.30 ps, and at ff_rc_high it is 15.0 ps with a largest step of 0.62 ps, 0.27 ps over its limit. An earlier run at ss_cold on the version before the present one, with 4.5 fF on each ramp node in place of 3.6 fF (dcc.sp e697262e847e), gave 12.7 ps and a 0.57 ps step, so the range moves with that capacitor. The steps at the code ends and across the major carry lie within 0.1 ps of each other at each crossing, so the failures come from the trim gain, not from DNL.

The cause is the ramp node. Its delay is set by the node's capacitance, the trip point of the next stage and the leg current, and the leg current is a fixed mirror of the 25 uA reference. The node's 3.6 fF capacitor grows with cfactor while its 24 fins of gate capacitance move with process, so the two cancel only when process and cfactor move together, as they do at the signoff corners. At the crossings the capacitor moves against the devices instead. Both crossings that fall short of the range have it at 0.8, and both with too large a step have it at 1.2.

The range at ss_rc_low is a third of that at ff_rc_high, which no choice of unit size can cover with a 6-bit code. A 0.35 ps step allows at most about 11 ps of range, less with DNL, and 7 ps must remain at the lowest crossing, so the range must hold within about 35% over every corner and crossing. Scaling the present design up until ss_rc_low reaches 7 ps would give steps near 0.84 ps at ff_rc_high. We propose that the owner of the dcc:

- feeds the starved legs from a current that tracks the same kind of capacitor, for example a reference set by a capacitor of the ramp node's kind switched at the clock rate, so that the delay per unit no longer moves with cfactor, or
- makes the ramp node's load all gate capacitance, which tracks process only, and trims the unit for the signoff corners again.

Either change needs the clock-path bench at the signoff corners and this check at the four crossings.

### Detectors at ff_rc_high

At ff_rc_high the detectors bench stopped on its own settling check: the quadrature detector's averaged inputs at -2 ps moved by 0.67 mV between the first and last quarter of the measuring window, against its 0.5 mV limit. With rfactor and cfactor both at 1.2 the two RC poles are 1.44 times their nominal values, and the bench's fixed 2.4 ns of settling is about 1.2 times the slower pole. The same RC passes at ss_cold, so the margin is small rather than absent. We did not find why the fast, cold devices leave more residue. We propose that the detectors bench scales its settling time with the product of rfactor and cfactor, and that the logic's hold time after a swap or a code step is checked against the slower pole at that product.

## Runs

The driver bench failed its chain of static operating points at ss_rc_low and ff_rc_high on a tail DAC version that was in the tree for about half an hour (taildac.sp e77ef62dfc06), with "trouble with node iref". Every driver run in the table is on the version that replaced it (3ce5e50a2b8f, the same as the earlier one). On the short-lived version ss_cold and ff_hot_low had passed with 428.7 and 404.8 mVppd. crossings.py reruns the driver bench with 1 Tohm from every node to ground if its operating points fail again, and prints that as rshunt_rerun. None of the runs in the table needed it.

| Crossing | Serialiser | Driver | Clock | Detectors |
|---|---|---|---|---|
| ss_cold | 589 | 91 | 787 | 51 |
| ff_hot_low | 598 | 67 | 671 | 50 |
| ss_rc_low | 557 | 108 | 769 | 49 |
| ff_rc_high | 595 | 93 | 929 | 52 |

CPU seconds a run, each run at one thread. The serialiser runs were made first, on cells that did not change afterwards.

Versions of the cells (sha256, first 12 characters) on which the table was run:

| Cell file | sha256 | Modified (UTC) |
|---|---|---|
| dcc.sp | 0623692374d8 | 2026-12-20 06:29:38 |
| div.sp | 864b8096f154 | 2026-12-20 04:55:44 |
| driver.sp | 8ef055c5d8ba | 2026-12-20 05:04:14 |
| drvseg.sp | af71e2f6230d | 2026-12-20 05:04:14 |
| dutydet.sp | 8f80f99e3824 | 2026-12-20 06:10:47 |
| mux4.sp | 988831de4d78 | 2026-12-20 04:55:44 |
| pad.sp | b36779bb9317 | 2026-12-20 04:55:44 |
| predrv.sp | 066d915de7a9 | 2026-12-20 04:55:44 |
| qtrim.sp | d160bfd56c1d | 2026-12-20 04:55:44 |
| quaddet.sp | 36ab5ae96085 | 2026-12-20 05:44:16 |
| sa.sp | fd472e3cd125 | 2026-12-20 06:02:40 |
| ser16to4.sp | f93c761c7d2b | 2026-12-20 04:55:44 |
| taildac.sp | 3ce5e50a2b8f | 2026-12-20 06:50:17 |
| txslice.sp | 376cfbea6320 | 2026-12-20 05:14:45 |
