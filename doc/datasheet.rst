caber-read sense channel
========================

caber-read reads a cross-point resistive memory cell by turning the few millivolts that a
voltage-mode read leaves on the bitline into a count. A second-order continuous-time
noise-shaping loop runs at 100 MHz, and the counter that adds 100 of its decisions is the
decimation filter. An input from 0 to 20 mV gives a count from 10 to 90, 4 counts per
millivolt, so a P cell and an AP cell of the same bank read several counts apart. At power-up
the channel trims its own feedback scale with a 5-bit code so that a 16 mV reference reads
74, and in operation it repeats that reference sense in the background to follow the
temperature.

The channel is built on SKY130 at 1.8 V. int1, int2 and the feedback sources are drawn in
Magic, the bias and the comparator are schematics, and the logic is synthesised on sky130hd.

Block diagram
-------------

::

   bl  ──┐                                                             clk
         ├─mux─► int1 (-gm1, 1 pF) ─v1─► int2 (+gm2, 0.5 pF) ─v2─► comparator ──q──► caber_control
   ref ──┘  cal    ▲  rst_int              ▲  rst_int      vcm ─┘   (q = v2 < vcm)      count[7:0] trim[4:0]
                   │ +Ispan·q − Ispan/10   │ +I2·q                                        ready
                   └──────── feedback (5-bit trim) ◄── q, qb ───────────┘   trim[4:0], cal, rst_int
   bias (constant gm): vbp vbpc vbn vbnc to every block, a divider tap to each column's buffers (vcm, vdump)

int1 pulls gm1·v(bl) out of v1. The feedback pushes Ispan into v1 while q is high and always
sinks Ispan/10, and it pushes I2 straight into v2 while q is high, which gives the loop its
stabilising zero. At balance the share of high decisions is (gm1·vin + Ispan/10)/Ispan, so
the count is 10 + 4·vin[mV] when Ispan equals gm1 times 25 mV. The trim sets Ispan to
Iu·(36 + code), so a higher code gives a lower count.

Ports
-----

The analog channel (``caber_channel``):

.. csv-table::
   :header-rows: 1

   port,dir,function
   "vdd, vss",supply,1.62 to 1.98 V
   bl,in,"bitline, 0 to 20 mV"
   ref,in,"calibration reference, 16 mV"
   clk,in,"100 MHz, the comparator decides on the rising edge"
   cal,in,"1 selects ref, 0 selects bl (from caber_control)"
   rst_int,in,1 holds both integrators at the reset level (from caber_control)
   trim0..4,in,"trim code, trim0 is the least significant bit (from caber_control)"
   q,out,"comparator decision, high while v2 is below vcm"

The logic (``caber_control``) serves a bank of COLUMNS channels (N below, 1 for a single
channel). Every column has its own comparator, trim code and counter, and the bank shares
one clock, one cal and one rst_int. Column c takes bits 5c to 5c+4 of trim_in and trim and
bits 9c to 9c+8 of count.

.. csv-table::
   :header-rows: 1

   port,dir,function
   clk,in,100 MHz
   rst_n,in,"asynchronous assert, synchronised release, held low 5 us after vdd is valid"
   start,in,"begins a busy period while ready is high, ignored otherwise"
   length[1:0],in,"taken at start: 0 counts 100 decisions (1 us), 1 counts 200, 2 and 3 count 400"
   selfref,in,taken at start: 1 runs the self-referenced read
   threshold[6:0],in,"taken at start: a count B − A at or above it reads AP"
   trim_load,in,sampled at the release of rst_n: 1 restores trim_in instead of searching
   trim_in[5N−1:0],in,stored codes for trim_load
   q[N−1:0],in,"comparator decisions, taken on the falling clock edge"
   count[9N−1:0],out,"count of each column's last user sense, 0 to 400, or B after a self-referenced read"
   trim[5N−1:0],out,"trim codes, to the feedback blocks and to the user's store"
   ready,out,"trimmed and idle, falls with start and rises at the end of the busy period"
   "cal, rst_int",out,"input select and integrator reset of the whole bank, each from a flip-flop"
   write_p,out,"write every cell P, held until write_done"
   write_ap[N−1:0],out,"write back AP to the columns that read AP, held until write_done"
   write_done,in,"the array's acknowledge, taken on its rising edge while a write is requested"
   write_error,out,"write_done did not rise within WRITE_CYCLES, cleared by the next start"
   bits[N−1:0],out,"self-referenced decisions, 1 for AP (``bit`` is a keyword in SystemVerilog)"
   bit_valid,out,"bits hold the last read, from the end of sense B until the next start"

