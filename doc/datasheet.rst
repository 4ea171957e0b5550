arcplate datasheet
==================

arcplate is the data slice of a die-to-die PHY on a silicon interposer: 16 single-ended data lanes and a spare at 8 Gb/s, and a forwarded half-rate clock at 4 GHz. Each lane is AC-coupled into a capacitively coupled latching receiver, so the transmit die (vddtx) and the receive die (vdd) keep separate supplies. The circuits are ASAP7 low-threshold FinFETs at 0.70 V ±5%, from 0 to 105 °C.

Every figure below is from ngspice on the transistor schematic with estimated junction areas and wire loads (0.15 fF a net). No layout exists on this kit. Each figure names the bench that made it. Corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, passives -15%) and ff (0.735 V, 0 °C, passives +15%).

Operation
---------

Words of eight bits enter the serializer at 1 GHz. Three levels of 2:1 latch multiplexers, clocked at 1, 2 and 4 GHz, send d0 first. The last level selects on the level of c4, so the serial stream changes on both c4 edges. The transmit driver is a non-inverting inverter chain whose output stage is split in two halves, and ``strong`` enables the second half.

The forwarded clock leaves through a copy of the serializer's half-rate stage fed with 1 and 0 and clocked by c4q, half a UI after c4. It crosses an identical driver, trace and receiver, so the clock edges arrive in the middle of the data eyes.

At the receiver, a 5 fF coupling capacitor feeds the receiver node. An input inverter of 16 fins a device senses the node, and a feedback inverter on the rails vh and vl holds the node at VH or VL, about 40 mV either side of the input inverter's threshold. A restoring inverter gives full swing. DC data passes because the latch holds its state between transitions. Each receiver has its own bias generator, whose self-biased stacked replicas set VH and VL.

The data then passes a 16-stage deskew line with 63 binary-weighted switched loads, whose complementary outputs feed two sense-amplifier flip-flops. The rising-edge sampler on ck takes even bits and the one on ckb takes odd bits. The deserializer divides ck by four and delivers eight-bit words on ck1 at 1 GHz, q0 first. The clock buffer is a replica of the deskew line at code 32 followed by fan-out trees, so its delay tracks the line's mid-code delay.

Ports of the leaf blocks
------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Supply
   * - serializer
     - d0..d7 c1 c2 c4 q vddtx vss
     - vddtx
   * - tx_driver
     - in strong out vddtx vss
     - vddtx
   * - rx_frontend
     - pad out vh vl vdd vss
     - vdd
   * - rx_bias
     - vh vl vdd vss
     - vdd
   * - deskew_line
     - in k0..k5 out outb vdd vss
     - vdd
   * - sampler
     - d db ck q vdd vss
     - vdd
   * - deserializer
     - de do ck ckb rstb q0..q7 ck1 vdd vss
     - vdd
   * - clock_buffer
     - in ck ckb vdd vss
     - vdd

Interface timing
----------------

.. list-table::
   :header-rows: 1

   * - Signal
     - Requirement
   * - d0..d7
     - change once per c1 period, 50 ps after c1 rises, and are taken on the c1 falling edge
   * - c1, c2, c4
     - rising edges coincide, and c4q is c4 delayed by 62.5 ps
   * - k0..k5
     - static during traffic, k0 the least significant bit
   * - rstb
     - released 0 to 220 ps after a ck rising edge, and the divider starts on the next ck rising edge
   * - q0..q7
     - change together on ck1 falling, with 475 ps setup and 517 ps hold to ck1 rising at tt

Lane results
------------

From ``signoff run signoff/arcplate.toml`` on a clean clone (benches ``lane_4mm`` and ``lane_1mm``, transistor schematic). Each run sends 160 PRBS7 bits through the lane and compares 136 of them after a lead-in of at least 16 bits. The deskew code is fixed at 34 because a shorter run at tt with code 32 put the clock 6 ps late in the eye, and an LSB is 2.7 ps. The driver is strong.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - PRBS7 errors, 4 mm
     - 0 of 136
     - 0 of 136
     - 0 of 136
   * - PRBS7 errors, 1 mm
     - 0 of 136
     -
     -
   * - sampling margin, 4 mm
     - 0.433 UI
     - 0.409 UI
     - 0.439 UI
   * - sampling margin, 1 mm
     - 0.435 UI
     -
     -
   * - centre error, 4 mm (positive: clock late in the eye)
     - +0.58 ps
     - +0.81 ps
     - -1.06 ps
   * - sampler setup / hold at 10% push-out
     - 0.53 / 6.53 ps
     - -0.23 / 8.47 ps
     - 1.58 / 4.83 ps
   * - energy per bit, 4 mm, data lane and a sixteenth of the clock lane
     - 0.208 pJ
     - 0.166 pJ
     - 0.259 pJ
   * - of which transmit (vddtx) / receive (vdd)
     - 0.148 / 0.030 pJ
     - 0.118 / 0.025 pJ
     - 0.182 / 0.040 pJ
   * - whole clock lane, transmit / receive, per data bit
     - 0.281 / 0.204 pJ
     - 0.198 / 0.179 pJ
     - 0.361 / 0.236 pJ
   * - energy per bit, 1 mm
     - 0.124 pJ
     -
     -
   * - VH / VL excursion under traffic, 4 mm
     - 3.24 / 3.06 mV
     - 1.65 / 1.69 mV
     - 4.56 / 4.24 mV

The sampling margin is the smaller of setup and hold slack over every sampled bit at both samplers, with setup and hold from the bench's own sampler sweep at the same corner. The other sixteen lanes load each clock phase with 2 fF a lane and the spine with 250 fF.

