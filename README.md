# Llavo

Llavo is a 25 Gb/s NRZ transmitter slice for the point-to-point hops between buffer chips of fully buffered memory modules. It is a quarter-rate CML design on the ASAP7 predictive FinFET kit at 0.7 V, pre-layout, with energy per bit as the first concern. Four 6.25 GHz clock phases from the bench pass through duty-cycle and quadrature trims. A static CMOS serialiser brings the 16-bit word down to four streams, and two 4:1 muxes of series NMOS pass devices, gated by the quadrature phases, form the cursor and the post-cursor one UI late. A CML pre-driver per stream feeds a driver of 24 identical segments, each steered to the cursor, the post-cursor or a common-mode lift, with 50 ohm loads on die and a tail DAC near 8 mA. The slice trains itself: duty detectors on each phase pair and a quadrature detector, each an RC average into a StrongARM whose inputs the logic swaps, close three loops in the logic, which sets the trim codes at the midpoint of the flips in both swap states so that comparator offset cancels. A pad monitor (swap gates, a 7-bit threshold DAC and the same StrongARM) decides once per quarter-rate period in the middle of a chosen slot at the pads, and the logic's threshold scan measures the pad eye with it, the swap again cancelling the comparator's offset. The transmitter follows the quarter-rate backend of the FBDIMM serial link (A 1.8W 115Gb/s Serial Link for Fully Buffered DIMM with 2.1ns Pass-Through Latency in 90nm CMOS, ISSCC 2008, paper 25.6, transmitter section).

```
 logic (SystemVerilog, clk_ser = ckdiv4): PRBS7/31, 32:16, regs, sequencer, 3 x dutyloop, tscan
     | d[15:0]        | dcc/qtrim codes, segment enables, tail     ^ detector decisions
 ck0/90/180/270 --> [dcc I][dcc Q] --> [qtrim I (code 32)][qtrim Q] --> phase drivers p0..p270
 (bench, 50 ohm)                                        |        +--> [dutydet I][dutydet Q][quaddet]
        +--> [div2 -> div4] --> [ser16to4: 16:8, 8:4, rank on ck270, ck90 register, per-phase latches]
                                    | qc[3:0] cursor, qp[3:0] post-cursor (true and complement)
                         [mux4 cursor]        [mux4 post]
                               |                   |
                         [predrv cursor]     [predrv post]
                               +--------+----------+
                 [driver: 24 segments C/P/lift, 2 x 50 ohm to vdd, tail DAC]
                                        | txp/txn, 200 fF pad each --> [monitor: swap, 7-bit DAC, sa, monclk, mondes] --> mon[3:0] to tscan
                 [channel: package, connector, board, connector, package; 14 dB at 12.5 GHz]
                                        | 200 fF pad each
                 [bench receiver: 2 x 50 ohm to a centre tap on 10 pF, sampler in post-processing]
```

## Results

Every transistor figure below is from the schematic (ngspice on the hand-written netlists with estimated wire loads, no layout), made by the named bench in the sign-off run of this tree (`signoff run signoff/llavo.toml`). Model figures come from the real-number model around the real logic, with parameters from block runs at the same corner in the same bench run. The lane carries PRBS7 from the RTL through the whole transistor slice, the channel and the bench receiver, with the bench's clock errors (I +8 ps, Q -8 ps, quadrature +0.5 ps) and the codes that the logic found on the model.

