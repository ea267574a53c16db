# Trim passes: smooth phases, two-period windows, shorter dwell

The training characterises the clock path in two stepped transients, the coarse pass and the fine pass (benches/clockchar.py). Each segment holds a set of dcc and qtrim codes, waits for the circuit to settle and then averages the delay of every edge over a window. The passes run in every training, so their cost is most of a training's CPU.

We cut that cost with the following levers:

- The bench phases are sums of cosines of the same 25 ps trapezoids as the lane's phases (60 harmonics), so they put no breakpoints in the transient. The transient stops half a step past the window for the reason given in the note on lane cost, settling and time step.
- The code drivers step through tanh ramps (10 to 90 % in 11 ps) instead of PWL corners.
- A window is two periods instead of four.
- The dwell after a dcc step follows the number of codes moved instead of the gate lines switched, since the new dcc takes no gate charge from its bias.

A hold on the detector averages cut the start from the operating point (see Start-up). All figures below are schematic, from the trim passes run alone at the bench's clock errors (I +8 ps, Q -8 ps, quadrature +0.5 ps) with a 2 ps step.

## Phase sources and time step

On the present dcc we ran the clock path at fixed codes with PWL and with cosine phases, at 2 ps and at 0.5 ps (typical, codes 9, 49, 32 and 15, 55, 32, a four-period window after 16 periods of start).

| Figure, against the same source at 0.5 ps | PWL, 2 ps | Cosines, 2 ps |
|---|---|---|
| Delay of an edge | +0.08 to +0.22 ps | +0.19 to +0.23 ps |
| High time of a phase | -0.04 to -0.12 ps | -0.02 to -0.04 ps |
| UI width (rising edges against each other) | up to 0.036 ps | up to 0.014 ps |
| Trim range over six codes | up to 0.069 ps | up to 0.014 ps |

A run of about 23 periods cost 90 to 96 CPU s with PWL phases and 66 to 71 s with cosines at 2 ps (249 to 254 s and 170 to 203 s at 0.5 ps).

At 2 ps the cosine phases are later by a nearly even amount, which cancels in the UI widths and in the duty. The PWL phases restart the time step at every corner, and their error differs from edge to edge by up to 0.14 ps. At 0.5 ps the two sources give the same trim range within 0.002 ps, and the delays differ by up to 0.074 ps on the falling edges of p180 and p270 (up to 0.05 ps the other way on their rising edges). The lane runs on the same cosine phases, so the trim tables now describe the phases that the lane sees.

## Agreement with the previous tables

On the present dcc, at typical, we ran both passes with the previous settings and with the new phases and windows, at the same dwell and start (fine pass about codes 12, 52, 29). The new tables differ from the previous ones as follows.

| Table | Entries | Difference | Mean |
|---|---|---|---|
| Coarse | 60 | -0.066 to +0.137 ps | +0.033 ps |
| Fine | 68 | -0.027 to +0.172 ps | +0.048 ps |
| Fine, step between adjacent codes | 48 | up to 0.056 ps | |

This is more than 0.02 ps, and it comes from the phase sources alone:

- The first two periods of each previous four-period window agree with the whole window within 0.007 ps, so the shorter window moves no entry by more than that.
- The largest changes are on the falling edges at codes far from 32 (p180 and p270 up to +0.17 ps, p90 +0.12 ps), which is where the PWL deck's step error is largest. The fine table's steps moved by up to 0.056 ps, in the direction of the 0.5 ps runs.
- The tanh code drivers against PWL code drivers changed no entry by more than 0.019 ps, at the same CPU within the spread between runs.

## Settling tolerance

With two periods, the halves that settled_mean compares are single periods. The two periods of a window differed by 0.015 ps at most on the present dcc, with either kind of phase source, and by 0.006 ps at most in the fine pass on the new dcc. We set the tolerance to 0.03 ps. A bias that recovers by a factor r a period leaves an error on the two-period mean of (1 + r) / (2 (1 - r)) times the difference between the periods. For r = 0.25, a one-code step's first recovery, 0.03 ps bounds that error to 0.025 ps, about what 0.05 ps on the halves of a four-period window allowed. The coarse pass keeps 0.15 ps.

A slow tail is not caught by comparing two periods, so the dwell itself has to cover it (see Dwell).

## Dwell

We ran both passes on the new dcc at typical with every segment held for 14 periods after its step, and took the mean of the last four periods as the settled value (fine pass about codes 17, 47, 29). Counting periods from the first whole period after the code step:

| Step | First period | Second period | Then |
|---|---|---|---|
| One dcc code on both pairs | up to 0.058 ps off | up to 0.014 ps | settled |
| qtrim alone | up to 0.008 ps | | settled |
| Q dcc from 50 to 32 with qtrim to 27 (18 codes) | 0.073 ps | 0.055 ps | falls by about 0.75 a period |
| 16 codes on both dccs (coarse pass) | up to 0.88 ps | up to 0.093 ps | falls by about 0.7 a period |

A jump leaves a tail of about 0.006 ps for each code moved, which falls by about 0.75 a period. It most likely comes from the duty detectors' averages, which follow a pair's new duty with a 1 ns pole while their first resistor loads the phase. So the dwell after a dcc step is two periods, or longer for a jump, until the tail on the window's mean is within the pass's accuracy (0.02 ps for the fine pass, 0.1 ps for the coarse pass). A one-code step waits two periods, the fine pass's jump back to 32 waits seven or eight, and a coarse step waits two or three. A qtrim step alone still waits one.

With these dwells the new tables agree with the long-hold run as follows.

| Table | Entries | Largest difference | Mean |
|---|---|---|---|
| Fine, typical | 68 | 0.011 ps | +0.000 ps |
| Coarse, typical | 60 | 0.058 ps | +0.002 ps |
| Fine, slow | 68 | 0.034 ps | +0.000 ps |

At slow the long-hold run needed six periods after the jump (five at typical) and one after a one-code step, within the dwells set, but the start-up tail is about twice as large (see Start-up). The largest differences are on the first two segments, so the fine table at slow carries up to about 0.03 ps of start-up error.

## Start-up

From the operating point the delays drift with a tail that falls by about 0.85 a period. At the operating point the bench phases sit at their values at time zero, so every detector average starts at a rail, and each average's first resistor (10k) loads its phase until the average has reached the phase's mean, with a pole of about 1 ns. In a widths deck at typical (codes 13, 13, 26, bench errors I +8 ps and Q +8 ps) an edge was still 0.10 ps off its final delay 10 periods from the first bench edge, and 0.02 ps off after 22.

Two earlier tries did not shorten it. Phases that opened from their means over 100 ps left the same drift, and `.ic` at the phases' means on the duty detectors' averages made the operating point fail at typical with the dcc of the time.

The decks now hold the twelve averages of the three detectors at mid-supply from the operating point to four periods after the first bench edge, through a 1 mS bench-side conductance that is released on a 20 ps tanh (`average_hold` in benches/clockchar.py). The phases' first periods out of the operating point carry duty errors of a few picoseconds, and an average released at once picked them up and gave them back with its own 1 ns pole. The deck also sets `.ic` on the same nodes. Widths decks, schematic, scratch runs beside each other (largest offset of any edge from its final delay, ps):

| Corner, start | Period 8 | Period 10 | Period 12 | Period 14 | Period 16 |
|---|---|---|---|---|---|
| typical, free averages | 0.135 | 0.097 | 0.072 | 0.055 | 0.041 |
| typical, `.ic` only | 0.015 | 0.007 | 0.006 | 0.004 | 0.003 |
| typical, held for 4 periods | 0.009 | 0.004 | 0.003 | 0.002 | 0.002 |
| slow, free averages | 0.291 | 0.222 | 0.175 | 0.139 | 0.110 |
| slow, `.ic` only | 0.049 | 0.026 | 0.018 | 0.013 | 0.010 |
| slow, held for 4 periods | 0.023 | 0.006 | 0.002 | 0.001 | 0.001 |
| fast, from zero, free averages | 4.05 | 0.348 | 0.065 | 0.035 | 0.024 |
| fast, from zero, held for 4 periods | 4.07 | 0.361 | 0.058 | 0.031 | 0.022 |
| fast, from zero, held for 11 periods | 3.93 | 0.278 | 0.026 | 0.009 | 0.003 |

The typical and slow decks held codes 13, 13, 26 and 7, 58, 30 under bench errors of I +8 ps with Q +8 ps and -8 ps. The fast deck, codes 15, 49, 30, is the fallback from zero that the clocks bench ran there.

What is left after the hold falls by about half a period, the dcc bias recovering from the operating point. The fine pass and the widths deck now start their first window after 10 periods instead of 22, and the coarse pass after 7 instead of 12.

A deck that finds no operating point starts from zero with ramped supplies. The clock path then passes no edge for about 7 periods, so such a deck holds the averages for 11 periods and starts its first window after 17 (14 in the coarse pass). Its windows are those of the schedule it ran, which the fine pass's record keeps for the detector check of the model bench. At fast about half the decks did so at `rshunt=1e12`. They now start at 1e9 and try 1e8 before a start from zero, and at fast every deck of the four clock-error cases found its operating point (note on trim characterisation at fast).

