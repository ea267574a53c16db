# Duty and quadrature detectors

The three loops of the logic read three transistor detectors. Each duty detector averages the two phases of a pair in a two-pole RC and lets a StrongARM decide which average is the higher. The quadrature detector forms ck0 xor ck90 and ck90 xor ck180, averages both in the same RC and compares them with the same StrongARM. All three blocks share one comparator cell (sa), and the quadrature detector is built around an instance of the duty detector, so the RC, the swap and the comparator are the same netlist in both.

The detectors sense the phase-driver outputs p0, p90, p180 and p270, the phases that open the mux slots. The logic raises the detector's clk for one clk_ser cycle a decision and reads out at least two cycles later, holds swap and the code while the RC settles, and discards the first decision after a swap or a code step.

## Ports

`.subckt sa inp inn clk outp outn vdd vss dvtp=0 dvtn=0` (leaf cell)

`.subckt dutydet ckp ckn swap clk out vdd vss dvtp=0 dvtn=0` (level, needs sa)

`.subckt quaddet ck0 ck90 ck180 ck270 swap clk out vdd vss dvtp=0 dvtn=0` (level, needs dutydet and sa, and the file also holds the gate qdxor)

| Pin or parameter | Block | Description |
|---|---|---|
| inp, inn | sa | Inputs, common mode 0.35 V in the detectors |
| clk | all | Low resets the sa, a rising edge starts a decision |
| outp, outn | sa | SR latch outputs, held until the next rising clk. outp = 1 when v(inp) > v(inn) |
| ckp, ckn | dutydet | The two phases of one pair (p0 and p180, or p90 and p270) |
| ck0 .. ck270 | quaddet | The four phases |
| swap | dutydet, quaddet | Static. 1 exchanges the comparator inputs |
| out | dutydet, quaddet | outp of the sa, read by the logic |
| dvtp, dvtn | all | delvtrand (volts) added to the inp and inn input devices |

With swap = 0 the duty detector gives out = 1 when ckp is high for longer than ckn, and the quadrature detector gives out = 1 when w0 + w2 > w1 + w3, that is when the Q pair is late. With swap = 1 the comparator sees the opposite difference, so out = 1 means the opposite apart from the offset.

On this kit a positive delvtrand makes a device stronger, as if its gate were that much higher. A stated input offset O (mV) is therefore applied as dvtp = +O/2 and dvtn = -O/2 in volts, and the comparator then decides out = 1 when v(inp) - v(inn) + O > 0. This is the sign the model uses for its offsets.

## Comparator

The input pair is NMOS LVT. At a 0.35 V input common mode and with the tail switch holding the pair's sources near vss, each input device has the whole 0.35 V of gate drive, about 5 uA a fin at the slow corner. A PMOS pair would work at 0.35 V as well, but the monitor's inputs sit near 0.5 V, where a PMOS pair is left with about 0.17 V at slow. The NMOS pair suits both. At 0.5 V it has 0.15 V more overdrive, which makes it faster but lowers the pair's gm/Id, so the latch devices take a larger share of the offset and the kick grows. The monitor needs its own seed loop at its common mode, and its threshold DAC must absorb a larger kick.

| Device | Fins | Reason |
|---|---|---|
| Input pair | 96 each (16 x 6) | Offset, see below |
| Tail switch | 48 | Keeps the pair's sources near vss |
| Latch NMOS | 16 each | A quarter of their offset reaches the input at slow |
| Latch PMOS | 8 each | Act only late in regeneration |
| Reset PMOS | 2 each | Precharge of the outputs and of the pair's drains |
| Isolating inverters | 1 each | Load dn and dp equally whatever the last decision |
| NOR SR latch | 1 (NMOS), 2 (PMOS) | Holds the decision through reset |

The SR latch first loaded dn and dp directly, as NAND gates. Their input load depends on the state they hold, and the cell then kept its last decision against a 1 mV input. Two equal inverters now sit between the StrongARM and a NOR latch, and the nominal offset is below the search resolution of 0.016 mV at every corner.

### Offset

With sigma_vt = 30 mV / sqrt(fins) per device, the input pair alone gives an input-referred sigma of sqrt(2) x 30 / sqrt(N) mV. Four sigma of 30 mV asks for sigma of 7.5 mV, so N must be at least 32. The latch devices add to this. A first sizing with 64 fins in the pair and 8 in each latch NMOS gave 5.97 mV at typical and 6.62 mV at slow by the sensitivities below, and its seed loop read 7.94 mV at slow, so four sigma of the seeds was 31.8 mV. We took 96 fins in the pair and 16 in each latch NMOS, which leaves 4.3 mV from the pair.

The bench's sensitivity run shifts one device at a time by 10 mV and finds the change of the input offset:

| Device | Offset per mV of delvtrand, typical / slow | Sigma contribution (mV), typical / slow |
|---|---|---|
| Ninp, Ninn | +1.00, -1.00 / +1.00, -1.00 | 3.06, 3.07 / 3.06, 3.05 |
| Nlatn_n, Nlatn_p | +0.21, -0.22 / +0.28, -0.28 | 1.59, 1.62 / 2.13, 2.11 |
| Nlatp_n, Nlatp_p | -0.07, +0.06 / -0.08, +0.09 | 0.70, 0.66 / 0.90, 0.93 |
| Reset, inverters, SR latch, tail | 0.01 or less | 0.2 or less |

