# Lane cost, settling and time step

The lane deck was rebuilt to cost less and to be measured on a settled link, and its clock sources now carry the bench's errors with the codes given as arguments.

## What changed in the deck

- The driver segments take per-leg enables from the logic's register block, so the select decode left the slice. The slice holds about 1,860 BSIM-CMG devices before the detectors, against 2,320 in the first lane.
- The tail DAC settles within about 2.5 ns of power-up (see Tail bias settling).
- The bench's reference currents start at eight times their value for 400 ps. The clocks run from 0.6 ns instead of 2.5 ns at typical, so the first word reaches the far end about 2 ns earlier.
- KLU is the linear solver, and the maximum time step is 2 ps at typical and slow and 1.5 ps at fast (see Time step).
- Each block group has its own zero-volt supply probe: clock path (dccs, qtrims, phase drivers), divider and serialiser, muxes, pre-drivers, driver with its loads and tail DAC, and detectors. Each group's reference current is drawn from its own probe.
- The clock sources carry the bench's duty and quadrature errors as real edges, and the codes and errors are arguments of the bench.

## Settling check

The bench fails unless the link is settled over the compared window:

| Figure | Compared | Limit |
|---|---|---|
| settle_driver_pct | mean driver supply current, last quarter of the window against the first | 1 % |
| settle_high_pct | far-end level of the 1s at the sampling instant, each sample against its twin one PRBS7 period later (four at doubled wire loads), scaled to the span between the quarters' centres | 1 % |
| settle_low_pct | the same for the 0s | 1 % |

The far-end figures come from the period comparison described in the note on lane settling at the slow corner. The fit below was the check until then, and its figures in this note were made with it.

### Far-end levels

Plain quarter means of the far-end levels cannot be compared. The quarters of a 254-bit window hold different parts of the PRBS7 pattern, and through this channel and FFE setting the mean of the 1s moved by 15 % between them on a settled link. The slot matters as well. With 1.5 ps of spread between the UI widths at slow, the levels of the four slots differ by up to 2 mV, about 5 % of the level.

We first compared each bit with its twin one PRBS7 period (127 UI) later. This cancels the pattern but not the slot, since 127 mod 4 = 3 puts the twin in another slot, and bits that repeat in the same slot lie 508 UI apart, twice the window. The check read 1.6 % and 2.1 % at slow with the driver current flat within 0.2 %.

The check now fits every sample of the window (sample k at the eye centre plus k UI) by least squares to the following terms:

- a constant for each slot and bit value (8 terms),
- a level for every combination of the bit with the following, preceding and second preceding bits (14 terms),
- the following and preceding bits for each slot against slot 0 (6 terms),
- the preceding bits 3 to 8, one term each, and the means of bits 9 to 16, 17 to 32 and 33 to 64 (9 terms),
- a linear ramp in k for the 1s and one for the 0s (2 terms).

The fit without the two ramps is subtracted from the samples, and what is left is averaged over the 1s (and over the 0s) of the first and last quarters. The change is given in percent of the mean level over the window. The fit needs 64 bits of history before the window, which the 80 settling bits give, and it refuses a window with fewer than four samples a term.

The nonlinear terms matter. With only linear interference terms the fit left 3.5 mV rms at slow, and the quarter changes ranged from -3.9 % to +2.3 % with the choice of terms. That residual was set by the pattern (0.92 correlation between bits one period apart, and 0.9998 between the 1 ps and 2 ps runs), and grouping it by the bit, the following bit and the two preceding bits showed 11 mV between groups. With the combinations in the fit the misfit fell to 1.0 mV at slow and 0.5 mV at typical and fast. The check's own scatter is then about 0.6 % at slow (1.0 mV over about 32 samples in each quarter, on a 43 mV level).

## Results

Re-measured from the stored runs, same codes and errors as in Results below.

