# Slow-corner eye with the bench's clock errors

With the bench's clock errors (I pair +8 ps, Q pair -8 ps, quadrature +0.5 ps) and the hand-set codes of the design review (dcc I 20, dcc Q 43, qtrim Q 28, with the dcc of the first lane), the settled lane at the slow corner opened 29.0 mV over its compared window at a 2 ps step and 29.3 mV at 1 ps. The specification asks for 30 mV. The bits were error-free and the eye 0.67 UI wide. The UI widths at the phase drivers were 40.6, 39.9, 39.1 and 40.4 ps (1.5 ps of spread), and the pad showed the same pattern within 0.4 ps.

An earlier window of a run with the same circuit, starting 64 bits sooner, read 30.8 mV, so the margin was never more than about 1 mV.

## What we tried

We raised the tail current by 11 % at every code (a 9-fin DAC diode instead of 10). The driver then drew 8.16 mA at slow instead of 7.66 mA, and the eye fell to 28.2 mV and 0.655 UI with the same codes. The low pad drops by about 20 mV, and the segment switches and tails lose headroom faster than the swing grows, so the slow-corner eye is not limited by swing. The change was taken back.

## Open

The row is not met with these codes. The eye at slow is limited by edge speed and headroom, so the next steps are the pre-driver and mux edges at slow, with the energy still at 0.29 pJ/bit against 1.0. The codes that the logic finds with the redesigned dcc will also move the UI widths, and a smaller spread is worth part of a millivolt.
