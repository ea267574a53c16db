# dcc: bias kickback from the starved legs

This note describes the dcc whose code switched the leg gates between the bias and the rail. The dcc now keeps every leg gate on the bias and switches each trim group with a series device (note on dcc settling after a code change).

## What we saw

The first cut of the dcc placed the clock switch at the rail and the starved legs between the switch and the ramp node. At the slow corner the iref node moved by about 100 mV every half period and vbp by a similar amount. The trim was not monotonic, and in a code sweep the delays drifted until the outputs stopped toggling.

## Cause

With the switch at the rail, the common source node of the legs swings by a few hundred millivolts on every edge. That swing couples into the leg gates through Cgs, and the legs hold about 600 fins on iref. The diode clamps upward kicks quickly but recovers from downward kicks only at 25 uA, so the average bias fell cycle by cycle.

## Fix

- The legs now sit at the rail and the clock switch sits between the legs and the ramp node, so only the drain node moves and it couples through the much smaller Cgd.
- iref and vbp each carried 100 fF of decoupling. This is now 25 fF, which the legs at the rail allow, so the bias recovers faster from a code step (see the note on settling after a code change).

After the change the bias nodes hold within a few millivolts at a fixed code, and the delay at a fixed code repeats to 0.01 ps from cycle to cycle once settled.
