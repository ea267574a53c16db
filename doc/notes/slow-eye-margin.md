# Slow-corner eye margin from the pre-driver swing

With the bench's clock errors and the hand-set codes (dcc I 20, dcc Q 43, qtrim Q 28, with the dcc of the first lane), the settled lane at the slow corner opened 29.0 mV against the 30 mV row. More tail current only made it worse (see the note on the slow-corner eye with clock errors). We looked for margin in the pre-driver and the mux, and found it in the pre-driver's swing rather than in any edge rate.

## Cause

We dumped the mux and pre-driver outputs of the eye model's step deck at slow. On runs of equal bits the mux output is rail to rail and the pre-driver swing is 0.33 V on each side. On the 1010 burst the mux output only moves between about 0.13 V and 0.49 V, and its crossing sits near 0.3 V. The pre-driver tail node then falls from 0.15 V to 0.08 V at every crossing, the tail goes into triode, and the pre-driver output covers only about 0.25 V on each side. Isolated bits therefore reach the segment switches with three quarters of the settled swing.

Two things follow. Anything that loads the mux output more (a wider pass stack, a wider pre-driver pair, stronger restorers) slows the burst further. And the far-end eye grows with the pre-driver's load resistors even though its edge becomes slower, because short bits then pull the segment gates further down.

## Fix

| Device | Before | After | Reason |
|---|---|---|---|
| predrv loads Rp, Rn | 250 ohm | 320 ohm | more swing on short bits, at a slower edge |
| predrv input pair NIp, NIn | 32 fins, m=2 | 26 fins, m=2 | less load on the mux output |

The tail and the mux are unchanged. The tail current falls, however, because the narrower pair and the lower output level leave the tail less drain voltage. In the step deck at slow the tail node sits at 0.124 V instead of 0.150 V, and the settled current is 0.93 mA instead of 1.09 mA, so the settled swing grows by 9 % only (0.356 V against 0.326 V). On the burst the low level of the pre-driver output reaches 0.37 to 0.38 V instead of 0.40 to 0.42 V, and the mux output spans 0.13 to 0.50 V instead of 0.13 to 0.49 V. The pre-driver time constant at slow grows from about 13 ps to about 16 ps.

## Attempts

Eye model at slow (`SIGNOFF_CORNER=slow python3 benches/eyemodel.py --run NAME`), four 40 ps slots, 260 bits, no errors in any run. Each run took 73 to 93 CPU s.

| Change | Model eye height (mV) | Model eye width (UI) | Edge advance (ps) |
|---|---|---|---|
| none | 39.84 | 0.800 | 6.0 |
| predrv 200 ohm, tail 75 x 2 fins with 38.4 ohm, pair 40 fins | 30.22 | 0.705 | 8.2 |
| predrv 200 ohm, tail 75 x 2 fins with 38.4 ohm | 36.01 | 0.785 | 5.8 |
| mux restorers 6 fins | 38.43 | 0.775 | 7.0 |
| mux restorers 3 fins | 37.68 | 0.790 | 6.0 |
| mux pass devices 16 fins | 34.78 | 0.750 | 7.0 |
| mux pass devices 10 fins | 40.00 | 0.800 | 6.0 |
| mux with PMOS pass devices (6 fins) beside the NMOS ones, restorers 2 fins | 40.67 | 0.810 | 5.2 |
| predrv pair 20 fins | 40.91 | 0.870 | 3.0 |
| predrv pair 26 fins | 41.43 | 0.835 | 4.5 |
| predrv pair 26 fins, PMOS pass devices as above | 41.07 | 0.840 | 4.0 |
| predrv pair 26 fins, 280 ohm | 44.63 | 0.845 | 4.8 |
| predrv pair 26 fins, 320 ohm (taken) | 47.54 | 0.850 | 5.0 |
| predrv pair 26 fins, 360 ohm | 49.06 | 0.850 | 5.2 |

The PMOS pass devices use the complement phases (ck180 for ck0, ck270 for ck90), so a complementary slot needs no new clock. They raise the burst crossing, but their gates add half again to the load on each phase driver, and the net gain disappears once the pre-driver pair is narrowed. A faster pre-driver with more current and lower loads lost eye at every size we tried, because its tail had no headroom left for the extra current and the swing fell.

We took 320 ohm rather than 360 ohm. The last 40 ohm bought only 1.5 mV in the model, and every step down in the output low level takes drain voltage from a tail that is already near triode.

## Results

Lane at slow with the bench's clock errors and the same codes, in a tree with the dcc of the first lane (`SIGNOFF_CORNER=slow python3 benches/lane.py --run eyelane --dcc-i 20 --dcc-q 43 --qtrim 28`, 1287 CPU s):

