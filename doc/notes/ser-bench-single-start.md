# Serialiser bench with one start

The serialiser bench is a plain deck, `benches/serialiser.sp`, that starts once from zero. Its data words come from an XSPICE state machine (d_state) clocked by the transistor ckdiv4 through an adc_bridge at vdd/2. The machine steps once on each rising ckdiv4 edge, and a dac_bridge with 20 ps edges drives a bench inverter at each data pin, so every word reaches the pins about 107 ps after the rising edge that launched it, whatever the divider's delay at the corner. The machine sits in its all-zero state while rstn is low.

Before this change the bench simulated the first 3 ns once to find the first rising ckdiv4 edge, and then ran again from zero with PWL data timed from that edge.

## Run folder

`benches/serialiser.py` writes the varying parts into the run folder, copies the deck beside them, runs it and measures ser.dat.

| File | Contents |
|---|---|
| corner.spice | the corner header |
| ser_cells.spice | `.include` of the netlist of div, ser16to4, mux4 and predrv |
| ser_params.spice | bench timing as `.param` lines: clocks, reset release, launch delay, data edge, stop time, maximum step |
| ser_words.state | the d_state table, one state a word, outputs complemented for the pin inverters |
| ser.raw | the transient, written as it runs |
| ser.dat | the measured nets, written from ser.raw after the run |

The bench reads its column names from the deck's wrdata line. While ngspice runs, the bench prints the last time point in ser.raw against the stop time on stderr every 30 s.

The d_state device lowers trtol to 1 for the whole circuit, so the deck sets `xtrtol=7`, as the lane does. The stop time is a count of periods, the reset release plus four quarter-rate periods a word and twelve more, which leaves about two periods after the last compared slot.

## Settling

One settling word is sent ahead of the nine compared words and is not compared. It holds the 16 PRBS7 bits that precede the compared ones, so the 144 compared bits are the same as before and the pattern runs on without a seam. Margins, power and latency are read from the capture of the first compared word onward.

The bench checks that the pins carried every word at its capture edge, and fails otherwise. It also fails when the closing edges of the four phases or the phases at the mux move by more than 0.5 ps between the first and last quarter of the window (`settle_drift_ps`). The ckdiv4 edges are left out of this check because they scatter by up to 1 ps from one period to the next at a 2 ps step, with only two or three of them in a quarter.

## Before and after

Schematic figures from `signoff sim signoff/llavo.toml serialiser`, each run beside one other, on the ser16to4 of commit bb78e3a. Before: `build/signoff/ser-before-typical`, `-slow`, `-fast`. After: `build/signoff/ser-typical`, `ser-slow`, `ser-fast`.

| Figure | Typical before | Typical after | Slow before | Slow after | Fast before | Fast after |
|---|---|---|---|---|---|---|
| order_errors, post_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| mux_errors, mux_post_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| retime_margin_ps | 48.52 | 48.52 | 46.99 | 46.98 | 45.95 | 46.04 |
| rank setup, hold (ps) | 67.64, 74.58 | 67.63, 74.58 | 46.99, 93.10 | 46.98, 93.09 | 82.03, 65.99 | 82.01, 65.99 |
| latch setup, hold (ps) | 63.87, 48.52 | 63.87, 48.52 | 58.16, 51.33 | 58.16, 51.60 | 67.29, 45.95 | 67.30, 46.04 |
| capture setup (ps) | 238.73 | 238.21 | 246.18 | 244.76 | 234.48 | 233.43 |
| launch, min to max (ps) | 106.3 to 107.6 | 106.7 to 108.1 | 107.3 to 109.9 | 107.3 to 110.1 | 105.4 to 106.9 | 105.7 to 107.9 |
| latency_ps | 785.35 | 784.48 | 763.97 | 762.88 | 797.27 | 796.64 |
| ser_power_mw | 0.1476 | 0.1522 | 0.1288 | 0.1324 | 0.1785 | 0.1843 |
| settle_drift_ps | | 0.08 | | 0.12 | | 0.10 |
| simulated (ns) | 3.01 + 8.62 | 9.41 | 3.01 + 8.64 | 9.41 | 3.01 + 8.61 | 9.41 |
| cpu_s | 336.4 | 236.5 | 319.5 | 235.1 | 324.9 | 247.1 |

The retime margin moved by 0.09 ps or less. The launch is up to 1 ps later, because the adc_bridge sees the ckdiv4 crossing at the next time point, and the capture setup is shorter by the same amount. The latency moved by about 1 ps because it is read from the capture edge one word later, and ckdiv4 edges scatter by that much. The power is 3 % higher because the pipeline now carries PRBS data over the whole window, where before its output stages still held the reset zeros for the first 800 ps of it.

The planted fault that swaps d1 and d5 at the 16:8 capture, run at typical on a copy of the tree, gave order_errors = 6 and mux_errors = 6, so the serialiser_order row fails as intended.
