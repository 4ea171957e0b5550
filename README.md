# arcplate

arcplate is the data slice of a die-to-die PHY for chiplets on a silicon interposer. It carries 16 single-ended data lanes and a spare at 8 Gb/s each, with a forwarded half-rate 4 GHz clock. Every lane is AC-coupled through the capacitively coupled latching receiver of proximity communication, so the transmit and receive dies keep separate supplies. The design is pre-layout on ASAP7 low-threshold FinFETs at 0.70 V ±5% and 0 to 105 °C.

One data lane and the clock lane are transistor netlists in `lane/`. The other 15 lanes appear in the benches as PRBS sources on the coupled traces. A bit-by-bit link model in `arcplate/` takes its parameters from block simulations at each corner.

## Block diagram

```
 TX die (vddtx)                                            interposer                       RX die (vdd)
 d0..d7 @1G -> serializer 8:1 -> tx_driver -> pad 120f ==== trace 1 or 4 mm ==== pad 120f -> rx_frontend -> deskew_line -> sampler (ck)  -> deserializer 1:8 -> q0..q7, ck1
               c1 c2 c4         strong/weak                 10% Cm to each              Cc     ^ rx_bias    k0..k6        sampler (ckb)      divider, rstb
                                                            neighbour                          cal, t0..t4 trim
 clock lane: c4q -> serializer_half_rate (1010) -> tx_driver -> pad ==== trace ==== pad -> rx_frontend -> clock_buffer -> 1 mm spine -> ck, ckb to 17 lanes

 arcplate_tx (transmit die logic)                           arcplate_rx (receive die logic)
 data_in 16 x 16 bits @500M                                 rx_q 17 x 8 bits @1G (q0..q7 on ck1)
   -> shift repair, 16 onto 17 lanes                          -> rx_gearbox 8:16, own slip of 0 to 23 bits
   prbs_gen: PRBS9 for training, PRBS7 for the link test       -> check_engine: sweep check, common offset, error counters
   -> tx_gearbox 16:8 -> tx_d 17 x 8 bits @1G (d0..d7)        -> lane_repair, 17 onto 16 lanes -> data_out 16 x 16 bits @500M
 restart, repair map, quiet, clock hold <== sideband: sb_req sb_cmd sb_data, sb_ack ==  train_seq on refclk, one deskew_search -> k0..k6
                                                            clock_calibration on refclk -> clock_cal, ct0..ct4, reads clock_level
                                                            offset_calibration on wck -> rx_cal, t0..t4 of every data receiver
                                                            clock_monitor, reset_sync on ck -> rstb, regs
```

The clock leaves through a copy of the serializer's last stage half a UI after the data. At the receiver, the deskew line's delay at code 64 matches the clock buffer's delay, so the clock edge sits near the centre of the eye at mid code. The logic's training first calibrates the clock receiver's offset trim with the forwarded clock held still and its output read on refclk, then every data receiver's with the transmit die sending zeros, and then sweeps all 17 lanes, the spare included, finds each lane's window and sets its code to the window's centre, frames every lane on a marker that the transmit die sends after a restart and aligns it to one common reference, and maps a failed lane out onto the spare. Training runs on PRBS9 at 8 bits a lane, whose every 1,024-bit window holds each joint pattern of a lane and its two data neighbours and each pattern of the clock trace's neighbours, though of all of them together only PRBS9's 511 states. The link test after training runs PRBS7. The transmit die's logic acts on a slow sideband from the receive die.

## Results

The table's figures come from the clean-clone CI run of commit 1eca055 (`signoff run signoff/arcplate.toml` in `.ci/run` on a clean clone with an empty HOME), which ended SIGNOFF FAIL, because model_hold_4mm missed its limit there and was not yet on the pending list, where it now stands. Transistor figures are from ngspice on the schematic with estimated junction areas and wire loads. The lane has no layout on this kit, so no transistor figure is from an extracted netlist. The logic's slack and route figures are from its routed layout, timed on extracted parasitics. Corners are tt (0.70 V, 25 °C, passives nominal), ss (0.665 V, 105 °C, passives +15%) and ff (0.735 V, 0 °C, passives −15%).

