# caber-read

caber-read is a bitline sense channel for cross-point resistive memory on SKY130 at 1.8 V.
It turns the few millivolts that a voltage-mode read leaves on a bitline into a count. A
second-order continuous-time noise-shaping loop runs at 100 MHz, and a counter that adds 100
of its decisions is the decimation filter. The 1-bit feedback spans -2.5 to 22.5 mV, so an
input from 0 to 20 mV gives a count from 10 to 90 (4 counts per millivolt). At start-up the
channel trims its own feedback scale so that a 16 mV reference reads 74.

The [datasheet](doc/datasheet.rst) gives the ports, the operating conditions, every row at
every corner, the timing of a sense and of the search, the power-up, trim_load and tracking
procedures, and the plots of the transfer, INL, histograms and sensitivity.

```
 bl  ──┐                                                             clk
       ├─mux─► int1 (-gm1, 1 pF) ─v1─► int2 (+gm2, 0.5 pF) ─v2─► comparator ──q──► caber_control
 ref ──┘  cal    ▲  rst_int              ▲  rst_int      vcm ─┘   (q = v2 < vcm)      count[7:0] trim[4:0]
                 │ +Ispan·q − Ispan/10   │ +I2·q                                        ready
                 └──────── feedback (5-bit trim) ◄── q, qb ───────────┘   trim[4:0], cal, rst_int
 bias (constant gm): vbp vbpc vbn vbnc to every block, a divider tap to each column's buffers (vcm, vdump)
```

## Blocks

| cell | file | contents |
|---|---|---|
| caber_bias | `spice/caber_bias.spice` | weak-inversion beta multiplier with start-up, wide-swing cascode gates, the divider tap that every column's buffers share |
| caber_buffers | `spice/caber_buffers.spice` | a column's RC filter off the shared tap, class-AB vcm and vdump followers on the filtered tap |
| caber_int1 | `spice/caber_int1.spice` | input mux, PMOS-input folded-cascode gm-C integrator on 1 pF MIM (degenerated 220/2 pair with a capacitor across each source resistor, short degenerated mirror whose gates hang on a native follower), reset switch |
| caber_int2 | `spice/caber_int2.spice` | NMOS-input folded-cascode gm-C integrator on 0.5 pF MIM of its own, reset switch |
| caber_feedback | `spice/caber_feedback.spice` | trimmed Ispan, Ispan/10 and I2 sources steered by q, unit gates driven by a follower with a start-up boost |
| caber_comparator | `spice/caber_comparator.spice` | clock buffer, preamplifier with a filtered reference input, StrongARM latch, SR latch |
| caber_control | `rtl/caber_control.sv` | counters of a bank of columns, sense sequence and lengths, start-up search and restore, background tracking of the trim, self-referenced read, every output from a flip-flop |

`spice/caber_channel.spice` wires the six analog blocks, a bank of one column. The integrator
resets tie v1 and v2 to vdump, which the column's buffers hold within 2 mV of vcm whatever the
feedback dumps into it, so each sense starts at the loop's balance. The direct path I2 is 0.79 of Ispan, in
the same ratio to gm2 that keeps the loop out of long limit cycles with the second
integrator's excess delay (design notes, Loop and Second integrator).

int1, int2 and the feedback block are drawn. Each has a short Magic script in `layout/`
that places the kit's device generators, and `make layout` writes `build/layout/`. Each has
a configuration of its own (`signoff/caber_int1.toml`, `caber_int2.toml`,
`caber_feedback.toml`) that checks DRC, LVS and the block's row on its extraction. The
bias, the column buffers and the comparator are not drawn.

| block | size | area | layout |
|---|---|---|---|
| caber_int1 | 291.7 x 130.8 um | 38,153 um² | [picture](doc/caber_int1_layout.png) |
| caber_int2 | 66.6 x 42.8 um | 2,847 um² | [picture](doc/caber_int2_layout.png) |
| caber_feedback | 140.1 x 298.1 um | 41,856 um² | [picture](doc/caber_feedback_layout.png) |

The areas are signoff's figures for each block's GDS. Every bench of `caber_read.toml`,
the channel's among them, simulates the extractions of the three drawn blocks and the
schematics of the other three. `make extracted` takes each extraction from `signoff extract`
and merges parallel identical devices into one device with m = mult = n
(`layout/merge_parallel.py`), because Magic lists every finger and unit apart and the
channel then ran four to five times slower. The feedback array straps the inner nodes of
each group's unit stacks for that reason (design notes, Feedback layout).

### Trim tracking

The one-point trim goes stale as the temperature moves, because the scale follows
1/(n·UT). The design review (DR-6) estimated that a channel trimmed at 0 C would read the
reference at about 61 at 70 C. On transistors at tt it read 69, 3 codes away (`make
temperature`, below), and the datasheet states that a code holds within ±15 K of its
search without tracking. caber_control therefore repeats the reference sense in the background and moves the
code one step at a time. Tracking needs no port of its own.

