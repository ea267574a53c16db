# Doubled wire loads

The stretch rows run the lane with every local wire load doubled (wirescale 2), so each net carries 0.30 fF before cfactor and 0.36 fF at the slow corner. Nothing else changes. The sign-off bench characterises the trims and trains the logic on the model at the doubled loads too, then runs the whole transistor lane with the bench's clock errors and the settling check. The rows ask for 30 mV of far-end eye at slow and report the eye width at slow and the energy at typical.

## Running

| Command | Run |
|---|---|
| `make wires CORNER=slow` | lane bench at slow with doubled loads, into build/signoff/wires-slow |
| `make wires CORNER=typical` | the same at typical |
| `make wires CORNER=fast` | the same at fast, about 50 CPU minutes at the 1 ps step of that corner |
| `make eye-wires SINGLE=folder DOUBLED=folder` | draws doc/plots/eye_slow_wires.png from two slow lane runs |

Each target runs `signoff sim` on the lane bench with `--at wirescale=2`, so one corner costs a whole lane bench. The plot takes two lane run folders (or the sign-off point folders above them, which hold train_lane), the first at the drawn loads and the second with doubled loads. It reads lane.dat with the lane's own vector names and takes the sampling instant, eye height and width from the lane's own measurement, so the panels agree with the printed figures. The plot is to be drawn from the slow lane runs of a sign-off, and its title names the script.

## Results

Sign-off run of commit 4b6a588 (mux with the data-side PMOS, monitor on the pads), schematic, with the codes that the logic found at each load; the fast doubled column from `make wires CORNER=fast` on the same tree:

| Figure | slow, drawn | slow, doubled | typical, drawn | typical, doubled | fast, drawn | fast, doubled |
|---|---|---|---|---|---|---|
| Errors / bits | 0 / 259 | 0 / 259 | 0 / 259 | 0 / 259 | 0 / 256 | 0 / 256 |
| Eye height (mV) | 50.3 | 34.4 | 74.2 | 72.3 | 80.3 | 80.0 |
| Eye width (UI) | 0.87 | 0.69 | 0.89 | 0.88 | 0.86 | 0.87 |
| Energy (pJ/bit) | 0.292 | 0.295 | 0.336 | 0.339 | 0.399 | 0.401 |
| Settling, 1s / 0s level (%) | 0.60 / 0.33 | 1.78 / 1.93 (fails) | 0.43 / 0.22 | 0.39 / -0.03 | 0.52 / 0.23 | passes |

The slow doubled run failed its own settling check, so signoff took no figure from it and the two stretch rows at slow stay unmeasured. Its figures above are read from the run's data with the lane's own measurement. The lane now compares each far-end sample with its twin a PRBS7 period later. In run lane-slow of commit 1cb0692 the slow doubled lane still fails that check (1s 1.27 %, 0s 2.47 %), with 0 errors in 259 bits, 32.9 mV, 0.675 UI and 0.297 pJ/bit read from its data, for 1063.8 CPU s. Twins 508 UI apart, in the same slot, show the link settled within 0.43 % over the window, so the stretch rows are held back by the check's scatter and not by the link (see the note on lane settling at the slow corner). The 34.4 mV would meet the 30 mV stretch row. The `make wires` target exits with an error even when the lane passes, because the doubled-wire run leaves out the rows that hold at the drawn loads (the model's eye and the scan replay), which `signoff sim` then reports as unmeasured.

The earlier runs before the mux change (sign-off run of 149dfd8 and run base2x) gave 44.0 and 29.4 mV at slow, 74.1 and 71.4 mV at typical.

## Where the slow eye goes

We doubled the wire loads of one block at a time in the eye model at slow (40 ps slots, 260 bits, no errors in any run), with the rest at the drawn loads:

| Wire loads doubled | Model eye (mV) | Model width (UI) | Change (mV) |
|---|---|---|---|
| none | 47.54 | 0.850 | |
| every net | 40.83 | 0.800 | -6.71 |
| mux middle nodes only | 43.67 | 0.820 | -3.87 |
| mux outputs only (mc, mcn, mp, mpn) | 44.98 | 0.830 | -2.56 |
| phases and phase-driver middle nodes only | 47.50 | 0.850 | -0.04 |
| pre-driver only | 47.54 | 0.850 | 0.00 |
| driver segments only | 47.44 | 0.850 | -0.10 |

