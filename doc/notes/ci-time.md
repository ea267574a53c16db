# CI time

CI must finish within 90 minutes on 8 cores. With the monitor, the model's scan and the lane's replay added, the clean-clone run of commit 4b6a588 took 101 minutes (sign-off stage 88 minutes, faults 9, tests and set-up 4). Two of our own lane runs shared the machine for its first 45 minutes, so a run on its own would take somewhat less, most likely still more than 90.

Signoff starts the benches in the order of their rows, eight at a time. The two lane runs with doubled wire loads come last among the long ones. In this run they started at 52 minutes and took about 36, so they set the end of the sign-off stage. Their start follows the CPU of everything queued before them: twelve clocks runs of 15 to 18 CPU minutes, three monitor runs of about 14, three model runs and the three lanes at the drawn loads (53 to 80 CPU minutes each).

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
| The co-simulation test's time-out cut from 60 to 15 s | the suite fell from about 3.5 to 2.3 minutes | yes |

## Open

- The monitor's characterisation (decided levels at 33 codes and the sampling instant, with its own path run) runs in both the model and the lane bench at every corner, and the model bench runs a second path run of its own for the pad. Sharing it as the training is shared would save about 250 CPU s in one of the two, and the path run could serve both.
- The detectors' characterisation is the same for the four clocks runs of a corner.
- The lane deck grew by about a quarter with the monitor deciding on the pads.
