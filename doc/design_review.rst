Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing case that they worked through by hand. The fix is part of the design, and the last column names the test or run that covers it, or says that the part is not yet built. Findings R1 to R10 come from the first review of the plan, S1 to S5 from a second review of the plan and the specification.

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
     - The lane comparison aligns the received words with the bits actually sent and refuses a constant record. The logic checker will seed from the received bits, refuse an all-zero seed and run free. The transmitter restarts its PRBS from a known seed for word alignment.
     - ``tests/test_compare.py`` (all-zero, all-one and shifted records). Logic checker cases are not yet built.
   * - R2
     - A 5-bit deskew range of 61 to 72 ps is narrower than the 83 ps passing window, so training returns the mid code wherever the eye is.
     - high
     - Six-bit line with 63 units. A window that touches the first or last code fails.
     - ``deskew`` bench at three corners (rows deskew_range, deskew_step, deskew_monotonic). The model case with skewed lanes is not yet built.
   * - R3
     - Training and its time-outs ran on the forwarded clock, so a missing clock stopped training without an end.
     - high
     - Control, time-outs and divider reset run on a 500 MHz receive-die reference clock, with a forwarded-clock presence counter.
     - Not yet built (logic).
   * - R4
     - A 4-fin input inverter and its replica give a worst-of-64 threshold offset of 19 to 24 mV, which eats the overdrive at the 80 mV step.
     - high
     - Input inverter of 8 fins or more, replica of 16 fins, offset budgeted over both, mismatch on every device of the receiver and its bias.
     - Receiver sizes in ``lane/rx_frontend.sp`` and ``lane/rx_bias.sp``. The rx_mismatch bench is not yet built.
   * - R5
     - A shared VH/VL pumped by 18 receivers would move about six times more than a bench with two receivers shows.
     - medium
     - One rx_bias for each receiver, sized for its own pump current.
     - ``lane_4mm`` and ``lane_1mm`` print the VH and VL excursion.
   * - R6
     - Codes trained on a model without the serializer delay carry its clock-to-data error into the transistor margin.
     - high
     - The clock leaves through the same serializer as the data, half a UI later. The model will start both paths at the c4 and c4q edges and calibrate its offset on a short transistor run.
     - ``lane_4mm`` prints ``centre_error_ps``. The model and its agreement row are not yet built.
   * - R7
     - A static master-slave flip-flop has about 20 ps of aperture at the typical corner and 25 ps at the slow corner.
     - medium
     - Sense-amplifier flip-flop on the deskew line's complementary outputs. One criterion, 10% clock-to-q push-out, serves the sampler run, the model and the lane margin.
     - ``lane_4mm`` characterises the sampler at its own corner before the lane run.
   * - R8
     - A deskew range lumped on one or two nodes gives 11 to 41 ps of pattern jitter at the upper codes.
     - medium
     - Every code bit's units are split equally over the loaded stages, with at most 16 ps a stage at the top code.
     - ``deskew`` bench prints PRBS7 jitter at codes 0, 32 and 63. At ss, code 63 shows 10.2 ps, which stays open in the pending list.
   * - R9
     - The time-outs summed to less than the training limit and a failed repair ended early, so the training row could never fail.
     - medium
     - The training figure is printed only when all 16 logical lanes pass.
     - Not yet built (logic and model).
   * - R10
     - With the inductance free in the channel fit, far-end crosstalk ranged from 9 to 22% of the swing.
     - medium
     - L and C are fixed for both traces and the crosstalk ratio is measured before the receiver's coupling ratio is chosen.
     - ``tests/test_channel.py`` (loss at 4 GHz, pulse response against the FFT of S21, crosstalk ratio printed).
   * - S1
     - With a 1 UI deskew span and an 85 ps passing window, a good lane skewed by 0.25 UI has a window that touches code 0 and is failed. Only about 20 ps of skew is accepted.
     - high
     - The deskew line should span at least 1.4 UI at every corner, with every step at most 4 ps.
     - ``deskew`` bench at three corners: 1.36, 1.65 and 1.13 UI at tt, ss and ff. The span at tt and ff is short of 1.4 UI and stays open in the pending list. Training cases with lanes skewed by +0.25 and -0.25 UI are not yet built.
   * - S2
     - A checker that seeds itself from received bits finds no errors at any bit slip, so words stay rotated by a different amount on each lane.
     - high
     - Alignment compares every lane with one common reference loaded from the known seed. Slip covers the whole lane skew.
     - Not yet built (logic). The rule is in the pending list.
   * - S3
     - A receiver holding a one meets its offset, a neighbour glitch, its VH shift and a supply step at once, and together they exceed the hold level.
     - high
     - The hold level exceeds the sum of the four terms: 38 mV against 8 + 15 + 5 + 2 = 30 mV at tt, with a coupling ratio of 0.22 and the node capacitor and bias decoupling split between vdd and vss.
     - Receiver sizing, from design runs of the receiver bench and a DC mismatch sweep. The rx_supply bench with opposing neighbour edges at the worst mismatch seed is not yet built.
   * - S4
     - Seventeen dividers released by the reference clock can start on different forwarded-clock edges, so lanes change near the word clock's capture edge.
     - high
     - The divider reset is released synchronously to ck by one synchroniser in the clock lane, within one ck cycle at every divider. The deserializer states its recovery and removal window.
     - Deserializer block bench (release at both ends of the window gives the same divider phase). The synchroniser is part of the logic and is not yet built.
   * - S5
     - Repair and PRBS restart need the transmit die to act, but every link between the dies runs from transmitter to receiver.
     - high
     - The logic is split into transmit-die and receive-die tops joined by a slow sideband that carries the PRBS restart and the repair map.
     - Not yet built (logic).

A note that lane_1mm should also run at the slow and fast corners was not accepted, because both 1 mm rows name the typical corner alone.
