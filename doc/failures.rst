Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are grouped by block and kept in the order they were met. Entries met before the corners were re-paired (design review finding L1) give their ss and ff figures at the first pairing of the passives, so they are history and not figures of the design.

Serializer and transmit driver
------------------------------

Near-pad edge rate misread
   The near pad steps to about 0.56 of the supply and reaches full swing only when the reflection returns about 72 ps later, so its 20 to 80% time and its 50% delay jump at the slow corner and in weak drive. Cause: the source-terminated line, which is normal. Fix: edge rate and delay are read at the far pad.

Time step too coarse for the duty check
   A 2 ps maximum step moved the serializer's delays by up to 0.7 ps, too much for a 1 ps duty-cycle check. Fix: the serializer bench uses a 1 ps maximum step.

Latching receiver and its bias
------------------------------

Hold level too high with a four-high stack
   A four-high nmos stack in the VH generator gave h of 53 mV at tt and 60 mV at ss, and the 80 mV step at ss took 59 ps. Fix: a three-high stack under a 14-fin pmos, and a coupling ratio of 0.22.

Supply step ate the hold margin
   With the node capacitor and the VH/VL decoupling returned to vss alone, a 30 mV supply step took 12.3 mV off the hold margin at tt. Cause: the held node and the bias rails stayed put while the threshold moved with the supply. Fix: both are split between vdd and vss, and the step then cost 1.2 to 1.9 mV.

Feedback too strong
   Symmetric 8-fin feedback slowed the 80 mV step past 50 ps at ss (65 ps with a step reduced by the offset). Fix: 6-fin nmos and 9-fin pmos feedback.

Relaxation time read from traffic
   τ_fb read from the PRBS waveform came out at 90 to 130 ps because the channel's slow tail keeps coupling into the node. Fix: τ_fb is measured on a second receiver stepped directly at its pad.

Metastable operating point
   At ff the operating point can settle with the node at the threshold. Fix: every bench has a preamble before its first counted edge.

80 mV step past 50 ps at ss with the far pad's real edge
   With the first lane's receiver, the 4 mm far pad's own edge (81.5 ps rise and 69.6 ps fall, 20 to 80%, at ss) gave a nominal step delay of 60 ps and a worst of 100.6 ps over 64 seeds, and three of the 128 receivers did not flip at all. Cause: h of 42 mV at ss and an offset σ of 3.4 mV (2.7 mV from the input inverter, 1.8 mV from the bias generators), while the node moves only about 0.6 mV/ps and the feedback takes back part of it. Fix: h held at 27 to 31 mV at every corner, an offset σ of 1.96 mV from a 40n/40p input inverter and a 48n/48p replica, and a smaller restoring inverter to unload the sense node. The worst step is now 41.4 ps at ss (rx_mismatch).

Hold level grew with the thermal voltage
   Stacked VH and VL generators gave an h 13% higher at ss than at tt for every stack depth (1, 2 or 3) and size ratio tried (18 sizings). Cause: the shift comes mostly from the subthreshold slope. A series resistor in each generator held ss but raised h by 25% at ff, where the generator current is highest. Fix: resistive taps on one replica of the input inverter, with h = k (vdd − vm) and k vm, which move with the supply (−2.0 mV at ss, +1.7 mV at ff).

Offset sweep of many receivers converged slowly
   A DC sweep of the node with 32 mismatched receivers on one source took 56 s, and with 128 receivers it had not ended after 11 minutes, against 5.5 s for 32 receivers without mismatch. Cause: at nearly every sweep point some receiver sits in its steep region and needs many iterations. Fix: rx_mismatch sweeps one pair of receivers a seed in a single session, with alter between sweeps, which takes about 22 s for 65 sweeps.

Held window counted the next run's transition
   The first rx_supply count gave a flip in every run. Cause: the held window ran half a bit past the next run's boundary, where out already follows the victim's own edge (about 55 ps from source to out at tt). Fix: the window ends at the next boundary.

Longer relaxation time
   The larger node capacitance lengthens the feedback relaxation to 71 ps (VH side) and 60 ps (VL side) at tt and to 111 and 118 ps at ss, against 58/47 and 85/80 ps for the first lane's receiver. The block bench's PRBS pattern jitter rose from 5.0 to 5.5 ps at tt and from 7.5 to 8.5 ps at ss, with no bit error. Stronger feedback would shorten it, but 50% more feedback fins slowed the 80 mV step at ss by 1.5 ps nominal and by 4 ps with a 7 mV offset, so the feedback was kept.

Supply-step faults on the decoupling did not flip
   With the resistive-tap bias, returning the VH and VL decoupling to vss alone moved the closest approach at tt from 9.9/9.7 mV to 4.7/5.6 mV, and returning the node capacitor to vss alone moved it to 8.4/6.2 mV, with no flip at tt or ss. The circuit fault of the receiver (a mistyped VH tap resistor) therefore aims at rx_delay_mismatch, which it moves from 41.4 to 59.4 ps at ss.

Calibration read zero off the receiver's own
   With cal high, switches in rx_bias cut the divider's current so that vh and vl sat on vm, and the node was held on vh. vm then moved by 0.57 mV at ss, so calibration read zero at −0.88, −0.25 and −1.12 mV at tt, ss and ff for seed 3 and left seed 61's data receiver 1.6 steps off (design review finding T2). Switches across the inner legs would carry the legs' 40 µA and move the zero by about 16 mV (U2). Fix: the divider runs in calibration and the node is held on the tap of a 40 kΩ pair across vh and vl, which carries none of the divider's current. The offset at the calibration flip, with the tap still on the middle, was within 0.27 mV at every corner for seeds 3 and 61 (lane_offsets, schematic).

Weak calibration hold latched
   The first hold was a 1-fin switch to the centre of a 2 × 100 kΩ pair with the divider running, and at seed 3 at tt all 32 codes read 1. With vh and vl apart the feedback regenerates near the threshold, a negative resistance of 3.1 kΩ at tt and ff and 4.6 kΩ at ss, so any weaker hold latches the node on the first code's side. Fix: the feedback is opened in calibration.

Feedback cut at its gates slowed the mission path
   One pass device a feedback gate left the off device near a vgs of 0 and slowed a small rising step by 6 ps at ss, and lane_4mm at ss fell to 0.295 UI with 12.6% agreement. 1-fin transmission gates delayed the feedback instead, and the lane fell to 0.282 UI with a centre error of −3.39 ps. Fix: the cut is in the feedback's source rails, by devices of ten times the feedback's fins (64 and 96), which keep the node's delays within 1.4 ps and gave 0.325 UI.

Slow calibration hold read the zero high
   With 2 × 100 kΩ and a 1-fin switch the node lagged each code step, and calibration read zero 0.1 to 0.56 mV high with a 4 ns hold. Fix: 2 × 20 kΩ and a 2-fin switch.

Receiver left on its balance point after calibration
   When cal fell the node stayed where the hold had left it, on the threshold. A block deck at ss with seed 3 stayed within 0.75 mV of vm for 6 ns and then went high with the line at 0, until the line's first falling edge (design review finding T4). Fix: a one-shot of about 0.7 ns from cal's falling edge (100 kΩ and 10 fF, an inverter and a NOR) pulls the node onto vl, the level of the quiet line's zeros. The rx_calibration bench runs the sweep, the exit and 48 bits of PRBS7 at every corner at seeds 3 and 61.

