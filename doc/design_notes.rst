Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix
that the design now carries. Figures are from the project's benches on the schematic at
the corner named, run one bench at one corner with ``signoff sim``. Where an entry cites a
behavioural loop, that is a small time-stepped simulation of the two integrators, the
direct path and a sampled comparator with a lag, run while designing and not kept in the
project. The loop model in ``model/`` has since taken its place, with every figure read
from block runs.

Bias
----

PMOS unit 6 % under the NMOS unit
   The core PMOS diode sat at 0.66 V source-drain while the blocks' unit sources sit at
   0.25 V. vbp now comes from its own cascoded unit source, fed by a vbn/vbnc sink, with
   its gate taken from the cascode drain.

vcm from 0.43 to 0.57 of vdd over the corners
   A plain divider and follower carries the follower's Vgs, which moves with process and
   temperature. The divider now stands on two matched lvt diodes with the tap at 0.625,
   which gives 0.480 to 0.502 of vdd.

bias_startup read 9.9 us at ff_hot
   The trapezoidal rule made the probe current ring by 6 % from point to point, so it
   never stayed within 2 %. The deck uses Gear integration.

Operating point failed at ss_cold
   The ss model of nfet_01v8 at W = 0.42 um and L = 20 um stops with "Pclm is not
   positive". The trim unit devices are 0.5 um wide, which every corner accepts.

A zero-current state between the cascode replicas
   Cascoding one replica's feed with the other's gate let both stay off. The vbnc replica
   is fed by an uncascoded unit source from the core.

vdump sat 10 mV above vcm and the rail charge lifted it 160 mV
   Three NMOS followers on unit sinks source well but sink only 3 uA, and during reset
   vdump carries the dumped Ispan and I2 as well as int1's and int2's output currents.
   vcm and vdump now come from class-AB source-follower pairs (NMOS and PMOS lvt, two units
   a side for vcm and eight for vdump), whose PMOS gates are set by an NMOS follower and a
   PMOS diode on a two-unit sink, so both buffers sit at the same level by construction.
   vdump holds within 2 mV of vcm from 0.4 uA drawn to 0.8 uA dumped, and a half-unit sink
   takes the Ispan and I2 that always reach vdump during reset.

Large buffer devices made the reset recovery worse
   Devices of 16 to 48 um\ :sup:`2` with MIM on the PMOS gate gave -39 and +121 mV in
   reset_recovery at tt. From the rails the buffer runs deep in strong inversion, and its
   gate charge pumped the PMOS gate and the tap by tens of millivolts, which took hundreds
   of nanoseconds to recover. Short units of small area, no MIM on the PMOS gate and
   replicas at two units settle within a few nanoseconds.

A reset from the rails left v1 5.35 mV from vcm at ss_cold after int1's redesign (row: 5 mV)
   v1 from vss lagged vdump by about 8.8 mV after the 8 reset cycles while int1's source
   capacitors and fold nodes recovered, and the other channel of the bench, reset the other
   way, left vdump 3.4 mV above vcm. Twice the width in int1's two reset switches brought
   v1 to 0.5 mV but pushed vdump harder, and v2 ended 5.33 mV off. A vdump buffer of twelve
   units a side instead of eight, with int1 unchanged, gives 2.67 mV at ss_cold and 3.25 mV
   at tt; both changes together gave 5.56 mV, and the switches 1.5 times wider alone 4.16 mV
   (``reset_recovery`` at ss_cold on copies of the netlist, then the bench on the new bias;
   int1, int2 and the feedback extracted). Ten units gave 3.81 mV. The four more units a side
   draw 6.6 uA more at tt (the bias alone, 29.4 against 36.1 uA).

The PMOS gate had no headroom at ss_cold
   With the PMOS wells at vdd the gate sat at 0.03 V. The wells sit on the sources.

vdump on a tap of its own stayed 6 to 9 mV off vcm
   The followers' gate charge left their own decoupled tap about 5 mV high for
   microseconds. Both buffers share one tap with 1 pF, so vcm moves with vdump, and 6 pF
   on vdump slows it to vcm's pace. A twin reference for vdump (diode level shifts from a
   copy of the vcm buffer) gave 3 to 5 mV of static offset from drain-induced barrier
   lowering and was dropped.

vcm ripple stayed near 0.28 mV with the bias alone
   Even 16 pF on vcm left 0.078 mV at tt, because the comparator's vcm-side input gate
   carried most of the ripple: its tail follows about half of v2's swing. The comparator now
   sees vcm through 50 kohm and 4 pF, which keeps that swing on its own reference node.
   The filter carries no current, so it adds no offset, but the decision's kick settles
   there more slowly and the hysteresis at v2 rose from about 0.01 to 0.08 mV (row:
   0.2 mV). A follower in its place would shift the threshold by a Vgs that v2's side does
   not have.

The bias draws 27 uA at tt, up from 10.5 uA
   The vdump output pair carries about 13 uA. In weak inversion it takes about 8 uA to hold
   2 mV at 0.8 uA, and the short PMOS runs the output pairs at 1.3 to 2.1 times their
   replica current. It was left there because the reset recovery has only 0.5 mV to spare
   at ss_cold.

The core's current rose 5 % from 1.62 to 1.98 V
   At a fixed trim code the static balance read the reference 3.2 counts lower at 1.98 V
   than at 1.62 V at tt (``supply`` bench, extracted, before the change), and 2.9 to 4.1
   counts at the other corners. XP2's drain sits on XN1's gate, so its source-drain voltage
   followed vdd from 1.12 to 1.48 V, and channel-length modulation of XP2, of the unit
   copies XP3 and XP4 and of XN2 (drain on pgate) lifted the core and every unit by about
   5 %. Each copy of pgate now sits on a W/L 32/1 device with the same gate, which holds the
   unit's drain about 0.2 V under vdd, and XN2 has a cascode on vbnc. A cascode on vbpc
   was not used because vbpc itself comes from vbn, and the core would then have a
   zero-current state that the start-up cannot leave. The fixed difference between XP1's
   and XP2's drains lowered the core current by about a fifth, so XR1 is 38.5 um instead of 49 um,
   which gives 1.00 uA at tt again. Over the supply range XP3 now moves 0.8 to 1.0 %
   (operating points on the schematic, four corners).

DC operating points need true gmin stepping
   With the self-cascoded copies and the cascode on XN2 together, Newton's iteration does
   not converge on the bias within its 100 iterations, dynamic gmin stepping fails in most
   operating points, and ngspice falls back to true gmin stepping: 600 to 1750 iterations for
   the bias alone (tt, ss_cold, ff_hot). Either change alone converged without it. signoff
   runs ngspice in HSPICE compatibility, where a dc sweep solves every point from scratch, so
   each point of a sweep paid the same: the model's int1 and int2 sweeps took 190 and 100 s
   of CPU at tt, most of a block run's time. Three changes now cover it. Every deck with an
   operating point on the bias sets ``gminsteps=0``, which goes from Newton straight to
   source stepping, a power-up of the sources in about 330 iterations at each of the three
   corners (``int1_ac`` in 11 s against 31 s at tt, its figures within 0.3 uV; the channel
   decks, whose operating point is at zero supply, keep the default). The model's sweeps run
   as transients over a staircase of levels, each read at the end of its hold, so that each
   step starts from the last (Model, below). ``.nodeset`` on the bias's lines also let Newton
   converge in 13 iterations, but only with values within about 30 mV of each corner's own,
   so it is not used.

vbp is driven by three units
   The feedback's self-cascoded reference copy (Feedback, below) put about 290 um\ :sup:`2`
   more gate on vbp. The unit gates then rose 0.5 us later after power-up, and Ispan settled
   in 5.20 us at ss_cold on the schematic, against 4.67 us before. Three cascoded units in
   parallel for vbp's source and sink keep vbp at the same level and bring it to 4.54 us on
   the schematic and 4.88 us on the extraction (``bias_startup``), for 2 uA more.

