# Far-end eye model

The model's far-end eye is built from responses that the bench measures at its own corner, in the same run, before it runs the model. The driver is described by the differential current it sends into the pad network, and the channel by the far-end voltage that one picosecond of that current produces. Both are superposed in real-number SystemVerilog around the logic's own PRBS7 generator, and the far end is measured with the lane's eye definitions (`lanemeas.lane`).

## Split between driver and channel

The driver's output node is shared by its 50 ohm load, the pad and the line. We take the driver's current as everything that those three take beyond the current from vdd, which drops out of the difference:

i = (v(txp) - v(txn)) / R + C d(v(txp) - v(txn))/dt + (i_line,p - i_line,n)

with R = 50 ohm x rfactor and C = (200 fF + 0.15 fF x wirescale) x cfactor. The channel model holds that same load and pad at the near end, the two lines of channel/channel.sp, the far pads and the bench receiver. A pad voltage that the transistors produce is therefore reproduced exactly by the linear part, and the drain capacitance of the segment switches stays in the driver's current.

| File | Holds | Input | Output |
|---|---|---|---|
| model/txpath_m.sv | four step shapes (cursor and post-cursor, rise and fall), the four static levels of the characterised setting, the edge advance | bit and slot strobe at each slot opening | driver current on a 1 ps grid, 20 ps behind the slot openings |
| model/channel_m.sv | far-end taps, fine for 200 ps after the first arrival, then block means over 10, 40 and 100 ps out to 8 ns | driver current | rxp - rxn |
| model/eye_top.sv | prbs_gen from rtl/prbs.sv, slot timing from the four widths | plusargs | far-end waveform every 2 ps and the bits sent, as text |

Both parameter files are plain `key value` text, arrays written as `key count values...`. A missing, repeated or unknown key and a short array stop the run with `$fatal`.

| eye_top plusarg | Meaning |
|---|---|
| `+driver_params=FILE`, `+channel_params=FILE` | parameter files written by benches/eyemodel.py |
| `+ui_w0_ps=` .. `+ui_w3_ps=` | slot widths, slot k opening on the rising edge of pk |
| `+words=N` | 16-bit words sent |
| `+write_from_ps=T` | start of the written far end |
| `+wave=FILE`, `+bits=FILE` | outputs |
| `+ffe_cursor=`, `+ffe_post=` | segment counts, when they differ from the characterised setting |

## Characterisation runs

All decks include the corner header and the leaf cells through `spice.header` and `spice.cells`, so under signoff they use $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

| Deck | Content | Analysis |
|---|---|---|
| benches/eyestep.sp with benches/eyepath.sp | bench phases through 50 ohm into four phdrv with two dummy loads each, data inverters, mux4 x2, predrv x2, driver at the FFE setting and tail code, pads, both lines, bench receiver | transient from its operating point, KLU, 1 ps maximum step, 32.5 UI |
| benches/eyechannel.sp | near-end load and pad, one line, far pad, 50 ohm | AC from 0 to 100 GHz in 50 MHz steps |
| benches/eyenoise.sp with benches/eyepath.sp | the path held with slot 0 open and both streams high | operating point under KLU, then .noise at v(rxp, rxn) from that nodeset without KLU, 1 MHz to 100 GHz |
| benches/eyejitter.sp | bench phase through 50 ohm into phdrv, p0 loaded by two dummies and both muxes | under KLU a transient for the 20-80 % slew of p0, a DC sweep to its crossing and the operating point there; then .noise at p0 from that nodeset without KLU |

The step run starts from its operating point with both streams low and slot 0 open, so the tail bias is settled at time 0. After one period each stream steps up and back down once, each step in slot 0 and held for one period. A 1010 burst on the cursor stream and a quiet period follow. The run ends in the state it began in, and the bench fails when the two levels of that state differ by more than 1 % of the level span. The steps are read from the rising 50 % crossing of p0, which is the slot opening that the model places at each slot edge.

The four static levels are fitted exactly by a mean, a cursor term, a post-cursor term and a cross term. The cursor and post-cursor terms scale with the segment counts when the model runs at another setting, and the cross term with their product.

The channel's AC sweep becomes taps through an inverse FFT on a 20 ns period, so the taps sum to the DC transfer (24.44 ohm at typical). Taps before the first arrival, less a 20 ps guard, are dropped. The 8 ns kept after it hold all but about 1 % of the DC transfer, and that remainder is spread over the second half of the taps, where the response is a slow skin-effect tail.

## Edge advance

The step shapes are taken after a long run. An edge that comes one UI after its stream's previous edge finds the mux output short of its full swing, so it crosses early. The bench fits one advance to the burst, by moving every burst edge but the first earlier and keeping the amount with the least RMS error against the transistor current (0 to 15 ps in 0.25 ps steps). txpath_m applies it to every such edge of either stream. We found the effect by comparing the driver current of the transistor check below with the superposed steps. At the slow corner the steps alone put the trailing edge of an isolated bit 8 to 10 ps late and the model's eye 58 % above the transistors'. Moving those edges by a common amount brought the current error from 0.96 mA to 0.18 mA RMS. Superposing the pre-driver output voltage through the segments' switching curve instead only reached 0.90 mA, so the early edge starts ahead of the pre-driver output.

