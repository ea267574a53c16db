# CI time

CI must finish within 90 minutes on 8 cores. With the monitor, the model's scan and the lane's replay added, the clean-clone run of commit 4b6a588 took 101 minutes (sign-off stage 88 minutes, faults 9, tests and set-up 4), with two of our own lane runs on the machine for its first 45 minutes.

After the attempts below, the clean-clone run of commit d6efab0 took 88 minutes with nothing else on the machine: set-up and tests 3 minutes, the sign-off stage 80 and the planted fault 6. That meets the 90 minutes, with little to spare.

Signoff starts the benches in the order of their rows, eight at a time. In the run of d6efab0 the two lane runs with doubled wire loads started at 48 minutes, when the twelve clocks runs, the monitor and model runs had left slots, and took about 32; the fast lane (1 ps step) started at once and took 72. From about 58 minutes on only those three were left, so five cores stood idle while they finished.

## Attempts

| Attempt | Figure | Kept |
|---|---|---|
| Shared training: the clocks case with the bench's errors, the model bench and the lane bench of a corner train once (file lock keyed by every input) | model runs fell from about 1220 to 430 to 470 CPU s, three clocks runs to 111 to 137 CPU s | yes |
| Trim passes in three parts side by side | a clocks run at typical took 662 s of wall time against about 1050 s, but its passes cost about a quarter more CPU, and at fast one part found no operating point | only in the doubled-wire lanes, which start when cores are idle |
| Doubled-wire lanes leave out the model eye and the scan replay, whose rows hold at the drawn loads | about 75 s and 580 to 960 s of each run | yes |
| Coarse trim pass at a 4 ps step instead of 2 ps | the stepped deck stalled with "Timestep too small" at 0.35 ns at typical | no |
| Monitor bench decides its nominal levels at five codes instead of 33 | characterisation fell from about 150 to 87 CPU s | yes |
| Lane and scan replay at 2 ps at fast too, with trtol 7 under the co-simulation (note on lane cost, settling and time step) | the fast lane deck fell from 2830 to 1891 CPU s, eye 0.5 mV lower, but with cosine phases the same setting stopped part-way | no: fast keeps 1 ps |
| Lane phases as sums of cosines instead of pulse sources | the lane deck cost 80 % at typical (1352 against 1696 CPU s), eye 0.25 mV higher | yes |
| Serialiser at 2 ps instead of 1 ps | 332 against 537 CPU s at typical, every margin within 0.2 ps; slow 348 s, fast 317 s | yes |
| One monitor characterisation a corner, made by whichever of the monitor, model and lane benches comes first, under the same keyed lock as the training; one driver path run for the model's scan and the lane's model eye; one detector characterisation for the four clocks runs | about 260 CPU s in each of two benches a corner, 61 s for the path, 45 s in three clocks runs | yes |
| Clock trim decks with sums of cosines instead of PWL sources | a coarse part cost 85 % (146 against 171 CPU s) but stopped with "timestep too small" at its last point, which a stop time half a step past the window would avoid (as in the lane) | no: small gain for a change of every trim table |
| Coarse trim map taken once a corner with the bench's errors and shared by the four error cases | not run: one pair's trim stood for the other's by up to 1.5 ps under opposite duty errors, so a shared map would steer the fine pass off and cost a second fine pass | no |
| The co-simulation test's time-out cut from 60 to 15 s | the suite took 2.5 minutes in CI, against about 3.5 | yes |

## Open

- The monitor bench gets a netlist of fewer cells from signoff than the model and lane benches, so the key of its characterisation differs and the model or lane bench makes it again (about 300 CPU s a corner). Listing the same cells for the monitor bench would share it.
- The fast lane runs at 1 ps, since 2 ps stops part-way at fast (note on lane cost, settling and time step); its deck cost 2506 CPU s in CI and its replay 615 s.
- The lane deck grew by about a quarter with the monitor deciding on the pads.
- The clock trim decks keep PWL phase sources; sums of cosines cost 85 % in one trial.