Operating conditions
--------------------

.. csv-table::
   :header-rows: 1

   condition,range
   supply,1.62 to 1.98 V
   temperature,0 to 70 C
   clock,100 MHz
   bitline,"0 to 20 mV from the array: the cell read at 0.2 V, a 10 kohm sneak path to ground and 1 pF of bitline"
   reference,16 mV through 10 kohm with 1 pF
   reset,rst_n low for at least 5 us after vdd passes 1.5 V

The cells of the two banks put these levels on the bitline.

.. csv-table::
   :header-rows: 1

   cell,bitline (mV),"count, ideal scale"
   "AP, 260 kohm",7.41,39.6
   "P, 200 kohm",9.52,48.1
   "AP, 130 kohm",14.29,67.1
   "P, 100 kohm",18.18,82.7

Performance
-----------

Every row of the specification and every row of the project's own is below, at the four
corners of the sign-off run. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C,
resistors and capacitors high), ff_hot (1.98 V, 70 C, resistors and capacitors low) and
ss_low_rc (ss at 1.62 V and 0 C with resistors and capacitors low). Typical is tt, and
minimum and maximum are taken over the four corners.

The source column says what was simulated:

- E: int1, int2 and the feedback block as extracted from their layouts, with the bias and
  the comparator as schematics.
- EM: the transistor senses of the ``model`` bench, on the same netlists.
- M: the loop model of the ``model`` and ``loop`` benches, with every block figure taken
  from block runs at the corner on the same netlists.
- S: the comparator alone, a schematic (it is not drawn).