The lane benches send PRBS7 words through the whole lane, with both neighbours of the data and clock traces switching with the victim's data, and with both receivers and their bias at the mismatch seed that the link model finds worst among rx_mismatch's 64 at the bench's corner, once calibration by the logic's rule has trimmed both. The neighbours send the data that the link model finds worst for the compared bits among shifts of the victim's PRBS7 and 256 records of random data, and lane_4mm carries 25 ps of data-to-clock skew at ss (data late) and at ff (data early), the edge of the budget that training must accept. Both apply the deskew and trim codes that the training logic finds on the link model of their own corner, lane_4mm after calibrating the model against the transistor lane. A run of 136 or 144 compared bits shows that the lane carries data. It says nothing about a low error rate.

| Row (limit) | tt | ss | ff | Source and run |
|---|---|---|---|---|
| PRBS7 errors, 4 mm (0) | 0 of 136 | 0 of 136 | 0 of 136 | schematic, lane_4mm |
| PRBS7 errors, 1 mm (0, tt) | 0 of 144 |  |  | schematic, lane_1mm |
| Mismatch seed of both receivers, the model's worst of 64 after calibration | 25 | 5 | 17 | model and schematic, lane_4mm |
| Sampling margin, 4 mm, the model's worst of legal shifts and 256 random records, skew 0, +25, −25 ps (at least 0.30 UI) | 0.398 UI | 0.331 UI | 0.414 UI | schematic, lane_4mm |
| Deskew code from the training logic, centre error, 4 mm (at most ±3 ps) | 67, +1.06 ps | 59, +0.46 ps | 85, +1.23 ps | logic on the model, schematic, lane_4mm |
| Trim codes from the logic, data and clock receiver, offsets left there | 16 / 17, +0.99 / −0.47 mV | 15 / 14, −0.36 / +0.16 mV | 19 / 16, +0.28 / +0.51 mV | logic on the model, schematic, lane_4mm |
| Duty-cycle error of ck and ckb at the samplers | −1.23 ps | +0.84 ps | −1.32 ps | schematic, lane_4mm |
| Sampling margin, deskew code from the logic, centre error, 1 mm, the model's worst seed, both receivers calibrated | 0.425 UI, 68, −0.55 ps |  |  | schematic, lane_1mm |
| Model margin over the compared bits, no offset fitted | 0.379 UI | 0.323 UI | 0.409 UI | model, lane_4mm |
| Model against transistors (at most 20%) | 4.6% | 2.4% | 1.4% | model and schematic, lane_4mm |
| Model's worst setup and hold slack less the transistors', no offset fitted (each within ±2 ps) | **+2.55** / **−2.30** ps | **+2.90** / −0.98 ps | +0.25 / −0.70 ps | model and schematic, lane_4mm |
| Clock-to-data offset fitted to the transistors, less the skew (within ±1 ps) | **−1.59 ps** | −0.11 ps | **−1.07 ps** | model and schematic, lane_4mm |
| Receiver output against the line after calibration, seeds 3 and 61 (0 mismatches) | 0 of 112 | 0 of 112 | 0 of 112 | schematic, rx_calibration |
| Data receiver's offset left by calibration, worst of seeds 3 and 61 (at most one mean step) | **1.058** | 0.110 | 0.626 | schematic, rx_calibration |
| Training of 17 lanes with clock and offset calibration, one repaired onto the spare (at most 20,000 word clocks) | 8,353 | 8,353 | 8,353 | logic on the model, link_model |
| Failed cases of the logic bench (0), of 74 | 0 |  |  | RTL on the model at tt, logic |
| Outputs unknown after reset (0) | 0 |  |  | RTL in Icarus, logic |
| Setup slack, receive top, slow / fast library, 5% derate (at least 0) | 52.2 ps / 120.7 ps |  |  | routed logic, flow_rx |
| Hold slack, receive top, slow / fast library, 5% derate (at least 0) | 26.3 ps / 5.1 ps |  |  | routed logic, flow_rx |
| Detailed-route violations, receive top (0) | 0 |  |  | routed logic, flow_rx |
| Setup slack, transmit top, slow / fast library, 5% derate (at least 0) | 430.4 ps / 642.4 ps |  |  | routed logic, flow_tx |
| Hold slack, transmit top, slow / fast library, 5% derate (at least 0) | 34.2 ps / 7.2 ps |  |  | routed logic, flow_tx |
| Detailed-route violations, transmit top (0) | 0 |  |  | routed logic, flow_tx |
| Margin at an estimated 1e-15, random data (stretch 0.20 UI) | 0.364 UI | 0.267 UI | 0.368 UI | model estimate, link_model |
| Centre error of the trained code on random data, lane 1 with no skew | +0.48 ps | −0.64 ps | +0.51 ps | model, link_model |
| 80 mV step delay, worst of 64 seeds, untrimmed (at most 50 ps) | 25.9 ps | 40.0 ps | 18.2 ps | schematic, rx_mismatch |
| Held-state flips under a 30 mV supply step (0) | 0 | 0 | 0 | schematic, rx_supply |
| Held-state flips on the receive die's supply network, neighbours switching (0) | 0 | 0 | 0 | schematic, rx_noise |
| Deskew range (at least 0.5 UI, goal 1.4 UI) | 2.07 UI | 3.19 UI | 1.40 UI | schematic, deskew |
| Deskew largest step (at most 4 ps), backward steps (0), of the mean of rise and fall | 2.43 ps, 0 | 3.52 ps, 0 | 1.89 ps, 0 | schematic, deskew |
| Deskew PRBS7 pattern jitter (at most 3 ps) | 1.20 ps | 2.44 ps | 1.79 ps | schematic, deskew |
| Energy with a sixteenth of the clock lane, 4 mm (at most 0.6, stretch 0.4 pJ/bit, tt) | 0.242 pJ/bit | 0.190 pJ/bit | 0.306 pJ/bit | schematic, lane_4mm |
| Energy, 1 mm | 0.155 pJ/bit | | | schematic, lane_1mm |