.. image:: eye_4mm_tt.png

.. image:: eye_4mm_ss.png

Block results
-------------

Block figures come from the block benches in ``benches/blocks/``, run with ``python3 -m arcplate.deck benches/blocks/NAME.sp --corner C``.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss
     - ff
   * - serializer c4 to q, rise / fall (serializer)
     - 34.0 / 33.7 ps
     - 44.3 / 43.8 ps
     - 27.6 / 27.4 ps
   * - forwarded-clock duty error (serializer)
     - 0.15 ps
     - 0.99 ps
     - -0.20 ps
   * - driver resistance strong, up / down (tx_driver)
     - 40.0 / 40.0 Ω
     - 59.4 / 55.1 Ω
     - 28.8 / 30.3 Ω
   * - driver resistance weak, up / down (tx_driver)
     - 80.0 / 80.0 Ω
     - 118.9 / 110.2 Ω
     - 57.7 / 60.5 Ω
   * - far-pad 20 to 80% time, rise / fall, lumped 4 mm load (tx_driver)
     - 29.8 / 28.5 ps
     - 64.7 / 55.1 ps
     - 18.1 / 18.3 ps
   * - coupling ratio α (rx_frontend)
     - 0.220
     - 0.220
     - 0.218
   * - VH - Vm / Vm - VL (rx_frontend)
     - 37.9 / 38.8 mV
     - 42.8 / 42.7 mV
     - 39.4 / 41.3 mV
   * - pad to out delay, rise / fall (rx_frontend)
     - 13.0 / 12.8 ps
     - 19.3 / 20.2 ps
     - 9.6 / 8.7 ps
   * - VH / VL excursion under PRBS7 (rx_frontend)
     - 2.4 / 2.4 mV
     - 1.6 / 1.5 mV
     - 2.3 / 2.4 mV
   * - receiver and bias power (rx_frontend)
     - 90 µW
     - 68 µW
     - 145 µW
   * - deskew delay at codes 0 / 32 / 63 (deskew_line)
     - 264.5 / 347.2 / 434.4 ps
     - 362.8 / 464.3 / 569.6 ps
     - 204.1 / 272.1 / 345.0 ps
   * - deskew range (deskew_line)
     - 1.36 UI
     - 1.65 UI
     - 1.13 UI
   * - deskew largest step, backward steps (deskew_line)
     - 3.14 ps, 0
     - 3.83 ps, 0
     - 2.62 ps, 0
   * - deskew PRBS7 jitter at codes 0 / 32 / 63 (deskew_line)
     - 0.38 / 0.58 / 1.68 ps
     - 0.53 / 1.56 / 10.18 ps
     - 0.24 / 0.28 / 0.70 ps
   * - clock buffer delay, match to deskew code 32 (clock_buffer)
     - 347.6 ps, +0.6 ps
     - 461.8 ps, -1.7 ps
     - 274.5 ps, +2.2 ps
   * - clock buffer duty cycle, power (clock_buffer)
     - 49.55%, 1.54 mW
     - 49.10%, 1.24 mW
     - 49.78%, 1.92 mW
   * - sampler clock to q, q rise / fall (sampler)
     - 18.8 / 29.5 ps
     - 24.2 / 38.5 ps
     - 15.2 / 23.9 ps
   * - sampler aperture at 10% push-out (sampler)
     - 5.1 ps
     - 6.2 ps
     - 4.7 ps
   * - deserializer ck to ck1 (deserializer)
     - 73.5 ps
     - 96.9 ps
     - 59.3 ps
   * - deserializer power with PRBS7 (deserializer)
     - 31.0 µW
     - 27.6 µW
     - 37.1 µW

The deskew line's block bench also serves as the signoff bench ``deskew``. The span at ff is short of the 1.4 UI that training needs to accept lanes skewed by 0.25 UI, and the jitter at ss code 63 exceeds the 2 ps of the timing budget. Both are open items in ``signoff/pending``.

Receiver hold budget
--------------------

The hold level h must cover, at once, the threshold offset, a glitch from both neighbours switching against the held state, the VH shift under the receiver's own traffic and the threshold shift from a 30 mV supply step. At tt these are 8 mV (worst of 64 DC mismatch samples with 16-fin devices), 15 mV (12% of a 0.55 V pad swing at α = 0.22), 5 mV (the budget, against 2.4 mV measured) and 2 mV (measured), 30 mV in all against h = 38 mV. The node capacitor and the bias decoupling are split between vdd and vss, so that the held node follows the threshold through a supply step. A 1010 transition couples about 121 mV into the node, against h plus offset of 46 mV. The mismatch figures come from a DC sweep of 64 fixed seeds run during design. The rx_mismatch and rx_supply benches that will sign these off are not built yet.

Channel
-------

The traces are RLGC ladders of 0.2 mm sections with L = 0.45 nH/mm and C = 180 fF/mm, skin-effect and dielectric branches, and 18 fF/mm of mutual capacitance to each neighbour. ``channel/plot_loss.py`` makes the loss plot from an ngspice .ac run of the ladders.

.. image:: channel_loss.png

.. list-table::
   :header-rows: 1

   * - Trace
     - |S21| at 4 GHz
     - DC resistance
     - far-end crosstalk on a held victim
   * - 1 mm
     - 1.000 dB
     - 9.80 Ω/mm
     - 3.96% of the neighbours' swing
   * - 4 mm
     - 3.000 dB
     - 7.76 Ω/mm
     - 10.11% of the neighbours' swing

The crosstalk figures are from ``tests/test_channel.py`` with both neighbours driven through 40 Ω with 25 ps edges and 120 fF pads at every end.
