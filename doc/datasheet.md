# Llavo datasheet

Llavo is a 25 Gb/s NRZ quarter-rate CML transmitter slice on ASAP7 at 0.7 V, pre-layout. Each figure on this page says where it comes from: schematic (ngspice on the hand-written transistor netlists, estimated wire loads of 0.15 fF a net, no layout) or model (the real-number SystemVerilog model around the real logic, with parameters from block runs at the same corner). No figure comes from a layout. A transient of a few hundred bits proves no low error rate, so each lane figure gives the number of bits compared, and an error rate from the model is an estimate with the noise and jitter it assumes.

## Operating conditions

| Corner | Process | vdd | Temperature | R and C spread |
|---|---|---|---|---|
| typical | TT | 0.70 V | 25 C | 1.0 |
| slow | SS | 0.665 V | 105 C | 1.2 |
| fast | FF | 0.735 V | 0 C | 0.8 |

The bench drives four 6.25 GHz phases from 0.7 V sources through 50 ohm with 15 ps edges. They carry the specification's clock errors: the I pair +8 ps of high time and the Q pair -8 ps, each symmetric about its pair's centre, and a quadrature error of +0.5 ps on the Q pair's centre. The clocks bench also runs I -8 ps and Q 0 ps. The trim codes, the segment enables and the tail code are the ones that the logic finds on the model at the same corner. The channel is the project's RLGC model, 14.0 dB at 12.5 GHz, with 200 fF pads at each end and the bench receiver's 100 ohm.

## Clocking and training

Bench `clocks` (schematic clock path with the slice's loads and the detectors on the phases, codes from the logic on the model) and bench `model` (model). Each run characterises the trims at its own clock errors in two passes (dcc codes 0, 32 and 63 with qtrim 0 and 63, then every dcc code within two of the model's first codes and the first qtrim code at the first dcc codes) and runs the logic on the model with the detectors' 3 sigma offsets (13.0 mV) set against the correction.

UI spread after correction (ps, schematic) with the logic's codes (dcc I, dcc Q, qtrim Q), and before correction (all codes at 32):

| Case (I, Q duty error) | slow | typical | fast | Limit |
|---|---|---|---|---|
| +8, -8 ps | 0.83 (7, 57, 30), before 21.5 | 1.02 (13, 52, 29), before 18.0 | 1.07 (15, 49, 30), before 16.8 | 2 ps |
| +8, +8 ps | 0.53 (7, 7, 27), before 21.5 | 0.50 (13, 13, 26), before 18.0 | 0.66 (15, 15, 27), before 17.0 | 2 ps |
| -8, -8 ps | 0.81 (57, 57, 30), before 21.5 | 1.21 (52, 52, 30), before 17.8 | 1.09 (49, 49, 30), before 16.6 | 2 ps |
| -8, +8 ps | 0.63 (57, 7, 27), before 21.4 | 0.96 (52, 13, 27), before 17.9 | 0.96 (49, 15, 27), before 16.7 | 2 ps |

All twelve cases are from the clean-clone CI run of commit 6c9d4b8. The widths are averaged over eight periods, from the fine pass's window at the first-pass codes where the logic kept them (seven cases) and from a deck of their own otherwise. The model's own spread at the same codes agrees with the transistors within 0.006 ps in every case, since its Q delay at the first-pass codes is a measured one (doc/notes/trim-passes.md). At fast the trim decks now start from their operating point, and two spreads read up to 0.04 ps more than in the run of bcfee44, whose widths decks there had started from zero (doc/notes/clockchar-fast-operating-point.md).

The UI widths before and after correction are plotted in doc/plots/ui_widths.png (made by `benches/plot_ui_widths.py` from the printed figures of the clocks runs of the clean-clone CI run of commit 6c9d4b8: I +8, Q -8 ps at each corner and I -8, Q -8 ps at typical). The training trace of the model at typical is in doc/plots/training_trace.png (made by `benches/plot_training.py` from the parameter file of the typical lane run, with the same offsets).

| Model figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Cold bring-up, reset release to ready | 780 word clocks | 697 word clocks | 631 word clocks | 4096 |
| Duty error of 30 ps flagged, never locks | yes | yes | yes | flag |
| Transistor detector decisions against the model (chosen code and either side, both swap states) | 0 of 18 disagree | 0 of 18 disagree | 0 of 18 disagree | 0 (project row) |

The model figures are from the model bench in the clean-clone CI run of commit 6c9d4b8 (model, with the detector decisions on transistors).

