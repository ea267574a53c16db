# Bench script: model, clocks and lane

One script, `benches/train.py`, stands behind the benches `model`, `clocks` and `lane`. Each run characterises what its own rows need at its corner, writes the model's parameter file, runs the real-number model around the real logic and prints its figures as `name = number`, ending with `cpu_s`. Nothing is carried from one run to the next (design review R18). Any failed simulation, unsettled window or unreadable model line stops the run with a non-zero exit.

## Training

Every mode starts the same way:

1. The detector figures at the corner come from `benches/detectors.py` (gain, offset and both RC poles of the duty and quadrature detectors). The I and Q duty detectors are one subckt and share the figures.
2. The coarse pass (`benches/clockchar.py`) steps both dccs together through codes 0, 32 and 63 with qtrim at 32, with the qtrim stepped to 0 and 63 right after the segment at 32, all in one transient. The qtrim is a plain delay, within 0.03 ps (typical) and 0.09 ps (slow) of a line through codes 0, 32 and 63 in the earlier coarse tables with five qtrim codes. Each pair is measured on itself, since under the bench's errors the two pairs sit at opposite ends of the dcc range. This pass only steers the fine pass.
3. The model runs on the coarse table with the run's clock errors and the added detector offsets, and gives the first-pass codes.
4. The fine pass measures every dcc code within 2 of the first-pass codes and the first-pass qtrim code, each pair on itself: the I dcc, the Q dcc with qtrim at 32, and the qtrim at the first-pass dcc codes, whose table entry is its step from qtrim 32 at that dcc code. Between the measured qtrim code and 32 or a coarse end its table is linear. In the clocks bench the segment at the first-pass codes holds nine periods, so that the UI widths can come from it.
5. The model runs again on the merged table. When a final dcc code lies more than 1 from its first-pass code, or the qtrim code more than 1, a second fine pass centres on the new codes, and a second such move fails the run. The detector check replays the chosen dcc codes and one code either side from the fine pass's windows, so they must all lie in it. In 19 earlier trainings (clocks, model and lane runs at the three corners, with a reach of 3), no final code lay more than 1 from its first-pass code.

The fast lane and the doubled-wire lanes run each pass in two parts side by side, which shortens their wall time for the start-up periods of the extra parts.

The characterisation deck is the slice's clock path: both dccs, both qtrims (the I pair's tied to 32 as in the slice), the four phase drivers, the slice's phase loads and the three detectors with their clocks low. The phase loads are both mux4 instances with an alternating bit in the slots, one ckdummy per phase (the divider's clock pin on p0 matches it), and the serialiser's first clock inverter with the fins of its output net (`benches/train_loads.sp`). The bench phases are sums of cosines of 25 ps trapezoids (15 ps 20-80 %) through 50 ohm, with the run's own clock errors, and the transient stops half a step past the last window. The code pins are driven through bench inverters from tanh steps. The netlist is copied once at the start of a run, so every deck of one run sees the same circuits while they are being edited.

Delays are taken from the bench phase's 50 % crossing to the phase driver output's 50 % crossing, each crossing through a cubic on four samples. Each code is held for a dwell and then averaged over a window of two periods, which must agree within 0.03 ps (0.15 ps in the coarse pass).

| Setting | Value | Reason |
|---|---|---|
| Maximum step | 2 ps | Duty within 0.01 ps of a 1 ps run at code 32, at 65 % of its cost. 4 ps moved the duty by 0.17 ps. |
| Start-up | 10 periods (7 coarse), with the detector averages held at mid-supply for the first 4 | The averages' first resistors load the phases with a 1 ns pole from the operating point (note on the trim passes). A deck that starts from zero waits 7 periods more. |
| Dwell after a dcc step | 2 periods, longer for a jump of several codes | The dcc's series-switched trim groups settle within two periods after a one-code step; a jump leaves a tail of about 0.006 ps a code that falls by about 0.75 a period. |
| Dwell after a qtrim step | 1 period | The qtrim moves no bias, and its delay follows at once. |
| Window | 2 periods, compared | On smooth phases the two periods of a settled window agree within 0.015 ps. |

The deck keeps `.option minbreak=1e-14` and KLU, and `rshunt` for the operating point of the current-fed bias diodes and the qtrim varactors: 1e9, then 1e8 where that finds no operating point, then a start from zero (note on trim characterisation at fast).

## Detector offsets

