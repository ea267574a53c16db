# Clock path: dcc, qtrim and phase drivers

Each clock pair passes a dcc, then a qtrim, then one phase driver per phase. The I pair (ck0, ck180) and the Q pair (ck90, ck270) use identical blocks. The Q pair's qtrim is the real quadrature trim, and the I pair's qtrim is held at code 32 so that both pairs carry the same base delay. A delay stage cannot advance a clock, so without the matching stage on I the Q pair would be late by the whole base delay of qtrim, which is more than its range.

## dcc

The dcc has three current-starved inverters and an output inverter for each phase. The starving legs sit at the rails with the clock switch between the legs and the ramp node. Every NMOS leg gate is biased from iref, and every PMOS leg gate from vbp, its copy. A leg is one fin at about 0.45 uA, and the code adds binary groups of 1 to 32 legs to a base of 300 legs.

For outp the legs on the rising path (the NMOS legs of stages 1 and 3 and the PMOS legs of stage 2) follow the code, and the legs on the falling path follow its complement. A higher code therefore moves the rising edge of outp earlier and its falling edge later by the same amount, which raises the duty of outp and keeps the pair's centre in place. outn is the mirror image. The complement side has one extra base leg, so both sides carry 332 legs at code 32 and the two phases have the same delay.

The large base keeps the code's swing of each side's current to about 10 %. The delay of a starved stage goes as 1/I, so a larger swing makes the steps at the code ends much coarser than those in the middle (see the note on a finer step at the code ends). The low unit current keeps the starved delay, and so the range, large enough with the small swing.

Every leg gate stays on the bias. Each trim group is switched by a series device between its legs and the starved node, with one fin for each leg, driven by the code bit or its complement. Both are buffered inside the block, so a code pin sees one small inverter. A code step therefore moves no charge on the bias, and the clock settles within two periods after any one-code step (see the note on settling after a code change). An enabled group's inner node shares charge with the ramp, which raises the gain and makes the end steps coarser than 1/I alone would, so the base and the ramp capacitor are larger than in the earlier dcc. Each ramp node carries 4.8 fF of capacitor and 24 fins of NMOS and PMOS gate, because the capacitor grows from fast to slow while the gate capacitance shrinks, which keeps the trim range nearly flat over corners. The bias nodes carry 25 fF of decoupling each, and the bias settles within about eight periods of start-up.

## qtrim

Each phase has an input inverter, a node loaded by code-switched varactors, and an output inverter. A bit sets the bulk lines of 2^j NMOS and 2^j PMOS single-fin varactors, so every unit of the code is one identical fin pair. The input inverter is a plain inverter in parallel with a starved share mirrored from iref, which holds the step nearly constant over corners. A higher code adds delay to both phases.

## Phase driver

The phase driver (`phdrv`) is two inverters. The first has 5 fins each and the last has 4 fins with m=5 (NMOS) and m=6 (PMOS), so the 12 fF clock load gets 20-80 % edges of 13 ps at the slow corner. It lives in the slice top.

## Ports

`.subckt dcc ckp ckn c5 c4 c3 c2 c1 c0 iref outp outn vdd vss`

`.subckt qtrim ckp ckn c5 c4 c3 c2 c1 c0 iref outp outn vdd vss`

`.subckt phdrv in out vdd vss`

| Pin | Direction | Description |
|---|---|---|
| ckp, ckn | in | Clock pair (ck0 with ck180, or ck90 with ck270) |
| c5..c0 | in | Offset-binary code, c5 is the MSB, 32 is no trim, static CMOS levels |
| iref | in | 25 uA sourced into the pin, held by the block's own diode |
| outp, outn | out | Full-swing CMOS, outp in phase with ckp |
| in, out | in, out | Phase driver input from qtrim and output to the clock load |
| vdd, vss | supply | |

A higher dcc code raises the duty of outp and lowers that of outn. A higher qtrim code delays both outputs.

## Results

Bench clockpath: both pairs from 50 ohm sources with 15 ps edges, each phase driver loaded by 12 fF. The I dcc and the Q qtrim sweep all 64 codes in Gray order in two decks of 32 codes, while the Q dcc and the I qtrim stay at 32. Each deck starts with 16 periods at its first code, and every later code is held for four periods. The figures are read in the last of them, and the bench fails when any edge moved by more than 0.05 ps from the period before. Ranges and steps are read at the phase driver outputs. A dcc crossing is the mean of the two phase edges that share it, and the trim is half the difference of the two crossings' moves. The qtrim figures take the worst of the four Q edges. Power is at code 32 and includes the 25 uA references.

A third deck steps the I dcc through the loop's steps at the carries of bits 5, 4 and 3 (31 to 32 and back, 15 to 16 and back, 47 to 48 and back), with jumps of bit 4 alone (31 to 15) and bit 5 alone (15 to 47) between them. It holds each code for 12 periods and counts, after each step, the periods until both crossings stay within 0.05 ps of their final delay. A count of two means that the second period after the step is settled. The code changes 50 ps before a ck0 rising edge.

The code for an error takes the bench's duty error alone. An error of +8 ps on the P phase's high time needs a trim of -4 ps, and -8 ps needs +4 ps. The centre drift at those codes is what the quadrature trim must absorb.