| Block figure | typical | slow | fast | Target |
|---|---|---|---|---|
| dcc range, plus / minus | 8.01 / 8.27 ps | 8.04 / 8.30 ps | 8.70 / 8.97 ps | 7 ps or more |
| dcc largest step in the sweep (6 + j periods a code) | 0.311 ps | 0.314 ps | 0.330 ps | 0.35 ps or less |
| dcc step across the 31 to 32 carry, settled | 0.253 ps | 0.255 ps | 0.267 ps | |
| qtrim range, plus / minus | 3.32 / 3.58 ps | 3.81 / 4.10 ps | 3.33 / 3.61 ps | about 3 ps (R17 budget 2.3 ps) |
| qtrim largest step | 0.124 ps | 0.133 ps | 0.136 ps | 0.15 ps or less |
| Duty detector gain | 9.50 mV/ps | 8.91 mV/ps | 10.18 mV/ps | 8.3 mV/ps at slow |
| Quadrature detector gain | 19.99 mV/ps | 20.15 mV/ps | 21.27 mV/ps | 16.6 mV/ps at slow |
| Detector RC poles (duty) | 0.76, 1.36 ns | 1.07, 1.97 ns | 0.50, 0.90 ns | two near 1 ns |
| StrongARM 4 sigma offset, 20 seeds | 24.3 mV | 26.1 mV | not run | 30 mV or less |

The dcc and qtrim figures come from the clock-path sweep (`make clockpath`, doc/notes/clock-path.md; the dcc range and largest step from its rerun with 6 + j periods a code, the other rows from the first sweep), the detector figures from `benches/detectors.py` (doc/notes/detectors.md), all schematic.

## Transmitter timing

