Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked
cases by hand and ran no simulation. Each finding is listed with its failing case, its
severity, the fix that the design carries and the test or run that covers it. "Exists"
says whether that test is in the project now. A second reading of the plan found the
cases SR-1 to SR-4, which follow the first table. The first whole channel was reviewed
in turn (CR-1 to CR-11), and then the drawn core with the plan beyond the specification
(DC-1 to DC-15, the last table).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - DR-1
     - With 5 mV of comparator hysteresis the loop falls into runs of about eight equal
       decisions at 10 mV, and one sense can be 2 to 4 counts off.
     - serious
     - fu1 and fu2 at 3.3 MHz (v2 step 2.2 mV), hysteresis at most 0.2 mV and
       decision-dependent kickback at most 0.1 mV at v2, preamplifier gain 20 or more.
     - ``comparator`` bench with the project's rows ``comparator_hysteresis`` and
       ``comparator_kickback`` at every corner. The channel showed that the
       preamplifier's lag and int2's excess delay matter as much (design notes, Loop).
     - yes
   * - DR-2
     - Dumped feedback current into vcm steps vcm by 4 to 13 mV with q, and the loop
       coefficient rises as high as 5.2.
     - serious
     - Separate vdump node with its own follower, vcm decoupled by MIM.
     - ``channel`` prints ``vcm_ripple_mv``, held by the row ``vcm_ripple`` (0.1 mV peak
       to peak over a counted microsecond).
     - yes
   * - DR-3
     - The static model lacked the pair's compression and int1's offset, so the
       transistors at the model's code could read 71.
     - serious
     - The model takes int1's large-signal current from a DC sweep (-3 to 23 mV) at each
       corner, Ispan = Iu (36 + code), transistors sense the model's code and both
       neighbours, compression at most 1 %.
     - ``model`` bench (ref_count, model_agreement, transfer_fit) and ``int1_dc``.
     - yes
   * - DR-4
     - With 15.7 uS of gm1 and short sinks, int1's thermal noise alone is 86 uV.
     - serious
     - gm1 = 20.7 uS, cascode branches near 0.3 uA, fold node near 0.45 V, long
       degenerated sinks and mirror.
     - ``int1_ac`` prints ``noise_uv`` with each device's share, row ``int1_noise``.
     - yes
   * - DR-5
     - A 17-sense channel run at three corners and five samples took 223 CPU-minutes.
     - serious
     - The channel bench senses 10 times, the model bench 8, faults aim at short benches.
     - CI wall time and the CPU time of one sense, in the README.
     - yes
   * - DR-6
     - Trimmed at 0 C and sensed at 70 C, the reference reads 61 and the small-bank gap
       falls to 4.7.
     - serious
     - Background tracking in caber_control, and the datasheet states the hold range of
       a code.
     - A recorded run that trims at 0 C and senses at 70 C (``make temperature``, extracted:
       the code's reference read 69 at 70 C, the restore check searched again and kept a
       code reading 74, small-bank gap 8), the loop model's ramp with tracking on
       (``make temperature-model``), and the logic bench's tracking cases. The hold range
       is in the datasheet.
     - yes
   * - DR-7
     - After power-up v1 sits at a rail and a standard gate to vcm barely conducts at
       ss_cold, so the first search sense misreads.
     - serious
     - rst_int is held during reset and while idle, lvt reset switches.
     - ``reset_recovery`` bench, row ``reset_recovery`` at every corner, measured from vcm.
     - yes
   * - DR-8
     - A divider and an NMOS follower give vcm = a vdd - Vgs, which moves about 0.1 V
       over the corners.
     - minor
     - vcm budgeted at 0.45 to 0.55 of vdd, headroom computed at the lowest vcm.
     - ``bias_startup`` prints ``vcm_ratio``, row ``vcm_range``.
     - yes
   * - DR-9
     - An inductor from v1 to bl put v1 near ground in the AC bench, so the cascodes
       were in triode.
     - minor
     - The servo holds v1 at vcm, q is static, the offset leaves out the pedestal.
     - ``int1_ac`` prints its operating point.
     - yes
   * - DR-10
     - With 20 mV of comparator offset the loop still settles at edge 50.
     - minor
     - Offset at most 5 mV at 3 sigma.
     - ``comparator`` bench over 10 mismatch samples, row ``comparator_offset``.
     - yes
   * - DR-11
     - The gap budget left out trim rounding.
     - minor
     - The budget takes the reference landing at 72 and keeps 5.5 counts.
     - Rows ``sep_small`` and ``sep_small_mc``.
     - yes
   * - DR-12
     - Weak-inversion trim units of 8.5 nA need 47 um\ :sup:`2` each for a 3 % step at
       3 sigma.
     - minor
     - Strong inversion, long L, 40 um\ :sup:`2` or more, separate instances.
     - ``feedback_dc`` prints the smallest and largest step, rows ``trim_monotonic`` and
       ``trim_step`` at every corner.
     - yes (corners only; no mismatch samples on these rows yet)
   * - DR-13
     - The bare pair's tanh leaves 0.57 to 0.91 count of INL.
     - minor
     - int1 compression at most 1 %.
     - The model's ``inl`` row.
     - no (full model not built)
   * - DR-14
     - An offset of -2 mV puts 0 mV at count 0.9 after the one-point trim.
     - minor
     - int1 offset at most 1.5 mV at 3 sigma.
     - Row ``int1_offset_3sigma`` over 30 samples (CR-2, CR-10). The locked ``int1_offset``
       row only prints the sigma.
     - no (row open, three attempts)
   * - DR-15
     - The search could start before the bias settles.
     - minor
     - rst_n is held low 5 us after vdd is valid.
     - ``bias_startup`` and the ``channel`` bench, which ramps vdd and holds reset 5 us
       before the search, row ``power_up_reference`` at every corner.
     - yes
   * - DR-16
     - The logic sampled q on the edge that starts the next decision.
     - minor
     - q is captured on the falling edge.
     - Logic bench (``logic``) and the flow's slack (``flow``).
     - yes
   * - DR-17
     - Configurations of kind analog need locked limits of their own names.
     - minor
     - Those limits are locked together with the layout work.
     - The lock check. ``signoff/caber_int1.toml``, ``caber_int2.toml`` and
       ``caber_feedback.toml`` each include their locked limits.
     - yes
   * - DR-18
     - Extracted channel runs may pass the 30-minute run limit.
     - minor
     - Time a sense on the extracted netlist and set the bench's minutes. Parallel devices
       of the extractions are merged and KLU solves the channel, so one extracted sense at
       tt takes about 34 s of CPU (378 s for the channel bench's 17.8 us).
     - CI's run, and the CPU time that the channel bench prints.
     - yes

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - SR-1
     - While idle the integrator resets tie v1 and v2 to vcm, but the feedback still runs
       from q. With q held high by offset about 574 nA flows into vcm, which its follower
       cannot sink, and vcm drifts tens of millivolts by the first sense.
     - serious
     - The reset switches tie v1 and v2 to vdump, whose follower absorbs the feedback
       current in any case. vcm carries gates only.
     - ``channel`` holds the integrators in reset for 1 us before the search and prints
       ``vcm_ripple_mv``. The recorded run ``make idle-sense`` senses P 200k after 20 us of
       idle in four samples, two with q idling each way (Idle sense document).
     - yes
   * - SR-2
     - A code restored with trim_load, or kept over a long idle, is stale when the
       temperature has moved, and tracking steps one code per 1024 senses.
     - serious
     - After trim_load the logic senses the reference once and runs the search when the
       count is outside 72 to 76. Tracking falls due by elapsed cycles (2\ :sup:`20`, about
       10.5 ms) as well as by senses, and runs at the next start.
     - Logic bench restore cases with a good and a stale code, and tracking by cycles after
       an idle spell.
     - yes
   * - SR-3
     - A background tracking sense leaves ready and count with two readings.
     - minor
     - Tracking senses are to run inside an accepted start's busy period, before the
       user's sense, with ready low, and only user senses write count.
     - Logic bench tracking cases, which check ready, count and cal over each busy period.
     - yes
   * - SR-4
     - The separation and transfer rows are judged only on schematics, so layout coupling
       from q to v1 would not be seen.
     - serious
     - The channel and model benches take the extracted netlist of every drawn block.
     - The separation and transfer rows of ``caber_read.toml``, run on the extractions.
     - yes (int1, int2 and the feedback block are drawn, and every bench of
       ``caber_read.toml`` takes their extractions)

Review of the first channel
---------------------------

The first whole channel met every locked row on the schematic at the three corners. It
was then worked through the states that its benches never reached: power-up, int1's
offset at the corner extremes, and the level at which each sense starts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - CR-1
     - After a 0.1 us supply ramp the current into v1 was 1.5 nA at 5 us and 409 nA at
       100 us, because 0.12 uA charged about 20 pF of unit gates. The search would keep
       code 31.
     - serious
     - A follower drives the unit gates from a small diode of short unit stacks, and a
       start-up boost lifts the gates while the long channels fill.
     - ``bias_startup`` loaded by the real blocks, row ``ispan_startup`` (5 us), and the
       ``channel`` bench from the supply ramp, row ``power_up_reference`` (72 to 76), at
       every corner.
     - yes
   * - CR-2
     - int1's offset was 3.8 mV at 3 sigma against the 1.5 mV the trim absorbs. At ff_hot
       an offset of -2.4 mV ended the search at code 0.
     - serious
     - Larger, degenerated pair, a larger mirror in strong inversion, wider sink
       resistors. The new feedback and int1 also narrowed the codes' spread over the
       corners.
     - Row ``int1_offset_3sigma`` (1.5 mV at 3 sigma over 30 samples), and the model
       bench's ``spare_codes`` with int1's offset at plus and minus that limit, row
       ``trim_spare_codes`` (at least 1).
     - partly (offset row open, spare codes met)
   * - CR-3
     - At 0 mV the first high decision came 530 to 690 ns after release, after counting
       had begun, because vdump sat about 10 mV above vcm.
     - serious
     - vcm and vdump come from matched class-AB source-follower pairs on one tap, which hold vdump within 2 mV of vcm from 0.4 uA drawn to 0.8 uA dumped, and a half-unit sink takes the current always dumped in reset.
     - Row ``first_decision`` (400 ns) from the model bench's 0 mV sense, and
       ``reset_recovery``, at every corner.
     - yes
   * - CR-4
     - vcm and vdump shared one divider tap, so the vdump swing reached vcm.
     - minor
     - One tap with 1 pF for both buffers, so vcm moves with vdump, and the comparator sees vcm through 50 kohm and 4 pF, which keeps its tail's swing off vcm.
     - Row ``vcm_ripple``.
     - yes
   * - CR-5
     - int1's phase margin was 60.8 degrees at ff_hot, with nothing left for layout.
     - minor
     - A tail capacitor takes the mirror out of the phase margin.
     - Row ``int1_pm``, now at least 64.9 degrees on the schematic.
     - yes
   * - CR-6
     - int2's own capacitor was 0.27 pF, and fu on it alone reached 8.9 MHz.
     - minor
     - 0.5 pF of MIM, gm2 raised 1.57 times for the comparator's load, I2 raised with it.
     - ``int2_ac`` measures fu into the MIM with the comparator as load.
     - yes
   * - CR-7
     - rst_int was decoded from the cycle counter and could pulse at its carries.
     - minor
     - rst_int, cal and trim come from flip-flops.
     - The logic bench checks that rst_int moves only on a clock edge, 8 cycles into a
       sense and 151 cycles later. The flow reruns.
     - yes
   * - CR-8
     - A restored code was kept within 2 counts of 74 from one sense.
     - minor
     - Kept only within 1 count, else searched again.
     - Logic bench case with a restored code that reads 76.
     - yes
   * - CR-9
     - ``make channel`` ran silently and ended in a make error on an open row.
     - minor
     - It says that it runs for minutes, prints the counts as a table and exits 0 once
       the channel ran.
     - A new-user run from a clean clone.
     - yes
   * - CR-10
     - The table marked DR-14 as covered by a row with no limit.
     - minor
     - DR-14 points at ``int1_offset_3sigma``.
     - CR-2.
     - yes
   * - CR-11
     - The model bench lost a figure when ngspice's gmin-stepping note landed on its line.
     - minor
     - Figures are read from standard output alone, and a missing one is named.
     - Unit test ``test_a_missing_figure_is_named``, and the model bench at the crossings.
     - yes

Review of the drawn core
------------------------

With int1, int2 and the feedback drawn, the netlists, layouts and benches were read again
and the plan beyond the specification was reviewed with them. Findings marked (plan) are
about work not yet built, whose plan carries the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - DC-1
     - int1's 8/16 mirror had its pole near 1 MHz, under fu1, so a sense after a 20 mV input step read 2.7 to 4.2 counts low and int1_ac's fu lay well under gm1/(2 pi C1).
     - serious
     - Eight short lvt mirror units a side on source resistors, their gates on a native follower; pair wells on vdd, 2.6 pF across each source resistor, 1.3 uA cascodes and an 8 uA follower (design notes, First integrator).
     - Rows ``int1_step_error`` (1 count), ``int1_fu_match`` (0.85 to 1.15) and ``int1_mirror_pole`` (3 fu1 or more) at every corner on the extraction, ``int1_pm`` and ``int1_offset_3sigma``.
     - yes (offset row open, three attempts of the new design)
   * - DC-2
     - Ispan rose 9.1 % from 1.62 to 1.98 V at a fixed code and gm1 3.9 %, so a code searched at one end of the supply read about 3 counts off at the other.
     - serious
     - Self-cascoded core copies and a cascode on the core's NMOS pair in the bias, a self-cascoded reference copy and a native cascode on the unit gate follower in the feedback (design notes, Bias and Feedback).
     - Row ``supply_drift`` on the static balance from block runs at 1.62 and 1.98 V, at every corner; rows ``supply_step_up`` and ``supply_step_down`` on the whole channel at tt, the start-up search at one end of the supply, a 0.5 us ramp to the other and a sense of the reference (72 to 76 counts).
     - yes
   * - DC-3
     - int1_ac held q low, so the noise row left out the feedback's noise, which flows into v1 while q is high.
     - serious
     - ``.noise`` runs with q low and with q high, the row takes the larger, and the loop model weights the two spectra by the reference's duty.
     - Row ``int1_noise`` on the larger figure, and the ``loop`` and ``model`` benches' noise.
     - yes
   * - DC-4
     - (plan) The self-referenced read's two senses started from different steps, so a P cell's B - A reached the threshold.
     - serious
     - Sense A gets the same cal-high interval as sense B, 2 us default, threshold from the model's 10,000 cells.
     - Rows ``bank2_bit_errors``, ``bank2_cells_restored`` and ``bank2_write_errors`` on ``bank2_read``, two columns on one bias reading a spread small bank at 2 us and a spread large bank at 1 us on transistors at tt, and the bank model's error counts (``make bank-model``, datasheet, Bank reads).
     - yes
   * - DC-5
     - (plan) Write-back and restore were single signals while the state is per column.
     - serious
     - write_ap, trim_in and bit per column, bit_valid from the end of sense B, write_error after WRITE_CYCLES.
     - Logic bench cases for a mixed pattern, write_done early, late, never and stuck, and a trim_load with different codes, on a bank of four columns (``make logic-bench``), and the lock-step comparison of one column with the single-channel logic (``make lockstep``).
     - yes
   * - DC-6
     - (plan) A shared vcm and vdump fail at eight columns.
     - serious
     - A vdump follower and a filtered vcm in each column off the shared tap (``caber_buffers``, design notes, Column buffers).
     - Rows ``bank_vdump_error`` and ``bank_vcm_ripple`` on ``bias_load``, caber_bias with eight columns' buffers, feedback and comparators, at every corner, and ``bank2_vcm_ripple`` on ``bank2_sense``, two columns on one bias at tt.
     - yes
   * - DC-7
     - (plan) The first draft of the bank runs took CI past 30 minutes.
     - serious
     - The power-up run folds into the channel run, the I2 fault aims at the short ``loop`` bench, configurations run side by side; the block sweeps run as staircase transients and the block benches start from source stepping; mismatch channel runs end after the small bank, the long runs come first among the project's rows, and the two-column runs are split (design notes, Bias, Model and CI).
     - CI's wall and CPU time, printed by ``.ci/run``: 2068 s and 14,054 s at commit 1f17591 with the bank's runs (README, CI time).
     - partly (CI takes about 35 minutes)
   * - DC-8
     - (plan) A 1-count limit on the difference of two single senses measured quantisation.
     - serious
     - DC-2's two rows.
     - DC-2.
     - yes
   * - DC-9
     - The warm-up absorbs the comparator's offset only up to about +9.5 mV, twice its 3-sigma row.
     - minor
     - None needed.
     - Row ``comparator_offset_counts`` on the loop model at every corner (at most 1 count with the offset at -5 and +5 mV).
     - yes
   * - DC-10
     - int1's fu was thin at ss_cold (1.27 MHz extracted, a low sample near 1.1).
     - minor
     - With DC-1, fu follows gm1/(2 pi C1).
     - int1_ac over 30 samples at ss_cold, recorded once in ``records/int1_fu_ss_cold.rst``.
     - yes
   * - DC-11
     - int1's sinks had 84 mV over saturation at ss_cold.
     - minor
     - With DC-1's re-sizing.
     - ``int1_ac`` prints ``sink_margin_v`` and ``mirror_margin_v``.
     - yes
   * - DC-12
     - Some comments no longer matched the circuit.
     - minor
     - A reason beside a device once, history in the design notes.
     - Reading.
     - yes
   * - DC-13
     - The datasheet lacks what integration needs.
     - minor
     - With the macro, which gives its area, pins and LEF.
     - Reading, with the macro.
     - no (macro not built)
   * - DC-14
     - ``make channel`` was silent for minutes.
     - minor
     - The host prints a line as each sense ends, and ``make channel`` follows the log.
     - A new-user run from a clean clone.
     - yes
   * - DC-15
     - int1's gain fell to 65.4 dB at ss, 1.62 V and 70 C, which none of caber_read's corners reaches.
     - minor
     - Sinks degenerated by 0.32 V (design notes, First integrator).
     - Row ``int1_gain`` at the caber_int1 configuration's corner ``ss_hot_low_supply``; ``make crossings``.
     - yes
