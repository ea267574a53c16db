Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and who read only the specification and the plan. They worked concrete cases by hand and ran no simulation. A second reading of the plan later added four cases (C1 to C4). After the first lane, a second round read the plan for training, the monitor and the flow against the built netlists (R14 to R20), and a review of the built lane added R21. A third round read the trained lane with its monitor four times, once for each kind of failure (circuits, logic and model, bench cost, provenance of the printed figures), and ran small decks of its own beside a clean-clone CI run (R22 to R39). A fourth round read the redesigned dcc, the trim passes, the monitor and replay changes, the solver aids and the cost work, ran the dcc alone with one device offset at a time, and took R48 from the doubled-wire lanes' own data in a clean-clone CI run (R40 to R48). Each finding below keeps its failing case, its severity, the fix taken into the design, and the test or run that covers it. The last column says whether that test exists yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - The four 8:4 outputs change together about four gate delays after ck0, while the per-phase latches close 40 ps apart, so slots 0-1 slip by a word against 2-3 at one corner or the other.
     - Serious
     - A retime rank of four flip-flops on rising ck270 ahead of the per-phase latches, the post-cursor mux with its own latches, equal loads on the four phases.
     - Serialiser bench (bit order and retime margins with real loads, three corners), lane PRBS rows.
     - Yes
   * - R2
     - Two duty loops cannot set four UI widths, and a delay-only trim moves the pair's centre (7 ps spread with I at +8 ps).
     - Serious
     - Centre-preserving dcc, quadrature detector and qtrim with a third loop.
     - ui_spread row of the clocks bench, dcc centre drift from the clock-path bench.
     - Yes (clocks bench at 12 points; clock-path sweep prints the drift)
   * - R3
     - Stepping only when both swap states agree turns comparator offset into a dead band, and a zero offset never locks.
     - Serious
     - Find the flip code in each swap state and set the rounded midpoint; lock when both flips lie inside the range.
     - Logic bench cases at 0, +20 and -20 mV and beyond range; clocks bench with 3 sigma detector offset.
     - Yes (logic bench cases at 0, +20, -20 mV, the largest offset and beyond range)
   * - R4
     - A 6-bit current-starved trim cannot hold +-12 ps of range and a 0.4 ps step across corners.
     - Serious
     - Range set at the fast corner, step at the slow corner (0.7 ps), equal-weight units biased from the reference.
     - Clock-path bench prints range and largest step at each corner; the model bench's trim characterisation.
     - Yes (clock-path sweep; the bench script's coarse and fine trim passes)
   * - R5
     - The logic resets the divider that clocks it, so bring-up deadlocks.
     - Serious
     - Dividers reset by the slice's own pin, synchronised to ck0; div4 runs from ckdiv2; the logic's reset is released a fixed number of ckdiv4 edges later; the lane drives d[15:0] from the RTL clocked by the transistor ckdiv4.
     - Lane bit order at every corner (d_cosim on ckdiv4); a logic bench case on the model.
     - Yes (lane; logic bench case on ckdiv4 toggles through every step)
   * - R6
     - The monitor's scan cannot be checked within the lane run (508 UI per code).
     - Serious
     - First a separate scan bench; since R18 the lane goes on from its transistor deck to a replay of the recorded pad into the transistor monitor, both edges in one run.
     - scan_bracket row (lane replay).
     - Yes (the lane bench replays the recorded pads into the transistor front end at every corner, see R15)
   * - R7
     - De-emphasis steps were misstated (1.39 dB largest).
     - Minor
     - Twelve settings with lift segments, largest ideal step 1.16 dB.
     - deemphasis rows of the driver bench at slow.
     - Yes
   * - R8
     - The driver's headroom was overstated (low pad 0.305 V at slow and 8 mA).
     - Minor
     - Segment sized for 0.30 V, tail codes above 8.8 mA unused at slow.
     - Driver bench, swing against tail code at slow.
     - Yes
   * - R9
     - The monitor's sampling point inside the UI was left to unmatched delays.
     - Minor
     - Monitor clock through a replica of the mux-to-pad delay (see C3).
     - Monitor bench, sample position against the pad eye centre.
     - Yes (monitor bench at three corners, project row monitor_sample_point within a quarter UI: +0.75, +6.25 and -2.25 ps at typical, slow and fast in the sign-off run of 4b6a588; the selector's CMOS chain moves about twice as much over the corners as the CML path it stands for)
   * - R10
     - The monitor DAC can run out of range at slow with a 10 mA tail.
     - Minor
     - tscan reports that no edge lies in range, never an end code as an edge.
     - Logic bench case.
     - Yes (logic bench case with no edge in range)
   * - R11
     - The PRBS checker could pass a dead link, and the generator could stick at zero.
     - Minor
     - Lock and bits-checked outputs, zero seed refused, reseed and clear on a pattern change.
     - RTL tests of prbs.sv; the lane comparison fails a constant or non-PRBS7 sent stream.
     - Yes
   * - R12
     - The monitor's bit alignment can move with corner and phase.
     - Minor
     - tscan finds the alignment by search for each phase.
     - The model bench's scan at every corner.
     - Yes (logic bench alignment at each phase on the model; the model bench runs the real tscan on the model's characterised pad at every corner, and the lane's replay uses the monitor's own instants)
   * - R13
     - The clocks bench's cost was understated.
     - Minor
     - Budget of 3 CPU minutes a run, 12 runs.
     - CI time.
     - Partly (clocks bench runs; it costs about 18 CPU minutes a run against 5)
   * - C1
     - The logic samples a 160 ps monitor decision with an untimed 640 ps clock, so one phase setting puts the transition within 20 ps of the capture edge.
     - Serious
     - The monitor decides once per ckdiv4 period so mon_out holds 640 ps, and its arrival window for all four phases is stated in the SDC.
     - Monitor and tscan, with a transistor capture check.
     - Yes (mondes loads mon[3:0] on the monitor clock; the monitor bench's capture check at four phase settings, see R14)
   * - C2
     - One retime rank on ck270 cannot feed both cursor and post-cursor latches: slot 0 would need clock-to-q plus latch delay within 40 ps, or the post latch takes the next nibble.
     - Serious
     - Each nibble starts at slot 1, and its last two bits are re-registered on rising ck90; each post-cursor latch runs on the phase before its slot.
     - Serialiser bench (order, post-cursor and margins, three corners), lane PRBS rows.
     - Yes
   * - C3
     - The monitor's replica delay puts its sample on the data crossing, not mid-UI.
     - Serious
     - Interpolate two adjacent phases for the half-UI point, then the replica delay; check the sample against the pad crossings at every corner.
     - Monitor bench.
     - Yes (monclk weights phase k and k+1 by 4 to 3 fins; the mux-to-pad delay is only 20 to 30 ps, so the selector and buffer chain stand for it without a separate replica stage; monitor_sample_point at three corners, see R9)
   * - C4
     - Only the Q pair carries qtrim's base delay, which exceeds its range, so alternate UIs differ by about 18 ps.
     - Serious
     - An identical qtrim at its middle code in the I pair (0.2 mW added to the budget); the model must use the absolute delays of both paths.
     - Lane at code 32 on both pairs; the model bench, whose trim tables give both pairs their absolute delays.
     - Yes (the model uses absolute delays of both pairs, characterised at each corner)
   * - R14
     - A deserialiser register loaded on a ckdiv4 edge lands within 20 ps of one of the four monitor phase settings, so at some corner it loads a mix of old and new decisions.
     - Serious
     - The 4-bit register loads on the monitor clock itself, once every four decisions, at the edge furthest from the logic's capture edge; only mon[3:0] crosses into ckdiv4, holding 640 ps, and the SDC states its window.
     - Monitor bench at four phase settings and three corners (capture margin, project row); the flow's SDC.
     - Yes for the monitor (monitor_capture_margin, 220 ps at worst at slow in the sign-off run of 4b6a588, decisions in the order sent); the flow's SDC waits for the flow
   * - R15
     - A bracket of two fixed adjacent codes fails a healthy monitor, since nothing cancels its offset without a flip in each swap state.
     - Serious
     - The replay searches the edge code in each swap state and takes the midpoint; a miss is a scan edge more than 8.5 mV from the edge measured at the monitor's own sampling instant.
     - scan_bracket at every corner (lane replay).
     - Yes (the replay searches the first-hit code in each swap state from the code the levels predict, one code inside the edge, and converts codes through the corner's decided levels)
   * - R16
     - The midpoint rule leaves up to one step per loop, and with dcc steps up to 0.64 ps the spread reaches 2.8 ps against 2 ps.
     - Serious
     - dcc range trimmed to +-7 ps with its largest step at 0.35 ps or less at every corner; the model characterises each trim at every code near the first-pass code.
     - Clock-path sweep at three corners (range, largest step); ui_spread at every corner and error case.
     - No. The series-switched dcc reaches 6.37 ps at slow and steps 0.399 ps at fast (pending). ui_spread 1.36 ps at worst. At crossed corners the range and step miss (crossing rows)
   * - R17
     - The qtrim range has no room for the quadrature detector's offset: a 60 mV offset (4 sigma of an unsized comparator) flags a good clock, and a model without the offset passes.
     - Serious
     - StrongARM input devices sized for 4 sigma of offset at 30 mV or less; qtrim range budgeted in codes; the model's detectors carry the clocks bench's 3 sigma offsets.
     - ui_spread with 3 sigma detector offsets; logic bench case with the largest offset that still locks.
     - Partly. At slow the dcc codes for the bench's clock errors leave a duty loop less room than four sigma of the sa's offset (pending).
   * - R18
     - The benches overran their CPU budgets: a full replay, trims re-characterised at nine codes in every run, and detector checks in every clocks run.
     - Serious
     - Each bench characterises only what its rows need; the detector check runs once per corner in the model bench; the lane deck is cut to 40 % of the first lane's CPU; budgets restated and re-measured at every change.
     - Each bench's printed CPU seconds and the CI time, recorded in the datasheet.
     - Partly (every bench prints its CPU; the replay runs at the logic's phase without mondes and stops each code at its first hit; the clocks, model, lane and monitor runs stay over their budgets, see the pending list)
   * - R19
     - The quadrature detector's two XORs load p90 twice and p270 not at all, and a duty detector cannot see the resulting edge delay (about 1.4 ps of spread).
     - Minor
     - Dummy XOR inputs, so every phase carries two XOR inputs; the same care for the monitor's phase selector.
     - Clocks bench with the detectors and the monitor clock on the phase drivers.
     - Yes (quaddet with dummy inputs; each phase drives one 4-fin and one 3-fin input of monclk's selectors whatever ph is; the clocks and lane benches carry both on the phases)
   * - R20
     - The slow-corner eye was never run with clock errors; a UI 1 ps short costs about 2 mV against a 1.7 mV margin.
     - Minor
     - The lane runs with the bench's clock errors and the codes that the logic finds on the model; margin is made in the circuit if it misses.
     - eye_height and eye_width at slow.
     - Partly (lane at slow with the bench's errors: 37.9 mV unsigned, since the slow lane fails its settling check)
   * - R21
     - The lane measured a link that was still starting up: the tail bias charged through the whole run, so the eye and the energy read low.
     - Serious
     - The tail bias settles well before the first compared bit, and the lane fails unless the driver current and the far-end levels over the first and last quarters of its window agree within 1 %.
     - The lane's settling check at every corner, and the lane rows.
     - Yes (settling check at every corner; the slow corner fails it and is open)
   * - R22
     - Benches shared results through a keyed file cache in build/train-cache, across benches of a corner and across runs, so the model bench's bring-up count could be the lane's, and the key missed files that the decks include (a doubled resistor in channel/channel.sp left the path and monitor keys unchanged).
     - Serious
     - No bench reads another bench's results or any earlier run's. Each computes what its rows read in its own run folder, and the CPU is recovered by doing less work.
     - A test that a bench's characterisation writes nothing outside its run folder; the clean-clone CI run with every bench on its own runs.
     - Yes (benches/shared.py removed; tests/test_bench_folders.py runs a monitor characterisation and the model build on a copy of the sources and checks that nothing is written outside the run folder; clean-clone CI run of 911e706)
   * - R23
     - With every bench on its own runs the CI costs about 590 CPU minutes, half of it in 20 trainings whose fine passes spend 38 of 115 periods waiting for the dcc bias after code steps; the fast lane runs at 1 ps; the serialiser starts twice; the monitor is characterised at 33 codes in every bench that reads it.
     - Serious
     - dcc bias settled within two periods after a code step; trim windows of two periods on smooth phase sources; the fast lane at 2 ps once no device has source, drain and bulk on one rail; one serialiser start; a monitor grid for each bench. Budget 360 CPU minutes and 60 minutes on 8 cores, no bench run over 40 minutes.
     - Each bench's printed CPU (its own process included), the CI time, the datasheet's bench CPU table.
     - Yes (every lever built, with shorter trim passes and cheaper monitor, replay and detector runs since; the clean-clone CI run of 9935f0d cost about 315 CPU minutes and took 56.2 minutes, its longest bench run 38.4 minutes, where the run of 6c9d4b8 with the same decks took 65.6 and 41.1 minutes on a slower machine; the clocks, model and monitor benches are over their budget a run, in the pending list)
   * - R24
     - Threshold offsets alone move the I/Q skew and the four edges of the clock path beyond what the three loops can correct: one sigma on a dcc's reference diode moves the pair's centre about 7 ps, and eight seeds at typical all missed the 2 ps spread row.
     - Serious
     - Bias shared so that its error is common to I and Q, devices sized for matching, legs in strong inversion or degenerated; a mismatch bench over fixed seeds with the loops' codes found by the logic for each seed.
     - ui_spread_mismatch and false_flags_mismatch at every corner (mismatch bench).
     - No (mismatch bench not built; rows in the pending list)
   * - R25
     - The tail DAC sets 8 mA through 2- and 3-fin mirrors: over 20 seeds at slow two seeds gave 137 and 188 mVppd against 300.
     - Serious
     - Reference mirror and replica sized for matching at the same currents.
     - swing_mismatch at slow (mismatch bench).
     - Yes (mismatch bench, 20 seeds at every corner: worst 389.0 mVppd at slow, seed 20)
   * - R26
     - The logic cannot close timing at 640 ps: the PRBS checker's path arrives at 2185 ps at the slow library, 217 endpoints fail, and ORFS maps the adders to ripple chains.
     - Serious
     - Register the lock difference and its count, a 16-bit error count with a sticky overflow, checked bits counted in words with a registered carry, tscan's edge sum in a state of its own.
     - The flow's setup and hold rows; a pre-placement OpenSTA run recorded in the logic's note.
     - No (flow rows pending)
   * - R27
     - The sequencer's time-out can never fire: a retrain recentres every code, so the longest search (3104 cycles) ends before the 3400-cycle time-out, and the bad clock flags at a code end.
     - Serious
     - A retrain resumes from the present code without recentring, so the time-out can fire; the bad clock is flagged by the time-out.
     - A logic bench case that locks near code 60, moves the balance to code 2 and retrains; bad_clock_flag.
     - No
   * - R28
     - The arithmetic behind several rows has no test with a known answer: halving the energy factor passed every test, as did a swapped swap index, a worst taken over one seed, a doubled bracket tolerance and a sampling target moved by a UI.
     - Serious
     - Each row's arithmetic in the measurement library with short tests: a known answer, the worst in both orders, a missing or garbled input that fails.
     - Those tests.
     - No
   * - R29
     - The monitor's sampling instant is timed at the StrongARM, leaving out the swap gates and level shift, and the DAC step follows rfactor, so its reach at fast is -279.7 to +273.7 mV against +-320 mV.
     - Serious
     - The sweep steps the pads through the real front end; the DAC's unit current tracks its resistor; tscan places each edge midway between the last clean and the first hit code.
     - monitor_sample_point, monitor_range, a replay at slow with the worst seed's offsets.
     - Yes (the DAC's unit current is a fraction of vdd over a resistor of its own kind, reach 341.5 to 363.2 mV; the instant is swept at the pads through the front end; the slow replay with the worst seed, seed 18, missed no edge; the monitor bench times every seed with monclk and mondes offset in the sign-off run, and with the registered load of the deserialiser every seed keeps its words in order, worst instants +7.75, -6.25 and -8.75 ps and least capture margins 207.5, 216.9 and 227.6 ps at slow, typical and fast, monitor bench runs of 112403e and f640f71)
   * - R30
     - The dcc's gain follows cfactor alone: range 5.1 ps at ss with R and C at 0.8, step 0.62 ps at ff with R and C at 1.2.
     - Serious
     - A reference current that tracks the ramp capacitor.
     - The crossed-corner runs (make crossings) and the clocks rows.
     - Partly (make crossings runs; the dcc rows miss, in the pending list)
   * - R31
     - The locked ui_spread points never put +8 ps on the Q pair, so the Q dcc's reach in one direction was never run.
     - Serious
     - The lock runs I +-8 ps against Q +-8 ps.
     - ui_spread at its twelve points (clocks bench).
     - Yes (clocks bench at twelve points in the CI runs of 911e706 and bcfee44, worst 1.21 ps at typical with I -8 and Q -8 ps in the latter)
   * - R32
     - The PRBS checker is not cleared on a change of source, so errors counted across the switch stick.
     - Minor
     - Clear it on every change of pattern or source.
     - A logic bench case.
     - No
   * - R33
     - The model checks its inputs but asserts nothing about its behaviour.
     - Minor
     - Immediate assertions: codes inside their range, ready only with every loop locked, the flag never with lock.
     - The model bench runs with the assertions.
     - No
   * - R34
     - The logic bench's parameter file carries the planned gains and poles, not the typical block runs.
     - Minor
     - Take it from the typical block runs, committed with its generator.
     - The logic bench.
     - No
   * - R35
     - A missing Yosys turns an RTL test into a skip.
     - Minor
     - It fails.
     - tests/test_rtl.py.
     - No
   * - R36
     - Each bench's printed CPU counts its child processes only, not its own Python.
     - Minor
     - Count both.
     - Every bench's cpu_s and its test.
     - Yes (spice.cpu_seconds counts the bench's own process and its children; its tests in tests/test_bench_folders.py)
   * - R37
     - Every segment carries a cursor and a post-cursor switch pair, so each pre-driver always drives 48 pairs, where the seed paper drives each segment from one stream.
     - Minor
     - A design choice with its bandwidth cost, recorded in the driver's note.
     - The driver note.
     - No
   * - R38
     - A duty detector cannot see an error common to both phases of a pair (47.4 % on each at fast), yet the clock-path note says the loop corrects it.
     - Minor
     - The note says what the loops can and cannot see; the common error is measured at three corners.
     - Clock-path sweep at three corners.
     - No
   * - R39
     - The model's near end lacks the driver's output admittance: on a channel with connector discontinuities the model read 38.0 mV against the transistors' 31.9 mV at slow.
     - Minor
     - The model's channel response includes the driver's output admittance, characterised at the corner.
     - A channel variant with discontinuities in tests/cases/, run once at slow and recorded.
     - No
   * - R40
     - The redesigned dcc keeps a bias per pair with its legs in weak inversion: one sigma on Nref moves the pair's centre about 4.7 ps, which falls on a qtrim of +-3.3 ps. On eight seeds at typical none met 2 ps (three did not lock, one lost p0 at dcc code 0, four locked at 2.41 to 6.31 ps with the model within 0.03 ps).
     - Serious
     - One reference shared by both dccs and both qtrims and mirrored, legs in strong inversion or degenerated, bias devices sized for matching; the mismatch bench first, and the clock path tuned against it.
     - ui_spread_mismatch and false_flags_mismatch at every corner (mismatch bench, clock path's part); a test that a phase toggles at every trim code on the worst seed.
     - No (the mismatch bench holds the driver's part only; both rows in the pending list)
   * - R41
     - The series-switched dcc reaches only +4.49 / -4.73 ps at ss, 105 C, 0.665 V with cfactor 0.8, against 7 ps, and the clocks bench there flags both duty loops.
     - Serious
     - A leg current that tracks the ramp capacitor; make crossings rerun on each new dcc, with each pending row carrying its present figure.
     - make crossings, recorded; the crossing rows leave the pending list only with their figures met.
     - No (crossing rows in the pending list)
   * - R42
     - CI's 60-minute budget is met or missed by the machine's load (five runs 53.5 to 68.9 minutes), the fast lane's 2429 to 2655 CPU s are not listed against its 40 CPU minutes, the datasheet prints CPU budgets as wall time, and the slow doubled-wire lane prints no CPU because its own check stops it.
     - Serious
     - Every bench prints its CPU also when its own check stops it; the pending list names every bench over its CPU budget a run; the datasheet's budgets say CPU minutes.
     - The bench CPU table of the datasheet from a named clean-clone run; bench/run-budgets in the pending list; tests/test_spice.py for the CPU line.
     - Yes (every bench prints its CPU on its stop path, tests/test_spice.py and tests/test_train.py; the datasheet's budgets in CPU minutes; bench/run-budgets in the pending list from the CI run named in the datasheet)
   * - R43
     - Solver aids sit in product netlists: 12 never-on Nhold devices in dcc.sp and ckdummy in txslice.sp, an ideal capacitor that moves the opposite way to the gate it replaced.
     - Minor
     - Product netlists hold only devices with a circuit purpose; solver aids live in the benches, with their effect on each figure stated.
     - Review of the netlists with the clock path's redesign.
     - No
   * - R44
     - dcc.sp is 290 lines, 223 of them one repeated pattern, with one comment repeated 72 times.
     - Minor
     - One trim-slice subcircuit with its weight as m, called once a bit.
     - The clock path's redesign.
     - No
   * - R45
     - The detector check drives the detectors from ideal B-source replays of the phases, so it cannot see the clock path's kickback or the detectors' own load on it.
     - Minor
     - Drive the check from the clock path's transistor outputs, or say in the detectors' note what it leaves out.
     - The detectors' note and the model bench's detector check.
     - No
   * - R46
     - make crossings reads every earlier run's results back and reports them together, mixing dcc versions.
     - Minor
     - Each run reports only what it ran.
     - make crossings.
     - No
   * - R47
     - bench/lane-cost in the pending list cites a run from before the last round of cost changes.
     - Minor
     - Every pending row cites the run that made its figure, from the present tree.
     - The pending list against the CI run named in the datasheet.
     - Yes (bench/run-budgets cites the CI run of 55d158f; bench/lane-cost left the pending list, since the typical lane bench printed 1173 CPU s there with its training and replay, 40 % of the first lane's 2898 s, in a run where the machine took 30 to 50 % less CPU for unchanged decks)
   * - R48
     - The lane's settling check fits the far-end samples and reads the fit's misfit as drift: the slow lane with doubled wire loads fails it at 1.59 and 1.64 % against 1 %, while samples a PRBS7 period apart moved -0.43 and 0.00 %.
     - Minor
     - Measure the drift between samples a PRBS period apart, with the limit scaled to the span, so the check stays no looser than 1 % across the window.
     - Tests of the drift measure in tests/test_lanemeas.py (a ramp caught, a settled signal with heavy ISI passed); the stretch rows at slow with doubled wire loads in the sign-off.
     - Yes (the period check and its tests exist; the doubled-wire lanes compare twins four periods, 508 UI, apart over 640 bits, which share slot and bits; the slow doubled lane passed at 0.50 and 0.21 % with 31.5 mV and 0.645 UI, lane bench run of 98d7a48, and signoff prints both stretch rows at slow)
