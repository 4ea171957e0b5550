arcplate datasheet
==================

arcplate is the data slice of a die-to-die PHY on a silicon interposer. It carries 16 single-ended data lanes and a spare at 8 Gb/s, with a forwarded half-rate clock at 4 GHz. Each lane is AC-coupled into a capacitively coupled latching receiver, so the transmit die (vddtx) and the receive die (vdd) keep separate supplies. The circuits are ASAP7 low-threshold FinFETs at 0.70 V ±5%, from 0 to 105 °C.

Every figure of the lane comes from ngspice on the transistor schematic, with estimated junction areas and wire loads of 0.15 fF a net, or from the link model. The lane has no layout on this kit, so no lane figure is from an extracted netlist. The logic's timing figures come from its routed layout on extracted parasitics. Each table names the bench or run that made its figures, and the table of specification rows at the end gives every row at every corner.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Devices
     - vdd and vddtx
     - Temperature
     - Ideal passives (cscale, rscale)
   * - tt
     - typical
     - 0.70 V
     - 25 °C
     - 1.00, 1.00
   * - ss
     - slow
     - 0.665 V
     - 105 °C
     - 1.15, 1.15
   * - ff
     - fast
     - 0.735 V
     - 0 °C
     - 0.85, 0.85

The slow corner takes the high passive values and the fast corner the low ones. The largest deskew step and the slowest receiver are therefore found at ss, and the smallest deskew span and the fastest hold paths at ff. The kit's LVT devices are slower hot than cold at these supplies, so ss is hot and ff is cold.

Operation
---------

Words of eight bits enter the serializer at 1 GHz. Three levels of 2:1 latch multiplexers, clocked at 1, 2 and 4 GHz, send d0 first. The last level selects on the level of c4, so the serial stream changes on both c4 edges. The transmit driver is a non-inverting inverter chain whose output stage is split in two halves, and ``strong`` enables the second half.

The forwarded clock leaves through a copy of the serializer's half-rate stage fed with 1 and 0 and clocked by c4q, half a UI after c4. It crosses an identical driver, trace and receiver, so the clock edges arrive in the middle of the data eyes when the deskew line sits at its middle code. While ckhold is high, an inverter takes the input that carries the 1 low, so the clock line rests at 0, as a data line sending zeros does, while the clock receiver calibrates. The clock receiver has a trim and calibration input of its own (ct0..ct4 and ccal on the lane).

At the receive die, a 5 fF coupling capacitor feeds the receiver node. An input inverter senses the node, and a feedback inverter on the rails vh and vl holds it at VH or VL, about 29 mV either side of the input inverter's threshold. A restoring inverter gives full swing. DC data passes because the latch holds its state between transitions. Each receiver has its own bias generator, which sets VH and VL by resistive taps about a replica of the input inverter's threshold.

The data then passes a deskew line of 38 inverting stages with a 7-bit code (k0 to k6). Its true and complement outputs feed two sense-amplifier flip-flops. The rising-edge sampler on ck takes the even bits and the one on ckb the odd bits. The deserializer divides ck by four and delivers eight-bit words on ck1 at 1 GHz, q0 first. In the clock lane the receiver drives the clock buffer, whose replica of the deskew line at code 64 makes its delay track the line's mid-code delay. The buffer drives ck and ckb onto a 1 mm spine that serves all 17 lanes.

An AC-coupled receiver holds an arbitrary state after power-up until its first transition, and at ff its operating point can settle with the node at the threshold. Every bench therefore sends a preamble of at least 16 bits before its first counted bit. The lane benches start with both receivers at the untrimmed code 16 and step each to its own code 100 ps into the run, with cal, ccal and ckhold low, because a trimmed receiver has next to no offset, and an operating point found at its code can land on the latch's balance point with the chain behind it at mid-rail, where ngspice's gmin and source stepping fail. The dividers start from rstb, which must be released synchronously to ck, and words are searched only after rstb rises, because ck1 rises once during power-up while rstb is low.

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
     - pad out vh vl cal vdd vss
     - vdd
   * - rx_bias
     - vh vl t0..t4 vdd vss
     - vdd
   * - deskew_line
     - in k0..k6 out outb vdd vss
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
   * - k0..k6
     - static during traffic, k0 the least significant bit
   * - cal, t0..t4 (data receiver), ccal, ct0..ct4 (clock receiver)
     - static during traffic, t0 the least significant bit; cal high only while the pad sits at 0, and the code written at least 4 ns before cal falls
   * - ckhold
     - high only while the clock receiver calibrates, and the clock pad then rests at 0
   * - rstb
     - released 0 to 220 ps after a ck rising edge, and the divider starts on the next ck rising edge
   * - q0..q7
     - change together on ck1 falling, with 475 ps setup and 517 ps hold to ck1 rising at tt

The rstb window and the q0..q7 timing are from the deserializer block bench at tt (schematic). A code change reaches the switches within 60 ps, the time that the complement of k6 takes to settle on its 16 switch gates.

Latching receiver
-----------------

The series capacitor Cc (5 fF) couples the pad onto the receiver node. The node also carries 6.5 fF to vdd, 6.5 fF to vss and the gate of the 40n/40p input inverter, which gives a coupling ratio α of 0.20 at tt. A 6n/9p feedback inverter on the vh and vl rails holds the node, and a 2n/2p restoring inverter drives the 2n/2p input buffer of the deskew line. The node capacitors, the coupling capacitor and the bias decoupling scale with cscale.

The bias (rx_bias) holds a self-biased 40n/40p copy of the input inverter, which with the trim units that are on at code 16 carries the current of a 48n/48p copy and sets vm on the input inverter's threshold. Two resistive taps place VH at vm + 0.080 (vdd − vm) and VL at vm − 0.0875 vm, so the hold level h follows the supply. The VH and VL decoupling (250 fF on each side) is split between vdd and vss, so that both rails move with half of a supply step, as the threshold does.

The replica carries a 5-bit offset trim (t4 the most significant bit). Each unit is a vm-gated pair of fins behind a switch on its bit and a series resistor that sets its weight. The nmos units turn on with their bit and the pmos units turn off, so vm falls and the receiver's offset rises as the code rises, while the replica's current stays within 3%. Code 16 is the untrimmed receiver. The divider runs at all times, and rx_bias has no calibration input.

With cal high, a 2-fin switch holds the node at the tap of a resistor pair across VH and VL (20.28 kΩ over 19.72 kΩ, times rscale). The pair carries 1.5 µA of its own and none of the divider's current, so VH and VL stay where traffic finds them. The tap sits 0.7% of VH − VL below the middle, about half a trim step (0.41, 0.39 and 0.43 mV at tt, ss and ff). The output is high while the offset lies more than that below zero, so the first code that reads 0 is the code nearest the receiver's zero and not the one above it. The link model takes what calibration reads as zero from the code where the characterised receiver's output flips in calibration. With VH and VL apart the feedback inverter would latch the node against any hold weaker than about 3 kΩ, so cal also opens the feedback's source rails. A 64-fin nmos and a 96-fin pmos, ten times the feedback's fins, sit between the feedback and VL and VH, and in traffic they leave the feedback within a tenth of its strength. The cut is placed at the sources because a cut at the feedback's gates delayed the feedback and slowed a small rising step by 6 to 13 ps at ss.

As cal falls the node sits near the latch's balance point and would take nanoseconds to leave it. A one-shot (a 100 kΩ and 10 fF delay, an inverter and a NOR) makes a pulse of about 0.7 ns that pulls the node onto VL through a 1-fin switch. VL is the level that the quiet line's zeros leave, and the feedback holds the node there once its rails close. The calibration devices add about 0.08 fF to the node. A receiver with its bias holds 38 transistors, of which rx_frontend holds 18.

The offset is the receiver's switching threshold minus the middle of its own VH and VL, positive when the threshold sits above the middle. It is measured by a DC sweep of the node with every device of rx_frontend and rx_bias given delvtrand drawn with σ = 15 mV/√nfin, over 64 fixed seeds and both receivers (128 samples).

.. list-table:: Receiver figures at trim code 16 (rx_mismatch and rx_supply benches, schematic, clean-clone CI run of commit 1eca055)
   :header-rows: 1

   * - Corner
     - h, VH − Vm / Vm − VL (mV)
     - α
     - Offset σ (mV)
     - Static power, receiver and its bias (µW)
     - 80 mV step delay, worst of 64 seeds (ps)
     - Worst seed
     - Supply-step flips
   * - tt
     - 29.4 / 29.2
     - 0.197
     - 1.93
     - 311
     - 25.9
     - 3
     - 0
   * - ss
     - 27.3 / 28.5
     - 0.211
     - 1.93
     - 233
     - 40.0
     - 3
     - 0
   * - ff
     - 31.1 / 30.5
     - 0.177
     - 1.95
     - 492
     - 18.2
     - 3
     - 0

rx_mismatch drives the 80 mV step with the 4 mm far pad's own 20 to 80% edge times at its corner, taken from a run of the strong tx_driver on the coupled trace, and the specification's limit is 50 ps. The worst seed column names the receiver with the slowest step. The static power is read in a held one, with the next stage's input buffer on a separate supply. At tt it amounts to 39 fJ a bit for the data receiver, and a sixteenth of that for the clock receiver's share.

The link_model bench carries seed 3 on both receivers and their bias. It is the first seed in rx_mismatch's order whose two offsets are each at least one sigma at code 16, and its data receiver's offset is 3.6 sigma, the worst of the 64 seeds. lane_4mm and lane_1mm run at the seed that the model finds worst after calibration (see Lane testbench).

.. list-table:: Offsets at mismatch seed 3 (link_model, schematic blocks, clean-clone CI run of commit 1eca055)
   :header-rows: 1

   * - Corner
     - Data receiver at code 16 (mV)
     - Trim code from the logic, data receiver's offset there (mV)
     - Clock receiver at code 16 (mV)
     - Trim code from the logic, clock receiver's offset there (mV)
   * - tt
     - −6.98
     - 25, −0.04
     - +3.97
     - 11, −0.00
   * - ss
     - −6.32
     - 23, +0.01
     - +4.48
     - 11, −0.09
   * - ff
     - −7.21
     - 25, −0.27
     - +3.83
     - 11, −0.17

The trim's step at seed 3 is 0.79 mV at tt and ff and 0.91 mV at ss, over a range of −12.7 to +11.8 mV about code 16 at tt and −14.6 to +13.5 mV at ss (a bench run of ``arcplate.receiver.trim_offsets``, schematic). Each code holds for 8 ns in the characterisation's calibration run, as long as the logic holds it. At 4 ns vm had not settled at ss, and some receivers read one code late.

Hold budget
~~~~~~~~~~~

A held node must keep clear of the threshold by the worst offset of the 64 seeds, the far-end glitch of both neighbours switching against it, the VH or VL shift under the receiver's own traffic, and the threshold shift under a 30 mV supply step, all at once.

.. list-table:: Hold budget (mV, rx_mismatch and rx_supply in the clean-clone CI run of commit 1eca055)
   :header-rows: 1

   * - Corner
     - Smaller h
     - Worst offset
     - Glitch
     - VH/VL shift under traffic
     - Supply step
     - Left
   * - tt
     - 29.2
     - 7.0
     - 14.0
     - 1.9
     - under 1
     - 5.3
   * - ss
     - 27.3
     - 6.3
     - 14.2
     - 2.3
     - under 1
     - 3.5
   * - ff
     - 30.5
     - 7.2
     - 13.2
     - 1.3
     - under 1
     - 7.8

h and the worst offset are from rx_mismatch at code 16. The worst offset stays the untrimmed one, because every receiver holds its untrimmed offset from power-up until the first calibration. The glitch is the far-end crosstalk ratio of the 4 mm trace (10.1% of the neighbour swing) times α and the transmit supply. The shift under traffic is the largest VH or VL movement that rx_supply prints under 1010 traffic. The supply-step column is an estimate from an rx_supply run at ss with the neighbours held, where the node's closest approach to the threshold stayed at the static margin. It is taken as under 1 mV at tt and ff too. The column left takes the supply step as 1 mV. With the whole 5 mV that the receiver budget allows for the traffic shift, 0.8 mV would be left at ss.

rx_supply runs all of these together on the schematic. Its input inverters carry an 8 mV offset in the direction that narrows the held level, both neighbours switch against the held level as the supply steps, and the runs of eight ones and eight zeros follow a 1010 preamble. Four runs have the neighbour edges on the victim's bit boundaries and four have them in mid-bit. It counts no flip at any corner. The node's closest approach to the threshold, estimated with the threshold following half of the supply, is 9.8 mV at tt, 9.0 mV at ss and 12.7 mV at ff (clean-clone CI run of commit 1eca055).

Offset as duty-cycle error
~~~~~~~~~~~~~~~~~~~~~~~~~~

An offset δ makes rising edges travel h + δ and falling edges h − δ at the node, so each receiver adds a duty-cycle error of 2δ/s, where s is the node's slope at the threshold crossing. In the far-pad run of the strong driver on the 4 mm trace, s is 2.04 mV/ps falling and 2.26 mV/ps rising at ss, 3.04 and 3.27 mV/ps at tt, and 3.71 and 3.89 mV/ps at ff. At one sigma (1.96 mV) the error is 1.9 ps a receiver at ss. Both receivers are calibrated, so each keeps only the residual at its trim code, which is within half a step where the seed's steps are even. The clock receiver's residual reaches both samplers as a duty-cycle error of the forwarded clock, and the duty_error_ps that lane_4mm prints follows it by about 2 ps per mV at ss (lane_4mm runs at ss at the worst seeds, schematic). A data receiver one trim step off (0.91 mV at seed 3, 0.8 ps) and a clock receiver one step off (1.8 ps) give 2.6 ps at ss, against the timing budget's 6 ps.