| Row (specification) | Limit | slow | typical | fast | Bench, source |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 errors, 254 bits or more | 0 / 259 | 0 / 260 | 0 / 256 | lane, schematic |
| Far-end eye height | 30 mV or more at slow | 49.7 mV | 71.9 mV | 77.4 mV | lane, schematic |
| Far-end eye width | 0.45 UI or more at slow | 0.87 UI | 0.88 UI | 0.87 UI | lane, schematic |
| Energy per bit, serialiser input to pads | 1.0 pJ/bit or less at typical (stretch 0.6) | 0.303 pJ/bit | 0.341 pJ/bit | 0.396 pJ/bit | lane, schematic |
| Model's eye against the transistors | 20 % or less | 4.7 % | 0.4 % | 0.3 % | lane, model and schematic |
| Spread of the four UI widths after correction, worst of four error cases (I and Q each +-8 ps) | 2 ps or less | 0.83 ps | 1.21 ps | 1.09 ps | clocks, schematic |
| Cold bring-up | 4096 word clocks or less | 780 | 697 | 631 | model |
| Clock error beyond range flagged | flag raised, never locks | raised | raised | raised | model |
| Detector decisions disagreeing with the model (project row) | 0 | 0 of 18 | 0 of 18 | 0 of 18 | model, schematic against model |
| Monitor's residual offset after swap averaging, worst of 20 seeds | 6 mV or less | 3.25 mV | 3.00 mV | 3.12 mV | monitor, schematic |
| Monitor DAC reach at the pads | 320 mV or more | 341.5 mV | 351.9 mV | 363.2 mV | monitor, schematic |
| Threshold scan against the model's pad eye | 20 % or less | 1.2 % | 0.6 % | 0.27 % | model |
| Pad eye edges the transistor scan misses by more than 8.5 mV | 0 | 0 (1.65 mV at worst) | 0 (3.26 mV) | 0 (3.60 mV) | lane, schematic replay |
| Monitor sampling instant against the middle of the pad UI, pads stepped through the front end, worst of nominal devices and 20 seeds (project row) | 10 ps or less | +7.75 ps | -6.25 ps | -8.75 ps | monitor, schematic |
| Monitor capture margin against rising ckdiv4, four phase settings, worst of nominal devices and 20 seeds (project row) | 200 ps or more | 207.5 ps | 216.9 ps | 227.6 ps | monitor, schematic |
| Swing into 100 ohm, all segments on cursor | 300 mVppd or more at slow | 414.9 mVppd | 397.9 mVppd | not rerun | driver |
| Swing over 20 mismatch seeds, worst | 300 mVppd or more at slow | 389.0 mVppd | 340.9 mVppd | 305.9 mVppd | mismatch, schematic |
| Largest de-emphasis | 8 dB or more at slow | 9.41 dB | 9.50 dB | not rerun | driver |
| Largest de-emphasis step | 2 dB or less at slow | 1.14 dB | 1.16 dB | not rerun | driver |
| Serialiser bits out of order (project row) | 0 | 0 | 0 | 0 | serialiser |
| Logic bench failures / cases, reset unknowns | 0 failures, 5 cases or more, 0 unknowns | 0 failures in 16 cases, 0 unknowns | | | logic (Icarus, model) |
| Flow rows | | not built | | | |

The figures above are from `.ci/run` on a clean clone of commit 8bcc6cc with an empty HOME and nothing else on the machine, which took 53.8 minutes on 8 cores, printed 353 CPU minutes and ended SIGNOFF OPEN, exit 0, with every row that failed on the pending list. The driver's typical figures come from the driver bench at typical on commit 9905225, with the same tail DAC, since its rows sit at slow, and its fast figures were not rerun with the new DAC. The two monitor timing rows take every seed's monclk and mondes offsets as well (doc/notes/monitor-timing-mismatch.md). The datasheet (doc/datasheet.md) has the block figures, the monitor, the power by block against the budget, the eye model's noise and jitter, and each bench's CPU time. The training trace on the model is in doc/plots/training_trace.png, the UI widths before and after correction in doc/plots/ui_widths.png, the slow eye at drawn and doubled wire loads in doc/plots/eye_slow_wires.png, and the model's threshold scan in doc/plots/scan_slow.png. The UI widths plot is from the clean-clone CI run of commit 6c9d4b8, whose clock path is the one of this tree. The other plots are from earlier runs, which the datasheet names where it shows them, and were not redrawn.