## Coarse codes and the fine pass's qtrim segment

The coarse pass only steers the fine pass, which covers the dcc codes within two of the first-pass codes and asks for another pass when a final code lands more than one code away. We took the coarse tables of 19 trainings of the clean-clone CI run of bcfee44 (twelve clocks runs, four lanes and three model runs; the slow doubled-wire lane printed no offsets, since it failed its settling check), dropped the entries at dcc codes 16 and 48, and ran the model on what was left, with each run's own detector parameters, offsets and clock errors. In every case the first-pass codes came out within one code of that run's final codes, so none would have needed a second fine pass. A quadratic through codes 0, 32 and 63 did no better than the straight lines that the model draws between table entries. The coarse pass now runs dcc codes 0, 32 and 63, with the two qtrim segments right after the segment at 32, so each qtrim step waits one period instead of a dcc jump. It simulates 5.74 ns where it simulated 7.66 ns.

The fine pass used to measure the first-pass qtrim code with the Q dcc back at 32, and that return of 15 to 25 codes held the deck for seven or eight periods while the detector tail decayed. The qtrim segment now sits at the first-pass dcc codes, right after the segment at those codes with qtrim at 32, so only the qtrim moves. Its table entry is the qtrim's step at that dcc code, measured against the segment before it, added to the coarse table's entry at qtrim 32. The model adds the dcc entry and the qtrim step, so at the first-pass codes it reads exactly the measured delay. The detector check takes the Q phases from this window when the chosen codes are the first-pass codes. The fine pass about codes 13, 52, 29 now simulates 7.02 ns instead of 8.14 ns.

The clocks bench at slow (`signoff sim`, schematic, build/signoff/cut3-clocks-slow) against the CI run of bcfee44, with the same codes in every case:

| Duty error I, Q | ui_spread, CI run | ui_spread, now | Model's spread, CI run | Model's spread, now | Coarse CPU s | Fine CPU s | Bench CPU s |
|---|---|---|---|---|---|---|---|
| +8, -8 | 0.8343 ps | 0.8343 ps | 0.975 ps | 0.835 ps | 161 to 115 | 183 to 149 | 470 to 401 |
| +8, +8 | 0.5229 ps | 0.5231 ps | 0.533 ps | 0.526 ps | 167 to 112 | 199 to 155 | 488 to 408 |
| -8, -8 | 0.8176 ps | 0.8174 ps | 0.886 ps | 0.813 ps | 162 to 112 | 197 to 155 | 477 to 406 |
| -8, +8 | 0.6350 ps | 0.6349 ps | 0.625 ps | 0.631 ps | 164 to 118 | 196 to 149 | 482 to 406 |

The model's spread now lies within 0.006 ps of the transistors' in every case, because its Q delay at the chosen codes is a measured one. The widths deck grew from a five-period to a nine-period window (83 to 88 CPU s against 58 to 67 s), so the widths are averaged over the eight periods that the architecture (Benches and rows) defines, and the widths moved by 0.0002 ps at most. The machine's load was near 9 on 8 cores in the new run and about the same in the CI run.

At fast (`signoff sim`, schematic, build/signoff/cut3-clocks-fast), with the trim decks starting from their operating point at rshunt 1e9 or 1e8 (note on trim characterisation at fast), the logic chose the CI run's codes in every case:

| Duty error I, Q | Codes | ui_spread, CI run of bcfee44 | ui_spread, now | Model's spread, now | Widths from | Bench CPU s, CI run / now |
|---|---|---|---|---|---|---|
| +8, -8 | 15, 49, 30 | 1.0284 ps | 1.0656 ps | 1.065 ps | fine pass | 586 / 326 |
| +8, +8 | 15, 15, 27 | 0.6603 ps | 0.6607 ps | 0.666 ps | own deck | 571 / 404 |
| -8, -8 | 49, 49, 30 | 1.0608 ps | 1.0880 ps | 1.088 ps | fine pass | 582 / 325 |
| -8, +8 | 49, 15, 27 | 0.9439 ps | 0.9559 ps | 0.959 ps | own deck | 586 / 465 |

The CI run's widths decks at fast had started from zero, and a widths deck that starts from its operating point settles to a spread up to 0.04 ps larger at the same codes, both flat within 0.0005 ps (note on trim characterisation at fast). The two largest moves above are of that kind.

## UI widths from the fine pass