Column buffers
--------------

A bank is one bias and N columns, and each column carries its own vcm and vdump buffers
(``caber_buffers``). The bias keeps the beta multiplier, the cascode gates and the divider,
and exports the divider's tap with its 1 pF. A column takes the tap through 250 kohm onto
1 pF of its own, and its vcm buffer (two class-AB units a side, 4 pF) and vdump follower
(twelve units a side, 10 pF, half-unit sink) both hang on that filtered tap, as they hung on
the shared tap before, so that vcm still moves with vdump after a rail reset. A single
channel is the bank with one column. With one vcm and one vdump for the bank, eight columns
deciding together during the search would have put 0.38 to 0.74 mV of ripple on vcm, and
their dumped current (-3.2 to +6.4 uA) would have moved vdump about 10 mV. Now each vdump
carries only its own column's current, and a column's decisions reach the others only
through two filters and the tap.

The ``bias_load`` bench holds eight columns' buffers, extracted feedback blocks and
comparators on one bias, with v1 and v2 held at each column's vcm. Every comparator sees its
own vcm plus a shared pattern of 3 mV above or below, so that all eight take the same
decision on each clock, high on three clocks of four as at the reference. Its rows take the
worst column over the microsecond from 0.3 to 1.3 us after the operating point.

.. list-table:: ``bias_load`` with the feedback extracted, one ``signoff sim`` run a corner
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_passives_low
   * - vdump error, mV (row: 2)
     - 1.43
     - 1.15
     - 1.73
     - 1.50
   * - vcm ripple, mV (row: 0.1)
     - 0.021
     - 0.025
     - 0.038
     - 0.055

A single column keeps its figures. ``reset_recovery`` reads 2.44, 3.04, 1.90 and 3.22 mV at
tt, ss_cold, ff_hot and ss_cold_passives_low, Ispan settles in 4.02, 4.91, 3.43 and 4.18 us
(``bias_startup``), and the channel at tt keeps code 11, the reference at 74 and the counts
49, 41, 83 and 67, with 222.6 uW and 0.066 mV of vcm ripple (``signoff sim`` a bench and
corner at a time, int1, int2 and the feedback extracted).

The bank draws 1622 uW at tt, 8 x 203 uW (limit 8 x 250 uW, goal 8 x 150 uW). The bias takes
17.4 uW, and each column 105.6 uW in its comparator, 49.2 uW in its buffers, 30.5 uW in int1,
10.8 uW in its feedback and 4.5 uW in int2. The comparators, feedback, buffers and bias are the
means over ``bias_load``'s counted microsecond at tt, with every comparator deciding on each
clock; int1 and int2 come from an operating point of the bias, the buffers and the two
integrators with bl on a 200 kohm cell and v1 and v2 held at vcm (deck not kept). The
comparator is most of a column, so the goal waits on its preamplifier's 38 uA rather than on
the buffers.

Ispan took 5.80 us to settle at ss_cold behind the column filter (row: 5 us)
   The divider's 470 kohm then charged the column's 1 pF through 250 kohm as well as the
   tap's own 1 pF, and in ``bias_startup`` at ss_cold (int1, int2 and the feedback
   extracted) the bias's reference settled in 5.02 us and Ispan in 5.80 us, against 2.98
   and 4.96 us with the buffers on the tap. The divider's
   segments are now 31.25 um long instead of 125 um, a quarter of the resistance at 1.6 uA,
   and its two diodes are four times as wide to keep their current density. That gives 2.69
   and 4.91 us at ss_cold, and vcm / vdd moves from 0.482 to 0.476 there.

vdump 2.1 mV from vcm in the bank at tt (row: 2 mV)
   With 6 pF on each vdump, a column's vdump swung from -2.13 to +1.47 mV about its vcm, in
   steps at every change of q. The feedback's extraction has 6.0 fF between q and vdump, so
   q's swing puts about 11 fC onto vdump at each decision, and the follower takes it back in
   about 15 ns. With the feedback's schematic the same column stays within -0.59 and
   +0.36 mV. vdump now carries 10 pF, which gives -1.43 to +0.67 mV (one column on the
   bias in a copy of ``bias_load`` at tt, not kept; 8 pF gave -1.71 mV). A larger capacitor
   slows vdump after a rail reset. In ``reset_recovery`` at ss_cold, 10 pF gave 4.19 mV
   without the column's filter resistor and 3.04 mV with it, where 6 pF with the filter
   gave 2.55 mV (copies of the bench's netlist with the changed buffers, int1, int2 and the
   feedback extracted). Routing q away from vdump in the feedback's layout would let the
   capacitor come back down.

The bank bench took 12 minutes of CPU
   The first ``bias_load`` ran 3 us, 2 us of them to settle, in 734 s at tt. A column settles
   within 0.1 us of its first decisions, so the bench now runs 1.3 us and counts from 0.3 us,
   in 282 to 328 s a corner with the machine's load near 12. KLU, which the channel decks
   use, took 207 s against 27 s for one column with the extracted feedback, so the bench
   keeps the default solver.

Feedback
--------

Ispan fell to 0.64 of nominal at ss_cold while Iu fell to 0.81
   A minimum-width reference source (W = 0.42 um, L = 4 um) moved 20 % off its corner. It
   is now W = 1.95 um, L = 16 um with a cascode, which tracks the unit within 3 %.

Ispan took microseconds to settle after a code change
   In the channel at tt the search read 62 at code 8 and, three senses later, 69 at the
   same code. A bit that was switched off stopped its stack of five L = 20 um devices,
   whose channel charge then took microseconds to come back, and the dac node carried
   4.5 pF of W/L 1.5/20 PMOS gates against about 6 uS. 300 ns after a change from code
   16 to 8 the current was still 190 nA off. Each bit's current is now steered to vdd
   through a second switch when it is off, so the stacks never stop, and the PMOS copies
   are W/L 0.5/6.67 with short cascodes. Ispan is within 0.4 % of its final value 580 ns
   after the change, when the counted cycles begin.

Bits built with nf read 7 % off at ff_hot
   A bit of n units drawn as one device with nf = n gave a largest step of 2.98 % at
   ff_hot and 2.81 % at ss_cold, over the 2.8 % row. The kit scales its corner shift of
   Vth by the device's whole width, so a 36-finger device and a single unit moved apart
   at the ff and ss corners (a 2-finger device carried 1.88 and 2.14 times a single unit
   at ff and ss, 2.00 at tt). A bit of n units is now one stack of single-finger devices
   with m = mult = n, and the layout straps its n drawn stacks at every junction to match.

Copy ratios a few percent off
   PMOS copies of other widths do not carry the same current per micrometre. The I2 and
   Ispan/10 copy sizes were set by simulation (W = 1.95 um, and W/L = 0.42/7.85).

