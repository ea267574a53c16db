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

## Open

- The monitor's characterisation (decided levels at 33 codes and the sampling instant, with its own path run) runs in both the model and the lane bench at every corner, and the model bench runs a second path run of its own for the pad. Sharing it as the training is shared would save about 250 CPU s in one of the two, and the path run could serve both.
- The detectors' characterisation is the same for the four clocks runs of a corner.
- The lane deck grew by about a quarter with the monitor deciding on the pads.
