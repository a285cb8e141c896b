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
| caber_bias | `spice/caber_bias.spice` | weak-inversion beta multiplier with start-up, wide-swing cascode gates, class-AB vcm and vdump buffers on one tap |
| caber_int1 | `spice/caber_int1.spice` | input mux, PMOS-input folded-cascode gm-C integrator on 1 pF MIM (degenerated 220/2 pair, tail capacitor), reset switch |
| caber_int2 | `spice/caber_int2.spice` | NMOS-input folded-cascode gm-C integrator on 0.5 pF MIM of its own, reset switch |
| caber_feedback | `spice/caber_feedback.spice` | trimmed Ispan, Ispan/10 and I2 sources steered by q, unit gates driven by a follower with a start-up boost |
| caber_comparator | `spice/caber_comparator.spice` | clock buffer, preamplifier with a filtered reference input, StrongARM latch, SR latch |
| caber_control | `rtl/caber_control.sv` | counter, sense sequence, start-up search and restore, every output from a flip-flop |

`spice/caber_channel.spice` wires the five analog blocks. The integrator resets tie v1
and v2 to vdump, which the bias holds within 2 mV of vcm whatever the feedback dumps into
it, so each sense starts at the loop's balance. The direct path I2 is 0.79 of Ispan, in
the same ratio to gm2 that keeps the loop out of long limit cycles with the second
integrator's excess delay (design notes, Loop and Second integrator).

int1, int2 and the feedback block are drawn. Each has a short Magic script in `layout/`
that places the kit's device generators, and `make layout` writes `build/layout/`. Each has
a configuration of its own (`signoff/caber_int1.toml`, `caber_int2.toml`,
`caber_feedback.toml`) that checks DRC, LVS and the block's row on its extraction. The
bias and the comparator are not drawn.

| block | size | area | layout |
|---|---|---|---|
| caber_int1 | 285.0 x 130.0 um | 37,047 um² | [picture](doc/caber_int1_layout.png) |
| caber_int2 | 66.6 x 42.8 um | 2,847 um² | [picture](doc/caber_int2_layout.png) |
| caber_feedback | 140.3 x 296.7 um | 41,631 um² | [picture](doc/caber_feedback_layout.png) |

The areas are signoff's figures for each block's GDS. Every bench of `caber_read.toml`,
the channel's among them, simulates the extractions of the three drawn blocks and the
schematics of the other two. `make extracted` takes each extraction from `signoff extract`
and merges parallel identical devices into one device with m = mult = n
(`layout/merge_parallel.py`), because Magic lists every finger and unit apart and the
channel then ran four to five times slower. The feedback array straps the inner nodes of
each group's unit stacks for that reason (design notes, Feedback layout).

## Results

All figures below come from one run of `.ci/run` on a clean clone with an empty HOME on
2026-12-23 at 05:28 UTC, which ran `signoff run` on `signoff/caber_int2.toml` and
`signoff/caber_read.toml`. Every figure of the channel and its blocks is a **schematic**
figure, except int2's own block figures marked extracted. The model bench's figures come
from the **static model** and from transistor senses at the code it picks. Only SIGNOFF
PASS would be a sign-off. `caber_int2` ended SIGNOFF PASS. `caber_read` ended SIGNOFF OPEN,
with one row (int1's offset at three sigma) and the unbuilt parts listed in
`signoff/pending`. Since that run a row on int1's settling after an input step
(int1_step_error) has joined the pending list: a sense whose input stepped by 20 mV as its
reset began reads about 3 counts low.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high),
ff_hot (1.98 V, 70 C, low) and ss_low_rc, short for the corner `ss_cold_passives_low`
(ss transistors at 1.62 V and 0 C with resistors and capacitors low).

Whole channel with its logic (`channel` bench: start-up search after 1 us of reset, then
one sense of each cell):

| figure | tt | ss_cold | ff_hot | ss_low_rc |
|---|---|---|---|---|
| trim code after the search | 13 | 13 | 11 | 16 |
| reference (16 mV) count | 74 | 75 | 75 | 74 |
| P 200k / AP 260k counts | 48 / 40 | 49 / 40 | 49 / 40 | 48 / 39 |
| P 100k / AP 130k counts | 82 / 68 | 83 / 69 | 82 / 68 | 82 / 68 |
| sep_small (row: at least 5) | 8 | 9 | 9 | 9 |
| sep_large (row: at least 5) | 14 | 14 | 14 | 14 |
| power over a counted microsecond (row: at most 250 uW at tt) | 176 uW | 128 uW | 255 uW | 166 uW |
| vcm peak to peak over a counted microsecond (own row: 0.1 mV) | 0.050 mV | 0.040 mV | 0.058 mV | 0.076 mV |
| least distance of v1 or v2 from a rail | 0.86 V | 0.76 V | 0.96 V | 0.75 V |

Over five mismatch samples at tt, each trimmed by its own search, sep_small is 8 to 9 and
the reference reads 74 in every sample.

Power-up (`power_up` bench: vdd ramps in 0.1 us, reset is held 5 us, then the search and
one sense of a bitline held at 16 mV):

| figure | tt | ss_cold | ff_hot | ss_low_rc |
|---|---|---|---|---|
| trim code after the search | 13 | 13 | 11 | 16 |
| reference count (row: 72 to 76) | 74 | 75 | 75 | 74 |
| 16 mV on the bitline | 74 | 75 | 75 | 74 |
| feedback current within 2 % after vdd passes 1.5 V (`bias_startup`, row: 5 us) | 3.70 us | 4.54 us | 3.04 us | 4.00 us |