Four project rows miss their limits in that run (the figures in bold). They are unmet and are on the pending list in `signoff/pending`: the data receiver's residual after calibration at tt, 1.058 steps at seed 61 (rx_calibration_residual), the model's setup slack error at tt and ss, +2.55 and +2.90 ps against ±2 ps (model_setup_4mm), its hold slack error at tt, −2.30 ps against ±2 ps (model_hold_4mm), and the fitted clock-to-data offset at tt and ff, −1.59 and −1.07 ps against ±1 ps (clock_offset_fit_4mm). At tt lane_4mm trained to code 67, one code below the 68 of the clean-clone CI run of commit 9f136a7, where the two model rows had given −0.22 and −1.29 ps. The deskew row's figures are of the mean of rise and fall; on the rising edge alone the line steps back at ff, so the locked deskew_monotonic row is unmet there (pending deskew_per_edge). The largest step of each edge alone is given at ss only, 3.78 ps against deskew_step's 4 ps, and at ss, the corner at which the specification states the deskew line, both edges hold both rows; the per-edge figures are in the datasheet's Deskew line section. Every row that has a limit but these two deskew rows and the four above is met.

The 1e-15 figure is an estimate from Gaussian tails with the receiver's node noise (ngspice .noise at each corner), 0.50 ps rms of random jitter from the 100 stages that the data or the clock passes alone at an assumed 0.05 ps a stage, and the supply-noise study's margin loss (0.96 ps at tt, 3.06 ps at ss and ff) taken off every slack, over ten records of 4,096 random bits on the victim and all four neighbours (fixed seeds) at the code that the training logic found. It meets the stretch goal at ss since training runs on PRBS9. Energy is held at the typical corner only, and the other corners are printed for reference. The training row trains all 17 lanes with lane 5 stuck at 0 and every lane but lane 1 skewed by up to ±25 ps, and is printed only when all 16 logical lanes pass. Each logic top is routed by the kit's stock OpenROAD flow in a bench of its own, from nothing on every run, and timed on its extracted parasitics with the slow and the fast library one at a time. The receive top holds 22,438 instances in 2,862 µm² and the transmit top 3,997 in 515 µm² (flow_rx, flow_tx, routed logic). The rx_noise bench's flips, the deskew line's pattern jitter (the budget line of the timing budget) and the trained code's centre error are locked rows at every corner.

Both receivers of every lane have a 5-bit offset trim, which training calibrates first. In calibration the receiver's divider keeps running, its feedback's rails open, and the node is held on the tap of a 40 kΩ pair across vh and vl, half a trim step below their middle, so that the first code whose output reads 0 is the code nearest the receiver's zero. As cal falls a one-shot pulls the node onto vl, the quiet line's level. The rx_calibration bench runs that sweep, the exit and PRBS7 at seeds 3 and 61 at every corner. The data receiver at seed 61 at tt is still left 1.058 mean steps off, because its step from code 15 to 16 is 1.8 mean steps wide under mismatch (pending rx_calibration_residual). Recorded runs of lane_4mm at ss outside CI (``make mission-data``), on three random neighbour records, the other sign of the skew and a second mismatch seed, are in the datasheet's Lane figures. They gave 0.330 to 0.378 UI and centre errors of −2.56 to +1.42 ps, 136 bits and 0 errors each (schematic).

