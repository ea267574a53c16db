# dcc: settling after a code change

## What we saw

In a sweep that held each code for four periods, the first dcc's delay after a carry was off by up to 2 ps from the value at a static code. Adjacent steps went negative at 16, 24, 40 and 48 even though the static trim is monotonic. The training's trim passes had to wait 8 to 9 periods after every code step, which was the largest part of their cost.

## Cause

The first dcc switched each trim group's gate line between the bias and the rail. A line that turns on charges the gates of its legs from the bias, and the line that turns off at the same time dumps its charge to the rail. The starved legs run in weak inversion, so 1 mV on iref moves their current by about 3 % and the next edge by 2 to 3 ps. A carry through all six bits pulled iref down by about 10 mV. The diodes carry only the 25 uA reference, so the bias recovers by a factor of about 2.7 each period, and the clock needed 8 to 9 periods to come within 0.05 ps. Smaller decoupling (25 fF instead of 100 fF) and a Gray sweep with a longer dwell only worked around it.

## Series switches

Every leg gate now stays on iref or vbp, and each trim group has a series device between its legs and the starved node, driven by the bit (ct) or its complement (cb). A code step therefore moves no gate charge on the bias. The switches have one fin for each leg, so every unit is the same two-device stack, and the stack's inner node is shared diffusion with no wire load. Each bit is buffered twice inside the block with one driver fin for every four units, so a code pin sees one small inverter.

Periods to settle within 0.05 ps, from the stepped deck of the clock-path testbench (I dcc stepped, schematic). A count of N means that the Nth period after the step is the first settled one. The code changes 50 ps before a ck0 rising edge. The earlier dcc was run with the same deck at typical, with 24 periods from the operating point and 16 after each step.

| Step | Earlier dcc, typical | Series switches, typical | Slow | Fast |
|---|---|---|---|---|
| 31 to 32 | 8 | 2 | 2 | 2 |
| 32 to 31 | 8 | 2 | 2 | 2 |
| 15 to 16 | 8 | 2 | 2 | 2 |
| 16 to 15 | 8 | 1 | 2 | 2 |
| 47 to 48 | 7 | 2 | 2 | 2 |
| 48 to 47 | 7 | 1 | 2 | 2 |
| 31 to 15, bit 4 alone | 6 | 2 | 2 | 3 |
| 15 to 47, bit 5 alone | 8 | 2 | 3 | 2 |
| From the operating point | 8 | 8 | 8 | 8 |
| Worst crossing error in the second period (ps) | 12.8 | 0.029 | 0.053 | 0.051 |

The runs are build/signoff/dcc-clockpath-typical (the bench itself), build/signoff/dcc-steps-slow and build/signoff/dcc-steps-fast. What is left after a step is a tail of a few hundredths of a picosecond that decays by about half each period. It comes from the clock kickback on the bias, which changes slightly with the code, and it is largest after a step that turns a large group on or off. Every one-code step settles in two periods at all three corners, with at most 0.032 ps left in the second period. A jump of one large bit alone took three periods at slow (bit 5) and fast (bit 4), with 0.051 to 0.053 ps left in the second period.

## The series switches change the gain

An enabled group's inner node follows the starved node during each ramp, so it shares charge with the ramp, and a disabled group's does not. This raised the gain and made each crossing's delay steeper in the leg count than 1/I. With the earlier sizes (228 base legs, 3.6 fF on each ramp node) the carry from 31 to 32 moved each crossing by 0.355 ps at typical, against 0.253 ps before. We tried the following at typical, each in a short stepped deck of the clock-path testbench (schematic) at codes 32, 31, 0, 1, 63 and 62:

| Variant | Range, plus / minus (ps) | Largest step (ps) | Centre drift at the ends (ps) | Range over largest step |
|---|---|---|---|---|
| Switches at the drain, 262 base legs | 7.73 / 8.00 | 0.366 | 1.43 | 21.1 |
| Switches at the drain, 300 base legs, 4.8 fF | 7.05 / 7.30 | 0.330 | 1.09 | 21.4 |
| Base legs also through an always-on switch, 228 base legs | 3.07 / 3.17 | 0.130 | 0.34 | 23.6 |
| Switches at the source, 228 base legs | 3.88 / 4.03 | 0.168 | 0.20 | 23.1 |
| Earlier dcc, sweep with a dwell of 6 + j periods | 8.01 / 8.27 | 0.311 | 0.24 | 25.8 |

More fixed capacitance on the starved node, or switches at the source, which keep that capacitance independent of the code, bring the linearity back but halve the gain or worse. At the source, a disabled leg still pulls charge into its floating source on every ramp. We kept the switches at the drain with 300 base legs and 4.8 fF on each ramp node. The whole sweep at typical then gave +7.05 / -7.29 ps with a largest step of 0.310 ps, every step positive, and a centre drift of 1.07 ps (see the results in the clock path note). At slow the range falls short and at fast the step is too large (see below). The dcc power rose from 0.201 to 0.220 mW at typical.

## Open

- The dcc rows fail at two corners. Short stepped decks (codes 32, 31, 0, 1, 63, 62, schematic, run folders build/signoff/dcc-ends-slow and build/signoff/dcc-ends-fast) gave +6.37 / -6.59 ps with a largest step of 0.262 ps at slow, and +7.78 / -8.06 ps with a largest step of 0.399 ps at fast. The range grows by 1.22 times from slow to fast, against 1.08 times for the earlier dcc, and the ratio of range to largest step is 19.5 at fast. The shared charge of the inner nodes probably follows the corner differently from the leg current. No choice of gain meets both corners, so the next step is a ramp whose charge sharing does not depend on the code, with the linearity and corner spread of the earlier dcc. The whole sweep at slow and fast is still to be run.
- The centre drift at the codes that the bench's errors need grew from 0.07 to 0.35 ps at typical, which takes three to five more qtrim codes from the quadrature budget.