Transfer (`model` bench: the static model picks the code, transistors sense at it):

| figure | tt | ss_cold | ff_hot | ss_low_rc |
|---|---|---|---|---|
| code kept | 14 | 15 | 12 | 17 |
| reference count on transistors (row: 72 to 76) | 72 | 72 | 74 | 73 |
| fit error of the 0 to 20 mV levels (row: at most 3 counts) | 0.3 | 0.3 | 0.4 | 0.8 |
| model against transistors (row: at most 3 counts) | 1.7 | 2.6 | 1.6 | 1.9 |
| reversals (row: 0) | 0 | 0 | 0 | 0 |
| rail margin in those senses (row: at least 0.4 V) | 0.86 V | 0.76 V | 0.96 V | 0.75 V |
| first high decision of a 0 mV sense after release (own row: 400 ns) | 9 ns | 9 ns | 99 ns | 9 ns |
| spare trim codes with int1's offset at plus and minus 1.5 mV (own row: 1) | 9 | 10 | 7 | 9 |

Blocks:

| figure | tt | ss_cold | ff_hot | ss_low_rc | run |
|---|---|---|---|---|---|
| int1 gain / fu / phase margin | 81.9 dB / 2.01 MHz / 71.5 deg | 81.4 / 1.52 / 69.0 | 81.0 / 2.81 / 70.6 | 80.6 / 2.71 / 64.0 | `int1_ac` |
| int1 input noise, 1 kHz to 1 MHz | 67.9 uV | 68.7 uV | 66.9 uV | 57.1 uV | `int1_ac` |
| int1 offset, sigma / far ends of 3 sigma, 30 samples (own row: 1.5 mV, **open**) | 0.51 mV / -1.65 and +1.39 mV | | | | `int1_ac` |
| int1 compression at 20 mV | 0.36 % | 0.44 % | 0.29 % | 0.43 % | `int1_dc` |
| int2 gain / fu / phase margin | 72.3 dB / 3.43 MHz / 80.0 deg | 71.6 / 2.73 / 80.7 | 72.8 / 4.31 / 78.6 | 70.4 / 4.00 / 78.9 | `int2_ac` |
| int2 gain / fu / phase margin, **extracted** | 73.6 dB / 3.29 MHz / 75.4 deg | 72.8 / 2.63 / 76.5 | 74.1 / 4.10 / 73.6 | | `int2_ac` in `caber_int2` |
| comparator hysteresis / kickback at v2 | 0.064 / 0.002 mV | 0.051 / 0.002 | 0.050 / 0.002 | 0.048 / 0.002 | `comparator` |
| comparator delay at 1 mV overdrive | 0.48 ns | 0.71 ns | 0.36 ns | 0.72 ns | `comparator` |
| comparator offset, 3 sigma about the mean of 10 samples | -3.9 to 4.6 mV | | | | `comparator` |
| largest / smallest trim step | 2.78 / 1.52 % | 2.78 / 1.52 % | 2.78 / 1.53 % | 2.78 / 1.51 % | `feedback_dc` |
| smallest trim step over 10 samples | 1.48 % | | | | `feedback_dc` |
| bias settling after vdd reaches 1.5 V | 1.97 us | 2.91 us | 1.40 us | 2.00 us | `bias_startup` |
| vcm / vdd | 0.491 | 0.482 | 0.495 | 0.480 | `bias_startup` |
| v1, v2 from the rails after 8 reset cycles, from vcm (own row: 5 mV) | 2.5 mV | 3.8 mV | 3.2 mV | 3.2 mV | `reset_recovery` |

int2's layout is 66.6 um by 42.8 um (2847 um²). It passes the kit's DRC and Magic's,
and LVS, and `caber_int2` ended SIGNOFF PASS.

Logic: the self-checking bench reports 0 failures and 0 unknown outputs after reset in
Icarus. The stock OpenROAD flow (sky130hd) routes it with 0 violations, 0.83 ns of setup
slack and 0.10 ns of hold slack at its slow and fast corners with a 5 % derate. The four
planted faults (two in circuits, one in the logic, one in int2's layout) are each caught.

Time: `make channel` from a clean clone took 5.9 minutes of CPU for 17.8 us of simulated
time, which holds 10 senses. CI's wall time was 1055 s on this 8-core machine (`.ci/run`
prints it).

## Running it

Two commands cover the usual work. The first simulates the whole channel at the typical
corner (the start-up search, then P and AP cells of both banks). It takes about five
minutes and prints the trim code, the reference count and the four cells' counts as a
table. It exits 0 whenever the channel ran to its end; rows are judged by the second
command.

```
make channel
```

The second builds everything, installs the Python packages in `requirements.txt`, and
passes the tests, which include `signoff run` on every configuration in `signoff/`:

```
make test
```

The machine must provide `signoff` (the sign-off command), ngspice with its d_cosim code
model and Icarus bridge, Magic, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, and
the SKY130 PDK under `$PDK_ROOT`. make and Icarus Verilog come from the distribution's
packages, which `.ci/run` installs when they are missing. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the open list in
`signoff/pending`, which CI prints.

Runs too long for CI are make targets whose results are kept in `doc/`:

| target | what it runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at five crossings of supply, temperature and the passives' corners | Crossings |
| `make idle-sense` | P 200k after a short gap and after 20 us of idle, four mismatch samples | Idle sense |

Benches are in `benches/`, the model and its search in `model/`, the logic's flow script in
`flow/`, and the records' configuration in `records/`. The design review, the design notes
and the records are in `doc/`.
