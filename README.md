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

## Results

RESULTS_TABLE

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
with ngspice, Icarus Verilog, OpenROAD-flow-scripts and the SKY130 PDK under `$PDK_ROOT`.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means every
failing item is on the open list in `signoff/pending`, which CI prints.

Benches are in `benches/`, the model and its search in `model/`, and the logic's flow
script in `flow/`. The design review and the design notes are in `doc/`.
