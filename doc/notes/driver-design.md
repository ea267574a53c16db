# Driver, tail DAC and pads

The driver is 24 identical CML segments on shared 50 ohm loads from txp and txn to vdd. Each segment has three legs, each with its own tail device: cursor, post-cursor and lift. The enables never switch anything in series with the current. They only move one leg's tail gate between the bias line and vss, through an NMOS pass device and a pull-down, so the switch pair and tail keep the whole headroom below the low pad. The lift leg has a dummy switch with its gate and drain on vdd, so its current returns straight to the supply and the supply current stays nearly constant over the settings.

The select decode sits in the logic's register block, which drives an enable and its complement for each leg of each segment. An earlier segment decoded two select bits itself with 16 static gates, which made up about 400 of the lane's 2,300 devices and cost simulation time without ever switching.

The tail DAC mirrors the 25 uA reference into a PMOS diode and five binary PMOS sources (1.67 uA a fin, two fins an LSB) that feed a replica of one segment leg (a 6-fin switch with its gate at vdd over an 8-fin tail). The replica sets the bias line, so the segment tails, which run with only about 0.15 V across them, see the same drain voltage as the replica tail. The bias line is decoupled by 200 fF (see Tail bias settling).

## Ports

| Subcircuit | Port order |
|---|---|
| drvseg | cp cn pp pn ec ecb ep epb el elb bias txp txn vdd vss |
| taildac | iref c4 c3 c2 c1 c0 bias vdd vss |
| driver | cp cn pp pn ec0 ecb0 ep0 epb0 el0 elb0 ... ec23 ... elb23 iref tc4 tc3 tc2 tc1 tc0 txp txn vdd vss |
| pad | pad vss |

| Enable high | Leg |
|---|---|
| ec | cursor (cp high pulls current from txn) |
| ep | post-cursor (pp high pulls current from txp) |
| el | lift |

Exactly one of ec, ep and el is high in each segment, and ecb, epb and elb are their complements.

The default tail code is 25 (8.1 mA at typical, 7.7 mA at slow). Codes above 27 should not be used at the slow corner, where the tail current compresses as the low pad falls.

## Sizing

- Data switches are 28-fin LVT devices. Their gate is about 1.6 fF when on and 0.74 fF when off (small-signal runs of one device at typical), which is the load the pre-driver was sized for.
- Tails are 30-fin SLVT devices, so 333 uA fits in about 0.15 V at the slow corner.
- The replica switch is denser than the segment switch, because its drain sits at the bias level rather than at the low pad. This keeps the replica tail's drain close to the segment tails' drain.

## Results

The driver bench (benches/driver.py) drives the driver from the two real pre-drivers, with CMOS inverters in front of them, and loads each pad with 200 fF and 50 ohm to a centre tap decoupled by 10 pF. Swing comes from a transient with runs of eight equal bits. Pad levels, the code sweep and de-emphasis come from the settled levels of static states, and de-emphasis is 20 log10 of the level with cursor 1 and post-cursor 0 over the level with cursor 1 and post-cursor 1.

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| swing, code 25 (mVppd) | 401.5 | 397.8 | 383 |
| driver supply, code 25 (mA) | 7.66 | 8.09 | 8.71 |
| pad common mode (mV) | 439 | 501 | 563 |
| low pad after a run (mV) | 339 | 401 | 467 |
| swing, code 16 / 31 (mVppd) | 278 / 444 | 264 / 475 | 254 / 463 |
| largest de-emphasis (dB) | 9.40 | 9.50 | 9.52 |
| largest step (dB) | 1.14 | 1.16 | 1.16 |
| driver power, code 25 (mW) | 5.09 | 5.65 | 6.39 |

The slow and typical columns are from the driver with per-leg enables and the faster tail DAC. The fast column is from the earlier driver: with the enables, the static states at fast stop at the first setting with a post-cursor segment (23/1/0), where the operating point fails to converge from scratch (singular matrix at the pre-driver input, then at the DAC reference). This is open.

The specification's rows at the slow corner (300 mVppd, 8 dB, 2 dB steps) are met. The supply figure includes the 25 uA reference and about 60 uA of DAC and replica current. Over the twelve settings the supply current moves by 1.0 % at typical and 3.3 % at slow, mostly because balanced pads give the tails a little more drain voltage in the steady states.

## Weaknesses

- At code 25 the tail current moves from -6 % (slow) to +8 % (fast) about its typical value, because the mirror ratio rests on matched drain voltages that hold only roughly across corners. The code can trim it.
- Above code 27 the slow corner compresses (8.67 mA at code 31 against 10 mA intended), since the PMOS sources and the tails both run out of headroom.
- The wire-load stretch case (wirescale 2) and mismatch were not run.
