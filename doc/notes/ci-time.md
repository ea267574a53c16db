# CI time

Every bench computes what its rows read in its own run folder and reads nothing that another bench or an earlier run made. The CI budget is 360 CPU minutes, the planted fault included, and 60 minutes on 8 cores, with no bench run over 40 minutes of wall time. A landing must finish within 120 minutes.

## Clean-clone run of commit 123c8a6

The circuits and benches of 266b299, whose clean-clone run printed 330 CPU minutes in 51.1 minutes; 123c8a6 changed documents and two port comments only. `.ci/run` on a clean clone with the shared documents beside it and an empty HOME took 63.7 minutes and ended SIGNOFF OPEN with exit 0: set-up and tests about 1, the sign-off stage 60.5 and the planted fault 2.2. The same 27 of 35 spec items passed and the fault was caught.

| Bench | CPU s a run |
|---|---|
| monitor | 3594, 3904, 4651 (slow, typical, fast) |
| lane, drawn loads | 1473, 1618, 1946 |
| lane, doubled loads | 1451, 1539 (slow, typical) |
| model | 379, 412, 352 |
| clocks | 234 to 391 (12 runs) |
| serialiser | 141, 170, 146 |
| mismatch, driver, logic | 25 to 28, 53, 31 |
| fault (serialiser, three corners) | 117 to 131 |

The benches printed 429 CPU minutes, past the 360 of the budget, and the run passed its 60 minutes. Every bench printed more than in the run of 8bcc6cc on the same circuits; the cause was not looked into. Read from the first and last file of each run folder, the fast monitor ran about 41 minutes of wall time and the fast lane about 39, against 40. The model, three of the clocks runs and the monitor passed their budgets a run; the overrun stands in signoff/pending (bench/run-budgets).

## Clean-clone run of commit 8bcc6cc

The same tree with the replay's solver fallback. `.ci/run` on a clean clone with the shared documents beside it and an empty HOME took 53.8 minutes and ended SIGNOFF OPEN with exit 0: set-up and tests about 1, the sign-off stage 50.9 and the planted fault 2.1. Every row met before was met again, the two stretch rows at slow with doubled wire loads were measured (31.54 mV and 0.645 UI), and the fast lane's replay took the second solver setting in round 1 and missed no edge (worst 3.60 mV).

| Bench | CPU s a run |
|---|---|
| monitor | 3169, 3483, 4320 (slow, typical, fast) |
| lane, drawn loads | 1020, 1111, 1429 |
| lane, doubled loads | 1384, 1441 (slow, typical) |
| model | 275, 262, 313 |
| clocks | 140 to 214 (12 runs) |
| serialiser | 132, 139, 144 |
| mismatch, driver, logic | 11 to 14, 35, 32 |
| fault (serialiser, three corners) | 115 to 123 |

The benches printed 353 CPU minutes, of which the monitor took 183. That is within 7 CPU minutes of the budget by the benches' own count, and the kernel's count, which was not taken, has run about 9 % higher. The wall time of 53.8 minutes is set by the three monitor benches, which started together with the lanes and ran to the end of the sign-off stage. On a machine with 2 cores the run would take about three hours. The seeds' near pass is the lever to take first: 7 or 8 seeds a corner fall outside it and run the coarse and fine passes as well, about 300 CPU s a corner.

## Clean-clone run of commit e060296

This tree times every monitor seed's monclk and mondes in the sign-off run, registers the deserialiser's load select, and runs the doubled-wire lanes over 640 compared bits. `.ci/run` on a clean clone with the shared documents beside it and an empty HOME took 51.6 minutes and ended SIGNOFF FAIL with exit 1, because the fast lane stopped in its scan replay (no operating point, note on the scan replay), so its rows gave no value. Every other row met before was met again, the two stretch rows at slow with doubled wire loads were measured (31.54 mV against 30 mV, 0.645 UI), and the planted fault was caught.

