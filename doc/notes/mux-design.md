# Quarter-rate 4:1 mux

The mux follows the transmitter paragraph of "A 1.8W 115Gb/s Serial Link for Fully Buffered DIMM with 2.1ns Pass-Through Latency in 90nm CMOS" (Pfaff et al., ISSCC 2008, paper 25.6). Each slot is a pair of NMOS pass devices in series on each side, and each device is gated by one full-swing quarter-rate phase. The AND of the two phases is formed in the data path, so no 40 ps pulse exists anywhere in the slice. Cross-coupled PMOS devices restore the high level that the NMOS devices cannot pass.

The cursor and post-cursor muxes are two instances of this cell on the same four clock wires. Only the bits entering each slot differ, so the post-cursor stream is one UI late by construction.

## Ports

`.subckt mux4 dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 ck0 ck90 ck180 ck270 outp outn vdd vss`

| Pin | Direction | Description |
|---|---|---|
| dp0..dp3 | in | True data of slots 0 to 3, full-swing CMOS from the per-phase latches |
| dn0..dn3 | in | Complement data of slots 0 to 3 |
| ck0, ck90, ck180, ck270 | in | Quarter-rate phases from the phase drivers |
| outp, outn | out | Full-swing differential stream to the pre-driver |
| vdd, vss | supply | |

## Timing

Slot k is open while phase k and phase k-1 are both high, so slot 0 takes ck0 with ck270. The data-side device of slot k is gated by phase k-1 and the output-side device by phase k. The middle node therefore charges to the new bit during the 40 ps before the slot opens, and the slot opens on the output-side device with no stale charge behind it.

The data on dp[k] and dn[k] must be stable from 40 ps before slot k opens until 80 ps after it closes. The per-phase latches meet this when they change mid-way through the low half of phase k.

## Sizing

- Pass devices are super-low-VT with 12 fins. They pull the output low quickly and pass a higher level before the restorers take over.
- Restorers are super-low-VT PMOS with 4 fins. They set the rising edge, and the two-device stack still overpowers them on the falling side.
- Each middle node carries its 0.15 fF wire load. The outputs are loaded by the parent.
- At the slow corner the far-end eye is best near these sizes. In the eye model, 16-fin pass devices lost 5.1 mV, 10-fin ones gained 0.2 mV, and 3-fin or 6-fin restorers lost 2.2 or 1.4 mV. PMOS pass devices beside the NMOS ones, on the complement phases, gained 0.8 mV alone but nothing with the narrower pre-driver pair, because of the clock load they add.

## Results

Bench muxpd: 160 PRBS7 bits compared after 32 settling bits, the real pre-driver and the 24-segment driver as load. The second mux hangs on the same clock wires with static data. Power is the mux supply plus the charge drawn from the latch supply through the data pins. The clock pin charge is listed apart because it is counted with the phase drivers.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Differential eye height at best phase (mV) | 1193 | 822 | 1395 |
| Bit errors | 0 | 0 | 0 |
| Output edge, 20-80 % (ps) | 26 to 28 | 31 to 34 | 21 to 24 |
| Mux power (mW) | 0.043 | 0.034 | 0.055 |
| Clock pin load, one mux (mW) | 0.045 | 0.036 | 0.059 |

The budget is 0.4 mW for each mux with its load at typical.

The table is from the first pre-driver. With the present one (320 ohm loads, 52-fin pair) the slow-corner mux eye is 936 mV against 831.2 mV on the same bench, and the mux power 0.0324 mW.

## Open points

- The output crossing sits near 0.3 V, because the NMOS pass devices pull down faster than the restorers pull up. The pre-driver tail current dips at each crossing as a result (see the pre-driver note).
- No mismatch run and no run with doubled wire loads were made.
- The post-cursor mux is present only as clock load. Its data path is the same cell and was not simulated separately.
