# caber-read

caber-read is a bitline sense channel for cross-point resistive memory on SKY130 at 1.8 V.
It turns the few millivolts that a voltage-mode read leaves on a bitline into a count. A
second-order continuous-time noise-shaping loop runs at 100 MHz, and a counter that adds 100
of its decisions is the decimation filter. The 1-bit feedback spans -2.5 to 22.5 mV, so an
input from 0 to 20 mV gives a count from 10 to 90 (4 counts per millivolt). At start-up the
channel trims its own feedback scale so that a 16 mV reference reads 74.

```
 bl  ──┐                                                             clk
       ├─mux─► int1 (-gm1, 1 pF) ─v1─► int2 (+gm2, 0.5 pF) ─v2─► comparator ──q──► caber_control
 ref ──┘  cal    ▲  rst_int              ▲  rst_int      vcm ─┘   (q = v2 < vcm)      count[7:0] trim[4:0]
                 │ +Ispan·q − Ispan/10   │ +I2·q                                        ready
                 └──────── feedback (5-bit trim) ◄── q, qb ───────────┘   trim[4:0], cal, rst_int
 bias (constant gm): vbp vbpc vbn vbnc to every block, vcm and vdump near vdd/2
```

## Blocks

| cell | file | contents |
|---|---|---|
| caber_bias | `spice/caber_bias.spice` | weak-inversion beta multiplier with start-up, wide-swing cascode gates, vcm and vdump followers |
| caber_int1 | `spice/caber_int1.spice` | input mux, PMOS-input folded-cascode gm-C integrator on 1 pF MIM, reset switch |
| caber_int2 | `spice/caber_int2.spice` | NMOS-input folded-cascode gm-C integrator on 0.5 pF MIM, reset switch |
| caber_feedback | `spice/caber_feedback.spice` | trimmed Ispan, Ispan/10 and I2 sources steered by q |
| caber_comparator | `spice/caber_comparator.spice` | clock buffer, preamplifier, StrongARM latch, SR latch |
| caber_control | `rtl/caber_control.sv` | counter, sense sequence, start-up search and restore |

`spice/caber_channel.spice` wires the five analog blocks. The integrator resets tie v1
and v2 to vdump, so feedback current that flows while the channel idles never reaches vcm.
The direct path I2 is half of Ispan, which keeps the loop out of long limit cycles with
the second integrator's excess delay (`doc/design_notes.rst`, Loop).

int2 is drawn. `layout/caber_int2.tcl` places it in Magic with the kit's device generators,
`make layout` writes `build/layout/caber_int2.gds`, and `signoff/caber_int2.toml` checks its
DRC, LVS and gain on the extracted netlist. The channel still simulates its schematic.

## Results

All figures below come from one run of `.ci/run` (which runs `signoff run
signoff/caber_read.toml`) on a clean clone on 2026-12-22 at 23:30 UTC. Every analog
figure is a **schematic** figure: no block is drawn or extracted yet. The model bench's figures
come from the **static model** and from transistor senses at the code it picks. Only
SIGNOFF PASS would be a sign-off; that run ended SIGNOFF OPEN, with the two rows and the
unbuilt parts listed in `signoff/pending`.

Whole channel with its logic (`channel` bench: start-up search, then one sense of each cell):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code after the search | 13 | 20 | 5 |
| reference (16 mV) count | 74 | 75 | 74 |
| P 200k / AP 260k counts | 48 / 39 | 48 / 39 | 48 / 39 |
| P 100k / AP 130k counts | 83 / 68 | 85 / 68 | 84 / 67 |
| sep_small (row: at least 5) | 9 | 9 | 9 |
| sep_large (row: at least 5) | 15 | 17 | 17 |
| power over a counted microsecond (row: at most 250 uW at tt) | 137 uW | | |
| least distance of v1 or v2 from a rail | 0.86 V | 0.75 V | 0.96 V |
| vcm peak to peak over a counted microsecond (own row: 0.1 mV, **open**) | 0.31 mV | 0.22 mV | 0.37 mV |