A tracking sense falls due after TRACK_SENSES user senses or TRACK_CYCLES clock cycles
since the last trim event (the end of the search or restore, or a tracking sense),
whichever comes first. Nothing happens while the channel is idle. The next accepted start
runs the tracking sense with cal high and then the user's sense with cal low, both in one
busy period, so ready stays low until the user's count is written. The tracking sense
writes only the trim. A reference count below 72 steps the code down by one and a count
above 76 steps it up by one, and the code saturates at 0 and 31. The new code applies to
the user's sense that follows. A code step is 1.5 to 2.8 % of the scale (`feedback_dc`
below), 1 to 2 counts at the reference, so the 5-count window keeps the code from hunting.

| parameter | default | meaning |
|---|---|---|
| TRACK_SENSES | 1024 | user senses after which a tracking sense is due |
| TRACK_CYCLES | `2**20` | clock cycles after which a tracking sense is due, about 10.5 ms at 100 MHz |
| TRACK_LOW | 72 | a tracking count below this steps the code down |
| TRACK_HIGH | 76 | a tracking count above this steps the code up |

The transistor benches sense at most 10 times within tens of microseconds, far from 1024
senses or 10.5 ms, so no tracking sense runs in them. The `channel` bench at tt gave the
same figures with tracking in the logic as the tt column below (`signoff sim
signoff/caber_read.toml channel --corner tt` with the RTL of commit b26e62d).
The logic bench sets TRACK_SENSES to 4 and TRACK_CYCLES to 3000. It covers tracking by
senses and by cycles, a loop gain that drifts from 1.0 to 0.8 and back by 0.002 a sense,
saturation at codes 0 and 31, starts while busy, and resets in a user sense, a tracking
sense and the search. In the drifting case the code follows from 13 down to 4 and back to
12 in single steps, and the bench's reference stays within a count of the window (behavioural
loop of the logic bench, commit 085c9d8).

### Bank of columns and the self-referenced read

caber_control drives a bank of COLUMNS channels with one cal and one rst_int, and keeps a
trim code, a counter and a comparator input for each column. Every column searches,
restores and tracks its own code in the same senses as the others, so a bank trims in the
six senses of one channel. A user sense counts 100, 200 or 400 decisions (length 0, 1 or 2,
with 3 taken as 2), and the count is 9 bits wide for that reason. The datasheet gives the
ports and the cycle-by-cycle sequence of the self-referenced read, in which each cell is
sensed, written P, sensed again and written back AP when its count rose by the threshold.

| parameter | default | meaning |
|---|---|---|
| COLUMNS | 1 | columns in the bank |
| SETTLE_CYCLES | 20 | cycles with cal and rst_int high before each sense of a self-referenced read, and after its write-back |
| WRITE_CYCLES | 1000 | cycles that a write may wait for write_done before it is abandoned with write_error |

A column whose restored code misses its check searches again, and the other columns keep
theirs and sense alongside it. We chose this over searching every column again because a
good stored code is worth keeping, and the search takes the same six senses either way.
write_done is taken on its rising edge, so an acknowledge that is stuck high ends no write
and gives write_error instead. ready rises 20 cycles after the write-back's write_done, so
a sense started at once finds its bitline settled.

At one column, length 0 and selfref 0 the logic must run every sequence of the single
channel cycle for cycle, because the transistor runs of the channel depend on it. `make
lockstep` checks this in Icarus. It runs the logic against the single-channel logic of
commit 25e71b3 (kept as `tests/fixtures/caber_control_single.sv`) on one behavioural loop,
with the defaults and with short tracking intervals, over the channel host's sequences,
restores, a drifting scale, 1.05 million idle cycles and 120 random runs with random
starts, codes and resets, and compares every output and the internals that the host reads
after every clock edge. The unused inputs toggle at random throughout. It then runs the
channel host on both versions for each of the Makefile's sequences and three restores, and
compares every output of the host cycle by cycle. One run over about 5,700
senses gave 0 mismatches, and all 7 host traces were identical.

The logic bench (`make logic-bench`) runs its cases on one column and on a bank of four,
each column with its own input, offset and scale. Beside the single channel's cases it
covers the three lengths and length 3, a count at 400, length, selfref and threshold changed
in a busy period, self-referenced reads of mixed, all-P and all-AP cells at each length with
the cycle of every step checked, starts while busy, write_done after 1 cycle, on the last
allowed cycle, a cycle too late, never, stuck high and as a stray pulse, tracking that falls
due before a self-referenced read, resets in each phase of the read, one column's code
saturating beside the others, and a restore of a different code per column with one of
them stale. The planted fault `search_keeps_wrong_bit` gives 645 bench failures.

The stock OpenROAD flow builds the logic at eight columns (`VERILOG_TOP_PARAMS` in
`flow/config.mk`), and `flow/run.sh` prints the block's cell area as `area_um2` beside the
slack. At 35 % utilization the detailed router left 2700 violations after its first pass
and took 19 CPU-minutes, so the flow now places at 25 % (density 0.45) and routes on four
threads. The flow's worst paths at eight columns ran from each column's last count through
the search's decisions to the count registers, so the neighbour's window and the AP limit
are registered ahead of the compare. In the CI run at commit 6c1cdd4 it gave 0 routing
violations and a worst setup slack of 0.73 ns and hold slack of 0.096 ns with the 5 %
derate.

