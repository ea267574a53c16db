# Lane settling at the slow corner

The lane must show that its link has settled before it reports a figure (design review R21). The driver's supply current over the first and last quarters of the compared window must agree within 1 %, and so must the far-end levels of the 1s and of the 0s at the sampling instant. The driver part is a plain comparison of the two quarter means. The far-end part cannot be, because the quarters of a 259-bit window hold different parts of the PRBS7 pattern, and through this channel the mean of the 1s differs by up to 15 % between them on a settled link.

## Far-end check

Each far-end sample at the eye centre is compared with its twin one PRBS7 period (127 UI) later. The two carry the same bits and the same interference, so the pattern cancels without a model of it. The twin leaves three slots later (127 mod 4 = 3), and the slot levels differ by a few millivolts, so the differences of each bit value are fitted by least squares to the following terms:

- a constant, which is the drift over 127 UI,
- the change of slot against slot 0, alone and with each of the following, preceding and second preceding bits (12 terms).

Any part of the level that does not depend on the slot cancels in the pair, however nonlinear. The fit covers a slot dependence that is linear in the three nearest bits, and the tests check that it returns a known ramp with such a dependence present.

The drift is given in percent of the mean level of its bit value over the window, as in the earlier checks. The eye's swing is about twice the level, so a figure against the swing would halve every reading and loosen the check by the same factor. The drift over 127 UI is then scaled to 3/4 of the compared UIs (194 UI for 259 bits), which is the span between the centres of the first and last quarters. A linear drift therefore reads exactly as a change of the quarter means would read, and the figures settle_high_pct and settle_low_pct are held against the same 1 % as before. The check needs two whole periods (254 samples), so every position of the pattern is compared at least once, and it fails on anything else: a stream that is not PRBS7, samples outside the data, a level of the wrong sign, or too few pairs for the terms.

## Results

Lane bench through `signoff sim signoff/llavo.toml lane --corner X` on commit 1cb0692 (fast on d7cfd1f, with the same bench code), schematic, with the codes that the logic found (slow dcc I 7, dcc Q 57, qtrim Q 30, typical 13, 52, 29, fast 15, 49, 30, tail 25 and FFE 16/8/0 at each). Each `signoff sim` of the lane runs the drawn and the doubled wire loads at its corner.

| Run | Driver (%) | 1s (%) | 0s (%) | Check | Eye (mV) | Width (UI) | Errors / bits | Energy (pJ/bit) | Bench cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| slow, drawn loads | -0.23 | 0.54 | 0.41 | passes | 49.6 | 0.865 | 0 / 259 | 0.294 | 1202.5 |
| slow, doubled loads | -0.22 | 1.27 | 2.47 | fails | 32.9 | 0.675 | 0 / 259 | 0.297 | 1063.8 |
| typical, drawn loads | -0.18 | 0.30 | 0.36 | passes | 71.8 | 0.875 | 0 / 260 | 0.338 | 1083.6 |
| typical, doubled loads | -0.18 | 0.24 | 0.14 | passes | 71.0 | 0.880 | 0 / 259 | 0.341 | 938.7 |
| fast, drawn loads | -0.53 | 0.48 | 0.39 | passes | 79.1 | 0.865 | 0 / 256 | 0.400 | 1404.2 |
| fast, doubled loads | -0.53 | 0.51 | 0.38 | passes | 78.6 | 0.865 | 0 / 256 | 0.402 | 1151.5 |

The slow drawn lane gives the same eye, width and errors as before the change. The slow doubled lane still fails, so signoff takes no figure from it and the rows eye_height_doubled_wires and eye_width_doubled_wires stay unmeasured. Its eye, width and energy above are read from the run's data with the lane's own measurement, and the bench printed cpu_s once on its stop path.

## Slow corner with doubled wire loads

The doubled-wire link has settled, and the check cannot show it in a 259-bit window. With doubled loads the four slot widths at the pad are 40.59, 39.26, 41.29 and 38.86 ps, so the slots alternate between long and short, and the level of the 1s alternates with them (46.4, 43.9, 46.1 and 44.5 mV). Each pair of twins crosses from one kind of slot to the other, and the pair differences scatter by 3.6 to 3.9 mV rms against 1.1 mV at the drawn loads. A slot dependence on the nearest bits takes out only part of this (1.7 to 1.9 mV rms is left), so the fitted drift of each bit value has a standard error of about 0.8 % (1s) and 1.0 % (0s) once scaled to the window. Every estimator we tried on the same samples reads something different (1s / 0s): a plain mean of the differences -0.47 / 0.08 %, equal weights for the four slots 0.30 / 1.03 %, the fit above 1.27 / 2.47 %. The plain mean is the nearest of these to the figures of review R48 (-0.43 % and 0.00 % a period, on the data of another run), and it carries the slot steps with whatever weight the pattern gives each slot.

