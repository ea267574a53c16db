# Cost of the scan replay and the detector check

## Replay operating point

In the clean-clone CI run of bcfee44 the lane's replay cost 658 CPU s at slow against 316 at typical and 463 at fast (schematic). Both rounds at slow fell back to one deck. Its logs show why that is so costly:

- In each round two of the decks with a single front end found no operating point under KLU. The DAC's reference node went to NaN, then gmin stepping, source stepping and the transient operating point all failed. Such a failed attempt ran for 33 to 47 s of CPU, about as long as a converging deck's whole transient.
- The decks of the other searches converged and their transients ran to the end, and then the round was thrown away.
- The deck with every search of the round cost more than the four decks apart (322 s of wall time for four front ends against about 62 s for one).

Which deck fails depends on the codes at time zero (54 and 73 failed at slow, 74, 76 and 52 converged), not on the corner alone. The same failing decks solved their operating point in 0.1 CPU s when their nodes started from the point of the deck with every search, and that point took about 2 CPU s to solve on its own.

Each round now first solves the operating point of its deck with every search, and each search's own deck takes its share of that point as a nodeset. The round still falls back to the one deck when a search fails, which no run below needed. We tried a pass without KLU first: it rescued two of three failed decks at slow, and it still cost the failed attempt each time.

## Later rounds

A wrong start code from the characterised levels was one code off in every run so far, so a later round replays only the code the walk needs next, not that code and the one after. This never replays a code more than before, and a start two codes off only costs one more round of wall time. At slow three searches needed a second round, which now holds one code each.

## Replay results

Replay alone on the recordings of the lanes of that CI run (`replay.py` with the bench's header and netlist, schematic, two decks at a time). The levels come from the characterisation, so the same codes give the same edges.

| Corner | Codes, upper (swap 0, 1) | Codes, lower (swap 0, 1) | Scan upper / lower (mV) | Codes replayed | Decks (CPU s), CI | Decks (CPU s), now |
|---|---|---|---|---|---|---|
| slow | 76, 52 | 53, 74 | 69.69 / -60.53 | 14, now 11 | 626 | 348 at 2 ps, 237 at 3 ps |
| typical | 77, 51 | 52, 76 | 66.80 / -61.24 | 10, now 9 | 293 | 252 |
| fast | 79, 49 | 50, 78 | 62.05 / -57.79 | 12, now 10 | 438 | 368 |

The codes, the scan edges and the DAC drift (0.020, 0.029 and 0.048 mV) are those of the CI run. The deck CPU leaves out the characterisation, 32, 23 and 25 s in the CI run, which the standalone run repeats with the sampling instant (about 130 s under load). In the lane the replay should then print about 270 CPU s at slow. Runs: build/signoff/rep-replay-slow3 (2 ps), rep-replay-slow-3ps, rep-replay-typical and rep-replay-fast. In a whole lane run at slow afterwards (`signoff sim`, schematic, build/signoff/cut3-lane-slow), the replay printed 237 CPU s with its characterisation (33 s), found the same codes and no bracket miss.

## Step at slow

The replay took the lane's step at every corner, 2 ps at slow. At 3 ps it found the same codes on two slow recordings, the CI run's above and that of the clean-clone run of 911e706, with the DAC drift within 0.0001 mV (0.0204 mV on both). The deck CPU fell from 348 to 237 s and from 312 to 218 s. Since the edges come from the characterised levels at those codes, the scan edges are the same to the last digit, so the replay runs at 3 ps at slow. Typical and fast keep the lane's step. Runs: build/signoff/rep-replay-slowold-2ps and rep-replay-slowold-3ps (the older recording, one deck at a time).

## Detector check

The check runs 18 detectors: the I and Q duty detectors and the quadrature detector, each at its chosen code and one code either side, in both swap states. Every phase comes from an ideal source, so the quadrature detector's two dummy XOR gates, which only load the phases, change nothing that a decision reads. The check's deck now leaves them out (a copy of quaddet without them), which drops 168 of its 930 devices, and it writes only the phases that each detector reads.

The CI run's own check decks, rerun with that change (schematic), gave the same 18 decisions at every corner:

| Corner | Worst change of a mean sa input difference | CPU before (s) | CPU after (s) |
|---|---|---|---|
| slow | 0.008 mV | 133 | 104 |
| typical | 0.004 mV | 121 (CI run) | 105 |
| fast | 0.003 mV | 117 (CI run) | 100 |

At slow both decks ran side by side, so their CPU compares directly (22 % less). At typical and fast the figure before is the CI run's, taken under another load. These were scratch runs of the check decks in that CI run's model folders, compared on the sa input differences and decisions that the check reads.

The model bench at slow with the change (`signoff sim` of the model bench, build/signoff/rep-model-slow, schematic) gave the CI run's figures: bring-up in 780 word clocks, the bad clock flagged, a scan eye error of 1.6629 %, no disagreement in 18 decisions and a check margin of 7.9177 mV. Its check cost 101 CPU s against 125 in the CI run. Its scan, whose code did not change, cost 233 s against 198, which shows how far the machine's load moves a CPU figure.

## Sampling instant at the phase setting in use

The scan's cost is the path run (about 55 s), the monitor's sampling instant (about 110 s) and levels (about 20 s), and the model runs (about 11 s). The instant was characterised at all four phase settings and the scan read their mean, while the scan and the replay run the monitor at phase setting 0. In the CI run's monitor bench the four settings gave the same instant to four decimals at every corner (55.4801, 45.1052 and 38.1069 ps). The model's scan and the lane's replay now characterise the instant at the setting they use (phase setting 0, the register's reset value), with one monclk and sa pair in each sweep deck instead of four. The monitor bench still characterises all four, since its rows take the worst of them.