The table holds the dcc with series switches, 300 base legs and 4.8 fF ramp capacitors. The whole sweep was run at typical only (schematic, `SIGNOFF_CORNER=typical python3 benches/clockpath.py`, run folder build/signoff/dcc-clockpath-typical). At slow and fast only the stepped deck and a short deck at codes 32, 31, 0, 1, 63 and 62 were run, which give the settling, the range and the end steps but not every step.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| dcc range, plus (ps) | 7.05 | 6.37 | 7.78 |
| dcc range, minus (ps) | 7.29 | 6.59 | 8.06 |
| dcc largest step (ps) | 0.310 | 0.262 (0.257) | 0.399 (0.369) |
| dcc smallest step (ps) | 0.172 | not run | not run |
| dcc centre drift, whole range (ps) | 1.07 | 0.66 | 1.60 |
| dcc code for +8 ps of error | 14 | not run | not run |
| dcc code for -8 ps of error | 50 | not run | not run |
| dcc centre drift at the +8 ps code (ps) | +0.335 | not run | not run |
| dcc centre drift at the -8 ps code (ps) | +0.350 | not run | not run |
| Periods to settle after a one-code step, worst | 2 | 2 | 2 |
| Periods to settle after a jump of bit 4 or bit 5 alone, worst | 2 | 3 | 3 |
| Periods to settle from the operating point | 8 | 8 | 8 |
| qtrim range, plus / minus (ps) | 3.32 / 3.58 | not run | not run |
| qtrim largest / smallest step (ps) | 0.124 / 0.105 | not run | not run |
| Phase driver duty at code 32 (%) | 49.2 to 49.3 | not run | not run |
| Phase driver 20-80 % edge, worst (ps) | 8.9 | not run | not run |
| UI widths at code 32 (ps) | 38.74 to 38.91 | not run | not run |
| dcc power, each (mW) | 0.220 | not run | not run |
| qtrim power, each (mW) | 0.073 | not run | not run |
| Four phase drivers with their loads (mW) | 0.199 | not run | not run |
| Clock path total (mW) | 0.785 | not run | not run |
| Bench CPU (s) | 3517 | | |

In the short deck codes 0 and 63 are held for five periods after the jumps from 31 and from 1, and at fast the crossings still moved by up to 0.08 ps in the last of them. The figures in parentheses come from the same deck with the end codes held for nine periods (scratch runs of the third dcc attempt, note on dcc settling after a code change).

At slow and fast the largest step is that of the end codes (0 to 1 and 62 to 63), which is the largest step of the sweep at typical. Every step of the typical sweep is positive, so the trim is monotonic. The range at slow, 6.37 ps, misses the 7 ps of the architecture, and the end step at fast, 0.399 ps, misses 0.35 ps. The range grows by 1.22 times from slow to fast, against 1.08 times for the earlier dcc, so the dcc with series switches does not yet meet its rows at every corner.

The earlier dcc switched the leg gates between the bias and the rail. Its sweep with a dwell of 6 + j periods after a change of bit j gave +8.01 / -8.27 ps at typical, +8.04 / -8.30 ps at slow and +8.70 / -8.97 ps at fast, largest steps of 0.311, 0.314 and 0.330 ps, a centre drift of 0.16 to 0.24 ps, and needed 8 to 9 periods after the carry from 31 to 32. The series switches cut the settling to two periods, at the cost of a range close to the 7 ps limit and a centre drift four times larger (see the note on settling after a code change). The qtrim did not change.

## Quadrature trim budget

Design review R17 asks the qtrim range to hold the bench's 0.5 ps skew, the dcc centre drift at the codes that the bench's errors need, and 4 sigma of the quadrature detector's offset. The offset is 30 mV at a gain of 4 vdd / T, so 1.80 ps at slow, 1.71 ps at typical and 1.63 ps at fast. For the drift we add the magnitudes at the +8 ps and -8 ps codes, as if the two pairs drifted in opposite directions. Both flips of the loop must lie inside the range, so we compare the sum with the smaller side of the qtrim range.

| Corner | Offset (ps) | Drift (ps) | Needed (ps) | qtrim range, smaller side (ps) | Margin (ps) | Margin (codes) |
|---|---|---|---|---|---|---|
| Typical | 1.71 | 0.69 | 2.90 | 3.32 | 0.42 | 3 |

The needed range is 24 codes of the 31 on the shorter side at typical. With the earlier dcc's drift it was 19 to 21 codes at all three corners. Slow and fast need the whole sweep.

## Open points

- The whole sweep has not been run at slow and fast with the series switches, so the smallest step, the codes for the bench's errors, their drift and the qtrim budget are known at typical only.
- The range is 6.37 ps at slow against 7 ps, the largest step 0.399 ps at fast against 0.35 ps, and the centre drift grew from 0.24 to 1.07 ps at typical. A larger fixed capacitance on the starved nodes improves the ratio of range to step but costs gain (see the note on settling after a code change).
- At code 32 the duty at the phase driver output is below 50 % (see the table). The duty loop corrects this offset together with the bench's error, so the codes that the loop finds move by a few codes from those in the table.
- The range depends steeply on the unit current density, the base, Cx and the bias decoupling, so any change to them needs the sweep at all three corners.
- No mismatch run, no run with doubled wire loads, and no run with the bench's duty and quadrature errors were made.