Calibration code up to a step above zero
   The logic takes the first code that reads 0, so with the hold on the middle of vh and vl the residual lay between 0 and that code's own step: 1.058, 1.587 and 0.713 steps at tt, ss and ff over seeds 3 and 61 (rx_calibration). Fix: the hold's tap sits 0.7% of vh − vl below the middle, about half a step, so the rule rounds to the nearest code. The residual fell to 0.013 to 0.34 steps at seed 3 and 0.110 and 0.626 steps at seed 61 at ss and ff. Seed 61 at tt still reads 1.058 steps, because its step from code 15 to 16 is 1.3 mV, 1.8 mean steps, where bit 4's units stand against bits 0 to 3 under mismatch. No reference can round a step that wide, so the row stays open (pending rx_calibration_residual). Over all 64 seeds of the seed sweep of commit 9f136a7 the step from code 15 to 16 averages 1.3 mean steps with a spread (one sigma) of 0.6 at every corner, against 0.4 for the step from 7 to 8, and it reaches 2.75 mean steps at tt. With the rule as built the residual exceeds one step for 3 of the 128 receivers at tt (worst 1.29 steps, seed 25's data receiver, which lane_4mm and lane_1mm run at tt), none at ss (worst 0.95) and one at ff (1.43, seed 22). Splitting bit 4 into units beside the lower bits would cut that spread by about the square root of two, not enough at 2.4 sigma, so the next attempt is a trim whose units carry less mismatch (more fins behind more degeneration) as well as a segmented top.

A trim step turned back
   Seed 22's clock receiver at tt falls 0.039 mV from code 15 to 16, and seed 56's at ss 0.06 mV from code 23 to 24. The characterisation, the bus model and the model refused any step that did not rise, so lane_4mm failed at tt at its worst seed. Fix: a step back of less than half the mean step is accepted as calibration takes it, and a reversed or swapped table still fails.

