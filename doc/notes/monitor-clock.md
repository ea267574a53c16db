# Monitor clock and deserialiser

## Design

The monitor clock (monclk) is built from eight tri-state inverters on one node. Phase ph drives an a-side gate and phase ph+1 a b-side gate, and a static one-hot decode of ph enables exactly one of each. Every phase drives one a gate and one b gate whatever ph is, so the four phase loads are equal. The phase sits on the outer devices of each stack, so a disabled gate swings its inner nodes and loads its phase as an enabled one does. Three inverters buffer the node into the sa clock.

The two sides fight while only one of the two phases is high. The clk rise (the sample) is set by the a-side NMOS against the b-side PMOS, and the clk fall by the a-side PMOS against the b-side NMOS. The a side has 4 NMOS fins and 6 PMOS fins, the b side 3 and 3. With 4 PMOS fins on the a side the clock was high for 94 ps of 160 at slow, and the sa did not finish its precharge (see below).

We built no separate replica of the mux-to-pad path. The mux-to-pad delay is only 25 ps at typical, less than the selector, buffer and sa delay, so there is no room for a replica stage. The chain's own delay follows the path instead, though more steeply (see the sampling position below).

| Port | Direction | Function |
|---|---|---|
| ck0, ck90, ck180, ck270 | in | slice phases |
| ph1, ph0 | in | phase setting, static during a scan |
| clk | out | sa clock |

The deserialiser (mondes) shifts din into four flip-flops on rising clk. din is the decision of the previous clk cycle, so it gets a whole period to resolve. A Johnson counter on clk loads the four bits into the output register once every four decisions, with mon0 the earliest. ckdiv4 is sampled on the clk edge that lies furthest from its own edges. That is the falling edge for ph 0 and 1 and the rising edge for ph 2 and 3. The falling-edge sample is taken by a latch that is open while clk is high, and a rising-edge flip-flop retimes it. The first sample that reads ckdiv4 high clears the counter once after reset, and any change of ph clears the aligned flag, so the next marker realigns.

| Port | Direction | Function |
|---|---|---|
| din | in | sa outp |
| clk | in | monclk output |
| ckdiv4 | in | logic clock |
| ph1, ph0 | in | phase setting |
| rstn | in | reset, active low |
| mon3..mon0 | out | four decisions, mon0 the earliest |

## Measurement

`sample_instant` first runs the real path (muxes, pre-drivers, driver, pads and channel) with the lane's codes and 36 PRBS7 bits at a 2 ps maximum step, and takes the time from the 50 % rise of the phase that opens each slot to the pad's zero crossing. It then steps the pads of four monitors, one for each ph, from ideal phases with 15 ps edges (one monitor in the model's scan and the lane's replay, which run the monitor at ph 0). Each monitor is the monitor level without its deserialiser, as the scan replay builds it: swap gates, DAC with its level shift, sa, monclk, the wire loads and the deserialiser's clock buffer as a gate load on clk. Its pads are driven through 25 ohm each (the driver's 50 ohm beside the line) about the lane's pad common mode, with code 64 in swap state 0 and its own 25 uA reference. Each cycle the pad differential steps from 100 mV below to 100 mV above the flip level at code 64 (about 37 mV at the sa inputs) at its own offset from the target. A coarse pass in 3 ps steps of offset (at a 2 ps maximum time step, since it only centres the fine pass) and a fine pass in 0.5 ps steps of offset (at 1 ps) find where the decision flips. The same runs read the sa's precharged nodes (dn, dp, xp, xn) where clk first rises through 10 % of the supply, and check that the clk delay and the DAC bias have settled. The note on monitor timing under mismatch gives the instant before and after the front end was put in the sweep.

The target for every ph is the mean over all pad crossings of the run plus half a UI. The crossings fall into two groups about 2.5 ps apart, depending on the bits before them, and with 36 bits one slot may hold only one group (at typical slot 3 has only the late group and slot 2 only the early one). The slot means therefore spread from 23.7 to 28.5 ps at typical by the pattern, not by the slot. The clock delay itself is equal for the four ph within 0.02 ps. The error against each slot's own mean is still reported as `sample_from_slot_middle_ps`.