Calibration-exit testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``rx_calibration`` bench (``benches/rx_calibration.py``) takes the data receiver and its bias at mismatch seeds 3 and 61 through calibration and out into data, with the devices drawn as in rx_mismatch. The pad is driven through 50 Ω and 120 fF with the 4 mm far pad's own 20 to 80% edge times at the corner, and sits at 0 while cal is high, as the quiet transmit die leaves it. cal, t0..t4 enter through 1 kΩ with 20 ps edges, and the output drives a 2n/2p inverter, as the deskew line's input buffer loads it. The trim steps through codes 0 to 31, each held 8 ns, and the output is read at the end of each hold. The code that the logic's rule takes from one sampler (the number of codes that read 1, at most 31) is written with cal still high, and cal falls 4 ns later. The line then sends 8 zeros and 48 bits of PRBS7, and the output is compared with them bit by bit from the first bit, 112 bits over both seeds. The offset at the written code comes from a trim-offset run of the same seed, as a residual in mV and in the trim's mean step from code 0 to 31.

Two project rows read the bench. rx_calibration_exit counts the output bits that differ from the line (at most 0), so a receiver that leaves calibration stuck, or at its balance point, fails it. rx_calibration_residual holds the larger residual of the two seeds within one mean step. The bench also prints mismatches_after_fall (the bits in error from the line's first falling edge on), node_above_vl_mv (the node against VL as the bits start) and the CPU time of each run, 27.1 to 29.1 CPU seconds a corner in all.

.. list-table:: Calibration exit (rx_calibration bench, schematic, clean-clone CI run of commit 1eca055)
   :header-rows: 1

   * - Corner
     - Seed 3: code, residual (mV)
     - Seed 61: code, residual (mV)
     - Worst residual (mean steps, at most 1.0)
     - Mismatched bits of 112 (0)
   * - tt
     - 25, −0.041
     - 16, +0.763
     - **1.058**
     - 0
   * - ss
     - 23, +0.012
     - 15, −0.092
     - 0.110
     - 0
   * - ff
     - 25, −0.266
     - 16, +0.454
     - 0.626
     - 0

A residual in mean steps can exceed half a step where the seed's own step at its code is wider than the mean, because the trim's units do not match. At tt seed 61 is left 1.058 steps off, so rx_calibration_residual is unmet and on the pending list.

Deskew line
-----------

The deskew line is a chain of 38 inverting stages between an input buffer and the true and complement output stage. Of these, 32 carry switched loads and 6 are plain buffers. The 7-bit code gives 127 steps. Each code bit from bit 2 upwards owns a block of equal loaded stages, with two blocks of 8 for bit 6, one block of 8 for bit 5, 4 stages for bit 4, 2 for bit 3 and 1 for bit 2. Bits 1 and 0 share the last loaded stage. A plain buffer closes every block, so the slew that enters a block never depends on another bit and the delay is the sum of the bit weights. The two bit-6 blocks start on opposite edges, which cancels most of their rise/fall skew.

A loaded stage is a 4n/5p inverter whose output drives a capacitor through a transmission gate. The gate's nmos takes the code bit and its pmos the complement, which a 2n/2p inverter makes for each bit. When a bit is off, its capacitor floats behind the open switch. The switches carry about 2.5 fins a femtofarad, because the capacitor's own RC tail through the switch sets the pattern jitter. The first stage of a block takes a larger capacitor, because its sharp input makes it lighter than the stages behind it. Bits 2 to 0 sit on the last loaded stages, which lets the deskew testbench change them while an edge is still in the early stages.

The output stage takes outb through two inverters and out through an always-on transmission gate and one inverter. A 1-fin cross-coupled pair aligns the crossings, and 3-fin inverters drive the 1.2 fF of the two samplers. The line holds 170 transistors.

.. list-table:: Stages and loads
   :header-rows: 1

   * - Stage
     - Inverter (n/p fins)
     - Load capacitor (fF, times cscale)
     - Switch (fins, n and p)
   * - first stage of each block of bits 3 to 6
     - 4/5
     - 2.57
     - 6
   * - other stages of bits 3 to 6
     - 4/5
     - 1.97
     - 5
   * - bit 2
     - 4/5
     - 3.00
     - 6
   * - last stage, bit 1 and bit 0
     - 4/5
     - 1.12 and 0.375
     - 3 and 2
   * - block buffers
     - 4/5
     - none
     -

.. list-table:: Deskew line figures (deskew bench in the signoff run, schematic; steps of the mean of rise and fall)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - range (UI)
     - 2.067
     - 3.189
     - 1.402
   * - LSB (ps)
     - 2.03
     - 3.14
     - 1.38
   * - largest step, smallest step, mean of rise and fall (ps)
     - 2.43, 1.17
     - 3.52, 2.21
     - 1.89, 0.44
   * - backward steps, mean of rise and fall
     - 0
     - 0
     - 0
   * - PRBS7 jitter at codes 0 / 64 / 127 (ps)
     - 0.17 / 0.20 / 1.20
     - 0.65 / 1.21 / 2.44
     - 0.30 / 0.40 / 1.79
   * - delay at codes 0 / 64 / 127 (ps)
     - 223.1 / 353.1 / 481.5
     - 300.5 / 501.3 / 699.1
     - 176.4 / 264.4 / 351.6
   * - bit weights 0 to 6 (ps)
     - 2.12, 4.16, 8.16, 16.05, 32.30, 64.86, 129.94
     - 3.15, 6.29, 12.51, 24.67, 49.90, 100.22, 200.76
     - 1.54, 2.94, 5.62, 10.88, 21.85, 43.82, 88.09

The step rows and the backward steps are of the mean of the rising and falling delay of each code, which is what the bench judges. The locked deskew_step and deskew_monotonic rows ask for each edge alone, and on the rising edge alone the line steps back at ff, so deskew_monotonic is unmet there (pending deskew_per_edge). The per-edge figures here come from two runs outside the signoff run, on the schematic of commit 920287d. The first is the deskew bench's own sweep at tt, ss and ff, with its rising and falling delays read apart. The second, at tt and ff only, is the same sweep with both samplers' cells as the load in place of 1.2 fF each, a 0.5 ps time step, and each edge timed to out's own vdd/2 crossing in place of out crossing outb. At ff the rising edge steps back at the carries into bit 3, 11 of the 15 in the first run, by up to 0.54 ps (code 71 to 72, and 0.31 ps from 7 to 8), and all 15 in the second, by up to 0.75 ps (31 to 32). There bit 3 weighs 10.8 ps on the rising edge, and bits 0 to 2 together 10.9 ps, while the mean of rise and fall still rises by at least 0.44 ps. At tt the rising edge is nearly flat at the same carries: no step falls, but the smallest rises by 0.37 ps in the first run and by 0.07 ps in the second, where 9 of the 127 rising steps are under 0.2 ps. At ss neither edge steps back in the first run, and the largest step of either edge alone is 3.78 ps, on the rising edge, within deskew_step's 4 ps. The falling edge rises by at least 0.91 ps a step at every corner in both runs.

The specification asks for at least 0.5 UI in monotonic steps of at most 4 ps. The span at ff meets the training goal of 1.4 UI by 0.26 ps, so any change to the loads must be checked against it. The bench fails when the pattern jitter passes the timing budget's 3 ps. The pattern jitter is the peak-to-peak delay of the PRBS7 crossings, rising and falling edges together, so it includes the line's rise/fall skew. A bit weight is the delay at a code with that bit alone set, less the delay at code 0. The sum of the weights matches the measured span within 0.3% at every corner.

Span and code width
~~~~~~~~~~~~~~~~~~~

Training must accept every good lane within the static lane-to-lane skew of the design. The skew is estimated from the parts below.

.. list-table:: Static lane-to-lane skew (estimate)
   :header-rows: 1

   * - Part
     - Basis
     - Skew (ps)
   * - clock spine
     - 1 mm of upper metal, 2 µm wide at 0.2 Ω/sq (100 Ω), with 250 fF of wire and 32 fF of clock pins. Driven from one end, the far end lags by about 0.5 RC (Elmore). Driven at its centre, as in the lane testbench, each half lags by 3.5 ps.
     - 0 to 14
   * - interposer traces
     - lengths matched within 0.2 mm at 9.0 ps/mm (√(LC) with 0.45 nH/mm and 180 fF/mm)
     - ±1.8
   * - transmit serializer stage and driver
     - 3σ of the serializer's last stage and the driver chain
     - ±3
   * - receiver
     - 3σ of the edge shift from the threshold offset (σ 2 mV at 1.5 mV/ps)
     - ±4
   * - deskew line
     - 3σ over 38 stages, each 2.2% of its delay for σVt = 15 mV/√nfin, at ss
     - ±5

The spine and the traces add linearly and the random parts in root-sum-square, which gives 14 + 1.8 + 7 = 23 ps. The design takes ±25 ps.

The passing window at ff is taken as the unit interval less the timing budget at the slow corner. From 125 ps this removes 12 ps of ISI and regeneration spread, 7 ps of data crosstalk, 7 ps of clock duty error and crosstalk, 3 ps of deskew jitter, 6 ps of receiver offsets, 3 ps of placement and 12 ps of sampler aperture, which leaves 75 ps. The span needed at ff is the window plus twice the skew plus one failing code on each side, 75 + 2 × 25 + 2 × 1.4 = 128 ps or 1.02 UI. A fast-corner eye that keeps more of the unit interval (the sampler's aperture alone is 4.7 ps at ff) needs up to about 173 ps, 1.38 UI, which the training goal of 1.4 UI covers.

The steps must stay at most 4 ps at ss. With 0.8 ps kept for step errors, the LSB is at most 3.2 ps at ss. At the 2.6 spread of delay per unit load from ff to ss that the first line showed, this is 1.23 ps at ff, and 128 ps needs 104 steps, a code of 7 bits. The 1.4 UI goal at that spread needs 142 steps (8 bits), or 7 bits if the spread is at most 2.32. The line has a spread of 2.27 (LSB 3.14 ps at ss against 1.38 ps at ff), because its switches are wide for their load, and 7 bits reach 1.40 UI at ff.

A stage settles within a unit interval at ss when it takes at most about 22 ps at the top code. At code 0 a stage takes about 7.9 ps at ss, which leaves about 14 ps for the load, so the 399 ps span at ss needs 29 or more loaded stages. The binary blocks give 32 loaded stages of about 12.5 ps each, or about 20 ps a stage at the top code.

Deskew testbench
~~~~~~~~~~~~~~~~

The ``deskew`` bench (``benches/deskew.py``) drives the line from a 2n/2p inverter, the receiver's restoring inverter, through 1 kΩ with 20 ps edges, loads out and outb with 1.2 fF each (two samplers) and drives each code bit through 1 kΩ. It splits the sweep over three ngspice runs in parallel, each in its own folder and on one thread. A run holds groups of eight codes that share their upper four bits. A group sends a rising and a falling edge 125 ps apart for each code, a pair every 375 ps, and changes the three low bits between pairs, after the previous pair has left the output and at least 150 ps before the next one reaches it. The bench checks both margins on the measured crossings. Each run then sends the last code of its last group once more on its own, and the two delays must agree within 0.2 ps. Finally each run sends 34 bits of PRBS7 from the all-ones seed, which contains the runs of seven ones and six zeros, at code 0, 64 or 127.

The delay of a code is the mean of its rising and falling delays, from the line input crossing vdd/2 to out crossing outb. Any missing, extra or out-of-order crossing fails the run, as does an ngspice error or a run that stops early. The maximum time step is 2.5 ps, because the kit's devices give ngspice no truncation-error control. Against a 2 ps step this moves the delays by under 1 ps and the steps by under 0.05 ps. The bench prints range_ui, max_step_ps and backward_steps for the rows, and jitter_ps, lsb_ps, delay_ps_code0, weight_ps_bit0 to weight_ps_bit6 and its own CPU and wall time.

The block deck ``benches/blocks/deskew_line.sp`` measures the delay at code 0 and the weight of each bit in eight short runs. Its weights agree with the deskew bench within 0.5%.

Clock buffer
------------

The clock buffer holds an input buffer and a replica of the deskew line at code 64, followed by the true and complement split of the deskew line, two fan-out trees of four inverters into about 284 fF a phase, and cross-coupled phase locks ahead of the last two stages. The replica has 13 loaded stages with their switches held on and 19 stages with them held off, and two block buffers. The line at code 64 has 16 loaded stages with the switches on and 22 stages without load or with the switches off. The stages the replica leaves out make room for the fan-out trees. Because the spine load on the trees grows with cscale while the left-out stages do not, the replica keeps fewer loaded and more unloaded stages than a plain copy would, and the first stage of its second block takes 3.05 fF. The buffer holds 170 transistors.

.. list-table:: Clock buffer against the deskew line at code 64 (clock_buffer block bench, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - clock buffer delay (ps)
     - 351.8
     - 498.0
     - 264.2
   * - deskew line delay at code 64 (ps)
     - 351.8
     - 499.5
     - 263.0
   * - mismatch, clock minus data (ps)
     - 0.0
     - −1.5
     - +1.2
   * - ck/ckb skew at rising and falling ck (ps)
     - −0.5, −0.1
     - +1.0, −1.8
     - −0.7, +0.2
   * - duty-cycle error (ps)
     - −0.8
     - −0.1
     - −1.0
   * - power (mW)
     - 1.55
     - 1.50
     - 1.58

The block bench drives the buffer and a deskew line at code 64 from identical inverters, and loads each phase with 34 fF of sampler and divider clock pins and a lumped 250 fF spine.

Other blocks
------------

.. list-table:: Block figures (block benches in ``benches/blocks/``, schematic)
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
     - −0.20 ps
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
   * - sampler clock to q, q rise / fall (sampler)
     - 18.8 / 29.5 ps
     - 25.3 / 39.9 ps
     - 14.6 / 23.1 ps
   * - sampler aperture at 10% push-out (sampler)
     - 5.1 ps
     - 6.1 ps
     - 4.8 ps
   * - deserializer ck to ck1 (deserializer)
     - 73.5 ps
     - 98.3 ps
     - 58.6 ps
   * - deserializer power with PRBS7 (deserializer)
     - 31.0 µW
     - 28.0 µW
     - 36.6 µW

The block benches run with ``python3 -m arcplate.deck benches/blocks/NAME.sp --corner C``. The serializer and driver benches hold no scaled passive, so their figures stand at the present corners. The sampler and deserializer figures at ss and ff were run again at the present corners; the deserializer's reset check releases rstb at both ends of its window and gives the same divider phase at both corners.

Lane testbench
--------------

The lane benches ``lane_4mm`` and ``lane_1mm`` (``benches/lane.py``) run one data lane and the clock lane in transistors, from the serializer to the deserializer, through the project's coupled trace models. Clocks, words, code bits and rstb enter through 1 kΩ with 20 ps edges, and the driver is strong. Both first run the link model's characterisation at their own corner and on their own trace, which includes the sampler's setup and hold at 10% clock-to-q push-out (worst of both data edges) and both receivers' offsets at the lane's mismatch seed. Both make a short transmit-only run of the serializer, driver and both traces, which gives the neighbours' phase, the data pad's phase, the serializer's latency in whole bits (7 at every corner) and the clock's parity (which of ck and ckb takes the even data slots). The model takes the last three from it, so that it sees the same bits on the same samplers as the transistors.

lane_4mm and lane_1mm run at the mismatch seed that leaves the least margin once both receivers are calibrated. A cheap measure of every seed comes first (``receiver.seed_tables``). For all 64 seeds of rx_mismatch and both receivers, one sweep of the node at code 16 gives the threshold, and one DC sweep of the trim code in whole steps gives the offset at every code. Calibration holds the node on the hold's tap between VH and VL, which carries none of the divider's current, so the held level is the tap's share of VH − VL above VL (0.493, from Rmidh and Rmidl). A held receiver in the same sweep had lain within 2.5 µV of the tap at tt and 40 µV at ss over the 64 seeds, but its opened feedback rails float in a DC sweep, and it lost its operating point at ff. A receiver whose threshold lies within 50 µV of a crossing is counted at whichever of the two codes leaves the model less margin, and the bench prints how many did (selection_receivers_at_either_code). The offsets agree with a seed's own trim run within 0.0005 mV (63 seeds at ss). The bench applies the logic's calibration rule to both receivers of every seed and ranks the seeds by the model's margin at its own centre code, on the lane's PRBS7 with both receivers at the offsets that the rule leaves. The lane runs at the seed of least margin. The bench prints the chosen seed and the runner-up with their untrimmed offsets, predicted trim codes, residuals and model margins, the largest residual of each receiver over all seeds and its seed, and selection_cpu_s. ``--mismatch-seed N`` runs seed N instead.

Each receiver runs from the start at the code that the logic's rule gives on its characterised table, and the bench fails when the training logic finds another code for the data receiver or for the calibrated clock receiver. The bench prints each receiver's trim code (trim_code_data, trim_code_clock), the residual there in mV and in the trim's mean step (residual_data_mv, residual_data_steps and those of the clock), each receiver's least trim step (trim_least_step_data_mv, trim_least_step_clock_mv), clock_trim_from_logic, and duty_error_ps, the mean time from a ck rise to the next ckb rise less half a clock period over the compared bits. A trim table whose step turns back by less than half the mean step is taken as it is, as calibration takes it, because a seed's middle step can close up or turn back a little. A table that turns back further, is reversed or has its ends swapped fails.

``--clock-trim untrimmed`` holds the clock receiver at code 16 instead of its calibrated code, for runs outside CI.

lane_4mm carries the skew that training must accept at the edge of its budget: at ss the serializer's clocks and words start 25 ps after c4q, so the data reach the samplers 25 ps late, and at ff 25 ps early. The bench prints skew_ps. CI runs these two signs, and the other sign at ss is a run outside CI under Lane figures.

The 1 mm clock spine is a distributed RC line driven at its centre. Each half has 8 sections of 6.25 Ω and 17.6 fF (50 Ω and 125 fF of upper metal, with 2 fF of clock pins for each of the other lanes), both scaled with the corner, and the lane sits at the far end of one half. Each of q0..q7 carries the D pin of a DFFHQNx1 from the kit's typical Liberty (0.59 fF) and ck1 a clock buffer (0.85 fF), each with the wire load {wire}, as the rx_gearbox input load.

The neighbours of the data and clock traces are 40 Ω sources with 25 ps edges and 120 fF pads. Every neighbour is a data lane, so all four switch on the victim's own near-pad edges, and the clock trace's neighbours switch half a UI before the clock's edges, as in the bus. The delay that puts them there comes from the transmit-only run and is printed as neighbour_delay_ps. A near pad first steps to about 0.56 of the swing and reaches the rail only when the reflection returns, so each edge is timed halfway up its first step (28% of the swing rising, 72% falling). The victim's mid-swing crossing lies on that shelf, where a neighbour's edge beside it moves the crossing by tens of picoseconds, so no pad edge is timed there. The transmit-only run times the victim's serializer output at mid-rail instead, and neighbour_lag_ps is the time from that crossing to a neighbour's crossing halfway up its first step, less the characterised driver delay, which is where the model puts the victim's edge. The characterisation times the driver delay and the start of each crosstalk record at the same first-step levels, so the lag is one edge timed two ways. A lag beyond 40 ps fails the bench rather than being wrapped into a UI.

The neighbour data are chosen from two kinds of candidate: the victim's PRBS7 advanced by a shift of 53 to 74 bits, the shifts that stay outside the latency search of −12 to 40 bits at any latency in it, and 256 records of random data, as mission data brings (``numpy.random.default_rng(N).integers(0, 2, 8192)`` for ndata1, ndata2, nclock1 and nclock2 in that order, N from 1 to 256, held low before the neighbours start). With 256 records every compared bit meets all 16 two-bit patterns of a neighbour pair with a chance of a gap of about 1e-4. At the trained code the model runs every data-pair candidate against every clock-pair candidate over the bits that the transistor lane will compare (547,600 pairings, about 3 CPU seconds with the runner-up), and the bench sends the pairing with the least margin. It prints the sources of both pairs (shifts or a record's seed), the model's margin there, at the runner-up and at the former fixed shifts (54, 66, 60 and 72), and the model's worst bit. ``--neighbours random:N`` sends record N on all four neighbours instead, and ``--skew-ps`` sets another skew, which ``make mission-data`` uses for the runs outside CI under Lane figures.

The lane itself runs in one ngspice session with the KLU solver. lane_4mm starts at code 64 with the neighbours held low and stops after two calibration words. It takes the clock position in the eye from every transition in those words and sets the model's clock-to-data offset to give the same figure, on a model whose neighbours are also still. The training logic then runs in the logic bench's harness on the calibrated model of all 17 lanes, with the transistor lane as physical lane 1 on its own offsets and with the calibrated offset as its own skew, lane 5 stuck at 0 and the other lanes skewed within ±25 ps on the shared clock as characterised. The bench searches the neighbours' shifts on the calibrated model at the code that the logic found for lane 1, over exactly the words that the lane will compare (their span from ck and ck1 in the calibration record), sets that code, sends the neighbour sources their new waveforms (an ngspice alter of each PWL source, checked afterwards against the recorded source voltages) and resumes from where it stopped, so one operating point and one set of leading bits serve both parts. The neighbours start a slot after the pause, about 4 UI before the first compared bit reaches the samplers. lane_1mm trains the same way on the uncalibrated model of the 1 mm trace before its run and sends its searched neighbours from the start. Both print the code, training_word_clocks, the model's own centre code for comparison and centre_error_ps, the distance from the applied code to the transistor eye centre (half the worst setup slack less the worst hold slack), which the project row centre_error holds within ±3 ps at every corner. The bench runs long enough for at least 16 words (128 bits) after the leading bits and compares every whole word that arrives with the bits sent, 136 bits in lane_4mm and 144 in lane_1mm. The sampling margin is the smaller of setup and hold slack over every compared bit at both samplers. The margin window must hold exactly one sampling edge for each compared bit, and the sign of out − outb at each edge must match the compared bit sent. More mismatched signs than bit errors fail the bench, because they show a misplaced window. lane_4mm fails unless the searched and the compared bits are the same, and lane_1mm unless the compared bits lie inside the searched ones. On the compared bits lane_4mm prints model_setup_error_ps and model_hold_error_ps, the worst slack of the model with no offset fitted less the transistors', positive where the model is optimistic, which the project rows model_setup_4mm and model_hold_4mm hold within ±2 ps. It also prints clock_offset_fit_ps, the clock-to-data offset that calibration fits beyond the skew, positive when the transistor clock sits later, which clock_offset_fit_4mm holds within ±1 ps. The energy per bit is the data lane's vddtx and vdd energy plus one-sixteenth of the clock lane's, over as many UI as bits compared.

Link model
----------

The link model (``arcplate/model.py``) follows one data lane and the forwarded clock bit by bit. The pad voltage of a lane is the superposition of the far-pad step response of every transition that the serializer launches, a correction for a transition one UI after the previous one, and the crosstalk response of every rising and falling transition of its two neighbours, each from its own run, taken with the victim at the level that it sends in that slot. Every neighbour is a data lane, launched with the data, so the clock lane's neighbours switch half a UI before the clock, and later by clock_neighbour_launch_ps, which the lane benches set to their skew, because their data lanes and all four neighbours launch with it. The model moves the receiver node by α times each change of the pad, in steps of a 32nd of a UI. Between changes the node relaxes to VH or VL at a measured rate for each distance from its level. The latch flips where the node passes its threshold, set by the receiver's input-referred offset, and the output follows after t_d, taken from a table against the overdrive of that flip. The deskew line adds its delay at code 0 plus the weight of every set bit, and what the bits since the previous edge add over an edge after a long run. That addition is measured at codes 0, 64 and 127 after gaps of 1, 2 and 7 or more bits in each direction, and is taken linear in code and in gap between those points. Every slack is then taken as the transistor analysis takes it, with nothing subtracted for jitter. The line's delay at a code still comes from the bit weights, so that a line with every weight zero stays stuck, and at ss those fall 1.4 to 2.0 ps short of the gap run's own delay at code 127, against 0.1 to 0.2 ps at code 64. The clock is the same kind of lane launched half a UI later from the c4q edges, with its own receiver offset, and a rising receiver output reaches ck and a falling one ckb after the clock buffer's delays. The clock's parity sets which of ck and ckb takes the even data bits. The sampling margin is the smaller of the worst setup and worst hold slack at the two samplers, over every decision or over the sent bits of a window, as the lane benches compare them.

The model's own centre code is the code whose eye centre lies nearest the clock, inside a window of error-free codes that touches neither end of the code range. It is printed beside the code that the training logic finds on the model (see Logic). The lane benches set the clock's parity, the neighbours' lag and the skew from their own transmit-only run and bench settings. The calibrated model of lane_4mm also takes its clock-to-data offset from the calibration words. The model_agreement row compares the transistor margin with the model that has no offset fitted (model_margin_ui, agreement_pct), and the calibrated model's figures are printed beside it (model_fitted_margin_ui, agreement_fitted_pct). The error-rate figure is an estimate from Gaussian tails: each slack loses Q (7.94 at 1e-15) times a sigma that joins the node noise of both receivers, each through its node slope at that edge, with a random jitter, and then loses a supply jitter in full.

Every parameter is measured by ``arcplate/characterise.py`` at the bench's corner, two ngspice runs at a time: the last serializer stage, strong driver, pads and 4 mm trace with the receiver as load (serializer delays, far-pad step responses, each neighbour's rising and falling crosstalk with the victim held low and held high), the receiver driven with those far-pad edges (α, h, relaxation rates, threshold, t_d against overdrive), both receivers' offsets at seed 3, the deskew line behind the real rx_frontend and rx_bias, whose pad is driven at the channel's own edge rate (capped at 0.8 UI), at code 0 and with each bit alone (b + 1 codes) and in one run at codes 0, 64 and 127 with runs of 1, 2 and 7 equal bits, the sampler's setup and hold, the clock path with the spine as load, and an ngspice .noise run of the receiver holding a zero. The clock path runs 32 bits of 1010 into the spine as the lane has it (both halves of each phase, 2 fF of pins at the far end), and its figures are means over the cycles after the first eight, which hold the receiver's start-up. The receiver's step set reaches 1.3 times the transmit supply, so that its t_d table covers the overdrive of every flip that the model makes at the lane's seed (about 70 mV at most, with at least 1.2 times that in the table). The noise analysis uses the default solver, because KLU breaks it. The deskew line is characterised behind the receiver because the receiver drives it with edges of about 10 ps in the lane, against 4 to 5 ps from the two-inverter drive that it had before.

.. list-table:: Link model, link_model bench in the signoff run of the clean-clone CI run of commit 1eca055 (model from schematic block runs, 4 mm, seed 3, with the receivers' offsets under Latching receiver)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - α
     - 0.187
     - 0.197
     - 0.167
   * - h (mV)
     - 29.7
     - 28.4
     - 30.9
   * - τ_fb to VH / VL (ps)
     - 132 / 129
     - 172 / 293
     - 101 / 81
   * - driver delay, serializer output to halfway up the near pad's first step, rise / fall (ps)
     - 36.7 / 34.9
     - 48.8 / 46.3
     - 30.1 / 28.5
   * - far pad 20 to 80%, rise / fall (ps)
     - 38.4 / 37.1
     - 81.5 / 69.5
     - 23.8 / 24.0
   * - t_d table's overdrive, rise / fall (mV)
     - 19 to 82 / 11 to 84
     - 5 to 85 / 9 to 72
     - 3 to 76 / 9 to 81
   * - clock path ck / ckb from the pad (ps), duty-cycle error with no mismatch (ps)
     - 362.8 / 363.7, 0.90
     - 521.4 / 524.6, 3.20
     - 271.8 / 271.6, −0.24
   * - neighbour crosstalk peak, victim low / high (mV)
     - 33.3 / 33.4
     - 32.3 / 32.6
     - 34.5 / 34.5
   * - deskew gap spread at codes 0 / 64 / 127 (ps)
     - 0.07 / 0.26 / 0.29
     - 0.05 / 1.03 / 2.04
     - 0.10 / 0.29 / 0.19
   * - code that the training logic found for lane 1 on PRBS9, the model's own centre code (no skew)
     - 68, 68
     - 67, 67
     - 68, 68
   * - model margin at the trained code, about 1,000 PRBS7 bits (UI)
     - 0.432
     - 0.369
     - 0.449
   * - random-data eye at the trained code, ten records of 4,096 bits: margin (UI), centre error (ps)
     - 0.405, +0.48
     - 0.334, −0.64
     - 0.425, +0.51
   * - node noise (mV rms)
     - 0.425
     - 0.450
     - 0.431
   * - random jitter, 100 stages at an assumed 0.05 ps rms each (ps rms)
     - 0.50
     - 0.50
     - 0.50
   * - supply jitter, taken off every slack (ps)
     - 0.96
     - 3.06
     - 3.06
   * - margin at an estimated 1e-15 with ideal supplies (UI)
     - 0.371
     - 0.291
     - 0.392
   * - margin at an estimated 1e-15, ten records of 4,096 random bits on the victim and all four neighbours (UI)
     - 0.364
     - 0.267
     - 0.368
   * - characterisation CPU (s)
     - 134
     - 132
     - 132

The 1e-15 estimate rests on two assumptions, and neither is measured. The forwarded clock's source jitter reaches data and clock alike and cancels, which leaves the thermal jitter of the stages that the data or the clock passes alone after the shared c4. ``arcplate/jitter.py`` counts them in the lane netlists: the last serializer stage (3, once for the data and once for the clock), the driver (4, twice), the receiver from its node to its output (2, twice), the deskew line (41) and the clock buffer (41), 100 in all. Each stage is assumed to add 0.05 ps rms, a figure for a small inverter that has not been simulated on this kit, and the stages add as the root of their count. The supply jitter is the sampling margin that the lane lost to supply noise in the supply-noise study (Supply noise of the 4 mm lane), 0.0077 UI at tt and 0.0245 UI at ss, and ff takes the ss figure, because the study ran tt and ss only. It is bounded and follows the neighbours' data, so it is taken off every slack in full rather than added to the Gaussian sigma. link_model prints noise_mv_rms, the stage counts (rj_stages_*), rj_ps_per_stage, rj_ps_rms and supply_jitter_ps, and margin_1e15_ideal_supply_ui beside margin_1e15_ui. The 1e-15 figure takes random data on the victim and all four neighbours at the codes that the training logic found, the clock receiver's included, and at ss it is measured against the stretch goal of 0.20 UI. The gap spread is the largest difference between the delays after gaps of 1, 2 and 7 or more bits at a code. At ss the receiver relaxes to VL with a τ_fb of 293 ps, more than two UI, which slows the falling edges after long runs. The clock path's duty-cycle error is the settled one. Over its first eight cycles the receiver's start-up gives up to 38 ps at ss, which the model took as 19 ps until the start-up was dropped.

A 48-bit PRBS7 transistor run of the serializer's last stage, the strong driver, the 4 mm trace with both neighbours switching and the receiver was compared with the model's receiver output edges: every edge lies within 3 ps of the transistor edge at tt and within 6 ps at ss, the largest errors on edges that end a one-UI bit. That comparison was made before the model's crosstalk was moved 20 ps later to where its record starts (see Design failures, Crosstalk 20 ps early) and has not been made again. The lane benches' agreement rows and worst bits now stand in for it. ``make model-benchmark`` gave 1.00 million decided bits a second on one core for 17 lanes of PRBS7, on an otherwise idle machine. Earlier measurements on the shared machine with other simulations running gave 0.89 to 1.03 million.

.. image:: bathtub_ss.png

The bathtub is the link model's at ss at code 67 with the data receiver at trim code 23 and the clock receiver at code 11, the codes that the training logic found for lane 1 in the link_model run of the clean-clone CI run of commit 1eca055, over the same ten records of random data (``tools/plot_bathtub.py``, model estimate). Its margin there is 0.334 UI, and 0.267 UI at an estimated 1e-15.

Lane figures
------------

From the lane benches in the signoff run of the clean-clone CI run of commit 1eca055 (schematic, lane runs at a 3 ps maximum step), with the neighbours of the data and clock traces on the data that the model found worst among the legal shifts and 256 random records, switching with the victim's data. lane_4mm and lane_1mm run both receivers on the worst mismatch seed of their corner, each receiver at its calibrated code. lane_4mm carries +25 ps of skew at ss and −25 ps at ff. lane_4mm compares 136 bits and lane_1mm 144 bits, each at the deskew and trim codes that the training logic found on the model. These runs show that the lane carries data at each corner. They prove no low error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - lane_4mm tt
     - lane_4mm ss
     - lane_4mm ff
     - lane_1mm tt
   * - mismatch seed, runner-up and its model margin (UI)
     - 25, 46 (0.4298)
     - 5, 1 (0.3669)
     - 17, 31 (0.4425)
     - 25, 61 (0.4428)
   * - PRBS7 errors, bits compared
     - 0 of 136
     - 0 of 136
     - 0 of 136
     - 0 of 144
   * - sampling margin (UI)
     - 0.398
     - 0.331
     - 0.414
     - 0.425
   * - worst setup / hold slack (ps)
     - 51.8 / 49.7
     - 42.3 / 41.4
     - 54.3 / 51.8
     - 53.1 / 54.2
   * - skew (ps), deskew code from the training logic, the model's own centre code
     - 0, 67, 68
     - +25, 59, 60
     - −25, 85, 86
     - 0, 68, 69
   * - centre error at that code (ps)
     - +1.06
     - +0.46
     - +1.23
     - −0.55
   * - data receiver: untrimmed offset (mV), trim code from the logic, residual (mV, steps)
     - +0.99, 16, +0.99, +1.29
     - +0.77, 15, −0.36, −0.41
     - −2.10, 19, +0.28, +0.36
     - +0.99, 16, +0.99, +1.29
   * - clock receiver: untrimmed offset (mV), trim code, residual (mV, steps)
     - −1.25, 17, −0.47, −0.61
     - +2.49, 14, +0.16, +0.18
     - +0.51, 16, +0.51, +0.67
     - −1.25, 17, −0.47, −0.61
   * - duty-cycle error of ck and ckb (ps)
     - −1.23
     - +0.84
     - −1.32
     - −1.19
   * - neighbour data sent, data trace / clock trace (shifts or random record)
     - 60, 60 / 71, 71
     - 60, 60 / 69, 69
     - 53, 53 / 53, 53
     - 73, 73 / 73, 73
   * - model margin over the compared bits at the former fixed shifts, at the data sent, at the runner-up (UI)
     - 0.406, 0.392, 0.392
     - 0.371, 0.324, 0.324
     - 0.435, 0.417, 0.417
     - 0.439, 0.437, 0.437
   * - calibration at code 64: worst-slack centre, centre from every transition (ps)
     - 8.00, 7.40
     - −15.07, −14.96
     - 30.37, 30.11
     -
   * - clock-to-data offset fitted, fit beyond the skew (ps)
     - −1.59, **−1.59**
     - −25.11, −0.11
     - 23.93, **−1.07**
     -
   * - model's setup / hold error, no offset fitted (ps)
     - **+2.55** / **−2.30**
     - **+2.90** / −0.98
     - +0.25 / −0.70
     - +3.93 / +0.48
   * - model margin with no offset fitted (UI), agreement
     - 0.379, 4.6%
     - 0.323, 2.4%
     - 0.409, 1.4%
     - 0.437, 3.0%
   * - calibrated model's margin (UI), agreement
     - 0.392, 1.4%
     - 0.324, 2.1%
     - 0.417, 0.7%
     -
   * - neighbour delay, lag from the serializer output (ps)
     - 68.94, −0.04
     - 114.97, −0.75
     - 31.91, +0.31
     - 68.80, +0.52
   * - crosstalk jitter of the data and clock receivers, p-p (ps)
     - 10.5, 2.4
     - 19.3, 6.2
     - 7.7, 3.6
     - 1.8, 0.6
   * - sampler setup / hold (ps)
     - 0.55 / 6.55
     - −0.21 / 8.49
     - 1.57 / 4.94
     - 0.55 / 6.55
   * - energy, data lane with a sixteenth of the clock lane (pJ/bit)
     - 0.242
     - 0.190
     - 0.306
     - 0.155
   * - of which vddtx / vdd of the data lane (pJ/bit)
     - 0.153 / 0.057
     - 0.120 / 0.045
     - 0.185 / 0.083
     - 0.076 / 0.056
   * - clock lane vddtx / vdd, whole (pJ/bit)
     - 0.278 / 0.231
     - 0.197 / 0.217
     - 0.359 / 0.252
     - 0.144 / 0.230
   * - VH / VL excursion under traffic (mV)
     - 2.41 / 2.68
     - 2.42 / 2.26
     - 2.80 / 2.86
     - 2.52 / 2.48

Three project rows of the lane miss their limits in this run and are unmet, each on the pending list: model_setup_4mm at tt and ss (+2.55 and +2.90 ps against ±2 ps), model_hold_4mm at tt (−2.30 ps against ±2 ps) and clock_offset_fit_4mm at tt and ff (−1.59 and −1.07 ps against ±1 ps). At tt training set code 67, one code below the 68 of the clean-clone CI run of commit 9f136a7, and the neighbour search picked other data there. That run gave −0.22 and −1.29 ps on the two model rows. Every other row of the lane is met at every corner. The model with no offset fitted is held within 20% of the transistors by model_agreement. lane_1mm's centre error is printed for reference, and its row is the 4 mm lane's.

The runs below were made outside CI with the settings of ``make mission-data`` (schematic, lane_4mm at ss, 136 compared bits, 0 errors in each). Each runs at the worst mismatch seed of ss, seed 5 (data receiver at trim code 15, clock receiver at 14), except the last, which runs seed 22, whose data receiver has a middle trim step 2.2 mean steps wide at ss and is left the largest residual of the 64 at ff. The first three send one random record on all four neighbours, and the fourth runs the other sign of the skew, which CI runs at ff only. The last two were run on commit 1eca055. The first three were run on commit 9f136a7, whose logic bench drew the decisions inside a sampler's aperture at random, and the training logic of commit 1eca055 sets the same code (59) on their models, so they stand for it.

.. list-table::
   :header-rows: 1

   * - lane_4mm at ss
     - margin (UI)
     - setup / hold (ps)
     - code
     - centre error (ps)
     - agreement
   * - random record, seed 1
     - 0.378
     - 50.1 / 47.2
     - 59
     - +1.42
     - 10.0%
   * - random record, seed 7
     - 0.350
     - 43.8 / 48.7
     - 59
     - −2.48
     - 3.2%
   * - random record, seed 2026
     - 0.364
     - 45.5 / 46.2
     - 59
     - −0.34
     - 0.6%
   * - −25 ps of skew, the model's worst neighbours (shifts 60, 60, clock trace's neighbours random record 225)
     - 0.330
     - 41.3 / 44.0
     - 75
     - −1.33
     - 5.4%
   * - mismatch seed 22, the model's worst neighbours (shifts 72, 72, clock trace's neighbours random record 53)
     - 0.332
     - 41.5 / 46.6
     - 59
     - −2.56
     - 1.5%

