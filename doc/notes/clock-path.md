# Clock path: dcc, qtrim and phase drivers

Each clock pair passes a dcc, then a qtrim, then one phase driver per phase. The I pair (ck0, ck180) and the Q pair (ck90, ck270) use identical blocks. The Q pair's qtrim is the real quadrature trim, and the I pair's qtrim is held at code 32 so that both pairs carry the same base delay. A delay stage cannot advance a clock, so without the matching stage on I the Q pair would be late by the whole base delay of qtrim, which is more than its range.

## dcc

The dcc has three current-starved inverters and an output inverter for each phase. The starving legs sit at the rails with the clock switch between the legs and the ramp node. Every NMOS leg gate is biased from iref, and every PMOS leg gate from vbp, its copy. A leg is one fin at about 0.45 uA, and the code adds binary groups of 1 to 32 legs to a base of 228 legs.

For outp the legs on the rising path (the NMOS legs of stages 1 and 3 and the PMOS legs of stage 2) follow the code, and the legs on the falling path follow its complement. A higher code therefore moves the rising edge of outp earlier and its falling edge later by the same amount, which raises the duty of outp and keeps the pair's centre in place. outn is the mirror image. The complement side has one extra base leg, so both sides carry 260 legs at code 32 and the two phases have the same delay.

The large base keeps the code's swing of each side's current to about 12 %. The delay of a starved stage goes as 1/I, so a larger swing makes the steps at the code ends much coarser than those in the middle (see the note on a finer step at the code ends). The low unit current keeps the starved delay, and so the range, large enough with the small swing.

The code switches the leg gates between the bias and the rail. Nothing code-dependent sits on the ramp nodes, and the pass devices scale with the bit weight (see the note on DNL of the trim units). Each ramp node carries 3.6 fF of capacitor and 24 fins of NMOS and PMOS gate, because the capacitor grows from fast to slow while the gate capacitance shrinks, which keeps the trim range nearly flat over corners. The bias nodes carry 25 fF of decoupling each, small so that the bias recovers within about nine periods after a code step (see the note on settling after a code change).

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

Bench clockpath: both pairs from 50 ohm sources with 15 ps edges, each phase driver loaded by 12 fF. The I dcc and the Q qtrim sweep all 64 codes in Gray order in two decks of 32 codes, while the Q dcc and the I qtrim stay at 32. A code is held for 4 + j periods after a change of bit j. Ranges and steps are read at the phase driver outputs. A dcc crossing is the mean of the two phase edges that share it, and the trim is half the difference of the two crossings' moves. The qtrim figures take the worst of the four Q edges. Power is at code 32 and includes the 25 uA references. A third deck steps the I dcc from 31 to 32, a carry through all six bits, and counts the periods until both crossings stay within 0.05 ps of their final delay.

The code for an error takes the bench's duty error alone. An error of +8 ps on the P phase's high time needs a trim of -4 ps, and -8 ps needs +4 ps. The centre drift at those codes is what the quadrature trim must absorb.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| dcc range, plus (ps) | 8.06 | 8.09 | 8.75 |
| dcc range, minus (ps) | 8.25 | 8.28 | 8.95 |
| dcc largest step (ps) | 0.491 | 0.463 | 0.541 |
| dcc smallest step (ps) | -0.006 | 0.004 | -0.014 |
| dcc centre drift, whole range (ps) | 0.29 | 0.24 | 0.22 |
| dcc code for +8 ps of error | 16 | 16 | 17 |
| dcc code for -8 ps of error | 48 | 48 | 46 |
| dcc centre drift at the +8 ps code (ps) | +0.066 | +0.064 | -0.013 |
| dcc centre drift at the -8 ps code (ps) | -0.043 | -0.049 | -0.010 |
| Periods to settle after the 31 to 32 carry | 8 | 9 | 8 |
| qtrim range, plus (ps) | 3.32 | 3.81 | 3.33 |
| qtrim range, minus (ps) | 3.58 | 4.10 | 3.61 |
| qtrim largest step (ps) | 0.124 | 0.133 | 0.136 |
| qtrim smallest step (ps) | 0.105 | 0.120 | 0.105 |
| Phase driver duty at code 32 (%) | 48.5 to 48.6 | 49.7 to 49.8 | 47.4 to 47.5 |
| Phase driver 20-80 % edge, worst (ps) | 8.9 | 13.0 | 6.8 |
| UI widths at code 32 (ps) | 37.54 to 37.74 | 39.51 to 39.71 | 35.85 to 36.07 |
| dcc power, each (mW) | 0.201 | 0.186 | 0.228 |
| qtrim power, each (mW) | 0.073 | 0.064 | 0.086 |
| Four phase drivers with their loads (mW) | 0.199 | 0.176 | 0.227 |
| Clock path total (mW) | 0.746 | 0.676 | 0.854 |
| Bench CPU (minutes) | 46 | 42 | 52 |