The tables below come from one sign-off run, ``.ci/run`` on a clean clone with an empty HOME
of an earlier state of the design (commit 3666e43, which did not land in this history),
before the column buffers left the bias, except the int1 rows, which come from the CI run
at commit 1f17591 (int1's sinks degenerated by 0.32 V). That CI run read within a count or
a few tenths of the other rows: sep_small 8 to 9, sep_large 15 to 17, ref_count 73 to 74
and power_up_reference 74 to 75, power 223.2 uW at tt, vcm_ripple 0.055 to 0.092 mV,
ispan_startup 4.91 us at ss_cold, reset_recovery 3.73 mV at worst (ss_low_rc), vcm_range
0.474 to 0.492, comparator hysteresis -0.034 to 0.080 mV, comparator_offset +3.71 mV at
3 sigma, supply_step_up 76 and supply_step_down 74, and the flow at eight columns 0
violations with 0.73 ns setup and 0.096 ns hold slack.

The row marked open misses its limit and stands in the open list, int1_offset_3sigma with
three recorded attempts. Stretch rows are printed and gate nothing.

Channel and transfer:

.. csv-table::
   :header-rows: 1

   row,limit,tt,ss_cold,ff_hot,ss_low_rc,min,max,source
   sep_small (counts),>= 5,8,9,9,9,8,9,E
   sep_large (counts),>= 5,16,16,15,17,15,17,E
   sense_tt (counts),">= 5, tt",8,,,,,,E
   "sep_small_mc, 5 samples at tt",>= 5,,,,,8,9,E
   "ref_count_mc, 5 samples at tt",72 to 76,,,,,74,75,E
   power (uW),"<= 250, tt",222,163,321,209,163,321,E
   vcm_ripple (mV),<= 0.1,0.063,0.057,0.075,0.088,0.057,0.088,E
   power_up_reference,72 to 76,74,75,74,74,74,75,E
   ref_count,72 to 76,74,73,74,73,73,74,EM
   transfer_fit (counts),<= 3,0.7,0.7,1.4,1.1,0.7,1.4,EM
   monotonic (reversals),0,0,0,0,0,0,0,EM
   no_saturation (V),>= 0.4,0.86,0.76,0.95,0.75,0.75,0.95,EM
   first_decision (ns),<= 400,99,109,99,79,79,109,EM
   model_agreement (counts),<= 3,1,3,2,2,1,3,"EM, M"
   trim_spare_codes (codes),>= 1,7,7,5,8,5,8,M
   model_transfer_fit (counts),<= 3,0.0,0.0,0.0,0.7,0.0,0.7,M
   comparator_offset_counts (counts),<= 1,1,1,1,0,0,1,M
   "inl (counts), stretch",<= 0.5,0.37,0.49,0.32,0.36,0.32,0.49,M
   histograms (counts),>= 1,2,2,2,2,2,2,M
   supply_drift (counts),<= 1,0.15,0.21,0.08,0.09,0.08,0.21,"E, static balance"
   "supply_step_up, searched at 1.62 V, sensed at 1.98 V (counts)","72 to 76, tt",76,,,,,,E
   "supply_step_down, searched at 1.98 V, sensed at 1.62 V (counts)","72 to 76, tt",73,,,,,,E

Power is given at every corner, but its row holds at tt only. supply_drift is the static
balance from block runs at 1.62 and 1.98 V at each corner's process and temperature.

Blocks:

.. csv-table::
   :header-rows: 1

   row,limit,tt,ss_cold,ff_hot,ss_low_rc,min,max,source
   int1_gain (dB),>= 66,68.32,66.68,70.05,66.65,66.65,70.05,E
   int1_fu (MHz),1 to 5,2.58,2.06,3.34,3.32,2.06,3.34,E
   int1_pm (deg),>= 60,66.5,68.6,63.9,60.9,60.9,68.6,E
   "int1_noise, 1 kHz to 1 MHz, larger of q low and q high (uV)",<= 100,73.0,76.6,69.5,64.7,64.7,76.6,E
   int1_fu_match (fu over gm1/(2 pi C1)),0.85 to 1.15,1.04,1.04,1.03,1.03,1.03,1.04,E
   int1_mirror_pole (over fu1),>= 3,4.27,4.57,3.89,3.93,3.89,4.57,E
   int1_compression (%),<= 1,0.34,0.36,0.28,0.36,0.28,0.36,E
   "int1_offset, sigma of 30 samples at tt (mV)",stretch,0.73,,,,,,E
   "int1_offset_3sigma, 30 samples at tt (mV), open",+-1.5,,,,,-2.25,+2.11,E
   int1_step_error (counts),+-1,-0.001,-0.003,-0.000,0.000,-0.003,0.000,E
   int2_gain (dB),>= 66,73.6,73.0,74.0,72.0,72.0,74.0,E
   int2_fu (MHz),1 to 5,3.30,2.67,4.10,3.92,2.67,4.10,E
   int2_pm (deg),>= 60,75.2,76.2,73.5,74.0,73.5,76.2,E
   trim_step (%),<= 2.8,2.78,2.78,2.78,2.78,2.78,2.78,E
   trim_monotonic (%),>= 0.1,1.52,1.52,1.53,1.53,1.52,1.53,E
   "trim_monotonic_mc, 10 samples at tt (%)",>= 0.1,,,,,1.50,1.56,E
   bias_startup (us),<= 5,2.04,2.98,1.47,2.02,1.47,2.98,E
   ispan_startup (us),<= 5,4.10,4.96,3.48,4.17,3.48,4.96,E
   vcm_range (of vdd),0.45-0.55,0.491,0.482,0.495,0.480,0.480,0.495,E
   reset_recovery (mV),<= 5,3.3,2.7,2.1,4.2,2.1,4.2,E
   comparator_hysteresis (mV),<= 0.2,0.103,0.074,-0.008,0.047,-0.008,0.103,S
   comparator_kickback (mV),<= 0.1,0.0022,0.0024,0.0020,0.0021,0.0020,0.0024,S
   comparator_delay (ns),<= 2,0.48,0.71,0.36,0.72,0.36,0.72,S
   "comparator_offset, 3 sigma of 10 samples at tt (mV)",+-5,,,,,-3.95,+3.45,S

The hysteresis is the difference of the rising and falling thresholds, each found to the
threshold ramps' 0.04 mV a cycle, so at ff_hot, where the two lie closer than that, it reads
slightly negative. The noise is a ``.noise`` estimate, because ngspice has no periodic noise analysis and its
devices are silent in a transient. It is run with q low and with q high, and with q high
Ispan carries the noise of the bias and the feedback into v1. With q low it is 52.7, 53.6,
52.0 and 46.2 uV. The mismatch rows run at tt only.

Logic, from the self-checking bench and the stock OpenROAD flow (no corners of their own):
0 bench failures and 0 unknown outputs after reset in Icarus, 0 routing violations, worst
setup slack 0.79 ns (ss_n40C_1v60) and hold slack 0.10 ns (ff_n40C_1v95) with a 5 % derate
at a 10 ns clock, on 7308 um\ :sup:`2` (the same sign-off run).

Transfer
--------

.. image:: transfer.png

The transistors and the loop model agree within 1 count from 0 to 15 mV at tt and ff_hot,
and within 2 from 0 to 15 mV at every corner. At 20 mV the transistors read 1 to 3 counts
under the model at ss_cold, ff_hot and ss_low_rc (90 against 93 at ss_cold), and the static
balance, printed beside it, lies between them there (92.1 at ss_cold).

.. image:: inl.png

.. image:: histograms.png

The histograms are 64 model senses a level with int1's noise, seeded. Neighbouring 1 mV
levels never overlap; the least gap between them is 2 counts at every corner.

Bank reads
----------

A bank of columns on one bias reads each cell in one of two ways. The plain read compares
one count with a fixed threshold, and a count below it reads AP. The self-referenced read is
destructive. It senses the cell as it is (A), writes it P, senses it again (B) and reads AP
when B - A is at least its threshold, so the spread of the P resistance across the array
drops out and only the cell's own TMR is left. The logic offers 100, 200 or 400 counted
decisions (1, 2 or 4 us, 4, 8 or 16 counts a millivolt), and the default is 2 us with
B - A >= 7 counts read as AP.

The table gives the misreads of 10,000 cells of each bank (P read as AP / AP read as P) on
8 and 64 columns. Each column has its own int1 offset, Ispan gain and comparator offset,
drawn with sigmas of 0.51 mV, 8.1 % and 1.23 mV, and its own code from the search. The
cells have a P resistance of 100 kohm (large bank) or 200 kohm (small bank) that spreads by
5 % across the array, and a TMR of 30 % that spreads by 2 % from cell to cell. The plain
threshold is the one with the fewest misreads on each run's own cells. The gap is the
least B - A of an AP cell less the greatest of a P cell.

=====  =======  ======  ========  ===============  =======
bank   columns  length  plain     self-referenced  gap
=====  =======  ======  ========  ===============  =======
large  8        1 us    32 / 26   0 / 0            2.50 mV
large  8        2 us    19 / 31   0 / 0            2.75 mV
large  8        4 us    21 / 28   0 / 0            2.88 mV
large  64       1 us    35 / 23   0 / 0            2.25 mV
large  64       2 us    22 / 25   0 / 0            2.62 mV
large  64       4 us    25 / 23   0 / 0            2.75 mV
small  8        1 us    14 / 76   0 / 0            1.00 mV
small  8        2 us    21 / 57   0 / 0            1.12 mV
small  8        4 us    28 / 43   0 / 0            1.31 mV
small  64       1 us    103 / 47  0 / 0            0.75 mV
small  64       2 us    21 / 103  0 / 0            1.25 mV
small  64       4 us    54 / 63   0 / 0            1.38 mV
=====  =======  ======  ========  ===============  =======

Both senses step off the 16 mV reference as their reset begins. On the model int1's lag is
26.7 ns, so 5 % of the step is left at the release, and the step moves no count by more
than one, in each sense and in B - A alike. The self-referenced read misreads no cell at
any length. 2 us is the shortest length that leaves at least 1 mV between the states in
every run, which keeps half a millivolt on each side of the threshold. Every figure comes
from the **model**, with block figures from extracted int1, int2 and feedback and from the
bias and comparator schematics at tt, in one run of ``make bank-model`` on commit bc28735
(``records/bank/bank_model.txt``).

Sense timing
------------

A sense takes 158 clock cycles (1.58 us): 8 cycles with rst_int high, 50 warm-up cycles and
100 counted cycles. The comparator decides on the rising clock edge, and the logic takes
each decision on the falling edge half a period later, so the feedback and the counter see
the same settled decision. The count adds the decisions of edges 51 to 150 after rst_int
falls. ready falls with the accepted start and rises with the new count, about 160 cycles
later. A start while ready is low is ignored.

A user sense can count longer to bring down the quantisation and the noise of its count.
With length 1 it counts 200 decisions and with length 2 it counts 400, so ready rises 260 or
460 cycles after the start, and the count scales with the length (P 200k reads about 48, 96
and 192). Length 3 is not a length of its own and counts 400, because the logic looks only
at the upper bit once it is set. The search and tracking senses always count 100, so the
reference still reads 74 whatever length the user chooses.

.. image:: sense.png

The plot shows the 10 mV sense at tt on transistors (left, v1 and v2 drawn from their level
just before the release, which is vdump) and on the loop model (right, about vcm). The
reset switches lift v1 and v2 by a few millivolts as they open, the loop then takes about
80 ns to bring v1 to its working level, and both settle into limit cycles, the transistors'
about twice as long as the model's. The loop leaves the reset level slowest at 0 mV, where
the first high decision comes 79 to 109 ns after the release on transistors, well before
counting starts at 500 ns.

Power-up and trim
-----------------

Hold rst_n low for at least 5 us after vdd passes 1.5 V, because the feedback current takes
up to 4.96 us to settle within 2 % (``ispan_startup`` at ss_cold). While rst_n is low
ready is low, rst_int is high and the trim code is 16.

At the release of rst_n the logic either searches or restores. The search is five senses
of the reference with cal high, a binary search on "count >= 74" from the top bit, and one
more sense of whichever of the last code c and c + 1 was not sensed. The code whose count
lies closer to 74 is kept, the lower one on a tie. That is 6 senses, 9.5 us. Then ready
rises, count holds the kept code's reference count and trim holds the code.

With trim_load high at the release, trim_in is applied and one reference sense checks it.
The restored code is kept when that count lies within 1 of 74, and otherwise the logic
searches again. A user can therefore store the code after the first power-up and restore
it afterwards, and the check catches a code that has gone stale with temperature.

In a bank every column runs its own binary search on its own count, all in the same six
senses. A column whose code ends at 0 or 31 after the fifth sense has no neighbour to try,
so it senses its own code again in the sixth and keeps it. With trim_load each column
checks its own restored code in the one reference sense. When any column misses, only the
columns that missed search again, while the others keep their restored code and sense the
reference alongside them, so the whole restore still takes at most 7 senses.

Background tracking
-------------------

The one-point trim follows the temperature at which it was found, because gm1 follows 1/R
while Ispan follows the bias current, so the scale gm1·25 mV/Ispan goes as 1/(n·UT). On
transistors at tt, a code found at 0 C read the reference at 69 at 70 C, 3 codes away
(``make temperature``, record ``records/temperature/result.txt``, extracted). The loop
model, with its block figures taken at 0 C and 70 C, moves 4 counts over the same 70 K and
holds a code within the 72 to 76 window for 29 K or more either side of its search
(``make temperature-model``, record ``records/temperature/model_drift.txt``). The
transistors drift about 1.5 times faster than the model (0.086 against 0.057 count per K),
and a kept code can read as low as 73, so without tracking a code holds within ±15 K of
the temperature of its search.

The logic therefore repeats the reference sense in the background. After 1024 user senses
or 2\ :sup:`20` clock cycles (10.5 ms), whichever comes first, the next accepted start
runs a reference sense with cal high before the user's sense. A reference count below 72
steps the code down by one, a count above 76 steps it up by one, and the code stays within
0 to 31. The busy period then holds two senses (3.2 us) and ready stays low throughout.
Only the user's sense writes count. In a bank each column moves its own code on its own
reference count. A self-referenced read counts as two user senses.

The temperature runs show both procedures at work:

.. csv-table::
   :header-rows: 1

   case,result,source
   "search at 0 C, tt","code 14, reference 75","E, ``make temperature``"
   trim_load of that code at 70 C,"check reads 69, searches again",E
   after the new search at 70 C,"code 11, reference 74",E
   "P / AP 200k/260k, 100k/130k at 70 C","50 / 42 (gap 8), 81 / 68 (gap 13)",E
   search at 0 C on the model,"code 15, reference 74","M, ``make temperature-model``"
   "ramp 0 to 70 C and back, 1 K a tracking interval","code 15 to 13 to 14, reference 71 to 77 (137 of 140 within 72 to 76), least gaps 7 and 14",M
   "same ramp without tracking, at 70 C","reference 70, small-bank gap 7",M
   trim_load of code 15 at 70 C on the model,"check reads 70, code 12 kept",M

The transistor rows come from one run of ``make temperature`` on commit 05fef9d and the
model rows from one run of ``make temperature-model`` on commit a61a267, both with int1,
int2 and the feedback block extracted.

Self-referenced read
--------------------

A destructive self-referenced read takes away the spread of the cells and the columns,
because each cell is compared with itself. With selfref high at start, the logic senses the
cells as they are (A), writes every cell of the bank P, senses them again (B), and reads AP
in each column whose count rose by threshold or more (B − A ≥ threshold). It then writes
those cells back to AP. A P cell reads the same twice, while an AP cell of the small bank
rises by about 8 counts at length 0 (40 to 48) and twice that at length 1. Both senses count
at the chosen length, so the threshold scales with it. The bank model puts it at 4, 7 and
14 for lengths 0, 1 and 2, and we recommend length 1 (2 us) with a threshold of 7 (Bank
reads).

cal and rst_int stay high through each write and through SETTLE_CYCLES (20) cycles after
it, so the write's excursion on the bitline never reaches int1. Sense A is preceded by the
same 20 cycles with cal high as sense B, and cal falls on the edge where each sense begins,
so both senses start from the same step off the reference. The write requests are held
until write_done rises. If it does not rise within WRITE_CYCLES (1000) cycles, the write is
abandoned, write_error rises together with ready, and the bits are kept. bits, bit_valid
and count change at the end of sense B, before the write-back, so the result can be read
while the cells are written back.

The steps of a read at length 0 are below, in clock edges from the accepted start. write_p
stays high for p cycles and write_ap for a cycles, each at least 1, as the array takes.

.. csv-table::
   :header-rows: 1

   edge,event
   0,"ready falls, cal rises"
   20,"sense A begins, cal falls (rst_int falls at 28)"
   180,"write_p rises, cal rises"
   180 + p,write_p falls on write_done
   200 + p,"sense B begins, cal falls"
   360 + p,"bits, bit_valid and count; write_ap and cal rise when a column reads AP, otherwise ready rises"
   360 + p + a,write_ap falls on write_done
   380 + p + a,"ready rises, cal falls"

At length 1 or 2 each sense is 100 or 300 cycles longer. A tracking sense that falls due
runs first, as it does before a user sense, and moves every later edge by 160 cycles. With
the quickest array (p = a = 1) a read with a write-back takes 382 cycles (3.82 us), and
361 cycles when every cell reads P.

Two columns on transistors
--------------------------

Two columns on one bias run at tt from the operating point with code 11 restored in both
(CI run at commit 1f17591, source E). Both restore checks read the reference at 74.

.. csv-table::
   :header-rows: 1

   run,cells,result
   "bank2_read, small bank at 2 us, threshold 7","P 250k, AP 240k (185k when P)","B counts 83 and 103, bits P and AP, both cells back in their state"
   "bank2_read, large bank at 1 us, threshold 4","AP 120k (92.3k when P), P 125k","B counts 89 and 69, bits AP and P, both cells back in their state"
   "bank2_sense, 1 us","P 200k, AP 260k","49 and 41"
   "bank2_sense, 4 us","P 200k, AP 260k","195 and 162, a gap of 33 (row: 20 or more)"

No fixed threshold on the count reads both cells of either spread bank, and the
self-referenced read makes no bit error, leaves every cell in its state and ends with no
write_error. The write driver pulls a written bitline to 0.54 V, which int1 never sees while
cal is high. Over the counted microsecond of the 1 us sense the vcm of column 0 moves
0.110 mV and that of column 1 0.128 mV, which misses the 0.1 mV row (open, design notes,
CI), and the two columns with the bias draw 429 uW.

A bank of eight columns draws 1622 uW at tt (8 x 203 uW, budget 8 x 250 uW, goal 8 x 150
uW): 17 uW in the bias and, in each column, 106 uW in the comparator, 49 uW in the buffers,
31 uW in int1, 11 uW in the feedback and 5 uW in int2. The comparator, feedback, buffer and
bias figures are means over ``bias_load``'s microsecond at tt with every comparator
switching (CI run at commit 6c1cdd4), and int1 and int2 come from one operating point at tt
with the bitline on the P 200k cell, in a deck that was not kept (**schematic** bias, buffers
and comparator, extracted int1, int2 and feedback). On ``bias_load``,
eight columns' buffers, feedback and comparators on one bias deciding together, the worst
column's vdump stays within 1.15 to 1.73 mV of its vcm and its vcm moves 0.021 to 0.055 mV over the
corners (rows: 2 mV and 0.1 mV).

Power, area and layout
----------------------

The analog channel draws 222 uW from vdd at tt during a sense (163 uW at ss_cold and
321 uW at ff_hot, where the supply is 1.98 V). The logic is not on the analog supply.

.. csv-table::
   :header-rows: 1

   block,size (um),area (um\ :sup:`2`),layout
   caber_int1,291.7 x 130.8,"38,153",``caber_int1_layout.png``
   caber_int2,66.6 x 42.8,"2,847",``caber_int2_layout.png``
   caber_feedback,140.3 x 298.3,"41,856",``caber_feedback_layout.png``
   caber_control,(flow),"7,308","sky130hd, 42 % utilisation"

The table's figure for caber_control is that of a single channel in the sign-off run. The
flow now builds the logic for a bank of eight columns (COLUMNS set in ``flow/config.mk``),
on which ``bash flow/run.sh`` gave 56,817 um\ :sup:`2` at 45 % utilisation, 0 routing
violations, and a worst setup slack of 0.61 ns (ss_n40C_1v60) and hold slack of 0.09 ns
(ff_n40C_1v95) with the 5 % derate.

The bias and the comparator are not drawn. Every drawn block has zero DRC errors in the
kit's KLayout deck and in Magic, and an LVS match.

.. image:: caber_int1_layout.png

.. image:: caber_feedback_layout.png

.. image:: caber_int2_layout.png

Sensitivity
-----------

.. image:: sensitivity.png

The count is noise-shaped against the comparator and the integrators, so their errors
hardly reach it. Each panel sweeps one block figure of the loop model at tt, code 11 (the kept code), with
every other figure at its block run's value and no noise, and shows the change of the count
at 2, 10 and 18 mV. A comparator offset anywhere from -10 to +10 mV, hysteresis up to 5 mV
and delay up to 5 ns move the count by at most 1, far beyond the 0.10 mV and 0.72 ns that
the comparator shows at its worst corners, and int2's DC gain does not move it from 30 to
90 dB. int1's DC gain costs 1 count at 10 mV from about 65 dB down and 2 counts at 18 mV
at 30 dB; int1 has 66.65 dB or more at every corner and at the six crossings of supply,
temperature and the passives' corners, the least at ss_low_rc (67.98 dB at ss, 1.62 V and
70 C with resistors and capacitors high; doc/crossings.rst). The count at 10 mV sits next to a step
of one count at this code, so it moves by one for small changes of almost any figure. The
dotted lines mark the block runs' values.

Plots
-----

``make datasheet`` runs the ``model`` bench at the four corners and draws the plots above
from its run folders with ``doc/plots.py``, which also prints each plot's source, and
``make layout-picture`` draws the layouts. The committed plots were drawn by
``doc/plots.py`` from the ``model`` bench's run folders of the sign-off run above (commit
3666e43). Every plot of the
transfer, INL, histograms and sensitivity is from the loop model, except the transistor
points of the transfer and the transistor sense, which are from the model bench's transistor
senses on the extracted blocks.