Each detector gets an added offset of 3 sigma, with the sign that opposes the correction: against the sign of its own input at code 32 with the run's clock errors, so the straight decision stops short of the balance. The sigma is that of the sa's input pair, two devices at 30 mV / sqrt(fins) each, so sqrt(2) x 30 mV / sqrt(fins). The fins are read from circuits/sa.sp in every run and the sigma is printed as `offset_sigma_mv`. With 96 fins a device it is 4.33 mV, and 3 sigma is 13.0 mV. The model gets the measured offset plus the added one through its offset plusargs. The transistor detectors get the added one through the sa's dvtp and dvtn.

## Modes

| Mode | After training | Figures |
|---|---|---|
| model | The scan on the model's characterised pad, a model run with an I duty error of 30 ps, beyond the dcc range (checked on the table), then the transistor detector check | `bringup_word_clocks`, `scan_eye_error_pct`, `bad_clock_flagged`, `detector_disagreements`, the codes |
| clocks | The transistor clock path at the chosen codes and at code 32, with the run's errors as real edges | `ui_spread_ps`, `ui_w0_ps` .. `ui_w3_ps`, `ui_spread_uncorrected_ps`, the model's widths |
| lane | `lane.run()` with the chosen codes and the bench's errors, beside it `eyemodel.model_eye()` with the model's widths and the monitor's sampling instant, then the scan replay on the lane's pads | the lane's figures, `model_eye_error_pct`, `scan_bracket_misses` |

The model and lane modes use the bench's case (I +8 ps, Q -8 ps, quadrature +0.5 ps). The clocks mode takes its duty errors from `$SIGNOFF_DUTY_I_PS` and `$SIGNOFF_DUTY_Q_PS`, with quadrature +0.5 ps.

The UI widths of the clocks mode are the intervals between the rising edges of p0, p90, p180 and p270, averaged over eight periods (a nine-period window) after the trim passes' start-up, as the architecture (Benches and rows) defines them. Their halves must agree within 0.05 ps. A five-period window gave widths within 0.0004 ps of the nine-period window at typical (four cases, build/signoff/hold-clocks-typical), but it averaged fewer periods than the definition asks, so the window is nine periods again. When the logic keeps the first-pass codes, the widths come from the fine pass's nine-period window at those codes instead of a deck of their own (note on the trim passes, UI widths from the fine pass).

### Detector check

The check decides with the transistor detectors at the chosen code of each loop and one code either side, in both swap states, and counts the decisions that differ from the model's for the same table, offsets and errors (18 decisions). Driving the detectors from the clock-path transistors through their 1 ns averages would take about 8 ns of the whole path for each code. The check therefore replays the fine pass instead: one settled period of each phase from the window at that code, its edges moved by the bench's errors, and for the Q pair by the qtrim's (or dcc's) change from 32, as the model composes them. The replayed phases are sums of 60 harmonics, since PWL sources put a breakpoint every 2 ps on every source and made the check four times dearer. The duty detectors' averages start from their periodic steady state, computed from the dutydet's own R and C, and the quadrature detector's from the XOR high times. Each detector decides three times after 3.5 ns, the first decision discarded, and a decision counts only while its SA input drifts by less than a quarter of its distance from the threshold. The smallest distance is printed as `detector_check_margin_mv`.

The check first waited 1.5 ns. In the clean-clone CI run of commit 911e706 the model bench stopped at fast because the quadrature detector's SA input moved by 3.36 mV over the decisions, 9.79 mV from its threshold, against a quarter of that distance. The quadrature averages start from the XOR means that the replayed edge times give, and at fast the transistor XORs settle up to about 9 mV away from them (the same deck without its clock, run to 7 ns, schematic), so the averages were still creeping when the decisions began. The decisions themselves did not change sign. The check now waits 3.5 ns, about 3.5 of the 1 ns poles. Reruns of the model bench at the three corners then met every row with 0 of 18 decisions in disagreement and margins of 5.7 mV (typical), 7.0 mV (slow) and 7.2 mV (fast), for 588 to 642 CPU s a run (build/signoff/lead-model-typical, -slow and -fast, schematic).

## Results

The figures of this section and of Cost are from the first built script, before the dcc's series switches and the trim passes on smooth phases; the note on the trim passes and the datasheet have the present figures.

Both runs were made outside signoff at the typical corner on a loaded machine, while the dcc was still being reworked, so the two runs saw different dcc netlists (their trim at codes 0 and 63 is given).

