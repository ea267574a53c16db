# Monitor timing through the front end and under mismatch

## Sampling instant through the front end

The sampling-instant sweep now steps the pads, not the sa inputs. Each of its four monitors (one for each ph) is the monitor level without its deserialiser, built by the same function as the scan replay's front end: swap gates, DAC with its level shift, sa, monclk, the monitor's wire loads and the deserialiser's clock buffer as a gate load on clk. The pads are driven through 25 ohm each about the lane's pad common mode (0.50, 0.425 and 0.56 V), at code 64 in swap state 0, and the pad differential steps 100 mV either side of the flip level at code 64. That is about 37 mV at the sa inputs, close to the 40 mV that the earlier sweep put there directly. The note on the monitor clock describes the passes.

The monitor bench, the lane's scan replay and the model's scan all take the instant from this one function (`montiming.sample_instant`, reached through `monitor.sample_instant` and `replay.sample_instant`), so none of them needed a change of its own. The lane passes the instant from its own run to the replay as before.

Nominal devices, schematic. Before: the sweep at the sa inputs on commit df82151 (scratch runs of `sample_instant` alone). After: the monitor bench runs of this branch named in the table of seed figures below.

| Figure | Typical before | Typical after | Slow before | Slow after | Fast before | Fast after |
|---|---|---|---|---|---|---|
| sample_from_ui_middle_ps (worst ph) | +0.75 | -1.75 | +6.25 | +3.25 | -2.25 | -4.75 |
| sample_after_phase_ps | 45.11 | 42.61 | 55.48 | 52.48 | 38.11 | 35.61 |
| clk_after_phase_ps (ph 0) | 42.94 | 43.40 | 52.44 | 53.11 | 36.46 | 36.84 |

The instant moved 2.5 ps earlier at typical, 3.0 ps at slow and 2.5 ps at fast. The front end delays the pad step by 2.9 to 3.7 ps, while the clock's extra load (the deserialiser's clock buffer and the clk wire) makes clk 0.4 to 0.7 ps later. The instant through the front end cost 68 CPU s at typical against 47 before (scratch runs of `sample_instant` alone). That is at the low end of the 3 to 5 ps estimated from the front end's pole of 4.8 to 6.7 ps. The four ph settings still give the same instant within the fine pass's 0.5 ps.