| Figure | Before | After |
|---|---|---|
| Bit errors | 0 in 255 | 0 in 255 |
| Eye height (mV) | 29.0 | 37.9 |
| Eye width (UI) | 0.670 | 0.75 |
| Energy (pJ/bit) | 0.292 | 0.2844 |
| UI spread at the phase drivers (ps) | 1.5 | 1.56 |

The run failed the lane's own settling check (high level 1.09 %, low level 1.30 %, limit 1.0 %), as the run before the change did. The figures are read from its output. The eye grew by 31 % against 19 % in the model.

Other benches with the new sizes. The muxpd bench now drives the driver's per-segment enables (all 24 segments on cursor), since it stopped on the old select pins.

| Bench | Corner | Result |
|---|---|---|
| eyemodel | typical | 74.29 mV, 0.915 UI (72.90 mV, 0.940 UI before), 68.5 CPU s |
| driver | slow | 405.8 mVppd at code 25, largest de-emphasis 9.42 dB, largest step 1.14 dB, 5.07 mW |
| serialiser | slow | order and post-cursor errors 0 in 144 bits, mux errors 0, retime margin 47.0 ps |
| serialiser | typical | order and post-cursor errors 0, mux errors 0, retime margin 48.4 ps |
| muxpd | slow | pre-driver eye 424.9 mV (371.9 mV before), swing 346.9 mV (318.2 mV), 0.550 mW (0.622 mW), 1.74 fF (2.00 fF) |
| driver | typical | static states stop at the thirteenth (code sweep), where the operating point fails at the DAC reference (iref) |

## Open

- The driver bench at typical no longer converges through its static states with the new pre-driver, while it does with the old one (397.8 mVppd, 9.50 dB, 1.155 dB). This is the same failure as the driver note records at the fast corner (singular matrix at the DAC reference), and it must be cleared in the bench or with a nodeset before the typical column can be given.
- The typical and fast columns of muxpd were not rerun, and the lane was not rerun at typical, so the typical energy with the new sizes is not measured. The tail current falls with the change, so it should not rise above 0.335 pJ/bit.
- The lane was run with hand codes and the old dcc. It must be rerun with the codes that the logic finds and with the wire-load corner, where the first lane opened only 24.3 mV.
- The pre-driver tail now has about 0.07 V across it at slow. A mismatch run has not been made.

## Doubled wire loads

With every wire load doubled the slow eye is lost in the mux, on its middle nodes and outputs (see the note on doubled wire loads). The data-side NMOS charges a middle node that carries a 1 to only about 0.49 V at slow before the slot opens, so the output's rising edge is slow and the first 1 of a 1010 burst comes out short. We tried changes to the mux and the pre-driver in the eye model at slow with doubled loads and ran the best one in the transistor lane. Nothing was adopted.

### Eye model

Eye model at slow with doubled wire loads (`SIGNOFF_CORNER=slow SIGNOFF_WIRESCALE=2 python3 benches/eyemodel.py`), with the leaf cells read from a scratch netlist through SIGNOFF_NETLIST. Four 40 ps slots, 260 bits, no errors in any run, 75 to 80 CPU s each.

| Change | Model eye height (mV) | Model eye width (UI) | Edge advance (ps) |
|---|---|---|---|
| none | 40.83 | 0.800 | 6.2 |
| mux pass devices 10 fins | 41.15 | 0.800 | 6.2 |
| mux pass devices 8 fins | 40.01 | 0.790 | 6.5 |
| PMOS pass devices (6 fins) beside both NMOS devices, restorers 2 fins | 40.99 | 0.805 | 5.8 |
| predrv 360 ohm | 42.81 | 0.805 | 6.5 |
| PMOS (2 fins) beside the data-side NMOS only | 46.40 | 0.845 | 5.0 |
| PMOS (4 fins) beside the data-side NMOS only | 47.64 | 0.855 | 4.8 |
| PMOS (6 fins) beside the data-side NMOS only | 47.79 | 0.855 | 4.8 |
| data-side PMOS 6 fins, restorers 3 fins | 46.36 | 0.850 | 4.8 |
| data-side PMOS 4 fins, restorers 3 fins | 46.21 | 0.850 | 4.8 |
| data-side PMOS 4 fins, pass devices 10 fins | 48.06 | 0.855 | 4.8 |
| data-side PMOS 4 fins, predrv 360 ohm | 49.31 | 0.855 | 5.0 |

The data-side PMOS of slot k takes the complement of the data-side NMOS's phase (ck90 beside ck270 in slot 0, ck180 beside ck0, ck270 beside ck90, ck0 beside ck180), so it needs no new clock. It charges the middle node to 0.58 V instead of 0.49 V before the slot opens and adds nothing to the output node. On the burst of the step deck the first 1 at the mux output is then 34.4 ps wide against 32.6 ps, and the pre-driver's peak on it is 252 mV against 241 mV. A PMOS beside the output-side device as well adds its drain to the output, the node that the doubled loads already slow, and the weaker restorers it allowed cost more than the PMOS gave. Above 4 fins the data-side PMOS gains little, and any cut in the restorers loses.

