# Gate-only loads and the solver at fast

## Failure

The gate-only loads (devices with source, drain and bulk on one rail and the gate on a signal) gave the sparse solver and KLU a singular matrix at the fast corner. The lane at a 2 ps step reported it at the dcc's ramp loads right after the start and then stopped part-way with "timestep too small", and the eye model's jitter deck found no operating point without KLU (see Lane cost, settling and time step, and Jitter deck at fast: no operating point).

Three small decks at fast (FF, 0.735 V, 0 C) show it outside the lane:

| Deck | Result |
|---|---|
| jitter deck of the eye model without KLU (phase driver, two ckdummy, both muxes) | three singular-matrix warnings at the ckdummy devices' internal nodes |
| one pmos_lvt load, nfin=2 m=12, gate and all other pins on vdd, KLU operating point | no result after 600 CPU s, ngspice evaluating the model over and over |
| dcc alone, code 32, KLU operating point | singular matrix at ncap_p1p, gmin stepping needed |

## Cause

A gate-only load at its rail has every terminal voltage at zero, and both internal nodes hang on one external node through the model's contact resistances, which this kit clamps to 1 milliohm. Whether the solver gets through depends on rounding. The single pmos load converged with m=1, m=2 or as one 24-fin device, and with its gate 1 mV off the rail. With its drain on its own node tied to vdd by 1 ohm it converged, and by 10 ohm it hung again. So a change that only happens to pass a given deck is not a fix.

## Fix

Every load whose gate charge tracks the process keeps its device. Its drain moves to its own node, which a 1-fin device of the same type holds from the far rail, with its gate on the load's own rail so that it stays off. The leakage through the two devices keeps the drain off the rail by about 10 nV to 0.4 uV while the load is on, and by about 3 mV while it is off, so no terminal pair sits at exactly zero. The holder adds no load to the signal, and it leaks at most 3.3 nA (pmos_lvt at slow). The held drains stand for the rail contact of the layout, so they carry no wire load.

The ckdummy subcircuit has no vdd pin for a holder, so an ideal capacitor of 0.137 fF (times cfactor) stands for its two 2-fin gates. Its corner spread is lost, which moves a phase's load by at most 0.05 fF against about 12 fF.

| Block | Loads | Change |
|---|---|---|
| dcc | Ncap_n/p 1p to 3n (nfin=2 m=12) | drain held by Nhold_* |
| ser16to4 | NDN*/NDP* clock dummies | drain held by NHN*/NHP* |
| training loads (train_serck) | NLN, NLP | drain held by NHN, NHP |
| slice (ckdummy) | NN1, NP1 | ideal capacitor |

## Capacitance

Gate charge over the full swing (0 to vdd, ramped in 10 ns) divided by vdd, from a .tran charge deck of each load alone at each corner, tied as before and held as now. These are schematic device-level runs outside signoff.

| Load | Typical tied / held (fF) | Slow tied / held (fF) | Fast tied / held (fF) |
|---|---|---|---|
| dcc nmos_lvt nfin=2 m=12 | 1.105 / 1.106 | 0.946 / 0.947 | 1.340 / 1.341 |
| dcc pmos_lvt nfin=2 m=12 | 1.144 / 1.133 | 1.023 / 1.024 | 1.360 / 1.341 |
| nmos_rvt nfin=10 | 0.420 / 0.421 | 0.361 / 0.362 | 0.506 / 0.507 |
| pmos_rvt nfin=10 | 0.441 / 0.429 | 0.397 / 0.395 | 0.521 / 0.506 |
| nmos_rvt nfin=16 | 0.672 / 0.673 | 0.578 / 0.579 | 0.810 / 0.811 |
| pmos_rvt nfin=16 | 0.705 / 0.686 | 0.634 / 0.631 | 0.833 / 0.808 |
| ckdummy pair (nmos_lvt and pmos_lvt, nfin=2) / ideal | 0.137 / 0.137 | 0.121 / 0.164 | 0.160 / 0.110 |

The nmos loads hold their charge within 0.2 %. The pmos loads lose up to 1.0 % (dcc) and 3 % (rvt dummies) at typical and fast, and nothing at slow. On a dcc ramp node that is 0.019 fF at fast against 2.9 fF of Cx and 2.7 fF of gate loads, under 0.4 % before the next stage's switch gates are counted.

## Check

After the change the jitter deck without KLU, the single held pmos load and the dcc's KLU operating point all converge without a singular-matrix warning. The fast lane then completed at 1 ps, 1.5 ps and 2 ps with no such warning, and it now runs at 1.5 ps (Lane cost, settling and time step). The typical and slow lanes and the block benches were not rerun with the held loads.

The scan replay builds its own gate-only clock loads from the deserialiser's clock devices, and at fast its operating point still warns of a singular matrix there (nld_pcb), at 1 ps as at 2 ps. It converges after gmin stepping.