The sweep checks that the DAC bias (node g inside each monitor's Xdac) moves by less than 0.3 mV between the first and last quarter of the measured cycles, beside the clk delay check it had. The monitor bench's segment decks and the replay check the same node. They read the iref pin until commit 39c93ba, and with the DAC's resistor loop that pin is the tail of the loop's amplifier, which follows the DAC's bias only loosely. On the node itself the slow replay of the CI run of 55d158f moved 0.020 mV, and the monitor bench at slow and fast met every row with the same figures.

## Mismatch of the clock and deserialiser

Each seed of the monitor bench offsets every device of monclk (66 devices) and mondes (464) as well, with the same sigma of 30 mV / sqrt(fins). The draws come after the front end's from the same generator, so each seed's swap, DAC and sa offsets are the ones its residual row always had (the residual figures are unchanged). monclk and mondes are built from small subcircuits (tri-state inverters, latches, gates), and a value written inside a subcircuit would be shared by all its instances, so every instance gets its own copy of its subcircuit with its own draws (`tree_variant`). The divider stays nominal, since it is not a monitor device. The draws follow the file order of the devices, so the registered load of commit 8af7a9d, which added devices in the middle of mondes, changed every seed's draws for the mondes devices after it, while the front end's and monclk's stayed as they were.

For each seed the bench measures:

- the sampling instant at all four ph settings, with every monitor device offset. The pad steps centre on the seed's own flip level at code 64 (found in its offset search), so its offset does not shift the crossing. One pass of 13 offsets over 6 ps about the nominal flip finds the flip at 0.5 ps, and a seed whose flip falls outside it gets the coarse and fine passes. The mux-to-pad delay is the nominal run's.
- the capture margin at all four ph settings, from the same four capture runs as the nominal devices, with the seed's monclk and mondes and with din placed at the seed's own sa delay (below).

`sample_from_ui_middle_ps` and `capture_margin_ps` are now the worst over the nominal run and every seed (the instant of largest magnitude with its sign, the least margin). The bench prints the nominal figures as `nominal_sample_from_ui_middle_ps` and `nominal_capture_margin_ps`, each seed's figures as `seed<N>_...`, the seed that set each row, and the seeds' spread. A seed whose deserialiser words come out of order has no margin. The bench goes on with the other seeds, prints `capture_order_failures`, and then fails.

The sign-off run of the monitor bench times all 20 seeds, four side by side, so the two rows are the worst over the nominal devices and every seed. The seeds are `SEEDS` of the bench (numpy default_rng seeds 1 to 20). The earlier runs below timed them outside CI, because at slow a seed cost about 115 CPU s (the instant's pass and the four capture runs) and the bench 2621 CPU s (44 minutes) against about 8.5 minutes before, far over the 12 minutes aimed at and the 5 budgeted. At typical a seed cost about 115 CPU s and the bench 2574 CPU s. At fast a seed cost about 130 CPU s, with the failed attempts of decks that found no operating point, and the bench 2889 CPU s (48 minutes). Timing ten seeds would save about 20 minutes a corner, but seeds 11, 18 and 20 show failures at slow that the first ten do not, so we kept all 20. At that cost those runs took monitor_sample_point and monitor_capture_margin from the nominal devices and timed the seeds as a make target (`make monitor-timing`, since removed).

### Earlier runs, first flip-flop on the rising edge

Schematic, `signoff sim signoff/llavo.toml monitor --corner X` on this branch, runs build/signoff/monitor-X: typical and fast on the benches of c17e7c4, slow on the benches of 91ba5f2 less their solver fallback (no slow deck needed one). The slow run printed +6.75 ps as its worst instant, because it left the six seeds with disordered words out of the instant as well as the margin. That is fixed, and the table takes the worst over all 20 seeds from the seeds' own lines. A first typical run without the fallback stopped at seed 19 (see below), and its 18 seeds gave the same instants and margins as the run in the table.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Instant from the UI middle, nominal (ps) | -1.75 | +3.25 | -4.75 |
| Seeds' instants, least to most (ps) | -5.75 to +2.75 | +2.25 to +7.25 | -8.25 to -2.75 |
| Worst over nominal and seeds (seed) | -5.75 (9) | +7.25 (3) | -8.25 (15) |
| Seeds' spread, standard deviation (ps) | 8.5, 2.9 | 5.0, 1.5 | 5.5, 1.7 |
| clk after the phase, nominal and seeds' latest ph (ps) | 43.40, 42.36 to 48.08 | 53.11, 52.10 to 57.31 | 36.84, 35.91 to 42.02 |
| Capture margin, nominal (ps) | 229.6 | 220.6 | 238.2 |
| Least capture margin over the seeds (seed) | 221.0 (20) | 210.8 (10) | 232.0 (20) |
| Seeds with words out of order | none | 6 (3, 4, 7, 11, 18, 20) | none |
| CPU s: offset seeds, timing, whole bench | 138, 2436, 2574 | 149, 2472, 2621 | 129, 2760, 2889 |

Against the ±10 ps of monitor_sample_point, the worst seed leaves 2.75 ps at slow, 4.25 ps at typical and 1.75 ps at fast. The instant moves with the seed's clk, and the sa, DAC and swap gates add a few ps of their own: at typical seeds 8 and 14 have clk within 0.11 ps of each other and instants 4.5 ps apart.

### Sign-off runs with every seed timed

These runs are on the tree of commit 112403e (fast on f640f71, below), with the din latch and the registered load in mondes, the clock loads taken at any depth of mondes and din placed at the sa's measured delay. Schematic, `signoff sim signoff/llavo.toml monitor --corner X` from the worktree, one corner at a time, runs build/signoff/monitor-X (the slow run was copied there from signoff's default folder).

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| Instant from the UI middle, nominal (ps) | +3.25 | -1.75 | -4.25 |
| Seeds' instants, least to most (ps) | +2.00 to +7.75 | -6.25 to +3.25 | -8.75 to -1.25 |
| Worst over nominal and seeds, sample_from_ui_middle_ps (seed) | +7.75 (14) | -6.25 (19) | -8.75 (19) |
| Seeds' spread, standard deviation (ps) | 5.75, 1.48 | 9.50, 2.55 | 7.50, 1.85 |
| clk after the phase, nominal and seeds' latest ph (ps) | 53.48, 52.03 to 57.64 | 43.69, 42.24 to 48.56 | 37.08, 35.59 to 42.27 |
| Capture margin, nominal (ps) | 218.8 | 225.7 | 234.8 |
| Seeds' capture margins, least to most (ps) | 207.5 to 227.3 | 216.9 to 229.5 | 227.6 to 238.2 |
| Worst over nominal and seeds, capture_margin_ps (seed) | 207.5 (14) | 216.9 (14) | 227.6 (14) |
| Seeds with words out of order (capture_order_failures) | 0 | 0 | 0 |
| monitor_range, DAC reach (mV) | 341.5 | 351.9 | 363.2 |
| monitor_offset, worst residual (mV, seed) | 3.25 (18) | 3.00 (18) | 3.12 (17) |
| Seeds that needed the coarse and fine passes | 8 (3, 5, 8, 11, 14, 15, 19, 20) | 7 (3, 5, 11, 14, 15, 19, 20) | 7 (3, 5, 11, 14, 15, 19, 20) |
| Sweep decks run again on another solver | 0 | 24 | 60 |
| CPU s: characterisation and offsets, timing_cpu_s, cpu_s | 127, 2271, 2399 | 129, 2590, 2719 | 133, 3492, 3625 |

Every seed keeps its words in order at every ph and corner, and signoff printed both rows met at every corner, with monitor_offset and monitor_range. Against the ±10 ps of monitor_sample_point the worst seed leaves 2.25 ps at slow (seed 14), 3.75 ps at typical (seed 19) and 1.25 ps at fast (seed 19). The least capture margin lies 7.5 ps above the 200 ps of monitor_capture_margin at slow, 16.9 ps at typical and 27.6 ps at fast. The seeds' instants are not those of the earlier runs, because the registered load changed the seeds' mondes draws and the clock loads now carry the din latch's gates.

The fast run was made once before on commit 112403e (build/signoff/monitor-fast-first, 3577 CPU s). It timed every seed, but seed 2's near pass found no operating point under any of the sweep's three solver settings, and the bench failed (section on the sweep's operating point below). The run in the table is on commit f640f71, which adds a fourth setting. A deck tries that setting only after the other three have failed, so the slow and typical runs, in which no deck failed all three, are the same on both commits.

### Cost

A seed costs about 110 CPU s at slow: about 32 s for the near pass and 58 s for the four capture runs, and about 42 s more for the coarse and fine passes in the seeds whose flip lay outside the near pass at one ph (8 of 20 at slow, 7 at typical, 7 at fast). At fast the sweep decks that run again on another solver add to that. We tried these levers in scratch runs of this tree, at slow unless the table names the corner (schematic):

| Lever | CPU s | Effect on the figures | Kept |
|---|---|---|---|
| Near pass at a 2 ps maximum step instead of 1 ps (seed 4) | 23.4 against 31.4 | clk moved by 0.04 ps and the sa delays by less than 0.06 ps, but the flip at ph 3 moved by one 0.5 ps step (+3.5 to +4.0 ps) | no |
| Capture runs of 4 frames instead of 5 (nominal devices, four runs) | 50 against 62 | the one-frame window held a single mon change at ph 0 and 2, whose margins then read 20 ps high (276.6 against 256.3 ps and 303.8 against 283.6 ps) | no |
| The four ph in one capture deck (nominal devices) | 75.3 against 58 to 62 | none measured | no |
| Fast capture runs at 2 ps from the start (nominal devices, fast) | 77.7 against 100.3, where three of four runs had stopped at 3 ps and run again | margins within 0.2 ps | yes |

The bench therefore stays well over the 20 CPU minutes aimed at. The largest lever left is the near pass. Centred on the seed's own clk delay (from a short deck of the seed's monclk) or widened by a few offsets, it would spare most of the coarse and fine passes, about 300 CPU s a corner. A halving search in time driven by the sa's own decisions, as the level search is, would also shorten the pass itself. The seeds cannot be cut, since seeds 11, 18 and 20 failed at slow where the first ten did not (earlier runs above).

### Din at the sa's own delay

The capture runs' stand-in for the sa changed din 83 ps after the phase at every corner until commit 112403e. That was 40 ps after clk at typical and 46 ps at fast, while the sa's own output changes 20 to 28 ps after clk at typical, so the stand-in came later than the sa there and would have hidden a hold race at din. Each instant sweep now steps the pads 15 ps ahead of the sample in its second lead cycle and not in its third, so the sa's outp rises in the one and falls in the other on a clear input. The sweep reads both delays from clk's rise to outp's crossing of vdd / 2 at each ph. The capture runs then change din at the phase rise plus the sweep's clk delay plus the sa's delay of that edge. A seed's capture runs take the delays from the seed's own sweep. The instants did not move with the extra lead step (nominal +3.25 ps at slow and -1.75 ps at typical, as before). The nominal capture margins are the same as with din at 83 ps (218.8, 225.7 and 234.8 ps in the scratch runs of the registered load), since the din latch holds each decision until ckp either way.

Nominal devices and seeds, the sign-off runs above:

| Delay (ps) | Slow | Typical | Fast |
|---|---|---|---|
| sa outp rise after clk, nominal | 37.6 | 26.5 | 19.8 |
| sa outp fall after clk, nominal | 28.0 | 19.9 | 14.9 |
| sa outp rise after clk, seeds | 35.4 to 41.2 | 25.1 to 29.0 | 18.9 to 21.6 |
| sa outp fall after clk, seeds | 26.5 to 30.8 | 18.9 to 21.7 | 14.2 to 16.2 |
| din rise and fall after the phase, nominal | 91.1, 81.5 | 70.2, 63.6 | 56.9, 52.0 |

The capture runs' own clk rises 2.1 to 3.5 ps earlier after the phase than the sweep's (49.6, 40.7 and 34.7 ps against 53.5, 43.7 and 36.9 ps at slow, typical and fast, nominal devices, scratch runs), because their monclk drives mondes alone and not the sa's clock devices and the clk wire. din therefore changes that much later after the capture run's clk than the sa's delay. The mon changes move with that clk as well, so the capture margins may read up to about 3 ps high.

### Clock loads from nested cells

The replay and the instant sweep load clk with a gate-only copy of every mondes device whose gate net is mondes' clk pin, now at any depth of its cells (`replay.gated_devices`), each with its seed's offset matched by device path as in `tree_devices`. Until commit 112403e only mondes' own top-level devices were taken, which left out the din latch Xs0l's PMOS pass gate (2 fins) and NMOS keeper (1 fin), whose enb pin is clk. With them the nominal clk comes 0.37 ps later at slow (53.48 against 53.11 ps after the phase) and 0.24 ps later at fast (37.08 against 36.84 ps). The nominal instants stayed at +3.25 and -1.75 ps at slow and typical, and the fast one moved by one 0.5 ps step, from -4.75 to -4.25 ps.

## Slow scan replay with the worst seed

The seed with the largest residual offset at slow is seed 20 (3.875 mV at code 34, in the bench run above and in a scratch run of the offset loop alone). `benches/replay.py --seed N` (`make replay-seed LANE=folder SEED=N CORNER=slow`) replays a finished lane run folder with that seed's offsets on every device of the replayed monitor (swap, DAC, sa, monclk and the deserialiser's clock loads), the same draw as the monitor bench's. The scan still converts its codes through the nominal levels, as the logic does. The walks start from the seed's own flips at codes 34, 64 and 94 (one offset search of the seed, about 10 CPU s), so the search does not walk from the nominal codes.

