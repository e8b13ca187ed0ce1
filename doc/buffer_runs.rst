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
``benches/records.toml`` defines them. The range, wake and skew tables were
made at commit ``408e5d7``, and the bias-up table with the same circuits.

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

Every buffer carries a common shift of 55 to 70 mV at wake, which is the
channel charge that the input pair takes from the hold capacitor. It is the
same on both branches, so it cancels in the difference, but it lowers a
0.13 V level to about 0.06 V on each bus line. What remains once the shift is
taken out is the spread.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 0.13 V (mV)
     - Error at 0.85 V (mV)
     - ``range_error_mv``
     - ``range_spread_mv``
   * - tt
     - -65.1
     - -65.0
     - 65.6
     - 0.63
   * - ss_cold
     - -61.2
     - -59.3
     - 61.6
     - 2.51
   * - ss_hot
     - -54.4
     - -54.0
     - 56.0
     - 1.95
   * - ff_hot
     - -68.7
     - -69.3
     - 70.2
     - 1.52

The two buffers agree within 0.17 mV at every level and corner. The spread
comes from the ends of the range: at ss_cold the error rises by 1.7 to 1.9 mV
from 0.77 to 0.85 V, and at ss_hot and ff_hot it rises by 1.4 to 1.6 mV from
0.21 to 0.13 V.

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
     - 0.04
     - 0.43
     - 0.43
   * - ss_cold
     - 0.06
     - 0.50
     - 0.50
   * - ss_hot
     - 0.10
     - 0.65
     - 0.65
   * - ff_hot
     - -0.07
     - 0.45
     - 0.45

The change grows with the difference, by about 0.1 % of it, and stays below
0.7 mV at every corner.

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

The runs were made with ``JOBS=2``.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``active_ua``
     - Tails settled (uA)
     - ``tail_up_ns``
     - ``bias_up_ns``
   * - tt
     - 427.4
     - 104.4
     - 28.0
     - 93.9
   * - ss_cold
     - 384.9
     - 94.8
     - 31.9
     - 114.1
   * - ss_hot
     - 436.0
     - 106.1
     - 27.0
     - 98.3
   * - ff_hot
     - 468.3
     - 113.4
     - 24.9
     - 80.2
   * - ff_hot_low
     - 437.7
     - 107.0
     - 25.7
     - 83.3
   * - ff_cold
     - 420.4
     - 103.0
     - 28.7
     - 90.2
   * - ss_hot_passives_low
     - 440.9
     - 107.3
     - 26.9
     - 86.9
   * - ff_cold_passives_high
     - 416.2
     - 101.9
     - 28.8
     - 101.2

The tails are up within 24.9 to 31.9 ns at every corner, inside the 40 ns
budget. In probes of the reset buffer at tt and ss_cold, the switched branch
charged the shared nfet gate within 5 ns of ``pre`` and the pfet mirror gate,
which carries both tail gates, about 30 ns later.

The whole supply current takes 80 to 114 ns, over the budget at every corner
and over the half-clock at ss_cold and ff_cold_passives_high. The output
stages only draw their quiescent current once the loop has recovered from the
wake. In the same probes the tail node rose from ``vcm`` to 1.44 V (tt) and
1.53 V (ss_cold), and the input devices coupled that step onto the inverting
input. Both plates of the hold capacitor rose by about 0.45 V at tt and 0.6 V
at ss_cold while the output stage was still off. The loop pulled them back,
and the pull-up control came on only about 75 ns (tt) and 90 ns (ss_cold)
after ``pre`` rose. The settling row still holds, because the output-select
half-clock follows.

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
