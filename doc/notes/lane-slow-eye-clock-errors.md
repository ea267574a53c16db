# Slow-corner eye with the bench's clock errors

With the bench's clock errors (I pair +8 ps, Q pair -8 ps, quadrature +0.5 ps) and the hand-set codes of the design review (dcc I 20, dcc Q 43, qtrim Q 28, with the dcc of the first lane), the settled lane at the slow corner opened 29.0 mV over its compared window at a 2 ps step and 29.3 mV at 1 ps. The specification asks for 30 mV. The bits were error-free and the eye 0.67 UI wide. The UI widths at the phase drivers were 40.6, 39.9, 39.1 and 40.4 ps (1.5 ps of spread), and the pad showed the same pattern within 0.4 ps.

An earlier window of a run with the same circuit, starting 64 bits sooner, read 30.8 mV, so the margin was never more than about 1 mV.

## What we tried

We raised the tail current by 11 % at every code (a 9-fin DAC diode instead of 10). The driver then drew 8.16 mA at slow instead of 7.66 mA, and the eye fell to 28.2 mV and 0.655 UI with the same codes. The low pad drops by about 20 mV, and the segment switches and tails lose headroom faster than the swing grows, so the slow-corner eye is not limited by swing. The change was taken back.

## Fix

The pre-driver's loads went from 250 to 320 ohm and its input pair from 32 to 26 fins a finger (doc/notes/slow-eye-margin.md). With the same codes, errors and dcc the slow lane then opened 37.9 mV and 0.75 UI with no errors in 255 bits, at 0.284 pJ/bit. That run failed the lane's own settling check, so the figure is not signed (doc/notes/lane-slow-settling.md).
