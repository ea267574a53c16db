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

Bench `clocks` (schematic clock path with the slice's loads and the detectors on the phases, codes from the logic on the model) and bench `model` (model). Each run characterises the trims at its own clock errors in two passes (dcc codes 0, 32 and 63 with qtrim 0 and 63, then every dcc code within two of the model's first codes and the first qtrim code at the first dcc codes) and runs the logic on the model with 3 sigma of the sa input pair's offset alone (13.0 mV) set against the correction.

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
| dcc range, plus / minus | 7.05 / 7.29 ps | 6.37 / 6.59 ps, misses | 7.78 / 8.06 ps | 7 ps or more |
| dcc largest step | 0.310 ps | 0.262 ps | 0.399 ps (0.369 ps with the end codes held nine periods), misses | 0.35 ps or less |
| qtrim range, plus / minus | 3.32 / 3.58 ps | 3.81 / 4.10 ps | 3.33 / 3.61 ps | about 3 ps (R17 budget 2.3 ps) |
| qtrim largest step | 0.124 ps | 0.133 ps | 0.136 ps | 0.15 ps or less |
| Duty detector gain | 9.50 mV/ps | 8.91 mV/ps | 10.18 mV/ps | 8.3 mV/ps at slow |
| Quadrature detector gain | 19.99 mV/ps | 20.15 mV/ps | 21.27 mV/ps | 16.6 mV/ps at slow |
| Detector RC poles (duty) | 0.76, 1.36 ns | 1.07, 1.97 ns | 0.50, 0.90 ns | two near 1 ns |
| StrongARM 4 sigma offset, 20 seeds | 24.3 mV | 26.1 mV | not run | 30 mV or less |

The dcc figures are those of the shipped dcc with series-switched trim groups (doc/notes/clock-path.md): at typical from the whole clock-path sweep (`SIGNOFF_CORNER=typical python3 benches/clockpath.py`, run folder build/signoff/dcc-clockpath-typical), at slow and fast from short stepped decks at codes 32, 31, 0, 1, 63 and 62 (run folders build/signoff/dcc-ends-slow and build/signoff/dcc-ends-fast), which give the range and the end steps but not every step. The qtrim figures come from the first clock-path sweep (`make clockpath`), the detector figures from `benches/detectors.py` (doc/notes/detectors.md), all schematic.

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
| Eye height | 49.7 mV | 71.9 mV | 77.4 mV | 30 mV at slow |
| Eye width | 0.87 UI | 0.88 UI | 0.87 UI | 0.45 UI at slow |
| Energy per bit | 0.303 pJ/bit | 0.341 pJ/bit | 0.396 pJ/bit | 1.0 pJ/bit at typical (stretch 0.6) |
| Model's eye height (model) | 52.1 mV | 71.5 mV | 77.1 mV | |
| Model against transistors | +4.7 % | -0.4 % | -0.3 % | 20 % |
| Settling: driver current, 1s, 0s | -0.49, 0.68, 0.27 % | -0.30, 0.30, 0.35 % | -0.68, 0.48, 0.38 % | 1 % |
| UI spread at the phase drivers | 0.82 ps | 1.02 ps | 1.04 ps | |
| Monitor power in the lane | 0.18 mW | 0.21 mW | 0.26 mW | |

Every column is from the clean-clone CI run of commit 55d158f, schematic with the logic's codes. Against the run of 6c9d4b8 the tail DAC sized for matching and the monitor's new DAC reference moved the eye by +0.1 mV at slow and typical and by -1.7 mV at fast, and the energy by +0.009, +0.003 and -0.004 pJ/bit. The bench's phases are sums of cosines of 25 ps trapezoids; the fast lane runs at a 1.5 ps maximum step, slow and typical at 2 ps (doc/notes/lane-cost-and-settling.md).

With every wire load doubled, from the clean-clone CI run of commit 8bcc6cc at slow and typical and the lane bench at fast on commit f2ada18:

| Figure | slow | typical | fast |
|---|---|---|---|
| Eye height, drawn and doubled | 49.7, 31.5 mV | 71.9, 71.0 mV | 77.4, 76.9 mV |
| Eye width, drawn and doubled | 0.87, 0.65 UI | 0.88, 0.88 UI | 0.87, 0.86 UI |
| Energy, drawn and doubled | 0.303, 0.306 pJ/bit | 0.341, 0.343 pJ/bit | 0.396, 0.398 pJ/bit |
| Errors / bits, doubled | 0 / 640 | 0 / 640 | 0 / 637 |

