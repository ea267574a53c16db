# dcc: settling after a code change

## What we saw

In a sweep that held each code for four periods, the first dcc's delay after a carry was off by up to 2 ps from the value at a static code. Adjacent steps went negative at 16, 24, 40 and 48 even though the static trim is monotonic.

## Cause

A gate line that turns on charges the gates of its legs from the bias, and the line that turns off at the same time dumps its charge to the rail. During the switch, the pass and pull-off devices of a line also conduct together for a moment. The starved legs run in weak inversion, so 1 mV on iref moves their current by about 3 %. A carry through all six bits pulls iref down by about 10 mV and pushes vbp up by about 15 mV, and the next edge moves by 20 to 30 ps. The diodes carry only the 25 uA reference, so the recovery time is set by the decoupling on iref and vbp. With 100 fF on each, the first dcc needed about 2 ns to settle to 0.05 ps.

## What we did

- The decoupling is now 25 fF on each bias node. The kick is larger, but it decays about four times each period. The clock kickback on the bias grows to about 6 mV peak to peak at typical, which repeats every period and so only shifts the static delay.
- The clock path bench sweeps the codes in Gray order, so each step moves one bit. It holds a code for 4 + j periods after a change of bit j and measures in the last full period before the next change. Each deck settles for 16 periods from the operating point before the first code is measured.
- The bench also runs a carry from code 31 to 32 and prints how many periods the code must be held until both crossings of the I pair stay within 0.05 ps of their final value.
- In the lane the duty loop discards the first decision after every step and averages over nanoseconds, so it sees the settled value.

Periods to settle within 0.05 ps after the carry from 31 to 32, with 228 base units and 64 diode fins:

| Decoupling | Typical | Slow | Fast |
|---|---|---|---|
| 100 fF | 12 | | |
| 25 fF | 8 | 9 | 8 |
| none | 7 | | |

Removing the decoupling entirely gains only one period at typical and leaves 9 mV of clock ripple on iref, so we kept 25 fF.

The first dcc's bench runs at typical show the effect of the dwell before this change:

| Sweep | Largest dcc step (ps) | Smallest dcc step (ps) |
|---|---|---|
| Binary order, 4 periods a code | 3.04 | -1.89 |
| Binary order, 6 periods a code | 1.59 | -0.76 |
| Gray order, 4 + 2j periods | 0.80 | 0.05 |
| Gray order, 6 + 2j periods | 0.64 | 0.20 |

## The sweep's dwell is too short

The revised dcc's sweep at typical and slow, with 4 + j periods a code, still shows a pattern that follows the sweep order and not the code. Against a quadratic fit over codes 0 to 31, crossing a of the codes that the sweep reaches by turning bit 0 on sits 0.09 to 0.12 ps late on average (0.14 ps at worst), those reached by turning bit 0 off within 0.01 ps, and those reached through a higher bit 0.05 to 0.10 ps early. Bit 0 is measured only two periods after its change, and its kick is larger than its weight suggests, probably because the crowbar of the pass and pull-off devices does not scale with the bit. The sweep's largest step is therefore up to about 0.2 ps above the static step. A dwell of 6 + j periods should bring bit 0 within about 0.02 ps, at about 37 % more bench time. The sweep with 6 + j periods gave largest steps of 0.311, 0.314 and 0.330 ps at typical, slow and fast, all steps positive (doc/notes/clock-path.md).

## Open

The disturbance itself is still there. Non-overlapping drive of the pass and pull-off devices would remove the crowbar part, and a diode with more current would shorten the recovery at some cost in power. Neither has been tried.
