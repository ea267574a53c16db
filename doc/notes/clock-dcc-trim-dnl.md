# dcc: DNL of the trim units

This note describes the dcc whose code switched the leg gates between the bias and the rail. The dcc now keeps every leg gate on the bias and switches each trim group with a series device (note on dcc settling after a code change).

## Keyed legs

We first switched each binary group of legs with a series key, once on the drain side and once on the source side. Both versions showed DNL at the carries, and the drain-keyed one was not monotonic at the fast corner (31 to 32 moved the trim by -0.73 ps).

The cause is the wire load on the node between key and leg. Each bit owns one such node, so each bit adds a fixed 0.15 fF whatever its weight. With the key on the drain side the node joins the starved source node and shares charge with the ramp node when the clock switch closes. With the key on the source side the node floats when the bit is off and takes charge from the ramp each cycle. Either way a bit carries a fixed error on top of its weight, worth about 0.3 ps per bit at the fast corner.

A complementary dummy key with its own wire-loaded node cancelled the fixed part, but it over-corrected (1.05 ps at the carry) and left floating nodes that made the operating point fail at the fast corner. We dropped it.

## Gate switching

The legs now have fixed drains and sources. Each bit switches the gates of its legs between the bias and the rail, through a pass device and a pull-off device. There is no per-bit node in the signal path.

With a single-fin pass device on every line the carries still showed about 2 LSB of DNL at the slow corner (0.69 ps at 15 to 16 and 1.27 ps at 31 to 32, against 0.37 ps elsewhere). The line of a large bit has a gate load in proportion to its weight, so its RC was 32 times that of bit 0 and it followed the coupling from the starved nodes differently. The pass devices are now scaled with the bit weight, which gives every line the same time constant. With static codes at the slow corner the steps at 15 to 16, 31 to 32 and 32 to 33 became 0.42, 0.38 and 0.39 ps.