Ispan took about 100 us to start after power-up
   The unit gates carry about 20 pF, and only the 0.12 uA of the reference source charged
   them, so the search would have run on no feedback at all. A follower now drives the unit
   gates, its gate one matched Vgs above a diode of 21 short (L = 4 um) copies of the unit
   stack, which charges in under 1 us. The short stacks move against the units with the
   corner (4.3 times a unit's current at tt, 3.9 at ss_cold, 4.6 at ff_hot), which the trim
   takes out, and the codes at the corners came closer together (8 to 17).

The gate was up in 1 us but Ispan took 6.7 us
   The channels of five L = 20 um devices fill only through the unit's own 12 nA, about 4 us
   after a step of the gate. While a node start is high, three bias units more go into the
   reference and lift the unit gates about 0.14 V, and the channels fill several times
   faster. Ispan settles within 2 % in 2.6 to 4.4 us over the corners.

The boost overshot Ispan by about 200 %
   It was ended by a copy of Ispan, which appears only once the channels hold the lifted
   gate's charge, so the boost ran about 1 us too long. A replica unit at L = 14 um fills in
   half the time and ends the boost first. A replica stack as its threshold sink had the
   same slow fill and started the boost late, so the replica pulls down against a PMOS load
   from vbp instead.

The boost regulated instead of switching
   Against a 22 nA load the replica carried less than the load, and the start node settled
   half on with its inverter drawing 20 uA. The load is three lvt W/L 0.42/20 devices in
   series (7 nA), two to three times under the replica at every corner. The lvt PMOS model
   stops at L = 20 um, hence the series devices.

The unit gates came back slowly after the boost
   With only the diode copy as its load the follower let the gates fall with a time constant
   near 0.8 us, and they sagged about 10 mV under the channels' charging current. Two
   cascoded bias units and 3 uA in the follower fixed it.

int1's input noise read 100.4 uV with q high on the old int1 (row int1_noise: 100 uV)
   ``int1_ac`` held q low, so Ispan never flowed into v1 during ``.noise``, while q is high
   10 to 90 % of a sense. The bench now runs ``.noise`` in both states and the row takes
   the larger. With q high the noise from 1 kHz to 1 MHz is 100.4 uV at tt, 102.3 at
   ss_cold, 98.2 at ff_hot and 85.5 at ss_cold_passives_low, against 68.2, 69.4, 67.3 and
   57.9 uV with q low (``signoff sim signoff/caber_read.toml int1_ac``, extracted int1, int2
   and feedback). The schematic gives 98.6 uV at tt. Ispan carries the current noise of the
   bias's beta multiplier and of the feedback's own fixed units into v1. On the schematic
   at tt the largest shares with q high are the bias's xn6 (31 uV) and xn3 (28 uV), int1's
   replica sink xmrefs (28 uV) and the feedback's fixed units (26 uV), against 14, 14, 21
   and none with q low. These figures are all on the old int1, whose gain above its slow
   mirror's pole was half its gm1, so every noise current at v1 read twice as large at the
   input there. With the buffered mirror (First integrator) the same runs give 72.1, 75.6,
   68.5 and 63.7 uV with q high, and 52.7, 53.6, 52.0 and 46.2 uV with q low (extracted,
   commit cdaf7a2).

Ispan rose 9 % from 1.62 to 1.98 V at a fixed code
   With the bias holding (above), Ispan still rose 5.6 % at tt while gm1 rose 1.0 %. The
   reference copy XREFP (W/L 3.95/4) added 1.6 % through channel-length modulation, since its
   drain sits on reference_gate at 1.25 to 1.36 V. The rest came from the unit gate follower,
   whose drain was on vdd while the level shift it copies is a diode, and its output
   conductance moved unit_gate 2 mV against the reference over the supply range. A
   cascode on XREFP from vbpc has no room at ss_cold_passives_low, where reference_gate sits
   1.36 V high at 1.62 V and leaves 0.26 V for two devices. XREFP is now W/L 12/9.5 on top
   of eight W/L 12/2 devices with the same gate, which hold its drain about 0.2 V under vdd
   with 0.07 V left across them at that corner. The follower stands under a native
   nfet_03v3_nvt (W/L 8/0.9) on the same gate, whose small Vgs keeps the follower's drain
   about 0.4 V over unit_gate at any supply. Ispan now moves 1.3 to 1.9 % and the drift of
   the reference is 0.39 to 0.57 counts (``supply`` bench, extracted, four corners).

A longer follower did not remove its offset
   Follower and level shift at L 6 and L 8 (same W/L) still moved unit_gate 1.5 mV over the
   supply range, and an lvt cascode at L 0.5 on the follower left it only 60 mV of drain
   voltage, which moved 3 mV with vdd through the cascode's own drain-induced barrier
   lowering. Only the native device leaves the follower well in saturation.

Short devices under the reference copy moved with vdd
   The self-cascode needs a bottom device of high W/L. At L 0.5 and L 1 (W/L 38) the drift
   at code 13, where these trials read about 84, was 1.1 and 0.9 counts at tt against 0.5
   at L 2 (operating points on the schematic), from their own drain-induced barrier
   lowering, so the eight L 2 devices were kept.

First integrator
----------------

Tail and replica currents 6 % off
   The pfet_01v8_lvt model uses another width bin at W = 4 um than at W of 6.8 um or more.
   Tail and replica feed both sit in the wider bin.

gm1 12 % short and gain 68 dB
   The fold-node impedance was too low against the cascode's 1/gm. The fold nodes were
   lowered to 0.3 V and the cascodes made W = 4 um, L = 2 um.

Compression 1.7 %
   A 0.2 uA signal on 0.3 uA cascode branches moved the fold nodes. With 0.5 uA branches
   and L = 2 um mirror cascodes it is 0.38 % at tt.

Phase margin 27 degrees with a wide degenerated pair
   A W = 140 um pair loaded the fold nodes. The pair is back to W = 34 um, L = 7 um.

lvt input pair in triode at ff_hot
   The pair's source sits one Vsg above inputs near ground, and the fold nodes sit near
   0.3 V. At ff_hot the lvt pair kept 0.12 V across it: gm1 fell to 9.9 uS, the gain to
   49 dB, the noise rose to 106 uV and the DC sweep read -8 % compression. In the
   channel the search ran down to code 0 and the reference still read 43. A
   standard-threshold pair puts the tail near 1.1 V. At W/L 34/7 its gm1 was 24.7 uS
   and the bitline's 9.5 kohm against its gate capacitance cut the phase margin to
   50 degrees; W/L 17/6 gives gm1 19.4 to 23.7 uS and a phase margin of 61 to 67
   degrees over the corners.

Minimum lvt reset switch left v1 125 mV off after 80 ns at ss_cold
   The switch is NMOS W = 2 um and PMOS W = 4 um.

Offset 1.27 mV sigma over 30 samples (budget: 1.5 mV at 3 sigma)
   Each device's offset sensitivity, times the kit's mismatch sigma, named the lvt mirror
   (0.66 mV a device, because lvt threshold mismatch is about twice the standard device's)
   and the 102 um\ :sup:`2` pair (0.58 mV) first, with the 0.35 um wide sink resistors and the
   sinks after them. A 440 um\ :sup:`2` pair with 15 kohm source resistors, an 8/16 mirror
   in strong inversion, 32/4 sinks and 2 um wide resistors dropping 0.3 V bring it to
   0.53 mV sigma. The far end of three sigma about the mean is still -1.70 mV, so the row
   stays open (three attempts, listed in the pending file).

A larger pair cost phase margin
   The pair's gate-to-drain charge puts a right-half-plane zero near 10 MHz, and doubling
   its area cost about 10 degrees. A wide, short pair in weak inversion with source
   resistors and fingered drains costs the least for its area (about 2 degrees at ff_hot
   for each 100 um\ :sup:`2` more).

A larger mirror cost phase margin
   Its pole fell to about 5 MHz. A few pF of gate on the tail holds the tail still above
   1 MHz, so the signal reaches v1 through foldb alone there and the mirror drops out of
   the phase margin. int1's fu falls with it (1.5 to 2.8 MHz over the corners with the
   capacitor's final size), while gm1 at low frequency, which sets the count, is
   unchanged.

Phase margin 59.6 degrees at ss with low resistors and capacitors
   fu follows gm1 over the MIM. gm1 rises as the resistors fall (24.9 uS), and the MIM
   falls 11 %, so fu climbed to 3.0 MHz. The fold pole and the pair's gate-to-drain charge
   on foldb are MOS capacitances, which the passive corners do not move, and they added
   their lag at the higher fu. A smaller tail capacitor (W/L 32/14, about 3.4 pF) lowers fu
   by 12 % at every corner and gives 64.0 to 76.3 degrees over the corners and the
   crossings. A larger one goes the wrong way (100 pF gave 43.7 degrees), and feeding the
   cascodes more current cost 2.3 dB of gain for 1.5 degrees.

Compression 1.19 % at ss_cold with the pair at 1.3 uA
   The pair stays at 1.8 uA a side and the source resistors cut its gm instead.

Noise 83 uV with a slow 5/12 mirror
   Above the mirror pole the bias noise that both branches share was no longer cancelled at
   v1. Wider sinks (32/4) brought it back to 74 to 77 uV.

The cascode-resistor fault left 67 to 68 dB with 16/8 sinks
   With 0.3 V of degeneration a sink keeps a high impedance even in triode. The 32/4 sinks
   that the noise asked for sit at a lower gate voltage, so the short XRcas drives them
   deep into triode and the planted fault takes the gain to 62 to 64 dB.

Noise analysis returned no data
   A ``save`` list set before ``.noise`` left out the noise vectors. The bench runs
   ``.noise`` before it sets ``save``.

A sense read 3 counts low after a 20 mV step of its input
   Half of the pair's current change reaches v1 through the mirror, and the 8/16 mirror
   that brought the offset down settled with about 380 ns. When counting began 560 ns
   after the step, int1 still owed 2.7 to 3.0 counts of charge (``int1_step``). Faster
   mirrors alone (2/16, 2/12, 2/8, the three attempts in ``records/int1_step/``) brought
   their pole up to int1's fu and took the phase margin under its row. The redesign below
   replaces that mirror.

Why the mirror is short, degenerated and buffered
   A mirror's pole is its diode's conductance over the capacitance on the diode node, and
   its share of the offset is that same conductance times its threshold mismatch. For
   long devices on their own diode the two trade directly, so a mirror fast enough for
   3 fu1 would have put about 0.5 mV more offset at the input. We split the node in two.
   The mirror's gates hang on a native follower (nfet_03v3_nvt, Vgs near -0.1 V), so the
   high-impedance node mira carries only drains and the follower's gate. The mirror itself
   is eight short lvt units a side (W/L 16/1, 128 um\ :sup:`2`) in weak inversion on about
   120 kohm each, which cuts its mismatch current by about 5 and keeps the units' own
   transit far above fu. The resistors' mismatch adds little at 0.5 to 1 uA. The native
   device is the only follower that fits: a PMOS follower put mira under the fold nodes at
   ss_cold, and an NMOS one put it above the cascodes' reach. A short mirror on its own
   diode with source resistors (no follower) was worked out and not simulated: the
   resistors multiply the drain and wiring capacitance on the diode node, which left its
   pole near 4 MHz. The mirror pole is now 19 to 25 MHz on the schematic and 12 to 15 MHz
   extracted, 4.7 to 6.3 times fu1, and a sense after a 20 mV step owes under 0.01 count
   at every corner (``int1_ac`` and ``int1_step``, extracted).

A standard-threshold mirror left its gates at 0.67 V
   The kit's pfet_01v8 has a threshold near 1 V, so at 1.8 V the follower put mira at
   0.47 V and the NMOS cascode below it in triode. The mirror stays lvt.

The buffered 8/16 mirror was still slow
   With the gates on a follower the mirror pole read only 1.4 to 4 MHz. An L = 16 um device
   has a transit frequency near 1 MHz at 0.5 uA, so its drain current lags its gate
   whatever drives the gate. Hence the short units.

The follower oscillated at 3 uA
   Against 1.2 pF of long-mirror gates, a follower pole near 6 MHz under the loop through
   mira (tens of MHz with only drains on it) gave a relaxation oscillation in the step
   bench, while the AC figures looked fine. With short units the gates carry less, and the
   follower runs 4 uA for 218 uS. Adding capacitance on mira made it worse (9.9 dB of
   peaking with 60 fF).

Phase margin 49 degrees once fu reached gm1/(2 pi C1)
   With the tail capacitor gone fu rose from 2.0 to 3.0 MHz (schematic, tt), and the pair's
   own current lagged 30 degrees there. The pair's gate charge on its source resistors
   makes a pole near 7 MHz, and the wells on the sources coupled the drain junctions into
   the drains through the moving source. The wells now sit on vdd (the pair keeps more
   voltage across it for the higher threshold), 2.6 pF of MIM across each source resistor
   puts a zero on the pole, and the cascodes run 1 uA so that the fold poles sit near
   15 MHz (1.3 uA since, below). Phase margin 64 to 70 degrees at tt, ss_cold and ff_hot and 60.5 at
   ss_cold_passives_low on the schematic. More cascode current (1.25 uA) gave 2 degrees
   more for 3 dB of gain and was not kept.

The extraction took 3 to 4 degrees at ss_cold_passives_low
   The first extraction gave 57.2 degrees there. Removing the fold nodes' wiring capacitance
   from the extracted netlist gave back 4.7 degrees, and removing the mirror nodes' another
   4.7; a larger source capacitor (3.2 pF) and twice the follower current gave 0.4 and 0.8.
   A 6 kohm res_high_po in series with the integrating capacitor gave 61.9 degrees, but at
   each decision Ispan stepped v1 by about 3 mV through it. int2's input carried those steps
   onto vcm (ripple 0.127 mV at ss_cold_passives_low and 0.102 at ff_hot, row 0.1 mV), and
   the reset from the rails slowed to 10.2 mV at ss_cold (row 5 mV), so it was removed. The
   cascodes now run 1.3 uA (feed W = 13 um) and the follower 8 uA, which gives 60.9 degrees
   extracted at ss_cold_passives_low and 63.9 to 68.6 elsewhere, for a gain of 66.6 dB at
   ss_cold against the 66 dB row (``signoff sim signoff/caber_read.toml int1_ac`` at the four
   corners, extracted, commit cdaf7a2).

The reset from vss read 5.35 mV at ss_cold (row reset_recovery: 5 mV)
   After the redesign, v1 starting at vss still lags vdump after 8 cycles while the fold
   nodes and the source capacitors recover from the rail. Reset switches of twice the width
   brought v1 to 0.5 mV but left v2 at 5.33 mV, because v1's faster charge kicked vdump, so
   they stay as they were and the row is open.

Gain 65.4 dB at ss, 1.62 V and 70 C (row int1_gain: 66 dB)
   The sign-off corners pair the low supply with cold, and the crossings had not been run
   on the redesigned int1. There it read 65.43 dB extracted at ss with resistors and
   capacitors high, 65.66 dB at ff with them low and 65.9 dB at tt (``int1_ac``). Each
   sink's drop over its degeneration is PTAT, and the fold nodes, set from the sink gate by
   XRcas, climbed with it (foldb 0.52 V at ss_cold, 0.67 V there), while v1 sits at vcm,
   0.77 V at 1.62 V. v1's NMOS cascode kept 96 mV against a saturation voltage of 62 mV,
   and its output conductance rose from 0.38 uS at tt to 1.88 uS. A shorter XRcas only
   moves the fold nodes between the sinks and the cascode, which share the 0.31 V from the
   sink's source to v1 there: with 65 um the crossing read 66.55 dB and ss_cold 66.52, with
   55 um 66.73 and 66.16 (schematic). Each sink's string and the replica's are now eight
   stripes (0.32 V at tt, 0.37 V at 70 C), which lowers the sink sources and the fold nodes
   by about 80 mV at every corner. The cascode keeps 0.17 V at the crossing, the sinks keep
   0.104 V over saturation at ss_cold as before, and the gain reads 67.98 dB there
   extracted and 66.66 dB or more over all 36 crossings of process, supply, temperature and
   passives on the schematic. The corner ``ss_hot_low_supply`` holds int1_gain in the
   caber_int1 configuration. On int1_offset_3sigma's 30 samples sigma read 0.726 mV against
   0.700, and over 200 schematic samples 0.552 mV against 0.622 (the draws after the
   strings differ); bank2_vcm_ripple read 0.128 mV against 0.120 (``signoff sim`` at commit
   1f17591 and its parent). The gain at the cold corners is set by the mirror side: a
   mirror cascode of W/L 8/2 gave 2 dB more at every corner but left the mirror 0.03 V over
   saturation, and was not kept.

Second integrator
-----------------

Gain 63 dB at first
   The W = 6 um, L = 1 um PMOS cascodes had an intrinsic gain near 55 and the folding
   sources only 3 Mohm. One-unit sources and longer cascodes brought it to 75.9 dB at tt.

Phase margin 58 degrees at ff_hot
   A W = 24 um, L = 4 um cascode gate loaded the fold node. L = 3 um gave 65 degrees.

18 ns of excess delay, and the whole loop in long limit cycles
   The W = 32 um, L = 3 um PMOS cascodes put about 0.5 pF on each fold node against
   15 uS of cascode gm, a pole near 9 MHz, with the mirror's poles close by. The phase
   margin row (60 degrees) allowed it, but the loop sees int2's excess phase as delay
   in its outer path: at 10 MHz it was 64 degrees, 18 ns. In the channel at tt the
   decisions came in runs of 10 to 20, v1 swung over 50 mV, and single senses were up
   to 8 counts off (P 200k read 42 and AP 260k 39 with the reference at 77). A
   behavioural loop with a 17 ns lag in the gm2 path gave the same runs and errors up
   to 6.7 counts. Cascodes of W/L 8/2 and 2/2 and mirror sinks of 1/2 bring the delay to
   about 9 ns (gain 68.2 dB at ss_cold, 69.6 dB at tt, phase margin 81 degrees).

The comparator cut fu2 from 3.4 to 2.9 MHz
   Its first stage put about 0.09 pF on v2 against int2's 0.415 pF MIM. The comparator's
   later 96 um\ :sup:`2` pair puts about 0.23 pF there (fu2 fell to 2.5 MHz at tt), so
   the MIM was cut to 0.27 pF and v2 again carried about 0.5 pF (fu2 3.1 MHz at tt). That
   was undone by the next entry.

int2 on 0.27 pF ran at 6.7 MHz on its own capacitor
   The comparator's input gate had been counted as 0.23 pF of int2's capacitor, and that
   gate is nonlinear and moves with corner and bias. int2 now has 0.5 pF of MIM of its own,
   and its tail is 1.5 units so that gm2 drives the MIM and the comparator's input together
   at 3.36 MHz at tt (2.67 at ss_cold, 4.21 at ff_hot). gm2 rose 1.57 times, so I2 rose to
   0.79 of Ispan with it, which keeps the loop's ratio of direct to integrated path. The
   channel at tt then read the same counts as before (reference 74, P 200k 48, AP 260k 39).

int2_ac servo gave a wrong gain
   Its E source was referenced to vcm and disturbed it. It is referenced to ground.

Second integrator layout
------------------------

.. image:: caber_int2_layout.png
   :width: 100%

``layout/caber_int2.tcl`` draws int2 in Magic with the kit's device generators, and
``make layout`` writes ``build/layout/caber_int2.gds``. Three rows of units stand over
channels of m3 tracks: the input pair and the tail at the bottom, the NMOS mirror and the
NMOS reset devices in the middle, and the PMOS sources, cascodes and reset devices in the
n-well at the top. Each unit reaches its tracks through m2 stubs, with its gate on one
side of the row and its drain and source on the other. Nets that use more than one
channel meet on m2 trunks at the ends of the rows, and the 0.5 pF MIM stands to the
right. The block is 66.57 um by 42.78 um (2847 um\ :sup:`2`).

The input pair is four units a side in common centroid (A B B A A B B A) between lvt
dummies. The mirror sinks, their cascodes and the PMOS cascodes are A B B A pairs of
half-width units. The tail and the folding sources are drawn whole, for the reason in the
first entry below.

``signoff run signoff/caber_int2.toml`` checks DRC, LVS and the int2_gain row on the
extracted netlist. The bias and the comparator in int2_ac are still their schematics.
int2_ac on the extraction against the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - fu (MHz)
     - Phase margin (deg)
   * - tt
     - 73.6 against 72.3
     - 3.29 against 3.43
     - 75.4 against 80.0
   * - ss_cold
     - 72.8 against 71.6
     - 2.63 against 2.73
     - 76.5 against 80.7
   * - ff_hot
     - 74.1 against 72.8
     - 4.10 against 4.31
     - 73.6 against 78.6

Halved folding sources cost 2.8 dB of gain
   In the kit's models a W = 2.5 um finger is not half of a W = 5 um device. Drawn as two
   such fingers, the sources ran 7 % more current and the gain fell from 72.3 to 69.6 dB
   at tt. Halving the tail cost 7 % of fu in the same way. Both are drawn whole. The
   PMOS cascodes in W = 4 um fingers give 1.7 dB more gain than the schematic, which we
   keep for their matching.

The wiring adds about 4 ns of excess delay
   The extraction puts 22 fF on each fold node and 20 fF on the mirror node, against the
   3 fF estimates that the schematic carried. At tt the excess phase at fu rises from 10.0
   to 14.6 degrees, about 12 ns against 8 ns. Without the fold wiring the phase margin
   would be 3.2 degrees higher, and without the mirror's 2.0 degrees. Spacing the fold
   and mirror tracks 0.8 um from their neighbours gave back only 0.5 degrees for 10 %
   more area and was not kept. The whole channel with this extraction in place of int2's
   schematic picks the same trim code and reads the same reference count at tt, ss_cold
   and ff_hot, and every cell's count is the schematic's but for P 200k at ff_hot (49
   against 50).

A lone lower gate contact failed the m1 area rule
   The inverter's L = 0.15 um units have 0.067 um\ :sup:`2` of m1 on each gate contact,
   under the 0.083 um\ :sup:`2` of m1.6 where no via lands. They are drawn with their
   upper contact only. The generator centres a unit on its bounding box, so that moved
   the NMOS unit 0.155 um down and its gate via broke m1.2 against the drain stripe.
   These units are now placed higher by the same amount.

The v2 via stood too close to the MIM
   A via3 1 um from the bottom plate broke capm.2b (1.2 um to other m3) and capm.11
   (1.34 um from the cap). The strap's via3 is 2 um from the plate.

Gate and drain vias of the inverter's NMOS touched corners on m2
   On a W = 0.42 um unit the gate via and the drain and source vias came closer than the
   0.14 um of m2.2. The drain and source vias sit at the far end of their stripes, away
   from the gate contact.

int2_gain failed while the bias and the comparator were listed without a layout
   As cells with ``layout = ""`` they made the row "met on the schematic", which signoff
   counts as a failure. ``signoff/caber_int2.toml`` brings their schematics in with
   ``[spice] include`` instead, and each run's ``cells.spice`` holds only int2's
   extraction.

Feedback layout
---------------

.. image:: caber_feedback_layout.png
   :width: 50%

``layout/caber_feedback.tcl`` draws the feedback block in Magic with the kit's device
generators, and ``make layout`` writes ``build/layout/caber_feedback.gds``. The unit array
fills the lower half. It is one column of five-device stacks, whose drains and gates run
left on m1 to m2 trunks and whose sources run right to a vss trunk of their own, on m2
from the unit rows and on m3 from the reference rows. Above it stand two NMOS rows and
four PMOS rows over channels of m3 tracks, wired as in int2, and every trunk stands in
one column on the left. The native cascode of the unit gate follower ends the lowest NMOS
row, and the eight lower devices of the reference copy end the first PMOS row. The block is
140.08 um by 298.14 um (41764 um\ :sup:`2`).

The array holds the 36 fixed units, the 31 trim units and the 42 reference stacks of
XREFERENCE and XDIODE, three to a row, with a dummy stack at each end. It is mirrored
about its centre row, which holds trim0's unit, so that every bit's centroid lies on that
row. The reference and diode rows take the seven rows on either side of the centre, in an
order that puts both of their centroids there as well. The start replica stands outside
the top dummy. The PMOS copies are interdigitated over two facing rows in common centroid,
with the I2 copy, the Ispan/10 copy and a dummy near the centres and a dummy at each end.

The stacks of one group (the fixed part, each trim bit, the reference diode and the unit
gate diode) are strapped at each of their four junctions, so the group's devices are
parallel at every series position. This is the schematic's form, one stack per group
with m = mult = n on each device. LVS merges the parallel devices and compares their
number with m, and a simulator can merge the extracted devices of a group into five.
The unit devices stand 1.42 um apart, which leaves room at every unit junction for a
vertical m2 strap for the fixed part and for each trim bit but trim0, which has one unit.
A via drops from the junction's m1 jumper to the strap of the row's group. The three
stacks of a reference row stand 0, 36 and 65 um from the array's left edge, so that the
unit straps pass over one of their gates. Each reference junction has one m2 strap for
the reference diode and one for the unit gate diode, and the straps of the three stacks
are joined by m3 links in the gaps between the rows around the centre. The reference
rows carry their sources on m3, because the straps cross them on m2.

``signoff run signoff/caber_feedback.toml`` checks DRC, LVS and the trim_step row on the
extracted netlist, with the bias as its schematic. feedback_dc is a DC bench, so the
extraction, which adds only capacitance, gives exactly the schematic's figures (extracted,
from that configuration's run on 2026-12-23 at commit 032b371):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step (%)
     - Ispan at code 13 (nA)
   * - tt
     - 2.781
     - 520.2
   * - ss_cold
     - 2.779
     - 448.1
   * - ff_hot
     - 2.781
     - 649.0

Dummy stacks failed LVS
   The dummy stacks had their gates and outer stripes on vss but their four inner nodes
   free, so they were not shorted dummies and LVS counted ten NMOS more in the layout.
   Every stripe of a dummy stack is now tied to its gate bar.

Two vdd stubs broke m2 spacing on a shared track
   A net found in both groups of a channel first took one track between them. Stubs of vdd
   rising and falling to that track came 0.12 um apart, which m2.2 flags on one net too.
   Each group now has its own tracks, and the two meet on the net's trunk.

Diffusion stood more than 15 um from a tap
   With its middle taps 27 rows apart the array broke LU.2, and the PMOS row that holds the
   12 um boost device broke LU.3. The taps in the array are now at most 15 rows apart, the
   devices of a row line up on its gate side, and taps cross the channels on both sides of
   the tall rows.

First integrator layout
-----------------------

.. image:: caber_int1_layout.png
   :width: 100%

``layout/caber_int1.tcl`` draws int1 the way ``layout/caber_int2.tcl`` draws int2, and
``make layout`` writes ``build/layout/caber_int1.gds``. Four rows of units stand over
channels of m3 tracks. From the bottom they are the input mux, the select and reset
inverters, the reset switch, the NMOS cascodes and the follower's sink, then the sinks with
their replica and the native follower, then the input pair, and at the top the PMOS tail,
mirror, cascodes, replica feed and reset switch in one n-well. The resistor strings stand to
the right of the rows and reach the lowest and the highest channel. Beyond them stand the
1 pF MIM and a column of the two source capacitors. The block is
291.7 um by 130.8 um (38153 um\ :sup:`2` in the caber_int1 configuration's run).

Each side of the pair is two groups of 11 fingers that share their stripes, A B B A between
dummies, all in one n-well on vdd.
The sinks and the replica are R A B B A R in units of W = 16 um, the mirror A B B A in
units of four W = 16 um fingers and its cascodes A B B A in units of half their width, all
between dummies. The three 638 um resistors are eight stripes of 78.67 um each, the sinks'
strings in A B B A order between the replica's, the 90 um source resistors two stripes of
44.37 um, and the mirror's resistors two 0.35 um stripes of 62.5 um a side in A B B A order.
A stripe carries its own head resistance, so the stripes are shorter than an eighth and the
strings keep the single resistor's value within 0.1 %. The tail and its cascode are drawn
whole, as int2's are. The native follower is ten fingers of W = 10 um with 2 um cleared on
each side for its thick-oxide diffusion. The schematic is written in the drawn form: the
units are kit devices with m = mult = n, and the strings are series instances.

``signoff run signoff/caber_int1.toml`` checks DRC, LVS and the int1_gain row on the
extracted netlist. The bias, int2 and the feedback block in int1_ac are their schematics.
int1_ac on the extraction against the schematic, from ``signoff sim signoff/caber_int1.toml
int1_ac`` without and with ``--schematic`` at commit 1f17591 (int2 and the feedback block
as schematics, so fu reads higher than in the channel's configuration):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - fu (MHz)
     - Phase margin (deg)
   * - tt
     - 68.32 against 68.32
     - 2.73 against 3.12
     - 65.0 against 70.2
   * - ss_cold
     - 66.68 against 66.68
     - 2.17 against 2.44
     - 67.3 against 72.4
   * - ff_hot
     - 70.05 against 70.05
     - 3.54 against 4.15
     - 62.2 against 67.5
   * - ss_hot_low_supply (ss, 1.62 V, 70 C, resistors and capacitors high)
     - 67.98 against 67.99
     - 2.28 against 2.58
     - 69.9 against 75.2

The wiring lowers fu by about 12 %
   The extraction puts 113 fF on v1, 81 fF of it to vss. About 45 fF of that is what Magic
   extracts between the MIM's plates beside the device itself, and the rest is the v1 tracks,
   which run the width of the block to reach the MIM. The fold nodes carry about 80 fF each.

int1_ac gave no figures on the extraction
   Its per-device noise shares named schematic devices (``xint1.xminp`` and the like), which
   the flat extraction does not have, so ngspice stopped on them and signoff voided the run.
   The bench keeps the total input noise and no longer prints the shares.

Offset 1.82 mV sigma with the units written as m = n
   With m alone the kit draws each instance's mismatch for a single finger. With
   m = mult = n the draw is divided by sqrt(n), as for n separate units, and the offset is
   0.46 mV sigma over 30 samples at tt.

A short from vdd to the substrate after the redesign
   Three more left trunks (mgate, vbn, vbnc) ran into the first units of every row, whose
   stubs start 11 um from the edge, and joined vdd, vss and bl. The rows now start at
   13.4 um.

Two channels overlapped
   The follower's nets made c1l fourteen tracks tall, into c1u. c1u moved up 1.2 um.

A via under a MIM
   A via2 inside the source capacitors' bottom plates broke capm.8. The tail reaches the
   plates on an m3 riser from a via2 below the column.

The pair's wells broke LU.3
   A tap on one side of an 11-finger group leaves its far fingers more than 15 um away.
   Each group has a well tap on both sides, and the mirror units a tap after each.

Comparator
----------

Hysteresis 0.68 mV
   The SR latch loaded the two StrongARM outputs differently with its state, about 10 mV
   at the latch input. Equal inverters between them bring it to 0.01 to 0.04 mV.

Preamplifier offset sigma 4.6 mV
   A small lvt pair with lvt PMOS loads. A 48 um\ :sup:`2` pair and two resistor-loaded
   stages take the load mismatch out.

Single stage too slow
   450 um resistors reached only 17 to 26 MHz because of their own capacitance. Two
   100 kohm stages reached 50 MHz at tt.

Offset 5.9 mV at 3 sigma over 10 samples once the bias gained eight devices (row: 5 mV)
   The kit draws each device's mismatch in netlist order, so four more vdump units a side
   in the bias (Bias, above) gave every later device another draw. On the new draws the
   comparator read -5.91 mV at 3 sigma (CI at commit 0dddbba), where it had read 4.6 mV;
   the same samples through the comparator bench with its older 50 ps steps agreed within
   0.04 mV, so the bench did not move it. The design sat near its row on any draw. On these
   draws at tt (schematic, 10 samples): the second pair at W/L 8/1.2 gave 5.22 mV, the
   first stage's loads at W 0.7 um 4.96 mV, both 4.14 mV; the loads at W 1.41 um 4.49 mV,
   and with the second pair at W/L 5.66/0.85 3.95 mV, which the comparator now carries.
   The preamplifier's lag from v2 to the latch inputs rises from 2.03 to 2.45 ns at 12.5 MHz
   (an ac run of the bias and comparator at tt) and its gain from v2 from 30.7 to 28.1;
   clock to q stays 0.48 ns, and the hysteresis reads 0.10 mV within the ramps' 0.04 mV.

The comparator bench took 5 minutes a corner
   Its threshold ramps ran with the 50 ps print step as the largest step, 112,000 steps for
   5.6 us. The ramps now let the steps grow to 0.5 ns between edges, while the kit's error
   control still takes short steps through each regeneration: 113 s against 286 s at tt, with
   the offset and hysteresis within the ramps' 0.04 mV a cycle (0.007 against 0.018 mV and
   0.038 against 0.064 mV) and the delay, kickback and current unchanged. The bench runs at
   every corner, over 10 samples, and in every block run of the model.

Decisions 6 ns behind v2
   The two 100 kohm stages, the second stage's W = 6 um, L = 0.5 um gates on the first
   stage's outputs, made the decisions follow v2 about 6 ns late (23 degrees at 10 MHz
   from v2 to the latch inputs), 0.6 of a clock period. A behavioural loop lost its
   short limit cycles for lags of 0.4 period or more. The first stage now runs 10 uA a
   side into 33 kohm and drives a W = 2 um, L = 0.3 um second pair with 4 uA a side into
   60 kohm, which puts the lag near 1.5 ns at tt and 1.7 ns at ss_cold for 24 uA more.

Offset 7.4 mV at 3 sigma over 10 samples (row: 5 mV)
   The second stage's W/L 2/0.3 pair has about 9 mV of offset, 1.7 mV at v2 through the
   first stage's gain of 5, more than the first pair's own 1.1 mV. The fine threshold
   ramps also covered only 5 mV, so one sample gave no threshold; the bench now finds a
   coarse threshold first and centres the fine ramps on it. A second pair of W/L 4/0.6
   and a first pair of 72 um\ :sup:`2` gave 5.1 mV; a first pair of 96 um\ :sup:`2` at
   15 uA a side into 20 kohm gives 4.6 mV (10 samples at tt, schematic) and keeps the
   lag near 2 ns. The larger pair adds about 0.23 pF to v2, which int2's gm2 now drives
   beside its own 0.5 pF.

Loop
----

The direct path to v2 was too weak against int2's delay
   With I2 = 0.21 Ispan the loop's switching line holds only while v1 is within about
   10 mV of its resting level, and a path delay of 10 ns or more lets it fall into long
   cycles. A behavioural loop with a 10 ns lag in the gm2 path and gm2 30 % off either
   way stays within 1.2 counts with I2 between 0.5 and 0.6 of Ispan. I2 is now 0.5 Ispan.
   v1 rests up to about 20 mV under vcm at full scale, which the rail margin covers.

Channel
-------

vcm moved 0.2 to 0.4 mV peak to peak over a counted microsecond (row: 0.1 mV)
   A follower of four units made it worse (0.43 mV at tt), and the larger comparator pair
   raised it from 0.18 to 0.31 mV, which pointed at the comparator. The fix is the
   comparator's reference filter (Bias, above), which brings it to 0.04 to 0.05 mV.

Integrators 167 mV from vcm after 8 reset cycles from the rails
   The resets tie v1 and v2 to vdump, whose NMOS followers sank only 3 uA, and the 1.35 pC
   of a rail-to-middle reset lifted vdump by 163 mV. The class-AB vdump buffer (Bias, above)
   brings v1 and v2 within 3.5 to 4.6 mV of vcm.

Channel runs took 77 s of CPU per simulated microsecond
   The kit's ``reltol=1e-4`` option, set for every simulation, cost a third of the time.
   With the default tolerance a microsecond takes about 50 s.

The extracted channel ran four to five times slower than the schematic
   Magic extracts every unit and finger as a device of its own. The feedback array alone gave
   545 devices with private inner nodes, and 3 us of the channel took 350 s of CPU against
   65 s on the schematic. The array now straps the inner nodes of every group's stacks, so
   each group is one stack of parallel devices, and ``make extracted`` merges parallel
   identical devices into one with m = mult = n (``layout/merge_parallel.py``). With KLU as
   the solver the extracted channel at tt takes 378 s for its 17.8 us, against 523 s with
   the default solver, with the same counts. Bypass and ``xtrtol=7`` halved the time again
   but moved the counts (sep_large 8 against 12 at tt, with int1 and int2 extracted and the
   feedback schematic), so they are not used.

Ispan took 5.11 us to settle at ss_cold on the extraction (row: 5 us)
   The extraction puts 2.1 pF of wiring on the unit gates and the straps load the units'
   inner nodes, so the units fill more slowly than the start-up replica, which ended the
   boost too early. A replica at L 13.5 instead of 14 (swept from 12 to 16 on the
   extraction) brings the worst corner to 4.92 us (CI at commit 225ea7b, extracted).

The model bench's reference read 71 at ss_cold on the extraction (row: 72 to 76)
   Its first reference sense followed a 16 mV step of the mux input, which the slow int1
   mirror leaves 4 counts low, so the code below the model's read too low to be kept. The
   bench now starts each sense from a settled input, and reads 73 to 75 (same run). Each
   transistor sense now runs in a deck of its own that starts from the operating point at
   its sources, and the decks run side by side. The step error itself is the open row
   int1_step_error.

A channel run passed its 20-minute limit on a busy machine
   The 17.8 us deck from the operating point ran 20 minutes at tt with the machine's load
   near 5 and had not ended (1204 s of CPU), where it had taken 16.5 minutes with the
   machine nearly to itself. The deck from the supply ramp took 24.4 minutes under that
   load, 1413 s of transient CPU time for its 22.1 us. The bench's limit is now 30 minutes,
   the most a run may take, and the deck ends 0.15 us after the last strobe.

A looser tolerance moved the counts by 3
   With ``reltol=2e-3`` and ``bypass=1`` the extracted channel ran 30 % faster (5 us at tt,
   226 s against 325 s of CPU beside each other), but the model bench's transistor senses read
   13, 29, 49 and 73 at 0, 5, 10 and 15 mV against 10, 31, 50 and 70 with the defaults, and
   model_error_counts rose from 1.0 to 3 (``model`` at tt, extracted; that run also started
   the sense decks' operating points with source stepping). The sense decks and the channel
   keep ngspice's default tolerances and operating point. ``trtol=20`` and ``itl4=30`` changed nothing,
   and a 300 ps clock edge took as long.

Model
-----

The loop model put 2.0 pF on v1
   It took C1 as gm1/(2 pi fu1), with gm1 from the DC sweep and fu1 from ``int1_ac``. int1's
   mirror carries half the signal current and lags, so near fu1 the transconductance is
   about 0.6 of its DC value and fu1 reads 1.65 MHz on what is really 1.3 pF at tt. The
   model now measures each integrator's capacitance with a 10 MHz test current into its
   output (1.30 and 0.89 pF at tt) and takes gm2 as 2 pi fu2 C2.

The loop model's first high decision came 80 ns early
   The reset level came from an operating point, 0.7 mV above vcm for v1 and 0.8 mV for
   v2, while the transistor senses started 4 to 5 mV higher. The reset switches put their
   charge on v1 and v2 as rst_int falls. The model now reads both levels 4 ns after a
   release in a short transient (3.2 and 4.4 mV at tt), and its first high decision at
   0 mV moved from 109 to 239 ns against 189 ns on transistors (model bench at tt).

The model's noise came to 47 uV against 68 uV from ``.noise``
   A fit of S0 + K/f over 1 kHz to 1 MHz fell short because int1's input density rises
   again above about 300 kHz. K is now fitted from 1 to 100 kHz, where the density still
   falls, and S0 is set so that the two give the ``.noise`` total over the band.

The transistors read 2 counts high at 0 and 5 mV
   At tt, ss_cold and ff_hot the transistors read 12 and 32 where the static balance and
   the loop model give 10 and 30, and the three agree within 2 counts from 10 to 20 mV
   (model bench, four corners). v1's mean over the counted window agrees with the loop
   model within 1 mV at every level, so the loop settles as modelled. A transient of the
   feedback block alone at code 13 with v1 held at vcm and q pulsed (deck not kept) lost
   about 0.45 fC into v1 for each high pulse, but the transistors make 34 pulses at 10 mV
   and read no more than the model there, so that is not the cause either. The difference
   is left open. It is within the model_agreement row (2.0 against 3 counts).

int1's lag came from another frequency than its rate
   The model's rate is gm1 from the DC sweep over C1, because the count's balance rests on
   int1's DC current, and that integrator crosses unity gain at gm1/(2 pi C1), 2.59 MHz at
   tt. tau1 came from int1_ac's phase margin at int1_ac's own fu, 1.65 MHz, which lies lower
   because int1's mirror pole takes part of gm1 away at high frequency. The model now reads
   int1's phase at gm1/(2 pi C1) in int1_ac's circuit, 60.4 degrees of margin there
   against 72.3 at fu, with a gain of 0.72 where an ideal integrator has 1 (``loop`` bench
   at tt, extracted). tau1 goes from 30.8 to 34.8 ns. The lag acts on int1's own current
   only, which is steady while the input is held, so the noiseless counts, the search and
   model_error_counts do not move (2.0 counts at all four corners, ``model`` bench), and
   only the noise that the model draws is filtered differently. As the mirror pole rises, int1_ac's fu moves toward gm1/(2 pi C1) and the
   two readings meet.

The block sweeps took most of the model's time
   The int1 current sweep, the two swing sweeps and the feedback's 64 operating points took
   about 8 of the 9 minutes of a block run at tt (CI at fdec754, loaded machine), because in
   HSPICE compatibility every point is solved from scratch (Bias, above). Each now runs as a
   transient over a staircase: a pwl source steps through the levels with a 10 ns ramp and a
   hold, and each level is read at the end of its hold, where the pwl's corner puts a time
   point. int1's input levels are held 1 us, three times its slowest settling (its 2.6 pF
   source capacitors on about 120 kohm); the swing levels, read only where the current leaves
   its value by 5 %, 0.3 us; each feedback code 4 us with q high and 0.5 us with q low. With
   the trapezoidal rule the current of the source that holds v1 rang through a hold as the
   steps grew, 5 % of the feedback's current 2 us after a code step and 0.03 nA in int1's
   sweep, so these decks integrate with Gear's method. At tt against the operating points:
   int1's current within 0.001 nA at every level, the swing limits the same (-350 / +560 mV
   for int1, -660 / +560 mV for int2), the feedback's currents within 0.06 nA at every code.
   The three int1 and int2 decks take 14 s of CPU together against about 290 s, the
   feedback's 23 s against about 80 s.

The comparator offset moved the count by 2 at tt (row comparator_offset_counts: 1)
   On the final int1 the CI run at fdec754 read 2 counts at tt at the reference, 0 to 1 at
   the other corners. Over the comparator offset in 1 mV steps from -8 to +8 mV, the model's
   count at 16 mV went 74, 75, 76, 74, 74, 75, ... at the kept code, while 0, 5 and 20 mV did
   not move: with 50 decisions of warm-up the loop's start still sets the phase of its limit
   cycle at the reference, and v1's spread at the decision instants is 1.0 to 1.2 of the
   count's step, so two senses of one level can end up to 2 counts apart whatever the
   offset. With 80 decisions of warm-up the count held 75 at every offset. I2 raised by 25 to
   50 % kept the change at 1 count over 41 levels and 11 offsets at tt and ss_cold, but not
   at ff_hot, so I2 is unchanged. The block runs' staircase sweeps moved int1's current by
   0.03 nA at tt, which moved the model's code from 11 to 12 and the figure to 1 count
   (``loop`` bench at tt, ss_cold and ff_hot, extracted). The row is met, and the figure rests
   on where the limit cycle falls.

The model's noise came from the q-low run
   The model now weights the power density of both ``.noise`` runs by the time q is high
   at the reference (74 counts of 100), which gives 93.1 uV at tt against 68.2 uV before
   (``loop`` bench, extracted). The INL over 21 levels came out 0.33, 0.36, 0.30 and 0.40
   counts at tt, ss_cold, ff_hot and ss_cold_passives_low, and the least histogram gap 2, 2,
   1 and 2 counts (``model`` bench).

CI
--

CI went to 35 minutes with the bank's runs
   The sign-off runs its rows in order, the locked file's first, and each run starts as a
   core comes free. The two long supply-step runs stood last among our rows and started
   after every comparator sample, so they ended the run. Our rows now begin with the
   two-column runs and the supply steps, and the mismatch samples of the channel stop after
   the small bank (18.8 us against 22.1 us), because their rows read only the search and
   that bank. A single two-column run of both the reads and the senses went at 84 s of CPU a
   microsecond, about 29 minutes for its 20.8 us, so it is two runs side by side. The CI run
   at 09c6294 then took 2123 s with 13,009 s of CPU, and its last 15 minutes were the flow's
   detailed router on one thread: signoff runs the flow with OMP_NUM_THREADS=1, under which
   ``nproc`` gives 1, so ``flow/run.sh`` now asks for four threads. The CI run at 6c1cdd4,
   with four, took 2084 s with 14,438 s of CPU, and its end was the four ``bias_load`` runs
   beside the two-column reads. The CI run at 1f17591 took 2068 s with 14,054 s of
   CPU.

The bank's vcm ripple is 0.12 mV (row bank2_vcm_ripple: 0.1 mV)
   In ``bank2_sense`` at tt (CI at 09c6294) column 1, sensing AP 260k, shows 0.120 mV and
   column 0, sensing P 200k, 0.082 mV, where the single channel's row reads 0.066 mV on P
   200k. A copy of the run that wrote the nodes out showed each column's filtered tap moving
   0.28 to 0.31 mV peak to peak while the shared tap moves 0.015 mV, so the ripple is the
   column's own. The vdump follower's gates share the filtered tap with the vcm buffer, and
   vdump steps at every decision, so about 0.08 mV of vcm's ripple is slower than a clock
   period and follows that tap. A larger filter capacitor would hold the tap but slows Ispan's
   start-up, which is 4.91 us at ss_cold against 5 us. With int1's sinks on 0.32 V (First
   integrator) the CI run at 1f17591 read 0.128 mV in column 1 and 0.110 mV in column 0.
   The row is open.