Two transistor runs hold two columns on one bias at tt, from the operating point with both
codes restored by trim_load (`benches/bank2.spice`, with the logic, the array's cells and
its write driver in `benches/bank_host.sv`). The array's write driver pulls each bitline it
writes to 0.6 V through 1 kohm, and the host's cells take their new state as the array
acknowledges. `bank2_read` reads a small bank at 2 us (threshold 7) and a large bank at
1 us (threshold 4), whose P resistances spread so that no fixed threshold on the count reads
both cells of either bank. `bank2_sense` senses a P 200k and an AP 260k cell at 1 us and at
4 us, and reads each column's vcm ripple and the power over the counted microsecond of the
1 us sense. The two run side by side in CI, because one run of both went at a pace that
would have taken about 29 minutes (673 s of CPU for its first 8 us of 20.8 us, in a `signoff sim` run at tt on extracted int1, int2 and feedback). In the CI
run at commit 1f17591 the reads made no bit error and left every cell in its state, the
4 us sense read 195 and 162 (a gap of 33), and column 1's vcm moved 0.128 mV, which misses
its 0.1 mV row (open, design notes, CI). The datasheet gives the rest.

### Model

`model/` holds two models of the loop. The static balance gives the count as
100·(I1(vin) + Isink)/Ispan from int1's measured large-signal current and the feedback
currents at each code. The loop model (`model/loop.py`) steps the loop 40 times a clock
period, for many senses side by side:

- C1 dv1/dt = Ispan·q − Isink − I1(vin + n) − v1/R1, with I1 through a lag tau1;
- C2 dv2/dt = gm2·u + I2·q − v2/R2, where u is v1 through int2's lag tau2;
- q = v2 < vcm + offset with hysteresis, decided on each rising edge and felt by the
  feedback a comparator delay later, counted over edges 51 to 150;
- v1 and v2 start where the reset leaves them and are clipped at each integrator's swing.

Every figure comes from block runs at the bench's corner on the same netlists as the
transistor benches (`model/blocks.py`): int1's current from a DC sweep and its swing, C1
and C2 from a 1 MHz test current, DC gain, fu and phase margin from the `int1_ac` and
`int2_ac` decks (gm2 = 2·pi·fu2·C2, tau2 from int2's phase margin's shortfall from 90
degrees), the comparator's offset, hysteresis and delay from the `comparator` deck, Ispan,
Isink and I2 at all 32 codes, and the reset levels 4 ns after a release. int1's rate and
its lag come from one pair of figures: the rate is gm1 from the DC sweep over C1, and tau1
comes from int1's phase at gm1/(2·pi·C1), where that rate crosses unity gain, read in
`int1_ac`'s circuit. Since int1's mirror was redesigned, int1_ac's own fu lies within
5 % of that frequency (row int1_fu_match). tau1 acts on int1's own
current only, which is steady while the input is held, so it shapes the noise and leaves
the noiseless counts alone. int1's input noise comes from `.noise` with q low and with q
high, weighted by the time q is high at the reference (74 %), and is split into a white
part and a 1/f part, which the model draws from seeded generators (white, plus one
relaxation process a decade for 1/f).

Two command benches share these block runs and the search on the loop model
(`model/corner.py`). The `loop` bench (`model/loop_bench.py`) runs the loop model alone:
the spare codes, the model's own transfer fit at 0 to 20 mV at its own code, and the
count change with the comparator offset at either end of its 3-sigma row. The `model`
bench (`model/bench.py`) then compares the model with the transistors at 0 to 20 mV and
runs the INL and histogram rows on it. The unit tests (`tests/test_loop.py`) hold the
model to known answers: ideal blocks count 10 + 4 per mV, the first high decision moves
with fu2, C1 and the comparator offset's sign as the equations say, and a missing or
garbled block figure fails.

## Results

### First integrator

int1's mirror is eight short lvt units a side on source resistors, with its gates on a
native follower, so its pole sits 3.9 to 4.6 times above fu1 and the whole of gm1 reaches
v1 at fu. Its sinks are degenerated by 0.32 V, so that v1's NMOS cascode keeps 0.17 V at
1.62 V and 70 C, where vcm is 0.77 V (design notes, First integrator). The figures below
come from `signoff sim signoff/caber_read.toml int1_ac` and `int1_step` with `--samples 0`
on the netlists of commit 1f17591, **extracted** first (int1, int2 and the feedback block)
and **schematic** second (`--schematic`), with the bias and the column buffers as
schematics.

