Crossings
=========

The sign-off corners pair slow transistors with a cold, low supply and fast ones with a
hot, high supply. The specification's ranges allow other pairings, so the block benches
and the model bench were also run at six crossings, outside CI. The crossing corners live
in ``records/caber_records.toml``, which includes the project's configuration, and one
command runs all of them, one bench a worker (about 25 minutes on 8 cores)::

    make crossings

It prints every row that each run judged, and leaves each run's output in
``build/crossings/``. The crossing ss_hot_low_supply is also a corner of the caber_int1
configuration, where CI holds int1_gain on it.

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
   * - ss_hot_low_supply
     - ss
     - 1.62 V
     - 70 C
     - high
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

These figures are from one run of ``make crossings`` on 2026-12-25 from 01:49 UTC
(commit 1f17591), nominal, with int1, int2 and the feedback block extracted and the bias,
the column buffers and the comparator as schematics. The benches were int1_ac, int1_dc,
int1_step, int2_ac, comparator, feedback_dc, bias_startup, reset_recovery and model. Every
row that they print was met at every crossing. Each figure is given with its row's limit in
parentheses.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - tt_cold
     - tt_hot
     - ff_hot_low_supply
     - ss_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - int1 gain, dB (66)
     - 67.64
     - 69.11
     - 68.35
     - 67.98
     - 66.65
     - 70.28
   * - int1 fu, MHz (1 to 5)
     - 2.55
     - 2.65
     - 2.54
     - 2.17
     - 3.32
     - 2.11
   * - int1 phase margin, degrees (60)
     - 65.2
     - 67.9
     - 67.7
     - 71.1
     - 60.9
     - 71.1
   * - int1 noise, uV (100)
     - 70.7
     - 75.8
     - 75.5
     - 80.1
     - 64.7
     - 80.5
   * - int1 fu over gm1/(2 pi C1) (0.85 to 1.15)
     - 1.03
     - 1.05
     - 1.04
     - 1.06
     - 1.03
     - 1.06
   * - int1 mirror pole over fu (3)
     - 4.30
     - 4.14
     - 4.03
     - 4.30
     - 3.93
     - 4.33
   * - int1 compression, % (1)
     - 0.42
     - 0.24
     - 0.24
     - 0.21
     - 0.36
     - 0.28
   * - int1 step error, counts (1)
     - -0.001
     - -0.001
     - -0.001
     - -0.002
     - 0.000
     - -0.003
   * - int2 gain, dB (66)
     - 73.0
     - 74.4
     - 73.4
     - 74.2
     - 72.0
     - 75.4
   * - int2 fu, MHz (1 to 5)
     - 3.22
     - 3.36
     - 3.16
     - 2.77
     - 3.90
     - 2.76
   * - int2 phase margin, degrees (60)
     - 75.6
     - 74.6
     - 74.9
     - 75.3
     - 74.0
     - 76.1
   * - comparator hysteresis / kickback / delay, mV / mV / ns (0.2 / 0.1 / 2)
     - 0.071 / 0.0024 / 0.47
     - 0.059 / 0.0023 / 0.49
     - 0.106 / 0.0024 / 0.49
     - -0.008 / 0.0025 / 0.72
     - 0.053 / 0.0022 / 0.72
     - 0.030 / 0.0026 / 0.36
   * - largest / smallest trim step, % (2.8 / 0.1)
     - 2.78 / 1.52
     - 2.78 / 1.52
     - 2.78 / 1.53
     - 2.78 / 1.52
     - 2.78 / 1.51
     - 2.78 / 1.53
   * - bias settling / Ispan settling, us (5 / 5)
     - 1.88 / 4.09
     - 1.91 / 3.99
     - 2.13 / 4.09
     - 2.66 / 4.60
     - 1.80 / 4.17
     - 2.00 / 4.37
   * - vcm / vdd (0.45 to 0.55)
     - 0.488
     - 0.484
     - 0.473
     - 0.473
     - 0.474
     - 0.493
   * - reset recovery, mV (5)
     - 1.95
     - 2.57
     - 2.42
     - 2.78
     - 3.73
     - 1.33
   * - model: kept code, reference on transistors (72 to 76)
     - 14 / 73
     - 8 / 74
     - 9 / 74
     - 6 / 73
     - 11 / 73
     - 10 / 74
   * - model: first high decision at 0 mV, ns (400)
     - 99
     - 99
     - 109
     - 109
     - 79
     - 149
   * - model: fit error / model against transistors, counts (3 / 3)
     - 0.6 / 1
     - 0.8 / 1
     - 0.7 / 2
     - 1.1 / 2
     - 1.0 / 2
     - 0.8 / 2
   * - model: reversals / rail margin, V (0 / 0.4)
     - 0 / 0.85
     - 0 / 0.85
     - 0 / 0.74
     - 0 / 0.74
     - 0 / 0.74
     - 0 / 0.95
   * - model: INL, counts (stretch, 0.5)
     - 0.43
     - 0.40
     - 0.33
     - 0.40
     - 0.30
     - 0.44
   * - model: histograms, counts (1)
     - 2
     - 2
     - 1
     - 2
     - 2
     - 2

int1's gain is least at ss_cold_passives_low (66.65 dB), which is also a corner of CI. At
1.62 V and 70 C it reads 67.98 dB (ss) and 68.35 dB (ff), where v1's cascode keeps about
0.17 V (design notes, First integrator). int1's phase margin is least at
ss_cold_passives_low (60.9 degrees), and Ispan settles within 4.60 us at every crossing, the
latest at ss_hot_low_supply.
