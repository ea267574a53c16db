# Threshold scan on the model

The model bench checks the real tscan (inside llavo_logic, unchanged) against the model's own pad eye. For this the model's monitor sees a pad with ISI, taken from the characterised mux-to-pad path at the corner, and a sampler with the DAC levels, offset and sampling instant of the monitor's own characterisation at the same corner. The figure is `scan_eye_error_pct`, which must stay at 20 % or less (scan_agreement).

## The pad

We reuse the step run of the eye model (`eyemodel.characterise_path`): mux4, predrv, drvseg, taildac and the pads into the channel, at the FFE setting and tail code that the logic chose in the same bench run. Out of that run we take the pad differential (txp minus txn, in mV) with the same step machinery that gives the driver's Norton current, so we get four step shapes (cursor and post, rise and fall), the four static levels as a bilinear fit, and the edge advance fitted on the 1010 burst. Every shape starts at the 50 % rising crossing of the slot's phase at the mux pin. The channel's AC run, the noise and the jitter runs are not needed.

monitor_m superposes these steps at the monitor's sampling instant only. Slot k of period m opens at the model's own rising edge of phase k (`rise_0` ... `rise_270` from clock_m), carrying bit 4m + k - latency on the cursor stream and the bit before it on the post stream, as in txpath_m. The sampling instant of the decision in slot ph is `sample_after_phase_ps` after that opening. It lies past the period's own openings, so each decision is taken two periods late, once the openings around it are known. tscan finds the alignment by its own search, so the extra latency does not matter. The sum runs from six openings before the sampled one, and the model stops with `$fatal` if these do not cover the settled step shapes.

The pad is summed only while the scan runs. Before that it rests at the (0, 0) level, which keeps the bring-up as cheap as before (about 11 CPU s for bring-up and scan together).

## The sampler

The monitor's characterisation gives 128 flip levels L(c), the pad level where the decision changes in swap 0 on nominal devices, and its offset is the level of code 64. The levels therefore hold the sampler's offset. The bench refuses a level set that does not rise with the code, or an offset that differs from L(64) by more than 0.01 mV.

monitor_m adds its offset at the sampler input, after the swap, so the bench splits the levels into the DAC's own thresholds, L(c) - L(64), and an offset of -L(64). The decision is `(s * pad + offset_mv) > levels_mv[code]`, with s = +1 in swap 0 and -1 in swap 1. Swap 0 then flips at pad = L(c) and swap 1 at pad = -L(c), as the circuit does.

Without `+monitor_params` the ISI-free pad of the logic bench is kept unchanged (`+pad_mv`, `+mon_offset_mv`, nominal 5 mV steps).

| Plusarg | Meaning |
|---|---|
| `+monitor_params=FILE` | Characterised pad and monitor, replaces the ISI-free pad |
| `+pad_trace=FILE` | One line per decision of the scan: opening, ph, bit, pad (mV), sampling instant (ps) |

| Key in the monitor file | Unit | Use |
|---|---|---|
| `step_ps` | ps | Grid of the shapes |
| `ffe.cursor`, `ffe.post`, `tail` | count | Setting of the path run, checked against the logic at the scan |
| `advance_ps` | ps | An edge one slot after its stream's last comes this much earlier |
| `level.mean`, `level.cursor`, `level.post`, `level.cross` | mV | Bilinear fit of the static pad levels |
| `shape.cursor.rise` ... `shape.post.fall` | 1 | Count, then the normalised step shape |
| `levels_mv` | mV | 128, then the DAC threshold of every code, zero at code 64 |
| `offset_mv` | mV | Added to the sampler's input |
| `sample_after_phase_ps` | ps | Sampling instant after the phase's rising edge at the mux |

## Measurements

The scan runs at phase 0, the register's reset value, which the logic keeps. Its window is tscan's own (32 cycles, 128 decisions), so every code sees the whole PRBS7 period.