| figure | tt | ss_cold | ff_hot | ss_low_rc |
|---|---|---|---|---|
| count error after a 20 mV input step (row: 1 count) | -0.001 / -0.000 | -0.003 / -0.001 | -0.000 / 0.000 | 0.000 / 0.000 |
| mirror pole over fu1 (row: 3 or more) | 4.27 / 7.64 | 4.57 / 8.60 | 3.89 / 6.46 | 3.93 / 6.95 |
| fu over gm1/(2 pi C1) (row: 0.85 to 1.15) | 1.04 / 1.08 | 1.04 / 1.08 | 1.03 / 1.09 | 1.03 / 1.07 |
| fu, MHz | 2.58 / 3.12 | 2.06 / 2.44 | 3.34 / 4.15 | 3.32 / 4.08 |
| phase margin, degrees (row: 60) | 66.5 / 70.2 | 68.6 / 72.4 | 63.9 / 67.5 | 60.9 / 63.8 |
| DC gain, dB (row: 66) | 68.3 / 68.3 | 66.7 / 66.7 | 70.1 / 70.1 | 66.7 / 66.7 |
| input noise with q low / q high, uV (row: the larger, 100) | 54.3 / 73.0 | 55.3 / 76.6 | 53.5 / 69.5 | 47.6 / 64.7 |
| sinks / mirror over saturation, mV | 123 / 62 | 104 / 56 | 151 / 71 | 102 / 54 |

No corner of this configuration is hot at 1.62 V. There int1's gain reads 67.98 dB
extracted at ss with resistors and capacitors high, the corner ss_hot_low_supply that the
caber_int1 configuration adds, and 66.65 dB or more at the six crossings of supply,
temperature and the passives' corners (doc/crossings.rst). The offset row stays open with
three attempts of the design (`records/int1_offset/`, figures in `signoff/pending`). Over
30 samples at ss_cold the lowest fu was 1.75 MHz at commit a516887, before the sinks'
change (`records/int1_fu_ss_cold.rst`), and that record has not been rerun. The reset from
the rails reads 2.30, 2.78, 1.73 and 3.73 mV at tt, ss_cold, ff_hot and ss_low_rc
(`signoff sim signoff/caber_read.toml reset_recovery`, row 5 mV, same netlists).

### Scale against supply

The bias's core copies are self-cascoded and its NMOS pair cascoded, and the feedback's
reference copy is self-cascoded with a native cascode above the unit gate follower
(design notes, Bias and Feedback). On the static balance from block runs at 1.62 and
1.98 V (`supply` bench, row supply_drift: 1 count), the reference at a fixed code moves
0.40, 0.42, 0.39 and 0.57 counts at tt, ss_cold, ff_hot and ss_low_rc, against 3.21, 3.63,
2.87 and 4.07 before (`signoff sim signoff/caber_read.toml supply`, extracted int1 and
feedback of commit b71120f, before int1's redesign). At tt Ispan/gm1 moves 0.57 % from
1.62 to 1.98 V.

On transistors at tt, the whole channel with its logic runs the start-up search at one end
of the supply range, the supply then ramps in 0.5 us to the other end while the host idles,
and 1.8 us later the channel senses 16 mV on the bitline (`supply_step_up` and
`supply_step_down`, rows: 72 to 76 counts). Searched at 1.62 V the search kept code 10,
reading 75, and the sense at 1.98 V read 76; searched at 1.98 V it kept code 11, reading 74,
and the sense at 1.62 V read 73 (`signoff sim signoff/caber_read.toml supply_step_up` and
`supply_step_down` at tt, commit d6acb69, int1, int2 and the feedback extracted).

The bias change leaves Newton's iteration unconverged on the bias, so the block benches
start their operating points with source stepping, and the model's sweeps run as
transients over a staircase of levels (design notes, Bias and Model).

### CI time

`.ci/run` on a clean clone of commit 1f17591 with an empty HOME took 2068 s of wall time
and 14,054 s of CPU on this 8-core machine, and ended with SIGNOFF PASS for caber_int1,
caber_int2 and caber_feedback and SIGNOFF OPEN for caber_read, whose two failing rows,
int1_offset_3sigma and bank2_vcm_ripple, are on the open list. That is over the 30 minutes
of the house rules. The mismatch channel runs end after the small bank, the long runs come
first among the project's rows, the two-column runs run side by side and the flow routes on
four threads (design notes, CI). The caber_int1 configuration's fourth corner adds one
int1_ac run of about 10 s to the small configurations, which run one after another beside
caber_read and end long before it. The rows of `bias_load` (four runs of about 5 minutes)
still stand late among the project's rows, so moving them up is the next saving.

### Earlier runs

The figures below come from one run of `.ci/run` on a clean clone with an empty HOME on
2026-12-23 at 14:44 UTC (commit 207360a), before int1's redesign and before the bias and
the feedback were held against supply, unless a paragraph names another run. It ran
`signoff run` on the four
configurations. `caber_int1`, `caber_int2` and `caber_feedback` ended SIGNOFF PASS, and
`caber_read` ended SIGNOFF OPEN with two rows open in `signoff/pending`: int1's offset at
three sigma and int1's settling after an input step. Only SIGNOFF PASS would be a
sign-off.

Every channel and block figure of `caber_read` is **extracted** for int1, int2 and the
feedback block and **schematic** for the bias and the comparator. The model bench's own
figures come from the **loop model** (`model/loop.py`), whose block figures are read from
block runs on those same netlists at each corner. The schematic column of the last table comes from
the same benches run with `signoff sim ... --schematic` on the same design, with the
feedback's start-up replica at L 14 (it is 13.5 now, which acts only at power-up).

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high),
ff_hot (1.98 V, 70 C, low) and ss_low_rc, short for the corner `ss_cold_passives_low`
(ss transistors at 1.62 V and 0 C with resistors and capacitors low).