| Run | Driver (%) | 1s (%) | 0s (%) | Misfit (mV) | Check |
|---|---|---|---|---|---|
| typical, 2 ps | -0.29 | 0.66 | 0.58 | 0.47 | passes |
| slow, 2 ps | -0.18 | 1.10 | 1.37 | 1.02 | fails |
| slow, 1 ps | -0.19 | 1.11 | 1.32 | 1.01 | fails |
| slow, 2 ps, 9-fin tail diode | -0.07 | 1.07 | 1.46 | 1.05 | fails |
| fast, 1 ps | -0.60 | 0.76 | 0.56 | 0.43 | passes |

The slow corner still fails, and this is now a drift rather than the pattern or the slot. At every corner both levels move up together, so the far-end differential offset rises between the quarters by about 0.5 mV at slow (levels near 43 mV) and 0.3 mV at typical and fast (near 49 mV). Bits one period apart, compared after the fit, agree with this (+0.37 mV over 127 UI at slow with a standard error of 0.11 mV). The pad shows no such offset: at slow its 1s fall by 0.4 % and its 0s rise by 0.4 % (a slightly shrinking swing), and its common mode moves by 0.06 %. So the offset builds up in the channel. It is most likely the channel's long tail still carrying the zeros sent before the PRBS, which would decay too slowly for a later start to help much. Starting the comparison up to 64 bits later in the same runs left it between 0.95 % and 1.8 % at slow. Terms for bits older than 64 UI did not lower the misfit and trade against the ramps, so the fit cannot separate them from drift.

The fix is open. A balanced start-up pattern from the logic would remove the offset at its source, and a longer settling time costs about 3 % of a run for every 16 bits.

### Taps loaded at the first word: tried and dropped

