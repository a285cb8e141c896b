Crossings
=========

The sign-off corners pair slow transistors with a cold, low supply and fast ones with a
hot, high supply. The specification's ranges allow other pairings, so each block's shortest
bench was also run once at five crossings, outside CI. The crossing corners live in
``records/caber_records.toml``, which includes the project's configuration, and one
command runs all of them, one bench a worker (about 25 minutes on the extractions)::

    make crossings

It prints every row that each run judged, and leaves each run's output in
``build/crossings/``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt_cold
     - tt
     - 1.8 V
     - 0 C
     - typical
   * - tt_hot
     - tt
     - 1.8 V
     - 70 C
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 70 C
     - typical
   * - ss_cold_passives_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_passives_high
     - ff
     - 1.98 V
     - 70 C
     - high

Results on the extractions
--------------------------

These figures are from one run of ``make crossings`` on 2026-12-23 from 09:02 UTC
(commit 225ea7b), nominal, with int1, int2 and the feedback block extracted and the bias
and the comparator schematic. Every row that these benches print
was met. The model bench's stretch rows (INL and histograms) print nothing yet, and
int1_step, whose row is open at every corner, is not among the benches run here.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - tt_cold
     - tt_hot
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - int1 gain, dB (66)
     - 80.7
     - 80.2
     - 78.5
     - 79.4
     - 81.2
   * - int1 fu, MHz (1 to 5)
     - 1.64
     - 1.66
     - 1.59
     - 2.19
     - 1.27
   * - int1 phase margin, degrees (60)
     - 70.7
     - 74.0
     - 74.9
     - 66.7
     - 75.7
   * - int1 noise, uV (100)
     - 64.8
     - 72.4
     - 75.0
     - 57.9
     - 78.8
   * - int2 gain, dB (66)
     - 73.2
     - 74.1
     - 73.0
     - 71.7
     - 75.5
   * - int2 fu, MHz (1 to 5)
     - 3.26
     - 3.30
     - 3.07
     - 3.85
     - 2.77
   * - int2 phase margin, degrees (60)
     - 75.8
     - 74.9
     - 75.2
     - 74.2
     - 76.2
   * - comparator hysteresis / delay, mV / ns
     - 0.077 / 0.47
     - 0.047 / 0.49
     - 0.058 / 0.49
     - 0.048 / 0.72
     - 0.063 / 0.36
   * - largest / smallest trim step, %
     - 2.78 / 1.52
     - 2.78 / 1.52
     - 2.78 / 1.53
     - 2.78 / 1.51
     - 2.78 / 1.53
   * - bias settling / Ispan settling, us (5 / 5)
     - 1.97 / 4.06
     - 1.99 / 4.17
     - 2.25 / 4.23
     - 2.01 / 4.22
     - 2.54 / 4.34
   * - vcm / vdd (0.45 to 0.55)
     - 0.492
     - 0.489
     - 0.478
     - 0.480
     - 0.496
   * - reset recovery, mV (5)
     - 1.80
     - 1.66
     - 0.98
     - 2.03
     - 1.39
   * - model: kept code, reference on transistors (72 to 76)
     - 15, 73
     - 12, 73
     - 13, 74
     - 16, 73
     - 11, 74
   * - model: spare codes at 1.5 mV offset (1)
     - 10
     - 8
     - 9
     - 9
     - 7
   * - model: first high decision at 0 mV, ns (400)
     - 179
     - 199
     - 199
     - 149
     - 239
   * - model: fit error / model against transistors, counts (3 / 3)
     - 1.5 / 1.9
     - 0.8 / 1.2
     - 0.4 / 1.8
     - 1.0 / 2.0
     - 0.4 / 2.9

Ispan settles within 4.34 us at every crossing. The fit error and the model's agreement
hold with the least margin at ff_hot_passives_high (2.9 against 3 counts).

First run, on the schematic
---------------------------

All figures in this section are from the schematic, from one run of ``make crossings``
on 2026-12-23 with the blocks as committed then, nominal (no mismatch samples). Every row
that these benches print was met except the one marked.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - tt_cold
     - tt_hot
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - int1 gain, dB (66)
     - 81.9
     - 81.1
     - 79.3
     - 80.6
     - 82.0
   * - int1 fu, MHz (1 to 5)
     - 2.28
     - 2.36
     - 2.26
     - 3.03
     - 1.79
   * - int1 phase margin, degrees (60)
     - 66.5
     - 69.5
     - 70.5
     - **59.6**
     - 74.9
   * - int1 noise, uV (100)
     - 69.9
     - 78.1
     - 81.1
     - 61.9
     - 85.2
   * - int2 gain, dB (66)
     - 71.7
     - 73.3
     - 72.1
     - 70.4
     - 74.3
   * - int2 fu, MHz (1 to 5)
     - 3.36
     - 3.44
     - 3.19
     - 3.97
     - 2.87
   * - int2 phase margin, degrees (60)
     - 79.8
     - 79.0
     - 79.1
     - 78.4
     - 80.1
   * - comparator hysteresis / delay, mV / ns
     - 0.077 / 0.47
     - 0.047 / 0.49
     - 0.058 / 0.49
     - 0.048 / 0.72
     - 0.063 / 0.36
   * - largest / smallest trim step, %
     - 2.78 / 1.52
     - 2.78 / 1.52
     - 2.78 / 1.53
     - 2.78 / 1.51
     - 2.78 / 1.53
   * - bias settling / Ispan settling, us (5 / 5)
     - 1.97 / 3.64
     - 1.99 / 3.75
     - 2.25 / 3.56
     - 1.99 / 3.99
     - 2.55 / 3.85
   * - vcm / vdd (0.45 to 0.55)
     - 0.492
     - 0.489
     - 0.478
     - 0.480
     - 0.496
   * - reset recovery, mV (5)
     - 2.54
     - 2.58
     - 1.54
     - 3.09
     - 2.49
   * - model: kept code, reference on transistors
     - 15, 73
     - 12, 73
     - 14, 73
     - 17, 73
     - 11, 74
   * - model: spare codes at 1.5 mV offset (1)
     - 10
     - 8
     - 9
     - 9
     - 7
   * - model: first high decision at 0 mV, ns (400)
     - 9
     - 69
     - 69
     - 9
     - 139
   * - model: fit error / model against transistors, counts (3 / 3)
     - 0.8 / 2.3
     - 0.3 / 2.0
     - 1.1 / 2.7
     - 0.7 / 1.9
     - 0.8 / 2.3

int1's phase margin missed its row at ss_cold_passives_low. There gm1 rises with the low
resistors (24.9 uS) and the MIM falls 11 %, so fu climbed to 3.0 MHz into the lag of the
fold node, which the passive corners do not move. A smaller tail capacitor (W/L 32/14
instead of 32/20) lowers fu by about 12 % at every corner and mends it. Rerun on the
schematic with ``signoff sim`` one condition at a time, nominal:

.. list-table::
   :header-rows: 1

   * - int1 after the mend
     - tt_cold
     - tt_hot
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - phase margin, degrees (60)
     - 69.7
     - 73.2
     - 74.2
     - 64.0
     - 76.3
   * - fu, MHz (1 to 5)
     - 2.00
     - 2.04
     - 1.95
     - 2.71
     - 1.53
   * - noise, uV (100)
     - 64.3
     - 72.2
     - 75.1
     - 57.1
     - 79.1

The case is kept as a row: ss_cold_passives_low is a corner of the project's own
configuration, so every row, the channel's included, is held there in CI.