Whole channel with its logic (`channel` bench of that run, which started the search after
1 us of reset from the operating point, then sensed each cell once):

| figure | tt | ss_cold | ff_hot | ss_low_rc |
|---|---|---|---|---|
| trim code after the search | 13 | 13 | 11 | 15 |
| reference (16 mV) count | 74 | 74 | 74 | 74 |
| P 200k / AP 260k counts | 50 / 41 | 49 / 40 | 50 / 42 | 49 / 40 |
| P 100k / AP 130k counts | 81 / 68 | 80 / 68 | 82 / 68 | 82 / 67 |
| sep_small (row: at least 5) | 9 | 9 | 8 | 9 |
| sep_large (row: at least 5) | 13 | 12 | 14 | 15 |
| power over a counted microsecond (row: at most 250 uW at tt) | 187 uW | 137 uW | 265 uW | 175 uW |
| vcm peak to peak over a counted microsecond (own row: 0.1 mV) | 0.062 mV | 0.048 mV | 0.075 mV | 0.092 mV |
| least distance of v1 or v2 from a rail | 0.86 V | 0.76 V | 0.95 V | 0.75 V |

Over five mismatch samples at tt, each trimmed by its own search, sep_small is 8 to 9 and
the reference reads 74 or 75.

Power-up (`power_up` bench of that run: vdd ramps in 0.1 us, reset is held 5 us, then the
search and one sense of a bitline held at 16 mV):

| figure | tt | ss_cold | ff_hot | ss_low_rc |
|---|---|---|---|---|
| trim code after the search | 13 | 13 | 11 | 15 |
| reference count (row: 72 to 76) | 74 | 74 | 74 | 74 |
| 16 mV on the bitline | 75 | 74 | 75 | 74 |
| feedback current within 2 % after vdd passes 1.5 V (`bias_startup`, row: 5 us) | 4.10 us | 4.92 us | 3.52 us | 4.22 us |

The `channel` bench has since taken in the power-up run. It ramps vdd in 0.1 us, holds reset
5 us, and then runs the search and the four cells, so one run a corner gives every row that
the two benches gave. At tt on the extractions it read the same counts as the tt columns of
both tables above (code 13, reference 74, P and AP 50 / 41 and 81 / 68), with 187 uW, a vcm
ripple of 0.062 mV and a rail margin of 0.86 V. The first release came 5.14 us after vdd
passed 1.5 V and the search ended 14.71 us after it (`make channel` on a clean clone of
commit 8948933). The bitline sense at 16 mV is no longer run.

Transfer (`model` bench: block runs at the corner, the search on the loop model, then
transistors at the model's code and its neighbours and at 0 to 20 mV, each sense in a deck
of its own that starts settled at its sources):

| figure | tt | ss_cold | ff_hot | ss_low_rc |
|---|---|---|---|---|
| code from the loop model / code kept | 13 / 14 | 15 / 14 | 12 / 12 | 16 / 15 |
| reference count on transistors (row: 72 to 76) | 74 | 73 | 73 | 74 |
| transistor counts at 0, 5, 10, 15, 20 mV | 12 32 50 69 90 | 11 31 50 69 91 | 12 32 51 70 89 | 10 31 50 70 93 |
| loop model at the same levels | 10 30 49 70 89 | 9 31 51 71 91 | 10 30 49 70 90 | 10 30 51 72 93 |
| fit error of the 0 to 20 mV levels (row: at most 3 counts) | 0.9 | 1.2 | 0.4 | 1.3 |
| loop model against transistors (row: at most 3 counts) | 2.0 | 2.0 | 2.0 | 2.0 |
| static balance against transistors, printed beside it | 2.07 | 1.77 | 1.92 | 2.25 |
| rail margin in those senses (row: at least 0.4 V) | 0.86 V | 0.75 V | 0.95 V | 0.75 V |
| first high decision of a 0 mV sense after release, transistors / model (own row: 400 ns) | 189 / 230 ns | 189 / 200 ns | 189 / 250 ns | 149 / 140 ns |
| INL over 21 levels, 16 noisy model senses each (stretch row: 0.5 counts) | 0.33 | 0.36 | 0.30 | 0.40 |
| least gap between the histograms of neighbouring 1 mV levels, 64 noisy model senses each (stretch row: 1 count) | 2 | 2 | 1 | 2 |
| CPU time of the model for the INL and histogram senses | 2.8 s | 4.2 s | 5.7 s | 2.9 s |

The last three rows come from `signoff sim signoff/caber_read.toml model --corner CORNER
--samples 0` on commit cdbccf8, one corner at a time (extracted), where the model draws
int1's noise at the reference's duty (93 uV at tt against 68 uV in the CI run). In the CI run
they were 0.45, 0.55, 0.27 and 0.50 counts of INL and a gap of 2 at every corner. Every other
figure of this table came out the same in those runs. The transistors read about 2 counts
above both models at 0 and 5 mV, which the design notes (Model) follow up.

Loop model alone (`loop` bench: the same block runs, then the loop model at its own code
with no transistor sense). These figures come from `signoff sim signoff/caber_read.toml loop
--corner CORNER --samples 0` on commit cdbccf8, one corner at a time, with int1, int2 and the
feedback extracted:

| figure | tt | ss_cold | ff_hot | ss_low_rc |
|---|---|---|---|---|
| code from the loop model | 13 | 15 | 12 | 16 |
| loop model at 0, 5, 10, 15, 20 mV | 10 30 51 71 91 | 9 30 50 70 89 | 10 30 49 70 90 | 10 31 50 71 91 |
| fit error of the model's 0 to 20 mV levels (own row: at most 3 counts) | 0.4 | 0.6 | 0.8 | 0.6 |
| count change with the comparator offset at -5 and +5 mV, at 0 to 20 mV and 16 mV (own row: at most 1 count) | 0 | 1 | 1 | 1 |
| spare trim codes with int1's offset at plus and minus 1.5 mV (own row: 1) | 9 | 10 | 7 | 9 |
| gm1/(2·pi·C1) against int1_ac's fu | 2.59 / 1.65 MHz | 2.04 / 1.27 | 3.40 / 2.26 | 3.34 / 2.19 |
| int1's phase margin at gm1/(2·pi·C1), and its gain there | 60.4 deg, 0.72 | 60.3, 0.70 | 58.8, 0.75 | 51.6, 0.72 |
| int1's noise at the reference's duty, as the model draws it | 93.1 uV | 94.9 uV | 91.2 uV | 79.2 uV |
| CPU time of the bench | 332 s | 262 s | 313 s | 313 s |

The comparator offset row is met at its limit at three corners. In each, one or two of the
six levels move by one count, with either sign of the offset.

Blocks, in `caber_read`:

| figure | tt | ss_cold | ff_hot | ss_low_rc | run |
|---|---|---|---|---|---|
| int1 input noise, 1 kHz to 1 MHz, q low / q high (row: the larger under 100 uV, **open**) | 68.2 / **100.4** uV | 69.4 / **102.3** | 67.3 / 98.2 | 57.9 / 85.5 | `int1_ac` |
| int1 offset, sigma / far ends of 3 sigma, 30 samples (own row: 1.5 mV, **open**) | 0.49 mV / -1.32 and +1.65 mV | | | | `int1_ac` |
| int1 count error after a 20 mV input step (own row: 1 count, **open**) | -3.87 | -4.19 | -3.53 | -2.69 | `int1_step` |
| int1 compression at 20 mV | 0.36 % | 0.43 % | 0.30 % | 0.43 % | `int1_dc` |
| comparator hysteresis / kickback at v2 | 0.064 / 0.002 mV | 0.051 / 0.002 | 0.050 / 0.002 | 0.048 / 0.002 | `comparator` |
| comparator delay at 1 mV overdrive | 0.48 ns | 0.71 ns | 0.36 ns | 0.72 ns | `comparator` |
| comparator offset, 3 sigma about the mean of 10 samples | -3.9 to 4.6 mV | | | | `comparator` |
| largest / smallest trim step | 2.78 / 1.52 % | 2.78 / 1.52 % | 2.78 / 1.53 % | 2.78 / 1.51 % | `feedback_dc` |
| smallest trim step over 10 samples | 1.48 % | | | | `feedback_dc` |
| bias settling after vdd reaches 1.5 V | 1.97 us | 2.91 us | 1.41 us | 2.01 us | `bias_startup` |
| vcm / vdd | 0.491 | 0.482 | 0.495 | 0.480 | `bias_startup` |
| v1, v2 from the rails after 8 reset cycles, from vcm (own row: 5 mV) | 1.8 mV | 4.9 mV | 2.5 mV | 2.0 mV | `reset_recovery` |

The noise row comes from `signoff sim signoff/caber_read.toml int1_ac --samples 0` at each
corner on commit ab1b986 (extracted), which runs `.noise` with q low and again with q high,
when Ispan flows into v1. On the larger figure the int1_noise row is missed at tt and
ss_cold, and it stands in `signoff/pending` (design notes, Feedback).

Extracted against schematic (extracted first):

| figure | tt | ss_cold | ff_hot | ss_low_rc |
|---|---|---|---|---|
| sep_small | 9 / 9 | 9 / 8 | 8 / 9 | 9 / 8 |
| sep_large | 13 / 14 | 12 / 13 | 14 / 14 | 15 / 14 |
| transfer fit error, counts | 0.4 / 0.4 | 0.8 / 0.4 | 0.4 / 0.7 | 1.0 / 0.7 |
| model against transistors, counts | 2.0 / 0.9 | 1.8 / 0.8 | 1.9 / 0.8 | 2.0 / 0.8 |
| int1 gain, dB | 80.9 / 80.9 | 80.3 / 80.3 | 80.2 / 80.2 | 79.4 / 79.4 |
| int1 fu, MHz | 1.65 / 2.02 | 1.27 / 1.53 | 2.26 / 2.84 | 2.19 / 2.73 |
| int1 phase margin, degrees | 72.3 / 71.6 | 69.1 / 69.5 | 73.0 / 70.5 | 66.7 / 64.1 |
| int2 gain, dB | 73.6 / 72.3 | 72.8 / 71.6 | 74.1 / 72.8 | 71.7 / 70.4 |
| int2 fu, MHz | 3.29 / 3.43 | 2.63 / 2.73 | 4.10 / 4.31 | 3.85 / 4.00 |
| int2 phase margin, degrees | 75.4 / 80.0 | 76.5 / 80.7 | 73.6 / 78.6 | 74.2 / 78.9 |