Seeds 7 and 2026 are the seeds of the review of the worst-neighbour slice. Every run holds 0.30 UI and a centre error within 3 ps. With the clock receiver untrimmed (commit ee21d93, seed 3) seed 7 had left −3.14 ps, and the eye's centre moved by 4.9 ps from record to record. The records above put it between −2.48 and +1.42 ps of code 59, a spread of 3.9 ps. The −25 ps run first gave −4.53 ps at code 76, when the logic bench's channel drew the aperture's decisions at random and missed the lone wrong key at the window's edge (see the design failures).

The two dies sit in separate supply domains. ``make supply-domains`` runs lane_4mm at tt devices and 25 °C with the receive die's vdd and the transmit die's vddtx at opposite ends of their range (schematic, 136 bits each, outside CI). These runs were made before the training logic existed, so the lane took the model's own centre code.

.. list-table::
   :header-rows: 1

   * - Figure
     - vdd 0.735 V, vddtx 0.665 V
     - vdd 0.665 V, vddtx 0.735 V
   * - PRBS7 errors
     - 0 of 136
     - 0 of 136
   * - sampling margin (UI)
     - 0.367
     - 0.406
   * - trained code, centre error (ps)
     - 68, −2.57
     - 67, −0.21
   * - model margin (UI), agreement
     - 0.392, 6.9%
     - 0.399, 1.6%
   * - neighbour phase, data / clock trace (ps)
     - 72.8 / 7.4
     - 65.8 / 0.8
   * - energy (pJ/bit)
     - 0.236
     - 0.248

