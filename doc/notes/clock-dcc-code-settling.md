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

## Second attempt

We tried to make the charge that the ramp shares with the trim legs independent of the code, with every leg gate still on the bias and the groups still switched at the drain. Each variant was run as a short stepped deck of the clock-path testbench (codes 32, 31, 0, 1, 63 and 62, schematic) with the I pair alone, because the Q path has its own bias and supplies. On the present dcc this deck gives exactly the figures of the earlier short decks (+6.37 / -6.59 ps and 0.262 ps at slow, +7.78 / -8.06 ps and 0.399 ps at fast). The largest step is taken over the steps 31 to 32, 0 to 1 and 62 to 63 of both crossings. The settling after the carry was run as a deck of codes 31, 32 and 31 at slow.

- Steering. Each group has one set of legs, switched by the bit to the starved node of one phase and by its complement to the starved node of the other phase of the same stage, so every leg always conducts. The second phase's own trim legs are removed.
- Dummy stacks, reset by the complementary input. A disabled group's place on the starved node is taken by a dummy stack of the same size (switch on the complement, leg with its gate on the rail), whose inner node is pulled to the rail by a one-fin device driven by the other phase's input of the stage (ckn, x1n, x2n for outp).
- Dummy stacks, reset by the next stage's output. As above, but the reset is driven by the output of the next stage of the same phase (x2p, x3p, outp for outp), with 1, 1, 1, 1, 2 and 4 fins for bits 0 to 5, so it turns on only after the crossing it could disturb.

| Variant | Corner | Range, plus / minus (ps) | Largest step (ps) | Centre drift at the ends (ps) | Carry settling, 31 to 32 / 32 to 31 (periods) |
|---|---|---|---|---|---|
| Present dcc, 300 base legs | slow | 6.37 / 6.59 | 0.262 | 0.66 | 2 / 2 (stepped deck above) |
| | fast | 7.78 / 8.06 | 0.399 | 1.60 | 2 / 2 (stepped deck above) |
| Steering | slow | 6.61 / 6.82 | 0.265 | 0.74 | 3 / 3 |
| | fast | 8.06 / 8.33 | 0.376 | 1.77 | 3 (32 to 31 in the ends deck) |
| Dummy, complementary-input reset | slow | 3.65 / 4.11 | 0.454 | 0.10 | 2 (32 to 31 in the ends deck) |
| | fast | 2.16 / 2.73 | 0.578 | 0.13 | 2 (32 to 31 in the ends deck) |
| Dummy, next-stage reset | slow | 4.17 / 4.37 | 0.198 | 0.20 | 2 (32 to 31 in the ends deck) |
| | fast | 2.92 / 3.02 | 0.166 | 0.36 | 2 (32 to 31 in the ends deck) |

None of them meets both corners.

- Steering keeps the charge sharing and its corner spread (1.22 times from slow to fast, as before). The carry took three periods at slow, with 0.061 and 0.088 ps left in the second period.
- With the complementary-input reset, the carry from 31 to 32 moves each crossing by 0.45 to 0.58 ps while the end steps are below 0.07 ps, and the steps from 0 to 1 and from 62 to 63 have the wrong sign at fast. The reset switch is fully driven and still on while the ramp starts, so every disabled group draws a burst that depends on the number of disabled groups and not on their weight.
- With the next-stage reset, the trim is close to 1/I at slow (range over largest step 21.1), but the gain falls to about 0.65 of the present dcc's at slow, and the range at fast is 0.70 of that at slow. The gain that the present dcc gets from the shared charge is thus roughly a third of its range. Lowering the base to 176/177 legs to win the gain back slowed the stages at slow, and the reset was then probably still on at the start of the next ramp. The carry from 31 to 32 then moved each crossing by about 3 ps and took 6 periods to settle, and the ends deck did not settle within its dwell at either corner.

A dummy stack needs a reset that is off from the start of the ramp to its crossing at every corner. With the next stage's output as the reset, that holds only while two stage delays stay well inside half a period, which the slow corner no longer gave at 176 base legs. These are scratch runs, kept under /tmp/dcc2/build/runs as dcc2-base-slow, dcc2-base-fast, dcc2-steer-slow, dcc2-steer-fast, dcc2-steer-settle-slow, dcc2-dummy-slow, dcc2-dummy-fast, dcc2-dummy2-slow, dcc2-dummy2-fast, dcc2-dummy3-slow, dcc2-dummy3-fast and dcc2-dummy3-settle-slow.

## Third attempt

We kept the switches at the drain with every leg gate on the bias. Most variants change only the base, the ramp capacitor Cx and the bias current of a leg. One makes the shared charge independent of the code, and one adds trimmed stages. Each variant was run as the short stepped deck of the clock-path testbench (codes 32, 31, 0, 1, 63 and 62, I pair alone, schematic) at slow and fast, and the carry as a deck of codes 31, 32 and 31 held for 16, 10 and 10 periods. The power is that of one dcc at code 32, its 25 uA reference included, read in the same decks.

- Dummy stacks without a reset. Each group has a dummy stack of its size (switch on the complement, leg gate on the rail), as in the second attempt, but with no reset device. A dummy's inner node hangs on the starved node through its own switch whenever the group is off, so the base legs pull it to the rail together with the starved node. 300 base legs, 4.8 fF.
- 450 base legs, 9.6 fF.
- 300 base legs, 6.4 fF.
- 350 base legs, 7.5 fF.
- 450 base legs, 9.6 fF, with the bias diodes widened from 55 to 78 fins (0.32 uA a leg).
- Five starved stages a phase instead of three, 450 base legs, 7.2 fF.

In every variant the complement side has one base leg more, as before.

