# Model of the clock path, detectors and monitor

The model is real-number SystemVerilog around the real logic. `llavo_model` instantiates `llavo_logic` unchanged, clocks it from a model of the dividers, and closes the three trim loops through models of the clock path and the detectors. It also gives tscan a monitor on an ideal pad. The data path, channel and far-end eye are modelled separately (model/txpath_m.sv, model/channel_m.sv, model/eye_top.sv).

The model steps once per quarter-rate period (160 ps), not at a fine time step, so a bring-up of 8192 clk cycles takes a few CPU seconds in Icarus.

## Running it

From the repository root:

```
iverilog -g2012 -s llavo_model -o OUT.vvp -f model/sources.f
vvp -n OUT.vvp +params=FILE [+duty_i_ps=8 +duty_q_ps=-8 +quad_ps=0.5 ...]
```

The run ends by itself: 18 periods after ready (plus the scan or checker run when asked for), 512 clk cycles after the sequence has finished with a flag, or at the cycle limit. The period count stops the run as well, so a stopped clk_ser cannot hold it forever. `$fatal` (exit code 1) means the parameter file or a plusarg was refused. `$error` lines (`ERROR: ...`) are assertions that fired during the run.

| Plusarg | Default | Meaning |
|---|---|---|
| `+params=FILE` | required | Parameter file |
| `+duty_i_ps`, `+duty_q_ps`, `+quad_ps` | 8, -8, 0.5 | Bench clock errors |
| `+offset_i_mv`, `+offset_q_mv`, `+offset_quad_mv` | file | Detector offsets, override the file |
| `+max_cycles` | 16384 | Cycle limit in clk cycles |
| `+ffe_setting=N` | register default (11) | FFE setting written after the logic's reset release |
| `+scan_phase=K` | none | Run tscan at phase K after ready |
| `+scan_cycles` | 40000 | Cycle limit of the scan |
| `+pad_mv`, `+mon_offset_mv`, `+mon_step_mv` | 200, 0, 5 | Pad level, sampler offset and DAC step (optional file keys `monitor.pad_mv`, `monitor.offset_mv`, `monitor.step_mv`) |
| `+mon_latency_ui` | 50 | UI from d to the pad |
| `+dead_link` | off | Feed the PRBS checker constant streams after ready |

## Parameter file

One `key value` per line, `#` starts a comment. A line that is not exactly a key and a number, a number that does not parse, a repeated key, a delay key with a bad phase, edge, trim or code, and a required key that is missing all stop the run with `$fatal`. Keys the model does not use are ignored.

| Key | Unit | Use |
|---|---|---|
| `corner` | name | Printed back |
| `vdd_v` | V | Required, not used yet |
| `period_ps` | ps | Quarter-rate period |
| `delay.PHASE.EDGE.dcc.CODE` | ps | Absolute delay of p0, p90, p180, p270 at a dcc code, qtrim at 32 |
| `delay.PHASE.EDGE.qtrim.CODE` | ps | Absolute delay of p90, p270 at a qtrim code, dcc at 32 |
| `dutydet.i.gain_mv_per_ps`, `dutydet.q.gain_mv_per_ps` | mV/ps | Duty detector gain per ps of ckp high time |
| `dutydet.i.offset_mv`, `dutydet.q.offset_mv`, `quaddet.offset_mv` | mV | Input-referred offsets |
| `quaddet.gain_mv_per_ps` | mV/ps | Quadrature detector gain per ps of Q lateness |
| `rc.tau1_ns`, `rc.tau2_ns` | ns | The two RC poles of every detector |

Every phase and edge needs at least one dcc point, and p90 and p270 need at least one qtrim point for each edge. Any set of codes can be given, so a finer characterisation near the first-pass code (design review R16) needs no change to the model.

## clock_m

The bench phases of period n, relative to its start, carry the duty errors e_i and e_q symmetrically about each pair's centre and the quadrature error q on the Q pair:

| Phase | Rise | Fall |
|---|---|---|
| ck0 | -e_i/2 | T/2 + e_i/2 |
| ck180 | T/2 + e_i/2 | T - e_i/2 |
| ck90 | T/4 + q - e_q/2 | 3T/4 + q + e_q/2 |
| ck270 | 3T/4 + q + e_q/2 | 5T/4 + q - e_q/2 |

Each edge of pk is the bench edge plus the path delay of that phase and edge. For the I pair this is D_dcc(phase, edge, dcc_i), whose characterisation already includes the I pair's qtrim at 32. For the Q pair it is D_dcc(phase, edge, dcc_q) + D_qtrim(phase, edge, qtrim_q) - D_qtrim(phase, edge, 32). Both pairs use absolute delays, so a difference in base delay between the pairs that the qtrim cannot cover shows up as a quadrature flag. Tables are interpolated linearly between characterised codes and held at the end values outside them.