Clocks run: `SIGNOFF_CORNER=typical SIGNOFF_DUTY_I_PS=8 SIGNOFF_DUTY_Q_PS=-8 python3 benches/train.py clocks`.

| Figure | Value |
|---|---|
| dutydet gain, offset | 9.50 mV/ps, 0.016 mV |
| quaddet gain, offset | 19.99 mV/ps, 0.016 mV |
| RC poles (dutydet) | 0.76 ns, 1.36 ns |
| Added offsets (I, Q, quadrature) | -13.0, +13.0, -13.0 mV |
| dcc trim at codes 0 and 63 (coarse pass) | -6.89 ps, +6.59 ps |
| Codes, first pass and final (dcc_i, dcc_q, qtrim_q) | 13, 52, 29 and 13, 52, 29 |
| UI widths at those codes (ps) | 40.75, 40.00, 39.59, 39.65 |
| ui_spread_ps | 1.16 |
| UI widths at code 32 (ps) | 49.61, 39.47, 31.37, 39.55 |
| ui_spread_uncorrected_ps | 18.24 |
| Model's widths at the chosen codes (ps) | 39.61, 40.03, 40.69, 39.67 |

A second clocks run with I -8 ps and Q 0 ps (the model run's dcc netlist) gave codes 48, 32, 28 in both passes, UI widths of 38.98, 39.01, 40.95 and 41.05 ps, so `ui_spread_ps = 2.07`, which misses the 2 ps row. The model's widths at the same codes were 40.28, 40.37, 39.58 and 39.77 ps (0.79 ps spread), and the uncorrected spread was 12.71 ps. It cost 1147 CPU s (detectors 48, coarse 414, fine 486, widths 195).

Model run: `SIGNOFF_CORNER=typical python3 benches/train.py model`.

| Figure | Value |
|---|---|
| dcc delay of p0 at codes 0, 32, 63, rise and fall (ps) | 110.23 and 90.85, 101.16 and 98.67, 92.93 and 106.63 |
| Codes, first pass and final (dcc_i, dcc_q, qtrim_q) | 17, 48, 30 and 17, 48, 30 |
| bringup_word_clocks | 664 |
| bad_clock_flagged (I duty error 30 ps) | 1 |
| detector_disagreements | 0 of 18 |
| detector_check_margin_mv | 4.99 |

## Cost

CPU seconds of each part in the two runs above. The characterisation decks cost about 17 to 19 CPU s a simulated ns, so about 3 s a period. The slow corner has not been run.

| Part | Periods simulated | Clocks run (CPU s) | Model run (CPU s) |
|---|---|---|---|
| Detector figures (`detectors.py`) | | 40 | 45 |
| Coarse pass | 126 | 391 | 347 |
| Model runs and the build | | 2.5 | 4.5 |
| Fine pass | 148 | 457 | 406 |
| UI widths, chosen codes and code 32 | 2 x 26 | 191 | |
| Detector check | 3.4 ns, 18 detectors | | 80 |
| Whole run | | 1082 | 882 |

### Shorter passes

The coarse pass first stepped the dccs through nine codes (0, 8, ..., 56, 63), and the fine pass measured every qtrim code within 3. A CI run with every bench side by side took 96 minutes on 8 cores, over its 90, and the two passes were most of every model, clocks and lane run. The coarse pass then took five dcc codes (0, 16, 32, 48, 63), and now takes three (0, 32, 63), since it only steers the fine pass (note on the trim passes). The fine pass kept every dcc code within 3 at the time (now within 2), since the dcc's steps are not even across its carries (doc/notes/clock-dcc-trim-dnl.md) and the duty loops settle on single codes.

Runs outside signoff on this machine, one thread each, with 7 or 8 simulations on its 8 cores, `SIGNOFF_CORNER=C [SIGNOFF_DUTY_I_PS=.. SIGNOFF_DUTY_Q_PS=..] python3 benches/train.py MODE` (schematic). CPU seconds:

| Run | Detectors | Coarse | Fine | Widths or check | Whole run | Before |
|---|---|---|---|---|---|---|
| clocks, slow, four cases | 58 to 60 | 365 to 383 | 355 to 362 | 79 to 87 | 871 to 888 | about 1040 to 1350 at the three corners |
| clocks, typical, four cases | 44 to 53 | 337 to 351 | 332 to 374 | 95 to 99 | 831 to 865 | |
| clocks, fast, four cases | 55 to 56 | 416 to 425 | 388 to 413 | 98 to 115 | 969 to 995 | |
| model, slow / typical / fast | 58 / 46 / 54 | 375 / 351 / 410 | 371 / 355 / 402 | 81 / 81 / 77 | 892 / 840 / 949 | 1100 to 1280 |
| lane, fast (lane deck 2330, eye model 70) | 54 | 409 | 399 | | 3264 | |

Every run needed one fine pass. With the bench's case (I +8 ps, Q -8 ps) the codes (dcc_i, dcc_q, qtrim_q) were 10, 54, 30 at slow, 12, 52, 29 at typical and 14, 50, 30 at fast, in the clocks and model runs alike. The spread of the UI widths, worst of the four cases, is 1.36 ps at slow, 0.56 ps at typical and 0.87 ps at fast, the same to 0.01 ps as the worst cases of the last sign-off and fast runs with the nine-code pass. The model bench gave 0 of 18 detector decisions against the model at each corner, bring-up in 714, 697 and 648 word clocks, and the flag for an I duty error of 30 ps.

The runs still cost 14 to 17 CPU minutes against the 5 planned. A period of the clock-path deck costs about 3.3 CPU s, and half of the periods are dwell after a code step.

### Own results in every run

Every run of the model, clocks and lane benches computes all that its rows read, in its own run folder under `$SIGNOFF_DIR`, and reads nothing that another bench or an earlier run made. The clocks case with the bench's errors, the model bench and the lane bench therefore each train the same model at a corner, about 750 CPU s each, and `make lane` run twice trains twice. The detector figures are measured again in each of the four clocks cases. Nothing is written outside the run folder, which a unit test checks on a copy of the sources with a short monitor characterisation and the model's build.

The model bench runs its own driver path for the scan, and the lane bench its own for the model eye. Each of the monitor, model and lane benches times the monitor's sampling instant (`montiming.sample_instant`, about 130 CPU s) and decides the monitor's levels at the codes that its own figures read, as listed below. A decided code costs about 3 CPU s of the front-end transient. Operating points with the sa in reset give the static level of a code in well under a second, and they only steer the searches.

| Bench | Codes decided | Figures that read them |
|---|---|---|
| monitor | 0, 34, 64, 94 and 127 | the offset check at the level codes 34, 64 and 94 (each with its mirror), the step, range and gain from the end codes |
| model | 64, and for each of the four scan searches the first code that hits and the one before it | `scan_eye_error_pct` through the levels at the edge codes |
| lane | 64, the same pairs for the lane's own pad edges, and the edge codes that the replay finds | `scan_bracket_misses` through the levels at the edge codes |

A search over the codes (`monitor.Characterisation.bracket`) places the pairs. Each round decides the two codes about the estimated crossing of every pad edge not yet bracketed, interpolated between the codes already decided, until each first-hit code and the one before it are both decided. The levels are held by code, and reading a code that was not decided fails, so no figure can rest on an interpolated or extrapolated level. The model still needs a threshold for all 128 codes. Its file carries straight lines between the decided codes and, past the outermost, a rise of 1 V a code, so a walk that ran past the decided codes would hit at once and stop on a code without a level. A monotonic DAC puts every code nearer 64 than a decided clean code inside the eye as well, so the stand-ins cannot move an edge. The model bench first runs the scan on a nominal DAC of 5 mV a code (scaled by rfactor) to find its pad eye, since the pad does not depend on the thresholds, then decides the codes and runs the scan again. It repeats the run, up to three times, if an edge lands on a code that was not decided.

Every bench prints `cpu_s` as the user and system time of its own process and of every child process it waited for (`spice.cpu_seconds`), and the parts of a run (`cpu_s_coarse`, `cpu_s_scan_monitor` ...) are taken the same way.

Runs at typical with `signoff sim` (schematic), while the dcc and the serialiser netlists were being reworked, so the codes differ from the tables above:

| Figure | model bench | monitor bench |
|---|---|---|
| Run folder | build/signoff/own-model-typical | build/signoff/own-monitor-typical2 |
| Codes decided | 6 (50, 51, 52, 64, 76, 77) in two transients | 5 (0, 34, 64, 94, 127) in one transient |
| Rows | `scan_eye_error_pct` 2.88 (pad eye 135.20 mV, scan eye 139.10 mV), `bringup_word_clocks` 582, `bad_clock_flagged` 1, `detector_disagreements` 0 | `offset_residual_mv` 2.87, `dac_reach_mv` 339.6, `sample_from_ui_middle_ps` 0.75, `capture_margin_ps` 229.5 |
| CPU s, whole run | 1013 | 687 |
| CPU s, parts | detectors 45, coarse 302, fine 351, model runs 5, scan 227 (path 57, monitor 157, model 13), detector check 83 | levels 21, 20 seeds 364, sampling instant and capture margins 302 |

The scan edges sit on decided codes now, where they sat on interpolated levels before. At typical the scan eye went from 141.57 mV (sign-off run of 4b6a588, 4.7 %) to 139.10 mV on the same pad eye (135.21 and 135.20 mV), a change of 1.2 mV an edge, inside the 2 mV that the interpolation check allowed. The monitor bench's levels and offset figures are those of the 4b6a588 run to 0.01 mV, since it decided the same five codes then. The monitor's characterisation in the model bench cost 157 CPU s, against 296 to 314 s for the 33 codes and the sampling instant, and its levels alone 21 s in the monitor bench.

The lane bench at typical (build/signoff/own-lane-typical) trained, ran the lane deck, the model eye and the replay's monitor characterisation, and then stopped in the first replay round: the replay deck ended on a repeated stop time, which the replay now drops before it measures. The replay was then run again on that lane's recording with the bench's header and netlist (`replay.py`, build/signoff/own-replay-typical, schematic). It decided 7 codes in three transients, the last for an edge code that the transistor walk found one code off the prediction, and missed no edge: the upper scan edge lay 6.04 mV outside the pad's and the lower 2.22 mV, against 8.5 mV, in two rounds. It cost 443 CPU s, of which 158 s went to the monitor's characterisation.

### Parts side by side

The trim passes can also run in parts side by side (`clockchar.characterise_parts`): the coarse pass in three parts, and the fine pass as the lower and the upper halves of both dccs' codes and the qtrim codes. A clocks run at typical with the bench's case then took 662 s of wall time against about 1050 s in the sign-off run, with the same codes and a UI spread of 0.570 ps against 0.558 ps, but its passes cost about a quarter more CPU (coarse 446 s, fine 508 s, on a machine shared with seven other runs), since each part has its own start-up periods. A part also starts from another code set than the single deck. At fast one such start found no operating point and its ramped restart stalled at a code step. Only the lane runs with doubled wire loads use the parts, since they start last in a sign-off run and find idle cores. They report only the eye height, eye width and energy, so they leave out the model's eye with its driver path run and the scan replay with its monitor characterisation, whose rows hold at the drawn loads.

## Open points

- The clocks run costs 18 CPU minutes and the model run 15, against 5 each. The two stepped passes are 80 % of it. Every period of the clock path costs the same whether a code is settling or being measured, so the cost follows the dwell, and the dwell follows the dcc's bias recovery. Fewer loads on the phases (equivalent capacitors for the muxes and detectors) would save perhaps a third and would no longer be the slice's loads.
- The path delay depends on the bench's duty error, which the model does not know. At code 32 with I +8 ps and Q -8 ps, the rising edges of p90 and p180 (the phases with a 72 ps high time) arrive about 1.1 ps later, against p0, than the error-free table and the moved bench edges predict, so w0 reads 1.1 ps wide and w2 1.1 ps narrow on the transistors. The same holds at the chosen codes, so the model's codes leave that error in place, and the spread of 1.16 ps carries it. With I -8 ps and Q 0 ps the p0 rise is the late one by about 1.3 ps, and the spread of 2.07 ps misses the row for that reason alone. Characterising at the run's own clock errors would make the table exact for the case that the run judges. The detector check replays the error-free windows with moved edges, so it cannot see this.
- We have run only the typical corner, and the clocks mode only with I +8 ps and Q -8 ps. The slow and fast corners, the other three error cases and the lane mode have not been run. The lane mode calls `lane.run()` and `eyemodel.model_eye()` as they stand and has not been tried against them.

### Files shared by parts run side by side

The replay's first deck-a-search run stopped at once with "Undefined parameter [cfactor]" in one of its decks. Every deck of a round writes the corner header (corner.spice) into the same run folder before it starts, and one ngspice read the file while another thread had just emptied it to write it again. `spice.header` and `spice.cells` now write to a file of their own and rename it over the old one, so a reader sees the old text or the new, never a part (`spice.write_whole`, with a test that reads while four threads write).
