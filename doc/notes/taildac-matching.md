# Tail DAC sized for matching

The tail DAC mirrors the 25 uA reference through an NMOS pair into a PMOS diode, whose binary sources feed a replica of one segment leg. The replica sets the bias line of all 24 segment tails. A threshold offset anywhere in that chain moves every tail by the same fraction, so the chain is sized for matching at the same currents as before:

- Every mirror device runs at a low current density over a source resistor. The resistors are the kit's ideal ones, so they carry no offset, and they stay in ratio over rfactor.
- The PMOS diode and sources are SLVT, which keeps the diode's gate (pg) high enough for the NMOS mirror's drain above its own resistor.
- The replica and the DAC current are twice as large as before. The replica tail copies the segment tails, which run near triode with no room for a resistor, so its offset can only be made smaller by its size.

| Device | Before | Now | Reason |
|---|---|---|---|
| NNref | 3 fins | 96 fins over 6 kohm (0.15 V) | 0.26 uA a fin, offset sigma 3.1 mV |
| NNmir | 2 fins, 16.7 uA | 256 fins over 2.25 kohm, 66.7 uA | density and drop of NNref |
| NPdio | LVT, 10 fins | SLVT, 120 fins over 1.2 kohm (80 mV) | 0.56 uA a fin; 80 mV is what the sources' headroom allows at slow |
| NPs0 to NPs4 | LVT, 2 fins an LSB, 3.33 uA | SLVT, 12 fins and 6.67 uA an LSB, each over its own resistor (12 kohm / weight) | density and drop of NPdio |
| NPw0 to NPw4 | 2 fins an LSB | 6 fins an LSB | keeps the switch drop small at twice the current |
| NNrs, NNrt | 6 and 8 fins | 12 and 16 fins (8/15 of a segment tail) | offset sigma of NNrt 7.5 mV |

The code inverters, the 200 fF decoupling and the segment cells are unchanged.

## Mismatch bench

The bench `mismatch` (benches/mismatch.py with the deck benches/mismatch.sp) gives every device of the tail DAC, its replica and the 24 segments its own threshold offset through delvtrand, drawn with sigma = 30 mV / sqrt(nfin x m). Each instance calls its own copy of its cell, so no two segments share a draw. The seeds are numpy default_rng seeds 1 to 20. For the nominal circuit and for each seed the deck runs two operating points with all segments on cursor at the default code 25, in both data polarities, and the swing is the difference of the two differential levels, as in the driver bench's code sweep. The bench prints the worst swing as `swing_mvppd`, which the swing_mismatch row reads at slow.

A seed's operating point starts from the nominal one (a .nodeset of every node), because from scratch the second polarity of seed 11 at typical found none. A run also fails on any pad level outside the supply.

## Results

Runs of `signoff sim signoff/llavo.toml mismatch --corner X` on commit 9905225 (schematic). The "before" figures are the same bench on the DAC of commit df82151, run outside signoff with its cells as the netlist.

| Corner | Nominal (mVppd) | Worst (mVppd) | Three lowest seeds | Spread, max less min | Standard deviation | CPU s |
|---|---|---|---|---|---|---|
| slow, before | 405.9 | 146.1 | 13, 3, 18 (146.1, 173.0, 338.1) | 330.3 | 86.7 | 22.7 |
| slow | 415.1 | 389.0 | 20, 13, 3 (389.0, 391.1, 400.2) | 46.4 | 12.1 | 22.2 |
| typical, before | 398.1 | 91.4 | 13, 3, 18 (91.4, 117.4, 299.5) | 489.0 | 124.7 | 21.6 |
| typical | 397.8 | 340.9 | 20, 13, 4 (340.9, 364.3, 372.1) | 110.4 | 27.9 | 17.1 |
| fast | 372.4 | 305.9 | 20, 13, 4 (305.9, 336.1, 341.2) | 134.1 | 34.1 | 18.7 |

The row asks for 300 mVppd at slow, which is met with 89 mV to spare. Seeds 13 and 3 were the review's failing draws (NNmir at -65.3 and -54.2 mV), and the draw order per device is the same as before, so they are the same seeds here. The worst seed is now 20, whose replica tail NNrt sits at +2.1 sigma. The DAC before could not be run at fast, since seed 9 found no operating point even from the nominal one.

Seeds 21 to 60 at slow, run once outside the bench with the same script, gave 390.9 mVppd at worst (seed 34) and a standard deviation of 9.6 mV.