Over five mismatch samples at tt, each trimmed by its own search, sep_small is 8 to 9 and
the reference reads 74 to 75.

Transfer (`model` bench: the static model picks the code, transistors sense at it):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| reference count on transistors (row: 72 to 76) | 73 | 74 | 74 |
| fit error of the 0 to 20 mV levels (row: at most 3 counts) | 1.0 | 1.2 | 1.0 |
| model against transistors (row: at most 3 counts) | 2.0 | 1.9 | 2.0 |
| reversals (row: 0) | 0 | 0 | 0 |
| rail margin in those senses (row: at least 0.4 V) | 0.86 V | 0.75 V | 0.94 V |

Blocks:

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| int1 gain / fu / phase margin | 77.0 dB / 2.95 MHz / 63.8 deg | 77.2 / 2.43 / 66.5 | 76.0 / 3.59 / 60.8 | `int1_ac` |
| int1 input noise, 1 kHz to 1 MHz | 58.8 uV | 58.2 uV | 60.7 uV | `int1_ac` |
| int1 offset, sigma of 30 samples | 1.27 mV | | | `int1_ac` |
| int1 compression at 20 mV | 0.43 % | 0.56 % | 0.33 % | `int1_dc` |
| int2 gain / fu / phase margin | 69.6 dB / 3.12 MHz / 82.8 deg | 68.7 / 2.47 / 83.2 | 70.3 / 3.92 / 81.7 | `int2_ac` |
| comparator hysteresis / kickback at v2 | 0.011 / 0.0015 mV | 0.002 / 0.002 | -0.009 / 0.001 | `comparator` |
| comparator delay at 1 mV overdrive | 0.48 ns | 0.71 ns | 0.36 ns | `comparator` |
| comparator offset, 3 sigma about the mean of 10 samples | -3.5 to 4.6 mV | | | `comparator` |
| largest / smallest trim step | 2.78 / 1.52 % | 2.78 / 1.52 % | 2.78 / 1.53 % | `feedback_dc` |
| bias settling after vdd reaches 1.5 V | 1.69 us | 0.80 us | 0.85 us | `bias_startup` |
| vcm / vdd | 0.493 | 0.480 | 0.502 | `bias_startup` |
| v1, v2 from the rails after 8 reset cycles, from vcm (own row: 5 mV, **open**) | 170 mV | 146 mV | 177 mV | `reset_recovery` |

Logic: the self-checking bench reports 0 failures and 0 unknown outputs after reset in
Icarus; the stock OpenROAD flow (sky130hd) routes it with 0 violations, 0.82 ns of setup
slack and 0.11 ns of hold slack at its slow and fast corners with a 5 % derate. The three
planted faults (two in circuits, one in the logic) are each caught.

Time: one sense of the schematic channel takes about 25 s of CPU (the channel run at tt
took 278 s for 17.8 us of simulated time, which holds 10 senses of 1.58 us and 1.1 us of
reset). CI's wall time was 559 s on this 8-core machine (`.ci/run` prints it).

## Running it

Two commands cover the usual work. The first runs the whole channel at the typical
corner (start-up search, then P and AP cells of both banks) and prints the four cells'
counts, the trim code and the reference count:

```
make channel
```

The second builds everything and passes the tests, which include `signoff run` on every
configuration in `signoff/`:

```
make test
```

The project needs `signoff`, the sign-off command installed on this machine, together
with ngspice, Icarus Verilog, Magic, KLayout, OpenROAD-flow-scripts and the SKY130 PDK
under `$PDK_ROOT`.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means every
failing item is on the open list in `signoff/pending`, which CI prints.

Benches are in `benches/`, the model and its search in `model/`, and the logic's flow
script in `flow/`. The design review and the design notes are in `doc/`.
