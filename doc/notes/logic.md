# Logic

The logic runs on one clock, clk_ser, which is the slice's ckdiv4 (640 ps). Its reset pin is the slice's own rstn. The synchroniser in llavo_txdata releases the internal reset on the fourth rising clk edge after rstn rises, and every other block takes that released reset. The logic never drives a reset into the slice, so it cannot stop the divider that clocks it (design review, R5). The 781.25 MHz word clock is word_en, high on every second cycle.

| Module | File | Contents |
|---|---|---|
| llavo_logic | llavo_logic.sv | Top |
| llavo_txdata | llavo_txdata.sv | Reset synchroniser, PRBS generator, 32:16, d register |
| prbs_gen, prbs_check | prbs.sv | PRBS7 and PRBS31, 16 bits a cycle |
| ser32to16 | ser32to16.sv | Core word to 16 bits a cycle, low half first |
| regs | regs.sv | Register bus, FFE decode onto the segment pins, tail code |
| sequencer | sequencer.sv | Bring-up order, time-outs, tap load, ready |
| dutyloop | dutyloop.sv | Flip search with swap averaging, three instances |
| tscan | tscan.sv | Threshold scan of the pad eye through the monitor |

The lane's d_cosim wrapper (llavo_cosim) still wraps llavo_txdata alone, with PRBS7 selected. The top instantiates the same module with the same reset count, so under the register defaults d carries the same words at the same latency in both.

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| clk | in | 1 | clk_ser (ckdiv4) |
| rstn | in | 1 | Asynchronous assert, released after 4 clk edges |
| core_word | in | 32 | Taken on cycles with word_en high |
| word_en | out | 1 | Word clock enable, every second cycle |
| d | out | 16 | To the serialiser, d[0] sent first |
| dcc_i, dcc_q, qtrim_q | out | 6 each | Offset-binary trim codes, 32 at reset |
| ddi_swap, ddi_clk, ddi_out | out, out, in | 1 each | I duty detector |
| ddq_swap, ddq_clk, ddq_out | out, out, in | 1 each | Q duty detector |
| qd_swap, qd_clk, qd_out | out, out, in | 1 each | Quadrature detector |
| seg_c, seg_p, seg_l | out | 24 each | Segment K on cursor, post-cursor or lift |
| seg_cb, seg_pb, seg_lb | out | 24 each | Complements of the three |
| tail | out | 5 | Tail DAC code |
| mon_thr | out | 7 | Monitor threshold code, 64 when no scan runs |
| mon_swap | out | 1 | Monitor input swap |
| mon_ph | out | 2 | Monitor slot |
| mon | in | 4 | Four monitor decisions a cycle, mon[0] the earliest |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 16 | Register write, taken on the rising clk edge |
| reg_rdata | out | 16 | Read-back of reg_addr, combinational |
| ready | out | 1 | Three loops locked and taps loaded |
| locked | out | 3 | {quad, q, i} |
| flag | out | 3 | {quad, q, i}, flip at a code end or time-out |
| taps_loaded | out | 1 | The segment and tail pins carry the register settings |

Every output is a register or a decode of registers, and all of them are known from the first reset edge on. benches/logic_reset.sv counts the output bits that are ever x or z while reset is held and for 64 cycles after its release, with every register address read once. It prints `reset_unknown_outputs = N` (0 of 224 bits today).

## Registers

Addresses not listed read 0. Bits not listed are reserved and read 0.

| Addr | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | [0] retrain (pulse, reads 0), [1] pattern (0 PRBS7, 1 PRBS31), [2] source (1 PRBS, 0 core word), [3] scan start (pulse, reads 0) | 0x0004 |
| 0x1 | FFE | rw | [3:0] setting 0..11, a larger value is stored as 11 | 11 |
| 0x2 | TAIL | rw | [4:0] tail code | 25 |
| 0x3 | SCAN | rw | [1:0] monitor slot for the next scan | 0 |
| 0x4 | STATUS | ro | [0] ready, [3:1] locked {quad, q, i}, [6:4] flag {quad, q, i}, [7] taps loaded, [8] bring-up running | |
| 0x5 | DCC | ro | [5:0] dcc_i, [13:8] dcc_q | |
| 0x6 | QTRIM | ro | [5:0] qtrim_q, [12:8] tail code on the pins | |
| 0x7 | SCAN_STATUS | ro | [0] busy, [1] done, [2] aligned, [3] upper edge valid, [4] lower edge valid | |
| 0x8 | EDGES | ro | [7:0] upper edge, [15:8] lower edge, signed, in half DAC steps, 0 if not valid | |
| 0x9 | UPPER_CODES | ro | [6:0] first-hit code with swap 0, [14:8] with swap 1, 0 if none | |
| 0xA | LOWER_CODES | ro | as UPPER_CODES, for the lower edge | |
| 0xB | CHECK_STATUS | ro | [0] checker lock, [1] locked with bits checked and no error | |
| 0xC | CHECK_ERRORS | ro | [15:0] errors, saturating at 0xffff | |
| 0xD | CHECK_BITS | ro | [15:0] bits checked / 65536 | |