The share of each device in the swing's sigma at slow, from single offsets of 10 mV (before) and 5 mV (now) scaled to the device's sigma (linear estimate, 2.5 % in all now):

| Device | Before (%) | Now (%) |
|---|---|---|
| NNref | 8.7 | 0.8 |
| NNmir | 9.4 | 0.5 |
| NPdio | 8.7 | 1.1 |
| NPs4, NPs3 | 2.8, 2.1 | 0.6, 0.4 |
| NNrt | 2.6 | 1.7 |
| NNrs | 1.0 | 0.8 |

At typical and fast the segment tails have a higher gm/Id, and NNrt alone is 4.9 % and 6.4 % of sigma, which is most of the spread there.

## Driver bench

Runs of `signoff sim signoff/llavo.toml driver --corner X` on commit 9905225 (schematic). The slow column before is the same command on df82151, and the typical one the driver bench run outside signoff with the cells of df82151.

| Figure | Slow, before | Slow | Typical, before | Typical |
|---|---|---|---|---|
| swing (transient, mVppd) | 405.8 | 414.9 | 398.2 | 397.9 |
| swing, code 16 / 25 / 31 (mVppd) | 278.3 / 405.9 / 453.6 | 282.1 / 415.1 / 461.1 | 263.7 / 398.1 / 476.2 | 260.6 / 397.8 / 479.6 |
| driver supply, code 25 (mA) | 7.644 | 7.963 | 8.092 | 8.223 |
| largest de-emphasis (dB) | 9.421 | 9.405 | 9.503 | 9.503 |
| largest step (dB) | 1.144 | 1.142 | 1.155 | 1.155 |
| low pad after a run (mV) | 338.0 | 330.2 | 401.4 | 401.6 |
| driver power (mW) | 5.066 | 5.279 | 5.646 | 5.738 |

At typical the tail current of a segment at code 25 is within 0.1 % of before (331.6 against 331.8 uA), and the driver's supply rises by 0.131 mA, which is the DAC's own current (25 + 66.7 + 167 uA against 25 + 16.7 + 83 uA). That is 0.092 mW, or about 0.004 pJ/bit on the lane's 0.338 pJ/bit (estimate, the lane was not rerun). At slow the tail is 2.4 % above before and at fast 2.8 % below. The old chain's mirror ratios moved with the corner, from -2.5 % at slow to +9.8 % at fast, through the drain-voltage differences of its dense mirrors. The new chain's ratios move from +0.4 % to +6.6 %.

## Settling

A transient of the driver bench's circuit from zero, with the supplies, codes and enables ramped over 100 ps and the lane's reference (eight times 25 uA for 400 ps), held on cursor data. Time until the driver's supply current stays within 0.1 % of its value at 8 ns (script outside the benches, working tree of 22 Dec 2026, schematic):

| Corner | Before | Now |
|---|---|---|
| typical | 4.42 ns | 3.95 ns |
| slow | 6.21 ns | 4.08 ns |

The lane's first compared bit comes about 10 ns after power-up, so the bias settles well before it.

## Attempts

The two designs below were tried before the present one, with the bench script run outside signoff on the working tree of 22 Dec 2026 (schematic).

1. NMOS mirror at 24 and 32 fins over 0.15 V, LVT PMOS diode at 20 fins over 80 mV, replica as before. The swing's sigma at slow was about 5 % (linear estimate), with NNrt at 3.3 %, and the nominal swing fell to 390.9 mVppd at slow. The LVT diode held pg at 0.30 V, which left NNmir 0.126 V above its resistor. We moved to SLVT PMOS and doubled the replica.
2. NMOS mirror at 48 and 128 fins over 0.2 V, SLVT PMOS diode at 40 fins over 0.1 V, replica and DAC current doubled. The worst seed at slow was 360.9 mVppd, which met the row, but the nominal swing fell by 3.0 %, 3.3 % and 6.4 % at slow, typical and fast (393.8, 384.8 and 358.4 mVppd). NNmir had 0.10 V across it and the PMOS sources 0.136 V, so neither was saturated. Lower densities (half for the NMOS pair, a third for the PMOS), 0.15 V and 80 mV of degeneration and switches 1.5 times wider gave the present design, which brought the typical current back within 0.1 %.

## Open points

- A replica twice as large again (32 fins, 333 uA at code 25) gave 355.0 mVppd at typical and 322.2 mVppd at fast at worst, for 0.171 mA more supply. We kept the smaller one, since the row is at slow and the energy is close to its limit.
- The lane has not been rerun on the new DAC.
- The clock path's part of this bench is not built yet.