The doubled-wire lanes compare 640 bits and check their far-end settling on twins four PRBS7 periods (508 UI) apart, which share slot and bits. With doubled loads the pad's slots alternate long and short, so a twin one period later lands in another kind of slot, and that comparison scatters by about 1 to 2 % at slow over a 259-bit window (doc/notes/lane-slow-settling.md, doc/notes/doubled-wires.md). The slow doubled lane passes the four-period check (1s 0.50 %, 0s 0.22 %), so signoff measures both stretch rows, and the eye meets its 30 mV by 1.5 mV. Over the first 259 bits of the same run it reads 32.8 mV and 0.67 UI, so the longer window, which shows every bit of the pattern in every slot, costs about 1.3 mV.

The model's far-end eye uses the lane's own eye definitions on a waveform built from characterised responses of the transistor data path and channel (doc/notes/eye-model.md). Its path run carries no monitor on the pads (about 4 fF a pad, 2 % of the pad capacitance). With the voltage noise at the sampler (0.32 mV rms at typical, 0.27 mV at slow, from .noise runs) and an upper estimate of the phase drivers' random jitter (0.57 ps rms at typical, 0.60 ps at slow, and 0.44 ps at fast from a run of the jitter deck alone, all from .noise runs), the model's eye at an estimated 1e-12 error rate (2 x 7.03 sigma taken off) was 68.4 mV and 0.74 UI at typical and 36.0 mV and 0.59 UI at slow, in eye-model runs before the pre-driver and mux changes. These are estimates from the model, and no bathtub is drawn yet.

The eye at typical is plotted in doc/plots/eye_far_typical.png (from the first lane, with ideal clocks, not rerun), and the slow eye at the drawn and doubled wire loads in doc/plots/eye_slow_wires.png.

## Driver

Bench `driver`: 24 segments with the real pre-drivers into 200 fF pads and 100 ohm, no channel, schematic. De-emphasis is taken from the settled levels of the states cursor 1 with post-cursor 0 and cursor 1 with post-cursor 1.

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Swing, all segments on cursor, code 25 | 414.9 mVppd | 397.9 mVppd | not rerun | 300 mVppd at slow |
| Largest de-emphasis (16/8/0) | 9.41 dB | 9.50 dB | not rerun | 8 dB at slow |
| Largest step between settings | 1.14 dB | 1.16 dB | not rerun | 2 dB at slow |
| Driver power | 5.28 mW | 5.74 mW | not rerun | |

Slow is from the sign-off run, typical from the driver bench at typical on commit 9905225, both with the tail DAC sized for matching (note taildac-matching.md). The fast column of the earlier DAC (383.2 mVppd, 9.52 and 1.16 dB, 6.42 mW) was not rerun. The new DAC draws 0.13 mA more at typical, its own bias, while each segment's tail current stays within 0.1 % of the earlier DAC's.

### Swing under mismatch

Bench `mismatch`: the driver's operating point with all segments on cursor at code 25, in both data polarities, on 20 fixed seeds (numpy default_rng seeds 1 to 20). Every device of the tail DAC, its replica and the 24 segments carries its own threshold offset, drawn with sigma_vt = 30 mV / sqrt(nfin x m), and each segment instance has its own draw. Schematic.

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Nominal swing | 415.1 mVppd | 397.8 mVppd | 372.4 mVppd | |
| Worst seed | 389.0 mVppd (seed 20) | 340.9 mVppd (seed 20) | 305.9 mVppd (seed 20) | 300 mVppd at slow |
| Spread over the seeds, highest less lowest | 46.4 mV | 110.4 mV | 134.1 mV | |
| Standard deviation over the seeds | 12.1 mV | 27.9 mV | 34.1 mV | |
| Earlier DAC, worst seed | 146.1 mVppd (seed 13) | 91.4 mVppd (seed 13) | no operating point on seed 9 | |

The figures are from the mismatch bench on commit 9905225 (`signoff sim signoff/llavo.toml mismatch --corner X`). The earlier DAC's row is the same bench on the DAC of commit df82151. Seeds 13 and 3 are the draws on which the earlier 2-fin mirror failed. At typical and fast the replica tail sets most of the spread, since the segment tails run at a higher gm/Id there (note taildac-matching.md).