The 4-fin data-side PMOS at the drawn loads:

| Corner | Model eye without (mV, UI) | Model eye with (mV, UI) |
|---|---|---|
| slow | 47.54, 0.850 | 53.14, 0.885 |
| typical | 74.29, 0.915 | 75.16, 0.905 |
| fast | 81.63, 0.895 | 81.87, 0.885 |

At typical with doubled loads the model gives 74.33 mV and 0.915 UI with the PMOS against 73.45 mV and 0.935 UI without. The eye width falls by 0.01 to 0.02 UI at typical and fast.

### Block bench

Bench muxpd at slow with doubled wire loads (160 PRBS7 bits, no errors), leaf cells from the same scratch netlists:

| Figure | As committed | Data-side PMOS, 4 fins |
|---|---|---|
| Mux eye (mV) | 824.9 | 863.7 |
| Pre-driver eye (mV) | 373.3 | 418.1 |
| Pre-driver settled swing (mV) | 344.5 | 344.6 |
| Mux power (mW) | 0.0353 | 0.0359 |
| Mux clock pin load (mW) | 0.0377 | 0.0441 |
| Pre-driver power (mW) | 0.541 | 0.553 |

With the drawn loads the same bench gave 424.9 mV of pre-driver eye (Results above), so the PMOS takes back nearly all that the doubled loads cost there.

### Lane

Lane at slow with doubled wire loads, the bench's clock errors and the codes that the logic found at slow with the drawn loads (dcc I 10, dcc Q 54, qtrim Q 30, tail 25, FFE 16/8/0), from a scratch copy of the circuits. Both runs failed the lane's own settling check, so the figures are read from their output.

| Figure | base2x (as committed) | dp4_2x (data-side PMOS, 4 fins) |
|---|---|---|
| Errors / bits | 0 / 259 | 0 / 259 |
| Eye height (mV) | 29.39 | 33.78 |
| Eye width (UI) | 0.65 | 0.68 |
| Energy (pJ/bit) | 0.2877 | 0.2883 |
| Clock path (mW) | 0.636 | 0.641 |
| Serialiser (mW) | 0.177 | 0.184 |
| Muxes (mW) | 0.032 | 0.028 |
| Pre-drivers (mW) | 1.077 | 1.102 |
| Driver (mW) | 5.194 | 5.177 |
| Settling: driver, 1s, 0s (%) | -0.28, 1.00, 0.78 | -0.32, 1.71, 1.72 |
| Misfit of the level fit (mV) | 1.14 | 1.40 |
| UI spread at the phase drivers (ps) | 0.92 | 0.96 |
| Slot widths at the pad (ps) | 40.35, 39.30, 41.17, 39.18 | 40.42, 39.26, 41.35, 38.98 |
| CPU (s) | about 1200 | 1197 |

The lane gained 4.4 mV (15 %) against 6.8 mV (17 %) in the model. The PMOS costs 0.0006 pJ/bit at slow in the lane, and the power budget worked out from the netlists rises from 0.3586 to 0.3592 pJ/bit at typical, because each phase carries about 1 fF more gate.

Both levels rose by about 0.55 mV between the quarters of the dp4_2x window, and the slot widths at the pad spread a little more (2.37 ps against 1.99 ps). This is most likely because each slot's middle node now also depends on the complement phase, so the remaining duty error of each pair reaches the pad, and because the codes were not retrained for the added phase load. The larger misfit then widens the check's scatter (see the note on doubled wire loads).

### Open

- The 360 ohm pre-driver load adds 1.7 mV more in the model with doubled loads. It takes tail headroom at slow, for the reasons given under Fix above, and was not taken.
- Mismatch has not been run with the change.

### Adopted

The 4-fin data-side PMOS went into circuits/mux4.sp. A lane at slow with the drawn wire loads, the bench's clock errors and the same hand-set codes (dcc I 10, dcc Q 54, qtrim Q 30, tail 25, FFE 16/8/0), from a scratch copy of the circuits with only this change, gave 0 errors in 259 bits, 50.42 mV and 0.87 UI at 0.286 pJ/bit, and passed its settling check (driver -0.34 %, 1s 0.63 %, 0s 0.35 %, misfit 0.60 mV). The sign-off run of this tree gave 44.0 mV and 0.82 UI at 0.285 pJ/bit without it, so the change buys about 6 mV and 0.05 UI at slow for less than 0.001 pJ/bit, and it meets the aim of 45 mV at 0.35 pJ/bit or less. Its figures with the logic's own codes are in the datasheet, from the sign-off run.