A write to CONTROL sets the pattern and source bits every time, so a retrain or scan start must carry the current pattern and source. A write that changes either one reseeds the generator, clears the checker and clears the scan (design review, R11). The checker watches d itself. With the PRBS source it checks the generator, and with the core source it checks a PRBS that the core sends.

### FFE settings

The setting indexes the Driver settings table of the architecture. Segments 0 to Nc-1 are on cursor, the next Np on post-cursor and the rest on lift.

| Setting | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Nc/Np/Nl | 24/0/0 | 23/1/0 | 22/2/0 | 21/3/0 | 20/4/0 | 19/5/0 | 16/5/3 | 17/6/1 | 15/6/3 | 16/7/1 | 15/7/2 | 16/8/0 |

Until the taps load, every segment is on lift and the tail holds code 25. We chose that setting because the driver then puts no data on the pads while the clocks are being trimmed, and it still draws its running supply current through the lift legs. The tail bias therefore settles during bring-up rather than after it (design review, R21), and with the default registers the tap load changes only the segment selects. The pins follow the registers from the tap load on, so a later write to FFE or TAIL takes effect on the next cycle. A retrain returns the pins to the safe setting until its own tap load.

## Bring-up

The sequencer starts by itself once the reset is released:

1. The I and Q duty loops start together, with a time-out of 3400 cycles.
2. The quadrature loop starts once both have finished, with its own 3400-cycle time-out.
3. The taps load, and ready follows one cycle later if all three loops locked.

A loop that is still running at its time-out is stopped, its code returns to 32 and its flag is raised. The sequence goes on to the tap load in every case, so that the link runs with whatever codes it has, but ready stays low. A retrain (CONTROL bit 0) clears locked, flag, ready and the tap load and starts again at step 1, with each loop searching from its present code.

## Trim loop

The three loops use the rule of the design review's R3. Each finds the code where its detector's decision flips with the inputs straight and the code where it flips with them swapped, and sets their rounded midpoint, so the comparator's offset cancels to within half a step.

The logic takes decision = out XOR swap, and a 1 always means "lower the code". For the duty loops that is a high time of ckp above that of ckn, and for the quadrature loop a Q pair that is late against I.

Decision timing:

- det_clk is high for exactly one clk cycle per decision.
- det_out is read on the fourth rising clk edge after det_clk rose, which is also the edge on which the next strobe rises. The read samples the old value because det_clk only changes after that edge. A detector therefore has at least two full cycles (1280 ps) to decide.
- After every code step and every swap change, the loop waits 17 cycles (SETTLE_CYCLES = 16 plus the state change, about 10.9 ns against the two 1 ns RC poles), takes one decision and discards it, then takes three decisions and uses their majority.

One code evaluation therefore costs 33 cycles, or 16.5 word clocks.

The search works as follows:

1. With swap 0, the loop steps from its start code one code at a time in the direction of the decisions until the decision reverses. The flip pair is the last code and the one before it, and f0 is its lower code.
2. It sets swap 1 and repeats the walk from where it stopped, giving f1.
3. The code becomes (f0 + f1 + 2) / 2, rounded down, which is the midpoint of the two balance points (f + 0.5) rounded half up. The residual is under one code.

The walk stays inside codes 1 to 62. Lock means that both flip pairs lie inside that range. If a decision at code 1 still says lower, or one at code 62 still says higher, the flag is raised, locked stays low and the code returns to 32. A detector that never flips therefore flags after at most 32 evaluations (about 530 word clocks). The loop never locks on a time-out either.

The longest search that can still lock from code 32 runs 32 evaluations down to code 1 and 62 back up, 94 evaluations or 3102 cycles, which is inside the 3400-cycle time-out. A retrain that starts near one end can need up to 124 evaluations for a flip pair at the far end. That case needs about 30 codes of offset and is then flagged by the time-out.

### Bring-up length

The number of evaluations is about |c0 - f0| + |f0 - f1| + 3, with c0 = 32 on a cold start, and the offset in codes sets |f0 - f1|. With the detector gains of the architecture at the slow corner (8.3 mV per ps of high time, 16.6 mV per ps of skew), a 0.3 ps dcc step is 5 mV and a 0.12 ps qtrim step 2 mV, so 30 mV of offset is 6 dcc codes and 15 qtrim codes each side. tb_logic closes the loops around linear detectors with those gains and the bench's errors (I +8 ps, Q -8 ps, quadrature +0.5 ps):

| Case | Offsets I, Q, quad (mV) | Word clocks to ready | Codes (balance) |
|---|---|---|---|
| bench_case | +30, -30, +30 | 1456 | 19, 46, 28 (18.7, 45.3, 27.8) |
| offsets_reversed | -30, +30, -30 | 1093 | 19, 46, 28 |
| fine_steps (0.2 ps, I -8 ps, Q 0 ps) | 0, +20, 0 | 549 | 52, 32, 28 (52, 32, 27.8) |

