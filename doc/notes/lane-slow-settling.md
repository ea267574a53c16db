# Lane settling at the slow corner

The lane must show that its link has settled before it reports a figure (design review R21). The driver's supply current over the first and last quarters of the compared window must agree within 1 %, and so must the far-end levels of the 1s and of the 0s at the sampling instant. The driver part is a plain comparison of the two quarter means. The far-end part cannot be, because the quarters of a 259-bit window hold different parts of the PRBS7 pattern, and through this channel the mean of the 1s differs by up to 15 % between them on a settled link.

## Far-end check

Each far-end sample at the eye centre is compared with its twin whole PRBS7 periods later. The two carry the same bits and the same interference, so the pattern cancels without a model of it. The spacing depends on the wire loads:

| Wire loads | Twin spacing | Slot terms | Samples needed | Bits simulated | Lane deck |
|---|---|---|---|---|---|
| drawn | 1 period (127 UI) | 12 | 254 | 260 | 509 UI |
| doubled (wirescale 2) | 4 periods (508 UI) | none | 635 | 641 | 890 UI |

At the drawn loads the twin leaves three slots later (127 mod 4 = 3), and the slot levels differ by a few millivolts, so the differences of each bit value are fitted by least squares to the following terms:

- a constant, which is the drift over the spacing,
- the change of slot against slot 0, alone and with each of the following, preceding and second preceding bits (12 terms).

Any part of the level that does not depend on the slot cancels in the pair, however nonlinear. The fit covers a slot dependence that is linear in the three nearest bits, and the tests check that it returns a known ramp with such a dependence present.

At doubled loads the pad's slots alternate long and short, and the slot fit over one period leaves about 1 % of scatter at slow (see below). Twins four periods apart leave in the same slot with the same bits, so their difference is drift alone, and only the constant is fitted. The same code serves any spacing. Twins two periods apart see only slots two apart, so the fit keeps only the slot changes that the pairs can tell apart, and a multiple of four periods has no slot terms at all.

The drift is given in percent of the mean level of its bit value over the window, as in the earlier checks. The eye's swing is about twice the level, so a figure against the swing would halve every reading and loosen the check by the same factor. The drift over the spacing is then scaled to 3/4 of the compared UIs (194 UI for 259 bits, 480 UI for 640), which is the span between the centres of the first and last quarters. A linear drift therefore reads exactly as a change of the quarter means would read, and the figures settle_high_pct and settle_low_pct are held against the same 1 % at both spacings. The pairs must cover one whole period, so every position of the pattern is compared at least once, and the check needs the spacing plus one period of samples. It fails on anything else: a stream that is not PRBS7, samples outside the data, a level of the wrong sign, or too few pairs for the terms.

The doubled-wire lanes therefore run 381 UI longer than the drawn ones, and SETTLE_BITS stays at 80. The bench prints settle_periods, the spacing it used.

## Results

Lane bench through `signoff sim signoff/llavo.toml lane --corner X` on commit 98d7a48 (slow) and f2ada18 (typical and fast), schematic, with the codes that the logic found (slow dcc I 7, dcc Q 57, qtrim Q 30, typical 13, 52, 29, fast 15, 49, 30). Each `signoff sim` of the lane runs the drawn and the doubled wire loads at its corner. The two commits differ in the fit's handling of other spacings and in the input checks, and the slow data measured again with the code of f2ada18 gave the same figures.