| Variant | Corner | Range, plus / minus (ps) | Largest step (ps) | Centre drift at the ends (ps) | Carry settling, 31 to 32 / 32 to 31 (periods) | Power (mW) |
|---|---|---|---|---|---|---|
| Present dcc, 300 base legs, 4.8 fF | slow | 6.37 / 6.59 | 0.262 (0.257) | 0.66 | 2 / 2 | 0.208 |
| | fast | 7.78 / 8.06 | 0.399 (0.369) | 1.60 | 2 / 2 | 0.243 |
| Dummy stacks without a reset | slow | 3.79 / 3.91 | 0.149 | 0.15 | 2 / 2 | 0.208 |
| | fast | 2.51 / 2.59 | 0.126 | 0.22 | 3 / 2 | 0.241 |
| 450 base legs, 9.6 fF | slow | 5.02 / 5.20 | 0.179 | 0.04 | 3 / 2 | 0.292 |
| | fast | 5.12 / 5.31 | 0.248 (0.216) | 0.71 | 2 / 2 | 0.320 |
| 300 base legs, 6.4 fF | slow | 9.54 / 9.90 | 0.361 | 0.07 | 3 / 2 | 0.236 |
| | fast | 10.25 / 10.65 | 0.518 | 1.38 | 2 / 2 | 0.270 |
| 350 base legs, 7.5 fF | slow | 7.50 / 7.78 | 0.279 (0.259) | 0.02 | 3 / 2 | 0.255 |
| | fast | 7.85 / 8.15 | 0.393 (0.340) | 1.12 | 2 / 2 | 0.287 |
| | typical | 7.85 / 8.11 (longer deck) | 0.304 (longer deck) | 0.62 | not run | 0.269 |
| 450 base legs, 9.6 fF, 0.32 uA a leg | slow | did not settle | | | not run | 0.277 |
| Five stages, 450 base legs, 7.2 fF | slow | 5.92 / 6.12 (longer deck) | 0.220 (longer deck) | 0.20 | 2 / 2 | 0.399 |
| | fast | 8.47 / 8.76 (longer deck) | 0.335 (longer deck) | 0.91 | 2 / 2 | 0.442 |

A figure in parentheses comes from the same deck with codes 0 and 63 held for nine periods instead of five (ten for the 450-leg variant at fast, with codes 0 to 3 and 60 to 63). The present dcc's other figures are those of the earlier short decks, with the carry from its stepped deck.

None of the variants meets both corners together with the settling.

- In the five-period deck the crossings still move by up to 0.08 ps in the last period at codes 0 and 63 after the jumps from 31 and from 1, so the end steps come out too large at fast. Held for nine periods, the present dcc's largest step at fast is 0.369 ps instead of 0.399 ps, which still misses 0.35 ps.
- A larger Cx against the base flattens the corner spread. At 0.021 fF of Cx a base leg the range grows by only 1.02 to 1.07 times from slow to fast, against 1.22 times at 0.016 fF, and the slow end steps come close to 1/I. The gain rises faster than Cx (6.4 fF gave 1.5 times the range of 4.8 fF at slow). With the ends held longer, the largest end step at fast is still 1.37 to 1.55 times the carry step of the same crossing in the present dcc and the variants with a larger Cx, against 1.15 to 1.22 times for 1/I.
- 350 base legs with 7.5 fF meets the range at slow (+7.50 / -7.76 ps in the longer deck) and the step at fast (0.340 ps in the longer deck, 0.393 ps in the five-period deck), at 0.269 mW at typical. It misses the settling: after the carry from 31 to 32 at slow the second period is off by 0.080 ps and the third by 0.011 ps.
- The first period after the carry at slow is off by 0.7 to 1.1 ps in the present dcc and in the variants with a larger Cx. The present dcc keeps about 2 % of it in the second period, and every variant with 0.021 fF a leg about 9 % (0.065 to 0.097 ps). Halving the bias decoupling (0.083 ps), four times the decoupling (0.070 ps, and 13 periods from the operating point) and twice the code driver fins (0.119 ps) did not bring it under 0.05 ps. In the carry deck, iref moved by +0.035 mV in the first period and -0.031 mV in the second, which at the 2 to 3 ps a millivolt of the first dcc is about the second period's error. The stages are slower (130.6 ps against 116.2 ps from the source to the phase driver output at slow), so the ramps probably end closer to the next edge, but that was not probed.
- Without a reset, the dummy stacks give a trim close to 1/I with a small centre drift, and the carry settles in two periods at slow. The gain is 0.59 of the present dcc's at slow, the range at fast is 0.66 of that at slow, and the carry from 31 to 32 takes three periods at fast (0.054 ps in the second).
- With 0.32 uA a leg the slow crossings moved by up to 4 ps from one period to the next at codes 0 and 63, so the ramps no longer finish within half a period.
- Five stages at the present 0.016 fF a leg settle the carry in two periods and give the step at fast, but only +5.92 / -6.12 ps at slow, because the range grows by 1.43 times from slow to fast. They draw 0.40 to 0.44 mW, above the 0.3 mW of the architecture, and the bias needed more than 16 periods from the operating point (0.02 ps in the last).

These are scratch runs, kept under /tmp/dcc3/build/runs as dcc3-dum300-slow, dcc3-dum300-fast, dcc3-b450c96-slow, dcc3-b450c96-fast, dcc3-b300c64-slow, dcc3-b300c64-fast, dcc3-b350c75-slow, dcc3-b350c75-fast, dcc3-b350c75-typical, dcc3-b350c75d12-slow, dcc3-b350c75d100-slow, dcc3-b350c75drv2-slow, dcc3-b350c75diag-slow, dcc3-b450c96i32-slow, dcc3-s5b450c72-slow, dcc3-s5b450c72-fast, dcc3-base-slow and dcc3-base-fast.