The lane ran once at slow (`signoff sim signoff/llavo.toml lane --corner slow`, tree of df82151, 1207 CPU s, folder build/signoff/lane-slow, recorded outside CI). Its own replay used the instant of the sweep at the sa inputs. Both replays below ran on its recorded pads with the instant through the front end (52.48 ps after the phase at slow), which moves the pad edges.

| Figure (mV) | Lane's own replay, nominal, old instant | Nominal, new instant | Seed 20, new instant |
|---|---|---|---|
| Pad upper edge E | 62.56 | 67.28 | 67.28 |
| Scan upper edge (codes straight / swapped) | 69.69 (76 / 52) | 69.69 (76 / 52) | 63.75 (78 / 56) |
| Upper error | +7.13 | +2.41 | -3.54 |
| Pad lower edge E | -62.98 | -63.62 | -63.62 |
| Scan lower edge (codes straight / swapped) | -60.53 (53 / 74) | -60.52 (53 / 74) | -60.78 (57 / 78) |
| Lower error | +2.46 | +3.10 | +2.84 |
| Misses (beyond 8.5 mV) | 0 | 0 | 0 |
| Worst distance | 7.13 | 3.10 | 3.54 |
| Replay CPU s | 144 | 126 | 154 |

Runs: build/runs/slow/replay_nominal and build/runs/slow/replay_seed20 on build/signoff/lane-slow/spec/lane/slow/train_lane. Seed 20 moves the upper edge by 5.9 mV and the lower by 0.3 mV against the nominal front end, within the 8.5 mV allowed. The 7.85 mV of the design review (and 7.13 mV in this lane's own replay) came with the instant taken at the sa inputs: sampled 3 ps earlier, the pad's upper edge lies 4.7 mV further out and the scan's edge codes do not move.

With the monitor DAC's resistor loop and the din latch of commit 55d158f, the worst residual offset at slow belongs to seed 18 (3.25 mV, monitor bench of that commit). We replayed the slow lane of the clean-clone CI run of 55d158f with seed 18's offsets (`make replay-seed LANE=build/signoff/llavo/spec/lane/slow/train_lane SEED=18 CORNER=slow`, schematic, 149 CPU s):

| Figure (mV) | Lane's own replay, nominal | Seed 18 |
|---|---|---|
| Pad upper edge E | 69.02 | 69.02 |
| Scan upper edge (codes straight / swapped) | 69.31 (77 / 50) | 69.07 (78 / 51) |
| Pad lower edge E | -65.34 | -65.34 |
| Scan lower edge (codes straight / swapped) | -63.69 (51 / 76) | -61.12 (53 / 77) |
| Misses (beyond 8.5 mV) | 0 | 0 |
| Worst distance | 1.65 | 4.22 |

The same replay on the slow lane of commit 4697c8c, whose circuits differ only in the deserialiser, gave the same edges and codes.

With the registered load in mondes and the clock loads taken at any depth of its cells, seed 18 still has the worst residual offset at slow (3.25 mV, CI run of 8bcc6cc). We replayed the slow lane of that clean-clone CI run with seed 18's offsets (`benches/replay.py --lane-folder` on its train_lane with `--seed 18`, SIGNOFF_CORNER=slow, schematic, 141 CPU s):

| Figure (mV) | Lane's own replay, nominal | Seed 18 |
|---|---|---|
| Pad upper edge E | 69.03 | 69.03 |
| Scan upper edge (codes straight / swapped) | 69.31 (77 / 50) | 69.07 (78 / 51) |
| Pad lower edge E | -65.34 | -65.34 |
| Scan lower edge (codes straight / swapped) | -63.69 (51 / 76) | -63.70 (52 / 77) |
| Misses (beyond 8.5 mV) | 0 | 0 |
| Worst distance | 1.65 | 1.65 |

## Design failures

### Deserialiser words out of order under mismatch at slow

Symptom: the monitor bench at slow (run above) found the deserialiser's words in no alignment of the decisions sent for 6 of the 20 seeds: seeds 4 and 18 at ph 0, 3 and 7 at ph 2, 11 and 20 at ph 3 (the first ph to fail stops a seed's capture runs). The bench then failed, so none of its rows was measured at slow. On nominal devices, and on every seed at typical and fast, the words came out in order.