| Run | Spacing | Driver (%) | 1s (%) | 0s (%) | Check | Eye (mV) | Width (UI) | Errors / bits | Energy (pJ/bit) | Bench cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| slow, drawn loads | 127 UI | -0.49 | 0.68 | 0.27 | passes | 49.7 | 0.865 | 0 / 259 | 0.303 | 849.9 |
| slow, doubled loads | 508 UI | -0.32 | 0.50 | 0.21 | passes | 31.5 | 0.645 | 0 / 640 | 0.306 | 1179.4 |
| typical, drawn loads | 127 UI | -0.30 | 0.30 | 0.35 | passes | 71.9 | 0.875 | 0 / 260 | 0.341 | 922.8 |
| typical, doubled loads | 508 UI | -0.24 | 0.47 | 0.40 | passes | 71.0 | 0.880 | 0 / 640 | 0.343 | 1195.1 |
| fast, drawn loads | 127 UI | -0.68 | 0.48 | 0.38 | passes | 77.4 | 0.865 | 0 / 256 | 0.396 | 1207.3 |
| fast, doubled loads | 508 UI | -0.34 | 0.52 | 0.46 | passes | 76.9 | 0.860 | 0 / 637 | 0.398 | 1598.3 |

The slow doubled lane now passes its check, and signoff takes eye_height_doubled_wires at 31.5 mV against its 30 mV minimum and eye_width_doubled_wires at 0.645 UI, which has no limit. The drawn lanes run the same deck and check as before. Their figures differ from those of 1cb0692 (attempt 6 below) because the tail DAC and the monitor's DAC have changed since, and because the CPU figures move with the machine's load.

At slow the doubled lane's deck cost 1032 CPU s for 890 UI (1.16 CPU s a UI), against 657 CPU s for the drawn lane's deck together with the model eye and the sampling instant that run beside it. The fast doubled lane is the dearest run at 1598 CPU s (1429 s of it in the deck, 1.61 CPU s a UI at the 1.5 ps step), and every lane run stays within its 40 CPU minutes. Each `signoff sim` took 19 minutes of wall time at slow and typical and 26 minutes at fast, drawn and doubled loads side by side.

The fast doubled lane compared 637 bits, two more than its check needs. At fast the latency search leaves four bits of the window uncompared, as in the drawn lanes (256 of 260), which the six spare bits cover.

The slow doubled eye of 31.5 mV lies 1.3 mV below what the first 259 bits of the same run give, and the window is the reason. The pattern repeats every 127 UI but meets the same slot only every 508 UI, so a 259-bit window sees each bit of the pattern in two or three of the four slots. Over the first 259 and 381 bits of the slow doubled run the eye reads 32.8 mV and 0.67 UI, and over 508 bits and more it reads 31.5 mV and 0.645 UI. The drawn lanes' 259-bit windows have the same limit, with slot widths that lie closer together.

The one-period check run on the same 640 bits of the slow doubled lane reads 0.51 % (1s) and 0.13 % (0s), so over a window that long the slot fit would pass too. We keep four periods at doubled loads because it cancels the slot exactly instead of relying on a fit whose misfit reads as drift.

## Slow corner with doubled wire loads

The doubled-wire link has settled, and the check cannot show it in a 259-bit window. With doubled loads the four slot widths at the pad are 40.59, 39.26, 41.29 and 38.86 ps, so the slots alternate between long and short, and the level of the 1s alternates with them (46.4, 43.9, 46.1 and 44.5 mV). Each pair of twins crosses from one kind of slot to the other, and the pair differences scatter by 3.6 to 3.9 mV rms against 1.1 mV at the drawn loads. A slot dependence on the nearest bits takes out only part of this (1.7 to 1.9 mV rms is left), so the fitted drift of each bit value has a standard error of about 0.8 % (1s) and 1.0 % (0s) once scaled to the window. Every estimator we tried on the same samples reads something different (1s / 0s): a plain mean of the differences -0.47 / 0.08 %, equal weights for the four slots 0.30 / 1.03 %, the fit above 1.27 / 2.47 %. The plain mean is the nearest of these to the figures of review R48 (-0.43 % and 0.00 % a period, on the data of another run), and it carries the slot steps with whatever weight the pattern gives each slot.

To find the true drift we extended the same lane deck (same netlist, header, codes and logic) to 41.6 ns, which compares 790 bits, in the scratch run slow2x-long outside signoff. Samples 508 UI apart sit in the same slot and carry the same bits, so their difference is drift alone:

| Compared over the original 259-bit window | 1s (%) | 0s (%) |
|---|---|---|
| quarter means of the offset against the twin 508 UI later | 0.43 | 0.42 |
| drift over 508 UI, scaled to the span between the quarters' centres | 0.13 | 0.12 |
| one-period check (127 UI, slot terms fitted) | 1.26 | 2.48 |
| earlier check (pattern and slot fit, quarter comparison) | 1.59 | 1.65 |

The offset against the twin shrinks from -0.29 mV in the first quarter to -0.10 mV in the last, and the mean levels over 508 UI rise by less than 0.1 mV over the next 500 UI. So the link drifts by well under 1 % over the window. We then slid a 259-bit window over the 790 bits in steps of 8 UI (67 windows). The one-period check read from -1.8 to +1.7 % for the 1s and from -3.4 to +3.6 % for the 0s (standard deviations 0.8 % and 1.8 %), and the earlier fit from -2.0 to +2.1 % and -3.4 to +2.2 %. Each failed 60 % of the windows on the same settled link. The two simpler estimators of the same pairs do no better over the 67 windows. The plain mean of the differences read -3.1 to +4.0 % for the 1s and -2.8 to +3.4 % for the 0s (standard deviations 1.5 % and 1.3 %) and failed 48 % and 43 % of the windows, and equal weights for the four slots read -1.7 to +2.5 % and -2.6 to +3.0 % (0.9 % and 1.2 %) and failed 21 % and 45 %. So the plain mean passes the signoff window (-0.46 and 0.07 %) by chance, and we keep the slot fit, whose figures at drawn loads are the ones the lane reports. Even the time average of the far-end differential over a whole period, against the next period's, scatters by 1.5 % over the same windows. At the slow corner with doubled loads, no comparison over 127 UI resolves 1 % in a 259-bit window.

A check that compares twins 508 UI apart cancels both the pattern and the slot exactly. It needs a whole period of pairs, so 635 compared bits instead of 259, and the lane simulates 890 UI instead of 509. We made it the check of the doubled-wire lanes only (attempt 7), so the drawn lanes keep their cost. A design that brings the slot widths at the pad closer together at doubled loads would shrink the scatter at its source, and has not been tried.

## Attempts

| Attempt | Far-end levels compared | Slow result (1s / 0s) | Outcome |
|---|---|---|---|
| 1 | Each bit against its twin one PRBS7 period later, plain mean | 1.58 / 2.09 % | Fails. The twin falls in another slot, and the slot levels differed by up to 2 mV with 1.5 ps of UI spread |
| 2 | Least-squares fit of slot, bit, neighbours and history, first against last quarter of the residual | 1.10 / 1.37 % | Fails. Misfit 1.0 mV, so about 0.6 % of scatter is left |
| 3 | As 2, with the comparison started up to 64 bits later in the same runs | 0.95 to 1.8 % | Fails, and does not fall steadily |
| 4 | As 2, after the pre-driver change for eye margin | 1.09 / 1.30 % | Fails |
| 5 | As 2, with the codes that the logic finds | 0.57 / 0.30 % | Passes at drawn loads, fails at doubled loads (1.59 / 1.64 %) |
| 6 | Twins one period later with slot terms fitted (present check at drawn loads) | 0.54 / 0.41 % | Passes at drawn loads, fails at doubled loads (1.27 / 2.47 %) |
| 7 | At doubled loads only, twins four periods (508 UI) later over 640 compared bits, no slot terms | 0.50 / 0.21 % at doubled loads | Passes, and signoff measures the two stretch rows at slow |

Attempts 1 to 4 ran with hand-set codes on the first dcc. The driver current was flat within 0.2 % in every slow run, and the pad's levels moved by 0.4 % with its common mode within 0.06 %. Both far-end levels rose together, so a differential offset of about 0.5 mV built up across the window in the channel.