The root sum of squares is 5.00 mV at typical and 5.43 mV at slow, so four sigma is 20.0 and 21.7 mV. At slow, the dcc codes that the bench's clock errors need leave a duty loop less room than this four sigma, so a duty detector with such an offset drives its loop to a code end and the loop flags.

The seed loop draws delvtrand for every device of the sa at that sigma (numpy default_rng, seeds 1 to 20) and finds each offset by successive approximation on ideal inputs.

| Corner | Sample sigma (mV) | Four times that (mV) | Largest offset (mV) |
|---|---|---|---|
| Typical | 6.07 | 24.3 | 13.2 |
| Slow | 6.53 | 26.1 | 13.7 |

The sample sigma of 20 draws spreads by about 16 % (one sigma), and these seeds sit about 1.2 times above the value from the sensitivities at both corners. With the first sizing the sensitivities predicted every seed's offset within 0.4 mV, so the difference is the draw and not a nonlinearity of the cell.

### Resolution and kick

The bench decides 1 mV above and below the searched threshold with clk high for 320 ps, half of what the logic gives. The output settles 27 ps after the clk edge at typical, 37 ps at slow and 21 ps at fast.

Each rising clk edge pulls the sa inputs down, and reset lets them back up. With the first sizing this was about 40 mV of common mode on the second RC stage at typical, and the difference between the inputs dropped by about 7 % of itself while clk was high, because the two input devices draw different channel charge. The sa decides on the value just before its edge, so the bench takes the gain there. With the first sizing that gain came out 6 % above the cycle average at typical. We checked, also with the first sizing, that the kick does not build up a decision-dependent shift. With both inputs of a duty detector tied to 0.35 V and a stated offset of +10 or -10 mV forcing the decisions, the RC difference moved by 0.26 mV at first and by 0.03 mV after 4 ns.

## RC average and swap

| Element | Value | Note |
|---|---|---|
| R1 | 10k | The only load on the phase, equal on both phases |
| C1 | 100 fF | R1 C1 = 1 ns |
| R2 | 100k | Ten times the impedance of the first stage, so it hardly loads it |
| C2 | 8 fF | The sa's input gates add about 4 fF |
| Swap | LVT transmission gates, 2 fins | After the RC, on quiet nodes |

A passive ladder cannot have two equal poles, since R1 C2 always splits them. With R1 C2 at about a tenth of R1 C1 the poles sit at 0.76 and 1.36 ns at typical. R1 draws vdd^2 / (4 R1), about 12 uW a phase, from the phase driver. Each phase sees 10k in series with 100 fF, so its edges are loaded only by the pin's wire. The swap switches sit after the RC, so a swap leaves the averages where they are.

## Quadrature detector

Four equal gates qdxor (an XNOR gate of 4-fin stacks and a 4-fin output inverter) are placed. xw02 takes ck0 and ck90, xw13 takes ck90 and ck180, and two dummies take ck180 with ck270 and ck270 with ck0. Every phase drives input a of one gate and input b of another, so all four carry the same load. In the typical runs each phase drew the charge of about 1.4 fF a cycle, the four within 1 % of each other. The two gates that count take their inputs in the same roles, so the delays of their input inverters cancel in the comparison. The dummy outputs carry only their wire load.

Each phase's share of the averaged difference is vdd / T per ps, so the ideal gains are 2 vdd / T per ps of ckp high time (8.3 mV/ps at slow) and 4 vdd / T per ps of skew (16.6 mV/ps at slow). The duty detector lands 7 to 11 % above its ideal, which is about what the kick adds. The quadrature detector lands 14 to 21 % above, because a 40 ps XOR pulse whose edges are not short against it grows in area faster than in width. With 2-fin stacks and no output inverter its gain was 1.8 times the ideal at slow, and the present gates bring that to 1.21 times. A higher gain makes the offset smaller in ps, so it costs no qtrim range.

The quadrature detector's zero error (the averaged difference at zero skew, before the swap) is 0.1 to 0.2 mV, about 0.01 ps of skew. It changes sign with swap, unlike the comparator offset. From run to run of the bench it moved by up to 0.3 mV, within the settling tolerance.

## Characterisation

benches/detectors.py drives each detector from the slice's phdrv, fed by a 50 ohm source with 15 ps edges and loaded by 12 fF, as in the clock path bench. clk is high for 320 ps in every 640 ps. Each case runs in its own deck, since cases that share one step at each other's edges. Two short runs (0.7 ns) first find where each RC settles, taking the sag of the XOR's output resistance and the charge of the first partial period into account, and the long run starts there. The figures are taken over four clk periods after 2.4 ns. The first and last quarter of that window must agree within 0.5 mV, a fifth of a qtrim step at the quaddet input, or the bench fails. The gain comes from a +4 and a -4 ps duty error (+2 and -2 ps of skew), the offset from a successive approximation on the sa alone, the poles from an ac run through each side's driver held high or low, and the power from the block's supply plus the positive current of every clock pin times vdd.

