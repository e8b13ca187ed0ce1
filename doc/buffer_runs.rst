Buffer pair runs
================

Each hold capacitor of the double sample-and-hold closes around its own
buffer when the pair wakes, so the op-amp inputs stay at ``vcm`` and the
output returns to the sampled column level. The runs on this page check
three properties of that loop that are not rows of the specification: the
output range, the held difference across the wake, and the hand-over to the
next column with skew between ``pre`` and ``osel``. They answer findings R1,
R2 and R6 of the design review.

Every deck is a plain ngspice deck in ``benches/`` and is run by
``signoff sim`` from the project's root. The range and wake decks are not
rows of the specification, so they are listed in ``benches/records.toml``
and not in ``signoff/ascolgate.toml``, and CI does not run them. You run
them with ``make range`` and ``make wake``, which call:

.. code-block:: sh

   signoff sim benches/records.toml range --corner tt,ss_cold,ss_hot,ff_hot --samples 0
   signoff sim benches/records.toml wake --corner tt,ss_cold,ss_hot,ff_hot --samples 0

All results below are from the schematic, with the kit's corners as
``signoff/ascolgate.limits.toml`` defines them.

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
     - 1.96
   * - ff_hot
     - -68.7
     - -69.3
     - 70.2
     - 1.53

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
     - 0.03
     - 0.43
     - 0.43
   * - ss_cold
     - 0.08
     - 0.51
     - 0.51
   * - ss_hot
     - 0.09
     - 0.63
     - 0.63
   * - ff_hot
     - -0.07
     - 0.44
     - 0.44

The change grows with the difference, by about 0.1 % of it, and stays below
0.7 mV at every corner.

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
     - 0.62
     - 0.60
     - 0.012
     - 0.014
   * - ss_cold
     - 1.10
     - 1.28
     - 0.066
     - 0.267
   * - ss_hot
     - 0.83
     - 0.90
     - 0.001
     - 0.022
   * - ff_hot
     - 0.74
     - 0.75
     - 0.010
     - 0.004

Both rows hold with 2 ns of skew either way. The delayed fall of ``pre`` in
``seldrv`` still opens the output switch before the pair powers down when
``pre`` is 2 ns early.