In the clocks bench the fine pass holds its segment at the first-pass codes for nine periods, seven more than the other segments. When the logic keeps those codes, the UI widths come from that window, which opens after at least 27 periods of the deck and one period after a qtrim step. Otherwise the bench runs its widths deck at the chosen codes as before, and the figure widths_from_fine_pass says which. Both windows pass the same check (the halves of each width within 0.05 ps). The clocks bench at typical (`signoff sim`, schematic, build/signoff/cut3-clocks-typical) took the widths from the fine pass in two of its four cases. In those two we ran the widths deck at the same codes afterwards, in the same run folders:

| Duty error I, Q | Codes | Widths, fine pass (ps) | Widths, own deck (ps) | ui_spread, fine pass | ui_spread, own deck | ui_spread, CI run of bcfee44 |
|---|---|---|---|---|---|---|
| +8, -8 | 13, 52, 29 | 39.917, 40.115, 40.494, 39.474 | 39.917, 40.116, 40.494, 39.473 | 1.0197 ps | 1.0210 ps | 1.0211 ps |
| +8, +8 | 13, 13, 26 | 39.766, 40.262, 39.772, 40.201 | 39.765, 40.263, 39.772, 40.200 | 0.4959 ps | 0.4975 ps | 0.4974 ps |

In the other two cases the logic moved qtrim by one code from the first pass, and the widths deck gave 1.2119 ps (-8, -8; 1.2122 ps in the CI run) and 0.9649 ps (-8, +8; 0.9647 ps). A clocks run cost 403 to 406 CPU s with the widths from the fine pass and 489 to 494 s with its own widths deck, on a machine loaded near 6 to 9.

## Cost

CPU seconds of one training's trim passes (coarse, then one fine pass), run alone at the bench's clock errors:

| Corner | dcc | Settings | Fine pass about codes | Coarse | Fine | Periods simulated |
|---|---|---|---|---|---|---|
| typical | present | previous | 12, 52, 29 | 405 | 410 | 110 + 115 |
| typical | present | cosines, two-period windows | 12, 52, 29 | 281 | 306 | 92 + 95 |
| typical | new | previous | 17, 47, 29 | 475 | 493 | 110 + 121 |
| typical | new | new | 17, 47, 29 | 208 | 334 | 63 + 84 |
| slow | new | new | 17, 47, 29 | 210 | 310 | 63 + 84 |
| fast | new | new | 17, 47, 29 | 219 | 305 | 63 + 84 |

On the new dcc the passes cost 56 % of the previous settings at typical, with 64 % of the periods. At fast the fine deck found no operating point and ran the fallback from zero with ramped supplies (note on trim characterisation at fast), whose first window still passed its settling check after 22 periods. The CPU seconds a period moved by up to about 20 % between runs of similar decks with the machine's load, so only runs made side by side compare closely.

The clocks bench (`signoff sim`, schematic, with the dcc as it stood when each run started) passed its four ui_spread points at typical and at slow:

| Corner | Duty error I, Q | ui_spread | Codes (dcc I, dcc Q, qtrim Q) | Coarse CPU s | Fine CPU s | Bench CPU s |
|---|---|---|---|---|---|---|
| typical | +8, -8 | 0.999 ps | 13, 52, 29 | 247 | 322 | 759 |
| typical | +8, +8 | 0.519 ps | 13, 13, 26 | 240 | 315 | 734 |
| typical | -8, -8 | 1.167 ps | 52, 52, 30 | 216 | 306 | 681 |
| typical | -8, +8 | 0.944 ps | 52, 13, 27 | 204 | 296 | 656 |
| slow | +8, -8 | 1.308 ps | 7, 58, 30 | 217 | 266 | 647 |
| slow | +8, +8 | 1.034 ps | 7, 6, 26 | 210 | 255 | 630 |
| slow | -8, -8 | 1.368 ps | 58, 58, 30 | 188 | 271 | 638 |
| slow | -8, +8 | 1.276 ps | 58, 6, 27 | 191 | 274 | 639 |

The widths deck of the bench starts after START_PERIODS as well, so it grew by six periods (about 25 CPU s a run).

## Not run

- The clocks bench at fast.
- A long-hold run at fast, so the dwell and its tail model are checked at typical and slow only.
- A fine pass at slow with a longer start, to confirm the 0.02 ps there.
- A long-hold check of the fallback start from zero, which the fine deck at fast took.
- The previous settings on the new dcc at slow and fast.
- The new dcc was still being revised during this work. The pass runs used the version of the dcc at the start of the new-dcc runs, and the two clocks bench runs later ones.
- The split passes of the doubled-wire lanes use the same settings but were not run.
