# Lane bring-up

We closed the lane first with behavioural stand-ins and then swapped the blocks for transistors one at a time, rerunning the lane at the typical corner after each swap. The stand-ins live in tests/cases/standins/ and are only reachable through `benches/lane.py --standin`. The sign-off lane never uses them.

## Sequence

Every run below is `benches/lane.py` at typical (TT, 0.70 V, 25 C), PRBS7 from the RTL through d_cosim on the transistor ckdiv4, schematic netlists.

| Step | Transistor blocks | Stand-ins | Errors / bits | Eye height | Eye width | Energy |
|---|---|---|---|---|---|---|
| 0 | div, ser16to4, phase drivers | dcc, qtrim, mux4, predrv, driver | 0 / 253 | 35.2 mV | 0.575 UI | 0.237 pJ/bit |
| 1 | + mux4 | dcc, qtrim, predrv, driver | 0 / 253 | 31.7 mV | 0.535 UI | 0.240 pJ/bit |
| 2 | + predrv | dcc, qtrim, driver | 0 / 253 | 17.2 mV | 0.405 UI | 0.309 pJ/bit |
| 3 | + driver (drvseg, taildac) | dcc, qtrim | 0 / 263 | 39.8 mV | 0.895 UI | 0.262 pJ/bit |
| 4 | + dcc, qtrim (every block) | none | 0 / 222 | 56.2 mV | 0.900 UI | 0.296 pJ/bit |
| 5 | every block, final serialiser, run 2.4 ns longer | none | 0 / 282 | 57.7 mV | 0.915 UI | 0.302 pJ/bit |

The stand-in driver of steps 0 to 2 has a fixed 20/4 split and ignores the segment selects, so its eye is not comparable with the real 16/8/0 setting of step 3. Energy in steps 0 to 2 leaves out the real driver's tail DAC and reference currents.

## Findings

- div and ser16to4 had no behavioural stand-in. ngspice can hold only one Icarus co-simulation in a run ("This VVP simulation has already run and can not be reused" on the second instance), and that one carries the logic. Both blocks were closed on the serialiser bench before they entered the lane.
- The slice's operating point did not converge. The static latches of the serialiser and the driver's select decoders have many DC solutions, and gmin and source stepping both failed after about nine minutes. The lane now starts from zero (`uic`) with the supplies and the reference currents ramped over 100 ps, and the reset of the dividers is released at 0.4 ns.
- The first latency search took the shift with the lowest error rate over the whole record. The first bits to reach the far end carry the driver's start-up, so the search preferred a shift one PRBS7 period (127 UI) later and compared only 136 bits. The search now leaves out the first 40 bits sent, so the smallest error-free shift is the real latency plus the settling bits.
- The channel's delay is about 1.5 ns, so the run is 19.2 ns long to leave 40 settling bits and at least 254 compared bits after the first word reaches the far end (latency 57 UI from the capture edge of the first word).
- The real dcc takes about 2 ns to bias up after the supply ramp, so ckdiv4 starts at 2.75 ns instead of 0.93 ns with the stand-in. Step 4 then compared only 222 bits, and the run was made 2.4 ns longer (19.2 ns to 21.6 ns of simulated time).

## Cost and open points

- A lane run at one corner costs 18 to 27 CPU minutes (2.2 to 3.4 CPU seconds a simulated UI, about 2,500 BSIM-CMG devices at a 1 ps step), against about 8 minutes planned. The largest parts are ser16to4 (about 1,000 devices) and the driver (about 800, most of them static select logic). Nothing has been trimmed yet, since no block is tuned before the lane is complete.
- With every wire load doubled the slow-corner eye falls from 31.7 mV to 24.3 mV and 0.65 UI. The stretch row asks for 30 mV, so this is printed as a miss. It gates nothing, and no attempt has been made at it.
- The slow-corner eye of 31.7 mV clears its 30 mV row by less than 2 mV, with no duty or quadrature error on the clocks yet.