From the edges, clock_m gives the high time of every phase (fall - rise) and the four UI widths w0 = r90 - r0, w1 = r180 - r90, w2 = r270 - r180, w3 = T + r0 - r270. The codes are sampled at the start of each period and take effect at once. The dcc bias settling after a code step (about 2 ns) is not modelled.

## dutydet_m and quaddet_m

Each side of a detector is its per-period high time through two discrete poles, y1 += a1 (x - y1) and y2 += a2 (y1 - y2) with a = 1 - exp(-T/tau). Both sides start from zero, as a discharged RC would. The comparator input is

- dutydet: v = (gain/2) (y2(ckp) - y2(ckn)),
- quaddet: v = (gain/4) (y2(ck0 xor ck90) - y2(ck90 xor ck180)), where ck0 xor ck90 is high for (r90 - r0) + (f90 - f0) in each period, which is w0 + w2 for complementary pairs.

On every rising edge of the detector clk from the logic, out = (s v + offset > 0) with s = +1 for swap = 0 and -1 for swap = 1. The offset stays with the comparator, so swapping moves the flip code to the other side of the balance. out holds until the next rising clk, like the SR latch. The ripple of the RC nodes is not modelled. In the circuit it has a fixed phase to the decision, so the transistor characterisation shows it as part of the offset.

## monitor_m

The pad carries +A for a 1 and -A for a 0, with no ISI, no noise and no common-mode step. Bits are taken from d on the falling clk edge, as the serialiser takes them, and appear at the pad a fixed latency later (50 UI unless set). One decision is made each period at the middle of slot ph: with swap = 0 the sampler reads (pad + offset > threshold), and with swap = 1 it reads (-pad + offset > threshold), where the threshold of code c is (c - 64) x 5 mV. The four decisions of each clk cycle are loaded into mon[3:0] on the falling clk edge, half a cycle from the logic's capture edge, with mon[0] the earliest. The realignment of mondes after a phase change and the monitor clock's own timing are not modelled.

For this pad the scan's edges should be +-A to within a step. With a sampler offset the two swap states' first hits lie on either side of A, and their midpoint, which tscan reports, removes it.

## llavo_model

The top generates clk_ser from the p0 rising edges: div2 toggles on each one, div4 on each rising div2, and both are held only by the slice's reset pin synchronised to p0. The bench reset is held for 16 periods.

Besides the results, the top watches the logic:

- every period, independent of clk_ser, a clk_ser edge must have come within the last three periods (`ckdiv4_stalls`),
- the sequencer steps seen (duty loops, quadrature loop, tap load, ready) and the clk_ser edges counted in each,
- unknown codes, status or detector clocks on any clk_ser edge are reported with `$error`.

Bring-up is counted in word clocks: the cycles with word_en high from the logic's own reset release to ready.

## Output

Every line is `name = value`. Numbers are decimal, and `nan` is printed for a figure that does not exist in the run.

| Name | Meaning |
|---|---|
| `corner`, `duty_i_ps`, `duty_q_ps`, `quad_ps`, `offset_i_mv`, `offset_q_mv`, `offset_quad_mv` | The case as run |
| `cycles`, `periods` | clk cycles and periods run |
| `bringup_word_clocks` | Word clocks to ready, `nan` when ready never came |
| `ready`, `taps_loaded`, `locked_i`, `locked_q`, `locked_quad`, `flag_i`, `flag_q`, `flag_quad` | Logic status at the end, 0 or 1 |
| `dcc_i`, `dcc_q`, `qtrim_q`, `tail` | Codes at the end |
| `ffe_cursor`, `ffe_post`, `ffe_lift` | Segments with each enable set |
| `seg` | 24 characters, `c`, `p` or `l` for segment 0 to 23, `?` where not exactly one enable is set |
| `seg_complement_errors` | Complement enables that are not the inverse of their enable |
| `ui_w0_ps` .. `ui_w3_ps`, `ui_spread_ps` | Mean widths over 16 periods after the codes last changed |
| `ckdiv4_stalls`, `sequencer_steps`, `ckdiv4_edges_duty`, `ckdiv4_edges_quad`, `ckdiv4_edges_taps` | Clock watch |
| `ffe_setting` | FFE register read back |
| `scan_*`, `pad_mv`, `mon_offset_mv`, `mon_latency_ui` | With `+scan_phase`: done, aligned, edge valid flags and edges in mV |
| `check_*` | With `+dead_link`: checker lock and pass for PRBS7, zeros and ones |

