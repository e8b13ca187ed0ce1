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

   signoff sim benches/records.toml range --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 8
   signoff sim benches/records.toml wake --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 8
   signoff sim benches/records.toml wake_time --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low,ff_cold,ss_hot_passives_low,ff_cold_passives_high --samples 0 -j 8

The range, wake and bias-up results below are from the schematic, with the
kit's corners as ``signoff/ascolgate.limits.toml`` defines them and the
crossing corners as ``benches/records.toml`` defines them. The range and
wake tables are from ``make range`` and ``make wake`` on the circuits of
commit ``f0a0e71``, with the default ``JOBS=8``, and both runs ended with
status 0. That pair samples its own reference for each buffer and opens it
on the ``track`` line before the tail turns on, ties the Miller plate to the
output while it is off, holds the pull-up control from the wake until the
tail is up, and swings the counter-charge from a rail held through the row.
The bias-up table was not run again and still quotes the pair of commit
``339c5e4``. The skew table names its own run.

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
     - -2.2
     - -1.9
     - -1.8
     - 2.4
     - 0.5
   * - ss_cold
     - -1.6
     - -0.7
     - -8.6
     - 8.7
     - 8.0
   * - ss_hot
     - -2.8
     - -2.5
     - -1.7
     - 3.1
     - 1.4
   * - ff_hot
     - -3.1
     - -2.9
     - -2.7
     - 3.6
     - 0.9

The errors in the first three columns are for ``busr``, and
``range_error_mv`` is the worst of both lines, which is ``buss`` at every
corner. The two buffers agree within 0.1 mV at every level and corner. From
0.13 to 0.77 V the error is -0.7 to -3.6 mV, worst at ff_hot (-3.6 mV at
0.29 V). At tt, ss_hot and ff_hot the 0.85 V level stays within that span,
and at ss_cold it falls to -8.6 mV. In the crossing runs (Overload and
crossing-corner runs, section Crossing runs) a full-scale column reaches
0.646 V at ss_cold, plus up to 0.05 V from the reset-sample delay, so that
end of the range is not used there.

Before the nfet was added beside the Miller switch's pfets, the same run
bent at the top at ff_hot (-7.3 mV at 0.85 V), and the linearity row missed
there (see Design failures).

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
     - ``wake_shift_mv``
   * - tt
     - 0.55
   * - ss_cold
     - 0.56
   * - ss_hot
     - 0.39
   * - ff_hot
     - 0.79

The change stays below 1 mV at every corner, largest at ff_hot.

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
     - 433.0
     - 106.1
     - 25.2
     - 32.7
   * - ss_cold
     - 394.0
     - 97.5
     - 27.9
     - 36.2
   * - ss_hot
     - 446.9
     - 109.1
     - 25.0
     - 34.0
   * - ff_hot
     - 472.7
     - 114.7
     - 25.4
     - 65.2
   * - ff_hot_low
     - 443.4
     - 108.8
     - 26.0
     - 68.3
   * - ff_cold
     - 421.2
     - 103.5
     - 25.7
     - 32.9
   * - ss_hot_passives_low
     - 446.1
     - 109.0
     - 25.1
     - 34.0
   * - ff_cold_passives_high
     - 422.4
     - 103.7
     - 25.6
     - 32.4

The tails are up within 25.0 to 27.9 ns at every corner, inside the 40 ns
budget. The whole supply current is up within 32.4 to 36.2 ns except at
ff_hot and ff_hot_low, where it takes 65.2 and 68.3 ns, over the budget. The
settling row still holds there, because the output-select half-clock
follows. In the first cut the whole supply current took 80 to 114 ns at
every corner, because the tail node rose from ``vcm`` and the input devices
coupled that step onto both plates of the hold capacitor.

This table is from ``make wake-time`` on the circuits of commit ``339c5e4``
and was not run again on the circuits of commit ``f0a0e71``. The early
pull-up, the Miller plate tie and the ``track`` line all act at the wake, so
the present pair may come up in a different time.

Hand-over and skew
------------------

The next column's ``osel`` rises on the same clock edge at which the live
``osel`` falls. If the two output switches overlap, the bus moves toward the
next column's levels before the sample instant, by a few percent of the
difference, and two adjacent columns no longer stand in the ratio of their
photocurrents. ``seldrv`` therefore delays the rising edge of ``osel`` by 1 to
2 ns (2 to 4 ns when the skew table below was made) while its falling edge
goes straight through, so the next switch is still open at the live sample
instant. The rising edge of ``pre`` is delayed by the
same amount, so the wake stays one half-clock.

``benches/settle.sp`` contains a following column for this. It wakes during
the live half-clock, takes the bus at the sample instant and holds the levels
that the bus came from, so any overlap shows as a settling error.

The settling and glitch decks take a parameter ``skew`` (default 0), which
moves both edges of every ``pre`` source against ``osel``. A positive value
makes ``pre`` late. You run both skews with:

.. code-block:: sh

   signoff sim signoff/ascolgate.toml settle glitch --samples 0 --at skew=-2e-9,2e-9

The table below was made with ``-j 8`` on the circuits of commit
``5435fbc``, with the pair from its extracted layout. At the 10 MHz stretch
clock the settling script refused three of the eight runs with -2 ns of
skew, because the wake is then more than 10 % longer than the 50 ns
half-clock.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``settle.error_mv``, -2 ns
     - ``settle.error_mv``, +2 ns
     - ``glitch.shift_mv``, -2 ns
     - ``glitch.shift_mv``, +2 ns
   * - tt
     - 0.46
     - 0.46
     - 0.0020
     - 0.0006
   * - ss_cold
     - 1.55
     - 1.51
     - 0.0027
     - 0.0022
   * - ss_hot
     - 1.31
     - 1.32
     - 0.0063
     - 0.0081
   * - ff_hot
     - 0.52
     - 0.52
     - 0.0005
     - 0.0065

Both rows hold with 2 ns of skew either way. The delayed fall of ``pre`` in
``seldrv`` still opens the output switch before the pair powers down when
``pre`` is 2 ns early.
