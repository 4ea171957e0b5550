Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are grouped by block and kept in the order they were met.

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
   With the node capacitor and the VH/VL decoupling returned to vss alone, a 30 mV supply step took 12.3 mV off the hold margin at tt. Cause: the held node and the bias rails stayed put while the threshold moved with the supply. Fix: both are split between vdd and vss, and the step now costs 1.2 to 1.9 mV.

Feedback too strong
   Symmetric 8-fin feedback slowed the 80 mV step past 50 ps at ss (65 ps with a step reduced by the offset). Fix: 6-fin nmos and 9-fin pmos feedback.

Relaxation time read from traffic
   τ_fb read from the PRBS waveform came out at 90 to 130 ps because the channel's slow tail keeps coupling into the node. Fix: τ_fb is measured on a second receiver stepped directly at its pad.

Metastable operating point
   At ff the operating point can settle with the node at the threshold. Fix: every bench has a lead-in before its first counted edge.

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

Deskew span short of 1.4 UI at ff (three attempts, open)
   The delay per ideal femtofarad varies from 0.80 to 1.26 over the corners after cscale, a spread of 1.57, because the gate capacitance of the kit's devices moves with the corner (Cgg -15% at ss, +22% at ff) while the unit capacitors move the other way. A span of 1.4 UI at ff together with steps of at most 4 ps at ss needs a spread of 1.44 or less.
   Attempt 1, plain inverter stages sized for the ss step: 1.36 UI at tt, 1.65 UI at ss, 1.13 UI at ff, largest step 3.83 ps at ss.
   Attempt 2, a 2 kΩ series resistor in each stage: spread 1.28, but 35 ps of PRBS7 jitter at code 63 at tt.
   Attempt 3, 1 kΩ source degeneration: spread 1.30, but 10 to 15 ps of jitter.
   The design keeps attempt 1, which meets the specification's deskew rows and the 1 UI of the architecture at every corner. The 1.4 UI span stays open in the pending list.

Pattern jitter at ss, code 63 (open)
   PRBS7 jitter at code 63 is 10.2 ps at ss against 2 ps in the timing budget. Cause: the nodes do not settle within a bit on the slow, hot corner. Larger stages (6n/7p) cut it to 5.9 ps in a trial but also shrank the span. Not fixed.

Sampler and deserializer
------------------------

Sampler aperture
   The classic StrongARM gave an aperture of 10.8 to 11.6 ps at tt and 13.5 ps at ss, mostly hold, because the regeneration current flows through the input pair while the data moves. Wider devices made it worse, and a shorting device between the input drains raised hold to 14.4 ps. Fix: the clock devices sit above the input pair, and a clock-gated bypass to ground on each side carries the regeneration current. The aperture is now 5.1 ps at tt and 6.2 ps at ss.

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
   The first 4 mm run at tt stopped with no alignment: the best offset left 28 of 64 bits wrong. Cause: with the reset released earlier, the first words after reset held two bits from before the first sent word, so the record started at a negative offset that the search does not cover. Fix: the coarse alignment starts two words in, and words with bits outside the sent record are dropped together with lead-in words.
