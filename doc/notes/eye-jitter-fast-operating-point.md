# Jitter deck at fast: no operating point

## Failure

The lane bench at fast stopped in the model's far-end eye, in the jitter deck (benches/eyejitter.sp): "Transient op failed, timestep too small", trouble with node ti0. The same deck had only been run at typical and slow. It fails at fast on its own, with no code or clock error in it, so every lane run at fast would stop there.

The log shows a singular matrix at the internal nodes of the two ckdummy loads on p0 (xls0.np1, xld0.nn1) before gmin and source stepping give up. A ckdummy is a pair of gate-only devices, source, drain and bulk on vss, so nothing but the device itself holds its internal nodes. The lane and clock-path decks carry the same dummies and converge, because they run under KLU.

## Fix

The deck now runs in two passes, as the noise deck already did. The first pass runs under KLU: the transient for the slew, the DC sweep to the crossing, and the operating point at the crossing, whose node voltages it prints. KLU gives no noise analysis here, so the second pass runs .noise without KLU, with the input held at the crossing and every node set to the first pass's value.

## Check

One jitter run each, outside the bench (`eyemodel.clock_jitter` on its own):

| Corner | Before | After |
|---|---|---|
| typical | 0.567 ps rms | 0.567 ps rms |
| fast | no operating point | 0.441 ps rms |

The typical figure is unchanged to four digits, so the two-pass deck measures what the single deck did.
