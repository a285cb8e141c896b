Idle sense
==========

While the channel idles, the integrators are held in reset and tied to vdump, but the
comparator keeps deciding and the feedback keeps running from q. Its offset decides
whether q idles high or low, and so where Ispan and I2 flow for the whole idle time. The
concern was that a long idle would leave vcm or vdump somewhere else than a short gap
does, and the next sense would read differently.

The recorded run senses P 200k right after the start-up search, and then again after
20 us of idle, on the whole channel with its logic at tt. It runs four mismatch samples
(about 10 minutes on 4 cores), outside CI::

    make idle-sense

The deck is ``benches/idle_sense.sp``, and its host waits 2000 cycles before the last
start.

Results
-------

Schematic, from one run of ``make idle-sense`` on 2026-12-23 (samples 1 to 4 of the
configuration's fixed seeds), made while int1's tail capacitor was still W/L 32/20 (about
4.8 pF, now 32/14). q idles high in samples 2 and 3 and low in samples 1 and 4,
so both signs of the comparator's offset are covered.

.. list-table::
   :header-rows: 1

   * - Sample
     - Trim code
     - q while idle
     - P 200k after a short gap
     - P 200k after 20 us idle
     - vcm drift over the idle, mV
     - vdump - vcm at the end of the idle, mV
   * - 1
     - 15
     - low
     - 49
     - 49
     - -0.036
     - 5.4
   * - 2
     - 18
     - high
     - 50
     - 49
     - -0.003
     - -10.6
   * - 3
     - 13
     - high
     - 50
     - 49
     - -0.018
     - -7.0
   * - 4
     - 15
     - low
     - 49
     - 49
     - -0.042
     - 1.8

The count after the idle is within one count of the count after a short gap in every
sample, which is the quantisation of a single sense. vcm moves less than 0.05 mV over the
idle. vdump's distance from vcm follows q and the mismatch of the two buffers, up to
10.6 mV in sample 2. That is more than the 2 mV that the buffers hold without mismatch,
and the sense still starts and reads the same, but it is the figure to watch when the
layout adds its own mismatch.