| Bench | CPU s a run |
|---|---|
| monitor | 2977, 3280, 4033 (slow, typical, fast) |
| lane, drawn loads | 1002, 1106, 1325 (fast stopped in its replay) |
| lane, doubled loads | 1307, 1392 (slow, typical) |
| model | 256, 254, 299 |
| clocks | 148 to 224 (12 runs) |
| serialiser | 120, 129, 131 |
| mismatch, driver, logic | 15 to 18, 31, 33 |
| fault (serialiser, three corners) | 105 to 111 |

The benches printed 336 CPU minutes. The monitor takes 171 of them, against 16 in the run of 55d158f, and its seeds cost about 20 % more here than in runs of the bench alone (2399, 2719 and 3625 s), since three monitor benches ran four seeds each beside the lanes on 8 cores. With the fast lane's replay the total would be about 340 CPU minutes, close to the 360 of the budget, so the kernel's count of the whole run may pass it.

## Clean-clone run of commit 55d158f

This tree adds the mismatch bench (the driver's part), the tail DAC sized for matching, the monitor DAC's resistor loop, the instant swept through the monitor's front end, the din latch of the deserialiser and the period settling check. The monitor's seeds are timed outside CI (`make monitor-timing`), since they cost about 40 CPU minutes a corner. `.ci/run` on a clean clone with the shared documents beside it, an empty HOME and nothing else on the machine took 31.4 minutes and ended SIGNOFF OPEN with exit 0: set-up and tests about 1, the sign-off stage 28.3 and the planted fault 2.3. Every row met before was met again.

| Bench | Runs | CPU a run (s) | CPU in all (min) |
|---|---|---|---|
| lane | slow, typical, fast | 1070, 1173, 1463 | 61.8 |
| lane, doubled wires | slow (stopped by its settling check), typical | 850, 916 | 29.4 |
| clocks | 12 | 149 to 241 | 38.6 |
| model | 3 | 265 to 293 | 13.8 |
| monitor | 3 | 287, 291, 381 | 16.0 |
| serialiser | 3 | 137 to 145 | 7.0 |
| mismatch | 3 | 11 to 16 | 0.7 |
| driver, logic | 1 each | 54, 28 | 1.4 |
| planted fault (serialiser) | 3 | 118 to 140 | 6.4 |

The benches printed 175 CPU minutes, the slow doubled-wire lane included, which now prints its CPU on its stop path. The same decks took 30 to 50 % less CPU than in the run of 9935f0d (the clocks runs, whose decks did not change, 149 to 241 s against 279 to 474 s), so most of the fall is the machine's and not the tree's. The monitor at fast (381 s) is the one run over its budget a run.

The typical lane bench, with its training, its lane deck and its replay, printed 1173 CPU s, 40 % of the first lane's 2898 s against the 50 % aimed at, so the lane-cost item left the pending list. In the run of 9935f0d the same bench printed 2026 s (70 %), and the decks changed little between the two, so this figure rests on the machine as much as on the lane.

A second clean-clone run, of commit 39c93ba, whose benches check the settling of the DAC's bias node instead of its reference pin, took 29.2 minutes, printed 162.5 CPU minutes and ended SIGNOFF OPEN with exit 0 and the same figures. The monitor at fast printed 374 s there.

## Clean-clone run of commit 9935f0d

The tree of 6c9d4b8 with one change to the benches (the fine pass builds its dcc segments with `plan`, the same segments as before) and documents. `.ci/run` on a clean clone with the shared documents beside it, an empty HOME and nothing else on the machine took 56.2 minutes and ended SIGNOFF OPEN with exit 0: set-up and tests 1.6, the sign-off stage 49.8 and the planted fault 4.8. Every row met before was met again with the same figures (ui_spread worst 1.21 ps at typical, eye at slow 49.6 mV, 0 errors at every corner, no bracket miss).

| Bench | Runs | CPU a run (s) | Wall a run (min) | CPU in all (min) | Started (min) |
|---|---|---|---|---|---|
| lane | slow, typical, fast | 1905, 2026, 2655 | 29.5, 31.7, 38.4 | 109.8 | 1.6 |
| lane, doubled wires | slow, typical | not printed (the slow run failed its settling check after its whole deck), 1611 | 23.6, 25.2 | about 54 | 25.1, 26.2 |
| clocks | 12 | 279 to 474 | 4.7 to 8.2 | 71.5 | 1.6 to 13.4 |
| model | 3 | 520, 541, 557 | 9.6 to 10.1 | 27.0 | 19.3 to 22.8 |
| monitor | 3 | 501, 503, 529 | 8.4 to 8.9 | 25.6 | 14.4 to 17.6 |
| serialiser | 3 | 205 to 223 | 3.7 to 4.4 | 10.7 | 29.1 to 31.1 |
| driver, logic | 1 each | 95, 68 | 1.8, 1.1 | 2.7 | 1.6, 24.0 |
| planted fault (serialiser) | 3 | 262 to 284 | 4.8 | 13.7 | after the sign-off |

The benches printed 288 CPU minutes with the fault, and the slow doubled-wire lane about 27 more (its typical twin printed 1611 s), so the run cost about 315 CPU minutes against 360. The fast lane ran 38.4 minutes (training 4.1, lane deck with the model eye and instant beside it 31.7, replay 2.5) against 40, and the whole of CI 56.2 minutes against 60. All three targets were met.

The run of 6c9d4b8 below, with the same benches but for the one change above, took 65.6 minutes, its fast lane 41.1, and about 346 CPU minutes. The same decks cost 5 to 20 % less CPU in this run (the typical doubled-wire lane 1611 against 1989 s, the serialiser 205 to 223 against 270 to 306 s), so the machine, not the change, moved them. The margins on the two wall-time targets (3.8 and 1.6 minutes) are smaller than that spread.

## Clean-clone run of commit 6c9d4b8

`.ci/run` on a clean clone with an empty HOME and nothing else on the machine took 65.6 minutes and ended SIGNOFF OPEN: set-up and tests 1.3, the sign-off stage 58.8 and the planted fault 5.5. Every row met before was met again, and ui_spread met its twelve points (worst 1.21 ps at typical). CPU seconds as each bench printed them, and each run's wall time from its start to its last line (minutes from the start of `.ci/run`):

| Bench | Runs | CPU a run (s) | Wall a run (min) | CPU in all (min) | Started (min) |
|---|---|---|---|---|---|
| lane | slow, typical, fast | 2002, 2138, 2823 | 31.1, 33.2, 41.1 | 116.0 | 1.3 |
| lane, doubled wires | slow, typical | not printed (the slow run failed its settling check after its whole deck), 1989 | 31.3, 32.7 | about 66 | 26.3, 27.4 |
| clocks | 12 | 305 to 406 (slow), 337 to 430 (typical), 348 to 469 (fast) | 5.4 to 8.6 | 75.3 | 1.3 to 13.5 |
| model | 3 | 548, 567, 611 | 9.9 to 11.6 | 28.7 | 19.5 to 24.5 |
| monitor | 3 | 537, 544, 539 | 9.1 to 9.2 | 27.0 | 15.4 to 18.2 |
| serialiser | 3 | 270 to 306 | 5.1 to 5.8 | 14.2 | 29.4 to 32.4 |
| driver, logic | 1 each | 89, 84 | 1.7, 1.4 | 2.9 | 1.3, 24.9 |
| planted fault (serialiser) | 3 | 308 to 321 | 5.5 | 15.8 | after the sign-off |

The benches printed 313 CPU minutes with the fault, and the slow doubled-wire lane about 33 more (its typical twin printed 1989 s), so the run cost about 346 CPU minutes, within the 360 budgeted. The clocks runs took their UI widths from the fine pass in seven of the twelve cases. The fast lane ran 41.1 minutes against 40: its training took 4.3 minutes, its lane deck with the model eye and the instant beside it 33.9 minutes, and its replay with the measurements after the deck 2.9 minutes. The whole of CI took 65.6 minutes against 60.

The doubled-wire lanes started at 26.3 and 27.4 minutes, against 34.5 in the run of bcfee44, and set the end of the sign-off stage at 60.1 minutes. They ran longer than before (31.3 and 32.7 minutes against 28.0 and 28.6): the typical one's lane deck, the same deck with the same codes, cost 1583 CPU s against 1359 s, and the unchanged serialiser cost 270 to 306 s against 249 to 273 s and 308 to 321 s against 251 to 263 s in the fault stage. Both ran in the last part of the run, with fewer runs left on the machine, so the CPU that a deck takes does not follow this machine's own load alone.

## Clean-clone run of commit bcfee44

`.ci/run` on a clean clone with an empty HOME and nothing else on the machine took 68.9 minutes and ended SIGNOFF OPEN: set-up and tests 1.3, the sign-off stage 63.2 and the planted fault 4.4. Every row met before was met again, and ui_spread met its twelve points (worst 1.21 ps at typical). CPU seconds as each bench printed them (its own process and its children), and each run's wall time from its start to its last line:

| Bench | Runs | CPU a run (s) | Wall a run (min) | CPU in all (min) | Started (min into the sign-off) |
|---|---|---|---|---|---|
| lane | slow, typical, fast | 2707, 2454, 3274 | 44.2, 37.7, 46.7 | 140.6 | 0 |
| lane, doubled wires | slow, typical | not printed (the slow run failed its settling check after its whole deck), 1848 | 28.0, 28.6 | about 62 | 34.5 |
| clocks | 12 | 470 to 488 (slow), 494 to 498 (typical), 571 to 586 (fast) | 8.2 to 10.5 | 103.8 | 0 to 18.5 |
| model | 3 | 755, 788, 820 | 14.3 to 15.6 | 39.4 | 28.1 to 31.7 |
| monitor | 3 | 740, 769, 777 | 12.6 to 13.4 | 38.1 | 18.5 to 21.1 |
| serialiser | 3 | 249 to 273 | 3.5 to 4.9 | 13.1 | 37.7 to 42.6 |
| driver, logic | 1 each | 95, 78 | 1.9, 1.5 | 2.9 | 0, 33.1 |
| planted fault (serialiser) | 3 | 251 to 263 | 4.4 | 12.8 | after the sign-off |

The benches printed 381 CPU minutes with the fault, and the slow doubled-wire lane about 31 more (its typical twin printed 1848 s), so the run cost about 412 CPU minutes against 360. The fast lane ran 46.7 minutes and the slow lane 44.2, against 40.

Against the run of 911e706 (below), the clocks runs fell from 131 to 104 CPU minutes and the model runs from about 42 to 39, but the lanes rose from 130 to 141, the monitor from 32 to 38 and the fault from 9 to 13 minutes. The monitor and serialiser benches did not change, so their rise is the machine's: the CPU that a deck takes grows with the load. The typical lane's deck and the two parts beside it cost 1722 CPU s together in the first part of the run, while the typical doubled-wire lane's deck alone cost 1359 s near the end, when fewer runs were left. The lanes' CPU figures now hold the model eye and the instant, which ran beside the deck, and their parts were not timed apart. Parts that a bench runs side by side therefore cost some CPU in every bench running at the time, and whether the lanes' side-by-side parts paid for themselves in this run was not measured.

## Order of the runs

Signoff keeps eight runs going and starts them in the order of the rows that read them: the three lanes, the driver, the twelve clocks runs, the monitor, the model and the logic, then the doubled-wire lanes, then the serialiser, whose rows are the project's. The doubled-wire lanes start only when everything ahead of them has started and two slots are free. In the run of bcfee44 they started at 34.5 minutes and ended at 63.1 minutes into the sign-off. In the run of 6c9d4b8 the runs ahead of them cost 134 CPU minutes instead of about 184, and they started at 25.0 and 26.1 minutes into the sign-off, but at 31 to 33 minutes each they still set its end at 58.8.

So the sign-off stage ends at about the start of the doubled-wire lanes plus their own length, which is their training (about 5 minutes, split in parts) and their lane deck (1359 to 1583 CPU s at typical, 23 to 27 minutes). With 1.3 minutes of tests and 4.4 to 5.5 of planted fault, CI fits in 60 minutes only if the doubled-wire lanes end by about 53 minutes into the sign-off: a start near 25 minutes leaves them 28 minutes, which the run of bcfee44 met and the run of 6c9d4b8 missed.

## Clean-clone run of commit 911e706

`.ci/run` on a clean clone with an empty HOME and nothing else on the machine took 65.2 minutes: set-up and tests about 3, the sign-off stage 59.5 and the planted fault 3.0. Signoff started the lane runs first, then the clocks, monitor, model and serialiser runs, and the doubled-wire lanes at about 35 minutes. CPU seconds as each bench printed them (its own process and its children):

| Bench | Runs | CPU a run (s) | Wall a run (min) | CPU in all (min) |
|---|---|---|---|---|
| lane | slow, typical, fast | 2377, 2334, 3108 | 41, 40, 54 | 130.3 |
| lane, doubled wires | slow, typical | not printed (the slow run failed its settling check), 1846 | 25, 25 | about 61 |
| clocks | 12 | 602 to 728 | 11 to 12 | 131.1 |
| model | 3 | 824, 867; fast stopped in its detector check | 15 to 16 | about 42 |
| monitor | 3 | 607 to 655 | 10 to 11 | 31.6 |
| serialiser | 3 | 236 to 258 | 3 to 4 | 12.4 |
| driver, logic | 1 each | 77, 73 | | 2.5 |
| planted fault (serialiser) | 3 | 171 to 182 | 3 | 8.8 |

The whole run came to about 419 CPU minutes. It failed two rows, both mended before the run of bcfee44 above: the model bench at fast stopped in its detector check, and the slow replay missed the upper scan edge by 2.25 mV.

## Levers

| Lever | Side by side | Where |
|---|---|---|
| No shared results (benches/shared.py removed) | the model and lane runs train and characterise for themselves: a model run at typical went from 439 to about 870 CPU s under CI load | note on the bench script |
| dcc with series-switched trim groups | settling after a one-code step from 7 to 8 periods to 2 at three corners | note on dcc settling after a code change |
| Trim passes on cosine phases, two-period windows, dwell by codes moved | coarse and fine passes 968 to 542 CPU s at typical on the new dcc | note on the trim passes |
| Gate loads held off their rails, fast lane at 1.5 ps | fast lane deck 2684 to 1763 CPU s, eye within 0.27 mV of 1 ps (2 ps moved it 0.93 mV) | note on gate loads and the solver, note on lane cost |
| Serialiser from one start | 336 to 237 CPU s at typical, 320 to 235 at slow, 325 to 247 at fast | note on the serialiser bench's single start |
| Monitor decided only at the codes each bench reads | monitor bench 867 to 893 s down to 607 to 655 s; the model's scan 360 to 227 s; the replay's characterisation 142 s at slow | note on the bench script |
| Doubled-wire lanes leave out the path run and the monitor | about 250 CPU s a run | note on the bench script |
| Detector averages held at mid-supply for the first four periods of every trim deck; the fine pass and the widths deck start after 10 periods instead of 22, the coarse pass after 7 instead of 12 | at period 10 an edge sat 0.004 ps off its final delay at typical and 0.006 ps at slow, against 0.097 and 0.222 ps from free averages; a clocks run at typical 595 to 623 CPU s against 656 to 759 s, with ui_spread within 0.05 ps of the earlier runs | note on the trim passes; build/signoff/hold-clocks-typical |
| Fine pass within 2 dcc codes of the first pass (was 3) and at the first-pass qtrim code alone (was three codes); coarse qtrim at 0 and 63 only (was 0, 16, 48 and 63); UI widths over five periods (was nine) | in 19 earlier trainings no final code lay more than one code from the first pass; the widths moved by 0.0004 ps at most. A clocks run at slow with every change above: 430 to 452 CPU s against 630 to 647 s, ui_spread 0.52 to 0.83 ps against 1.03 to 1.37 ps | note on the bench script; build/signoff/cut-clocks-slow |
| Replay at the lane's step at fast (1.5 ps instead of 1 ps) | same codes, levels and DAC drift on one recording, rounds 447 against 628 CPU s | note on lane cost |
| Replay rounds in a deck a search side by side, and the round in one deck when a search alone finds no operating point | first round at fast 74 s of wall time against 5.2 minutes, same codes and levels; the second round fell back to one deck (4 s lost) | note on lane cost |
| Lane runs its model eye and the monitor's sampling instant beside the lane deck, and the fast lane its trim passes in parts | about 4 minutes of wall time a lane from the model eye and instant, and the training's wall at fast shortened by about a third for about 150 CPU s | note on the bench script |
| Trim decks start at rshunt 1e9 and try 1e8 before a start from zero (was 1e12, then zero) | at fast every deck of the four clocks cases found its operating point, where 13 of 19 did not; side by side at 1e8, a fine deck 160 against 199 CPU s, the coarse pass 165 against 240 s, widths decks 74 and 79 against 97 and 118 s; tables within 0.017 ps of the start from zero at 1e9 | note on trim characterisation at fast |
| The training's detectors over two clk periods instead of four, with one sa search for both | gains 0.30 to 0.43 % lower, offset and poles unchanged; 42 against 58 CPU s at fast, run one after the other | note on the detectors |
| Coarse pass at dcc codes 0, 32 and 63 (was 0, 16, 32, 48 and 63), the qtrim steps right after the segment at 32 | 5.74 against 7.66 ns simulated; on the coarse tables of 19 trainings of the run of bcfee44 the model's first-pass codes stayed within one code of the final codes; a clocks run at slow 112 to 118 against 161 to 167 CPU s for the pass | note on the trim passes |
| Fine pass measures the first-pass qtrim code at the first-pass dcc codes (was with the Q dcc back at 32) | 7.02 against 8.14 ns simulated about codes 13, 52, 29; the model's spread within 0.006 ps of the transistors' at slow | note on the trim passes |
| Clocks bench takes the UI widths from the fine pass's nine-period window at the first-pass codes when the logic keeps them, else from its own deck; widths over eight periods again (a nine-period window, was five) | widths within 0.001 ps of the own deck; a clocks run at typical 403 to 406 CPU s with the widths from the fine pass and 489 to 494 s with its own deck | note on the trim passes |
| Monitor seeds search their five other segments near the seed's own offset and discard two decisions; the instant's coarse sweep at 2 ps; capture runs at 3 ps and stopped after the last ckdiv4 edge read | monitor bench 622 against 765 CPU s at typical, side by side; residuals within 0.011 mV, capture margins within 0.6 ps | notes on the monitor front end and the monitor clock |
| The model's scan and the lane's replay characterise the sampling instant at the phase setting they run (one sweep pair instead of four) | the four settings gave the same instant to four decimals at every corner in the run of bcfee44 | note on the replay and check cost |
| Replay searches start from the operating point of the round's whole deck, later rounds replay one code, slow replay at 3 ps | slow replay decks 237 against 626 CPU s, same codes and scan edges; typical 252 against 293 s, fast 368 against 438 s | note on the replay and check cost |
| Detector check without the quadrature detector's dummy XORs | 104 against 133 CPU s at slow side by side, the same 18 decisions | note on the replay and check cost |
| The project's tests in three pytest runs side by side (`make test`) | 66 s of wall time against 221 s in one run, on a loaded machine | Makefile |

## Still open

Four runs with every bench on its own runs are recorded here, each after its own levers: 911e706, bcfee44, 6c9d4b8 and 9935f0d.

| Target | 911e706 | bcfee44 | 6c9d4b8 | 9935f0d |
|---|---|---|---|---|
| CPU, 360 minutes | about 419 | about 412 | about 346 | about 315 |
| CI, 60 minutes | 65.2 (two rows failed) | 68.9 | 65.6 | 56.2 |
| Longest bench run, 40 minutes | 54 (fast lane) | 46.7 (fast lane) | 41.1 (fast lane) | 38.4 (fast lane) |

- The last run met every target, but the run before it, with the same benches, missed the two wall-time targets, because the same decks cost up to 20 % more CPU there. The doubled-wire lanes end the sign-off: they start at about 25 minutes into it and take 23 to 33 minutes, most of it their lane deck. The fast lane's deck at 1.5 ps costs about 1750 CPU s on its own.
- Levers left for margin: the lane deck's own cost (2.7 to 3.1 CPU s a UI over 509 UI, which the architecture aims at 1.5), the detectors beside the coarse pass in the split trainings, and the monitor's instant beside the training instead of beside the deck.
- The clocks, model and monitor benches still cost more than their 5 CPU minutes a run (signoff/pending).
- Parts run side by side inside a bench shorten that bench but cost CPU in every bench running at the time.

## Earlier attempts

The first ones were made while the benches still shared results, which they no longer do.

| Attempt | Figure | Kept |
|---|---|---|
| Shared training: the clocks case with the bench's errors, the model bench and the lane bench of a corner train once (file lock keyed by every input) | model runs fell from about 1220 to 430 to 470 CPU s, three clocks runs to 111 to 137 CPU s | removed: benches share no results |
| Trim passes in three parts side by side | a clocks run at typical took 662 s of wall time against about 1050 s, but its passes cost about a quarter more CPU, and at fast one part found no operating point | in the doubled-wire lanes, which start last, and in the fast lane, the longest run |
| Doubled-wire lanes leave out the model eye and the scan replay, whose rows hold at the drawn loads | about 75 s and 580 to 960 s of each run | yes |
| Coarse trim pass at a 4 ps step instead of 2 ps | the stepped deck stalled with "Timestep too small" at 0.35 ns at typical | no |
| Monitor bench decides its nominal levels at five codes instead of 33 | characterisation fell from about 150 to 87 CPU s | yes |
| Lane and scan replay at 2 ps at fast too, with trtol 7 under the co-simulation (note on lane cost, settling and time step) | the fast lane deck fell from 2830 to 1891 CPU s, eye 0.5 mV lower, but with cosine phases the same setting stopped part-way | no at the time; the lane runs at 1.5 ps at fast since the gate loads were held off their rails |
| Lane phases as sums of cosines instead of pulse sources | the lane deck cost 80 % at typical (1352 against 1696 CPU s), eye 0.25 mV higher | yes |
| Serialiser at 2 ps instead of 1 ps | 332 against 537 CPU s at typical, every margin within 0.2 ps; slow 348 s, fast 317 s | yes |
| One monitor characterisation a corner, made by whichever of the monitor, model and lane benches comes first, under the same keyed lock as the training; one driver path run for the model's scan and the lane's model eye; one detector characterisation for the four clocks runs | about 260 CPU s in each of two benches a corner, 61 s for the path, 45 s in three clocks runs | removed: benches share no results |
| Clock trim decks with sums of cosines instead of PWL sources | a coarse part cost 85 % (146 against 171 CPU s) but stopped with "timestep too small" at its last point, which a stop time half a step past the window would avoid (as in the lane) | not then; since adopted with two-period windows (note on the trim passes) |
| Coarse trim map taken once a corner with the bench's errors and shared by the four error cases | not run: one pair's trim stood for the other's by up to 1.5 ps under opposite duty errors, so a shared map would steer the fine pass off and cost a second fine pass | no |
| The co-simulation test's time-out cut from 60 to 15 s | the suite took 2.5 minutes in CI, against about 3.5 | yes |
| Coarse trim pass at 3 ps and 4 ps on cosine phases (scratch runs at typical) | both decks stopped with "Timestep too small" at ck0, at 2.0 ns and 0.41 ns | no |
| Replay with a deck a search and no fallback | at fast the second round's deck with one front end found no operating point (singular matrix at a mondac source's drain) | only with the round rerun in one deck on that failure |
| Fast lane deck at 2 ps | 1372 to 1530 CPU s against 1763 s, but the eye moved by 0.93 mV from the 1 ps run, more than the 0.5 mV we accept from the step | no |
| Trim decks at fast with rshunt 1e9 instead of 1e12 (scratch, operating point only) | the operating point that failed converged by source stepping in 18.6 CPU s, where a failure and the start from zero cost about 45 s; not compared on delays | since taken, with 1e8 as a second try (levers above) |

| Fast lane deck at 1.75 ps (the deck alone, codes of the run of bcfee44) | stopped with "Timestep too small" at 7.05 ns | no |