The register block holds every segment on lift until the taps load (rtl/regs.sv), so a link that loads its taps when data starts sends no differential level before it. We tried that start in the lane deck: the segment enables held every segment on lift until the first word with a 1 reached the driver (a latch on the d pins and an ideal 1 ns delay for the serialiser's latency), then took the logic's setting, so only a few zeros left the pad before the PRBS. Two slow runs with the logic's codes (10, 54, 30), outside signoff:

| Run | Errors / bits | Eye | Driver / 1s / 0s over the window |
|---|---|---|---|
| slow | 0 / 259 | 44.1 mV, 0.82 UI | +5.27 / -2.67 / +1.99 % |
| slow, doubled wire loads | 0 / 259 | 29.5 mV, 0.65 UI | +5.48 / -2.47 / +2.58 % |

The driver's supply current then rose by 5 % over the compared window. A segment on lift returns its current straight to vdd, where the cursor and post-cursor legs send it through the 50 ohm loads, so the tail sees another drain voltage on each side of the load, and the tail bias recovers over more than the 80 settling bits. The eye itself moved by 0.1 mV. A later compared window would cost about 3 % of a run for every 16 bits, so the lane keeps the setting static from the start. At the signoff corners, with the logic's codes, the static start settles within the 1 % limit (0.57 % at slow, 0.48 % at typical, 0.50 % at fast). The doubled-wire run at slow does not (1.00 %), so its stretch rows stay unmeasured.

## Cost

Both decks ran at typical on this machine from the same start, each from its own copy of the tree, one thread each, with other simulations keeping the load near 9 on 8 cores. CPU is ngspice's user time.

| Deck | Simulated UI | Step | CPU (s) | Of the first lane |
|---|---|---|---|---|
| first lane (as committed) | 539 | 1 ps | 2898 | 100 % |
| new, 16 settling bits, no detectors | 445 | 2 ps | 1094 | 38 % |
| new, 80 settling bits, detectors (final) | 509 | 2 ps | 1294 | 45 % |

The second row is the deck before anything was added, and it meets the 40 % aim. The final deck adds the detectors (155 devices) and 64 settling bits, which the settling check needs, and misses it. It ran later, beside other runs at a lighter load, so its share is not from a side-by-side run.

Two findings for later work. The solver's mean step was 1.55 ps with a 2 ps limit, because each pulse clock source puts four breakpoints a period and the step restarts small after each, so smooth clock sources would save more. Saving every node also held 2.3 GB at typical in the first lane.

## Time step

The same deck ran at 1 ps and 2 ps with the same codes and errors.

| Figure | Slow, 1 ps | Slow, 2 ps | Fast, 1 ps | Fast, 2 ps |
|---|---|---|---|---|
| errors / bits | 0 / 255 | 0 / 255 | 0 / 256 | stopped at 14.1 ns |
| eye height (mV) | 29.3 | 29.0 | 77.5 | |
| eye width (UI) | 0.675 | 0.670 | 0.865 | |
| energy (pJ/bit) | 0.2923 | 0.2923 | 0.3953 | |
| CPU (s) | 1886 | 1263 | 2254 | |

At slow the 2 ps step moved the eye by 0.3 mV and cost 67 % of the 1 ps run. The 2 ps step at typical rests on the slow result and on the first lane's check (0.27 mV at typical).

At fast the 2 ps run stopped with "timestep too small" at 14.1 ns. We ran that deck (with the dcc, sa and dutydet of the 1 ps run) at 2 ps again with the solver options that another deck on this kit needed, and once more with Gear integration:

| Options at 2 ps, fast | Result | CPU (s) |
|---|---|---|
| none | stopped at 14.09 ns | |
| minbreak=1e-14 | stopped at 14.09 ns | 1079 |
| minbreak=1e-14, rshunt=1e12 | stopped at 16.65 ns | 1138 |
| minbreak=1e-14, rshunt=1e12, method=gear | completed, 0 / 256 errors, eye 74.5 mV, width 0.855 UI, 0.3956 pJ/bit | 1465 |

Every 2 ps run reported a singular matrix right after the start at an internal node of a dcc gate-load device (xslice.xdcci.ncap_n2p, or ncap_p1p with rshunt), which the 1 ps run did not. All three stops lie about 5.5 ps after a falling ckdiv4 edge, four ckdiv4 periods apart. With Gear integration the run completed at 65 % of the 1 ps run's CPU, with the same errors and energy, but its eye was 3.0 mV lower (74.5 against 77.5 mV) and 0.01 UI narrower. That is well beyond the 0.3 mV that the step moved the eye at slow, so the bench keeps 1 ps at fast and at every corner other than typical and slow.

Later, with the present circuits, two fast runs side by side with the same hand-set codes (dcc I 20, dcc Q 43, qtrim Q 28, which leave a 7 ps UI spread at fast) compared 1 ps with 1.5 ps. Both completed with 0 / 256 errors, 0.77 UI and 0.388 pJ/bit. The eye was 69.34 mV at 1 ps and 69.17 mV at 1.5 ps, and the 1.5 ps run cost 2127 CPU s against 2415 s (88 %). With those codes both runs failed the settling check alike (1s at 1.33 and 1.34 %). At the time the bench kept 1 ps at fast: the saving was small, and 1.5 ps had not been run with the logic's codes. The gate-load change below settled it.

### trtol, cosine phases and the 2 ps step at fast

The logic's co-simulation is an XSPICE device, and with any XSPICE device in a deck ngspice lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in every lane log). That tightens only the analog time-step control; the logic's events keep their own queue. `set xtrtol=7` in the control section restores the usual value.

The phase sources were pulse sources, whose corners put sixteen breakpoints in each 160 ps period, and the solver restarts small after each. They are now sums of cosines of the same trapezoids (60 harmonics, 3.8 mV of ripple near the corners; the bench's test checks every crossing to 0.01 ps and the 20 to 80 % time to 0.05 ps).

Lane runs with the codes of the sign-off run of 4b6a588 (typical: dcc I 12, dcc Q 52, qtrim Q 29; fast: 14, 50, 30; tail 25, FFE 16/8/0), each on its own core beside the others:

| Run | Result | Eye (mV) | Width (UI) | Energy (pJ/bit) | CPU (s) |
|---|---|---|---|---|---|
| typical, 2 ps, pulse, trtol 1 | 0 / 259 | 74.25 | 0.89 | 0.3364 | 1696 |
| typical, 2 ps, pulse, trtol 7 | 0 / 259 | 74.25 | 0.89 | 0.3364 | 1674 |
| typical, 2 ps, cosines, trtol 1 | 0 / 259 | 74.50 | 0.88 | 0.3364 | 1352 |
| fast, 2 ps, pulse, trtol 1 | stopped, "timestep too small" at 3.22 ns | | | | |
| fast, 2 ps, pulse, trtol 7 | 0 / 256 | 79.82 | 0.86 | 0.3988 | 1891 |
| fast, 2 ps, cosines, trtol 1 | 0 / 256 | 79.42 | 0.86 | 0.3988 | 1413 |
| fast, 2 ps, cosines, trtol 7 (`signoff sim`, trained afresh to the same codes) | stopped at 4.50 ns | | | | |
| fast, 2 ps, cosines, trtol 7, doubled wire loads (`signoff sim`) | stopped at 8.35 ns | | | | |
| fast, 1 ps, cosines, trtol 7 (the bench as it stands) | 0 / 256 | 80.31 | 0.86 | 0.3987 | 2252 |

The fast run at 1 ps in the sign-off run of 4b6a588 read 80.34 mV, 0.86 UI and 0.3987 pJ/bit for 2830 CPU s. At fast the 2 ps step completes or stops with "timestep too small" from one variant to the next, so fast keeps 1 ps. At typical trtol changed nothing but the settling figures (0s: 0.2249 against 0.2087 %); the lane and the scan replay run with trtol 7, the setting of the sign-off runs since.

With cosine phases the solver walks on whole steps, and a stop time on a whole number of steps left a last step of 2.5e-24 s, which ngspice refused as "timestep too small" at the very end of a slow run with doubled wire loads (its data rows reach the stop time). The transient now stops half a step past the measured window.

### Held gate loads and the step at fast

The singular matrix came from the gate-only loads, whose source, drain and bulk sat on one rail (see Gate-only loads and the solver at fast). With their drains held just off the rail, and the slice's ckdummy replaced by an ideal capacitor, the fast lane ran at 1 ps, 1.5 ps and 2 ps from one netlist and the codes of one training (dcc I 14, dcc Q 50, qtrim Q 30, tail 25, FFE 16/8/0), schematic, fast corner. The 1 ps and 2 ps decks ran side by side, and the 1.5 ps deck and a repeat at 2 ps ran later beside each other at a lighter load, so the CPU figures are not from one load.

| Figure | 1 ps | 1.5 ps | 2 ps |
|---|---|---|---|
| errors / bits | 0 / 256 | 0 / 256 | 0 / 256 |
| eye height (mV) | 80.62 | 80.35 | 79.69 |
| eye width (UI) | 0.870 | 0.870 | 0.865 |
| energy (pJ/bit) | 0.3985 | 0.3986 | 0.3986 |
| settle driver / 1s / 0s (%) | -0.54 / 0.54 / 0.25 | -0.54 / 0.54 / 0.27 | -0.54 / 0.59 / 0.18 |
| UI spread at the phase drivers (ps) | 0.81 | 0.82 | 0.85 |
| lane deck CPU (s) | 2684 | 1763 | 1372 (repeat), about 1530 (first) |

No run reported a singular matrix, where every earlier 2 ps run at fast had reported one right after the start. The repeat at 2 ps gave the same figures to the last digit. The 2 ps step moved the eye by 0.93 mV, three times what it moved at slow, and 1.5 ps moved it by 0.27 mV, so the lane runs at 1.5 ps at fast. The first 2 ps deck's CPU is taken from its wall time, because its bench stopped later in the replay.

A 1.75 ps step at fast was tried as well, on the codes of the CI run of bcfee44 (dcc I 15, dcc Q 49, qtrim Q 30, tail 25, FFE 16/8/0, the lane deck alone in a scratch run). It stopped with "Timestep too small" at 7.05 ns, so the fast lane keeps 1.5 ps.

The scan replay at fast keeps 1 ps. At 1 ps on the 1 ps lane it gave no bracket miss (scan upper 64.09 mV against the pad's 60.09 mV, lower -59.78 against -59.86 mV) for 628 CPU s. At 2 ps on the 2 ps lane its first deck ended on two equal time points, which the measurement refused, and both steps gave singular-matrix warnings at its operating point at the gate-only clock loads of its front end (nld_pcb). On the 1.5 ps lane the 1 ps replay gave the same codes and scan levels, with the pad's edges within 0.04 mV (60.13 and -59.83 mV), for 595 CPU s. Later, with the held clock loads, the replay ran at 1 ps and at 1.5 ps on that same 1.5 ps lane recording, side by side (scratch runs). Both found the same codes (upper 79 and 49, lower 50 and 78), the same scan levels (62.05 and -57.79 mV) and the same DAC drift (0.048 mV), with no bracket miss. Its rounds cost 447 CPU s at 1.5 ps against 628 s at 1 ps, so the replay now takes the lane's step at every corner. Each round now runs a deck for each search side by side. On the fast lane of a later training (scratch runs on one recording) the first round took 74 s of wall time against 5.2 minutes in one deck, with the same codes and levels. At fast a deck with a single front end found no operating point in the second round (singular matrix at a DAC source's drain in mondac), so a round whose search fails that way runs again in one deck, which found its operating point in every run so far. That cost 4 s in the scratch run. The replay's front end now holds the drains of those clock loads off their rails as well, like the slice's loads; that change was first run in the sign-off run that the datasheet names.

Runs: build/signoff/fast-lane-2ps (`signoff sim` of the lane bench with 2 ps at fast, which trained and stopped in the replay), and fast-lane-1ps, fast-lane-1p5ps and fast-lane-2ps-repeat beside it (the lane deck run from that training). The typical and slow lanes were not rerun with the held loads.

## Results

Every run below carries the bench's clock errors and the hand-set codes (dcc I 20, dcc Q 43, qtrim Q 28, tail 25, FFE 16/8/0) with the dcc of the first lane, on the final deck.

| Figure | Typical, 2 ps | Slow, 2 ps | Fast, 1 ps |
|---|---|---|---|
| errors / bits | 0 / 256 | 0 / 255 | 0 / 256 |
| eye height (mV) | 71.8 | 29.0 | 77.5 |
| eye width (UI) | 0.905 | 0.670 | 0.865 |
| energy (pJ/bit) | 0.335 | 0.292 | 0.395 |
| clock path (mW) | 0.672 | 0.594 | 0.795 |
| divider and serialiser (mW) | 0.169 | 0.146 | 0.204 |
| muxes (mW) | 0.039 | 0.032 | 0.047 |
| pre-drivers (mW) | 1.746 | 1.232 | 2.304 |
| driver (mW) | 5.687 | 5.241 | 6.443 |
| detectors (mW) | 0.073 | 0.062 | 0.091 |
| settle driver / 1s / 0s (%) | -0.29 / 0.66 / 0.58 | -0.18 / 1.10 / 1.37 | -0.60 / 0.76 / 0.56 |
| UI widths at the phase drivers (ps) | 39.98 39.73 39.79 40.50 | 40.63 39.94 39.07 40.36 | 39.41 39.70 40.31 40.58 |
| UI widths at the pad (ps) | 39.84 39.88 39.72 40.56 | 40.70 39.71 38.82 40.77 | 39.21 39.89 40.32 40.57 |
| CPU (s) | 1294 | 1263 | 2254 |

The slow run fails its settling check and its eye misses the specification's 30 mV (see Slow-corner eye with the bench's clock errors). With the tail bias settled, the typical eye is 71.8 mV and the energy 0.335 pJ/bit, against 57.7 mV and 0.302 pJ/bit read on the first lane while it was still starting up.