`signoff run` plants four faults, and each is caught: a mistyped resistor in rx_bias's VH divider fails rx_delay_mismatch, the second bit-6 block of the deskew line on the wrong code polarity makes training fail at ff, a repair count that stops at one lane fails the logic bench's case with two stuck lanes, and a sideband output budget with a zero too many in the transmit top's constraints gives the routed transmit top a setup slack of −2.25 ns at the slow library, which only flow_tx reruns.

The datasheet's wire-load study runs the margin benches with the receiver's wire loads doubled and then with every wire load doubled. The ss lane keeps 0.312 UI of margin with the receiver's wires doubled (outside CI, schematic).

In the supply-noise study each die gets the supply network of one 17-lane slice, and the 15 neighbour lanes draw their measured supply current through it on PRBS7 of their own offsets. With 120 pF of decap on the transmit die and 40 pF on the receive die, the transmit die dips 27 mV at ss and 37 mV at tt, and the lane keeps 0.320 UI of margin at ss and 0.389 UI at tt with 0 errors in 136 bits (`make noise-study`, outside CI, schematic). The rx_noise bench holds both receivers on the receive die's network, with the neighbours' current drawn through it, and its flips are a project row at every corner.

The blocks' shortest benches were also run at four crossings of the ranges (slow and cold, fast and hot at low supply, and the passives against the transistors) with `make crossed-corners`, outside CI. Every block works and meets its rows there. The whole lane at the slow-transistor, fast-passive crossing, where the model's margin is least, keeps 0.325 UI with 0 errors in 136 bits (schematic).

The wire-load, supply-noise, supply-domain and crossed-corner lane runs were made before the neighbour search, with the neighbours at the former fixed shifts (54, 66, 60 and 72 bits), the clock trace's neighbours on the clock's own edges, and no added skew. They have not been run again.

![eye at the samplers, 4 mm, ss](doc/eye_4mm_ss.png)

The eye is out minus outb at the samplers' inputs, folded on the ck rising edges from 7.25 ns on, after the calibration words and the trained code's switch, with the model's worst neighbour data. It comes from a lane_4mm run at ss outside CI on the design of commit 9f136a7, whose seed (5), codes and figures (0.331 UI, +0.46 ps) are those of the ss run of the clean-clone CI runs of commits 1eca055 and bf83d32. `tools/plot_eye.py` made it and `doc/eye_4mm_tt.png` from the waveforms of that run and of a tt run outside CI on the design of commit 52cc890, whose seed (25), code (67) and figures (0.398 UI, +1.06 ps) are those of the tt run of the same CI runs. `channel/plot_loss.py` made `doc/channel_loss.png`, `tools/plot_bathtub.py` made `doc/bathtub_ss.png` from the model at the link_model bench's trained deskew and trim codes, over ten records of random data, and `tools/plot_training.py` made `doc/training_trace_tt.png` from the link_model bench's training run at tt.

### How lane_4mm calibrates the model and picks its seed and neighbours

Before the transistor run the bench measures, for every one of rx_mismatch's 64 seeds, both receivers' thresholds in one node sweep a seed and their offsets at every trim code in one DC sweep of the code a seed. A receiver in calibration holds its node on the hold's tap between VH and VL, so the held level is taken from the tap rather than from a second, held receiver, whose opened feedback rails float in a DC sweep. The bench applies the logic's calibration rule to each, counting a receiver whose threshold lies within 50 µV of a crossing at whichever of the two codes leaves the model less margin, and the characterised link model ranks the seeds by its margin at the offsets that calibration leaves. The lane runs at the lowest, with the seed, its runner-up and the CPU that the choice took printed (59.7, 44.1 and 63.7 CPU seconds at tt, ss and ff in the clean-clone CI run of commit 1eca055).

