# dcc: a finer step at the code ends

This note describes the dcc whose code switched the leg gates between the bias and the rail. The dcc now keeps every leg gate on the bias and switches each trim group with a series device (note on dcc settling after a code change).

The first dcc had a range of about +-11 to +-12.6 ps and a largest step of 0.64 ps in the clock path sweep. Design review R16 needs 0.35 ps or less at every corner, with a range of +-7 ps. We met two failures on the way there.

## The end steps follow 1/I

At first we took the large steps for DNL at the carries. Static runs at typical, one chain per code, showed otherwise:

| Step of one crossing (ps) | Code 0 to 1 | Code 32 to 33 | Code 62 to 63 |
|---|---|---|---|
| Crossing a (ck0 rise) | 0.583 | 0.330 | 0.285 |
| Crossing b (ck0 fall) | 0.290 | 0.334 | 0.572 |

Cause: the delay of a starved stage goes as 1/I. Each side carried 132 units at code 32 and swung to 100 units at one end, so the slow crossing's step at the end grew by (132/100)^2 against the middle. Halving the unit alone would have halved the range along with the step, and the range needs 7 ps.

Fix: the trim now swings a smaller share of the bias. The base grows from 100 to 228 units, so each side carries 260 units at code 32 and 228 at the low end, and the end step is only about 1.1 times the middle one. The unit current falls from 1.1 uA to 0.45 uA a fin (55 fins in the diode instead of 22), which keeps the starved delay, and so the range, large enough. The unit current itself costs no power, since the stages switch the same capacitance.

## The range spreads over corners

With 64 fins in the diode the static runs gave:

| Corner | Range, plus (ps) | Range, minus (ps) | Largest step (ps) |
|---|---|---|---|
| Typical | 9.25 | 9.60 | 0.313 |
| Slow | 8.84 | 9.14 | 0.304 |
| Fast | 10.95 | 11.29 | 0.383 |

Cause: most likely the legs, deeper in weak inversion at the lower density, follow the corner more. The range now moves 1.24 times from slow to fast against 1.09 times before. The ratio of largest step to range is nearly the same at every corner (0.034 to 0.035), so the fast corner sets the step and the slow corner the range.

The density is a steep knob. With 55 fins the carry from 31 to 32 moved each crossing by only 0.205 ps at slow, 0.207 ps at typical and 0.225 ps at fast, which points to a range near 6.6 ps, short of 7 ps. The spread over corners, on the other hand, fell back to 1.10.

Fix: we kept 55 fins, for the even spread, and raised the ramp capacitor instead. Cx scales with cfactor, so it adds more delay at slow than at fast. At 4.5 fF the carry step became 0.347 to 0.352 ps at the three corners, far more than the 1.5 times of the capacitor, and the end steps would have passed 0.35 ps. We settled on 3.6 fF, between the two, which raises the dcc power at typical from 0.188 to 0.201 mW. The clock path note gives the resulting range and steps.

Note that the bias decoupling also sets the range. With 57 fins and 100 fF the typical range was only 6.75 ps, and with 64 fins and 25 fF it was 9.25 ps, far more than the 64/57 of the density. With less decoupling the clock kickback moves the bias further at the moment of each edge. Any change to the density, Cx or the decoupling (see the note on settling after a code change) must be followed by a run at all three corners.