The lane starts from zero and sends a constant level until the dividers run and the first word reaches the driver. The channel's skin-effect tail remembers that level for longer than the 80 settling bits, and the tail is largest at slow, where the channel's resistance and capacitance are 1.2 times nominal. Holding every segment on lift until the first word reached the driver was tried and dropped, because the driver current then moved by 5 % over the window (see the note on lane cost, settling and time step).

Attempt 6 ran on commit 1cb0692 (fast on d7cfd1f with the same bench code), with the codes that the logic found (slow dcc I 7, dcc Q 57, qtrim Q 30, typical 13, 52, 29, fast 15, 49, 30, tail 25 and FFE 16/8/0 at each), over 259 compared bits at both loads:

| Run | Driver (%) | 1s (%) | 0s (%) | Check | Eye (mV) | Width (UI) | Errors / bits | Energy (pJ/bit) | Bench cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| slow, drawn loads | -0.23 | 0.54 | 0.41 | passes | 49.6 | 0.865 | 0 / 259 | 0.294 | 1202.5 |
| slow, doubled loads | -0.22 | 1.27 | 2.47 | fails | 32.9 | 0.675 | 0 / 259 | 0.297 | 1063.8 |
| typical, drawn loads | -0.18 | 0.30 | 0.36 | passes | 71.8 | 0.875 | 0 / 260 | 0.338 | 1083.6 |
| typical, doubled loads | -0.18 | 0.24 | 0.14 | passes | 71.0 | 0.880 | 0 / 259 | 0.341 | 938.7 |
| fast, drawn loads | -0.53 | 0.48 | 0.39 | passes | 79.1 | 0.865 | 0 / 256 | 0.400 | 1404.2 |
| fast, doubled loads | -0.53 | 0.51 | 0.38 | passes | 78.6 | 0.865 | 0 / 256 | 0.402 | 1151.5 |

The slow doubled lane failed, so signoff took no figure from it. Its eye, width and energy above were read from the run's data with the lane's own measurement, and the bench printed cpu_s once on its stop path.

Attempt 7 keeps attempt 6 at the drawn loads and compares twins four periods apart at the doubled loads, where the pair shares its slot and its bits. The doubled lanes compare 640 bits instead of 259. At slow they read 0.50 % for the 1s and 0.21 % for the 0s with the driver current within 0.32 %, no error, an eye of 31.5 mV and a width of 0.645 UI, and signoff measured both stretch rows. The drift over 508 UI of the 790-bit scratch run on the tree of attempt 6, scaled to this window's 480 UI instead of 194 UI, would read about 0.3 % for both. The figures of every corner are under Results.

## Runs

| Run | Where | CPU |
|---|---|---|
| lane-slow | `signoff sim signoff/llavo.toml lane --corner slow` on 1cb0692, drawn and doubled loads side by side | 1202.5 and 1063.8 s printed |
| lane-typical | `signoff sim signoff/llavo.toml lane --corner typical` on 1cb0692, drawn and doubled loads side by side | 1083.6 and 938.7 s printed |
| lane-fast | `signoff sim signoff/llavo.toml lane --corner fast` on d7cfd1f (same bench code), drawn and doubled loads side by side | 1404.2 and 1151.5 s printed |
| slow2x-long | the lane deck of the slow doubled run of lane-slow, extended to 41.6 ns, run alone in ngspice | about 24 minutes of wall time on one thread, CPU not recorded |
| lane4-slow | `signoff sim signoff/llavo.toml lane --corner slow` on 98d7a48, drawn and doubled loads side by side, in build/signoff/lane4-slow | 849.9 and 1179.4 s printed |
| lane4-typical | `signoff sim signoff/llavo.toml lane --corner typical` on f2ada18, in build/signoff/lane4-typical | 922.8 and 1195.1 s printed |
| lane4-fast | `signoff sim signoff/llavo.toml lane --corner fast` on f2ada18, in build/signoff/lane4-fast | 1207.3 and 1598.3 s printed |

All figures are from the schematic.
