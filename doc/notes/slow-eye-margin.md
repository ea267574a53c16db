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