The training of the bench script reads only the gains, the offset and the poles, and it runs a cheaper characterisation:

- The gain window is two clk periods after 2.4 ns instead of four, so each long run stops at 3.80 ns instead of 5.08 ns. The settling check stays, on the first and the last clk period of the window.
- The sa search runs once, for the duty detector, and the quadrature detector takes its result. Both blocks hold the same sa netlist, so the second search gave the same deck and the same figures.

On the 40 characterisations of the clean-clone CI run of bcfee44 (20 trainings, three corners, both wire loads), the two-period window moved the gains by -0.30 to -0.43 % against the four-period one, and every window passed its settling check. A window of two periods from 1.84 ns moved them by up to 1.28 %, and one of three periods from 1.2 ns failed the check. The offset and the poles do not change. At fast the training's characterisation took 42 CPU s against 58 s before, run one after the other (gains 10.10 and 21.10 mV/ps against 10.14 and 21.19).

| Function | Returns | CPU at typical |
|---|---|---|
| `dutydet_figures(folder=None, clocks=4, sar=None)` | dict: gain_mv_per_ps, offset_mv, zero_error_mv, tau1_ns, tau2_ns, power_mw, decide_ps | 8 s |
| `quaddet_figures(folder=None, clocks=4, sar=None)` | the same for the quadrature detector, gain per ps of (w0 + w2 - w1 - w3) / 4 | 31 s |
| `decide(folder, block, error_ps, swap, offset_mv=0.0)` | 0 or 1, block "dutydet" (error is the duty error e) or "quaddet" (error is the skew q) | 5 s (dutydet), 23 s (quaddet) |
| `decide_all(folder, block, conditions)` | a list of 0 or 1 for (error_ps, swap, offset_mv) conditions | the same for each (error, offset) pair |
| `sa_mismatch(folder=None, seeds=range(1, 21))` | offsets in mV | 88 s |
| `sa_sensitivity(folder=None)` | offset per mV and sigma share of each device | 88 s |

folder None uses spice.run_dir. clocks is the length of the measuring window in clk periods, and sar an sa search (offsets and slowest decision) already made at the corner, which is then not run again. decide_all runs one deck for each (error, offset) pair and takes both swap states from it: three decisions, a swap in a clk low phase, one discarded, two more. It fails when a group of decisions disagrees or the RC has not settled. `python3 benches/detectors.py` prints both detectors' figures for SIGNOFF_CORNER and cpu_s, and `--mismatch` adds the seed loop.

## Results

Runs of `python3 benches/detectors.py` at each corner (build/runs/CORNER/dutydet_figures and quaddet_figures):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| dutydet gain (mV/ps) | 9.50 | 8.91 | 10.18 |
| 2 vdd / T (mV/ps) | 8.75 | 8.31 | 9.19 |
| dutydet zero error (mV) | -0.01 | -0.01 | 0.01 |
| dutydet poles (ns) | 0.76, 1.36 | 1.07, 1.97 | 0.50, 0.90 |
| dutydet power (mW) | 0.028 | 0.021 | 0.039 |
| quaddet gain (mV/ps) | 19.99 | 20.15 | 21.27 |
| 4 vdd / T (mV/ps) | 17.50 | 16.63 | 18.38 |
| quaddet zero error (mV) | -0.10 | -0.10 | -0.20 |
| quaddet poles (ns) | 0.78, 1.48 | 1.08, 2.22 | 0.51, 0.97 |
| quaddet power (mW) | 0.097 | 0.082 | 0.122 |
| sa offset, nominal (mV) | 0.02 | -0.02 | 0.02 |
| sa decision, 1 mV input (ps) | 27 | 37 | 21 |
| cpu_s of the whole script | 49.5 | 60.0 | 54.3 |

The budgets hold at typical, 0.05 mW for each duty detector and 0.1 mW for the quadrature detector. Most of a duty detector's power is the two R1 (about 25 uW), and the four gates take about 65 uW of the quadrature detector's. The quadrature detector's poles include its gates' output resistance, so they are a little slower than the duty detector's.

decide returned the expected decision in every case we tried. At slow a duty error of +0.5 ps gives 1, 0 with swap, 0 with a -10 mV offset, and 1 with swap and a +10 mV offset. A skew of +0.2 ps gives 1 and 0 with swap, -0.2 ps gives 0, and the offsets act as for the duty detector. At typical a skew of -0.15, 0 and +0.15 ps gives 0, 0 and 1, and 1, 1 and 0 with swap, as the zero error of -0.1 mV predicts.

## Open points

- The quadrature detector's gain is 14 to 21 % above 4 vdd / T. Faster gates would bring it closer at the cost of power, and the quadrature detector is at 0.097 of its 0.1 mW at typical.
- The quadrature detector uses 0.12 mW at fast.
- quaddet_figures costs 31 CPU s on a quiet machine and up to about 48 s while other runs share it, most of it in the two long runs. A check of three codes in both swap states costs about 70 s for the quadrature detector at typical.
- The seed loop ran at typical and slow, on ideal inputs, and not at fast.