Timing budget
-------------

The budget was drawn up at the slow corner before the lane was built. The measured column gives each line from the signoff run at ss of the clean-clone CI run of commit 1eca055, with lane_4mm at the worst mismatch seed of ss (seed 5). The crosstalk lines are the peak-to-peak movement of a receiver's output edges over every legal pair of PRBS7 shifts on its two neighbours, each edge against itself with quiet neighbours, on the model with the coupled channel's measured rising and falling responses, printed by lane_4mm with its own neighbour lag, clock parity and skew. The clock's neighbours switch on the data lanes' edges, as in the bus.

.. list-table::
   :header-rows: 1

   * - Line
     - Budget (ps)
     - Measured at ss (ps)
     - Source
   * - ISI and regeneration spread
     - 12
     - not measured on its own
     -
   * - data crosstalk
     - 7
     - **19.3**
     - lane_4mm, model
   * - clock crosstalk
     - 7 with the duty-cycle error
     - 6.2
     - lane_4mm, model
   * - clock duty-cycle error, settled, no mismatch
     -
     - 3.2
     - link_model, schematic blocks
   * - deskew jitter
     - 3
     - 2.44
     - deskew, schematic
   * - receiver offsets, both receivers calibrated, at the lane's seed
     - 6
     - 0.7
     - Offset as duty-cycle error
   * - placement of the trained code, on random data
     - 3
     - −0.64
     - link_model, model
   * - placement of the trained code, on the compared bits
     - 3
     - +0.46
     - lane_4mm, schematic
   * - sampler aperture (setup and hold time)
     - 12
     - 8.28
     - lane_4mm, schematic
   * - closure of the eye that the compared bits leave
     - 50
     - 33.1
     - lane_4mm, schematic