Cause: mondes takes din (the sa's outp) into its first flip-flop on the rising clk edge through its own clock buffer, two inverters of 3 fins that drive 17 flip-flops. At slow ckp rises 48 ps after clk on nominal devices and 52 ps under seed 20, and the master latch's PMOS pass gate, whose gate is ckp, stays on until then. The sa's output changes 29 to 42 ps after clk at slow (the instant sweep's own runs) and the capture runs' stand-in din 31 to 34 ps after clk, so the next decision reaches the master latch 14 to 21 ps before it closes. A rising din passes the PMOS fully and a falling one only partly, so the bit taken depends on the data and on each seed's offsets (traced on seed 20 at ph 3 in a scratch run with the shift register and load nets probed, build/runs/slow/seedtest). On nominal devices the race already has no hold margin.

Fix, in four attempts (monitor bench at slow with every seed timed, schematic):

| Attempt | Change in mondes | Result at slow |
|---|---|---|
| 1 | First flip-flop clocked on the falling clk edge (ckb and ckp swapped) | Nominal devices lose single 1s at ph 1: the slave is open only while the heavily loaded ckb is high, about 50 ps at slow, too short for the minimum latches |
| 2 | A latch open while clk is low ahead of the first flip-flop, its NMOS gate on the shared ckb and its PMOS gate on clk | Nominal devices in order at every corner; seeds 4 and 7 out of order at ph 0. ckb falls about 20 ps after clk at slow, and the stand-in din moves 26 to 31 ps after clk there |
| 3 | As 2, the latch's NMOS gate on its own 2-fin inverter of clk | Nominal devices in order at every corner (monitor bench, nominal timing, three corners); seed 4 still out of order at ph 0. The run was stopped before the other seeds were reported, and the cause of seed 4 is not traced |
| 4 | As 3, load decoded from the counter's next state and registered in two flip-flops, one for load and one for loadb | Every seed in order at every ph and corner (sign-off runs above), nominal and seeds |