The first dcc reached +-11.1 to +-12.6 ps with steps from 0.19 to 0.67 ps, a centre drift of up to 2.6 ps, and about 2 ns of settling after a carry. The revised dcc trades that range for a finer step and a centre that stays within 0.07 ps at the codes the bench's errors need. Its largest step in this sweep misses 0.35 ps, and two steps are slightly negative, but the pattern follows the sweep order and not the code (see the note on settling after a code change). Settled, the carry from 31 to 32 moves each crossing by 0.253 ps at typical, 0.255 ps at slow and 0.267 ps at fast, and the static runs put the end steps about 1.1 times above the middle ones. The sweep with a longer dwell below confirms the step. The qtrim and phase drivers did not change.

## Sweep with a dwell of 6 + j periods

The sweep ran again at each corner with every code held 6 + j periods after a change of bit j (`DWELL_BASE` in benches/clockpath.py, now the bench's setting), outside signoff, `SIGNOFF_CORNER=C python3 benches/clockpath.py`, schematic. The circuits are those of the table above.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| dcc range, plus / minus (ps) | 8.01 / 8.27 | 8.04 / 8.30 | 8.70 / 8.97 |
| dcc largest step (ps) | 0.311 | 0.314 | 0.330 |
| dcc smallest step (ps) | 0.218 | 0.213 | 0.236 |
| dcc centre drift, whole range (ps) | 0.24 | 0.20 | 0.16 |
| dcc codes for +8 and -8 ps of error | 16, 48 | 16, 48 | 17, 46 |
| Periods to settle after the 31 to 32 carry | 8 | 9 | 8 |
| qtrim largest / smallest step (ps) | 0.124 / 0.105 | 0.133 / 0.120 | 0.136 / 0.106 |
| Bench CPU (s) | 3366 | 3150 | 3901 |

With the longer dwell the largest dcc step is 0.31 to 0.33 ps, inside the 0.35 ps of the architecture at all three corners, and every step is positive, so the trim is monotonic. The steps of 0.46 to 0.54 ps and the two slightly negative ones in the first sweep came from bit 0 being measured two periods after its change (doc/notes/clock-dcc-code-settling.md), not from the circuit. The ranges moved by 0.05 ps or less. The runs shared the machine with a CI run, so their CPU figures are high.

## Quadrature trim budget

Design review R17 asks the qtrim range to hold the bench's 0.5 ps skew, the dcc centre drift at the codes that the bench's errors need, and 4 sigma of the quadrature detector's offset. The offset is 30 mV at a gain of 4 vdd / T, so 1.80 ps at slow, 1.71 ps at typical and 1.63 ps at fast. For the drift we add the magnitudes at the +8 ps and -8 ps codes, as if the two pairs drifted in opposite directions. Both flips of the loop must lie inside the range, so we compare the sum with the smaller side of the qtrim range.

| Corner | Offset (ps) | Drift (ps) | Needed (ps) | qtrim range, smaller side (ps) | Margin (ps) | Margin (codes) |
|---|---|---|---|---|---|---|
| Typical | 1.71 | 0.11 | 2.32 | 3.32 | 0.99 | 9 |
| Slow | 1.80 | 0.11 | 2.42 | 3.81 | 1.39 | 11 |
| Fast | 1.63 | 0.02 | 2.16 | 3.33 | 1.18 | 10 |

The needed range is 19 to 21 codes of the 31 on the shorter side, so the qtrim stays as it is.

## Open points

- The sweep's dwell of 4 + j periods was too short for bit 0, which inflated the largest dcc step. The rerun with 6 + j periods (above) meets the step at three corners.
- At code 32 the duty at the phase driver output is 47.4 to 49.8 % (see the table). The duty loop corrects this offset together with the bench's error, so the codes that the loop finds move by a few codes from those in the table.
- The range depends steeply on the unit current density, Cx and the bias decoupling, so any change to them needs the sweep at all three corners.
- No mismatch run, no run with doubled wire loads, and no run with the bench's duty and quadrature errors were made.