- Model pad eye: over the decisions of slot 0 during the scan, the upper edge is the lowest pad level of a 1 and the lower edge the highest pad level of a 0, both at the sampling instant. The height is their difference. Each quarter of the trace must hold a whole PRBS7 period, and the edges of the first and last quarters must agree within 1 mV.
- Scan edges: tscan applies code 64 + s in swap 0 and mirrors it to 64 - s in swap 1, and reports the codes as applied (UPPER_CODES and LOWER_CODES registers). The swapped state reads the inverted pad against the same DAC, so each edge is (L(straight) - L(swapped)) / 2 through the characterised levels L. The offset drops out.
- `scan_eye_error_pct` = 100 |scan - pad| / pad.

The scan's edge is the innermost code that hits, so each edge lies up to one DAC step outside the pad's edge. The scan's height is therefore expected to exceed the pad's by about one step.

The bench also prints both edges of each eye, `scan_cycles`, `pad_delay_ps` (the 50 % point of the pad's cursor rise after the phase edge) and `pad_sample_from_ui_middle_ps` (the sampling instant against that point plus half a UI).

## Checks of the model

A test runs the model with ramp-shaped steps and compares the traced pad with a direct superposition in Python at 60 decisions. They agree within 0.05 mV, and the scan lands within one step outside the pad eye on both sides.

## Results

Sign-off run of commit 4b6a588, model bench, with the monitor's characterisation at each corner (model):

| Corner | Pad eye (mV) | Scan eye (mV) | Error | 
|---|---|---|---|
| slow | 131.13 | 136.90 | 4.4 % |
| typical | 135.21 | 141.57 | 4.7 % |
| fast | 127.34 | 132.44 | 4.0 % |

With each swap state's edge midway between its last clean code and its first hit (note on the scan replay), reruns of the model bench after the CI run of commit 911e706 read 0.5 %, 1.2 % and 0.7 % at slow, typical and fast (scan eyes 129.9, 133.6 and 128.3 mV against pad eyes of 130.6, 135.2 and 127.4 mV, build/signoff/lead-model2-*, model).

The scan added about 340 to 380 CPU s to a model run in that run, most of it the monitor's characterisation at 33 codes. The model bench now decides levels only at code 64 and at the scan's edge codes with the codes before them, and the scan cost about 227 CPU s at typical (note on the bench script).

### First runs with a stand-in monitor

The model bench at typical and slow (build/h3/bench_typical, build/h3/bench_slow) first trained the clock path, ran the pad's path run and then stopped in the monitor's characterisation, which could not yet measure its DAC levels. The bench printed no figures, as it must when the monitor's characterisation fails.

We then ran the scan on each bench's own trained model, parameter file and path run, with a stand-in monitor (levels of 4 mV a code with a small bow and 1.5 mV of offset, sampling at the pad's 50 % point plus 20 ps). These are model figures with a stand-in sampler, not the bench's figures.

| Corner | Codes (dcc_i, dcc_q, qtrim_q) | Pad eye (mV) | Pad edges (mV) | Scan eye (mV) | Scan edges (mV) | Error | Scan cycles |
|---|---|---|---|---|---|---|---|
| typical | 12, 52, 29 | 133.92 | 65.05, -68.87 | 139.30 | 67.66, -71.64 | 4.0 % | 3033 |
| slow | 10, 54, 30 | 133.13 | 64.98, -68.15 | 139.30 | 67.66, -71.64 | 4.6 % | 3040 |
| fast | typical file | 123.91 | 60.17, -63.74 | 129.19 | 63.68, -65.50 | 4.3 % | 2835 |

The fast bench stopped earlier, in the fine clock pass (timestep too small on ck180 in the ramped start of the clock-path deck), so the fast row uses the fixed typical clock table of the logic bench with the fast path run (build/h3/fast).

The path run is at FFE 16/8/0 and tail 25, the setting the logic chose. The CPU of the path run comes from a run of the same deck on its own (build/h3/typical, slow and fast), where nothing else shared the process.

| Corner | Path run (CPU s) | Pad delay (ps) | Edge advance, pad and current (ps) | Start level drift |
|---|---|---|---|---|
| typical | 38.6 | 28.0 | 1.75, 1.75 | 0.18 % |
| slow | 43.7 | 35.4 | 4.75, 5.0 | 0.13 % |
| fast | 43.1 | 23.0 | 0.75, 1.0 | 0.16 % |

The scan adds one path run (about 40 CPU s), the monitor's characterisation and one more model run (about 11 CPU s) to the model bench.
