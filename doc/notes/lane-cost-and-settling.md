# Lane cost, settling and time step

The lane deck was rebuilt to cost less and to be measured on a settled link, and its clock sources now carry the bench's errors with the codes given as arguments.

## What changed in the deck

- The driver segments take per-leg enables from the logic's register block, so the select decode left the slice. The slice holds about 1,860 BSIM-CMG devices before the detectors, against 2,320 in the first lane.
- The tail DAC settles within about 2.5 ns of power-up (see Tail bias settling).
- The bench's reference currents start at eight times their value for 400 ps. The clocks run from 0.6 ns instead of 2.5 ns at typical, so the first word reaches the far end about 2 ns earlier.
- KLU is the linear solver, and the maximum time step is 2 ps at typical and slow (see Time step).
- Each block group has its own zero-volt supply probe: clock path (dccs, qtrims, phase drivers), divider and serialiser, muxes, pre-drivers, driver with its loads and tail DAC, and detectors. Each group's reference current is drawn from its own probe.
- The clock sources carry the bench's duty and quadrature errors as real edges, and the codes and errors are arguments of the bench.

## Settling check

The bench fails unless the link is settled over the compared window:

| Figure | Compared | Limit |
|---|---|---|
| settle_driver_pct | mean driver supply current, last quarter of the window against the first | 1 % |
| settle_high_pct | mean far-end level of the 1s at the sampling instant, bits one PRBS7 period apart | 1 % |
| settle_low_pct | the same for the 0s | 1 % |

The far-end levels are compared between the first 133 compared bits and the same bits one PRBS7 period (127 UI) later, not between the first and last quarters. The quarters of a 260-bit window hold different parts of the pattern, and through this channel and FFE setting the plain mean of the 1s moved by 15 % between them on a link whose bits one period apart agreed within 1.9 %.

The first 16 settling bits were too few. The slice sends zeros until the logic leaves reset, and the far-end levels then drift for about 3 ns of PRBS as the link forgets that offset. With 16 settling bits the levels moved by 1.9 % (1s) and 1.6 % (0s) at slow and by 1.2 % and 0.9 % at typical, with the driver current flat within 0.6 %. Starting the comparison 64 bits later brought both to about 0.6 % at slow in the same run, so the bench now leaves out the first 80 bits sent.

With 80 settling bits the check still fails at slow with the hand-set codes (1.6 % for the 1s and 2.1 % for the 0s, driver current within 0.2 %). Here the level differences one period apart do not decay along the window. In blocks of 32 bits they read +0.7, -0.4, +1.9 and +0.5 mV for the 1s, with the 0s moving the same way, and the pad shows the same kind of blocks. Since 127 is not a multiple of 4, each bit's twin one period later leaves in another slot, and with 1.5 ps of spread between the UI widths the slots' levels differ by up to 2 mV. Bits that repeat in the same slot lie 508 UI apart, twice the compared window. So at slow this check cannot yet tell drift from slot-dependent levels at the 1 % level, and it stays open until the codes from the logic reduce the spread or the measure takes the slot into account.

## Cost

Both decks ran at typical on this machine from the same start, each from its own copy of the tree, one thread each, with other workers' runs keeping the load near 9 on 8 cores. CPU is ngspice's user time.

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

At slow the 2 ps step moved the eye by 0.3 mV and cost 67 % of the 1 ps run. At fast the 2 ps run stopped with "timestep too small" at 14.1 ns, so the bench keeps 1 ps at fast and at every corner other than typical and slow. The 2 ps step at typical rests on the slow result and on the first lane's check (0.27 mV at typical).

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
| settle driver / 1s / 0s (%) | -0.29 / 0.77 / 0.74 | -0.18 / 1.58 / 2.09 | -0.60 / 0.62 / 0.33 |
| UI widths at the phase drivers (ps) | 39.98 39.73 39.79 40.50 | 40.63 39.94 39.07 40.36 | 39.41 39.70 40.31 40.58 |
| UI widths at the pad (ps) | 39.84 39.88 39.72 40.56 | 40.70 39.71 38.82 40.77 | 39.21 39.89 40.32 40.57 |
| CPU (s) | 1294 | 1263 | 2254 |

The slow run fails its settling check and its eye misses the specification's 30 mV (see Slow-corner eye with the bench's clock errors). With the tail bias settled, the typical eye is 71.8 mV and the energy 0.335 pJ/bit, against 57.7 mV and 0.302 pJ/bit read on the first lane while it was still starting up.
