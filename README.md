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

RESULTS_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| `lane/` | leaf blocks (one subcircuit a file) and the parents `tx_lane`, `rx_lane`, `clock_lane`, `lane` that benches include |
| `channel/` | trace parameters and the generator of the coupled RLGC ladders |
| `benches/` | `lane.py` (the lane benches `lane_4mm` and `lane_1mm`) and block benches in `benches/blocks/` |
| `arcplate/` | Python package: ngspice runner, PRBS7, word comparison, edge, timing and energy measurements |
| `tools/` | device tables of the kit's transistors |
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