These are the architecture's gains. With the slice's own gains at slow, the bench_case offsets fail: both duty loops flag.

The count runs from the release of the logic's reset to ready. The quadrature step is the longest because of its small gain a code. With both time-outs the sequence ends after about 6810 cycles (3405 word clocks) at most, so even a flagged bring-up ends inside the 4096 word clocks of the specification.

## Threshold scan

tscan measures the inner edges of the pad eye through the monitor (architecture, Blocks: monitor, and design review R10, R12 and R14). Threshold code 64 is 0 mV, and each code moves the threshold by one DAC step at the pads, about 5.4 to 5.8 mV on average at the three corners (datasheet, Pad monitor), so a code is converted through the levels characterised at the corner. The scan only uses codes 1 to 127, and between scans mon_thr stays at 64 and mon_swap at 0. mon_ph is loaded from the SCAN register when a scan starts, and the scan waits 16 cycles for the monitor to realign before it reads.

mon is registered once on entry. The scan keeps its own copy of the PRBS7 period and rotates it by 16 bits each cycle, so bits 0, 4, 8 and 12 of the copy are the bits expected for mon[0] to mon[3]. Only PRBS7 can be scanned. With another source or pattern the alignment fails.

The scan runs these steps:

1. **Alignment.** At code 64 with swap 0, each of the 127 possible alignments is tried in turn. A decision that differs from the expected bit moves the copy by one more bit, to the next alignment. An alignment stands after 32 cycles (128 decisions, every bit of the period) without a mismatch. A wrong alignment differs in half the bits, so it fails within a few cycles. If none of the 127 stands, the scan ends with aligned low and no edges.
2. **Edges.** The scan takes four walks in order: upper edge with swap 0, upper with swap 1, lower with swap 0, lower with swap 1. A walk counts, at each code, the 1s read low (upper edge) or the 0s read high (lower edge), with read = mon XOR swap. A code is held for up to 32 cycles after 8 cycles of settling and is left at its first hit. The walk starts at mid threshold and moves outward while the code is clean, or inward while it hits, and the edge code is the first code that hits, seen from the eye.
3. **Result.** Each walk is counted in pad-referred steps s from mid threshold, with code 64 + s under swap 0 and 64 - s under swap 1, because the swap negates the pad voltage at the sampler. The offset moves the two states' s in opposite directions, so the edge is the midpoint of the two. Each state's edge is placed midway between its last clean code and its first hit, half a step inside the first hit, so the upper edge is reported as s0 + s1 - 1 and the lower as s0 + s1 + 1, in half DAC steps, not in mV; EDGES holds both. The first-hit midpoint alone lay up to a whole step outside the true edge, which at slow, with a 6.1 mV step, left the lane's replay 10.75 mV outside the pad's upper edge against the 8.5 mV allowed (note on the scan replay).

No edge lies inside the DAC's range if a walk leaves |s| <= 63 without a flip, or if its first hit lands on an end code (1 or 127). The edge then reads invalid, and both the edge and its code read 0, so an end code is never reported as an edge. A change of pattern or source clears the results and stops a running scan.

A scan of a pad eye with inner edges near ±150 mV takes about 5300 cycles (2650 word clocks). tb_tscan checks it against exact first-hit codes with offsets of +27 mV and -33 mV at three slots and three latencies, an inward walk, two no-edge cases and a stream it cannot align to.

## Verification

The tests are in tests/rtl and run from tests/test_rtl.py:

| Testbench | What it covers |
|---|---|
| tb_dutyloop | Offsets of 0 and ±20 mV at dcc gain give the same code, ±30 mV at qtrim gain, both code ends, never-flipping detectors, errors beyond the range, abort, strobe width and spacing, settling before every strobe. Its detector answers x until two cycles after a strobe and for the first decision after a change. |
| tb_sequencer | Start order, quadrature after both duty loops, tap load after the quadrature loop, flags, each time-out and its length, retrain at the end and in the middle |
| tb_regs | Safe setting before the tap load, all twelve settings with exactly one enable a segment, complements, saturation, pulses, read-back |
| tb_tscan | Alignment, exact edge codes, inward walk, no edge, no alignment, clear |
| tb_logic | The top with linear detectors, PRBS7 on d, bring-up length and codes, bad clock, stuck detector, retrain from the register |

Verilator `--lint-only -Wall` is clean on llavo_logic, prbs_check, llavo_txdata and llavo_cosim. We waive DECLFILENAME for the whole run (prbs.sv holds a package and two modules) and UNUSEDSIGNAL on the reserved bits of reg_wdata in regs.sv. `yosys -p "read_slang ...; synth -top llavo_logic"` gives about 3200 generic cells and 660 flip-flops, with no latch.