Not met, each with its reason and figure in `signoff/pending`: the logic's OpenROAD flow and its six rows, the planted faults other than the serialiser's, the clock path's part of the mismatch bench and its two rows, which the built clock path already fails at slow, the dcc's range at slow and its largest step at fast since its trim groups were switched in series, the dcc at the crossed corners and the quadrature detector's bench at one, and the CPU of the monitor bench (60 to 78 CPU minutes a corner, with every seed timed), of the model and of three clocks runs against their budgets a run, with which the clean-clone CI run of 123c8a6 printed 429 CPU minutes and took 63.7 minutes on 8 cores, past its 360 and 60 (doc/notes/ci-time.md). The monitor has not been run whole at the crossed corners.

### Mismatch and the monitor's DAC

The mismatch bench gives every device of the tail DAC, its replica and the 24 segments its own threshold offset (sigma_vt = 30 mV / sqrt(nfin x m)) over 20 fixed seeds, numpy default_rng seeds 1 to 20, and reads the swing into 100 ohm with all segments on cursor at code 25:

| Figure | slow | typical | fast |
|---|---|---|---|
| Worst seed | 389.0 mVppd (seed 20) | 340.9 mVppd (seed 20) | 305.9 mVppd (seed 20) |
| Nominal | 415.1 mVppd | 397.8 mVppd | 372.4 mVppd |
| Spread, highest less lowest | 46.4 mV | 110.4 mV | 134.1 mV |

The swing_mismatch row reads the slow column. The monitor's DAC reaches 341.5 mV, 351.9 mV and 363.2 mV at slow, typical and fast, with a step of 5.41, 5.59 and 5.77 mV, since its unit current is now a fraction of vdd over a resistor of the same kind as its level shift. The figures are from the CI run named above (doc/notes/taildac-matching.md, doc/notes/monitor-dac-reach.md).

### Doubled wire loads

Every wire load doubled (wirescale 2), lane bench with the bench's clock errors and the codes that the logic found at those loads, schematic:

| Figure | slow, drawn | slow, doubled | typical, drawn | typical, doubled | fast, drawn | fast, doubled |
|---|---|---|---|---|---|---|
| Errors / bits | 0 / 259 | 0 / 640 | 0 / 260 | 0 / 640 | 0 / 256 | 0 / 637 |
| Eye height | 49.7 mV | 31.5 mV | 71.9 mV | 71.0 mV | 77.4 mV | 76.9 mV |
| Eye width | 0.87 UI | 0.65 UI | 0.88 UI | 0.88 UI | 0.87 UI | 0.86 UI |
| Energy | 0.303 pJ/bit | 0.306 pJ/bit | 0.341 pJ/bit | 0.343 pJ/bit | 0.396 pJ/bit | 0.398 pJ/bit |

The slow and typical columns are from the clean-clone CI run of commit 8bcc6cc, the fast columns from the lane bench at fast on commit f2ada18 (the CI runs no doubled lane at fast). The doubled-wire lanes compare 640 bits and check their settling on twins four PRBS7 periods (508 UI) apart, which share slot and bits, because with doubled loads the pad's slots alternate long and short, and every comparison over 127 UI scatters by about 1 to 2 % at slow (doc/notes/lane-slow-settling.md). The slow doubled lane passes that check (1s 0.50 %, 0s 0.22 %), so signoff measures both stretch rows, and its eye meets the 30 mV row by 1.5 mV. Over its first 259 bits the same run reads 32.8 mV and 0.67 UI, so the longer window, which shows every bit of the pattern in every slot, costs about 1.3 mV. Doubling the loads costs 18 mV and 0.22 UI at slow, almost all of it in the mux (doc/notes/doubled-wires.md), and about 1 mV at typical.

## Set-up and use