Characterised calibration read a code late
   The characterisation held each code 4 ns while the logic waits 6 words and reads 2, and vm had not settled, so 9 of 126 receivers at ss took one code higher than the settled reading (seed 35's data receiver 2.82 mV off instead of 0.99). Fix: each code is held 8 ns.

Trim deck of the receiver without mismatch at ss
   At code 3 ngspice converges to a wrong DC solution with the clock receiver's output high at the bottom of the node sweep. No bench uses that case.

Deskew line and clock buffer
----------------------------

Floating switched-capacitor nodes
   Idle capacitor nodes behind an off switch made the operating point fail. Fix: a 1-fin reset grounds every idle node.

History-dependent delay
   An nmos-only switch leaves its capacitor a threshold below vdd, and the slow charging tail made the delay depend on history (50 ps rise-fall difference at code 63). Fix: transmission-gate switches.

Small bits lost in parasitics
   The switch and wire capacitance (0.15 fF a net) outweighed the 0.1 fF per-stage LSB capacitor. Fix: a mirror branch per bit that is on when the bit is off, so each bit switches only its own capacitor.

Weak bit 3
   A 1-fin switch on 0.5 fF made bit 3 about 11% weak and broke the binary steps. Fix: switch fins in proportion to the capacitor, and capacitor trims from the tt code sweep.

Input buffer skew
   A 2n/3p input inverter gave 2.6 ps of rise-fall skew. Fix: 2n/2p, which leaves 0.2 ps at tt.

Deskew span short of 1.4 UI at ff (three attempts, closed)
   The delay per ideal femtofarad varies from 0.80 to 1.26 over the corners after cscale, a spread of 1.57, because the gate capacitance of the kit's devices moves with the corner (Cgg -15% at ss, +22% at ff) while the unit capacitors move the other way. A span of 1.4 UI at ff together with steps of at most 4 ps at ss needs a spread of 1.44 or less.
   Attempt 1, plain inverter stages sized for the ss step: 1.36 UI at tt, 1.65 UI at ss, 1.13 UI at ff, largest step 3.83 ps at ss.
   Attempt 2, a 2 kΩ series resistor in each stage: spread 1.28, but 35 ps of PRBS7 jitter at code 63 at tt.
   Attempt 3, 1 kΩ source degeneration: spread 1.30, but 10 to 15 ps of jitter.
   The design kept attempt 1. At the re-paired corners the same line spanned 0.84 UI at ff, and its largest step at ss grew to 4.90 ps (design review finding L1), so no 6-bit line could meet both.
   Closed by the 7-bit line of 38 stages. Its switches carry about 2.5 fins a femtofarad, which shows more of each capacitor to its stage, and its delay per unit load spreads 2.27 times from ff to ss, against 2.6 for the first line. It spans 1.40 UI at ff with a largest step of 3.52 ps at ss (deskew bench in the signoff run, driven by the 2-fin restoring inverter).

Pattern jitter at ss, code 63 (closed)
   PRBS7 jitter at code 63 was 10.2 ps at ss against 2 ps in the timing budget of the time. Cause: the nodes do not settle within a bit on the slow, hot corner. At the re-paired corners a stage at code 63 took 33.5 ps at ss and its node was still 9 mV from the rail 80 ps after crossing, so an edge after a single-UI bit arrived 0.5 ps early in every stage (design review finding L4). Larger stages (6n/7p) cut the jitter to 5.9 ps in a trial but also shrank the span. 32 stages of half the load gave 2.1 ps but doubled the transistor count.
   Closed by the 7-bit line, whose 32 loaded stages take about 12.5 ps each at ss, about 20 ps a stage at the top code. The jitter is at most 2.44 ps at every code and corner (ss, code 127), within the 3 ps of the timing budget (deskew bench in the signoff run).

Bit weights that do not add
   A first 8-bit line placed the MSB loads on every other stage and the other bits between them. With the MSB set, each lower-bit stage had loaded neighbours, so its weight grew by about half. At ss the span was 515 ps against 352 ps for the sum of the weights, and the step from code 127 to 128 was 4.7 ps. Cause: a loaded stage with a slow input slows more than one with a sharp input. Fix: each bit in its own block of equal stages, closed by a plain buffer.

Pattern jitter from a weak switch
   With one switch fin for 0.9 fF the line showed 7.6 ps of PRBS7 jitter at ss code 127, and 2.2 ps with two fins for 1.8 fF. Cause: the capacitor's RC tail through the switch. Four fins for 1.8 fF gave 1.15 ps in the same trial and also showed more of the capacitor to the stage. Fix: about 2.5 switch fins a femtofarad (5 fins for 1.97 fF).

Light first stage of each block
   The first stage of each block weighed 0.70 of the others at every corner, which left each block 3.9 ps short at ss and gave a step of 16 ps from code 63 to 64. Cause: the sharp input from the buffer ahead of the block. Fix: a larger capacitor on the first stage of each block (2.57 fF against 1.97 fF) and on the single bit-2 stage (3.00 fF).

Rise/fall skew from one long block
   With bit 6 in one block of 16 stages the skew grew with the block, and the PRBS7 jitter at code 127 reached 2.5 ps at tt and ff, most of it rise/fall skew. Fix: two blocks of 8 that start on opposite edges.

Slow code complements
   With 1-fin complement inverters, kb6 (16 switch gates) was still moving 80 ps after a code change, and the first edge after a change came out 0.5 ps off its settled delay. Fix: 2-fin complements, which settle within 60 ps (0.08 ps off).

Idle capacitors without a reset
   The first line grounded each idle capacitor with a 1-fin device, because its operating point had failed with floating nodes. The 7-bit line, which has no mirror branches, converges at every corner with its idle capacitors floating behind their open switches, under KLU as well. With the resets in place, one operating point under KLU failed at ss (singular matrix). Fix: the resets were left out.

Coarse time step in the deskew bench
   A maximum step of 5 ps moved the code-0 delay by 7 ps at ss. Cause: the kit's devices give ngspice no truncation-error control, so every step is the maximum. Fix: 2.5 ps, whose steps agree with those of a 2 ps run within 0.05 ps.

Repeated time points
   Written with 7 digits, time points a few femtoseconds apart at a breakpoint came out equal, and the crossing search refused the record. Fix: the deskew bench writes times with 10 digits and keeps the last sample of any repeated time.

Deskew bench run time
   One run for each code pair took 333 CPU seconds at ss, against about 4 minutes allowed. Fix: groups of eight codes whose low bits change between pairs while earlier pairs are still in the line, split over three ngspice runs, which take 224 to 229 CPU seconds a corner.

Clock buffer delay match
   A replica with all 16 loaded stages and 12 unloaded ones matched the line within 1.2 ps at tt but was 5.8 ps late at ss. Cause: the fan-out trees drive the spine, whose capacitance grows with cscale, while the unloaded stages that they replace track the devices alone. Fix: 13 loaded and 19 unloaded stages, and 3.05 fF on the first stage of the second block. The match is now within 1.5 ps at every corner (clock_buffer block bench).

Rising edge steps back at ff
   On the rising edge alone the line steps back at ff at the carries into bit 3, and at tt it rises there by under 0.4 ps, so the locked deskew_monotonic row on each edge is unmet at ff (figures in the datasheet's Deskew line). Cause: on the rising edge at ff bit 3 weighs 10.8 ps and bits 0 to 2 together 10.9 ps, while the bench judges the mean of rise and fall, which still rises. Not fixed: pending deskew_per_edge. A fix would weigh bit 3 on each edge at ff and time each edge in the bench.

Deskew benches driven by the old restoring inverter
   The deskew and clock buffer benches drove their line from a 4n/4p inverter, the first receiver's restoring inverter, after the receiver had moved to a 2n/2p one. Fix: the benches and the characterisation drive the line from a 2n/2p inverter, as in the lane. In the signoff run this gives a span of 1.40 UI at ff (1.403 before), a largest step of 3.52 ps at ss (3.56) and a pattern jitter of at most 2.44 ps (2.68).

Sampler and deserializer
------------------------

Sampler aperture
   The classic StrongARM gave an aperture of 10.8 to 11.6 ps at tt and 13.5 ps at ss, mostly hold, because the regeneration current flows through the input pair while the data moves. Wider devices made it worse, and a shorting device between the input drains raised hold to 14.4 ps. Fix: the clock devices sit above the input pair, and a clock-gated bypass to ground on each side carries the regeneration current. The aperture became 5.1 ps at tt and 6.2 ps at ss.

Symmetric latch at the operating point
   The set-reset latch has a symmetric DC state that gave a singular matrix, and a nodeset made it worse. Fix: the benches ramp the supplies from zero.

Word clock edge during power-up
   ck1 rises once during power-up while rstb is low. Fix: the word search starts after rstb rises.

Lane bench
----------

Sampler sweep out of step
   The first hold sweep captured the same value as the cycle before it, so the first point read as a failed capture and no nominal clock-to-q existed. Cause: the sweep's first data edge left the value that the previous clock had already captured. Fix: one extra data edge between the first two clocks of the hold sweep. Offsets are measured from the run rather than taken from the source, because the driving inverters add about 12 ps.

Push-out window
   A fine sweep placed just above the offset where capture failed did not reliably hold the 10% push-out point, so the hold time depended on the window (6.5 ps from one window, 11.9 ps from another). Fix: a 2 ps sweep brackets the offset where clock-to-q first passes 110% of nominal, and a 0.25 ps sweep inside the bracket gives the point.

Lane run time
   With a whole serializer in the clock lane the deck held 1,529 devices, and a 9 ns run took about 4 minutes. Fix: the clock lane sends 1010 through its own copy of the serializer's half-rate stage (the same subcircuit as the data's last stage), which removes about 370 devices.

Words from before the record
   The first 4 mm run at tt stopped with no alignment: the best offset left 28 of 64 bits wrong. Cause: with the reset released earlier, the first words after reset held two bits from before the first sent word, so the record started at a negative offset that the search does not cover. Fix: the coarse alignment starts two words in, and words with bits outside the sent record are dropped together with the leading words.

Operating point of the lane
   The first lane's operating point took about 80 s, reached by source stepping after both kinds of gmin stepping failed. Two ways around it were tried: a supply ramp from zero with uic, and optran with a supply ramp. Neither was cheaper. Each took about 230 s for the operating point and 3 ns of transient on a loaded machine, so both were dropped. With the KLU solver, the smaller deskew line and clock buffer and the new receiver, the operating point takes 20 to 60 s in the signoff run.

Session that never answered
   The first lane run that stopped for calibration reached its end time and then waited for ever. Cause: the runner read ngspice's replies through a buffered line reader, so the line that marks the end of a reply could sit in the reader's buffer while the runner waited on the pipe for more. Fix: the runner reads the pipe in raw blocks and splits the lines itself, and a test sends a command whose long reply ends next to the marker.

Margin window one word off in the synthetic lane
   A check that the sign of out − outb at each sampling edge equals the compared sent bit failed on the bench's own synthetic record, although every earlier test of that record passed. Cause: the synthetic words were read one word later than the deserializer's timing gives, so the margin had been taken over the edges of the neighbouring word. Fix: the synthetic record registers each word on the ck1 fall before it is read, and the check now runs on every lane run.

Neighbours inside the alignment search
   One neighbour of the first lane sent the victim's sequence 48 bits later, inside the latency search. Fix: the four neighbours send the victim's sequence advanced by 54, 60, 66 and 72 bits, and a test checks that no neighbour's offset falls inside the search of -12 to 40 bits at any latency in it.

Lane run without its transient
   A rework of the bench's main routine dropped the call that runs the lane, and every unit test still passed, because they test the analysis on synthetic records. The first run under signoff failed on the missing record, as it must. Fix: the call was restored.

Calibration on the worst slacks of two words
   The first lane_4mm runs at the re-paired corners calibrated the model with the centre error of the worst setup and hold slacks over the two calibration words. At ss the model then trained to code 68, where the transistor lane's clock sat 6.5 ps early and the margin was 0.288 UI, below the specification's 0.30 UI. Cause: over 16 bits the worst slacks depend on which patterns fall in the window, and the calibration words gave a centre 2.8 ps away from the one that all their transitions give, while the model took its centre over other bits. Fix: both the transistor lane and the model take the clock position from every transition (half of each transition's distance to the next sampling edge less its distance from the previous one), which moves exactly with the clock and hardly with the pattern. At ss the model then trains to code 66, where the clock sits in the centre and the margin is 0.344 UI.

Margin with the worst legal neighbours
   With the neighbours at the legal shifts that a model search found worst (74, 74, 55, 55), lane_4mm at ss gave 0.191 UI, with 0 errors in 136 bits, against the specification's 0.30 UI and 0.344 UI at the bench's fixed shifts. Independent random neighbours gave 0.292 UI with one seed. Cause: the bench switched the clock trace's neighbours on the clock's own edges, which put the Miller push of both neighbours on every clock edge, while the bus has data lanes beside the clock lane, launched half a UI before it. The calibration words also carried the neighbours' crosstalk, which moved the fitted clock-to-data offset from 1.7 to 9.8 ps and left the code 12.4 ps off the eye centre (design review findings C5 and C7). Fix: every neighbour switches with the data, the neighbours are still through the leading and calibration words, and the bench searches the worst legal shifts on the calibrated model at the trained code.

Training window two codes wide at ss
   The first lane_4mm run at ss with the searched neighbours and 25 ps of skew trained code 59 and gave 0.296 UI and a centre error of −3.05 ps, against the specification's 0.30 UI and the project's 3 ps (0 errors in 136 bits, setup 37.0 ps, hold 43.1 ps). On the model the eye of the worst legal data was centred at code 58. Cause: the decision tables that the training logic runs on gave a decision inside the sampler's setup or hold time the other level. Once the data had moved past a clock edge, that edge took the previous bit, and the flip made it right, so codes 72 and 73 passed although the model counted errors there, and the window's midpoint moved a code late. Fix: a violated decision is an error whatever level it takes. The window became 45 to 71, the code 58, and the run gave 0.318 UI and a centre error of +0.26 ps.

Bus trained on the lane's skew
   With the lane's 25 ps of skew carried by the shared clock-to-data offset, training at ff failed on all 17 lanes, because every lane took the lane's skew on top of its own and the lanes at −25 ps had no window inside the code range. Fix: the lane's calibrated offset enters the bus as that lane's own skew, and the other lanes train on the shared clock as characterised.

Lane judged on shifts of its own sequence
   lane_4mm was judged only on shifts of the victim's PRBS7 on its neighbours, which mission data is not. Transistor runs at ss with random neighbour data kept 0 errors in 136 bits but gave 0.293 UI and a centre error of −3.92 ps (seed 7) and 0.304 UI and −3.38 ps (seed 2026), against the specification's 0.30 UI and 3 ps (design review finding W7). Fix: the neighbour search takes 256 fixed-seed random records beside the legal shifts. The margin is not mended by it (see Margin on mission data at ss).

Neighbour lag timed on the pad's shelf
   With −25 ps of skew at ss the transmit-only run stopped, because neighbour_lag timed the victim's near pad at mid-swing, which lies on the first step's shelf, and the edges' phases spread (resultant 0.56, W15). Fix: the lag is timed from the victim's serializer output at mid-rail, less the characterised driver delay. It moved from −15.6 to −20.2 ps at ss with +25 ps of skew.

Margin on mission data at ss
   With the random records among the candidates the model's worst at ss became record 134 on the clock trace's neighbours, and lane_4mm gave 0 errors in 136 bits but 0.290 UI, against the specification's 0.30 UI, with a centre error of −2.78 ps (setup 36.3 ps, hold 41.8 ps). Attempt 1 trained every lane on PRBS9, whose patterns cover those of random data, and centred the code on the random-data eye of the calibrated model (window 47 to 69, code 58, −0.71 ps), but the transistor lane's code at its 25 ps of skew stayed at 58. On the transistors the eye's centre moved by up to 4 ps from record to record (seeds 7, 2026 and 1 gave −3.92, −3.38 and +1.88 ps at code 58), and the two samplers' centres lay 4 to 10 ps apart, with a sum of setup and hold of only 78 to 83 ps at ss.
   Cause: the lane benches' mismatch seed leaves the data receiver with −6.92 mV of offset at ss, 3.5 sigma, which makes its rising and falling edges arrive 6.4 ps apart (2δ/s). On the link model at ss the margin on random data rose from 0.269 to 0.320 UI with that offset at zero. Attempt 2 gave every data receiver a 5-bit offset trim and a calibration mode, and the logic calibrates each lane at the start of training. lane_4mm at ss then ran at trim code 23 (+0.07 mV) with 0.330 UI and a centre error of −2.83 ps, and the other skew sign (−25 ps) with 0.319 UI, −1.35 ps and 16.4% agreement. Of the random records, seeds 1 and 2026 held (0.347 UI and +1.80 ps, 0.337 UI and −1.57 ps), while seed 7 kept 0.324 UI with −3.14 ps. The eye's centre still moves by 4.9 ps from record to record with crosstalk, and the deskew code's step at ss is 3.09 ps, so no code lies within 3 ps of all four. That record stayed open. The clock receiver's untrimmed offset (+4.51 mV at ss) puts the two samplers' centres about 4 ps apart, so the record's worst setup and worst hold can come from different samplers. On the calibrated model of the three records' runs, that offset at zero moves their centre errors at code 59 from +1.51, −2.32 and −2.69 ps to +1.92, −1.79 and −1.57 ps, so a calibration of the clock receiver is the next attempt, and the crosstalk work the one after it.
   Attempt 3 calibrated the clock receiver as the data receivers are, and each lane bench runs at the worst mismatch seed of its corner (seed 5 at ss). The three records then gave 0.378, 0.350 and 0.364 UI with centre errors of +1.42, −2.48 and −0.34 ps, the other sign of the skew 0.330 UI and −1.33 ps, and mismatch seed 22 0.332 UI and −2.56 ps (``make mission-data``, 136 bits and 0 errors each, schematic), so every record holds.

Calibration settling near the flip
   The first calibration mode only cut the divider's current, so that VH and VL sat on vm and the receiver's own feedback held the node there. Near the flip the input inverter's output sits near mid-rail, both feedback devices are nearly off, and the node reached vm through leakage over microseconds, so a code held for a nanosecond read the previous code's level and an operating point at the flip did not converge. Fix: a 1-fin nmos from the node to VH, on in calibration only. At ss the flip then moved by 0.5 codes with 2 ns a code and by less than 0.05 codes beyond 4 ns, and the logic holds each code for 12 ns before it reads.

Calibration zero off the offset's zero
   The receiver's offset is its threshold less the middle of VH and VL, while calibration compares the threshold with vm, and in calibration vm also loses the divider's current. At tt the data receiver's output flipped at code 23.9 where its offset crosses zero at 25.0, so a lane trimmed by calibration keeps about −0.9 mV of offset at tt and −0.25 mV at ss. The model first took the crossing of the offset itself and chose a trim one code away from the one that the transistors would. Fix: the characterisation reads the code where the receiver's output flips in calibration at every corner, and the model's calibration reads the offset at that code as zero.

Operating point of a trimmed receiver
   In the first CI run with the trim, lane_4mm at tt stopped before its first bit, because the transient's operating point failed after gmin and source stepping. The data receiver there runs at code 24 with −0.83 mV of offset, so its latch is all but balanced and the DC solution sits on its saddle. The same deck solved at code 16 and without mismatch. Nodesets on the node solved it in some runs and not in others, and holding the receiver in calibration for the operating point failed in lane_1mm, because the chain behind a node held on its threshold sits at mid-rail. Fix: the lane benches start the data receiver at the untrimmed code 16, whose latch takes a side, and step the trim to the trained code 100 ps into the run, before the preamble. The operating point then converged in dynamic gmin stepping at every corner.

Transmit resets after a training with one more sideband command
   Two transmit-reset cases of the logic bench expected sb_req at 1 during the step, which held when training sent an even number of sideband commands. The quiet command made it odd, so those cases never saw the level they waited for. Fix: the case sends a mission command only when a passing training left sb_req where it started.

One mismatch seed hid worse ones
   The lanes carried seed 3 at every corner, the first seed whose two offsets reach one sigma. Seed 61 gave 0.280 UI and −3.74 ps at ss (design review finding T1). Fix: the clock receiver is calibrated, calibration reads the true zero, and each lane bench runs at the seed that the link model finds worst among rx_mismatch's 64 at its corner, from every seed's threshold and its offsets and held node at every trim code (one node sweep and one code sweep a seed).

Neighbour lag was the near pad's shelf
   The driver delay was timed at mid-swing, which at ss falls on the near pad's shelf at 0.56 of the swing (81.4 and 72.8 ps against 48.8 and 46.3 at the first step), so the lane read a −20.2 ps neighbour lag, and the model wrapped lags at half a UI, so a lag beyond 62.5 ps would have put the neighbours a UI off with no error (T6). Fix: driver delay, crosstalk and lag are all timed halfway up the first step, which gave lags of −0.04, −0.75 and +0.31 ps at tt, ss and ff, and a lag beyond 40 ps fails the bench.

Searched and compared bits differed
   The neighbour search ended 2.5 words before the run's end while the bench compared 17 whole words, so 2 to 10 compared bits were never searched (T6). Fix: the search takes its span from the word clocks of the calibration record, and the bench fails unless the searched and compared bits are equal.

Calibration-exit bench read the output on its edge
   The bench first read the output at each line bit's centre, and at ss the far pad's 82 ps edge puts the output's crossing 72 ps into the bit, so it counted 4 false mismatches a seed. Fix: the output is read half a UI after the measured latency.

Seed code sweep lost its operating point at ff
   The DC sweep of the trim code, which gives every seed's offsets and held node, lost the operating point of the held receiver (cal high, on the bias's vm) at codes 26 to 29 for ten seeds at ff in the clean-clone CI run of commit 8155add, after quarter steps between codes had cured seven such losses at tt. With cal high the feedback's rails float, so the held receiver's DC solution is ill-defined near the top codes, and the quarter steps made the sweep take 3.3 CPU minutes at tt and over 10 at ff. lane_4mm failed at ff.
   Fix: the sweep no longer simulates the held receiver. Its node sits on the hold's tap between VH and VL, which carries none of the divider's current, so the held level is the tap's share of VH − VL above VL, read from the frontend's pair; over the 64 seeds the simulated held node had lain within 2.5 µV of the tap at tt and 40 µV at ss (the quarter-step sweep of the same code). Whole-code steps then solve at every corner, in 48, 33 and 50 CPU seconds at tt, ss and ff. Of the 128 receivers at ss, three took a code one step apart from the held node's. The seed choice therefore counts a receiver whose threshold lies within 50 µV of a crossing at whichever of the two codes leaves the model less margin (16 to 20 receivers a corner), and the chosen seed's own lane is characterised and calibrated on the held receiver as before. The weak keeper on the opened rails, the attempt first planned, was not needed for the sweep and was not built.

Training on the 1 mm model two codes off centre
   With the clock receiver calibrated by the logic, training on the 1 mm model at tt set lanes 6, 9 and 14 two codes off their window centres against the one code that the training case allows (clean-clone CI run of commit 8155add, clock trim 11), so lane_1mm failed before its transistor run.
   Cause: the logic bench's channel rendered every wrong decision as an inverted bit. On the 1 mm trace the edges are sharp, so at the two codes where the clock sits on the data's edges every edge falls inside the sampler's setup or hold time and every transition key is marked wrong; inverting exactly the transitions makes the lane read the bit before, which the self-synchronising PRBS check passes. The logic saw lane 6's window as 44 to 101 where the model's is 44 to 98. Attempt 1 drew each decision inside the aperture from a fixed pseudo-random sequence. The 1 mm training then passed, but a key that the model marks wrong once at a window's edge was missed half the time, and at ss with the data 25 ps early (a recorded mission-data run) the logic took lane 1's window as 63 to 89 where the model's is 63 to 88 and trained code 76, a code above the window's centre, which left a centre error of −4.53 ps. Fix: the decision tables carry the violated decisions' keys beside the wrong ones, and the channel (the harness and its Python twin) inverts the first such decision on each sampler at each code and then every other one, so a lone key still fails at once while a code whose every edge is violated reads half its transitions wrong. A case that writes its own masks keeps its keys inverted. Training on the models of the recorded runs then gave code 75 for the −25 ps run, 67 at tt (the model's centre, against 68 before) and the codes of the other lane runs unchanged (1 mm at its worst seed, 25: code 68), and the logic bench's 74 cases passed.

Link model
----------

Node relaxation fitted to small steps
   The first receiver characterisation fitted one tau_fb a side to steps that moved the held node an eighth of h. A linear node with that tau_fb did not flip on pad steps below 0.55 of the swing that flipped the transistors, and it came back too slowly from beyond its level after a flip, so an edge that ended a one-UI bit arrived 13 to 16 ps late against a transistor run. Fix: the node relaxes at a measured rate for each distance from its level, the receiver run takes the far pad's own edges from the channel run (linear ramps had made t_d 2 to 5 ps too long), and the channel run adds a correction for the driver's second edge one UI after its first (without it the pad crossed up to 5 ps late). The error fell to 3 ps at tt.

Narrow sampler sweep
   A coarse sampler sweep starting 14 ps down at the source was tried to save CPU. Its safest point already pushed clock-to-q out by 1 ps at tt, which moved the setup time from 0.53 to -0.21 ps, because the nominal clock-to-q is taken at the safest point. A sweep in 4 ps steps failed at ss, since a missed capture of rising data puts q out of step for the falling data and the falling-data push-out fell between two points. Fix: the sweep keeps the 30 ps point and 2 ps steps from 20 ps down, and only the fine step and the time step are coarser.

Model time step
   A model time step of 2 ps put every odd bit half a sample off its even neighbours, because a UI is 62.5 steps, and split rising and falling edges by 1 ps in a test with a known answer. Fix: the step is a whole fraction of a UI.

Deskew delay longer than the segments
   The deskew line's delay at code 0 is above 2 UI, and at ss the top bit alone takes 3.95 UI, which ran past the first 6 UI segments of the characterisation. Fix: the characterisation pairs input and output edges in order and checks that no edge is still in the line when the code changes.

Crosstalk 20 ps early
   The model placed each neighbour's crosstalk record 20 ps before the neighbour's crossing but read the record from the crossing on, so the crosstalk came 20 ps early and lost its first 20 ps. An asymmetric known-answer test found it (design review finding C10). Fix: the record is resampled from its own start. At ss this moved the model's worst setup slack by about 9 ps.

Neighbours' bits and the clock's phase
   The model's neighbours lost the serializer's 7-bit latency, its 1010 clock started on the other parity, so ck and ckb took each other's bits, and its margin covered other bits than the transistors compared (design review finding C6). Fix: the transmit-only run gives the latency in whole bits and the clock's parity, and the model's margin is taken over the compared bits.

Neighbours' mid-swing lag
   The bench aligns its 40 Ω neighbour sources with the victim halfway up the near pad's first step, while the model places crosstalk by mid-swing crossings. At ss the victim's slow first step crosses mid-swing 15.6 ps after the sources do, so the model's crosstalk came late and its worst setup slack was 13 ps short of the transistors'. Fix: the transmit-only run measures the lag and the model carries it.

Clock from the start-up cycles
   The clock path's duty-cycle error was taken from 8 bits after 3 leading bits into a lumped load, which gave 19.0 ps at ss against 3.5 ps once settled (design review finding C8). Fix: 32 bits into the spine as the lane has it, with the first eight cycles dropped and a check that the rest do not drift.

Noise analysis from the balance point
   The noise analysis at ff started from the latch's balance point between VH and VL. Fix: a node set below the threshold starts it from a held zero.

Clock trace's neighbours launched unskewed
   The lane bench launches its data lane and all four neighbours with its skew, while the model took the skew as a clock offset and launched the clock trace's neighbours at the unskewed data time, 25 ps from the transistors' at ss and ff (W10). Fix: clock_neighbour_launch_ps launches them later by the skew, at any fraction of the model's time step.

Flat deskew jitter allowance
   The model took half the deskew line's pattern jitter, measured at code 64 and including the rise and fall skew that the line's delays already hold, off every setup and hold slack, while the transistor analysis takes the slacks as they are (W13). Fix: each edge's delay follows the bits since the previous edge, measured at codes 0, 64 and 127, and no slack loses anything. At ss the model's margin at the trained code rose by 0.003 UI from this, by 0.001 UI from crosstalk with the victim high and by 0.001 UI from the gap delays.

Driver delays moved by the second crosstalk run
   Adding the neighbours' edges with the victim held high to the channel run moved the averaged driver rise delay at ss from 81.38 to 83.41 ps, because the delays were averaged over edges that the neighbours' crosstalk had moved. Fix: the delays are averaged over the victim's edges before the neighbours switch, and they came back to the earlier figures.

Model's clock 2 ps from the transistors'
   The fitted clock-to-data offset less the skew was −2.15, −2.11 and −1.97 ps at tt, ss and ff (T5). The deskew line was characterised from an input that two inverters drove with 4 to 5 ps edges (20 to 80%, ss), while in the lane the receiver's restoring inverter drives it with 10 ps edges, so the line ran about 2.5 ps slow in the lane and calibration moved the model's clock earlier. Fix: the line is characterised behind the receiver, with the pad driven at the channel's own edge rate. The fit fell to −1.11, −0.57 and −1.15 ps at seed 3 before the calibration change. The rest is the receiver model, about 1.4 ps slow on a flip one UI after the previous one, which the clock's one-UI bits meet on every edge and the data on about half, and the far-pad model's rises.

Model's setup and hold at tt moved with the trained code
   When the logic bench's channel came to alternate the decisions inside a sampler's aperture, training at tt set lane_4mm one code lower (67, the model's own centre on its training window, against 68). The neighbour search picked other data at that code, and the model's worst setup and hold slacks, with no offset fitted, came out 2.55 ps above and 2.30 ps below the transistors' (−0.22 and −1.29 ps at code 68), against ±2 ps (clean-clone CI run of commit 1eca055). The margin (0.398 UI) and the centre error (+1.06 ps) still hold. Not yet fixed: the model's error on its own worst data is a few picoseconds either way, and which data it picks moves with the code, so the setup and hold rows stay open together (pending model_setup_4mm and model_hold_4mm).

Known-answer test blind to swapped slopes
   The first test of the 1e-15 estimate with unequal slopes passed with the setup and hold slopes swapped, because sigmas in seconds (about 5e-13) sit below pytest's default absolute tolerance of 1e-12. Fix: the sigma comparisons set no absolute tolerance, and every planted mutant fails. The same default let 18 picosecond comparisons in the characterisation, deskew and model tests accept anything within 1 ps. They now carry 0.01 ps.

Logic and training
------------------

Alignment search missed the lanes
   The logic bench's channel first delayed every lane by 24 bits, a figure taken without reference to the lane, and every lane searched its 64 delays without a match, so training ended with all 17 lanes failed. Cause: the delay s that a lane needs is the link latency less the common reference's start, and the search covers 0 to 63 bits. Fix: the channel delays by 12 bits, nearer the transistor lane's 6 bits from serializer word to deserializer word, which puts the lanes near s = 30 with room for whole-bit skew both ways. REF_WAIT moves the reference's start for a link whose latency differs.

Window one code short of the top at ff
   At ff a lane skewed by −24 ps had its window at codes 46 to 126 with code 127 failing, but the coarse sweep of every second code never looked at code 127. The run was still passing at the last coarse point, was taken to touch the end, and the lane failed; with the stuck lane of the training row that made two failed lanes and repair-failed. Fix: the last code is a 65th coarse point, so such a window is seen closed. The coarse sweep takes 80 word clocks more.

Logic simulation too slow
   One training took 140 s in Icarus, and the logic bench would have taken over 15 minutes. Cause: the lane offsets of the PRBS7 reference were computed by looping functions on every word in 34 places, the sweep check and the error popcount were loops, and the cocotb channel woke Python on every 1 GHz cycle. Fix: the lane offsets are constant matrices on the generator's state, the sweep check and the popcount are vector expressions, and the harness applies the model's tables itself. A training now takes about 25 s.

Longest window at ss
   The first training rule took the longest of a lane's windows. At ss the line spans 3.2 UI and holds three windows of nearly equal length, and in lane_4mm the logic picked the one at code 26, where the transistor margin was 0.294 UI against the specification's 0.30 (the model gave 0.275 UI there). The model's own centring had taken code 66 and 0.344 UI. Cause: a window's length in coarse points says little about its margin, and away from code 64 the model's calibration holds least. Fix: the window whose centre lies nearest the middle code is taken. It leaves the most skew either way, and lies where the clock buffer matches the line.

Mission words framed across two words
   The first lean alignment delayed the common reference one bit at a time until most lanes were error-free, and every lane then checked clean on PRBS7, yet mission words came out framed across two of the transmit die's words. Cause: the common offset must frame the data as the transmit die sent it, not only match the reference, and a match can land anywhere in a word. Fix: a frame step advances the reference by the offset's remainder modulo 16 and adds the same remainder to every lane's slip, so a lane's slip spans a word and ±4 bits, 0 to 23.

Words one bit early after the bit search
   With the frame step in place the words were still framed one bit early. Cause: a PRBS7 match fixes the offset only modulo 127 bits, while eight words are 128, and the reference loaded about 6 bits after the data, so the bit search wrapped round the period. Fix: the reference loads four words ahead of the data, and the search stops after 96 bit steps, so a latency outside the search fails the lane and never misframes it.

Sequence written as continuous assigns
   The 121-stage xor chain of the shared PRBS7 sequence, written as continuous assigns, rippled bit by bit through the 17 lanes' part-selects in Icarus, and the logic bench ran five times slower. Fix: the sequence is one always_comb block with a local variable, which took 4 µs of simulated training from 12.5 s to 2.3 s of CPU.

Variable part-select in the gearbox
   Yosys builds a part-select with a variable base as a full shifter, 178 cells against 59 to 76 for explicit shift stages. Fix: the gearbox and the frame step shift by one stage a slip bit.

Release edges repeated in the phase sweep
   The logic bench first held the modelled divider in reset for 0 to 7 extra ck cycles counted from a release edge that drifts with refclk, so the eight holds gave repeated common offsets. Fix: the harness releases the divider on an absolute ck edge within the word.

Training passed over a transmit-die reset
   Logic cases that reset the transmit die for 20 ns during a training, run on the RTL before the fix, gave PASS with 0 of 24 mission words aligned in the fine sweep with sb_req at 0 and in alignment at either level, and repair_failed without tx_reset in the coarse sweep with sb_req at 0. They passed in the sweeps with sb_req at 1 only because the reference re-armed from the transmit die's reset seed when the acknowledge dropped. Cause: sb_ready was watched only after a passing training, so a reset mid-training re-seeded the transmit die's PRBS7 unseen, and the reference armed on any difference of request and acknowledge. Fix: a drop of sb_ready after the training's first sideband command ends the training with tx_reset set, and only a restart that the receive die requests arms the reference.

Framing a sequence period away
   On the same RTL, REF_WAIT 8 gave PASS with 0 PRBS7 errors and 0 of 24 mission words aligned, and an acknowledge 10 or 40 ns late failed all 17 lanes. REF_WAIT 0 and 4 and every lane a bit late passed. Cause: the reference started REF_WAIT words after the acknowledge, and a PRBS7 match fixes the offset only modulo 127 bits, so a later start let the bit search settle on the image a period away, one bit off the frame, and a still later one left the search. Fix: alignment restarts the transmit die behind a marker of 32 zeros, which no sequence up to PRBS15 holds, and the reference loads from the marker as received, 34 to 50 bits ahead of the data, whatever the acknowledge's delay or REF_WAIT.

Reference loaded a part word on
   The first marker design loaded the reference 45 bits on from the seed, and every lane then trained with 0 PRBS7 errors while every mission check failed with 0 of 24 words aligned. Cause: the reference's word boundaries are the frame that alignment gives the lanes, so it must load whole words on from the seed. Fix: it loads the seed advanced by two words.

Transmit words unknown after release
   The reset test, sampling every output every 125 ps, found tx_d unknown for 8 samples after the transmit die's release. Cause: the gearbox's upper halves carry no reset and are not loaded while the word phase is held, and the first tck1 edge after release passed them to tx_d. Fix: the gearbox's output leaves reset a tck1 edge after the rest of the tck1 domain, once it has loaded a word.

Snapshot requests that cancel
   The first lane snapshot took a request on every write to SNAPSHOT. A second write two reference clocks after the first toggled the request back inside the crossing, and the snapshot then read as taken with lane 10 named and 0 errors, fields that were not lane 10's. Fix: a write while a snapshot is under way is ignored, and the case snapshot_write_while_busy holds it.

Tie-break counts saturated
   The counts of failing words beside the window edges were 4 bits wide, about 65 words are counted, and with 3 history keys wrong on both samplers beyond one edge and 5 beyond the other both counts saturated, so lane 13 of the tie_break case rounded to 64 instead of 65. Fix: 7-bit counts.

Training centred on the PRBS7 eye
   Every lane trained on PRBS7 at its own offset, whose period holds at most 127 of the 256 joint patterns of a lane's last 4 bits and each neighbour's last 2, so at ss the link model trained code 67 where ten records of random data leave their window's centre at 64.5, and margin_1e15 was 0.160 UI against the stretch goal of 0.20 UI (W8). Fix: training runs on PRBS9 at 8 bits a lane, which holds every pattern on both samplers within a coarse point's 1,024 bits, and the link test keeps PRBS7. The link model at ss then trained code 65 with a random-data centre error of −1.54 ps and 0.216 UI at 1e-15.

Cases picked by the end of their name
   cocotb runs every test whose name ends in the name asked for, so a test named link_sequence_in_training would have run inside the training row's run of training, and a second copy case ran twice. Fix: the tests were renamed, and a test of the bench fails when one case's name ends with another's.

Transmit reset at the other request level never met
   The SB_PRBS that names the link test after a pass gives every passing training an even number of sideband commands, so transmit_reset_align_req1 met sb_req at level 0 again and no longer tested level 1. Fix: after a training that ran without a reset the case writes MISSION, which flips the level and covers a retrain from mission mode as well.

Nine-bit sweep check
   PRBS9 holds runs of 8 zeros, so PRBS7's rule that the new bits are not all zero would have failed good words. Fix: the check requires that the newest nine bits are not all zero, which PRBS9 never sends and a stuck lane always does.

Logic bench slower on nine-bit keys
   The first PRBS9 version of the logic bench took 20 to 38% more CPU, because the simulators loaded the link model's compiled code through the bus tables, idle BLAS threads spun beside them, and the 512-bit masks were read and split on every test start. Fix: the bus tables import the model only where they run it, every simulator gets one BLAS thread, and the masks are written as 32-bit pieces with a flag a code for clean tables. A run of the bench with 4 workers on an otherwise idle machine then took 364 CPU seconds for its 60 cases.

Trim reading that lags its code went unseen
   The first trim-delay case ran on the nominal tables and passed at every delay tried, up to 20 ns, because a reading one code late only moves a 1 onto the crossing code when the code before it also reads 1. Fix: the case runs the clock receiver at −3 sigma and lane 0 with its crossing between codes 21 and 22. On those tables data calibration with 6 settling words read one code high from 10 ns, because the deserializer and gearbox take about 3 ns of the 12. Settling is 8 words a code (64 word clocks more), which holds to 13 ns for data, and the clock receiver's 8 refclks with a majority of three samples hold to 16 ns.

Training's count stopped while the clock was held
   The harness counted training on the receive die's word clock, which stops while the transmit die holds the forwarded clock, so the clock receiver's calibration (about 390 word clocks) would have been left out of the 20,000 limit. Fix: the count runs on the forwarded clock's source, one word clock for every eight ck edges, and covers the dividers' reset at the start of the clock step.

Last lane's trim written after rx_cal fell
   The sweep dropped rx_cal on the word clock that decided the last code, and each lane's code was written a word after its decision, so lane 16's receiver left calibration at code 31 (T4). Fix: rx_cal stays high for 8 more words at the final codes, which the case trims_set_before_release checks.

Run time
--------

Lane step of 4 ps
   With a maximum step of 4 ps in the lane run, the ss calibration moved the model's clock-to-data offset by 0.05 ps, and the logic trained code 67 in place of 66, which gave 0.321 UI of margin against 0.344 and 15.1% agreement against 13.6%. Cause: at ss the trained code lies 0.02 to 0.035 ps of offset from the boundary between the two codes. Fix: the lane runs at a 3 ps maximum step, which moves no lane figure by more than 0.4 ps at any corner.

Gear integration at 3 ps
   Gear integration at a 3 ps maximum step took more time points (14,860 against 13,850) and trained code 67 at ss. Not kept.

Block decks at 3 ps
   A 3 ps step in the characterisation's 2 ps decks moved the deskew line's code-0 delay at ss by 2.0 ps, the clock buffer's by 1.4 ps and the bit weights by up to 0.73 ps, and training on the same calibration bits gave code 67. Cause: a lone inverter chain builds up step error when nothing else forces small steps. Fix: these decks stay at 2 ps.

Transmit-only run shortened
   At a 3 ps step the transmit-only run moved the neighbour phases by 0.2 and 0.1 ps, three words in place of four moved the data phase by 1 ps, and two words gave too few edges. Fix: the run stays at four words and 2 ps, on KLU, which saves about a quarter of its CPU with identical phases.

Repeated time points in the lane record
   At a 3 ps step and tt the lane record held two time points 1e-15 s apart. Seven digits printed them as one time, and the analysis stopped on a time that did not increase. Fix: waveforms are written with 12 digits.

Interleaved figure lines
   Once the characterisation ran on a worker thread beside the lane run, its parameter lines split the bench's own (``mismatch_seed = 3neighbour_phase_data_ps = 68.94``). Fix: only the bench's own thread prints.

Looser tolerances and KLU in the block decks
   vntol of 1e-5 with abstol of 1e-10 saved 2 to 3% of the lane's iterations with identical figures, and KLU in the characterisation decks saved nothing measurable while it moved the sampler's setup and hold by about 0.02 ps. Neither was kept. A standalone operating point of the tt lane did not converge in 4 minutes, while the transient's own takes 14 to 26 s, so the operating point is left as it is.

CI over 30 minutes with the receive top on 4 threads
   With the lean logic, the new flow settings and the lane runs at 3 ps, the first clean-clone CI run took 33.0 minutes on 8 cores against the 30 that CI aims at, in 171 CPU minutes. signoff started the receive top's flow 3.6 minutes in, behind the short benches in the order of the rows, and the flow took 22.8 minutes on 4 threads, 13.3 of them in detailed routing, whose first two passes reroute every net. The transmit top's fault rerun then took 5.3 minutes. Fix: the receive top's flow keeps 4 threads up to global routing, beside the lane runs, and routes on 8, because its detailed routing starts about when the lane runs end. The next run took 28.2 minutes, with the flow at 18.0 minutes and its detailed routing at 8.7.

CI at the edge of 30 minutes (closed)
   After the receive top moved to 8 routing threads, six clean-clone CI runs on this machine took 28.2, 29.6, 29.0, 30.6, 31.5 and 33.7 minutes on 8 cores, with the same figures in every row, against the 30 that CI aims at, and their bench runs 167 to 212 CPU minutes against the 200 that keep a 2-core machine inside CI's limit. Their main runs used 141 to 180 CPU minutes, which 8 cores cannot run in under 18 to 23 minutes however they are packed, and took 21.0 to 26.4; the transmit top's fault rerun then adds its whole time. Cause: the main phase is bound by CPU, not by the order of the runs, and the same runs took more CPU in each later run of the day, the lane runs 46 CPU minutes in the first and 63 in the last. Attempt 1 (29.0 minutes): the transmit top routes on 8 threads, which brought its fault rerun from 6.0 to 4.6 to 5.4 minutes; the lane's characterisation also ran one ngspice run at a time, which was taken back, because its CPU (1.4 to 1.7 minutes against 1.1 before) could not be told from the machine's drift, and with two runs at a time again it took 1.5. Attempt 2 (30.6 minutes): the flow's stages up to global routing skip their metric reports and the final stage the IR-drop analysis, which saved 2 minutes before the receive top's detailed routing, but that routing then overlapped the lane runs longer and took 2 minutes more. Attempt 3 (not kept): OpenMP's passive wait policy changed neither the CPU nor the wall time of the transmit top's routing with two flows at once. The run time and the CPU stay on the pending list with their best figures, 28.2 minutes and 167 CPU minutes. What would cut it is CPU out of the main phase: the receive top's detailed routing (48 to 58 CPU minutes, two passes that reroute every net) and the four lane runs (46 to 63). Closed when the lane benches' neighbours came to hold still through the leading and calibration words, which cut each lane_4mm run by about a fifth: two clean-clone runs half an hour apart took 26.2 and 28.7 minutes and 167.9 and 185.9 CPU minutes, with the same figures in every row.

CI over 30 minutes with the framing cases
   The logic bench's 16 new cases, with six trainings under a transmit-die reset and a mission check after every passing training, took the bench from 5.5 to 12.7 to 13.4 CPU minutes a run, and it runs twice in CI. The first clean-clone CI run of the framing work took 34.9 minutes and 221.8 CPU minutes of bench runs, against 30 and 200, with the reset test's monitor of every output already asleep while it is off (its loop on every half ck period would cost a sixth of every training's time). Attempt 1: each lane's gearbox slip stages are continuous assigns in place of a function, whose every call Icarus ran as a thread of its own, with the same cells in synthesis. The logic bench then took 7.2 to 8.2 CPU minutes a run, and the next three runs 31.0, 29.4 and 29.8 minutes and 196.7, 187.7 and 192.9 CPU minutes. The benches that did not change took up to an eighth more CPU in these runs than on the machine of the run before the framing work. With one of the three runs over 30 minutes, the run time stays on the pending list (ci_time). What would cut it is CPU out of the main phase, above all the receive top's detailed routing (56 CPU minutes).

Model stopped on a line of negative weight
   Under the planted deskew fault the link_model run at tt stopped on an empty choice of windows instead of failing its training row, because the model kept the windows centred within half the smallest bit weight of the best, and that weight was negative. The fault was still caught at ss and ff. Fix: the tolerance is never below zero, and the run trains and fails as the other corners do.

Wire-load study
---------------

Deskew slots too short for a slower line
   With every wire load doubled, the deskew bench at ss first lost the last output crossing of its first slot, because the line's code-0 delay passed the 310 ps that the slot timing expects at ss. A slot tail of 80 ps instead of 30 ps fixed that, and the nominal figures did not move. The bench then placed a code change too close to an edge, because it times the change from the expected delay and LSB as well. Not fixed: the cell stays failed in the study and in the pending list. A fix would measure the line's delay at code 0 and the LSB before placing the slots.

Study trained on the longest window
   The study's first lane runs trained with the rule that took the longest window, which put the ss lane at code 26 (see Longest window at ss). Its lane runs were made again with the window nearest mid code.

Logic layout
------------

Word clock used as data
   The gearboxes on both dies loaded their ck1 registers when the word clock was high, so the divided clock's net fed 272 enable inputs as data. Before the tree was built that net had a 1.5 ns edge, and repair worked on it as a data path. Fix: a ck1 register that toggles beside the divider gives the gearboxes their phase, and the clock drives clock pins only.

Word clock's tree skipped
   The clock tree builder found a port buffer on the word clock's net, because the same net left the top as wck (twck on the transmit die), took the net as already buffered and built no tree for it. The receive die then showed a hold slack of −3 ns at the gearboxes. Fix: each top drives its word clock port from a copy of the divider of its own, and the tree's root is one kit buffer (rtl/clock_root.sv, flow/clock_root_asap7.v) on which the generated clock is declared.

Transmit die's word domain reset from tck1
   The transmit die released its word-clock registers from the tck1 reset synchroniser, and the removal check against the word clock's later edge failed by 175 ps, which hold repair could not mend. Fix: the word clock's domain leaves reset through its own synchroniser, as on the receive die.

Lane consistency check too deep
   The repair step's spread check chose a lane's delay, compared it with all 17 and counted the agreeing lanes in one refclk cycle. At the slow library corner that path missed setup by 230 ps. Fix: the comparison is registered a cycle ahead of the count, and the step takes one refclk cycle more.

Hold repair on false paths into the word clock
   The gearbox's word register loads only on the ck1 edge where wck falls, but timing also checked hold against the coincident ck1 and wck edges, where the word clock's tree is 300 to 400 ps later. The flow inserted 2,200 hold buffers and stopped at −380 ps. Fix: a hold multicycle of one ck1 cycle from ck1 to wck on the receive die and from twck to tck1 on the transmit die, which is what the gearboxes do.

Transmit top in six routing passes
   The transmit top needed six detailed-routing passes from 1,063 violations and 20 CPU minutes of routing, most of the violations M2 end-of-line keep-out between neighbouring pins, because its cells sat abutted at density 0.70 in one corner of a 50 µm die. Fix: cells keep 4 free sites either side in global placement and 2 in detailed placement, the global router takes only a fifth of M2 and routes up to M5, and the die is 36 µm. It then routed in three or four passes and about 6 CPU minutes.

Router passes not read
   The flow bench first failed on its own run, because the router names its later passes "guides tiles" and "stubborn tiles" iterations and the bench read only optimization passes. Fix: every pass name is read.

Placement density raised without notice
   A placement density below the padded cells' utilisation is raised by global placement with only a warning. Fix: the density margin is set to 0, so the padded cells fill the core evenly.

Setup repair on a sequence 20 gates deep
   Clock-tree and global-route repair of the lean receive top spent about 7 CPU minutes on a setup miss of −90 ps at the error counters that it could not mend. Cause: every bit of the shared PRBS7 sequence was built from two earlier bits, a chain some 20 xor gates deep at its end, and the counter added a word's errors in the ck1 cycle that the gearbox leaves before the wck edge. Fix: each sequence bit is the parity of a constant set of state bits, and a word's error count is registered before the adder. The slow-library setup slack rose from 17.8 to 56.8 ps, and the clock-tree and global-route steps took 65 and 71 s against 160 and 227 s.

Supply noise
------------

Transmit die's decap too small
   With the 15 neighbour transmitters drawing their edge currents through one slice's package and bumps, 40 pF of decap on the transmit die let it dip 76 mV at ss (94 mV at tt), and the ss lane's sampling margin fell from 0.344 to 0.250 UI, below the specification's 0.30 UI, with 0 errors in 136 bits (``make noise-study``, schematic). A design run with 80 pF dipped 45 mV and kept 0.311 UI. Fix: the transmit die carries 120 pF under the slice's routing, about 12000 µm² at 10 fF/µm². The receive die, whose slices draw far smaller pulses, keeps 40 pF.

Crossed corners
---------------

Deskew slots at a crossed corner
   The deskew bench took its slot timing from a table of the locked corners and gave any other corner the ss entry. Every crossing's line is faster than ss somewhere in its range, so a code change landed on an edge and the bench failed at all four crossings, although the line itself worked. Fix: the table holds an entry for each crossing, and a corner without one is refused. The four crossings then passed with the figures in Crossed corners.