The model cannot know the clock-to-data offset of the transistor lane to the picosecond, so lane_4mm measures it. The lane runs in one ngspice session. It starts at code 64 with the neighbours held still and stops after two calibration words that follow the 16 leading bits. The bench then finds the clock's position in the eye from every data transition in those words (the mean of each transition's distance to the next sampling edge less its distance from the previous one) and sets the model's clock-to-data offset so that the model, with its neighbours also still, gives the same figure at code 64 over the same bits. The training logic then runs in Icarus on the calibrated model of all 17 lanes, with the transistor lane as physical lane 1 and the calibrated offset as its own skew, and the bench takes the code that the logic found for that lane. At that code the calibrated model runs all 547,600 pairings of the legal shifts and the 256 random records for the two data and two clock neighbours over exactly the bits that the transistor lane will compare, taken from the calibration record's word clocks, in about 3 CPU seconds. The bench fails unless the searched and compared bits are equal. The bench alters the code sources, gives the neighbour sources the worst pairing's waveforms, and resumes the run, and 16 further words are compared with the bits sent. The calibration bits are never compared.

The model takes the serializer's latency in whole bits, the forwarded clock's parity and the neighbours' lag from a short transmit-only run, with the lag, the driver delay and the crosstalk all timed halfway up the near pad's first step (a lag beyond 40 ps fails the bench), and launches the clock trace's neighbours with the lane's skew, so that it sees the same bits on the same samplers as the transistors. The agreement row compares the transistor margin over the compared bits with the model's margin over the same bits, on the model with no offset fitted; the calibrated model's agreement is printed beside it, and project rows hold the model's worst setup and worst hold slack within 2 ps of the transistors' each and the fitted offset less the skew within 1 ps. The deskew line is characterised behind the receiver that drives it in the lane, because the receiver's 10 ps edges made the line about 2.5 ps slower than the sharper edges it was first characterised with. The locked row centre_error holds the trained code within 3 ps of the transistor eye centre of the compared bits.

### Run time

Wall and CPU times of every bench run, read from the `wall_s` and `cpu_s` that each bench prints, in the clean-clone CI run of commit 1eca055 on 8 cores, beside those of the clean-clone CI run of commit ee21d93, the design before the clock receiver's calibration, the lane benches' choice of their mismatch seed and the rx_calibration bench. `make run-times` prints the columns of this run from a signoff run's logs (`tools/run_times.py`); the earlier columns and the time-outs are typed in from that run and `signoff/arcplate.toml`. signoff starts eight runs at a time in the order of the specification's rows and then plants each fault in a copy of the tree and reruns its row at every corner, so CI's wall time is the longest chain of main runs plus the longest fault rerun. The receive top's flow is the longest main run. In that run each bench's time-out in `signoff/arcplate.toml` is at least twice its wall time. In the clean-clone run of commit d5080e7, whose benches run the same simulations, on a slower 8-core host (72.5 minutes, 460 CPU minutes), five are not: flow_rx took 39.7 minutes against 60, flow_tx's fault rerun 17.3 against 20, logic 15.8 against 20, link_model 5.2 against 10 and rx_mismatch 8.2 against 10, and none ran out (pending ci_cpu_margin).

| Bench | Runs | Before: wall a run (min) | CPU a run (min) | Now: wall a run (min) | CPU a run (min) | CPU in all (min) | Time-out (min) |
|---|---|---|---|---|---|---|---|
| flow_rx | once | 12.5 | 49.5 | 15.2 | 57.0 | 57.0 | 60 |
| flow_tx | once, and once more for a fault | 4.9 to 5.4 | 11.4 to 13.8 | 6.2 | 13.3 to 16.5 | 29.8 | 20 |
| lane_4mm | tt, ss, ff | 7.7 to 9.1 | 7.0 to 8.1 | 12.1 to 13.6 | 10.0 to 11.7 | 32.6 | 65 |
| lane_1mm | tt | 9.6 | 7.9 | 12.9 | 11.0 | 11.0 | 60 |
| link_model | tt, ss, ff, and three more for a fault | 1.3 to 1.9 | 1.8 to 2.3 | 1.7 to 2.2 | 2.4 to 2.7 | 15.2 | 10 |
| logic | once, and once more for a fault | 3.2 to 3.3 | 6.6 to 7.3 | 4.4 to 4.7 | 9.2 to 9.6 | 18.8 | 20 |
| deskew | tt, ss, ff | 0.6 to 1.1 | 1.3 to 1.4 | 0.6 to 1.0 | 1.3 to 1.6 | 4.4 | 10 |
| rx_mismatch | tt, ss, ff, and three more for a fault | 1.7 to 2.7 | 1.9 to 2.2 | 2.4 to 3.3 | 2.5 to 2.9 | 16.0 | 10 |
| rx_calibration | tt, ss, ff |  |  | 0.3 to 0.4 | 0.5 | 1.4 | 5 |
| rx_noise | tt, ss, ff | 0.6 to 0.7 | 0.5 | 0.8 to 1.1 | 0.5 to 0.6 | 1.5 | 5 |
| rx_supply | tt, ss, ff | 0.1 to 0.2 | 0.1 | 0.2 | 0.1 | 0.4 | 5 |
| all |  |  | 148.6 |  |  | 188.2 |  |