The sign-off command `signoff` must be installed on the machine. It judges every row of the specification, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The project also needs ngspice 45 with OSDI, Icarus Verilog 13, Verilator, Yosys with read_slang and the ASAP7 kit under `$PDK_ROOT`. On a fresh machine these two commands do all the set-up (they install the Python packages of `requirements.txt`):

| Command | What it does |
|---|---|
| `make lane` | Trains the model at the typical corner and runs the whole transistor lane with the logic's codes, through `signoff sim` |
| `make test` | Runs the project's own tests (measurements, channel, RTL, model, co-simulation) |

`make bench BENCH=clocks CORNER=slow` runs one bench at one corner (the clocks bench also needs `SIGNOFF_DUTY_I_PS` and `SIGNOFF_DUTY_Q_PS` outside signoff). `make signoff` runs the whole sign-off, as CI does after the tests (`.ci/run`). `make budget` prints the power budget worked out from the netlists, `make crossings` runs each block's short bench at the crossed corners, `make wires CORNER=fast` runs the lane bench with every wire load doubled, and `make replay-seed LANE=folder SEED=N CORNER=slow` replays a finished lane run's pads into the monitor front end of one mismatch seed (all outside CI).

## Slice ports

| Port | Direction | Description |
|---|---|---|
| ck0, ck90, ck180, ck270 | in | 6.25 GHz quarter-rate phases, CMOS levels |
| rstn | in | Active-low reset of the dividers, synchronised to ck0 inside the slice |
| d0 .. d15 | in | Parallel data, d0 sent first, launched by the logic on rising ckdiv4 and captured on its falling edge |
| ckdiv4 | out | 1.5625 GHz clock of the logic |
| dcci5 .. dcci0, dccq5 .. dccq0 | in | Duty trim codes of the I and Q pairs, offset binary, 32 is no trim |
| qtq5 .. qtq0 | in | Quadrature trim code of the Q pair, 32 is the middle |
| ecK, ecbK, epK, epbK, elK, elbK (K = 0 .. 23) | in | Segment enables and complements from the register block: cursor, post-cursor, lift |
| ddi_swap, ddi_clk, ddq_swap, ddq_clk, qd_swap, qd_clk | in | Input swap and StrongARM clock of the I duty, Q duty and quadrature detectors |
| ddi_out, ddq_out, qd_out | out | Detector decisions |
| mon_swap, mon_thr6 .. mon_thr0, mon_ph1, mon_ph0 | in | Monitor input swap, threshold code (64 is zero) and slot |
| mon3 .. mon0 | out | Four monitor decisions 4 UI apart, mon0 the earliest, loaded once per ckdiv4 period |
| tc4 .. tc0 | in | Tail DAC code |
| iref_dcci, iref_dccq, iref_qti, iref_qtq, iref_pdc, iref_pdp, iref_tail, iref_mon | in | 25 uA references sourced into the slice |
| txp, txn | out | Differential output pads |
| vdd_ck, vdd_ser, vdd_mux, vdd_pd, vdd_drv, vdd_det, vdd_mon | supply | Supplies of the clock path, serialiser, muxes, pre-drivers, driver, detectors and monitor, kept apart so the lane measures power by block |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file, hand-written SPICE; txslice.sp is the top, driver.sp, dutydet.sp, quaddet.sp and monitor.sp are levels |
| benches/ | The bench script behind the model, clocks and lane benches (train.py) with the model's scan and the lane's scan replay, the driver, serialiser, monitor and logic benches, their decks and measurements, the plots, the power budget and the crossed corners |
| model/ | Real-number SystemVerilog of the clock path, detectors, monitor, data path and channel around the real logic |
| channel/ | The RLGC channel generator, its generated subcircuit and the FFE study |
| rtl/ | Synthesisable SystemVerilog of the logic: llavo_logic with regs, sequencer, dutyloop, tscan and the data path |
| tests/ | pytest tests, Icarus benches, test cases (tests/cases) and bring-up stand-ins |
| doc/ | Datasheet, design review table, engineering notes and plots |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
