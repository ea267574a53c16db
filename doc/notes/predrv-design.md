# CML pre-driver

The pre-driver is a single CML stage with resistor loads to vdd. It takes the rail-to-rail mux output and drives the switch gates of the 24 driver segments of its stream. The high output level sits at vdd, because the segment switch pair and tail need the whole headroom below it. Two instances are placed in the slice, one for the cursor and one for the post-cursor.

## Ports

`.subckt predrv inp inn outp outn bias vdd vss`

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | Differential stream from mux4 (outp follows inp) |
| outp, outn | out | To the cp/cn (or pp/pn) pins of the 24 segments |
| bias | in | 25 uA reference sourced into the pin, held by the block's own diode |
| vdd, vss | supply | |

## Design

- Loads are 320 ohm ({R*rfactor}). With the segment gates (24 x 1.6 fF) and the stage's own drain capacitance, the time constant is about 16 ps at the slow corner. The loads were 250 ohm (about 13 ps) at first. The larger swing opened more far-end eye at slow than the faster edge had (see the note on the slow-corner eye margin).
- The input pair is super-low-VT with 52 fins on each side. Because the inputs swing rail to rail, the pair works as a switch. It was narrowed from 64 fins to load the mux less, which matters on short bits, where the mux output does not reach the rails.
- The tail mirrors the reference from a one-fin diode into 120 fins with a 48 ohm source resistor of the load's kind. When the loads rise with rfactor the tail current falls, so the swing stays nearly constant across corners.

## Results

Bench muxpd, as in the mux note. Levels are taken at the eye centre on bits that close a run of three or more, so they are settled levels. Power includes the 25 uA reference. The slow column is from the present sizes. The typical and fast columns are from the first sizes (250 ohm loads, 64-fin pair) and an earlier driver, and have not been rerun.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Differential eye height at best phase (mV) | 623 | 424.9 | 654 |
| Bit errors in 160 bits | 0 | 0 | 0 |
| Settled swing, each side (mV) | 347 | 346.9 | 333 |
| High level (V) | 0.700 | 0.667 | 0.734 |
| Input capacitance, each side (fF) | 2.5 | 1.74 | 2.9 |
| Power (mW) | 0.87 | 0.550 | 1.15 |

At slow the first sizes gave 371.9 mV of eye, 318.2 mV of swing, 2.00 fF and 0.622 mW on the same bench. The swing must be at least 300 mV on each side, and the budget is 1.0 mW at typical. The input capacitance is the charge drawn per rising input edge divided by vdd, so it includes the Miller charge.

## Open points

- The mux output crosses near 0.3 V, and at that point both input devices are weakly on. The tail current dips from 1.4 mA to about 0.8 mA at each crossing (typical), so isolated bits reach only part of the settled swing. The eye above includes this.
- The tail runs close to triode (about 0.07 V across it at slow), so its current also depends on the input crossing level and on the output low level. A mismatch run has not been made.
- The time constant at slow is about 16 ps rather than the 10 ps of the architecture. Lower loads with more tail current lost eye at slow in every size we tried, because the tail has no headroom left for the extra current and the swing falls.
