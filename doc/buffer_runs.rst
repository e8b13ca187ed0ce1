Buffer pair runs
================

Each hold capacitor of the double sample-and-hold closes around its own
buffer when the pair wakes, so the op-amp inputs stay at ``vcm`` and the
output returns to the sampled column level. The runs on this page check
four properties of that loop that are not rows of the specification: the
output range, the held difference across the wake, the time the pair takes
to bias up at wake, and the hand-over to the next column with skew between
``pre`` and ``osel``. They answer findings R1, R2, R12 and R6 of the design
review.

Every deck is a plain ngspice deck in ``benches/`` and is run by
``signoff sim`` from the project's root. The range and wake decks are not
rows of the specification, so they are listed in ``benches/records.toml``
and not in ``signoff/ascolgate.toml``, and CI does not run them. You run
them with ``make range``, ``make wake`` and ``make wake-time``, which call:

.. code-block:: sh

   signoff sim benches/records.toml range --corner tt,ss_cold,ss_hot,ff_hot --samples 0
   signoff sim benches/records.toml wake --corner tt,ss_cold,ss_hot,ff_hot --samples 0
   signoff sim benches/records.toml wake_time --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low,ff_cold,ss_hot_passives_low,ff_cold_passives_high --samples 0

All results below are from the schematic, with the kit's corners as
``signoff/ascolgate.limits.toml`` defines them and the crossing corners as
``benches/records.toml`` defines them. The range, wake and bias-up tables
were made on the repaired pair of commit ``COMMIT_REC`` (each buffer on its own
sampled reference, the Miller path switched at gate-off), with ``JOBS=4``.
The skew table names its own run.

Output range
------------

``benches/range.sp`` holds one column level on both branches, wakes the pair
and reads both lines of a 5 pF bus at the falling edge of ``osel``. The level
steps from 0.13 to 0.85 V in steps of 0.08 V, which covers the column line at
every corner. The deck prints each buffer's error (bus line less column level)
for each level, the worst error as ``range_error_mv`` and the spread of the
error over the range as ``range_spread_mv``. The anti-eclipse clamp is tied
off in this deck, because a working clamp keeps the reset branch below about
0.5 V.

The first cut carried a common shift of 55 to 70 mV at wake, the channel
charge that the input pair took from the hold capacitor. Each buffer's
non-inverting input now takes the same charge from its own reference
capacitor, and a counter-charge capacitor returns it, so what is left is a
few millivolts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 0.13 V (mV)
     - Error at 0.77 V (mV)
     - Error at 0.85 V (mV)
     - ``range_error_mv``
     - ``range_spread_mv``
   * - tt
     - -1.5
     - -1.1
     - -4.9
     - 5.6
     - 4.9
   * - ss_cold
     - -1.8
     - -0.2
     - -10.5
     - 10.6
     - 10.4
   * - ss_hot
     - -4.0
     - -0.8
     - -0.5
     - 4.0
     - 3.5
   * - ff_hot
     - -1.9
     - -3.7
     - -7.3
     - 9.6
     - 8.2

The errors are for ``busr``. The two buffers agree within 0.3 mV from 0.13 to
0.69 V at every corner, and within 2.3 mV at 0.85 V (ff_hot). From 0.21 to
0.69 V the error stays within 1 mV of its mean at every corner. Above that it
grows: at ff_hot it reaches -3.7 mV at 0.77 V and -7.3 mV at 0.85 V, and at
ss_cold -10.5 mV at 0.85 V. These runs do not show the cause. In the pixel
runs of ``doc/records.rst`` a full-scale column reaches 0.65 V at ss_cold and
0.76 V at ff, 1.71 V and 85 C, plus up to 0.05 V from the reset-sample delay,
so the top of this range is used only at the fast corners, and the linearity
row at ff_hot is the check that matters there.

Held difference across the wake
-------------------------------

``benches/wake.sp`` samples a reset level of 0.2 V and then a signal level
``vs`` from 0.2 to 0.7 V in steps of 0.1 V, with the clamp working, and runs
one wake and one output-select half-clock. For each step it prints vs - vr
held on the left plates (each taken where its ``vcm`` switch opens), vs - vr
driven on the bus at the sample instant, and the change between them. The
worst change is printed as ``wake_shift_mv``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Change at vs = 0.3 V (mV)
     - Change at vs = 0.7 V (mV)
     - ``wake_shift_mv``
   * - tt
     - 0.11
     - 0.49
     - 0.49
   * - ss_cold
     - 0.16
     - 0.37
     - 0.37
   * - ss_hot
     - 0.30
     - 0.80
     - 0.80
   * - ff_hot
     - 0.07
     - 0.23
     - 0.47