The closure is 125 ps less the worst setup and hold slacks and the aperture (42.3, 41.4 and 8.3 ps). The offset line takes the data receiver's residual through the node slopes of Offset as duty-cycle error and the clock receiver's residual at 2 ps per mV, −0.36 and +0.16 mV at seed 5, or about 0.35 and 0.32 ps. The placement on random data is the centre error of the link model's trained code over ten records of 4,096 random bits on the victim and all four neighbours. The lines do not add, because the neighbours' worst early and late pushes fall on other bits than the worst ISI and the worst clock edges, so the eye can close by less than the budget where the data crosstalk alone exceeds its line. The data crosstalk line is unmet at 19.3 ps against 7 ps and is on the pending list (crosstalk_budget).

Logic
-----

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file. The transmit die holds ``arcplate_tx`` and the receive die ``arcplate_rx``. A slow sideband joins them, because every lane of the interposer runs from the transmit die to the receive die while repair and the PRBS restart need the transmit die to act.

On the transmit die a 1 GHz clock (tck1, the serializer's c1) runs the gearbox, and a word clock of 500 MHz is divided from it. One generator (``prbs_gen``) serves all 17 physical lanes with two sequences that run side by side from reset and restart together: PRBS9 (x^9 + x^5 + 1) for training and PRBS7 (x^7 + x^6 + 1) for the link test. In training lane p carries the common PRBS9 advanced by 8 p bits, for the coverage given under Checking. In the link test it carries the common PRBS7 advanced by 7 × (5 p mod 17) bits, so that neighbours are 35 bits apart and any two lanes at least 7. Each bit of either sequence is the parity of a constant set of state bits. The die sends PRBS9 from its reset and after SB_RESTART, and PRBS7 once SB_PRBS names the link test. The gearbox (``tx_gearbox``) sends the lower byte of each 16-bit word first, with the earliest bit on d0. In mission mode the logical lanes pass through the shift repair, and the unused physical lane keeps sending the sequence of the last SB_PRBS, so its receiver keeps toggling. sb_ready is low in the transmit die's reset and for four words after it, and a request found on the sideband at that time is taken as already answered, so no command is replayed after a reset.

On the receive die the deserializers deliver a byte a lane on ck1 at 1 GHz, and ck1 divided by two gives the word clock wck. ``rx_gearbox`` keeps four bytes of history on ck1 and assembles each lane's 16-bit word from its own slip of 0 to 23 bits, so that after training every lane's word is framed as the transmit die sent it and the 16 logical lanes on ``data_out`` are word-aligned. Its registers carry no reset. The dividers' release lands on any of the eight ck edges of a word, and a reset of the transmit die moves its words by 8 bits, so the offset common to all lanes is found again at every training (see Checking), and a lane's own slip only covers the frame of the words and 4 bits of skew either side. ``check_engine`` runs the measurements in the wck domain. ``train_seq`` runs the training on the 500 MHz reference clock (refclk) of the receive die, which is asynchronous to the forwarded clock, so a missing forwarded clock still ends training. ``clock_monitor`` counts a toggle that wck makes every four words over windows of 64 refclk cycles and reports the forwarded clock present at 12 or more of the 16 expected edges. ``reset_sync`` releases div_rstb to all 17 dividers from one flop on ck, so every divider starts on the same ck edge. The same restart resets the ck1 and wck domains, and each leaves reset on its own clock, so the word clock and the gearboxes' phase always start together. ``lane_repair`` maps the 17 physical lanes onto the 16 logical ones. ``lane_snapshot`` takes one lane's slip and error count with the common offset on one word clock for the registers. ``clock_calibration`` sweeps the clock receiver's trim on refclk, and ``offset_calibration`` the data receivers' trims on wck (see Training).

Synthesis of both tops infers no latch. Their routed figures are under Logic layout. Measurements and snapshots cross between refclk and wck by toggle handshakes. Codes, the measurement mode and the snapshot's lane are set a cycle before the request toggles, and the per-lane results and the counts beside the window edges stay still while the done toggle crosses back.

Size
~~~~

The receive top was first built with five words of history and a 0 to 63 bit delay in every lane's gearbox, 17 window searches side by side and every register reset. It now finds the common offset of all lanes with the one reference, keeps a 0 to 23 bit slip a lane, shares one window search among the lanes and resets only control state and outputs. ``tools/logic_size.py`` synthesises each top with Yosys (read_slang, synth, no liberty, hierarchy kept) and counts generic cells and flip-flops module by module. It printed the figures below for the first receive top (its RTL at the last release) and for this one before the clock receiver's calibration was added, which this table does not count.

.. list-table:: Receive top, generic cells and flip-flops (``build/venv/bin/python tools/logic_size.py``)
   :header-rows: 1

   * - Module
     - Instances
     - Cells, first
     - Flip-flops, first (reset)
     - Cells, now
     - Flip-flops, now (reset)
   * - rx_gearbox
     - 17
     - 5,355
     - 2,040 (2,040)
     - 2,159
     - 850 (0)
   * - prbs7_check first, prbs9_check now
     - 17
     - 1,649
     - 17 (17)
     - 544
     - 0
   * - deskew_search
     - 17 first, 1 now
     - 5,083
     - 578 (578)
     - 397
     - 0
   * - check_engine
     - 1
     - 4,068
     - 573 (573)
     - 4,110
     - 550 (108)
   * - train_seq
     - 1
     - 3,811
     - 273 (273)
     - 1,743
     - 705 (331)
   * - offset_calibration, with its lane_select
     - 1 now
     -
     -
     - 1,040
     - 343 (130)
   * - regs, with lane_snapshot and their lane_select now
     - 1
     - 1,972
     - 23 (23)
     - 1,501
     - 66 (37)
   * - prbs_sequence (PRBS9 and PRBS7 references)
     - 2 now
     - 
     - 
     - 302
     - 0
   * - lane_repair
     - 1
     - 540
     - 256 (256)
     - 540
     - 256 (256)
   * - clock monitor, synchronisers, sideband, resets, top (now with the 17 counts beside the window edges)
     - 
     - 119
     - 67 (67)
     - 1,067
     - 198 (79)
   * - total
     - 
     - 22,597
     - 3,827 (3,827)
     - 13,403
     - 2,968 (941)

The offset calibration added 1,273 cells and 357 flip-flops to the receive top of the last release (12,130 cells and 2,611 flip-flops): one counter pair that the lanes share in turn, a ring of each lane's count and flags, the trim registers and the new step of train_seq. Every lane counted at once had taken 3,066 to 3,623 cells. The transmit top went from 1,943 cells and 586 flip-flops to 1,946 and 587, 179 of them reset, with the quiet command.

Checking
~~~~~~~~

Lanes train on PRBS9 because the deskew window that training finds must be the one that mission data leaves. The crosstalk that sets a window's edges depends mostly on a lane's last four bits and on the last two bits of each neighbour, 256 joint patterns. PRBS7 at any lane offsets holds at most 127 of them, and at ss the code trained on it sat about 0.07 UI from the centre of the link model's random-data eye. With PRBS9 lanes 8 bits apart those eight bits are independent functions of the 9-bit state, so each nonzero pattern occurs twice a period and the zero pattern once, and because the period of 511 bits is odd, the 1,024 bits that a coarse point checks hold every pattern on both samplers. They also hold every pattern of the clock trace's two neighbours, but of a lane's, its data neighbours' and the clock trace's neighbours' bits taken together (4,096 patterns) they hold only the 511 states of PRBS9. Spacings of 15 or 21 bits cover the patterns too, but on the link model with the ss parameters of the signoff run of commit b13bb80 (lane 1, no skew) their windows ended two codes beyond the right edge of the window that ten records of 4,096 random bits leave (codes 54 to 75), while 8 bits gave that window exactly. ``tests/test_training_sequence.py`` counts the patterns of every lane on the generator's bits.

Two checks serve training. The sweep check needs no alignment: every received bit must equal the bit nine before it xor the bit five before it, and no nine received bits in a row may all be zero, so a lane stuck at either level fails. It accepts a shifted copy, which is harmless during the sweeps.

The alignment compares every lane with one common PRBS9 reference taken at the lane's training offset, and the error counters compare it with a PRBS7 reference at its link offset, through the same compare a lane, which the counters' enable switches to PRBS7. The PRBS7 reference takes only the whole words of the delay that alignment finds: it has no bit shifter of its own and holds for a word on every sixteenth bit step. A match fixes an offset only modulo the period, so a reference that starts a period away from the data would frame the words wrongly and still count no error. The references therefore start from a framing marker. Alignment restarts the transmit die over the sideband once every lane has its trained code, and the transmit die then sends two words of zeros on every lane and both sequences from their seeds (0x1ff and 0x7f) on the next word, PRBS9 on the lanes. The restart request arms the references at the all-zero state, and on the word after the one in which at least 9 lanes with a window show a word of zeros, they load their seeds advanced by two words. Alignment waits REF_WAIT words more, holds every lane at a slip of 4 and delays both references one bit at a time, 2 settle and 6 check words a step and at most 96 steps, until at least 9 of the 17 lanes are error-free. The images of the match a period away lie 511 bits off, far outside the search. That common offset is then moved into whole words of the reference and the same remainder of a word into every lane's slip, so that the words are framed as sent. Each lane not yet error-free then tries the slips within 4 bits of that frame, 3 settle and 13 check words a slip, and locks at the first error-free one. A lane stuck at either level, a lane that matches only outside its 4 bits, or a copy of another lane, at least 8 bits away, finds no slip and fails. A marker that has not come 120 words after the alignment request fails every lane.

The marker is a run of 32 zeros, because no sequence up to PRBS15 holds a run of more than 15 equal bits, so it cannot be mistaken for a shift of the sequence, and the latching receiver holds a run of any length. It is sent at alignment and not at the clock step, because the lanes then sit at their trained codes, where every bit is decided cleanly, instead of at code 64. Only a restart that the receive die requests arms the reference, because a reset of the transmit die can move the acknowledge but never the request. The framing then depends on neither the acknowledge's delay nor REF_WAIT.

The error counters count every bit in error, a word clock after the word, and saturate at 65,535. They carry no reset, clear while their lane is unlocked, and read 0 then. They run while the transmit die sends the link test's PRBS7: after a passing training and after a return from mission mode, each time only once SB_PRBS naming the link test is acknowledged and 32 further reference clocks have let the earlier words drain.

Training
~~~~~~~~

Training starts when CONTROL bit 0 is written. All 17 physical lanes, the spare included, carry PRBS9 from the start and are swept together, so a repair is a remap. The code has b = 7 bits.

Every training starts with the clock receiver's calibration, with the dividers held in reset. The receive die sends SB_PRBS naming the clock hold, and the transmit die sends zeros on every lane and raises clock_hold, which stops the forwarded clock with its line at 0, as a data line rests while it sends zeros. 16 refclk cycles after the acknowledge, once the clock's last edges have drained, clock_cal rises. The clock receiver's trim then steps from 0 to 31 on refclk, and at each code, after 8 refclk cycles, clock_level is read as the majority of 3 synchronised samples. The code is the number of codes that read 1, at most 31, and CLOCK_TRIM bit 8 is set when no code or every code read 1. The code is written and held for 8 refclk cycles before clock_cal falls, so that the receiver settles on it before the release. The receive die then sends SB_PRBS naming the quiet sequence, which lets the clock run again, and the dividers restart. The clock receiver is calibrated on refclk and before the data receivers, because no sampler can read without the forwarded clock. The whole clock step, the clock monitor's windows included, stays inside its time-out of 1,024 refclk cycles. A reset, or a training that stops during this sweep, returns the clock receiver's trim to 16.

Once the forwarded clock is present, the data receivers' offset calibration follows. The transmit die sends zeros on every lane, and with rx_cal high each receiver's node sits on its calibration tap, so each sampler reads 1 at the trim codes where the receiver's offset lies below what calibration reads as zero. The 17 trims step together from 0 to 31, with 8 settle words at each code before the lanes are read in turn for 2 words each. A sampler reads 1 at a code when more than 8 of its 16 bits do. With n_even and n_odd the numbers of codes at which each sampler read 1, the lane's trim is min(31, (n_even + n_odd + 1) >> 1). The two samplers are counted apart because a lane beside the clock trace sees the clock's crosstalk at a fixed phase of the sampling clock, with opposite sign on the two samplers, so each alone is biased and their midpoint is not. A lane whose sampler reads 1 at no code or at every code has no crossing in the range. It keeps the code of the rule and sets TRIM bit 8. rx_cal stays high for 8 words after lane 16's code is written, so that every receiver settles on its own code before the release, and training goes on 8 words after rx_cal falls. A reset, a divider restart or a training that stops during this sweep returns every data receiver's trim to 16.

.. list-table:: Training steps (word clocks from the link_model bench's trace at tt in the signoff run of the clean-clone CI run of commit 1eca055, logic on the model, counted on the forwarded clock's source, with the clock and calibrate steps together, because this run does not split them)
   :header-rows: 1

   * - Step
     - Work
     - Word clocks
     - Time-out (refclk)
   * - clock
     - SB_PRBS naming the clock hold, 16 refclk cycles, clock_cal raised, the clock trim stepped from 0 to 31 at 11 refclk cycles a code, the code held 8 refclk cycles, clock_cal lowered, SB_PRBS naming the quiet sequence, then the dividers held in reset for 8 refclk cycles and released on ck, two clock monitor windows
     - 2,240 with the calibrate step
     - 1,024
   * - calibrate
     - SB_PRBS naming the quiet sequence, 32 refclk cycles for the zeros to arrive, rx_cal raised, the 17 trims stepped together from 0 to 31, rx_cal held 8 words once the codes are written, lowered, and 8 words more, then SB_PRBS naming the training sequence and 256 word clocks
     - with the clock step
     - 4,096
   * - coarse
     - 65 points: every second code from 0 to 126, then code 127, each 8 settle and 64 check words and the handshakes, with each point's results walked through the lanes while the next is measured
     - 5,218
     - 8,192
   * - fine
     - the skipped code beside each edge of each lane's window, 80 words each, with the codes set one lane a cycle, then the code beyond each final edge once more, its failing words counted
     - 442
     - 2,048
   * - align
     - each lane at the centre of its window, SB_RESTART and the framing marker, the common offset found a bit at a time, the words framed, then each lane's slip within 4 bits of the frame (see Checking)
     - 453 with the repair
     - 2,048
   * - repair
     - failed lanes counted, SB_MAP sent
     -
     - 256
   * - total
     -
     - 8,353
     - 17,664

A lane fails when its coarse sweep has no run of at least 8 passing points with a failing point on either side, or when no slip within 4 bits of the common frame clears its errors, which also shows a lane that carries another lane's bits. The window searches of the 17 lanes share one search step that takes the lanes in turn, one a refclk cycle, while the next coarse point is measured, and the fine codes and the window centres are set one lane a cycle. The centre is the midpoint of the window's passing edges. When their sum is odd, the code beyond each final edge is measured once more, each lane counting its failing words in a 7-bit counter (up on the left, down on the right, stopping at its ends, which lie above the 65 words counted), and the centre rounds towards the side with fewer, ties rounding down. A decision inside a sampler's setup or hold time is an error in the model's tables whatever level it takes. Of several such runs the one whose centre lies nearest the middle code is taken, and the first of equal ones, because it leaves the most skew either way and lies where the clock buffer matches the line and the model is calibrated. The last code is a coarse point of its own, so that a window ending one code short of the top is still seen closed. A lane with no window is parked at code 64. One failed lane is mapped out onto the spare. A second failed lane sets repair_failed, and training ends with a failure, not a time-out. When no lane has failed, a single data lane whose calibration saw no crossing is mapped onto the spare in the same way. It is not listed as failed, and REPAIR names it. Two or more such lanes are not repaired, and training passes with STATUS trim_end set. The clock receiver has no spare, so when its calibration saw no crossing, training runs to its end and finishes done without pass, with clock_end and trim_end set. The training row's figure is printed only when all 16 logical lanes pass.

Training waits for sb_ready before its first sideband command. When sb_ready falls after that, training ends with done and tx_reset set and pass clear, because the transmit die has lost its sequence and its sweep or framing no longer holds. When sb_ready falls after a passing training, pass is cleared and tx_reset is set, because the transmit die has lost its repair map and mode. Training can be started again once sb_ready has returned. A time-out in any step ends training with the timeout bit set, and with no_clock set as well when the clock monitor reports the forwarded clock absent at that moment. A forwarded clock held at either level ends training in 1,024 refclk cycles with both bits set.

Sideband
~~~~~~~~

The sideband is bundled data with a two-phase handshake. The receive die sets sb_cmd and sb_data, toggles sb_req a refclk cycle later, and waits until sb_ack, synchronised by two refclk flops, equals sb_req. The transmit die synchronises sb_req with two flops on its word clock, acts on the command at its next word, and then toggles sb_ack.

.. list-table::
   :header-rows: 1

   * - sb_cmd
     - Command
     - Transmit die
   * - 0
     - SB_RESTART
     - ends quiet, sends two words of zeros on every lane from its next word, the framing marker, and then PRBS9 from the seed 0x1ff, with PRBS7 restarted from 0x7f beside it
   * - 1
     - SB_MAP
     - takes sb_data as the repaired physical lane, 31 for none
   * - 2
     - SB_MISSION
     - sends the logical lanes' data through the repair map
   * - 3
     - SB_PRBS
     - sends, without a restart, PRBS7 on every lane when sb_data is 1 (link test), zeros on every physical lane when it is 2 (quiet, over mission mode, until the next SB_PRBS or SB_RESTART), zeros on every physical lane with clock_hold raised when it is 3 (clock hold), and PRBS9 for any other value (0 names training)

clock_hold falls on any other SB_PRBS value, on SB_RESTART and SB_MISSION, and in a reset of the transmit die. A reset of the receive die alone during the clock step leaves the forwarded clock held until the next training sends its release, which the logic bench does not cover, because its harness resets both dies together.

Ports of the logic
~~~~~~~~~~~~~~~~~~

.. list-table:: arcplate_tx
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - tck1
     - in
     - 1
     - 1 GHz clock, the serializer's c1
   * - trst_n
     - in
     - 1
     - asynchronous reset, active low
   * - twck
     - out
     - 1
     - 500 MHz word clock, tck1 divided by two
   * - data_in
     - in
     - 16 × 16
     - logical lane words on twck, lane l at bits 16 l, earliest bit in bit 0
   * - tx_d
     - out
     - 17 × 8
     - serializer words d0..d7 on tck1, physical lane p at bits 8 p
   * - sb_req, sb_cmd, sb_data
     - in
     - 1, 2, 5
     - sideband from the receive die
   * - sb_ack
     - out
     - 1
     - sideband acknowledge
   * - sb_ready
     - out
     - 1
     - low in reset and for four words after it
   * - clock_hold
     - out
     - 1
     - on twck, to the clock lane's ckhold; high while the clock receiver calibrates, and the forwarded clock's line then rests at 0

.. list-table:: arcplate_rx
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - refclk
     - in
     - 1
     - 500 MHz reference of the receive die
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released into each clock domain through its own synchroniser
   * - ck
     - in
     - 1
     - forwarded 4 GHz clock from the clock buffer, for the divider reset only
   * - ck1
     - in
     - 1
     - 1 GHz from the deserializers' dividers
   * - rx_q
     - in
     - 17 × 8
     - deserializer words q0..q7 on ck1, physical lane p at bits 8 p
   * - div_rstb
     - out
     - 1
     - reset of every deserializer's divider, from one flop on ck
   * - code
     - out
     - 17 × 7
     - deskew codes k0..k6, static between changes
   * - rx_cal
     - out
     - 17
     - each data receiver's cal input, high while calibration runs
   * - trim
     - out
     - 17 × 5
     - data receivers' trim codes t0..t4, physical lane p at bits 5 p, 16 after reset, static between changes
   * - clock_trim
     - out
     - 5
     - on refclk, the clock receiver's trim code ct0..ct4, 16 after reset, calibrated in training or written to CLOCK_TRIM
   * - clock_cal
     - out
     - 1
     - on refclk, the clock receiver's ccal, high while its calibration runs
   * - clock_level
     - in
     - 1
     - asynchronous, the clock receiver's output, taken by a synchroniser on refclk while clock_cal is high
   * - wck
     - out
     - 1
     - 500 MHz word clock, ck1 divided by two
   * - data_out
     - out
     - 16 × 16
     - logical lane words on wck, aligned across lanes
   * - reg_addr, reg_write, reg_wdata
     - in
     - 8, 1, 16
     - register write port on refclk
   * - reg_rdata
     - out
     - 16
     - register at reg_addr
   * - train_busy, train_done, train_pass
     - out
     - 1 each
     - training status
   * - sb_req, sb_cmd, sb_data
     - out
     - 1, 2, 5
     - sideband to the transmit die
   * - sb_ack, sb_ready
     - in
     - 1 each
     - sideband acknowledge, transmit die out of reset

Registers
~~~~~~~~~

The registers sit on refclk, 16 bits wide. Unmapped addresses read 0, writes to read-only registers are ignored, and a start written while training is busy is ignored. CONTROL bit 2 is a level, so a write of bit 0 or 1 must keep it, and mission mode follows it only after a passing training. A read of CODE or WINDOW selects the lane's record first and then the field. WINDOW turns through the lanes while training runs, so it is exact once training has ended. A lane's slip and error count live in the wck domain and are read through a snapshot: a write of the lane to SNAPSHOT takes its slip, locked flag and error count and the common offset on one word clock, SNAPSHOT bit 15 reads 1 once they have been taken, and SNAPSHOT_ALIGN and SNAPSHOT_ERRORS then hold them until the next write. A write to SNAPSHOT while a snapshot is under way is ignored, so that two requests inside the crossing cannot cancel, and SNAPSHOT reads back the lane that is being taken. A write to CLOCK_TRIM is ignored while training is busy. A write while training is idle or finished sets the clock receiver's code and clears its flag, and the next training calibrates it afresh.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0x00
     - CONTROL
     - RW
     - 0 start training (reads 0), 1 clear error counters (reads 0), 2 mission: 1 sends SB_MISSION, 0 sends SB_PRBS
   * - 0x01
     - STATUS
     - RO
     - 0 busy, 1 done, 2 pass, 3 repair_failed, 4 no_clock, 5 timeout, 6 tx_reset, 7 trim_end (a data receiver or the clock receiver ended calibration at an end of its range), 10:8 step (0 idle, 1 clock, 2 coarse, 3 fine, 4 align, 5 repair, 6 finished, 7 calibrate), 11 clock_end (the clock receiver did)
   * - 0x02
     - FAILED_LOW
     - RO
     - failed physical lanes 0 to 15
   * - 0x03
     - FAILED_HIGH
     - RO
     - 0 failed lane 16
   * - 0x04
     - REPAIR
     - RO
     - 4:0 repaired physical lane, 31 for none
   * - 0x05
     - TRAIN_CYCLES
     - RO
     - refclk cycles of the last training, saturating
   * - 0x06
     - CLOCK_COUNT
     - RO
     - 6:0 wck toggles counted in the last monitor window
   * - 0x07
     - SCRATCH
     - RW
     - 15:0
   * - 0x08
     - REF_WAIT
     - RW
     - 3:0 words from the framing marker to the start of the common offset's search, 2 after reset
   * - 0x09
     - SNAPSHOT
     - RW
     - 4:0 lane of the snapshot (a write takes one), 15 snapshot taken (read only)
   * - 0x0a
     - SNAPSHOT_ALIGN
     - RO
     - 4:0 the lane's slip, 0 to 23 bits, 0 unless the lane was locked; 7 the lane was locked; 14:8 the common offset in bits
   * - 0x0b
     - SNAPSHOT_ERRORS
     - RO
     - the lane's bit errors against the common reference, 0 unless the lane was locked
   * - 0x0c
     - CLOCK_TRIM
     - RW
     - 4:0 the clock receiver's trim code, 16 after reset; 8 calibration found no crossing in the range (read only)
   * - 0x10 + p
     - CODE
     - RW
     - 6:0 lane p's code; a write takes effect only while training is not busy
   * - 0x30 + p
     - TRIM
     - RO
     - 4:0 lane p's trim code, 16 after reset; 8 calibration found no crossing in the range
   * - 0x70 + p
     - WINDOW
     - RO
     - 6:0 left and 14:8 right edge of lane p's window, 0 until the window is found

Logic testbench
---------------

The logic bench (``benches/logic.py``) runs cocotb 2.1 on Icarus 13 with both tops in ``benches/logic/harness.sv``, joined only by the sideband. The harness makes the clocks. tck1 and the forwarded ck share one source, refclk is a separate oscillator 0.1% slow, so its phase to the word clock drifts, and ck1 is ck divided by four, held in reset by div_rstb as the deserializer's divider is. While clock_hold is high, tck1 keeps running and ck stops. ck is then the clock receiver's static output, its calibration reading at the present clock trim code while clock_cal is high and low otherwise, as the held line leaves it, and clock_level follows ck. Training's word clocks are counted on the forwarded clock's source, which runs on while ck is held. A case can release that divider on a chosen one of the eight ck edges of a word, hold the transmit die's reset one tck1 cycle longer, which moves its words by 8 bits, delay the acknowledge on its way to the receive die, and make any lane whole bits early or late. The cases run on three Icarus processes side by side, and a case that records nothing fails.

The link model stands between the dies. ``arcplate/bus.py`` runs the model for every physical lane at every code, with every lane carrying the training PRBS9 at its own offset and the clock lane between physical lanes 8 and 9. For each code it keeps the latency from sent to sampled bits and the decisions that differ from the sent bit, keyed by the sampler and the nine sent bits that end at the sampled one. All lanes carry shifts of one PRBS9, so those nine bits fix the neighbours' bits too, and for training traffic the tables give the model's decisions exactly. The link test's PRBS7 and the mission words take the entry of their own last nine bits. A decision inside a sampler's setup or hold time is an error whatever level it takes, and the tables keep those keys apart. The harness inverts a wrong decision. Of the decisions inside the setup or hold time on one sampler, it inverts the first at each code and then every other one, because on a sharp channel every edge falls inside that time at the codes where the clock sits on the data's edges, and inverting exactly the transitions would make the lane read the bit before, which the PRBS check passes. A code with a single such key still fails on its first decision. The marker's run of zeros takes the key of nine zeros, which PRBS9 never sends, and is decided without error. The harness applies these tables bit by bit, with a channel latency of 12 bits. The parameters come from a characterisation at tt (schematic), committed as ``benches/logic/parameters_tt.json``, which ``tools/logic_parameters.py`` generates. Each lane carries a receiver offset drawn with σ = 1.96 mV (seed 17), the data receiver's sigma in rx_mismatch, and a static skew drawn within ±10 ps (seed 29) unless a case sets it.

Each lane also carries a calibration table: what its two samplers read in calibration at every trim code. It comes from the characterised receiver's offsets at codes 0 to 31 and the offset at the code where its output flips in calibration, which calibration reads as zero. A drawn lane's offset moves with that table from code 16. The bench works out each lane's trim by the logic's rule, makes the lane's decision tables at its trimmed offset, and every case that trains checks each lane's trim and flag, at the port and in the registers, against that rule. The clock receiver carries a calibration table of its own (``tables_ID_clock.hex``), and each lane's decision tables are made at the clock receiver's offset at its calibrated code. A trim code reaches a reading after a delay that a case can set, trim_delay for the data lanes and clock_trim_delay for the clock receiver. The model has no noise and no ripple in calibration, so the harness drives both samplers alike except in the case that sets them apart.

A case passes only when every check in it holds. A trained lane must sit within one code of the centre of the window that the training rules take from the lane's own table. Every training that passes is followed by a mission check: numbered words sent on all 16 logical lanes for 64 word clocks must then arrive for 24 words in the same word, in lane order and as consecutive numbers that were sent. A word framed a bit off fails it, where a sequence against a reference framed the same way would count no error.

.. list-table:: Logic bench cases in the signoff run of the clean-clone CI run of commit 1eca055 (RTL on the model at tt, 74 cases, 0 failed)
   :header-rows: 1

   * - Case
     - What it checks
     - Result
   * - reset_outputs
     - every output port of both tops is 0 or 1 every 125 ps from 10 ns into reset to the end of a training, and all 64 mapped registers read known values after reset and after that training (reset_unknowns)
     - pass, 0 unknown samples
   * - registers
     - SCRATCH, REF_WAIT and CLOCK_TRIM read back (CLOCK_TRIM to its five bits), a CODE write reaches the code output, STATUS and TRIM ignore a write, an unmapped address reads 0, CLOCK_TRIM and every TRIM read 16 after reset
     - pass
   * - calibration_codes
     - every lane's trim, at the port and in TRIM, is the rule's code from its calibration table, with drawn offsets of both signs
     - pass, lanes 0 to 16 at 13 15 17 19 21 16 18 18 16 16 22 14 21 11 14 17 13
   * - quiet_while_calibrating
     - tx_d carries only zeros on every lane while rx_cal is high
     - pass, 2,704 tck1 cycles held
   * - trims_set_before_release
     - every lane's trim code is the rule's code when rx_cal falls
     - pass
   * - trims_read_back
     - TRIM of every lane reads the port's code and a clear flag, and CLOCK_TRIM and clock_trim read the clock receiver's code by the rule with a clear flag
     - pass, CLOCK_TRIM 11
   * - calibration_range_end
     - lanes 2 and 14 with offsets beyond the range take codes 0 and 31 with the flag set, and training passes
     - pass
   * - calibration_samplers_apart
     - lanes 8 and 9 whose samplers cross at codes 11 and 16, and 19 and 15, take the midpoints 14 and 17
     - pass
   * - reset_in_calibration
     - a reset of the receive die while the sweep is at code 20 drops rx_cal and returns every trim and CLOCK_TRIM (written to 5 first) to 16
     - pass
   * - good_lanes
     - 17 good lanes pass with no lane failed or repaired, every code within one code of its window's centre
     - pass, 8,289 word clocks
   * - prbs_after_training
     - no error counted over 200 words of the link test's PRBS7 after training
     - pass
   * - training_sequence_sent
     - tx_d in the coarse sweep carries PRBS9 on all 17 lanes at 8 bits a lane, every lane at one position of the common sequence
     - pass
   * - marker_then_seed_sent
     - after the restart at alignment tx_d carries two words of zeros and then every lane's PRBS9 from the seed
     - pass
   * - link_sequence_after_pass
     - after the pass tx_d carries PRBS7 on all 17 lanes at the link test's offsets
     - pass
   * - bit_errors_counted
     - 3, 1 and 5 single-bit errors injected on lanes 4, 10 and 16 are counted exactly, and no other lane counts
     - pass
   * - mission_words_aligned
     - the mission check
     - pass
   * - prbs_after_mission
     - back in PRBS7 after mission mode, the counters hold what they held before
     - pass
   * - error_after_mission_counted
     - one bit error injected on lane 6 after the return to PRBS7 is counted exactly once
     - pass
   * - snapshot_write_while_busy
     - a second SNAPSHOT write, of lane 10, two reference clocks after one of lane 4 is ignored, and the snapshot reads lane 4 with its 3 errors
     - pass
   * - clear_after_errors
     - CLEAR written while lanes 4, 6, 10 and 16 hold counts of 3, 1, 1 and 5 leaves every count at 0
     - pass
   * - stuck_at_0_repaired, repaired_words_aligned
     - lane 5 stuck at 0 fails and is mapped out onto the spare, and the mission check holds through the repair
     - pass, 8,353 word clocks
   * - transmit_reset_clears_pass
     - a reset of the transmit die alone clears pass and sets tx_reset
     - pass
   * - retrain_after_transmit_reset
     - after a reset of the transmit die that moves its words by 8 bits, a retrain passes with every lane error-free and the mission check holds, with the word phase intact
     - pass, common offset 34 and then 42 bits
   * - transmit_reset_coarse_req0 to transmit_reset_align_req1
     - a 20 ns reset of the transmit die 1,000, 60 and 100 reference clocks into the coarse sweep, the fine sweep and alignment, once with sb_req at 0 and once at 1, ends that training with tx_reset set and without pass (or, had it passed, the mission check must hold), and the next training passes the mission check
     - pass, each ended with tx_reset
   * - reference_wait_0, reference_wait_4, reference_wait_8
     - REF_WAIT at 0, 4 and 8 words trains and passes the mission check
     - pass
   * - acknowledge_delayed_10_ns, acknowledge_delayed_40_ns
     - the acknowledge reaches the receive die 10 ns or 40 ns late, and training passes the mission check
     - pass
   * - every_lane_bit_late
     - every lane a bit later than the bench's latency trains and passes the mission check
     - pass, common offset 35 bits
   * - neighbour_copy_fails
     - lane 5 wired to lane 4's transmitter finds no slip within 4 bits of the common frame, fails and is repaired
     - pass
   * - copy_from_two_lanes_up_fails
     - lane 5 wired to lane 7's transmitter, which carries lane 5's sequence a whole word early, fails and is repaired
     - pass
   * - link_sequence_forced_fails
     - a transmit die held on PRBS7 through training fails every lane's sweep check and ends in repair_failed, and once released it trains and passes the mission check
     - pass
   * - two_stuck_repair_failed
     - lanes 3 (stuck at 0) and 12 (stuck at 1) end in repair_failed, without a time-out
     - pass, 8,338 reference clocks
   * - no_window_fails
     - lane 9 with a deskew line stuck at a delay that puts the clock on the data edges has no window, fails and is repaired
     - pass
   * - spread_edges
     - lanes 3 and 9 four bits early and four bits late lock at slips 2 and 10 beside the others at 6
     - pass
   * - spread_beyond
     - lane 6 five bits late finds no slip, fails and is repaired
     - pass
   * - narrow_window_skipped
     - lane 11 passes only in a run of 7 coarse points at mid code (codes 58 to 70) and a wider run above it, and trains in the wider run (codes 74 to 92)
     - pass
   * - odd_window_rounded
     - lanes 3 and 12 have windows with odd sums and one wrong history key beyond one edge against every key wrong beyond the other, lane 7 an even sum; each window reads back and each code equals the rounding rule's
     - pass, lane 3 at 71 (midpoint 70), lane 12 at 63, lane 7 at 69
   * - tie_break
     - lanes 4 and 13 have windows with odd sums and 3 history keys wrong on both samplers beyond one edge against 5 beyond the other, more failing words on each side than a 4-bit count holds; each rounds towards the 3 keys
     - pass, lane 4 at 71 and lane 13 at 65
   * - clock_held_low, clock_held_high
     - the forwarded clock held at either level ends training with no_clock and timeout
     - pass, 1,024 reference clocks each
   * - skew_budget_centred
     - lanes at −25 and +25 ps in turn train to the centres of their windows
     - pass
   * - whole_ui_skew_trained, whole_ui_skew_aligned
     - lanes 2, 7 and 13 late by 2, early by 1 and late by 3 bits train, and the mission check holds
     - pass
   * - release_edge_0_transmit_early to release_edge_7_transmit_late
     - the dividers released on each of the eight ck edges of a word, with the transmit die's reset released on either tck1 parity, train with every lane error-free and pass the mission check (16 trainings)
     - pass, all 16, common offsets 34 to 48 bits, 8,271 to 8,400 word clocks
   * - clock_receiver_high, clock_receiver_low
     - a clock receiver 3 sigma (5.88 mV) above and below zero calibrates to the rule's code inside its range, and the link trains and passes the mission check
     - pass, clock codes 8 and 23
   * - clock_beyond_reported
     - a clock receiver that no code brings through zero takes code 0 with its flag, STATUS reads done, trim_end and clock_end without pass, and the data lanes still calibrate and train with no lane failed or repaired
     - pass, STATUS 0xe82
   * - flagged_lane_repaired
     - lane 10 beyond its trim range, with no lane failing the sweep, reads code 31 with its flag, is mapped onto the spare, and the mission check holds
     - pass
   * - clock_trim_write_while_busy
     - CLOCK_TRIM written during the clock receiver's sweep and during the fine sweep is ignored, and the port and the register keep the calibrated code
     - pass
   * - trim_response_delayed
     - every calibration reading follows a new trim code only after the longest delay that the logic allows (12 ns for the data receivers, 14 ns for the clock receiver), and every trim still comes out by the rule
     - pass
   * - reset_in_clock_calibration
     - a reset while the clock receiver's sweep is at code 20 drops clock_cal and clock_hold at once, returns clock_trim (written to 5 first) to 16, lets the forwarded clock run, and leaves no output unknown
     - pass, 0 unknown samples

The transmit-reset, reference-wait, acknowledge and late-lane cases were first run on the RTL of the last release, before any fix, and 7 of the 12 failed there (see the design failures). reset_outputs failed there as well, on 8 samples of tx_d. The common offsets and word clocks vary by a few bits and words from run to run, because each worker's cases start at another phase of refclk against the word clock. A copy of the check engine whose frame step ignores the lowest bit of the common offset (the loop bound ``index >= 1``), run once outside CI, failed every_lane_bit_late with 0 of 24 words aligned and passed every other case, because the other cases settled on even offsets. A copy with the 4-bit counts beside the window edges of the last release fails tie_break, with lane 13 at 64 in place of 65.

Training on the model
---------------------

The ``link_model`` bench trains all 17 lanes on the model of its own corner, in the logic bench's harness, after the characterisation. Each lane carries a static skew drawn uniformly within the design's budget of ±25 ps (seed 29) and a receiver offset drawn as above, except physical lane 1, which keeps the characterised offsets and no skew as the transistor benches' lane, and physical lane 5 is stuck at 0. The margins of the link model table are taken at lane 1's trained code. The bench prints training_word_clocks, the word clocks from the start of training to its end, only when all 16 logical lanes pass.

.. list-table:: Training row in the signoff run of the clean-clone CI run of commit 1eca055 (logic on the model of each corner, lane 5 stuck at 0, PRBS9)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - training_word_clocks (at most 20,000)
     - 8,353
     - 8,353
     - 8,353
   * - repaired lane
     - 5
     - 5
     - 5
   * - codes of lanes 0 to 16, from the logic
     - 79 68 68 74 77 – 71 71 80 75 61 65 56 59 65 76 60
     - 74 67 66 71 73 – 69 69 74 71 62 65 59 61 65 72 62
     - 84 68 67 76 82 – 72 73 85 77 58 64 51 55 63 79 56
   * - trim codes of lanes 0 to 16, from the logic
     - 13 25 17 19 21 0 18 18 16 16 22 14 21 11 14 17 13
     - 14 23 17 19 20 0 18 18 16 16 21 14 20 12 15 17 13
     - 13 25 17 19 21 0 18 18 16 16 22 14 21 11 14 17 13
   * - clock receiver's trim code from the logic
     - 11
     - 11
     - 11
   * - the model's own centre code of lane 1
     - 68
     - 67
     - 68

The steps are fixed in length, so the word clocks differ from corner to corner only where the common offset is found at another bit. The stuck lane is parked at code 64 (shown as –), and its calibration reads 0 at every code, so it takes trim code 0 with the range-end flag. The spread of the codes is the drawn skew. At ff, where a code is 1.4 ps, ±25 ps covers about 36 codes.

.. image:: training_trace_tt.png

The trace shows the codes of all 17 lanes against word clocks in the tt run of the clean-clone CI run of commit 1eca055 (8,353 word clocks), with the clock receiver's and the data receivers' calibration in its first 2,240 word clocks and each good lane's trained window at the right. At ff, where the deskew span is smallest, a lane with the characterised offset trains for static skews from −26 ps to beyond +40 ps on the model (1 ps steps, lane 1).

Logic layout
------------

Both tops go through the stock OpenROAD-flow-scripts of the kit's asap7 platform, with its low-threshold cells, by ``flow/run.sh``, each in a signoff bench of its own (flow_rx, flow_tx) that builds the top from nothing in the run's own folder on every run. One design configuration (``flow/config.mk``) serves both. Synthesis maps to the slow library (0.63 V, 100 °C), and placement, clock trees, repair and routing are timed at the slow and the fast library (0.77 V, 25 °C) together, with a 5 ps hold margin and a 10 ps setup margin. After routing, ``flow/corner_slack.tcl`` loads the final database and its extracted parasitics once for each library on its own and writes the worst setup and hold slack and the power, because a session with both corners can give a divided clock the latency of the other corner. Each bench prints its top's worst slack at each corner, its detailed-route violations from the router's own report, its cells, area and power, the router's passes, and the wall and CPU time of every stage from the flow's logs. ``make lvs`` of the flow fails as installed and is not part of it. A planted fault in one top's constraints reruns that top alone.

Detailed routing takes most of each run, and its first three passes reroute every net whatever is left to mend. The first pass leaves end-of-line keep-out violations on M2 between neighbouring pins, so every cell keeps 4 free sites either side in global placement and 2 in detailed placement, the global router takes only a fifth of M2 and a quarter of each layer above, and nothing is routed above M5. The transmit top's die is 36 × 36 µm, set by its 405 pins, and the receive top's core is at 45% utilisation. The receive top's flow runs on 4 threads up to global routing, beside the lane runs of the signoff run, and on 8 for detailed routing, which starts about 12 minutes into the main runs, a few minutes before the lane runs end. The transmit top's flow runs on 4 threads and then 8 the same way.

The constraints (``flow/arcplate_rx.sdc``, ``flow/arcplate_tx.sdc``) are in ps and fF. Every clock carries 20 ps of uncertainty, and every path a derate of 0.95 early and 1.05 late.

.. list-table:: Clocks and port budgets of the logic
   :header-rows: 1

   * - Top
     - Clock or ports
     - Constraint
   * - arcplate_rx
     - refclk, ck1, ck
     - 2000, 1000 and 250 ps
   * - arcplate_rx
     - wck
     - ck1 divided by two, declared on the tree's root buffer
   * - arcplate_rx
     - rx_q
     - change 499 to 548 ps after ck1 rises: the deserializer bench's q changes on ck1 falling, 523.8 to 533.6 ps after ck1 rises at ss and 513.7 to 519.7 ps at ff, widened by the 14 ps of the ck spine's skew
   * - arcplate_rx
     - reg_addr, reg_write, reg_wdata in, reg_rdata, train status, sb_req, sb_cmd, sb_data, code, clock_trim, clock_cal out
     - 400 ps of refclk outside the top
   * - arcplate_rx
     - rx_cal, trim out
     - 400 ps of wck outside the top
   * - arcplate_rx
     - data_out
     - 400 ps of wck outside the top
   * - arcplate_rx
     - div_rstb
     - reaches the port 0 to 220 ps after ck rises at the port
   * - arcplate_rx
     - rst_n, sb_ack, sb_ready, clock_level
     - asynchronous, each taken by a synchroniser
   * - arcplate_rx
     - refclk to and from ck1 and wck
     - at most 2000 ps, clock latency aside, and no hold check
   * - arcplate_tx
     - tck1, twck
     - 1000 ps, and tck1 divided by two on the tree's root buffer
   * - arcplate_tx
     - data_in in, tx_d out
     - 400 ps of twck, 200 ps of tck1 outside the top
   * - arcplate_tx
     - sb_ack, sb_ready, clock_hold out
     - 400 ps of twck outside the top
   * - arcplate_tx
     - trst_n, sb_req, sb_cmd, sb_data
     - asynchronous; sb_cmd and sb_data hold still from before sb_req toggles until sb_ack returns
   * - arcplate_rx
     - gearbox word registers (assembled, bad) to wck
     - a hold multicycle of one ck1 cycle, because a word register loads only on the ck1 edge where wck falls
   * - arcplate_tx
     - twck to tck1
     - a hold multicycle of one tck1 cycle, because the gearbox takes a word only on the tck1 edge where twck falls

Each top drives its word clock port from a copy of the divider of its own, so that no port buffer sits on the clock tree's net, and the gearboxes take their phase from a third copy on ck1, so that the clock drives clock pins only. The div_rstb window holds at the logic's port. The wire from there to the 17 dividers runs beside the ck spine, which delays ck to the same dividers, and it is not in this layout.

.. list-table:: Routed logic, flow_rx and flow_tx benches (signoff run in .ci/run on a clean clone of commit 1eca055, routed logic)
   :header-rows: 1

   * - Figure
     - arcplate_rx
     - arcplate_tx
   * - Instances (cells, taps, ties, buffers)
     - 22,438
     - 3,997
   * - Cell area (µm²)
     - 2,862
     - 515
   * - Worst setup slack, slow / fast library (ps)
     - 52.2 / 120.7
     - 430.4 / 642.4
   * - Worst hold slack, slow / fast library (ps)
     - 26.3 / 5.1
     - 34.2 / 7.2
   * - Detailed-route violations (router passes, violations after the first)
     - 0 (5, 3,545)
     - 0 (4, 503)
   * - Power, slow / fast library (mW)
     - 7.90 / 12.41
     - 0.56 / 0.85
   * - Threads, wall time and CPU time of the flow (min)
     - 4 then 8, 15.2, 57.0
     - 4 then 8, 6.2, 13.3

At 16 lanes of 8 Gb/s (128 Gb/s), the receive top's power is 0.062 / 0.097 pJ/bit at the slow / fast library and the transmit top's 0.004 / 0.007 pJ/bit, beside the 4 mm lane's energy at tt under Lane figures. The lane's share by block is under Lane figures: the data lane's transmitter on vddtx, its receive slice on vdd, and a sixteenth of the clock lane on each die.

The slack rows of the specification hold each top on its own. The power is OpenSTA's with the flow's default switching activity, so it is a figure of the layout and not of traffic. Half of the receive top's is in combinational logic and 18% in its clock trees (report_power on the routed top at the slow library). The routed tops stay in the run folders of the signoff run and are not committed. ``tools/plot_layout.py`` drew the metal 2 to metal 7 of each final GDS below (``make layout-plots`` with the run folders of that run).

.. image:: layout_rx.png
   :width: 45%

.. image:: layout_tx.png
   :width: 45%

Wire-load study
---------------

.. include:: wire_study.rst

The study was run outside CI with ``make wire-study``'s script, ``tools/wire_study.py``, on the schematic (136 compared bits a lane run). Its lane runs were made before the neighbour search, with the neighbours at the former fixed shifts, the clock trace's neighbours on the clock's own edges and no added skew, and have not been run again. rx_mismatch and rx_supply ran on the circuits before the offset trim, the deskew bench after its slot tail was lengthened to 80 ps, and lane_4mm with the training logic of that time, each configuration training its own code on its own characterisation. The lane runs prove no low error rate.

Doubling the receiver's wire loads costs the 80 mV step 1.2 to 2.7 ps at the worst seed and the lane 0.032 UI of margin at ss, where the margin falls to 0.312 UI against the specification's 0.30. The held node's closest approach to the threshold under the supply step does not move. Doubling every wire load adds little more at ss and takes 0.033 UI at tt, where the serializer and driver slow. It lengthens the deskew line by 6 to 7% at tt and ff and raises its largest step to 2.82 ps at tt. The deskew run at ss with every wire doubled failed: the bench places its code changes from a table of the line's expected delay, and the slower line put a change too close to an edge, so that cell shows failed. Energy grows by at most 0.004 pJ/bit.

.. include:: supply_noise.rst

The rx_noise bench holds a receiver on the receive die's network, with the same 15 neighbour slices drawing current, and counts flips of its held state during traffic, 16 cases a corner. Run by ``signoff sim`` at each corner (schematic), it gave no flip, with a supply dip of 7.5, 5.5 and 10.2 mV and a held-node excursion of 12.6, 13.5 and 11.4 mV at tt, ss and ff. signoff runs no bench whose figures no row of the specification reads, so rx_noise is not part of the signoff run.

.. include:: crossed_corners.rst

The crossed runs of the shorter benches were made before the repair step's spread check took one refclk cycle more, so their training figure is one word clock shorter than the locked corners'.

Channel
-------

The traces are RLGC ladders of 0.2 mm sections with L = 0.45 nH/mm and C = 180 fF/mm, skin-effect and dielectric branches, and 18 fF/mm of mutual capacitance to each neighbour. ``channel/plot_loss.py`` makes the loss plot from an ngspice .ac run of the ladders.

.. image:: channel_loss.png

.. list-table::
   :header-rows: 1

   * - Trace
     - \|S21\| at 4 GHz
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

The crosstalk figures are from ``tests/test_channel.py``, which runs ngspice with both neighbours driven through 40 Ω with 25 ps edges and 120 fF pads at every end, and holds each ratio within 10% of the value above.

Specification rows
------------------

Every row of the specification and the project's own rows at each of their corners, from the signoff run in ``.ci/run`` on a clean clone of commit 1eca055. A row at tt alone is one that the specification states at the typical corner or that a run times at its own corners. The source names what made the figure: the transistor schematic, the model, the RTL or the routed logic.

The table's deskew step and backward-step figures are of the mean of rise and fall. On the rising edge alone the line steps back at ff, so deskew_monotonic is unmet there (pending deskew_per_edge). The largest step of each edge alone is given at ss only, 3.78 ps on the rising edge against deskew_step's 4 ps. At ss, the corner at which the specification states the deskew line, both edges hold both rows. The per-edge figures are in the Deskew line section. Every row of the specification but these two is met at every corner. Four project rows miss their limits and are unmet, each on the pending list: rx_calibration_residual at tt (1.058 steps against one step), model_setup_4mm at tt and ss (+2.55 and +2.90 ps against ±2 ps), model_hold_4mm at tt (−2.30 ps against ±2 ps) and clock_offset_fit_4mm at tt and ff (−1.59 and −1.07 ps against ±1 ps).

.. include:: spec_rows.rst
