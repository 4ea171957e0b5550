# arcplate

arcplate is the data slice of a die-to-die PHY for chiplets on a silicon interposer. It carries 16 single-ended data lanes and a spare at 8 Gb/s each, with a forwarded half-rate 4 GHz clock. Every lane is AC-coupled through the capacitively coupled latching receiver of proximity communication, so the transmit and receive dies keep separate supplies. The design is pre-layout on ASAP7 low-threshold FinFETs at 0.70 V ±5% and 0 to 105 °C.

One data lane and the clock lane are transistor netlists in `lane/`. The other 15 lanes appear in the benches as PRBS sources on the coupled traces.

## Block diagram

```
 TX die (vddtx)                                            interposer                       RX die (vdd)
 d0..d7 @1G -> serializer 8:1 -> tx_driver -> pad 120f ==== trace 1 or 4 mm ==== pad 120f -> rx_frontend -> deskew_line -> sampler (ck)  -> deserializer 1:8 -> q0..q7, ck1
               c1 c2 c4         strong/weak                 10% Cm to each              Cc     ^ rx_bias    k0..k5        sampler (ckb)      divider, rstb
                                                            neighbour
 clock lane: c4q -> serializer_half_rate (1010) -> tx_driver -> pad ==== trace ==== pad -> rx_frontend -> clock_buffer -> ck, ckb to 17 lanes
```

The clock leaves through a copy of the serializer's last stage half a UI after the data. At the receiver, the deskew line's mid-code delay matches the clock buffer's delay, so the clock edge sits near the centre of the eye.

## Results

All figures come from ngspice on the transistor schematic (no layout exists on this kit), from `signoff run signoff/arcplate.toml` in `.ci/run` on a clean clone. The lane figures are from the lane benches `lane_4mm` and `lane_1mm`, with PRBS7 words through the whole lane, both neighbours of the data and clock traces switching on other seeds, a fixed deskew code of 34 and strong drive. A run of 136 compared bits shows that the lane carries data. It says nothing about a low error rate.

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| PRBS7 errors, 4 mm (0) | 0 of 136 | 0 of 136 | 0 of 136 | lane_4mm |
| PRBS7 errors, 1 mm, typical (0) | 0 of 136 | | | lane_1mm |
| Sampling margin, 4 mm (at least 0.30 UI) | 0.433 UI | 0.409 UI | 0.439 UI | lane_4mm |
| Clock position in the eye, 4 mm (centre error) | +0.6 ps | +0.8 ps | -1.1 ps | lane_4mm |
| Energy with a sixteenth of the clock lane, 4 mm (at most 0.6, stretch 0.4 pJ/bit) | 0.208 pJ/bit | 0.166 pJ/bit | 0.259 pJ/bit | lane_4mm |
| Energy, 1 mm | 0.124 pJ/bit | | | lane_1mm |
| VH / VL excursion under traffic, 4 mm | 3.2 / 3.1 mV | 1.7 / 1.7 mV | 4.6 / 4.2 mV | lane_4mm |
| Sampler setup / hold at 10% push-out | 0.5 / 6.5 ps | -0.2 / 8.5 ps | 1.6 / 4.8 ps | lane_4mm |
| Deskew range (at least 0.5 UI) | 1.36 UI | 1.65 UI | 1.13 UI | deskew |
| Deskew largest step (at most 4 ps), backward steps (0) | 3.14 ps, 0 | 3.83 ps, 0 | 2.62 ps, 0 | deskew |

The energy limit holds at the typical corner only, and the other corners are printed for reference. The rows of the link model, the receiver's supply and mismatch benches, training and the logic are not built yet. They stand in `signoff/pending` with every other open item, including a deskew span short of the 1.4 UI that training needs (at tt and ff) and pattern jitter of 10 ps in the deskew line at ss code 63.

![eye at the samplers, 4 mm, tt](doc/eye_4mm_tt.png)

The eye is out minus outb at the samplers' inputs, folded on the ck rising edges of the tt lane_4mm run. `tools/plot_eye.py` made it from that run's waveforms, and `channel/plot_loss.py` made `doc/channel_loss.png`.

`doc/datasheet.rst` has the block figures, `doc/design_review.rst` the review of the plan and `doc/failures.rst` the design failures met so far.

## Layout of the repository

| Folder | Contents |
|---|---|
| `lane/` | leaf blocks (one subcircuit a file) and the parents `tx_lane`, `rx_lane`, `clock_lane`, `lane` that benches include |
| `channel/` | trace parameters and the generator of the coupled RLGC ladders |
| `benches/` | `lane.py` (the lane benches `lane_4mm` and `lane_1mm`) and block benches in `benches/blocks/` |
| `arcplate/` | Python package: ngspice runner, PRBS7, word comparison, edge, timing and energy measurements |
| `tools/` | device tables of the kit's transistors, eye plot |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design review table, design failure notes, plots |
| `tests/` | pytest cases |

## Sign-off

The project needs the `signoff` command (read `signoff help`). `signoff run signoff/arcplate.toml` runs every bench at its corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which CI prints.

## Commands

On a fresh machine with ngspice, the ASAP7 kit under `$PDK_ROOT` and `signoff`:

```
make setup && signoff sim signoff/arcplate.toml lane_4mm --corner tt
```

sets up the Python environment and runs the 4 mm lane at the typical corner. The tests run with

```
make test
```

`.ci/run` runs the tests and then `signoff run` whole, and fails on SIGNOFF FAIL or ERROR.
