# Tail bias settling

The first lane measured a driver that was still starting up. With a probe on the driver's supply, its current rose from 3.3 mA at 8 ns to 7.9 mA at 21.5 ns at typical, and was still rising when the run ended. The compared window began near 10 ns, so the eye and the energy were both read low (design review R21).

## Cause

The tail DAC's bias line carried 1 pF of decoupling and was charged only by the DAC's own output, about 42 uA at code 25. Charging 1 pF to the 0.35 V bias level at that current takes about 8 ns, and the last part of the approach is set by the replica's small-signal resistance (about 1.2 kohm) against the same 1 pF. The DAC's reference diode in turn waited for the bench reference, and the clock path waited 2.5 ns for its own bias, so the whole start-up ran into the compared bits.

## Fix

- The decoupling is 200 fF. It holds the line only against the tail gates' kicks, which are small and of both signs, and the gate lines of the idle legs see it through their pass devices anyway.
- The replica tail and its switch are twice as wide (8 and 6 fins) and the DAC sources twice as wide (two fins an LSB), so the line charges with 83 uA and settles through half the resistance. The diode's current density is unchanged. A first try that doubled the mirror current into the same diode instead lost 5 % of tail current at slow, because the sources then ran with less headroom.
- The lane's reference currents start at eight times their value for 400 ps, which charges the clock path's and the DAC's decoupling. The clocks then run from 0.6 ns instead of 2.5 ns at typical.

The DAC and replica draw 42 uA more than before, about 0.03 mW.

## Results

A transient of the driver bench deck from a ramped supply, with the lane's reference, settles to 8.09 mA within 0.1 % by 2.5 ns at typical. Without the reference boost it takes about 5 ns. At the slow corner the driver bench is unchanged within 0.5 %: 401.5 mVppd of swing, 7.66 mA, de-emphasis to 9.40 dB in steps of 1.14 dB or less.

The lane now checks its own settling over the compared window (see Lane cost and settling).