## Serialiser

Bench `serialiser`: div and ser16to4 with two mux4 and two pre-drivers as their load, 144 bits, schematic.

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Bits out of order | 0 | 0 | 0 | 0 |
| Post-cursor bits not equal to the previous cursor bit | 0 | 0 | 0 | 0 |
| Smallest retime margin | 47.0 ps | 48.4 ps | 45.8 ps | 25 ps (project row) |

## Pad monitor

The monitor reads the pads through swap gates, a resistive level shift and the shared StrongARM. Each pad passes a transmission gate (monswap) and a 2.7k series resistor to the sa input, which a 2k resistor pulls to vdd. A 7-bit current-steering DAC (mondac) sinks 128 units of 0.87 uA between the two sa inputs through one cascode a side, so a code moves the threshold by about 5.5 mV at the pads. The unit is 1/30 of the current that a small loop forces through a resistor of the same kind as the level shift's, with 0.37 vdd across it, so the step follows vdd and not rfactor. The monitor clock (monclk) selects phase ph and phase ph + 1 and blends them 4 to 3, so the sa decides once per 160 ps in the middle of slot ph at the pad. The deserialiser (mondes) takes each decision through a latch that is open while the monitor clock is low, shifts four decisions and loads mon[3:0] on the monitor clock once every four, through a load select that its counter decodes a cycle ahead and registers, at the edge furthest from rising ckdiv4 for the chosen ph. The scan (tscan in the logic) places each swap state's edge midway between its last clean code and its first hit, and takes the midpoint of the two states, which cancels the sa's offset.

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

Bench `monitor`, schematic, 20 fixed mismatch seeds on every swap, DAC, sa, monclk and mondes device (sigma_vt = 30 mV / sqrt(fins), resistors ideal). The sampling instant and the capture margin are the worst over the nominal devices and every seed:

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Residual offset after swap averaging, worst of 20 seeds at -160, 0 and +160 mV | 3.25 mV | 3.00 mV | 3.12 mV | 6 mV |
| Residual offset, rms | 1.08 mV | 1.13 mV | 1.24 mV | |
| sa offset at the pads before swap averaging, sigma | 21.9 mV | 23.9 mV | 27.2 mV | |
| DAC step, mean | 5.41 mV | 5.59 mV | 5.77 mV | |
| DAC range | -345.9 to +341.5 mV | -357.5 to +351.9 mV | -369.5 to +363.2 mV | +-320 mV |
| Sampling instant after the rising edge of phase ph, pads stepped through the front end, nominal devices | 52.5 ps | 42.6 ps | 36.1 ps | |
| Mux-to-pad delay, mean over the pad crossings | 29.3 ps | 24.4 ps | 20.3 ps | |
| Sampling instant against the middle of the pad UI, nominal devices | +3.25 ps | -1.75 ps | -4.25 ps | |
| Sampling instant against the middle of the pad UI, worst of nominal and 20 seeds (seed) | +7.75 ps (14) | -6.25 ps (19) | -8.75 ps (19) | 10 ps (project row) |
| Capture margin of mon[3:0] against rising ckdiv4, worst of four ph, nominal devices | 218.8 ps | 225.7 ps | 234.8 ps | |
| Capture margin, worst of nominal and 20 seeds (seed) | 207.5 ps (14) | 216.9 ps (14) | 227.6 ps (14) | 200 ps (project row) |
| Front-end power | 0.118 mW | 0.148 mW | 0.195 mW | 0.1 mW for the monitor (plan) |

The offset, DAC and power figures are from runs of the monitor bench on the circuits of commit 55d158f, and the timing figures from the monitor bench on commit 112403e at slow and typical and f640f71 at fast, which gave the same offset and DAC figures. The clean-clone CI run of commit 8bcc6cc gave the same offset, DAC, instant and margin figures at every corner (`signoff sim signoff/llavo.toml monitor --corner X`, notes monitor-dac-reach.md, monitor-front-end.md, monitor-clock.md and monitor-timing-mismatch.md). The nominal levels behind the offset check are decided at the level and end codes (0, 34, 64, 94 and 127), and each seed searches its five other flips near its own offset at code 64. The scan converts codes through the levels characterised at the corner. The step moves by -4.5 and +4.6 % with vdd at -5 and +5 %, and by -2.2 to +2.9 % with rfactor from 1.2 to 0.8 (static operating points, note monitor-dac-reach.md), where the earlier DAC moved by 16 %. The DAC's loop raised the front end's power from 0.126 to 0.148 mW at typical. In the lane the whole monitor draws more than the 0.1 mW planned, because a 5 ps pole at the sa input asks for about 1.5k there and a 5.5 mV step from that resistance sets the DAC current.