That run took 28.1 minutes and 189.4 CPU minutes (the shell's user and system time) and ended SIGNOFF FAIL (see Results). The clean-clone run of commit 9f136a7, nearly the same design, took 25.8 minutes and 170.9 CPU minutes and ended SIGNOFF OPEN. Against the run of ee21d93 the four lane runs took 13.0 CPU minutes more, of which the choice of the mismatch seed takes 0.7 to 1.1 a run (selection_cpu_s) and the same 136 or 144 compared bits 1.4 to 1.7 more a run. The receive top's flow took 7.5 CPU minutes more, the logic bench 5.0 and rx_calibration 1.4. Part of this is the host and not the design, because the two runs of nearly the same design lie 18.5 CPU minutes apart, 7.9 of them in the receive top's flow (49.1 and 57.0). The earlier clean-clone runs of one design took from 117.8 to 180.5 CPU minutes on different hosts, a spread of 1.5, which on a host as slow as the slowest would take this design past 250 CPU minutes (pending ci_cpu_margin).

The stages of the flow and lane benches in the same run follow, each cell the wall and CPU minutes. In a lane run the characterisation runs beside the transmit-only run, the operating point and the calibration bits, so its stages add up to more than the run's wall time. seed_tables and seed_choice make up the choice of the mismatch seed, whose CPU the lane benches also print as selection_cpu_s. In that run they printed it with no wall time, which stops `tools/run_times.py` before its stage tables, so the tables below were made from the same logs with that line left out. The benches now print selection_wall_s beside it. The transmit top routed in 4 passes from 503 violations after the first, and in 6 passes from 559 in its fault rerun, more than the one or two aimed at (pending tx_route_passes). The flow's stages up to global routing skip the flow's own metric reports, which no bench reads.

| flow_rx stage | tt |
|---|---|
| synthesis | 0.8 / 0.6 |
| floorplan | 0.8 / 0.6 |
| place | 2.9 / 3.8 |
| cts | 0.6 / 0.8 |
| global_route | 1.1 / 2.4 |
| detailed_route | 7.2 / 46.2 |
| finish | 1.1 / 1.7 |
| slack_slow | 0.2 / 0.3 |
| slack_fast | 0.2 / 0.3 |
| whole run | 15.2 / 57.0 |

| flow_tx stage | tt | tt, fault rerun |
|---|---|---|
| synthesis | 0.2 / 0.2 | 0.3 / 0.2 |
| floorplan | 0.4 / 0.3 | 0.5 / 0.3 |
| place | 1.2 / 1.8 | 1.8 / 3.7 |
| cts | 0.2 / 0.2 | 0.2 / 0.2 |
| global_route | 0.3 / 0.4 | 0.3 / 0.5 |
| detailed_route | 2.6 / 9.3 | 2.3 / 10.6 |
| finish | 0.6 / 0.6 | 0.4 / 0.5 |
| slack_slow | 0.1 / 0.1 | 0.1 / 0.1 |
| slack_fast | 0.1 / 0.1 | 0.1 / 0.1 |
| whole run | 6.2 / 13.3 | 6.2 / 16.5 |

| lane_4mm stage | ff | ss | tt |
|---|---|---|---|
| transmit_phase | 0.6 / 0.4 | 0.8 / 0.5 | 0.7 / 0.5 |
| seed_tables | 1.8 / 0.9 | 1.1 / 0.6 | 1.6 / 0.9 |
| characterisation | 2.0 / 1.7 | 1.9 / 1.7 | 1.9 / 1.7 |
| seed_choice | 0.2 / 0.1 | 0.1 / 0.1 | 0.1 / 0.1 |
| receiver_offsets | 0.4 / 0.3 | 0.2 / 0.2 | 0.4 / 0.3 |
| operating_point | 0.5 / 0.4 | 0.2 / 0.1 | 0.2 / 0.2 |
| calibration_bits | 2.3 / 1.7 | 2.1 / 1.5 | 2.1 / 1.5 |
| training | 0.3 / 0.2 | 0.3 / 0.2 | 0.2 / 0.2 |
| neighbour_search | 0.1 / 0.1 | 0.1 / 0.0 | 0.0 / 0.0 |
| compared_bits | 7.3 / 5.8 | 6.3 / 5.0 | 7.0 / 5.4 |
| analysis | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| crosstalk_jitter | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| whole run | 13.6 / 11.7 | 12.1 / 10.0 | 12.8 / 11.0 |

| lane_1mm stage | tt |
|---|---|
| transmit_phase | 0.7 / 0.4 |
| seed_tables | 1.7 / 0.9 |
| characterisation | 1.8 / 1.7 |
| seed_choice | 0.2 / 0.1 |
| receiver_offsets | 0.3 / 0.3 |
| training | 0.2 / 0.2 |
| neighbour_search | 0.1 / 0.0 |
| operating_point | 0.2 / 0.2 |
| compared_bits | 9.2 / 7.2 |
| analysis | 0.0 / 0.0 |
| crosstalk_jitter | 0.0 / 0.0 |
| whole run | 12.9 / 11.0 |

## Layout of the repository

| Folder | Contents |
|---|---|
| `lane/` | leaf blocks (one subcircuit a file) and the parents `tx_lane`, `rx_lane`, `clock_lane`, `lane` that benches include |
| `rtl/` | the logic of both dies in SystemVerilog, one module a file, with the tops `arcplate_tx` and `arcplate_rx` |
| `channel/` | trace parameters and the generator of the coupled RLGC ladders |
| `benches/` | the signoff benches `lane.py` (lane_4mm, lane_1mm), `deskew.py`, `rx_mismatch.py`, `rx_supply.py`, `rx_noise.py`, `link_model.py`, `logic.py` and `flow.py` (flow_rx, flow_tx), the crossed corners of the design runs, block decks in `benches/blocks/`, and the logic bench's harness, cocotb cases and tt parameters in `benches/logic/` |
| `arcplate/` | Python package: ngspice runner and session, PRBS7, word comparison, edge, timing and energy measurements, receiver mismatch, block characterisation, the link model and its tables of the 17-lane bus |
| `flow/` | the OpenROAD flow of each logic top: its script, design configuration, constraints, the clock-root cell and the per-corner slack report |
| `tools/` | device tables of the kit's transistors, eye, bathtub, training-trace and layout plots, the logic bench's parameter generator, the per-module size table of the logic, the wire-load, supply-noise and crossed-corner studies, and the datasheet's table of specification rows |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failure notes, plots |
| `tests/` | pytest cases, and `tests/faults/` with the planted faults (two in circuits, one in the logic, one in the layout's constraints) |

## Sign-off

The project needs the `signoff` command (read `signoff help`). `signoff run signoff/arcplate.toml` runs every bench at its corners, plants each fault in `tests/faults/` in a copy of the tree and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which CI prints.

## Commands

On a fresh machine with ngspice, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, and `signoff`:

```
make setup && signoff sim signoff/arcplate.toml lane_4mm --corner tt
```

sets up the Python environment and runs the 4 mm lane at the typical corner. The tests run with

```
make test
```

`.ci/run` runs the tests and then `signoff run` whole, and fails on SIGNOFF FAIL or ERROR. `make logic` runs the logic bench alone, `make flow` the flow benches of both logic tops one after the other, `make layout-plots` draws their layouts from those runs, and `build/venv/bin/python tools/logic_size.py` prints the size table of the logic. Longer runs are make targets: `make model-benchmark` prints the model's speed on 17 lanes of PRBS7, `make bathtub` redraws the bathtub plot, `make training-trace` the training trace, `make supply-domains` runs lane_4mm at tt with vdd and vddtx at opposite ends of their range, `make wire-study` runs the wire-load study (about 3 CPU hours), `make noise-study` the supply-noise study (about 90 CPU minutes), `make crossed-corners` the block benches at the crossed corners (about 40 minutes on 2 cores), and `make logic-parameters` characterises the blocks at tt again for the logic bench.
