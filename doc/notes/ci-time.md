# CI time

Every bench computes what its rows read in its own run folder and reads nothing that another bench or an earlier run made. The CI budget is 360 CPU minutes, the planted fault included, and 60 minutes on 8 cores, with no bench run over 40 minutes of wall time. A landing must finish within 120 minutes.

## Clean-clone run of commit 911e706

`.ci/run` on a clean clone with an empty HOME and nothing else on the machine took 65.2 minutes: set-up and tests about 3, the sign-off stage 59.5 and the planted fault 3.0. Signoff started the lane runs first, then the clocks, monitor, model and serialiser runs, and the doubled-wire lanes at about 35 minutes. CPU seconds as each bench printed them (its own process and its children):

| Bench | Runs | CPU a run (s) | Wall a run (min) | CPU in all (min) |
|---|---|---|---|---|
| lane | slow, typical, fast | 2377, 2334, 3108 | 41, 40, 54 | 130.3 |
| lane, doubled wires | slow, typical | not printed (the slow run failed its settling check), 1846 | 25, 25 | about 61 |
| clocks | 12 | 602 to 728 | 11 to 12 | 131.1 |
| model | 3 | 824, 867; fast stopped in its detector check | 15 to 16 | about 42 |
| monitor | 3 | 607 to 655 | 10 to 11 | 31.6 |
| serialiser | 3 | 236 to 258 | 3 to 4 | 12.4 |
| driver, logic | 1 each | 77, 73 | | 2.5 |
| planted fault (serialiser) | 3 | 171 to 182 | 3 | 8.8 |

The benches printed 365 CPU minutes, and the two runs that stopped early add about 45 more (their decks ran to the end, and the model's rerun at fast cost 642 s on a quiet machine), so the whole run came to about 419 CPU minutes against 360. The fast lane ran 54 minutes and the slow lane 41, against 40.

This run failed two rows, both mended since and rerun alone (the note on the bench script, the note on the scan replay): the model bench at fast stopped in its detector check, and the slow replay missed the upper scan edge by 2.25 mV. A whole CI run of the mended tree did not fit in the session.

## Levers

| Lever | Side by side | Where |
|---|---|---|
| No shared results (benches/shared.py removed) | the model and lane runs train and characterise for themselves: a model run at typical went from 439 to about 870 CPU s under CI load | note on the bench script |
| dcc with series-switched trim groups | settling after a one-code step from 7 to 8 periods to 2 at three corners | note on dcc settling after a code change |
| Trim passes on cosine phases, two-period windows, dwell by codes moved | coarse and fine passes 968 to 542 CPU s at typical on the new dcc | note on the trim passes |
| Gate loads held off their rails, fast lane at 1.5 ps | fast lane deck 2684 to 1763 CPU s, eye within 0.27 mV of 1 ps (2 ps moved it 0.93 mV) | note on gate loads and the solver, note on lane cost |
| Serialiser from one start | 336 to 237 CPU s at typical, 320 to 235 at slow, 325 to 247 at fast | note on the serialiser bench's single start |
| Monitor decided only at the codes each bench reads | monitor bench 867 to 893 s down to 607 to 655 s; the model's scan 360 to 227 s; the replay's characterisation 142 s at slow | note on the bench script |
| Doubled-wire lanes leave out the path run and the monitor | about 250 CPU s a run | note on the bench script |

## Still open

- The trim passes start 22 periods from the operating point, because the delays drift with a tail of about 0.85 a period (note on the trim passes). Three decks a clocks run pay it, about a third of the run.
- The fast lane's replay stays at 1 ps (about 600 CPU s), and its training runs in one deck. Running the replay at 1.5 ps and the trim passes in parts, as the doubled-wire lanes do, would bring the fast lane near 40 minutes.
- The clocks runs are now the largest item (131 CPU minutes for twelve trainings).

## Earlier attempts

These were made while the benches still shared results, which they no longer do.

| Attempt | Figure | Kept |
|---|---|---|
| Shared training: the clocks case with the bench's errors, the model bench and the lane bench of a corner train once (file lock keyed by every input) | model runs fell from about 1220 to 430 to 470 CPU s, three clocks runs to 111 to 137 CPU s | removed: benches share no results |
| Trim passes in three parts side by side | a clocks run at typical took 662 s of wall time against about 1050 s, but its passes cost about a quarter more CPU, and at fast one part found no operating point | only in the doubled-wire lanes, which start when cores are idle |
| Doubled-wire lanes leave out the model eye and the scan replay, whose rows hold at the drawn loads | about 75 s and 580 to 960 s of each run | yes |
| Coarse trim pass at a 4 ps step instead of 2 ps | the stepped deck stalled with "Timestep too small" at 0.35 ns at typical | no |
| Monitor bench decides its nominal levels at five codes instead of 33 | characterisation fell from about 150 to 87 CPU s | yes |
| Lane and scan replay at 2 ps at fast too, with trtol 7 under the co-simulation (note on lane cost, settling and time step) | the fast lane deck fell from 2830 to 1891 CPU s, eye 0.5 mV lower, but with cosine phases the same setting stopped part-way | no at the time; the lane runs at 1.5 ps at fast since the gate loads were held off their rails |
| Lane phases as sums of cosines instead of pulse sources | the lane deck cost 80 % at typical (1352 against 1696 CPU s), eye 0.25 mV higher | yes |
| Serialiser at 2 ps instead of 1 ps | 332 against 537 CPU s at typical, every margin within 0.2 ps; slow 348 s, fast 317 s | yes |
| One monitor characterisation a corner, made by whichever of the monitor, model and lane benches comes first, under the same keyed lock as the training; one driver path run for the model's scan and the lane's model eye; one detector characterisation for the four clocks runs | about 260 CPU s in each of two benches a corner, 61 s for the path, 45 s in three clocks runs | removed: benches share no results |
| Clock trim decks with sums of cosines instead of PWL sources | a coarse part cost 85 % (146 against 171 CPU s) but stopped with "timestep too small" at its last point, which a stop time half a step past the window would avoid (as in the lane) | not then; since adopted with two-period windows (note on the trim passes) |
| Coarse trim map taken once a corner with the bench's errors and shared by the four error cases | not run: one pair's trim stood for the other's by up to 1.5 ps under opposite duty errors, so a shared map would steer the fine pass off and cost a second fine pass | no |
| The co-simulation test's time-out cut from 60 to 15 s | the suite took 2.5 minutes in CI, against about 3.5 | yes |