`capture_margins` makes one short run for each ph. Each run holds ideal phases, the real monclk, the real mondes and the real divider on ck0, with rstn released at 0.4 ns with a 30 ps ramp as in the lane. rstn is driven stiffly rather than through the lane's 1 kohm, because that node stopped the transient with a time step too small. The runs start from zero with the supply ramped over 100 ps, because the latches have many operating points and the operating point did not converge. They use Gear integration and a 3 ps maximum step (see the open points), and each stops at the ck0 rise that follows the last ckdiv4 rise it reads. In these runs ck180 and ck270 are the complements of ck0 and ck90 taken from controlled sources, because four pulse sources put pairs of breakpoints a rounding error apart. `sample_instant` keeps four pulse sources, because its operating point failed with the controlled sources. The sa is replaced by an ideal CMOS din that carries a known PRBS7 stretch. It changed 83 ps after each rise of phase ph at first, and now changes at the sa's own delay, which the instant sweep measures (note on monitor timing under mismatch, section on din at the sa's own delay). Each run covers 3.46 ns. The words read at the rising ckdiv4 edges from the third one on must match the din stream at exactly one alignment, so a swapped bit order or a slip of one decision fails. The runs also give the time between the clk edge that samples ckdiv4 and the nearest ckdiv4 edge (`marker_gap_ps`). A run counts as settled when clk and ckdiv4 keep their place against the phases within 2 ps over the window.

## Results

Schematic, nominal devices, runs `build/h2/runs/<corner>/sample_instant` and `build/h2/runs/<corner>/capture_margins`, with the sweep still at the sa inputs. All use monclk with 6 PMOS fins on the a side and mondes with the marker latch. The note on monitor timing under mismatch has the instant through the front end and the figures under mismatch.

| Figure | typical | slow | fast |
|---|---|---|---|
| mux_to_pad_ps (mean over crossings) | 25.09 | 29.88 | 21.02 |
| sample_after_phase_ps | 44.34 | 54.63 | 37.77 |
| sample_from_ui_middle_ps | -0.75 | 4.75 | -3.25 |
| sample_from_slot_middle_ps | -4.13 | 5.95 | -6.05 |
| clk_high_ps | 82.44 | 85.13 | 78.74 |
| sa_precharge_short_mv | 2.27 | 14.17 | 5.83 |
| sa_precharge_imbalance_mv | 0.22 | 6.61 | 1.51 |
| CPU seconds, sample_instant | 122 | 132 | 133 |
| capture_margin_ps (worst ph) | 229.5 | 220.2 | 238.5 |
| capture margin ph 0 / 1 / 2 / 3 | 269 / 229 / 272 / 309 | 258 / 220 / 280 / 296 | 279 / 239 / 266 / 306 |
| marker_gap_ps (worst ph) | 49.2 | 54.5 | 45.7 |
| word order | right | right | right |
| CPU seconds, capture_margins | 194 | 205 | 219 |

The sample instant is equal for the four ph, so the worst ph and the mean agree.

## Design failures

With 4 PMOS fins on the a side (schematic, slow, earlier runs in the same folders, since overwritten) the clock was high for 94.0 ps, and at the start of evaluation dn and dp were up to 26.8 mV below the supply and 17.9 mV apart. At typical they were 3.8 mV short and 1.2 mV apart. The capture margin at slow was 104 ps for ph 0 and 66 ps for ph 1, because the marker for these two ph slipped by one decision. The falling-edge sample was then a flip-flop, and its clock-to-q (about 60 ps at typical) left no setup time for the retiming flip-flop in the 66 ps low time. We made the falling-edge sample a latch open while clk is high, so its output is settled before clk falls, and widened the a-side PMOS from 4 to 6 fins. That shortens the high time to 85 ps at slow and moves the clk rise 1.9 ps later, which also centres the three corners better (before the change the sample error was -2.75 ps at typical and +2.75 ps at slow).

## Sampling position

The sample instant moves by +10.3 ps from typical to slow and by -6.6 ps to fast, while the path moves by +4.8 ps and -4.1 ps. The sample error therefore spans 8 ps over the corners (-3.25 ps at fast to +4.75 ps at slow). The spread comes from a CMOS clock chain set against a CML path, and the interpolation weights only shift all corners together. With the 6-fin PMOS the three corners lie within +-5 ps, with 0.25 ps to spare at slow. The per-slot figure adds the pattern spread of the slot means of the 36-bit run and reaches -6.05 ps at fast and +5.95 ps at slow.

## Open points

- At slow the sa's dn and dp still start evaluation 14 mV below the supply and 6.6 mV apart, so a small memory of the last decision may remain. Its effect on the threshold has not been measured.
- `capture_margins` costs 194 to 219 CPU seconds at a corner and `sample_instant` about 130, against the 60 seconds aimed at. With a 5 ps maximum step the capture cost 113 to 140 seconds, but the transient stopped with a time step too small near ck0 edges in some runs (ph 0 at 0.985 ns and ph 2 at 1.065 ns, typical), with either integration method. A 2 ps step with Gear integration completed. A 3 ps step moved the capture margins by 0.6 ps at most against 2 ps at the three corners and cost less, while a 4 ps step cost more than 3 ps and moved a margin by 0.9 ps, so the runs use 3 ps. The cost is ruled by the device count of mondes and monclk, since the phase edges hold the time step near 2.5 ps.
- The capture runs use stiff ideal phases, so the four phases see no loading from monclk. In the slice each phase carries one monclk load.