To find the true drift we extended the same lane deck (same netlist, header, codes and logic) to 41.6 ns, which compares 790 bits, in the scratch run slow2x-long outside signoff. Samples 508 UI apart sit in the same slot and carry the same bits, so their difference is drift alone:

| Compared over the original 259-bit window | 1s (%) | 0s (%) |
|---|---|---|
| quarter means of the offset against the twin 508 UI later | 0.43 | 0.42 |
| drift over 508 UI, scaled to the span between the quarters' centres | 0.13 | 0.12 |
| present check (127 UI, slot terms fitted) | 1.26 | 2.48 |
| earlier check (pattern and slot fit, quarter comparison) | 1.59 | 1.65 |

The offset against the twin shrinks from -0.29 mV in the first quarter to -0.10 mV in the last, and the mean levels over 508 UI rise by less than 0.1 mV over the next 500 UI. So the link drifts by well under 1 % over the window. We then slid a 259-bit window over the 790 bits in steps of 8 UI (67 windows). The present check read from -1.8 to +1.7 % for the 1s and from -3.4 to +3.6 % for the 0s (standard deviations 0.8 % and 1.8 %), and the earlier fit from -2.0 to +2.1 % and -3.4 to +2.2 %. Each failed 60 % of the windows on the same settled link. The two simpler estimators of the same pairs do no better over the 67 windows. The plain mean of the differences read -3.1 to +4.0 % for the 1s and -2.8 to +3.4 % for the 0s (standard deviations 1.5 % and 1.3 %) and failed 48 % and 43 % of the windows, and equal weights for the four slots read -1.7 to +2.5 % and -2.6 to +3.0 % (0.9 % and 1.2 %) and failed 21 % and 45 %. So the plain mean passes the signoff window (-0.46 and 0.07 %) by chance, and we keep the slot fit, whose figures at drawn loads are the ones the lane reports. Even the time average of the far-end differential over a whole period, against the next period's, scatters by 1.5 % over the same windows. At the slow corner with doubled loads, no comparison over 127 UI resolves 1 % in a 259-bit window.

A check that compares twins 508 UI apart cancels both the pattern and the slot exactly. It needs a whole period of pairs, so 635 compared bits instead of 259, and the lane would simulate about 890 UI instead of 509, which is about 75 % more CPU at every corner. A design that brings the slot widths at the pad closer together at doubled loads would shrink the scatter at its source. Neither has been done.

## Earlier attempts

| Attempt | Far-end levels compared | Slow result (1s / 0s) | Outcome |
|---|---|---|---|
| 1 | Each bit against its twin one PRBS7 period later, plain mean | 1.58 / 2.09 % | Fails. The twin falls in another slot, and the slot levels differed by up to 2 mV with 1.5 ps of UI spread |
| 2 | Least-squares fit of slot, bit, neighbours and history, first against last quarter of the residual | 1.10 / 1.37 % | Fails. Misfit 1.0 mV, so about 0.6 % of scatter is left |
| 3 | As 2, with the comparison started up to 64 bits later in the same runs | 0.95 to 1.8 % | Fails, and does not fall steadily |
| 4 | As 2, after the pre-driver change for eye margin | 1.09 / 1.30 % | Fails |
| 5 | As 2, with the codes that the logic finds | 0.57 / 0.30 % | Passes at drawn loads, fails at doubled loads (1.59 / 1.64 %) |
| 6 | Twins one period later with slot terms fitted (present check) | 0.54 / 0.41 % | Passes at drawn loads, fails at doubled loads (1.27 / 2.47 %) |

Attempts 1 to 4 ran with hand-set codes on the first dcc. The driver current was flat within 0.2 % in every slow run, and the pad's levels moved by 0.4 % with its common mode within 0.06 %. Both far-end levels rose together, so a differential offset of about 0.5 mV built up across the window in the channel.

The lane starts from zero and sends a constant level until the dividers run and the first word reaches the driver. The channel's skin-effect tail remembers that level for longer than the 80 settling bits, and the tail is largest at slow, where the channel's resistance and capacitance are 1.2 times nominal. Holding every segment on lift until the first word reached the driver was tried and dropped, because the driver current then moved by 5 % over the window (see the note on lane cost, settling and time step).

## Runs

| Run | Where | CPU |
|---|---|---|
| lane-slow | `signoff sim signoff/llavo.toml lane --corner slow` on 1cb0692, drawn and doubled loads side by side | 1202.5 and 1063.8 s printed |
| lane-typical | `signoff sim signoff/llavo.toml lane --corner typical` on 1cb0692, drawn and doubled loads side by side | 1083.6 and 938.7 s printed |
| lane-fast | `signoff sim signoff/llavo.toml lane --corner fast` on d7cfd1f (same bench code), drawn and doubled loads side by side | 1404.2 and 1151.5 s printed |
| slow2x-long | the lane deck of the slow doubled run of lane-slow, extended to 41.6 ns, run alone in ngspice | about 24 minutes of wall time on one thread, CPU not recorded |

All figures are from the schematic.
