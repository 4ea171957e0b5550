Design review
=============

The plan was reviewed before design work from the requirements and the plan alone. Each finding below is a failing case, worked out from the documents and the design files or shown with a short run. The fix is part of the design, and the last column names the test or run that covers it, or says that the part is not yet built. Findings R1 to R10 come from the first review of the plan, S1 to S5 from a second review of the plan and the specification. The first lane as built was reviewed in turn (L1 to L8), and so was the plan as revised after that review (V1 to V4). The logic as built (F1 to F10), the complete slice with its revised plan (C1 to C17, P1 to P5) and the slice after the worst-neighbour work (W1 to W6, so far) follow.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A checker that predicts each bit from the received bits counts no errors on an all-zero stream or on a shifted copy, so a dead lane passes training and two dead lanes can end in success.
     - high
     - The lane comparison aligns the received words with the bits actually sent and refuses a constant record. In the logic the sweep check also fails seven zeros in a row, and alignment and error counting compare every lane with one common reference loaded from the known seed after the transmit die's restart.
     - ``tests/test_compare.py`` (all-zero, all-one and shifted records). Logic bench cases stuck_at_0_repaired and two_stuck_repair_failed (a lane stuck at 0 and one stuck at 1), and the training row at every corner.
   * - R2
     - A 5-bit deskew range of 61 to 72 ps is narrower than the 83 ps passing window, so training returns the mid code wherever the eye is.
     - high
     - Seven-bit line of 127 steps, which spans 1.40 UI at ff and more at tt and ss. A window that touches the first or last code fails.
     - ``deskew`` bench at three corners (rows deskew_range, deskew_step, deskew_monotonic), with a range of 2.07, 3.19 and 1.40 UI at tt, ss and ff. ``tests/test_model.py`` (training takes a window inside the range). The model case with skewed lanes is not yet built.
   * - R3
     - Training and its time-outs ran on the forwarded clock, so a missing clock stopped training without an end.
     - high
     - Control, time-outs and divider reset run on a 500 MHz receive-die reference clock, with a forwarded-clock presence counter.
     - Logic bench cases clock_held_low and clock_held_high: training ends with no_clock and timeout in 1,024 reference clocks.
   * - R4
     - A 4-fin input inverter and its replica give a worst-of-64 threshold offset of 19 to 24 mV, which eats the overdrive at the 80 mV step.
     - high
     - Input inverter of 40 fins a device and a self-biased replica of 48, offset budgeted over both, mismatch on every device of the receiver and its bias.
     - ``rx_mismatch`` at every corner (rows rx_delay_mismatch, rx_mismatch_samples). It draws delvtrand for every device of rx_frontend and rx_bias in both receivers over 64 fixed seeds. The offset σ is 1.96 to 1.97 mV and the worst step delay 41.4 ps at ss.
   * - R5
     - A shared VH/VL pumped by 18 receivers would move about six times more than a bench with two receivers shows.
     - medium
     - One rx_bias for each receiver, sized for its own pump current.
     - ``rx_supply`` at every corner prints the VH and VL shift under 1010 traffic (at most 2.4 mV). ``lane_4mm`` and ``lane_1mm`` print the VH and VL excursion of the lane's own bias.
   * - R6
     - Codes trained on a model without the serializer delay carry its clock-to-data error into the transistor margin.
     - high
     - The clock leaves through the same serializer stage as the data, half a UI later. The model starts both paths at the c4 and c4q edges. ``lane_4mm`` stops after two calibration words at code 64, takes the clock position in the eye from every transition in them, sets the model's clock-to-data offset to match, trains the model, sets the code and resumes in the same ngspice session.
     - ``lane_4mm`` prints ``calibration_centre_error_ps`` and ``centre_error_ps`` at every corner. ``tests/test_spice.py`` (session stops, alters and resumes). ``tests/test_model.py`` (clock offset and calibration). Row model_agreement: 4.8, 13.6 and 3.2% at tt, ss and ff.
   * - R7
     - A static master-slave flip-flop has about 20 ps of aperture at the typical corner and 25 ps at the slow corner.
     - medium
     - Sense-amplifier flip-flop on the deskew line's complementary outputs. One criterion, 10% clock-to-q push-out, serves the sampler run, the model and the lane margin.
     - ``lane_4mm`` (through the link model's characterisation) and ``lane_1mm`` characterise the sampler at their own corner before the lane run, and ``link_model`` does the same at every corner. Row sampling_margin. ``tests/test_characterise.py`` (sampler combining with rising worse and with falling worse).
   * - R8
     - A deskew range lumped on one or two nodes gives 11 to 41 ps of pattern jitter at the upper codes.
     - medium
     - Each code bit's loads sit in their own block of equal stages, closed by a buffer. The 32 loaded stages take about 12.5 ps each at ss, about 20 ps a stage at the top code.
     - ``deskew`` bench prints PRBS7 jitter at codes 0, 64 and 127 at every corner, at most 2.44 ps (ss, code 127), and fails above 3 ps. Row deskew_monotonic. ``tests/test_model.py`` (jitter takes half from each side).
   * - R9
     - The time-outs summed to less than the training limit and a failed repair ended early, so the training row could never fail.
     - medium
     - The training figure is printed only when all 16 logical lanes pass.
     - ``link_model`` prints training_word_clocks only after a passing training. The fault ``tests/faults/deskew_bit6_polarity.patch`` makes training fail at ff, and the training row then fails. Logic bench case two_stuck_repair_failed.
   * - R10
     - With the inductance free in the channel fit, far-end crosstalk ranged from 9 to 22% of the swing.
     - medium
     - L and C are fixed for both traces and the crosstalk ratio is measured before the receiver's coupling ratio is chosen.
     - ``tests/test_channel.py`` (loss at 4 GHz, pulse response against the FFT of S21, crosstalk ratio held at 10.11% on 4 mm and 3.96% on 1 mm within 10%).
   * - S1
     - With a 1 UI deskew span and an 85 ps passing window, a good lane skewed by 0.25 UI has a window that touches code 0 and is failed. Only about 20 ps of skew is accepted.
     - high
     - The deskew line spans at least 1.4 UI at every corner, with every step at most 4 ps.
     - ``deskew`` bench at three corners: 2.07, 3.19 and 1.40 UI at tt, ss and ff, largest step 3.52 ps at ss. The 1.4 UI goal is held in the signoff configuration. Logic bench case skew_budget_centred (lanes at +25 and −25 ps, tt) and the training row at every corner with skews drawn within ±25 ps.
   * - S2
     - A checker that seeds itself from received bits finds no errors at any bit slip, so words stay rotated by a different amount on each lane.
     - high
     - Alignment compares every lane with one common reference loaded from the known seed. The delay s of 0 to 63 bits covers the whole lane skew and aligns the data as well.
     - Logic bench cases whole_ui_skew_trained and whole_ui_skew_aligned (lanes late by 2 and 3 bits and early by 1), mission_words_aligned and repaired_words_aligned (numbered words on all 16 logical lanes arrive in the same word).
   * - S3
     - A receiver holding a one meets its offset, a neighbour glitch, its VH shift and a supply step at once, and together they exceed the hold level.
     - high
     - The hold level exceeds the sum of the four terms at every corner. At ss, h is 27.4 mV against 6.9 + 14.2 + 2.4 mV and under 1 mV for the supply step, with α of 0.21 and the node capacitor and bias decoupling split between vdd and vss.
     - ``rx_supply`` at every corner (row supply_step), with an 8 mV offset that narrows the held level and both neighbours switching against it at each supply step, on bit boundaries and in mid-bit. No flip.
   * - S4
     - Seventeen dividers released by the reference clock can start on different forwarded-clock edges, so lanes change near the word clock's capture edge.
     - high
     - The divider reset is released synchronously to ck by one synchroniser in the clock lane, within one ck cycle at every divider. The deserializer states its recovery and removal window.
     - Deserializer block bench (release at both ends of the window gives the same divider phase). ``rtl/reset_sync.sv`` releases div_rstb from one flop on ck. The routed logic holds div_rstb at its port within 0 to 220 ps of the ck edge at the slow and the fast library (flow bench), and its wire to the dividers runs beside the ck spine.
   * - S5
     - Repair and PRBS restart need the transmit die to act, but every link between the dies runs from transmitter to receiver.
     - high
     - The logic is split into transmit-die and receive-die tops joined by a slow sideband that carries the PRBS restart and the repair map.
     - ``rtl/arcplate_tx.sv`` and ``rtl/arcplate_rx.sv``, joined only by the sideband in the logic bench's harness. Cases stuck_at_0_repaired and repaired_words_aligned carry the map across.

A note that lane_1mm should also run at the slow and fast corners was not accepted, because both 1 mm rows name the typical corner alone.

Review of the first lane
------------------------

The lane was reviewed as built, from its netlists, block benches, lane bench, measurements, tests and CI, with short runs that confirmed each circuit finding.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - The corners paired slow devices with low passive capacitance and fast devices with high, which hid the worst deskew step and span. With high passives at ss and low at ff, the first deskew line had a 4.90 ps step at ss and 0.84 UI of span at ff.
     - high
     - The corners take cscale = rscale = 1.15 at ss and 0.85 at ff. The deskew line was redesigned with a 7-bit code and the receiver with a supply-tracking bias.
     - ``deskew`` bench at tt, ss and ff (largest step 3.52 ps at ss, span 1.40 UI at ff). ``rx_mismatch`` and ``rx_supply`` at every corner.
   * - L2
     - CI failed on a clean clone on a slower or busier machine, because the lane benches timed out, and a killed run left an empty log.
     - high
     - Longer time-outs, unbuffered output from every bench, KLU in the lane, and 340 transistors in the deskew line and the clock buffer against 844. A supply ramp with uic and optran with a supply ramp were not cheaper than source stepping, which the lane keeps for its operating point.
     - ``.ci/run`` on a clean clone, with its time per bench in the README. The deskew, rx_mismatch and rx_supply benches print their own CPU and wall time.
   * - L3
     - The receiver's 80 mV step delay at ss went past 50 ps with the far pad's real edges and a worst-of-64 offset of about 10 mV.
     - high
     - h held at 27 to 31 mV, within 2.0 mV of its tt value, by resistive taps that follow the supply. Offset σ of 1.96 mV from a 40n/40p input inverter and a 48n/48p replica. rx_mismatch drives the step with the 4 mm far pad's edge rate at its corner.
     - ``rx_mismatch`` at every corner (row rx_delay_mismatch), worst 26.5, 41.4 and 18.7 ps at tt, ss and ff.
   * - L4
     - Deskew stages that did not settle within a UI gave 10.2 ps of pattern jitter at ss code 63.
     - medium
     - 32 loaded stages of about 12.5 ps at ss, in blocks closed by buffers, with about 2.5 switch fins a femtofarad, and the two bit-6 blocks on opposite edges. The line holds 170 transistors against 442.
     - ``deskew`` bench jitter at codes 0, 64 and 127 at every corner, at most 2.44 ps.
   * - L5
     - The lane's neighbours switched 0.55 UI before the victim, so crosstalk landed in mid-bit and never on the data or clock edges.
     - high
     - The neighbours switch on the victim's own near-pad edges, whose phase comes from a short transmit-only run at the bench's corner. The clock trace's neighbours are data lanes, so they switch with the victim's data, half a UI before the clock's edges, as in the bus (C5). The mid-bit case stays in rx_supply.
     - ``lane_4mm`` and ``lane_1mm`` print neighbour_delay_ps and neighbour_lag_ps. ``tests/test_lane_bench.py`` (pad phase, lag, and a record without one phase fails). ``link_model`` prints the clock's crosstalk jitter with its neighbours on the data edges and on its own edges. ``rx_supply`` runs with neighbour edges on the bit boundaries and in mid-bit.
   * - L6
     - The energy split passed with the wrong supply divided by 16, the sampler's worst-of passed with max changed to min, and the channel passed with one neighbour uncoupled.
     - medium
     - Unequal synthetic supply currents with each energy figure asserted. The sampler's combining step tested with rising worse and with falling worse. The crosstalk ratio held at its value within 10%.
     - ``tests/test_lane_bench.py`` (clean record). ``tests/test_characterise.py`` (sampler combining with rising worse and with falling worse). ``tests/test_channel.py`` (far-end crosstalk, 10.11% on 4 mm and 3.96% on 1 mm within 10%).
   * - L7
     - The margin window was placed by a fixed latency that no check could see, and the synthetic test gave every bit the same eye.
     - medium
     - The sign of out − outb at each sampling edge in the window must equal the compared sent bit. A synthetic record has one narrower eye.
     - ``tests/test_lane_bench.py`` (one narrow eye sets the margin, a swapped data polarity fails).
   * - L8
     - q0..q7 and ck1 drove nothing, the clock spine was a lumped 250 fF, one neighbour's sequence lay inside the alignment search, and vddtx always equalled vdd.
     - low
     - Each of q0..q7 carries a DFFHQNx1 D pin (0.59 fF) and 0.15 fF of wire, and ck1 1 fF. The spine is a distributed RC line driven at its centre, 8 sections of 6.25 Ω and 17.6 fF a half, with the lane at the far end of one half. The neighbours are the victim's PRBS7 advanced by the legal shifts of 53 to 74 bits that the model finds worst, outside the latency search of −12 to 40 bits at any latency in it. Design runs can set vdd and vddtx apart (``make supply-domains``).
     - ``lane_4mm`` and ``lane_1mm``. ``tests/test_lane_bench.py`` (no neighbour inside the latency search). The runs with vddtx and vdd at opposite ends of their range are in the datasheet.

Checked and not accepted as faults: drift of the held node over runs of eight at 105 °C, the supply step with a 10 mV offset at ss, the VH and VL movement under traffic, the clock buffer's skew and duty error at ss, the deserializer's release at both ends of its reset window, and the driver's far-pad duty distortion.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - V1
     - At the re-paired corners the delay per unit load spreads 2.62 times from ff to ss, so no 6-bit line meets 4 ps steps at ss and the span that training needs at ff.
     - high
     - A skew budget of ±25 ps gives a span of 1.02 UI needed at ff, and the training goal is 1.4 UI. A 7-bit line of 38 stages with wider switches spreads 2.27 times, spans 1.40 UI at ff with steps of at most 3.52 ps at ss, and settles every stage within a UI. The line and the clock buffer hold 340 transistors against 844.
     - ``deskew`` bench at ss and ff. Logic bench case skew_budget_centred and the training row at ff with skews within ±25 ps. On the ff model a lane with the characterised offset trains for static skews from −26 ps to beyond +40 ps.
   * - V2
     - A 7-bit code takes 9,216 word clocks for one sweep, past its time-out, and a second sweep for the spare passes 20,000.
     - high
     - The logic sweeps all 17 physical lanes together, with a coarse sweep of every second code and the last code (65 points) and a fine sweep of the skipped code beside each window edge. Time-outs are 1,024, 8,192, 2,048, 2,048 and 256 reference clocks.
     - Training row at every corner (7-bit code, lane 5 stuck at 0 and repaired). Logic bench cases good_lanes and stuck_at_0_repaired.
   * - V3
     - CI as planned needed 242 to 354 CPU minutes, with the lane, deskew and model benches booked far below their measured CPU.
     - high
     - Calibration only in lane_4mm, in the same ngspice session as the compared bits (stop, alter, resume). lane_1mm runs without calibration. 16 compared words after the leading bits. The deskew bench runs groups of eight codes on three parallel ngspice runs. The model's d(code) comes from the bit weights.
     - ``.ci/run`` time per bench recorded in the README. ``tests/test_spice.py`` (session stops, alters and resumes).
   * - V4
     - A receiver's threshold offset makes rising and falling edges travel different distances, so it closes the eye by 2δ/s, and the budget had no line for it.
     - high
     - Offset σ of 1.96 mV. The budget line of 2δ/s is 3.8 ps for the data and clock receivers together at ss against 6 ps. Both receivers in the lane benches carry seed 3, whose offsets are each at least one sigma, and the model takes the offsets from block runs.
     - ``rx_mismatch`` prints the lane seed's offsets at every corner (−6.92 and +4.29 mV at ss). ``lane_4mm`` prints offset_data_mv and offset_clock_mv. ``tests/test_model.py`` (offset moves edges apart by twice offset over slope). The model_agreement row.

Port change of the deskew line
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Check
     - Result
   * - deskew_line gains the code bit k6 (ports in k0..k6 out outb vdd vss), and rx_lane and lane carry k0 to k6.
     - The ports table of the datasheet was read against the netlists.
     - The ports table was read against the netlists in ``lane/``. The ports of all eight leaf blocks match it, and ``rx_lane`` and ``lane`` carry k0 to k6. No fault was found.

Review of the logic
-------------------

The logic as built was reviewed from its RTL, the logic bench's harness and cases, and the model tables. F1 to F4 and F7 come from short Icarus runs of a copy of the harness, and F5, F6, F8 and F9 from reading the code.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - Back from mission mode, the error counters started in the cycle that SB_PRBS was sent and counted about 100 bits of mission data a lane.
     - medium
     - Counting stops when a mission or PRBS command is sent, and starts again 32 reference clocks after SB_PRBS is acknowledged.
     - Logic bench case prbs_after_mission.
   * - F2
     - A lane wired to its lower neighbour's transmitter aligned 29 bits from the others, inside the 64-bit search, and passed training.
     - medium
     - Lane offsets are 7 × (5 p mod 17) bits, 35 apart for neighbours and at least 7 for any two lanes. After alignment a lane whose delay lies more than 4 bits from the delay of at least half the locked lanes fails.
     - Logic bench case neighbour_copy_fails. ``tests/test_bus.py`` (offsets at least 7 bits apart).
   * - F3
     - A reset of the transmit die alone replayed the last command on the sideband and lost the repair map, while the receive die still showed pass.
     - medium
     - The transmit die takes the request found on the sideband after its reset as answered and shows sb_ready low in reset. The receive die clears pass and sets tx_reset when sb_ready falls, and waits for sb_ready before a restart.
     - Logic bench case transmit_reset_clears_pass.
   * - F4
     - ALIGN of a failed lane read the search counter as if it were a delay.
     - low
     - ALIGN bit 15 marked a failed lane. A slip now reads only from a snapshot of a locked lane (W6), and a failed lane from FAILED_LOW and FAILED_HIGH.
     - Register map in the datasheet.
   * - F5
     - Every CONTROL write set the mission bit, and a start with the mission bit set entered mission mode after a failed training.
     - low
     - Mission mode follows the bit only after a passing training. The bit stays a level, and the datasheet says to keep it in every CONTROL write.
     - Register map in the datasheet.
   * - F6
     - A window of one or two codes was accepted.
     - low
     - A window needs at least 8 coarse points.
     - Logic bench case narrow_window_skipped (a lane whose only run near mid code is 7 points wide trains on a wider run further out), and ``tests/test_bus.py`` (narrow run refused).
   * - F7
     - The delay s that the lanes settle at moves by 8 bits with the phase between the clocks, and the bench tries one phase.
     - low
     - The common offset of all lanes is found at bit resolution on every training, by delaying the one reference a bit at a time, and each lane slips 0 to 23 bits about it.
     - Logic bench cases release_edge_0_transmit_early to release_edge_7_transmit_late (every divider-release edge of a word at both transmit-die release parities) and retrain_after_transmit_reset.
   * - F8
     - The crossings between refclk and wck, and the gated reset of the divider flops, need timing constraints, and div_rstb must reach 17 dividers within a ck period.
     - low
     - The flow's constraints bound every refclk to wck crossing by a 2000 ps max delay with no hold check, cut refclk to ck, whose synchroniser releases the divider reset, and hold div_rstb within 0 to 220 ps of ck at the port.
     - Flow bench (routed logic, both libraries). Slips and error counts are read through a snapshot since W6.
   * - F9
     - A start written during training is ignored without trace.
     - low
     - Stated in the register description.
     - Register map in the datasheet.
   * - F10
     - A restart dropped div_en, which reset every divider asynchronously under running ck1 and wck, while the ck1 and wck phase registers were reset from rst_n alone. A runt ck1 pulse could leave word_phase apart from wck_divided, so that the gearbox loaded on the wrong wck edge, and the hold multicycle from ck1 to wck hid that race.
     - medium
     - Every divider restart resets the ck1 and wck domains with the dividers, and each leaves reset on its own clock. The hold multicycle covers only the gearbox's word registers (272 assembled and 17 check flags in the synthesised netlist).
     - Logic bench case retrain_after_transmit_reset (a retrain after a transmit-die reset, every lane aligned and the word phase intact), and the 16 cases release_edge_N_transmit_early and _late.

Review of the complete slice
----------------------------

The slice as first signed off was reviewed from its netlists, benches, logic, flow, model, tests and documents, and by runs: a clean-clone CI run, a Yosys synthesis of both logic tops with per-module figures, block decks of the deskew line, clock buffer and clock path at the three corners, the receiver's static currents, a characterisation at ss with the model driven bit by bit against three transistor lane runs, single-line changes of the model, and two transistor lane runs at ss with other neighbour data (the worst legal PRBS7 shifts from a model search over 234,256 patterns, and independent random data). The plan was then revised and its revision reviewed again (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - CI took 97.6 minutes on 8 cores, most of it the receive top's flow (pin access 23 CPU minutes, about 20 minutes a detailed-routing pass on 6 threads from 4,581 violations). On 2 cores it would take over four hours against CI's 120-minute limit.
     - high
     - A leaner receive top (C3) routed on 8 threads after its global routing, one flow bench a top, cells padded and M2 kept for pin access, lane runs at a 3 ps maximum step. Six clean-clone CI runs then took 28.2 to 33.7 minutes on 8 cores and 167 to 212 CPU minutes of bench runs, meeting the aims of 30 minutes and 200 CPU minutes only in some of them. Lane runs whose neighbours hold still through calibration then brought two runs to 26.2 and 28.7 minutes and 168 and 186 CPU minutes. The transmit top still routes in 3 to 6 passes.
     - ``.ci/run`` times per bench in the README.
   * - C2
     - The flow skipped a top whose input hash was unchanged and kept the tops in ``build/flow``, so the layout fault's run read the receive top's slack from the main run.
     - high
     - flow_rx and flow_tx each build their top from nothing in their own run folder on every run.
     - flow_rx and flow_tx benches. ``tests/test_flow_bench.py``.
   * - C3
     - The receive top held 22,597 generic cells and 3,827 flip-flops, all with an asynchronous reset, 53% of the flip-flops in gearboxes for a 0 to 63 bit slip with five words of history.
     - high
     - The common offset is found bit by bit with the one reference, each lane slips 0 to 23 bits with four half words of history, datapath registers carry no reset, one window search serves the lanes in turn, and the read mux selects a lane and then a field. 10,610 generic cells and 2,344 flip-flops, 763 of them with a reset.
     - Per-module size table in the datasheet (``tools/logic_size.py``). Logic bench. flow_rx.
   * - C4
     - A retrain could split the word phase (see F10).
     - medium
     - See F10.
     - Logic bench case retrain_after_transmit_reset.
   * - C5
     - lane_4mm at ss with legal neighbour data (data neighbours at shifts 74 and 74, clock neighbours at 55 and 55) gave 0.191 UI of margin against 0.344 UI at the bench's shifts, and independent random neighbours 0.292 UI with one seed.
     - high
     - The lane benches send the legal neighbour data that the per-bit model finds worst over the compared bits at the trained code (234,256 patterns). The clock trace's neighbours switch with the data lanes that they are, half a UI before the clock's edges, where the bench had put them on the clock's own edges. lane_4mm's compared bits are shown on the model to hold the worst combination of victim, neighbours and sampler (row phase_coverage).
     - ``lane_4mm`` at every corner (rows sampling_margin, prbs_4mm, phase_coverage). ``tests/test_model.py`` (the search against a full simulation of every pairing, in both orders, and the crosstalk jitter with a known coupling). ``link_model`` crosstalk jitter lines and the 1e-15 margin over random records.
   * - C6
     - The model saw other bits than the transistors: neighbours without the serializer's whole-bit delay, the 1010 clock on the opposite phase, and a margin window of other bits.
     - high
     - The transmit-only run gives the serializer's latency in whole bits, the clock's parity and the neighbours' mid-swing lag, the model places every neighbour bit on its pad slot, and its margin is taken over the compared bits.
     - ``tests/test_lane_bench.py`` (each neighbour bit on its pad slot, latency and parity found on synthetic records in both parities, lag of aligned edges). ``tests/test_model.py`` (each decision names the sent bit that it takes, a window keeps exactly its bits, the clock's parity swaps the samplers). Row model_agreement.
   * - C7
     - Under the worst shifts the calibration bits moved the fitted clock-to-data offset from 1.7 to 9.8 ps, and the trained code sat 12.4 ps off the transistor eye centre.
     - high
     - The neighbours hold still through the leading and calibration words, and model_agreement compares the transistor margin with the model that has no offset fitted. A violated decision in the training tables is an error whatever level it takes (the flip had widened the window at ss by two codes).
     - Project row centre_error at every corner. Row model_agreement. ``tests/test_bus.py`` (a decision in the hold time that takes the previous bit is wrong).
   * - C8
     - The model's duty-cycle error came from the clock path's start-up (19.0 ps at ss against 3.4 ps settled), into a lumped load, with a t_d table that ends below most of the lane's overdrive.
     - medium
     - 32 bits into the spine as the lane has it, the first eight cycles dropped and the rest checked for drift. The receiver's steps reach 1.3 times the supply, and falling crosstalk has its own run.
     - ``tests/test_characterise.py`` (settled cycles, spine load, falling crosstalk). ``link_model`` (clock_dcd_ps). Row model_agreement.
   * - C9
     - No transistor lane trains away from code 64, where the clock buffer matches the line.
     - medium
     - lane_4mm starts its serializer's clocks and words 25 ps after c4q at ss and 25 ps before it at ff, and trains with that skew as its own.
     - ``lane_4mm`` at ss and ff (skew_ps, deskew_code, rows sampling_margin and centre_error).
   * - C10
     - Six single-line model bugs passed every model test.
     - medium
     - An asymmetric known-answer case (ck and ckb apart, rise and fall apart at code 0, τ_fb of VH and VL apart, a sloped t_d table, a clock offset, unequal neighbours) whose expected edges come from the model's equations, and a golden case on the committed tt parameters. The known-answer case found the crosstalk placed 20 ps early.
     - ``tests/test_model.py`` (test_asymmetric_data_edges, test_asymmetric_clock_edges, test_asymmetric_setup_and_hold, test_crosstalk_record_start_keeps_the_crosstalk_in_place, test_tt_training_and_margin_hold_their_figures). Each of the six bugs and alpha doubled fails at least two of them.
   * - C11
     - The deskew rows average rise and fall, while the rising edge alone steps back at ff at 11 carries into bit 3, by up to 0.54 ps.
     - medium
     - Not yet built.
     - Pending item deskew_per_edge.
   * - C12
     - No bench steps the data lane's supply apart from the clock lane's, while at code 127 the line moves 5.9 ps more than the clock under 30 mV.
     - medium
     - Not yet built.
     - Pending item matched_path_supply.
   * - C13
     - Two pending items said that signoff could not hold the receiver's supply-noise flips and the deskew pattern jitter, and deleting the deskew bench's jitter check left every test passing.
     - low
     - Project rows rx_noise_flips and deskew_pattern_jitter at every corner.
     - The two rows. ``tests/test_deskew_bench.py`` (main fails at 3.5 ps of jitter and passes at 2.5 ps).
   * - C14
     - The driver's weak setting is never run, and no register drives it.
     - low
     - Not yet built.
     - Pending item weak_driver.
   * - C15
     - Documents disagreed with the run in several figures, and the layout plots had no axes or scale.
     - low
     - The README and datasheet figures, the training trace and the layout plots are taken from the signoff run of this design. The layout plots still have no axes or scale.
     - README and datasheet. Pending item layout_plots.
   * - C16
     - The receiver draws 310 µW at tt with no enable, 16% of the lane's energy.
     - low
     - Not yet built.
     - Pending item receiver_static_power.
   * - C17
     - The narrow-window rule was shown only by a Python test, prbs_after_mission passed if counting never resumed, and reset_outputs read one register before the dividers started.
     - medium
     - Logic bench cases narrow_window_skipped and error_after_mission_counted, and reset_outputs reading all 77 mapped registers and sampling the outputs again after the first divider release.
     - Logic bench.
   * - P1
     - The CPU budget of 200 minutes was spent before the receive top's flow, with the transmit top's flow at 44 CPU minutes twice.
     - high
     - Every bench booked at its measured cpu_s with its runs and fault reruns, a transmit top with fewer resettable flip-flops, flow threads and lane runs within 8 cores.
     - README run-time table.
   * - P2
     - CI's wall time is the longest main run plus the longest fault rerun.
     - high
     - Lane runs cut to about 9 minutes alone, the logic bench's cases over three workers, a short transmit-top flow.
     - ``.ci/run`` on a clean clone.
   * - P3
     - A slip sized from skew alone cannot follow the common offset, which moves by 2 bits with the divider-release edge, by 8 bits with a transmit-die reset and by a word with the acknowledge crossing.
     - high
     - The common offset is found at bit resolution on every training.
     - Logic bench cases release_edge_N_transmit_early and _late, retrain_after_transmit_reset.
   * - P4
     - Worst-case neighbours also bias the calibration bits.
     - high
     - The neighbours hold still through the calibration words, the search runs at the pause on the calibrated model at the trained code, and the neighbour sources take their waveforms with the code, about 4 UI before the first compared bit.
     - ``lane_4mm`` (check of the sources' recorded voltages against the streams sent). Project row centre_error.
   * - P5
     - A window midpoint places a 7-bit code up to one step (3.1 to 3.5 ps at ss) from the eye centre.
     - medium
     - The fine sweep counts the failing words at the code beyond each final edge, and an odd window sum rounds towards the side with fewer. A trial at tt on 156 odd-sum windows cut the mean centring error from 1.04 to 0.87 ps, while the worst stayed at about 2.1 ps, so the rule narrows the spread without bounding it to half a step.
     - Logic bench case odd_window_rounded. ``tests/test_bus.py`` (the rounding in both orders, ties, even sums). Project row centre_error.


Review of the worst-neighbour slice
-----------------------------------

The slice after the worst-neighbour work was reviewed from its RTL, bench cases, flow constraints, link model, lane bench and documents, and by runs: a clean-clone CI run, short Icarus probes of the receive logic in a copy of the logic bench, link model runs at tt, and transistor runs of lane_4mm at ss in a copy of its bench. W1 to W6 concern the logic and its constraints. Each is covered by logic cases that were first run on the RTL before the fix, with the results in the design failures. W7, W8, W10, W11, W13 and W15 concern the training sequence, the link model and the lane bench. W9 (crosstalk four times its budget) and W12 (studies that predate the design) stand in the pending list, and W14 (documents that disagree) is taken up with the datasheet's next revision.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - A 20 ns reset of the transmit die during training passed with every mission word misframed, 3 µs into a retrain from mission and 12.5 µs into a first training, with tx_reset never set, because sb_ready was watched only after a passing training.
     - high
     - A drop of sb_ready after the training's first sideband command ends the training with tx_reset set and pass clear. Only a restart that the receive die requests arms the reference.
     - Logic bench cases transmit_reset_coarse_req0 to transmit_reset_align_req1, each ending with tx_reset and followed by a training that passes the mission check.
   * - W2
     - REF_WAIT 8, or an acknowledge 10 ns late, let the bit search settle on the match a PRBS7 period away, and training passed with 0 of 24 mission words aligned.
     - high
     - Alignment restarts the transmit die behind a framing marker of 32 zeros, which no sequence up to PRBS15 holds, sent once the lanes have their trained codes. The reference loads from the marker as received, 34 to 50 bits ahead of the data, so its images a period away lie at least 66 bits outside the 96-step search. The datasheet gives the choice and its reason under Checking.
     - Logic bench cases reference_wait_0, reference_wait_4, reference_wait_8, acknowledge_delayed_10_ns and acknowledge_delayed_40_ns, each with the mission check.
   * - W3
     - The release-edge cases compared PRBS7 with a reference framed by the same logic, every offset they met was even, and the mutant ``index >= 1`` in the frame step passed a probe with every lane one bit late.
     - medium
     - A mission check (numbered words aligned across the 16 logical lanes, consecutive and as sent) after every training that passes, and a case with every lane a bit late.
     - Logic bench case every_lane_bit_late and the mission check in every passing case. The mutant, applied once to a copy, failed every_lane_bit_late with 0 of 24 words aligned.
   * - W4
     - The receive top's constraints took rx_q as changing 150 to 300 ps after ck1 rises, while the deserializer changes it on ck1 falling, about 220 ps later for setup.
     - medium
     - rx_q's input delays come from the deserializer block bench at ss and ff, with the figures in the constraints.
     - flow_rx slack rows.
   * - W5
     - tx_d was unknown for one tck1 cycle after the transmit die's first release, and the reset test sampled three instants.
     - medium
     - The transmit gearbox's output leaves reset a tck1 edge later, once its word is loaded. The reset test samples every output port of both tops every 125 ps from reset to the end of a training.
     - Logic bench case reset_outputs, which found 8 unknown samples of tx_d on the RTL before the fix.
   * - W6
     - The tie-break counts stopped at 15 of about 65 counted words, CLEAR was only written while the counts were 0, the alignment spread was exercised at −1, +2 and +3 bits only, and ALIGN and ERRORS could be read torn across a carry.
     - low
     - 7-bit counts beside the window edges. A lane's slip and error count and the common offset are read through a snapshot taken on one word clock (SNAPSHOT, SNAPSHOT_ALIGN, SNAPSHOT_ERRORS), and every other value that crosses to refclk is stable while its handshake crosses.
     - Logic bench cases tie_break (which a copy with 4-bit counts fails), snapshot_write_while_busy, clear_after_errors, spread_edges (−4 and +4 bits) and spread_beyond (+5 bits), and every case that reads slips and counts through the snapshot.
   * - W7
     - Random neighbour data missed the margin and centring rows at ss on transistors (seed 7: 0.293 UI and −3.92 ps; seed 2026: 0.304 UI and −3.38 ps), and the lane was judged only on shifts of the victim's own PRBS7, which mission data is not.
     - high
     - The neighbour search takes 256 fixed-seed random records beside the legal shifts and sends the model's worst, printing its sources and the runner-up. At ss the model's worst is record 134 on the clock trace's neighbours. With the receivers untrimmed the transistors gave 0.290 UI there, because the lane's seed leaves the data receiver 3.6 sigma off. Every data receiver now has an offset trim that training calibrates, and the same record gives 0.330 UI with a centre error of −2.83 ps. Seeds 1, 7 and 2026 then gave 0.347, 0.324 and 0.337 UI, but seed 7's centre error was −3.14 ps, because crosstalk moved the eye's centre by 4.9 ps from record to record against a code step of 3.09 ps. With the clock receiver calibrated as well (T3) and the lane at ss's worst mismatch seed, 5, they give 0.378, 0.350 and 0.364 UI with centre errors of +1.42, −2.48 and −0.34 ps, a spread of 3.9 ps (datasheet, Lane figures).
     - lane_4mm at every corner (sampling_margin, centre_error), ``make mission-data`` (seeds 7, 2026 and 1 at ss), ``tests/test_lane_bench.py`` (the records' convention, the search with its runner-up in both orders).
   * - W8
     - Training centred on the PRBS7 eye, whose period holds at most 127 of the 256 joint patterns of a lane's last 4 bits and each neighbour's last 2, so at ss the link model's code sat about 0.07 UI from the random-data eye's centre and margin_1e15 was 0.160 UI.
     - high
     - Lanes train on PRBS9 at 8 bits a lane, which holds all 256 patterns on both samplers in the 1,024 bits of a coarse point, and PRBS7 stays for the link test with a reference of its own. On the link model at ss the trained code moved from 67 to 65, the random-data eye's centre error is −1.54 ps there and margin_1e15 0.216 UI. The transistor lane at ss trains code 58 as before, which on its calibrated model is the centre of the random-data window (codes 47 to 69).
     - ``tests/test_training_sequence.py`` (every lane's pattern count on the generator's bits, PRBS7's shortfall, the RTL's first words), logic bench cases training_sequence_sent, marker_then_seed_sent, link_sequence_after_pass, link_sequence_forced and copy_from_two_lanes_up, link_model at ss (margin_1e15_stretch, random_centre_error_ps).
   * - W10
     - The model launched the clock trace's neighbours at the unskewed data time, 25 ps from where the lane bench has them at ss and ff.
     - medium
     - The parameter clock_neighbour_launch_ps launches them later by the lane's skew, at any fraction of the model's time step, and the lane benches set it.
     - ``tests/test_model.py`` (a launch of one UI equals the neighbours' bits one bit later, both signs move the clock differently, a missing value fails), ``tests/test_lane_bench.py`` (the skew reaches the parameter at both signs).
   * - W11
     - The project row phase_coverage compared the model with itself over shifts of the victim's own PRBS7, so it could not fail on the transistors.
     - medium
     - Dropped, because the neighbours now include random records that no PRBS7 window covers, and the rows on the transistor run judge what the compared bits hold.
     - ``signoff/arcplate.toml`` (row removed).
   * - W13
     - The model subtracted half the deskew pattern jitter measured at code 64 from every slack while the transistor analysis did not, and crosstalk was characterised with the victim low only.
     - low
     - The deskew line's delay of each edge follows the bits since the previous edge, measured at codes 0, 64 and 127, and every slack is taken as the transistor analysis takes it. Crosstalk is characterised with the victim high and low, and the model takes the response of the victim's level. The timing budget's crosstalk lines come from lane_4mm with its measured lag and parity.
     - ``tests/test_model.py`` and ``tests/test_characterise.py`` (gap delays with a known slope, interpolation in code, both directions, the victim's level), lane_4mm (model_agreement, xtalk_jitter_data_ps).
   * - W15
     - With −25 ps of skew at ss the lane bench stopped, because its neighbour lag timed the victim's near pad at mid-swing on the first step's shelf.
     - medium
     - The lag is timed from the victim's serializer output at mid-rail, less the characterised driver delay. At −25 ps at ss the lane ran with 0.309 UI, a centre error of +3.75 ps and 22.6% agreement with the data receiver untrimmed, and with it trimmed with 0.319 UI, −1.35 ps and 16.4%, which holds every row.
     - ``tests/test_lane_bench.py`` (shelved pads at both signs of lag), ``make mission-data`` (−25 ps at ss), lane_4mm at ff (−25 ps).


Review of the plan revised after the worst-neighbour slice
----------------------------------------------------------

The plan revised after the worst-neighbour slice was read against the built RTL, model and datasheet, with two short counts of joint bit patterns.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Q3
     - A PRBS7 seed a lane cannot cover mission patterns, and PRBS9 has runs of 9, so a marker that relies on PRBS7's runs would break.
     - high
     - PRBS9 at 8 bits a lane covers all 256 patterns (W8). The marker of 32 zeros lies beyond any run of PRBS9 or PRBS15, and the sweep check rejects nine zeros in a row.
     - ``tests/test_training_sequence.py``, logic bench cases marker_then_seed_sent, reference_wait_0 to reference_wait_8 and the acknowledge delays, each with the mission check.


Review of the trimmed receiver
------------------------------

The slice after the receivers' offset trim was reviewed from its netlists, RTL, bench cases, link model, lane bench and documents, and by runs: a clean-clone CI run, a block deck of the data receiver through a calibration exit at ss, an extra logic case, mutants of the link model, and transistor runs of lane_4mm at ss with random neighbour data, every wire load doubled, and other mismatch seeds in place of seed 3. At seed 61 (the clock receiver with the largest offset of 64 at ss) the lane gave 0.280 UI and a centre error of −3.74 ps.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - The margin and centring rows held at one mismatch seed only. Seed 61 at ss gave 0.280 UI and −3.74 ps, because its clock receiver (+5.52 mV) was untrimmed and calibration left its data receiver 1.6 steps off.
     - high
     - The clock receiver is calibrated (T3), calibration reads the true zero (T2), and each lane bench runs at the seed that the link model finds worst among rx_mismatch's 64 at its corner, after calibration by the logic's rule. The bench prints the seed, its untrimmed offsets, codes, residuals and model margin, and the runner-up. lane_1mm runs at its own worst seed too.
     - lane_4mm at every corner (sampling_margin, centre_error and the selection lines), ``tests/test_lane_bench.py`` (the selection in both orders, ties, garbled tables), ``make mission-data`` (seed 22 at ss).
   * - T2
     - Calibration cut the divider's current, which moved vm, so it read zero 0.25 to 1.12 mV off and left residuals of 1.4 to 1.6 steps.
     - medium
     - The divider runs in calibration, the feedback's source rails open, and the node is held on the tap of a 40 kΩ pair across vh and vl, half a step below their middle so that the logic's rule rounds to the nearest code. Steps wider than about 1.5 mean steps (the middle step under mismatch) still leave more than a step (pending rx_calibration_residual).
     - rx_calibration at every corner (rx_calibration_residual), lane_4mm's residual lines, ``tests/test_receiver.py``.
   * - T3
     - No logic set CLOCK_TRIM, and a 3-sigma clock receiver gave 5.4 ps of duty error at ss against the timing budget's 6 ps line.
     - high
     - Training opens with the clock receiver's calibration: the transmit die holds the forwarded clock still (SB_PRBS clock hold), clock_cal holds the clock receiver, clock_level is read through a synchroniser on refclk at every code, and CLOCK_TRIM takes the count of codes that read 1. The lane benches run the clock receiver at the code that the logic finds and check it against the rule.
     - Logic bench cases clock_receiver_high, clock_receiver_low, clock_beyond_reported and reset_in_clock_calibration, lane_4mm (duty_error_ps), link_model (clock_trim_code).
   * - T4
     - Leaving calibration put every data receiver on its balance point, and lane 16's trim was written after rx_cal fell.
     - medium
     - A one-shot from cal's falling edge pulls the node onto vl, and rx_cal stays high for 8 words after the last code is written.
     - rx_calibration at every corner at seeds 3 and 61 (rx_calibration_exit), logic bench case trims_set_before_release.
   * - T5
     - The model's clock sat about 2 ps from the transistors' at every corner, and the agreement row hid it.
     - high
     - The deskew line is characterised behind the receiver that drives it in the lane. Project rows hold the model's worst setup and worst hold against the transistors' within 2 ps each and the fitted offset less the skew within 1 ps.
     - lane_4mm at every corner (model_setup_4mm, model_hold_4mm, clock_offset_fit_4mm).
   * - T6
     - The neighbour search and the compared bits were different windows, the lag was timed on the near pad's shelf, and the model wrapped a lag at half a UI.
     - medium
     - The search takes exactly the compared words, driver delay, crosstalk and lag are timed halfway up the first step, and a lag beyond 40 ps fails.
     - ``tests/test_lane_bench.py`` (equal ranges at three starts, lags of ±45, −80 and +70 ps fail), lane_4mm.
   * - T7
     - A lane beyond the trim's range passed training silently, and CLOCK_TRIM could be written during training.
     - medium
     - STATUS bit 7 is set when any receiver ends calibration at an end of its range and bit 11 when the clock receiver does. A single flagged lane is repaired onto the spare when no lane failed, a flagged clock receiver ends training without pass, and CLOCK_TRIM writes are ignored while training runs.
     - Logic bench cases flagged_lane_repaired, clock_beyond_reported, clock_trim_write_while_busy, trim_response_delayed (12 ns data, 14 ns clock).
   * - T8
     - The 1e-15 estimate's only test used equal slopes, and its jitter sat below its own basis.
     - low
     - Known-answer tests with four unequal slopes catch swapped setup and hold slopes, the clock's noise through the data slope and a factor of 2 in any sigma. The random jitter comes from the 100 stages that the data or the clock passes alone (0.50 ps rms at an assumed 0.05 ps a stage), and the supply-noise study's margin loss is taken off every slack.
     - ``tests/test_model.py``, ``tests/test_jitter.py``, link_model (margin_1e15_stretch).
   * - T9
     - The training-coverage claim left out the clock trace's neighbours.
     - low
     - The claim is narrowed: PRBS9 holds every joint pattern of a lane and its two data neighbours and every pattern of the clock trace's neighbours, but of all of them together only its 511 states of 4,096. The wider claim is a listed miss.
     - ``tests/test_training_sequence.py`` (the counts, and the wider claim as an expected failure on 15 lanes).


Review of the plan revised after the trimmed receiver
-----------------------------------------------------

The plan revised after the trimmed receiver was read against the built RTL, netlists and datasheet, with a parity check of PRBS9 and a linear model of the receiver node. U4 concerns the crosstalk work and stands with it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - U1
     - A clock trim found from the sweep's window centres cannot see a few ps of duty error within the training budget, because the check flags both samplers together and a window edge is known to a code (3.09 ps at ss) against 0.85 ps a clock trim code.
     - high
     - The clock receiver's offset is calibrated as the data receivers' are, with the forwarded clock held and its output read on refclk (T3).
     - Logic bench cases on the clock receiver, the training row (link_model), lane_4mm at its worst seed.
   * - U2
     - Switches across the inner divider legs would move the zero by about 16 mV, and a switch to vm leaves 0.65 mV.
     - high
     - The node is held on a tap that carries no divider current with the divider running, and released onto vl through a separate switch (T2, T4).
     - rx_calibration at every corner at seeds 3 and 61.
   * - U3
     - Offsets at 32 codes for 64 seeds in every lane run would cost 38 to 77 CPU minutes in CI.
     - high
     - Each seed's threshold comes from one node sweep at the untrimmed code and its offsets at every code from one DC sweep of the code in whole steps, with the held node on the hold's tap (59.7, 44.1 and 63.7 CPU seconds at tt, ss and ff in the clean-clone CI run of commit 1eca055), and the model ranks the seeds.
     - lane_4mm (selection_cpu_s), the run-time table.
   * - U5
     - Moving the lane to a worse seed could let met rows drop to the pending list while CI passes.
     - medium
     - lane_4mm moved to its worst seed only with the repairs that keep sampling_margin and centre_error met there at every corner (seed 25 at tt with 0.398 UI and +1.06 ps, seed 5 at ss with 0.331 UI and +0.46 ps, seed 17 at ff with 0.414 UI and +1.23 ps, in the clean-clone CI run of commit 1eca055). lane_1mm runs at its own worst seed with both receivers calibrated, once the logic bench's channel stopped inverting every decision inside a sampler's aperture.
     - lane_4mm and lane_1mm in CI.