The mux takes nearly the whole loss. Its output rises through the output-side pass device from a middle node that the data-side NMOS charges to only about 0.49 V at slow (vdd 0.665 V) before the slot opens, and the 4-fin restorers finish the edge. We saved the mux and pre-driver nodes of the eye model's step deck. On the 1010 burst the rising crossing of the first 1 at the mux output comes 2.0 ps later with doubled loads and its falling crossing 0.1 ps later, so the bit narrows from 34.5 ps to 32.6 ps, and the pre-driver's differential peak on it falls from 256 mV to 241 mV. The pre-driver and driver nets are already dominated by device capacitance, so their own wire loads barely matter.

The transistor lane loses more than the model (14.6 mV against 6.7 mV). The lane also carries the clock path, the serialiser and the bench's clock errors, which the model leaves out. The UI spread at the phase drivers was 0.92 ps in run base2x against 0.61 ps in the sign-off run at the drawn loads, and the four slot widths at the pad spread by 2.0 ps (39.18 to 41.17 ps).

## Settling check at slow

In run base2x the driver current moved by -0.28 %, the 1s level by 1.00 % and the 0s level by 0.78 % over the compared window, with a misfit of 1.14 mV on levels of +44.7 and -43.5 mV. We refitted the samples with the lane's own terms and looked at what is left:

- Both levels rise together over the window (a fitted ramp of +0.42 ± 0.32 mV for the 1s and +0.31 ± 0.38 mV for the 0s), so the far end gains a small differential offset, as at the drawn loads.
- Residuals one PRBS7 period apart are uncorrelated (0.03), and their mean difference is +0.22 ± 0.14 mV a period. The misfit is therefore not the pattern, which repeats every 127 UI. Slot terms for the second and third preceding bits lower it from 1.14 to 0.99 mV, so most of it is slot-dependent interference, which repeats only every 508 UI.
- The figure rests on single samples. With the window one sample longer the 1s figure reads 1.20 %. A window of 195 samples started 0 to 64 bits later reads between -0.31 % and +2.42 % for the 1s, with no trend.
- The 127-UI running mean of the far end stays between 0.64 and 1.12 mV from 9 ns on, and the pad's own running mean wanders by a similar amount.

So we see no sign that the link settles more slowly than at the drawn loads. The same offset drift of a few tenths of a millivolt, most likely the channel's long tail of the zeros sent before the PRBS, is measured with more scatter. The scatter of one quarter's mean is about misfit / sqrt(32), which gives about 0.6 % for the difference of two quarters at 1.14 mV of misfit on a 44.7 mV level, and about 0.4 % with the 0.66 mV of misfit at the drawn loads. The doubled loads raise the misfit mostly through the slots, which the mux makes differ more: the four slot widths at the pad spread by 2.0 ps, against a spread of 0.92 ps at the phase drivers. The driver current and the pad common mode move by less than 0.3 % and 0.1 % over the window, well inside the limit.

A mux change that takes back most of the lost eye is recorded in the note on the slow-corner eye margin. It raises the misfit further (1.40 mV), and its lane run fails the check at 1.7 %.

The period comparison that replaced this fit cancels the pattern exactly but not the slot, and with the slots alternating between long and short at doubled loads it scatters about as much as the fit did. The note on lane settling at the slow corner gives its figures. The doubled-wire lanes now compare twins four periods apart, which share the slot as well, and the slow doubled lane passes its check with that comparison (same note).

## Runs

| Run | Where | Circuits | CPU |
|---|---|---|---|
| base2x | lane, slow, doubled loads, codes as above | as committed | about 20 CPU minutes |
| eye model runs | `benches/eyemodel.py` at slow, leaf cells from a scratch netlist through SIGNOFF_NETLIST | as committed, one block's wire loads doubled | 75 to 80 CPU s each |

The eye model reads its leaf cells through SIGNOFF_NETLIST, so a scratch copy of a leaf cell needs no change to the tree. The phases, the mux outputs and the driver level are declared in the model's own path deck and in circuits/driver.sp and circuits/txslice.sp, which it reads from the tree, so the rows for the mux outputs and the phases ran from a scratch copy of the benches.