txpath_m runs 20 ps behind the slot openings so that a moved edge is still ahead of the samples already taken when its slot opens.

## Noise and jitter

The noise figure is the integrated output noise of .noise at v(rxp, rxn) from 1 MHz to 100 GHz, with slot 0 open and both streams high, the state of the eye's upper inner level. It counts the loads, the terminations, the channel's resistors and every device of the path.

The jitter figure is the integrated noise at p0 with its phase driver held at the crossing, divided by the 20-80 % slew of the p0 rising edge. Held there, the two inverters show their full DC gain to low-frequency noise, which a switching edge never sees, so the figure is an upper estimate. From the same run at typical, the noise integrated from 1 MHz is 59 mV (0.57 ps), from 1 GHz 22.7 mV (0.22 ps) and from 10 GHz 6.1 mV (0.06 ps). The dcc and qtrim are left out, because held at its trip point the whole chain has so much gain that neither the DC sweep nor its operating point converges.

The eye with noise and jitter is the eye less 2 x 7.03 sigma of noise in height, and less 2 x 7.03 sigma of jitter in width, for an estimated error rate of 1e-12. It assumes Gaussian noise and jitter of those sigmas and no other impairment.

## Results

All figures are from the model except where marked as transistors. The model runs use four slots of 40 ps, compare 260 bits after a latency search and found no errors.

| Figure | Typical | Slow |
|---|---|---|
| eye height | 72.90 mV | 39.84 mV |
| eye width | 0.940 UI | 0.800 UI |
| noise at the sampler, RMS | 0.323 mV | 0.273 mV |
| p0 jitter, RMS, upper estimate | 0.567 ps | 0.600 ps |
| eye height less 2 x 7.03 sigma of noise | 68.36 mV | 35.99 mV |
| eye width less 2 x 7.03 sigma of jitter | 0.740 UI | 0.589 UI |
| edge advance | 2.5 ps | 6.0 ps |
| start level moved over the step run | 0.034 % | 0.005 % |
| CPU: step run, channel, noise, jitter, model | 47.1, 1.4, 11.4, 2.1 and 8.8 s, 70.8 s in all | 47.4, 1.4, 13.0, 2.4 and 8.3 s, 72.5 s in all |

## Comparison with transistors

`benches/eyemodel.py --check` sends the model's own first 180 bits through the step deck's circuit with 40 ps bench slots, the channel and the bench receiver, and measures the far end over bits 40 to 179 with the lane's definitions. The clock path is the one of the characterisation, so the difference is the model's own error. The check costs about 350 CPU s, so it is not part of the bench.

| Corner | Model | Transistor check | Model error |
|---|---|---|---|
| typical | 72.90 mV, 0.940 UI | 72.85 mV, 0.915 UI, 0 errors in 140 bits | +0.1 % |
| slow | 39.84 mV, 0.800 UI | 34.22 mV, 0.725 UI, 0 errors in 140 bits | +16.4 % |

Both corners lie within the specification's 20 %, the slow one with little to spare.

The lane's recorded typical eye was 57.7 mV over its window and 73.4 mV over its last PRBS7 period, from a driver that had not settled. The model is 26.3 % above the first and 0.7 % below the second. Those figures will move once the lane settles and carries the clock errors, so a comparison with them is provisional. The first lane's slow-corner eye, 31.7 mV without clock errors, lies close to the transistor check.

## Limits

- The driver is not linear. The model superposes step shapes measured one stream at a time from one level of the other, carries the static interaction of the two streams only through the cross term, and corrects data-dependent timing only for an edge one UI after the last. A model eye at the slow corner still reads high against the transistors.
- The step shapes are measured in slot 0 with 40 ps slots. The model moves each step to its own slot opening, but a slot whose edge shape differs from slot 0 is not seen.
- The bench phases drive the phase drivers directly. The dcc and qtrim edges, the serialiser's clock load beyond the second dummy, and the detectors are not in the characterisation, and the slot widths come from the clock model.
- A reflection that returns to the near end after the step run has ended (about 3 ns) sees the load and pad but not the switches' drain capacitance.
- Settings without a post-cursor segment (24/0/0) cannot be characterised, since the model needs both streams' steps.
- The noise is taken at one static state, and the jitter covers the phase driver only, as an upper estimate.

## Findings

- In the step deck a supply node named vdd, the name of the header's `.param vdd`, came out of the driver's subcircuit call as `{vdd}` and left the loads unconnected, with no error. The decks name the supply node vdds, as the lane does.
- The operating point of the path converges under KLU only, and KLU breaks .noise, so the noise deck runs twice and hands the first run's node voltages to the second as a nodeset.

## How it was run

```
SIGNOFF_CORNER=typical python3 benches/eyemodel.py --check --run eyecheck
SIGNOFF_CORNER=slow python3 benches/eyemodel.py --check --run eyecheck
SIGNOFF_CORNER=typical python3 benches/eyemodel.py --run eyefinal
SIGNOFF_CORNER=slow python3 benches/eyemodel.py --run eyefinal
```

The check runs above were made before the burst and the edge advance were added. Their transistor figures do not depend on the model, and the model figures in the tables come from the later runs.