The latch holds the previous decision from the rising clk edge, so the first flip-flop takes it on ckp with about 80 ps to spare each side, and the words carry the decision before the one the race mostly let through. tscan finds the bit alignment by search, so nothing downstream depends on which decision the first stage takes. The replay's and the instant sweep's clock loads were read from mondes' own top-level devices on clk, so they carried the new inverter but not the latch's own PMOS pass gate and keeper on clk (3 fins), until commit 112403e (below).

Seed 4 at slow ph 0 with the din latch fails in the output register, not at din. In a scratch capture run of that seed and ph (schematic, tree of 5155761 with a clock-load reading that also takes the latch's gates, build/runs/slow/scratch/seed4_ph0, 24 CPU s, not kept in the tree) the latch, ckl, ckb, ckp and the shift register hold every decision in order, and the load pulse comes every fourth cycle. The load path is too slow for one register:

| Event | Time after clk (ps) |
|---|---|
| ckb falls | 18 |
| ckp rises | about 50 |
| Johnson counter j0 and j1 change | 56 to 84 |
| load rises | 101.7 |
| loadb falls | 118.7 |
| Node m of the mux Xo3 crosses | 135 |
| o3b falls | 158.4 |

o3b falls 2 ps before the next clk edge, because Xo3 passes s0 through its 1-fin pass gates. The master latch of Xr3 closes when ckb falls 18 ps after that edge, and its node x had fallen only to 0.22 V, so it returned high and mon3 kept its old bit.

Fix (attempt 4, commit 8af7a9d): load is high in the cycle after the counter holds j0 and j1 high without clr, so a NOR3 of j0b, j1b and clr decodes it a cycle ahead (nextload) and two flip-flops on ckp register nextload and its complement. Two buffers of 3 fins drive load and loadb from the flip-flops, so both mux selects change together at a flip-flop's clock-to-q, and the path from the clk edge to the output register's D holds one flip-flop, one buffer and the mux. The flip-flops need no reset, since the cleared counter decodes to load low. The new setup path is the decode into the loadb flip-flop (j0 falls, j0b rises, nextload falls and nextloadb rises), so the NOR3's NMOS, the j0b inverter and the nextloadb inverter have 2 fins. The clock buffer now drives 18 flip-flops and a latch (17 before), and ckp rises about 2 ps later at slow (50.3 against 48.1 ps after clk, nominal devices). The output muxes keep their 1-fin pass gates.

Latest change after clk at slow, capture runs with 5 frames, scratch runs with the probes added (build/runs/slow/scratch, stand-in din at 83 ps, schematic). The slack is the time left before the next clk edge, 160 ps after the one that launched the change. The output register's master latch stays open about 18 ps past that edge, until ckb falls.

| Node | Before, nominal (ph 0 to 3) | Before, seed 4 | After, nominal (ph 0) | After, seed 4 (ph 0) | After, seeds 18 (ph 0) and 20 (ph 3) |
|---|---|---|---|---|---|
| o3b, latest change (slack) | 140 to 143 ps (17 to 20 ps) | 160 ps at ph 0 and 3 (none, words out of order) | 107 ps (53 ps) | 107 ps (53 ps) | 111 and 112 ps (49 and 48 ps) |
| Latest of o0b to o3b | 140 to 143 ps (17 to 20 ps) | 160 ps at ph 0 and 3 (o3b), o0b 152 ps at ph 0 | 107 ps (53 ps) | 111 ps (49 ps) | 117 and 116 ps (43 and 44 ps) |
| nextloadb rises | | | 113 ps (47 ps) | 120.5 ps (39.5 ps) | 119 and 116 ps (41 and 44 ps) |

The trace of seed 4 above, with its probes, put o3b at 158.4 ps, 1.6 ps of slack. The nominal capture margins moved from 220.6, 229.6 and 238.2 ps to 218.8, 225.7 and 234.8 ps at slow, typical and fast (stand-in din at 83 ps, scratch runs), because mon changes with ckp, which rises later.

### Replay round of one search found no operating point

Symptom: the nominal replay at slow with the new instant stopped in its second round ("Transient op failed, timestep too small", singular matrix at the sa's SR latch under KLU, first attempt of build/runs/slow/replay_nominal). That round replayed one search (lower edge, swap 1), so the deck of "every search of the round" that solves the shared operating point held one front end, which is the case known to fail.

Fix: every round solves its operating point with all four searches present, the searches that have found their edge held at code 64, and each search's deck starts from its share. The rerun went through both rounds.

### No operating point for the front end in the sweep

Symptom: the first typical run stopped at seed 4 (and, with the sparse solver, at seed 19) and the first fast runs on nominal devices and at seed 1, each with "Transient op failed, timestep too small" and "trouble with node padp0" in a sweep deck (build/signoff/monitor-typical-first and build/signoff/monitor-fast, since overwritten).

Cause: the deck holds four monitors with their latches, decoders and 2 pF bias nodes, and neither KLU nor the sparse solver finds its operating point in every case. The earlier sweep had no DAC or swap gates and always did.

Fix: a deck tries KLU, then the sparse solver, then KLU with a 1 Gohm shunt on every node. At fast the shunt was needed in 16 of the 20 seeds. On the nominal fine pass at fast the shunt moved clk by up to 0.23 ps and changed one decision at ph 3, so a fast seed's instant can carry about one 0.5 ps step from it.

### No operating point for seed 2's near pass at fast

Symptom: the first fast run of commit 112403e stopped at the end of its seeds with "Transient op failed, timestep too small" and "trouble with node padp0" in seed 2's near pass, after KLU, the sparse solver and KLU with a 1 Gohm shunt on every node (build/signoff/monitor-fast-first). The other seeds had been timed, but the bench reports no rows when a seed fails.

Cause: as in the earlier failures of the sweep's operating point, the deck of four front ends with their latches and bias nodes. Seed 2's draws for mondes changed with the registered load.

Fix (commit f640f71): the sparse solver with the same 1 Gohm shunt as a fourth setting. The same deck went through with it and with KLU at a 100 Mohm shunt (scratch copies of the deck, build/scratch/opfix). We kept the 1 Gohm shunt, which leaks under 1 nA.

### Capture run stopped at fast

Symptom: the monitor bench at fast on the tree with the din latch stopped in the capture run of ph 0 with "Timestep too small" at node xdiv.ckb, 2.13 ns into the run (3 ps maximum step, Gear).

Fix: a capture run that stops so runs again at a 2 ps maximum step. The same deck at 2 ps went through, and the rerun of the bench at fast met every monitor row (capture margin 238.1 ps). Whether the retry was taken is printed on stderr.

## Open points

- The monitor bench costs 40, 45 and 60 CPU minutes a corner against the 20 aimed at and the 5 budgeted (section on cost above).
- The capture runs' clk carries no sa clock load and no clk wire, so it rises 2.1 to 3.5 ps early (section on din above).
- monclk's small devices (1-fin decode, 3 to 6 fin tri-states, 2-fin first buffer) spread clk over 5.6 ps at slow, 6.3 ps at typical and 6.7 ps at fast across the seeds (sign-off runs above), and the worst seed's instant at fast lies 1.25 ps inside the row, and the sa, DAC and swap gates move the instant by a few ps more. Wider devices in the interpolator and the first buffer stage would cut the spread.