The lane prints the four UI widths at the phase drivers and at the pad (mean crossing time of each slot's transitions). Typical, codes from the logic (dcc I 13, dcc Q 52, qtrim Q 29), schematic, lane bench in the clean-clone CI run of commit 6c9d4b8:

| Width | w0 | w1 | w2 | w3 | Spread |
|---|---|---|---|---|---|
| At the phase drivers | 39.88 ps | 40.15 ps | 40.49 ps | 39.48 ps | 1.02 ps |
| At the pad | 39.68 ps | 40.41 ps | 40.52 ps | 39.38 ps | 1.14 ps |

Latency from the capture edge of the first word to the far-end sampler is 58 UI at typical.

## Eye

Bench `lane`: PRBS7 from the RTL (rtl/prbs.sv through d_cosim on the transistor ckdiv4), every block of the data path as transistors, far-end differential at the sampler input. 80 settling bits, then the compared bits. The lane fails unless the driver current over the first and last quarters of the compared window agrees within 1 %, and the far-end levels of the 1s and of the 0s, each sample against its twin a PRBS7 period later with the change of slot fitted out and the drift scaled to the span between the quarters' centres, move by less than 1 %.

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Codes from the logic (dcc I, dcc Q, qtrim Q) | 7, 57, 30 | 13, 52, 29 | 15, 49, 30 | |
| Errors / bits compared | 0 / 259 | 0 / 260 | 0 / 256 | 0 errors, 254 bits or more |
| Eye height | 49.6 mV | 71.8 mV | 79.1 mV | 30 mV at slow |
| Eye width | 0.87 UI | 0.88 UI | 0.87 UI | 0.45 UI at slow |
| Energy per bit | 0.294 pJ/bit | 0.338 pJ/bit | 0.400 pJ/bit | 1.0 pJ/bit at typical (stretch 0.6) |
| Model's eye height (model) | 52.0 mV | 71.6 mV | 79.0 mV | |
| Model against transistors | +4.8 % | -0.4 % | -0.1 % | 20 % |
| Settling: driver current, 1s, 0s | -0.23, 0.51, 0.22 % | -0.18, 0.28, 0.14 % | -0.53, 0.47, 0.22 % | 1 % |
| UI spread at the phase drivers | 0.82 ps | 1.02 ps | 1.04 ps | |
| Monitor power in the lane | 0.19 mW | 0.22 mW | 0.27 mW | |

Every column is from the clean-clone CI run of commit 6c9d4b8, schematic with the logic's codes, and every transistor figure in it is the same as in the run of bcfee44. The bench's phases are sums of cosines of 25 ps trapezoids; the fast lane runs at a 1.5 ps maximum step, slow and typical at 2 ps (doc/notes/lane-cost-and-settling.md).

With every wire load doubled, from the CI run of bcfee44 at slow, the CI run of 6c9d4b8 at typical (the same figures as in the run of bcfee44) and `make wires CORNER=fast` on commit 4b6a588:

| Figure | slow | typical | fast |
|---|---|---|---|
| Eye height, drawn and doubled | 49.6, 33.0 mV | 71.8, 71.0 mV | 79.1, 80.0 mV |
| Eye width, drawn and doubled | 0.87, 0.68 UI | 0.88, 0.88 UI | 0.87, 0.87 UI |
| Energy, drawn and doubled | 0.294, 0.297 pJ/bit | 0.338, 0.341 pJ/bit | 0.400, 0.401 pJ/bit |

The fast column's doubled figures are from before the lane's phase sources became sums of cosines and before the dcc's series switches. The slow run with doubled loads failed the lane's settling check in both CI runs (1s 1.59 %, 0s 1.64 % against 1 %), so signoff took no figure from it and the stretch rows at slow are unmeasured; its figures are read from the run's data (`benches/lane.py --measure-only`, doc/notes/doubled-wires.md).

The model's far-end eye uses the lane's own eye definitions on a waveform built from characterised responses of the transistor data path and channel (doc/notes/eye-model.md). Its path run carries no monitor on the pads (about 4 fF a pad, 2 % of the pad capacitance). With the voltage noise at the sampler (0.32 mV rms at typical, 0.27 mV at slow, from .noise runs) and an upper estimate of the phase drivers' random jitter (0.57 ps rms at typical, 0.60 ps at slow, and 0.44 ps at fast from a run of the jitter deck alone, all from .noise runs), the model's eye at an estimated 1e-12 error rate (2 x 7.03 sigma taken off) was 68.4 mV and 0.74 UI at typical and 36.0 mV and 0.59 UI at slow, in eye-model runs before the pre-driver and mux changes. These are estimates from the model, and no bathtub is drawn yet.

The eye at typical is plotted in doc/plots/eye_far_typical.png (from the first lane, with ideal clocks, not rerun), and the slow eye at the drawn and doubled wire loads in doc/plots/eye_slow_wires.png.

## Driver

Bench `driver`: 24 segments with the real pre-drivers into 200 fF pads and 100 ohm, no channel, schematic. De-emphasis is taken from the settled levels of the states cursor 1 with post-cursor 0 and cursor 1 with post-cursor 1.

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Swing, all segments on cursor, code 25 | 405.8 mVppd | 398.2 mVppd | 383.2 mVppd | 300 mVppd at slow |
| Largest de-emphasis (16/8/0) | 9.42 dB | 9.50 dB | 9.52 dB | 8 dB at slow |
| Largest step between settings | 1.14 dB | 1.16 dB | 1.16 dB | 2 dB at slow |
| Driver power | 5.07 mW | 5.65 mW | 6.42 mW | |

Slow is from the sign-off run, typical and fast from `benches/driver.py` at those corners.

## Serialiser

Bench `serialiser`: div and ser16to4 with two mux4 and two pre-drivers as their load, 144 bits, schematic.

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Bits out of order | 0 | 0 | 0 | 0 |
| Post-cursor bits not equal to the previous cursor bit | 0 | 0 | 0 | 0 |
| Smallest retime margin | 47.0 ps | 48.4 ps | 45.8 ps | 25 ps (project row) |

## Pad monitor

The monitor reads the pads through swap gates, a resistive level shift and the shared StrongARM. Each pad passes a transmission gate (monswap) and a 2.7k series resistor to the sa input, which a 2k resistor pulls to vdd. A 7-bit current-steering DAC (mondac) sinks 128 units of 0.83 uA between the two sa inputs through one cascode a side, so a code moves the threshold by about 5 mV at the pads at typical. The monitor clock (monclk) selects phase ph and phase ph + 1 and blends them 4 to 3, so the sa decides once per 160 ps in the middle of slot ph at the pad. The deserialiser (mondes) shifts four decisions and loads mon[3:0] on the monitor clock once every four, at the edge furthest from rising ckdiv4 for the chosen ph. The scan (tscan in the logic) places each swap state's edge midway between its last clean code and its first hit, and takes the midpoint of the two states, which cancels the sa's offset.

| Port | Function |
|---|---|
| padp, padn | txp, txn |
| swap | exchanges the pads ahead of the DAC |
| thr[6:0] | threshold code, 64 is zero, offset binary |
| ph[1:0] | slot sampled |
| ck0..ck270 | the slice's corrected phases p0..p270 |
| ckdiv4, rstn | alignment of the load edge, reset |
| iref | 25 uA reference |
| mon[3:0] | four decisions 4 UI apart, mon[0] the earliest, each held 640 ps |

Bench `monitor`, schematic, nominal monclk and mondes, 20 fixed mismatch seeds on every swap, DAC and sa device (sigma_vt = 30 mV / sqrt(fins), resistors ideal):

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Residual offset after swap averaging, worst of 20 seeds at -160, 0 and +160 mV | 3.87 mV | 2.87 mV | 3.00 mV | 6 mV |
| Residual offset, rms | 1.49 mV | 1.31 mV | 1.36 mV | |
| sa offset at the pads before swap averaging, sigma | 26.1 mV | 29.4 mV | 35.9 mV | |
| DAC step, mean | 6.11 mV | 5.39 mV | 4.36 mV | |
| DAC range | -390.6 to +385.7 mV | -345.2 to +339.6 mV | -279.7 to +273.8 mV | +-320 mV |
| Sampling instant after the rising edge of phase ph | 55.5 ps | 45.1 ps | 38.2 ps | |
| Mux-to-pad delay, mean over the pad crossings | 29.2 ps | 24.4 ps | 20.4 ps | |
| Sampling instant against the middle of the pad UI | +6.25 ps | +0.75 ps | -2.25 ps | 10 ps (project row) |
| Capture margin of mon[3:0] against rising ckdiv4, worst of four ph | 220.6 ps | 229.6 ps | 238.2 ps | 200 ps (project row) |
| Front-end power | 0.113 mW | 0.126 mW | 0.143 mW | 0.1 mW for the monitor (plan) |

The figures are from the clean-clone CI run of commit 6c9d4b8 (notes monitor-front-end.md and monitor-clock.md). The nominal levels behind the offset check are decided at the level and end codes (0, 34, 64, 94 and 127), and each seed searches its five other flips near its own offset at code 64. The DAC step follows rfactor, since it is a resistor times a current mirrored from the ideal reference, so the scan converts codes through the levels characterised at the corner. In the lane the whole monitor draws about 0.22 mW (0.009 pJ/bit), over the 0.1 mW planned, because a 5 ps pole at the sa input asks for about 1.5k there and a 5 mV step from that resistance sets the DAC current.

### Scan on the model

Bench `model`: the real tscan scans slot 0 of the model's pad, built from the pad's own step responses in a path run at the codes the logic chose, with the DAC levels, offset and sampling instant characterised at the corner (model).

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Pad eye at the monitor's instant, model | 131.1 mV | 135.2 mV | 127.4 mV | |
| Scan's eye | 133.1 mV | 133.6 mV | 128.3 mV | |
| Scan against pad | 1.5 % | 1.2 % | 0.7 % | 20 % |

These are from the clean-clone CI run of commit 6c9d4b8 (model), with the sampling instant characterised at phase setting 0, which the scan runs. With each swap state's edge midway between its last clean code and its first hit, the scan reads within about half a step of the pad eye, where the first-hit codes alone read about one step wide (4.0 to 4.7 % in the sign-off run of d6efab0).

### Scan replay on transistors

Bench `lane`: the lane records the pads and phases with the monitor on the pads deciding at code 64, then drives the transistor front end (monswap, mondac, monclk, sa) with each recorded pad through 25 ohm and the recorded phases, at ph 0. Each swap state searches the first-hit code of each edge over the UIs of slot 0 in the compared window, and its edge lies midway between that code and the last clean one, as tscan places it. The measured edge E is the lowest 1 and the highest 0 of the recorded pad at the monitor's own instants, and a miss is a scan edge more than 8.5 mV from E.

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Upper edge: scan, pad | 69.69 mV, 62.56 mV | 66.80 mV, 63.57 mV | 62.05 mV, 60.08 mV | |
| Lower edge: scan, pad | -60.53 mV, -62.98 mV | -61.24 mV, -61.82 mV | -57.79 mV, -59.96 mV | |
| First-hit codes, upper and lower (swap 0, swap 1) | 76, 52 and 53, 74 | 77, 51 and 52, 76 | 79, 49 and 50, 78 | |
| Edges missed | 0 | 0 | 0 | 0 |
| Replay CPU, with its own monitor levels | 251 s | 290 s | 429 s | |

The scan's upper edge lies 7.1 mV outside the pad's at slow, against the 8.5 mV that the row allows. The columns are from the clean-clone CI run of commit 6c9d4b8 (schematic, doc/notes/scan-replay.md), with the same codes and edges as the run of bcfee44. The replay judged 11 codes at slow, 9 at typical and 10 at fast, each in two rounds, and the slow replay ran at 3 ps (doc/notes/replay-and-check-cost.md). Its sampling instant is taken beside the lane deck at phase setting 0, outside these figures.

## Power

Measured by block in the lane at typical from the slice's separate supplies (schematic), against the budget worked out from the netlists' sizes, bias currents and switched capacitance (`make budget`, doc/notes/power-budget.md):

| Part | Lane, typical | Budget | Planned |
|---|---|---|---|
| Clock path: dccs, qtrims, phase drivers and their loads | 0.71 mW | 0.78 mW | 2.15 mW |
| Divider and serialiser | 0.17 mW | 0.15 mW | 0.65 mW |
| Muxes | 0.03 mW | 0.06 mW | 0.8 mW |
| Pre-drivers | 1.58 mW | 2.59 mW | 2.0 mW |
| Driver with loads and tail DAC | 5.62 mW | 5.34 mW | 5.75 mW |
| Detectors | 0.07 mW | 0.08 mW | 0.2 mW |
| Pad monitor | 0.22 mW | 0.27 mW | 0.1 mW, counted in the line above |
| Whole slice | 8.41 mW, 0.336 pJ/bit | 9.26 mW, 0.370 pJ/bit | 11.55 mW, 0.46 pJ/bit |

The lane column is from the sign-off run of this tree. The budget's pre-driver figure is high because its tail runs near triode, which the mirror ratio cannot see.

## Bench CPU time

CPU seconds of each bench run as the bench printed them (its own process and its children) in the clean-clone CI run of commit 9935f0d on 8 cores, with every bench side by side and nothing else on the machine. No bench reads another bench's results or an earlier run's. The whole of CI took 56.2 minutes: set-up and tests 1.6, the sign-off stage 49.8 and the planted fault 4.8. The budgets are the architecture's. Every figure elsewhere on this page that names the run of 6c9d4b8 came out the same in this run.

| Bench | Runs | CPU a run | Wall a run | CPU budget a run | Largest parts |
|---|---|---|---|---|---|
| lane | 3 corners, and 2 with doubled wire loads | 1905 s (slow), 2026 s (typical), 2655 s (fast, 1.5 ps deck), 1611 s (typical, doubled loads) | 29.5 to 38.4 min; 23.6 and 25.2 min doubled | 40 CPU min | lane deck with the model eye and the monitor's instant beside it, scan replay, training |
| clocks | 12 | 279 to 474 s | 4.7 to 8.2 min | 5 CPU min | coarse and fine passes, and the UI widths deck in the cases that need it |
| model | 3 | 520 s (slow), 557 s (typical), 541 s (fast) | 9.6 to 10.1 min | 5 CPU min | training, scan with its monitor levels, detector check |
| monitor | 3 | 501 to 529 s | 8.4 to 8.9 min | 5 CPU min | 20 mismatch seeds, capture margins, sampling instant at four phase settings |
| serialiser | 3, and 3 for the planted fault | 205 to 223 s; 262 to 284 s with the fault | 3.7 to 4.4 min | 5 CPU min | |
| driver | 1 | 95 s | 1.8 min | 3 CPU min | |
| logic | 1 | 68 s | 1.1 min | 2 CPU min | |

The benches printed 288 CPU minutes with the fault; the slow doubled-wire lane, which failed its settling check after its whole deck, printed none and adds about 27. The run cost about 315 CPU minutes against the 360 budgeted, and no run took more than 40 minutes. The clocks, model and monitor benches cost more than their budget a run (signoff/pending). In the CI run of 6c9d4b8, with the same benches but for one change that left the fine pass's segments as they were, the same decks cost 5 to 20 % more CPU: about 346 CPU minutes, 65.6 minutes for the whole of CI and 41.1 minutes for the fast lane. The levers, their side-by-side figures and the order in which signoff starts the runs are in doc/notes/ci-time.md.

## Crossed corners

Each block's short bench ran once outside CI at four crossings that the specification's ranges allow (`make crossings`, doc/notes/crossed-corners.md). The driver, serialiser and qtrim hold their rows at all four. The dcc misses its range at ss with R and C at 0.8 (5.1 ps) and at ff, 105 C, 0.665 V (6.5 ps), and its step at ff with R and C at 1.2 (0.62 ps), because its ramp capacitor follows cfactor while its leg current does not. The quadrature detector's bench misses its own settling check at ff with R and C at 1.2. These stand in signoff/pending.
