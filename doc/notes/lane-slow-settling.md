# Lane settling at the slow corner

The lane must show that its link has settled before it reports a figure: the driver's current and the far-end levels of the 1s and of the 0s over the first and last quarters of the compared window must agree within 1 % (design review R21). With hand-set codes on the first dcc the check passed at typical and fast and failed at slow (attempts below). With the codes that the logic finds on the model, the redesigned dcc and the revised pre-driver, the slow lane passes it in the sign-off run: driver -0.30 %, 1s 0.57 %, 0s 0.30 %, misfit 0.66 mV, with a UI spread of 0.61 ps at the phase drivers against 1.56 ps with the hand codes. We have not separated how much of the change comes from the smaller UI spread and how much from the pre-driver.

## Attempts

| Attempt | Far-end levels compared | Slow result (1s / 0s) | Outcome |
|---|---|---|---|
| 1 | Each bit against its twin one PRBS7 period later | 1.58 / 2.09 % | Fails. The twin falls in another slot (127 mod 4 = 3), and the slot levels differ by up to 2 mV with 1.5 ps of UI spread |
| 2 | Least-squares fit of slot, bit, neighbours and history, first against last quarter of the residual | 1.10 / 1.37 % | Fails. Misfit 1.0 mV, so about 0.6 % of scatter is left |
| 3 | As 2, with the comparison started up to 64 bits later in the same runs | 0.95 to 1.8 % | Fails, and does not fall steadily |
| 4 | As 2, after the pre-driver change for eye margin | 1.09 / 1.30 % | Fails |

The driver current is flat within 0.2 % in every slow run, and the pad's levels move by 0.4 % with its common mode within 0.06 %. Both far-end levels rise together, so a differential offset of about 0.5 mV builds up across the window in the channel. The bits one period apart, compared after the fit, give the same drift (+0.37 mV over 127 UI, standard error 0.11 mV).

## Cause of the earlier failures and a further fix

The lane starts from zero and sends a constant level until the dividers run and the first word reaches the driver. The channel's skin-effect tail remembers that level for far longer than the 80 settling bits, and the tail is largest at slow, where the channel's resistance and capacitance are 1.2 times nominal.

In the product the driver sits on lift (no differential current) through the whole bring-up until the tap load, so the channel starts from a balanced history. The lane should do the same: hold every segment on lift until the first PRBS word reaches the driver, then apply the logic's segment enables. This has not been run. It would add margin to a check that now passes at slow with 0.43 % to spare.