The change grows with the difference, by about 0.1 to 0.2 % of it, and stays
below 0.9 mV at every corner.

Bias-up time at wake
--------------------

The wake budget of the plan allows 40 ns, out of the 100 ns wake half-clock,
for the pair's bias to come up. ``benches/wake_time.sp`` holds a reset level of
0.2 V and a signal level of 0.7 V, powers the pair from its own supply, and
raises ``pre`` through ``seldrv`` for 1.2 us with ``osel`` low. The settled
value of each current is its average from 0.9 to 1 us after the 50 % rise of
``pre``. Each time is taken from that rise to the last upward crossing of
90 % of the settled value, because the wake kicks the current past 90 % and
back. The deck prints two times:

.. list-table::
   :header-rows: 1

   * - Figure
     - Current
   * - ``tail_up_ns``
     - sum of the two tail devices (``xmtailr``, ``xmtails``), read from the
       devices, so the deck needs the schematic netlist
   * - ``bias_up_ns``
     - whole supply current of the pair

.. list-table::
   :header-rows: 1

   * - Corner
     - ``active_ua``
     - Tails settled (uA)
     - ``tail_up_ns``
     - ``bias_up_ns``
   * - tt
     - 425.5
     - 104.1
     - 25.4
     - 33.5
   * - ss_cold
     - 386.5
     - 95.4
     - 27.8
     - 36.3
   * - ss_hot
     - 439.1
     - 107.1
     - 24.5
     - 32.6
   * - ff_hot
     - 464.3
     - 112.5
     - 23.0
     - 30.8
   * - ff_hot_low
     - 434.4
     - 106.4
     - 23.8
     - 32.6
   * - ff_cold
     - 413.6
     - 101.5
     - 26.0
     - 34.1
   * - ss_hot_passives_low
     - 437.7
     - 106.8
     - 24.6
     - 33.1
   * - ff_cold_passives_high
     - 415.4
     - 101.9
     - 25.8
     - 33.3

The tails are up within 23.0 to 27.8 ns and the whole supply current within
30.8 to 36.3 ns at every corner, inside the 40 ns budget. In the first cut the
whole supply current took 80 to 114 ns, because the tail node rose from
``vcm`` and the input devices coupled that step onto both plates of the hold
capacitor. With the counter-charge on both inputs the inputs stay near
``vcm`` through the wake, and the output stage comes up with the tails.

Hand-over and skew
------------------

The next column's ``osel`` rises on the same clock edge at which the live
``osel`` falls. If the two output switches overlap, the bus moves toward the
next column's levels before the sample instant, by a few percent of the
difference, and two adjacent columns no longer stand in the ratio of their
photocurrents. ``seldrv`` therefore delays the rising edge of ``osel`` by 2 to
4 ns while its falling edge goes straight through, so the next switch is still
open at the live sample instant. The rising edge of ``pre`` is delayed by the
same amount, so the wake stays one half-clock.

``benches/settle.sp`` contains a following column for this. It wakes during
the live half-clock, takes the bus at the sample instant and holds the levels
that the bus came from, so any overlap shows as a settling error.

The settling and glitch decks take a parameter ``skew`` (default 0), which
moves both edges of every ``pre`` source against ``osel``. A positive value
makes ``pre`` late. You run both skews with:

.. code-block:: sh

   signoff sim signoff/ascolgate.toml settle glitch --samples 0 --at skew=-2e-9,2e-9

.. list-table::
   :header-rows: 1

   * - Corner
     - ``settle.error_mv``, -2 ns
     - ``settle.error_mv``, +2 ns
     - ``glitch.shift_mv``, -2 ns
     - ``glitch.shift_mv``, +2 ns
   * - tt
     - 0.61
     - 0.60
     - 0.012
     - 0.014
   * - ss_cold
     - 1.11
     - 1.27
     - 0.057
     - 0.243
   * - ss_hot
     - 0.83
     - 0.91
     - 0.009
     - 0.018
   * - ff_hot
     - 0.74
     - 0.75
     - 0.010
     - 0.003

Both rows hold with 2 ns of skew either way. The delayed fall of ``pre`` in
``seldrv`` still opens the output switch before the pair powers down when
``pre`` is 2 ns early.