The sampling instant moved 2.5 to 3.0 ps later against the sweep that stepped the sa inputs directly, the delay of the swap gates and the level shift. Every seed's monclk and mondes devices are offset and timed in the bench's own run, and every seed keeps the deserialiser's words in order at every ph and corner. Before the load select was registered, the load pulse came too late at slow, and with the first stage on the rising clk edge 6 of 20 seeds put their words out of order there. The seeds' instants spread over 5.75, 9.5 and 7.5 ps at slow, typical and fast, mostly with their clk (note monitor-timing-mismatch.md). The capture runs change their stand-in for the sa's output at the sa's own delay, which the instant sweep measures (outp rises 37.6 ps and falls 28.0 ps after clk at slow on nominal devices).

### Scan on the model

Bench `model`: the real tscan scans slot 0 of the model's pad, built from the pad's own step responses in a path run at the codes the logic chose, with the DAC levels, offset and sampling instant characterised at the corner (model).

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Pad eye at the monitor's instant, model | 140.1 mV | 135.1 mV | 126.0 mV | |
| Scan's eye | 138.4 mV | 135.9 mV | 126.0 mV | |
| Scan against pad | 1.2 % | 0.6 % | 0.03 % | 20 % |

These are from the clean-clone CI run of commit 55d158f (model), with the sampling instant characterised at phase setting 0, which the scan runs, with the pads stepped through the front end. With each swap state's edge midway between its last clean code and its first hit, the scan reads within about half a step of the pad eye, where the first-hit codes alone read about one step wide (4.0 to 4.7 % in the sign-off run of d6efab0).

### Scan replay on transistors

Bench `lane`: the lane records the pads and phases with the monitor on the pads deciding at code 64, then drives the transistor front end (monswap, mondac, monclk, sa) with each recorded pad through 25 ohm and the recorded phases, at ph 0. Each swap state searches the first-hit code of each edge over the UIs of slot 0 in the compared window, and its edge lies midway between that code and the last clean one, as tscan places it. The measured edge E is the lowest 1 and the highest 0 of the recorded pad at the monitor's own instants, and a miss is a scan edge more than 8.5 mV from E.

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Upper edge: scan, pad | 69.31 mV, 69.02 mV | 66.49 mV, 64.69 mV | 60.07 mV, 58.60 mV | |
| Lower edge: scan, pad | -63.69 mV, -65.34 mV | -58.00 mV, -61.26 mV | -54.45 mV, -57.95 mV | |
| First-hit codes, upper and lower (swap 0, swap 1) | 77, 50 and 51, 76 | 76, 51 and 53, 75 | 75, 53 and 54, 74 | |
| Edges missed | 0 | 0 | 0 | 0 |
| Replay CPU, with its own monitor levels | 96 s | 153 s | 156 s | |

The worst edge lies 3.5 mV from the pad's (fast, lower), against the 8.5 mV that the row allows. At slow the upper edge now lies 0.3 mV from the pad's, where it lay 7.1 mV outside with the instant taken at the sa inputs (the run of 6c9d4b8). The columns are from the clean-clone CI run of commit 55d158f (schematic, doc/notes/scan-replay.md). The replay judged 8 codes at slow, 10 at typical and 9 at fast, and the slow replay ran at 3 ps (doc/notes/replay-and-check-cost.md). The same slow lane replayed with the monitor of seed 18, the worst residual offset at slow, is in doc/notes/monitor-timing-mismatch.md. Its sampling instant is taken beside the lane deck at phase setting 0, outside these figures.

## Power

Measured by block in the lane at typical from the slice's separate supplies (schematic), against the budget worked out from the netlists' sizes, bias currents and switched capacitance (`make budget`, doc/notes/power-budget.md):

