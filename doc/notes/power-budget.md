# Power budget

The budget (benches/budget.py, `make budget`) works out the slice's power at typical (0.7 V, 25 Gb/s) from the netlists alone, with no simulation. It reads every circuits/*.sp, flattens txslice, and finds for each net its gate fins, its diffusion fins and the capacitors on it. Each switching net is booked to the block that drives it, so a block's figure carries the input load of the next stage. The phase drivers, for example, carry the mux, serialiser, divider and detector inputs on p0 to p270. Static power comes from the 25 uA references and the mirror ratios in the netlists.

We use the budget to see where the energy goes and to check the lane's measured figure. The lane prints measured power from its per-block supply pins, and the budget prints the same groups as `budget_vdd_<group>_mw` (ck, ser, mux, pd, drv, det) so the datasheet can set them side by side.

## Assumptions

| Quantity | Value |
|---|---|
| Gate capacitance a fin (RVT, LVT, SLVT) | 0.054, 0.058, 0.062 fF |
| Diffusion capacitance a fin | 0.011 fF |
| Clock nets | two toggles a cycle |
| PRBS data nets | a toggle on half of the bits |
| Energy a toggle | C x vdd^2 / 2 |
| Reference current | 25 uA each, counted in its block |
| Detector decisions | one in three ckdiv4 cycles (521 MHz), while the loops calibrate |
| Transconductance of a reference fin | 112 uS (one LVT fin at 25 uA) |

The capacitances come from ngspice runs at typical: the gate charge of a switching 10+10 fin inverter, which includes its Miller charge, and the drain charge of an off NMOS and PMOS, each over 0.7 V. The switching rates follow the clocking: 6.25 GHz for the quarter-rate phases, 3.125 GHz for ckdiv2 and 1.5625 GHz for ckdiv4, and 1.5625, 3.125 and 6.25 Gb/s for the serialiser's 16:8, 8:4 and retime stages. The mux outputs carry 25 Gb/s. The switching nets and their rates can be listed with `benches/budget.py --nets`.

A mirror with a source resistor (the pre-driver tail) is corrected to first order, I = N Iref / (1 + N gm R), where N is the fin ratio and gm the reference fin's transconductance. The driver's tail is the DAC current at code 25 times the ratio of a segment tail to the replica tail, times the 24 segments.

The budget leaves out short-circuit current, leakage, and nets that swing much less than the supply: the starved-leg sources in the dcc and qtrim, and the CML nets of the pre-drivers and driver, whose charge is already in their tail current. The bench clocks, the d pins and the logic's load on ckdiv4 are driven from outside the slice and are not counted. An RC averager on a clock draws vdd^2 / 4R from the driver of that clock, so the duty detectors' 10 kohm inputs are booked to the phase drivers (12 uW a phase).

## Results at typical

| Block | Instances | Switched C (fF) | Bias (mA) | Dynamic (mW) | Static (mW) | Total (mW) | pJ/bit |
|---|---|---|---|---|---|---|---|
| dcc (I and Q) | 2 | 103.3 | 0.100 | 0.316 | 0.070 | 0.386 | 0.0155 |
| qtrim (I and Q) | 2 | 35.5 | 0.100 | 0.109 | 0.070 | 0.179 | 0.0072 |
| phase drivers and clock loads | 4 | 45.5 | 0 | 0.188 | 0 | 0.188 | 0.0075 |
| dividers | 1 | 11.7 | 0 | 0.019 | 0 | 0.019 | 0.0008 |
| 16:4 serialiser | 1 | 150.5 | 0 | 0.128 | 0 | 0.128 | 0.0051 |
| 4:1 muxes | 2 | 26.4 | 0 | 0.066 | 0 | 0.066 | 0.0026 |
| pre-drivers | 2 | 0 | 3.697 | 0 | 2.588 | 2.588 | 0.1035 |
| driver, loads and tail DAC | 1 | 0 | 7.625 | 0 | 5.337 | 5.337 | 0.2135 |
| detectors | 3 | 46.5 | 0 | 0.084 | 0 | 0.084 | 0.0033 |
| whole slice | | | | | | 8.975 | 0.359 |

With every wire load doubled (`--wirescale 2`) the total rises by 0.06 mW to 0.362 pJ/bit. The lane measured the same small move (0.302 to 0.303 pJ/bit).

## Against the plan and the first lane

The planned and measured columns are those of the architecture's Energy budget. The measured block figures come from the block benches (driver, muxpd, clockpath, serialiser) with their own stand-in loads, and the whole-slice figure from the lane.

| Part | Planned (mW) | First lane, measured (mW) | Budget (mW) |
|---|---|---|---|
| driver at 8 mA, with tail DAC | 5.6 + 0.15 | 5.63 | 5.34 |
| pre-drivers | 2.0 | 1.75 | 2.59 |
| muxes with restorers | 0.8 | 0.18 | 0.07 |
| clock path: dccs, qtrims, phase drivers | 2.15 | 0.72 | 0.75 |
| detectors | 0.2 | not built | 0.08 |
| serialiser and dividers | 0.65 | 0.16 | 0.15 |
| whole slice | 11.55 (0.46 pJ/bit) | 7.56 (0.302 pJ/bit) | 8.98 (0.359 pJ/bit) |

- The clock path, serialiser and dividers agree with the benches within 10%. The largest share of the clock path (42%) is the twelve starved ramp nodes of the two dccs, 7 to 9 fF each at 6.25 GHz.
- The pre-drivers are the largest error. The mirror ratio alone gives 3.0 mA a pre-driver (4.2 mW for two), and the first-order degeneration brings it to 1.82 mA. The bench measures about 1.25 mA, because the tail device runs with its drain near 0.15 V, close to triode, which a small-signal correction cannot see. The budget is 0.84 mW high here.
- The driver's tail comes out at 7.5 mA from the ratios, while the driver bench measures 8.0 mA at code 25. The ratio does not see the small difference in drain voltage between the replica tail and the segment tails, which run close to triode.
- The muxes measure more than the budget because the muxpd bench books the charge that enters the data pins to the mux, where the budget books it to the serialiser's output latches. The restorers also fight the pass stacks on every transition, and that contention current is not in the budget.
- The detectors add little. The quadrature detector's XOR gates run all the time at the clock rate (about 70 uW), and the comparators only while the loops calibrate.

The budget is 1.4 mW above the lane, of which 0.84 mW is the pre-driver correction. At 0.36 pJ/bit it leaves the specification's 1.0 pJ/bit row and its 0.6 pJ/bit stretch row with a wide margin, and the driver and pre-drivers make up 88% of it. A lower energy per bit would have to come from the tail current, not from the CMOS blocks.