int1's fu falls by about a fifth because its own extraction puts 113 fF on v1 and the
feedback's another 55 fF. In that comparison the model bench still searched on the static
balance, which missed the extracted channel by about 1 count more than the schematic one.

Layout checks: each drawn block has zero DRC errors in the kit's KLayout deck and in
Magic, and an LVS match. Each configuration's planted layout fault is caught by LVS.

Logic, with trim tracking: the
self-checking bench reports 0 failures and 0 unknown outputs after reset in Icarus. The
stock OpenROAD flow (sky130hd) routes it with 0 violations on 7308 um² at 42 %
utilization. With a 5 % derate the worst setup slack is 0.79 ns (ss_n40C_1v60) and the
worst hold slack 0.10 ns (ff_n40C_1v95). The planted faults were each caught: three in
circuits (patched in schematic and layout alike), one in the logic (128 bench failures) and
one in each drawn block's layout.

The third circuit fault, `i2_copy_one_unit`, is the one that moves a figure of the model. It
draws I2's copy in the feedback as one Ispan copy unit (W 0.5 um instead of 3.2 um) in
schematic and layout alike, which cuts I2 from 0.79 to 0.15 of Ispan at tt (`feedback_dc`),
and the loop model reads the smaller I2 from its block run. The loop then falls into long
limit cycles. In the CI run of 207360a the `model` bench on the patched extractions gave
transistor fit errors of 4.7, 6.0, 7.3 and 0.7 counts at tt, ss_cold, ff_hot and ss_low_rc.
The fault is now aimed at the `loop` bench, which has no transistor sense. On a patched copy
of commit cdbccf8 (`signoff sim signoff/caber_read.toml loop` at each corner, extracted), the
comparator offset at either end of its row moved the model's count by 14, 8, 12 and 11
counts, against 0, 1, 1 and 1 without the patch, so `comparator_offset_counts` catches it at
every corner. The model's own transfer fit read 2.7, 5.2, 2.1 and 4.7 counts, against 0.4,
0.6, 0.8 and 0.6.

Time: one extracted channel run took 331 to 373 s of CPU for its 17.8 us, so one sense
(1.58 us) takes about 30 s. CI's wall time was 1533 s on this 8-core machine (`.ci/run`
prints it, and now the CPU time that CI used as well), of which the planted faults took
325 s. The `model` bench runs its transistor senses side by side, five decks at a time,
and took 4.3 to 4.4 minutes a corner in that run (2.7 minutes at tt with the machine to
itself).

The same machine later ran slower. There, at tt, the old 17.8 us channel deck took 974 s
of transient CPU time (`signoff sim signoff/caber_read.toml channel --corner tt --samples
0` on commit 4415d2f), and the deck from the supply ramp 1049 s for 22.4 us (`make
channel` on the deck of commit 8948933 with its end at 22.4 us instead of 22.1), so a
channel run costs about 8 % more and the four power-up runs are gone.
prints it), of which the planted faults took 325 s. The `loop` bench took 262 to 355 s of
CPU a corner (3.3 to 4.4 minutes of wall time, patched and unpatched, one corner at a time on
a shared machine), of which the `comparator` block run is about three minutes, against 751 s
for the `model` bench at tt. The `model` bench runs its transistor
senses side by side, five decks at a time, and took 4.3 to 4.4 minutes a corner in that run
(2.7 minutes at tt with the machine to itself).

## Running it

Two commands cover the usual work. The first simulates the whole channel at the typical
corner (the supply ramp, 5 us of reset, the start-up search, then P and AP cells of both
banks) on the drawn blocks' extractions. It prints a line as the reset is released and as
each sense ends, with the sense, its count, the trim code and the simulated time, then the
trim code, the reference count and the four cells' counts as a table. It exits 0 whenever
the channel ran to its end; rows are judged by the second command. On this machine it took
18 minutes beside another channel run and 24 minutes on a busy machine, and the first line
comes after about a fifth of that.

```
make channel
```

The second builds everything, installs the Python packages in `requirements.txt`, and
passes the tests, which include `signoff run` on every configuration in `signoff/`. The
configurations run side by side: `caber_read` on eight cores, and the others one after
another on the eighth. Each writes its log to `build/signoff_logs/`, and the logs are
printed in turn once every run has ended:

```
make test
```

The machine must provide `signoff` (the sign-off command), ngspice with its d_cosim code
model and Icarus bridge, Magic, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, and
the SKY130 PDK under `$PDK_ROOT`. make and Icarus Verilog come from the distribution's
packages, which `.ci/run` installs when they are missing. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the open list in
`signoff/pending`, which CI prints.

Runs too long for CI are make targets whose results are kept in `doc/` or `records/`:

| target | what it runs | record |
|---|---|---|
| `make crossings` | the block benches and the model bench at six crossings of supply, temperature and the passives' corners | Crossings |
| `make idle-sense` | P 200k after a short gap and after 20 us of idle, four mismatch samples | Idle sense |
| `make temperature` | the start-up search at 0 C, then that code restored with trim_load at 70 C and both banks sensed, at tt | `records/temperature/` |
| `make temperature-model` | the model bench at 0 C and 70 C, then the loop model over a ramp from 0 to 70 C and back, with and without tracking | `records/temperature/model_drift.txt` |
| `make bank-model` | the loop bench and the mismatch samples of int1_ac, the comparator and feedback_dc at tt, then 8 and 64 columns reading 10,000 cells of each bank on the loop model, plainly and self-referenced, at 1, 2 and 4 us | `records/bank/bank_model.txt` |
| `make datasheet` | the model bench at the four CI corners, then `doc/plots.py` on that run, which prints each plot's source | the plots of the [datasheet](doc/datasheet.rst) |

`make temperature` covers DR-6, the drift of the trim with temperature. It runs the
whole channel at tt and 0 C through the start-up search, compiles a host that restores
the code found there with trim_load, and runs the channel again at 70 C. Its figures are
**extracted** (int1, int2 and the feedback block, with the bias and the comparator as
schematics) and come from one run of `make temperature` on commit 05fef9d, which wrote
the committed record. At 0 C the search kept code 14 with the reference at 75. At 70 C
the restore check read the reference at 69, more than one count from 74, so the logic
searched again and kept code 11 with the reference at 74. P 200k and AP 260k then read
50 and 42 (a small-bank gap of 8), and P 100k and AP 130k read 81 and 68. The drift is
smaller than the design review's estimate of 61: 6 counts on the reference, or 3 codes,
over 70 K. The two steps took 212 s and 366 s of transient CPU time.

`make temperature-model` follows the trim over a temperature ramp on the loop model. It
runs the model bench at tt_cold and tt_hot for the block figures, takes every figure as
linear in temperature between the two, and runs the logic's search, tracking and restore
check on the model with int1's noise in every sense (`model/drift.py`). Its figures come
from the **model**, with block figures from extracted int1, int2 and feedback and from the
bias and comparator schematics, in one run of `make temperature-model` on commit a61a267,
which wrote `records/temperature/model_drift.txt`. The search at 0 C kept code 15 with the
reference at 74. The temperature then rose 1 K every tracking interval to 70 C and fell
back to 0 C, 140 intervals in all, which is 95 K/s or faster. With tracking on, the code
stepped down to 13 at 70 C and back to 14 at 0 C, three steps, and the 140 tracking senses
read the reference between 71 and 77. The least small-bank gap was 7 and the least
large-bank gap 14. With tracking off, code 15 read the reference at 70 at 70 C, with a
small-bank gap of 7. Restored at 70 C, code 15 read 70 in its check, so the logic searched
again and kept code 12 with the reference at 74. Without tracking, the reference at a fixed
code falls about 0.06 count per kelvin on the model. A code searched at 0 C stays within 72
to 76 up to 42 C, one searched at 70 C down to 28 C, and one searched at 35 C up to 64 C and
down to 0 C, so a code holds within about ±29 K of its search on the model. The transistors
drift faster than the model (6 counts on the reference over 70 K at code 14, against 4 at
code 15), so their hold range will be shorter. The model's part of the run took 37 s of
CPU time.

`make bank-model` reads a bank of columns on one bias on the loop model (`model/bank.py`).
Each column draws its own int1 offset, Ispan gain and comparator offset from normal
distributions whose sigmas are those of the mismatch samples at tt, and searches its own
code on the reference. The cells of each bank, 10,000 of them, have a P resistance that
spreads by 5 % (one sigma) across the array and a TMR of 30 % that spreads by 2 % from cell
to cell. They are spread over the columns and read two ways at 1, 2 and 4 us, every sense
with int1's noise and stepping off the 16 mV reference at the start of its reset. The plain
read compares the count with a fixed threshold. The self-referenced read senses the cell (A),
writes it P, senses it again (B) and reads AP when B - A reaches its threshold. Its figures
come from the **model**, with block figures from extracted int1, int2 and feedback and from
the bias and comparator schematics, in one run of `make bank-model` on commit bc28735, which
wrote `records/bank/bank_model.txt`. The sigmas are 0.51 mV for int1's offset (30 samples),
8.1 % for Ispan at code 12 and 1.23 mV for the comparator's offset (10 samples each). Every
sample draws the bias's mismatch too, so the Ispan spread is an upper bound for the columns
of one bias. The plain read misreads 47 to 150 cells of 10,000 even with the threshold that
suits each run best, and reading longer does not help, because the spread of the cells
themselves sets it. The self-referenced read misreads none at any length. We take 2 us as
the default with B - A >= 7 counts read as AP, because it is the shortest length that leaves
at least 1 mV between the two states' B - A in every run (at 1 us the small bank on 64
columns leaves 0.75 mV). The whole target took 15 minutes on 2 cores of a busy machine, of
which the model took 5.

Benches are in `benches/`, the model and its search in `model/`, the logic's flow script in
`flow/`, and the records' configuration in `records/`. The design review, the design notes
and the records are in `doc/`.