| Part | Lane, typical | Budget | Planned |
|---|---|---|---|
| Clock path: dccs, qtrims, phase drivers and their loads | 0.75 mW | 0.82 mW | 2.15 mW |
| Divider and serialiser | 0.17 mW | 0.15 mW | 0.65 mW |
| Muxes | 0.03 mW | 0.06 mW | 0.8 mW |
| Pre-drivers | 1.58 mW | 2.59 mW | 2.0 mW |
| Driver with loads and tail DAC | 5.70 mW | 5.43 mW | 5.75 mW |
| Detectors | 0.07 mW | 0.08 mW | 0.2 mW |
| Pad monitor | 0.21 mW | 0.30 mW | 0.1 mW, counted in the line above |
| Whole slice | 8.52 mW, 0.341 pJ/bit | 9.42 mW, 0.377 pJ/bit | 11.55 mW, 0.46 pJ/bit |

The lane column is from the clean-clone CI run of commit 55d158f. The budget's pre-driver figure is high because its tail runs near triode, which the mirror ratio cannot see.

## Bench CPU time

CPU seconds of each bench run as the bench printed them (its own process and its children) in the clean-clone CI run of commit 8bcc6cc on 8 cores, with every bench side by side and nothing else on the machine. No bench reads another bench's results or an earlier run's. The whole of CI took 53.8 minutes: set-up and tests about 1, the sign-off stage 50.9 and the planted fault 2.1. The budgets are the architecture's, in CPU minutes a run.

| Bench | Runs | CPU a run | CPU budget a run | Largest parts |
|---|---|---|---|---|
| lane | 3 corners, and 2 with doubled wire loads | 1020 s (slow), 1111 s (typical), 1429 s (fast, 1.5 ps deck), 1384 s (slow, doubled loads, 640 bits), 1441 s (typical, doubled loads, 640 bits) | 40 CPU min | lane deck with the model eye and the monitor's instant beside it, scan replay, training |
| clocks | 12 | 140 to 214 s | 5 CPU min | coarse and fine passes, and the UI widths deck in the cases that need it |
| model | 3 | 275 s (slow), 262 s (typical), 313 s (fast) | 5 CPU min | training, scan with its monitor levels, detector check |
| monitor | 3 | 3169 s (slow), 3483 s (typical), 4320 s (fast) | 5 CPU min | timing of 20 seeds with monclk and mondes offset (instant passes and four capture runs each), 20 mismatch seeds' offsets, nominal timing |
| mismatch | 3 | 14 s (slow), 11 s (typical), 13 s (fast) | 8 CPU min, 2 for the driver's part | 20 seeds of the driver's operating point |
| serialiser | 3, and 3 for the planted fault | 132 to 144 s; 115 to 123 s with the fault | 5 CPU min | |
| driver | 1 | 35 s | 3 CPU min | |
| logic | 1 | 32 s | 2 CPU min | |

The benches printed 353 CPU minutes with the fault, against the 360 of the architecture's budget. The monitor takes 183 of them, since it times every seed's monclk and mondes in its own run, and it is the one bench over its budget a run (signoff/pending). Its seeds cost 20 to 30 % more CPU here than in runs of the bench alone (2399, 2719 and 3625 s on commits 112403e and f640f71), because three monitor benches time four seeds each beside the lanes on 8 cores. The kernel's count of a whole run has been about 9 % above the benches' own in earlier runs, so this CI run may well have passed 360 CPU minutes by that count, which was not measured. As in earlier runs, the machine moved the CPU that the same decks take. The levers and the order in which signoff starts the runs are in doc/notes/ci-time.md.

## Crossed corners

Each block's short bench ran once outside CI at four crossings that the specification's ranges allow (`make crossings`, doc/notes/crossed-corners.md). The driver, serialiser and qtrim hold their rows at all four. The dcc figures here are the earlier dcc's, which switched its leg gates between the bias and the rail; they were not rerun on the shipped dcc with series-switched trim groups. The earlier dcc misses its range at ss with R and C at 0.8 (5.1 ps) and at ff, 105 C, 0.665 V (6.5 ps), and its step at ff with R and C at 1.2 (0.62 ps), because its ramp capacitor follows cfactor while its leg current does not. The quadrature detector's bench misses its own settling check at ff with R and C at 1.2. These stand in signoff/pending.
