# Trim characterisation at fast: no operating point

The stepped clock-path deck of the bench script computes an operating point before its transient. At the fast corner, with the fine pass's first codes of the lane (bench clock errors I +8 ps, Q -8 ps), ngspice found none: "Transient op failed, timestep too small", with trouble at the Q pair's dcc output. The coarse pass at the same corner converged, so the failure depends on the code set held at time zero. The lane bench at fast stopped there.

The dcc's current-fed bias diodes and the static code inverters give the deck several DC solutions, which the known traps of the kit already warn about for large decks. The deck then got a fallback to a start from zero when the operating point fails: both supplies ramp over 100 ps and the transient runs with uic. Such a deck holds the detector averages and starts its first window 7 periods later, and each code's delays must pass the same settling check, so a start that has not settled fails the bench rather than giving a figure. The widths deck at the chosen codes has the same fallback.

## Half the decks from zero

With that fallback, about half the trim decks at fast started from zero. In the clean-clone CI run of bcfee44, 13 of the 19 trim decks of the fast clocks, lane and model runs did, every widths deck among them. Each paid for a failed operating point (13 to 50 CPU s in the runs below) and for 7 more periods.

We rebuilt the first two segments of every fast deck of a training for the four clock-error cases (coarse pass from code 0 and from the upper half, fine pass in one part and in two, widths deck) and ran their operating points alone, schematic. At `rshunt=1e12` 13 of the 19 failed, as in CI. The logs show a singular matrix at the internal drain nodes of the qtrim varactors (`xqti.nvar_pn1`, `nvar_pp1`) and at the varactor lines (`lp2`, `lp3`), first in the I pair's qtrim, whose code is tied to 32. Dynamic and true gmin stepping then fail, and so does source stepping.

| rshunt | Operating points found | CPU s of the 19 |
|---|---|---|
| 1e12 | 6 of 19 | 488 |
| 1e9 | 17 of 19 (not the fine and widths decks of I -8, Q +8) | 333 |
| 3e8 | not the widths deck of I -8, Q +8 (two decks tried) | |
| 1e8 | 19 of 19, 12 of them by source stepping | 311 |

Which decks converge does not follow the shunt in order, so a value that passes these decks is a numerical aid and not a proof.

## Fix

The decks now start at `rshunt=1e9`. When that finds no operating point, the same deck is run again at `1e8`, and only then from zero (`clockchar.run_started`, which the widths deck uses too). The shunt moves the delays a little, so 1e8 is not the first try:

| Deck (same schedule, from the operating point) | Entries | Against 1e12, largest | Mean |
|---|---|---|---|
| fine, typical, I +8, Q +8, at 1e9 | 44 | +0.0016 ps | +0.0007 ps |
| fine, fast, I +8, Q -8, at 1e9 | 44 | +0.0017 ps | +0.0008 ps |
| fine, typical, I +8, Q +8, at 1e8 | 44 | +0.017 ps | +0.008 ps |
| fine, fast, I +8, Q -8, at 1e8 | 44 | +0.015 ps | +0.008 ps |
| widths, typical, I +8, Q -8, at 1e8 | ui_spread | 0.0000 ps | |

The decks that found no operating point before now start from it instead of from zero, 7 periods earlier. Against the start from zero at 1e12:

| Deck at fast | Entries | Largest | Mean | CPU s, now / before |
|---|---|---|---|---|
| fine, I +8, Q +8, 1e8 from the operating point | 44 | +0.028 ps | +0.009 ps | 160 / 199 |
| fine, I +8, Q +8, 1e8 from zero | 44 | +0.015 ps | +0.008 ps | 208 / 199 |
| coarse, I +8, Q -8, 1e8 from the operating point | 52 | +0.026 ps | +0.006 ps | 165 / 240 |
| widths, I +8, Q +8, 1e8 | ui_spread | +0.005 ps | | 74 / 97 |
| widths, I -8, Q +8, 1e8 | ui_spread | +0.012 ps | | 79 / 118 |

Between the two starts at 1e8 the fine deck moved by up to 0.017 ps (mean +0.001 ps), entry by entry in both directions, which is the start and the time grid rather than the shunt. These are scratch runs of the decks alone, schematic, side by side on a shared machine.

At 1e9 from the operating point the same fine deck (I +8, Q +8) lay within 0.016 ps of its start from zero at 1e12 (mean +0.002 ps), and the coarse pass (I +8, Q -8) within 0.015 ps (mean -0.001 ps).

## Clocks bench at fast

`signoff sim signoff/llavo.toml clocks --corner fast` (build/signoff/fast-shunt, schematic, with the coarse codes 0, 16, 32, 48 and 63 of the run of bcfee44), against that CI run:

| I, Q (ps) | Codes | Decks from zero, CI / now | ui_spread, CI / now | Bench CPU s, CI / now |
|---|---|---|---|---|
| +8, +8 | 15, 15, 27 | fine, widths / none | 0.660 / 0.661 ps | 571 / 534 |
| +8, -8 | 15, 49, 30 | coarse, widths / none | 1.028 / 1.067 ps | 586 / 552 |
| -8, -8 | 49, 49, 30 | coarse, widths / none | 1.061 / 1.089 ps | 582 / 533 |
| -8, +8 | 49, 15, 27 | fine, widths / none (both at 1e8) | 0.944 / 0.956 ps | 586 / 579 |

The coarse and fine tables of the first three cases lie within 0.017 ps of the CI run's at every entry. Where both started from the operating point they differ by the shunt alone (0.0017 ps at most). In the fourth case the fine deck and the widths deck found no operating point at 1e9 and ran at 1e8, and the fine table moved by up to +0.028 ps (9 of 44 entries beyond 0.02 ps, mean +0.009 ps), which is the 1e8 shunt. Dropping 1e8 from `clockchar.SHUNTS` would send those two decks back to the start from zero. The CPU figures come from two runs on a shared machine under different loads.

The ui_spread moved by up to 0.039 ps, within the 0.05 ps we accept, but not from the shunt. The widths deck of I +8, Q -8 gave 1.0282 ps from zero at 1e9 (scratch), against 1.0284 ps in CI, and 1.0666 ps from its operating point. Both starts had settled: the spread of each period changed by less than 0.0005 ps over the last five periods of each run. The deck therefore holds a state that its start sets and that does not decay within the run, and which start a widths figure comes from moves it by up to about 0.04 ps. The cause is not known yet. The typical and slow decks always start from the operating point.