## Assertions

| Where | Check |
|---|---|
| Parameter reader | Unparsed line, bad number or NaN, repeated key, missing key, delay key with a bad phase, edge, trim or a code outside 0..63 (`$fatal`) |
| clock_m | Negative or NaN delay, no table for a phase and edge, period or bench error out of range (`$fatal`), unknown code, slots out of order, a high time outside the period (`$error`) |
| dutydet_m, quaddet_m | NaN or non-positive gain or pole (`$fatal`), a high time outside 0..T, phases out of order for the XORs, unknown swap at a decision (`$error`) |
| monitor_m | Negative amplitude, non-positive DAC step, latency out of range (`$fatal`), unknown d, threshold, swap or phase (`$error`) |
| llavo_model | Unknown codes, status or detector clocks, unknown register read-back (`$error`) |

## Logic bench

`python3 benches/logic.py` builds the model, runs it on tests/cases/logic/typical.params and checks each case. That file is a fixed test input: the trims follow the typical column of the clock-path note (dcc +11.27/-11.69 ps, centre drift 2.39 ps at the code ends, qtrim +3.32/-3.58 ps, phase-driver duty 49.45 %), the base delay is a round 60 ps because the note gives none, and the detector gains are 8.3 and 16.6 mV/ps with 3 sigma offsets of 22.5 mV against the correction. Unless a case says otherwise, the clocks carry the bench's errors (I +8 ps, Q -8 ps, quadrature +0.5 ps).

A lock case needs all three loops locked without a flag, ready, bring-up within 4096 word clocks and a spread of the four model UI widths of 2 ps or less. The largest offsets follow from the typical file. The I and Q flips sit offset / 16.6 mV/ps of trim from the balance, and the loop's code range ends about 6.9 ps of trim away on the Q pair's short side, so 110 mV still fits. The quadrature flips sit offset / 16.6 mV/ps of skew from the balance, with about 3 ps of qtrim left on the short side, so 45 mV fits and 60 mV does not.

| Case | Plusargs | Result |
|---|---|---|
| lock_3sigma | file offsets (-22.5, +22.5, -22.5 mV) | codes 21/43/28, spread 0.14 ps, 862 word clocks |
| offset_zero | offsets 0 | codes 22/44/27, spread 1.42 ps, 400 word clocks |
| offset_plus20 | offsets +20 mV | codes 21/43/28, spread 0.14 ps, 1093 word clocks |
| offset_minus20 | offsets -20 mV | codes 21/43/28, spread 0.14 ps, 945 word clocks |
| offset_largest | I -110, Q +110, quadrature -45 mV | codes 21/43/28, spread 0.14 ps, 2001 word clocks |
| offset_beyond_flags | quadrature +60 mV | flag_quad, never locked, not ready |
| duty_beyond_flags | I duty error 30 ps | flag_i, never locked, not ready |
| taps_default | | `ccccccccccccccccpppppppp`, 16/8/0 |
| taps_lift | `+ffe_setting=6` | 16/5/3 with three lift segments |
| ckdiv4_toggles | | no stall, four sequencer steps seen |
| dead_link | `+dead_link` | PRBS7 passes, zeros and ones never pass |
| scan_no_edge | pad 300 mV, sampler offset 40 mV | both edges reported as no edge |
| scan_phase0..3 | pad 200 mV, sampler offset 7 mV | edges +-202.5 mV at every phase |

Every case passed, and the logic's reset testbench (benches/logic_reset.sv) reported no unknown output. The bench takes about 72 CPU seconds.

The zero-offset case leaves the largest spread. With no offset both swap states find the same flip pair, and the rounded midpoint goes to the upper code of the pair, so each trim can sit up to one step from the balance. At the file's mean dcc step of 0.36 ps this gives 1.42 ps. With the dcc's largest step of 0.64 ps in the clock-path note the same case would come close to 2 ps, which is why the architecture asks for a step of 0.35 ps or less.

The clock watch cannot fail in this model as built, because no logic output reaches the divider reset. It stays in the bench to catch a model or slice top that wires one in. A trial with the dividers stopped after 3000 periods reported 9059 stalled periods and ended at the period limit.

## Not modelled

- The dcc bias settling after a code step, and any noise or jitter in the clock path.
- The ripple on the detectors' RC nodes, lumped into the offset.
- Pad ISI, noise and the monitor's timing (mondes alignment, capture window), so the scan checks the logic's search, not the monitor circuit.
- The data path, channel and far-end eye, which are in their own model files.
