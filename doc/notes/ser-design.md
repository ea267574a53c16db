# Divider and 16:4 serialiser

div makes ckdiv2 (3.125 GHz) from the buffered ck0 and ckdiv4 (1.5625 GHz) from ckdiv2, with one toggle flip-flop each, so every ckdiv4 edge follows a rising ckdiv2 edge by construction. Both are cleared while the slice reset rstn is low. rstn clears a two-flip-flop synchroniser on ck at once, and the dividers are released on the second ck edge after rstn rises. ckdiv4 clocks the 16:8 stage and is the clock of the logic.

ser16to4 is a tree of static CMOS transmission-gate latches and 2:1 muxes. The 16:8 stage captures d[15:0] on the falling edge of ckdiv4, holds the upper byte half a cycle in a pre-alignment latch, and muxes on the ckdiv4 level. The 8:4 stage repeats this on ckdiv2, capturing each 16:8 output in the middle of its 320 ps window. Both mux stages invert, so the 8:4 outputs (s0 to s3) are true again. A rank of four flip-flops on the rising edge of ck270 retimes them, a second rank on ck90 delays three of them by 80 ps, and eight output latches drive the cursor and post-cursor mux4.

## Ports

| Block | Ports, in order |
|---|---|
| div | ck rstn ckdiv2 ckdiv4 vdd vss |
| ser16to4 | d0 ... d15 ckdiv4 ckdiv2 ck0 ck90 ck180 ck270 qc0 qc1 qc2 qc3 qcn0 qcn1 qcn2 qcn3 qp0 qp1 qp2 qp3 qpn0 qpn1 qpn2 qpn3 vdd vss |

qc[k] and qcn[k] feed slot k of the cursor mux, and qp[k] and qpn[k] slot k of the post-cursor mux. The clock pin of div is one inverter of 2 low-VT fins each side, which the slice matches with a dummy on the other three phases.

## Bit order

Stream j of the 8:4 stage carries d(j), d(j+4), d(j+8) and d(j+12), one nibble each quarter-rate period. Each nibble starts in slot 1, so the serial order at the mux output is d0 first and d15 last.

| Bit of the nibble | Slot | Cursor latch | Post-cursor latch, bit one UI earlier |
|---|---|---|---|
| d(4m) | 1 | qc1 from rank r0 | qp1 from hold latch h3 (previous nibble's d(4m-1)) |
| d(4m+1) | 2 | qc2 from rank r1 | qp2 from rank r0 |
| d(4m+2) | 3 | qc3 from second rank t2 | qp3 from second rank t1 |
| d(4m+3) | 0 of the next period | qc0 from second rank t3 | qp0 from second rank t2 |

The word reaches the 8:4 outputs four quarter-rate periods after the ck0 edge that made the capturing ckdiv4 edge fall. The rank takes it 120 ps later, and d0 leaves in slot 1, 840 ps (21 UI) after that ck0 edge. Measured from the capturing ckdiv4 falling edge at the pin, the latency is 786 ps at typical.

## Retime timing

With ck0 rising at 0 ps, slot k spans [40k, 40k+40). Every output latch of slot k, cursor and post-cursor alike, is clocked by phase k and is transparent while phase k is low. It closes as its slot opens and reopens 40 ps after the slot has closed, when the mux's data-side device for that slot is already off.

| Latch | Closes at (ps) | Data from | Data valid (ps) |
|---|---|---|---|
| rank r0..r3 | 120 (ck270) | 8:4 outputs | about 67 to 210 at typical |
| second rank t1..t3 | 200 (ck90) | r1..r3 | 120 + clock-to-q onward |
| qc1 | 200 (ck90) | r0 | 120 + clock-to-q onward |
| qc2, qp2 | 240 (ck180) | r1, r0 | 120 + clock-to-q onward |
| qc3, qp3 | 280 (ck270) | t2, t1 | 200 + clock-to-q onward |
| qc0, qp0, h3 | 320 (ck0) | t3, t2, t3 | 200 + clock-to-q onward |
| qp1 | 360 (ck90) | h3 | h3 holds until ck0 falls at 400 |

We chose this over clocking each post-cursor latch by the phase before its slot. In that scheme qp1 (on ck0) and qp3 (on ck180) reopen exactly as their slots close and take a new bit one latch delay later, while the mux's data-side device is still turning off. Here no latch output moves within 40 ps of its slot closing. The cost is one extra flip-flop in the second rank (t1) and the hold latch h3, which keeps qp1 off the ck90 edge that moves t3.

The four phases present equal loads. Each phase pin drives one inverter of 3 low-VT fins each side, and gate-only dummies bring each phase's two local clock nets to the fin count of ck270 (16n+14p and 14n+16p).

## Results

Serialiser bench, div and ser16to4 with two mux4 and two predrv as load, 144 PRBS7 bits after reset at each corner (the bench as first built, which started twice; since then it starts once and sends one settling word first, see the note on the serialiser bench's single start). Schematic, wire loads at 1x.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| order_errors (qc mid-slot) | 0 | 0 | 0 |
| post_errors | 0 | 0 | 0 |
| mux_errors, mux_post_errors | 0, 0 | 0, 0 | 0, 0 |
| rank setup, hold (ps) | 67.7, 74.5 | 47.0, 93.0 | 82.1, 65.9 |
| other retime latches, smallest setup, hold (ps) | 64.1, 48.5 | 58.2, 51.3 | 67.6, 45.8 |
| output settle ahead of the slot (ps) | 40.6 | 26.2 | 49.3 |
| 16:8 capture of d, setup, hold (ps) | 238.6, 399.3 | 246.3, 390.9 | 234.4, 404.0 |
| 8:4 capture of the 16:8 outputs, setup, hold (ps) | 114.0, 186.4 | 95.6, 197.1 | 125.0, 180.0 |
| latency, ckdiv4 fall to slot 1 (ps) | 785.8 | 764.3 | 797.7 |
| div_ok | 1 | 1 | 1 |
| ser16to4 power (mW) | 0.144 | 0.125 | 0.175 |
| div power (mW) | 0.017 | 0.015 | 0.020 |

Margins are from the last data transition to the latch's local closing edge (the midpoint of its two clock inverters), and from the closing edge to the next transition. The power of ser16to4 includes the charge that its output drivers pass into the mux4 outputs. Budgets at typical are 0.5 mW for ser16to4 and 0.15 mW for div.

## Open points

- The bench drives d[15:0] from inverters that switch about 106 ps after each rising ckdiv4 edge. The logic's own window of 0 to 250 ps was not swept.
- No mismatch run and no run with doubled wire loads were made.
- The bench's measurement helpers had no unit tests when these figures were taken; tests/test_serialiser.py now covers them.
