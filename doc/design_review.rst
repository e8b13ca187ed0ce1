Design review
=============

The plan of the channel was reviewed before any design work, by reading and
hand calculation against the specification, and a second review of the plan
added four cases. The first cut, with every binding row met on the schematic,
was then reviewed with short schematic runs at five corners, ahead of a
low-power ``vcm`` source and the drawing of ``colbuf``, and the signed-off
channel once more before it went beyond the specification. Each finding below gives the case that failed, its
severity, the fix that the design carries, and the run that covers it. A
finding whose run is not built yet names its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - A follower-connected PMOS pair cannot reach a 0.7 V sample at ss and
       -20 C (|Vt| about 1.15 V, 1.71 V supply).
     - Flip-around hold. Each hold capacitor closes around its op-amp, whose
       inputs stay at ``vcm`` (0.25 V).
     - ``chain`` and ``settle`` at ss_cold; the range run in
       ``doc/buffer_runs.rst``
   * - R2
     - serious
     - The gate charge that the waking input pair takes from a hold
       capacitor differs between the reset and signal samples in a
       follower.
     - Both op-amp inputs sit at ``vcm``, so both kicks are equal and cancel
       in the difference. The tail switch cuts every branch.
     - the wake run in ``doc/buffer_runs.rst``; ``power`` (``off_ua``)
   * - R3
     - serious
     - Noise of 460 to 490 uV at ff_hot from a 3 dB bandwidth used in place
       of 1/(4 tau), a short sampling tau at the low resistor and MIM corner,
       and the weak-inversion density at 85 C.
     - CTIA tail of 300 nA, sampling tau of 0.8 us or more at every corner,
       8 us sample windows, noise budgeted at ff_hot.
     - ``noise`` at every corner, printing each term
   * - R4
     - serious
     - A reset sample taken 6 us into the integration puts both samples
       above 0.7 V, where an nfet sampling switch has almost no overdrive.
     - ``shr`` closes during the reset and opens 3 us after its release,
       transmission-gate sampling switches, 30 us integration in benches.
     - ``chain`` prints ``vr_mv`` and ``vs_mv`` at every corner
   * - R5
     - serious
     - A pixel far beyond full scale saturates before its reset sample and
       reads dark.
     - Anti-eclipse clamp on the reset branch while ``shr`` is closed.
     - the overload run in ``doc/records.rst``, which misses at seven of
       eight corners and is pending (``overload-run``)
   * - R6
     - serious
     - If the pair powers down before its output switch opens, the Miller
       capacitor kicks the bus at the sample instant.
     - ``seldrv`` delays the falling edge of ``pre`` by about 5 ns, and the
       rising edges of ``osel`` and ``pre`` by 2 to 4 ns, so two output
       switches never conduct together at the hand-over.
     - ``settle`` and ``glitch``, whose scripts refuse a wrong edge order;
       the 2 ns skew run in ``doc/buffer_runs.rst``
   * - R7
     - serious
     - A weak-inversion input pair with 1 pF of Miller capacitance leaves
       about 28 degrees at 10 pF.
     - Inputs at ``vcm``, Cc of about 1.5 pF with a nulling resistor.
     - ``stability`` at every corner from 1 to 10 pF; ``settle`` at ss_hot
   * - R8
     - serious
     - A one-hot ``pre_sel`` powers the live pair down during its own
       output-select.
     - ``pre_sel`` is ``out_sel`` ORed with ``out_sel`` one cycle early.
     - ``make test`` (sequencer test with windows (0, 1), (0, 64), (63, 1)
       and (60, 8)); ``chain``
   * - R9
     - serious
     - A class-AB bias that stacks two gate-source drops does not fit
       1.71 V at ss and -20 C.
     - Class-AB control with one gate-source drop per rail.
     - ``power`` at tt; ``settle`` at ss_cold
   * - R10
     - serious
     - Low-Vt inputs give an offset sigma of about 3.5 mV.
     - Regular pfet_01v8 inputs of 30 um2 (60/0.5), 40 um2 in the first
       cut.
     - ``offset`` (30 samples); the 200-sample run in ``doc/records.rst``
   * - R11
     - minor
     - A column source saturated only down to 0.1 V bends the dark end at
       ss_cold.
     - Column source saturated down to 0.06 V.
     - ``inl`` at ss_cold; the column source is not saturated down to
       0.06 V, which is pending (``colsrc-saturation``)
   * - R12
     - minor
     - Charging every mirror gate takes most of the 100 ns wake at ss_cold.
     - Bias up within 40 ns.
     - ``settle`` at ss_cold; the wake-time run in ``doc/buffer_runs.rst``
       (``tail_up_ns``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - A pixel that saturated while other rows were read leaves part of its
       clamped level on the reset capacitor, and a bench that starts every
       pixel from reset cannot see the lag.
     - The CTIA stays in reset with ``shr`` closed for 10 us before release.
     - ``inl`` prints ``lag_mv`` for a pixel saturated before its line
   * - S2
     - serious
     - All 64 columns of a bank sample onto one ``vcm``, whose source
       impedance then sets a time constant of several microseconds.
     - ``vcm`` is 0.5 mA in 500 ohm of poly resistor, under 600 ohm at every
       corner, decoupled on a MIM capacitor.
     - ``chain`` and ``inl`` load ``vcm`` with the 62 other columns' hold
       branches (``circuits/bank.spice``); ``chain`` prints ``vcm_shift_uv``
       for a dark row followed by a bright one
   * - S3
     - serious
     - The settling, glitch and stability rows bind on the extracted layout,
       but a configuration of kind models judges only the schematic.
     - A configuration of kind analog for ``colbuf`` with those rows at all
       four corners comes with its layout.
     - pending (``colbuf-layout``)
   * - S4
     - serious
     - No bench runs the CTIA in low gain, so a gain switch that never
       connects Cint2 passes every row.
     - The chain bench reads two columns at each setting of ``hg``, each
       against its own total Cint, and reports the larger gain error. The
       INL bench runs its 16 levels at both settings.
     - ``chain`` (``gain_error_pct``, ``gain_error_low_pct``); ``inl``
       prints ``inl_pct`` for each gain

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - Every wake and gate-off of a pair kicks ``vcm`` (0.42 pC a pair cycle
       at tt), and the live pair's lines follow ``vcm`` one for one. With a
       25 uA class of ``vcm`` source standing in, settling reached 3.60 mV
       at tt and 4.87 mV at ss_cold.
     - Each buffer's non-inverting input sits on its own reference, three
       hold-sized capacitor units sampled from ``vcm`` while the pair is off,
       and the tails park on ``vss``. The wake's gate charge then comes from
       that reference, and a counter-charge capacitor on each input returns
       it, so the inputs stay at ``vcm`` and ``vcm`` sees no scan.
     - ``settle`` and ``glitch`` at every corner with ``vcmbuf`` in place
   * - V2
     - serious
     - Gate-off pulls the first-stage output to ``vss`` while the output
       floats on the Miller capacitor, which drives the plates of the column
       just read to -0.49 V (``outr``) and -0.60 V (``ins``) at tt, so their
       junctions forward-bias into the substrate.
     - A switch in each Miller path (low-Vt pfets with an nfet beside them)
       opens on a fast local inverter of ``pre``, and the first-stage
       pull-down waits for a slower one, so the output and both plates stay
       where the read left them.
     - ``power`` prints ``plate_floor_v``; the own row ``plate_floor``
       (at least -0.2 V at every corner)
   * - V3
     - serious
     - A sample closing draws up to 154 pC a bank from ``vcm``, and a bench
       whose plates start from the operating point cannot see the charge
       that restores the plates that a read left.
     - The ``vcm_shift`` bench and the chain start every plate from the level
       that a completed read leaves, and ``vcmbuf`` is sized on both row
       orders.
     - ``vcm_shift`` with both row orders at every corner; the own row
       ``vcm_shift`` (at most 100 uV)
   * - V4
     - serious
     - ``vcm`` at 0.5 mA a bank sets the line's power: 7.14 mA (12.9 mW,
       about 2.5 nJ a column read) for a 640-column line at tt.
     - ``vcmbuf``, a class-AB buffer of about 20 uA quiescent that sources or
       sinks well over 150 uA, replaces the 0.5 mA source, and ``bias`` gives
       it a 1 uA reference.
     - ``power`` prints ``bias_ua``; the own row ``bias_current`` (at most
       50 uA at every corner); ``vcm_loop`` for the source's stability
   * - V5
     - serious
     - The kit's generator draws a ``cap_mim_m3_1`` of at most 30 x 30 um,
       and at the 15 um pitch a MIM is at most about 14 um wide, so the
       31.5 and 35 um squares of the first cut cannot be drawn.
     - Hold, reference and Miller capacitors are repeated units 13.5 um
       wide (13.5 x 24.4 um and 13.5 x 26 um), in the schematic too, which
       keeps Magic's MIM spacing (capm.11) to the next column's strip.
     - LVS of ``colbuf``; ``stability`` and ``settle`` on the units

Review of the signed-off channel
--------------------------------

The signed-off channel was reviewed before going beyond the specification,
with short schematic runs at tt: one column read in four rows, and a supply
step between the two sample openings.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious
     - The output remembers the previous row: the Miller plate floats while
       the pair is off and carries the last row, a bright read after a dark
       row is 3.7 mV off, and the inverting input dips to -0.5 V at the wake.
     - The Miller plate is tied to the output while the pair is off, the
       references open on their own ``track`` line before the tail, the
       signal branch samples through the CTIA reset, and a copy of the wake
       branch holds the pull-up control until the tail is up.
     - ``rows`` (own rows ``row_memory`` and ``input_floor``, every corner,
       extracted pair); the planted fault ``miller_plate_floating``
   * - W2
     - serious
     - The line power leaves out the ten sequencers, each clocked all the
       time.
     - Each bank's clock stops outside its own scan (the kit's clock gate).
       The flow reports the logic's power with the scan's own activity, and
       the model counts it.
     - ``logic`` (stopped-bank start), ``flow`` (``scan_power_mw``,
       ``stopped_power_mw``), ``model`` (``energy_logic_pj``, ``line_power``)
   * - W3
     - serious
     - A 10 mV supply step between the two sample openings moves the row's
       difference by 0.89 mV, through ``vcm``'s reference divider.
     - ``vcm``'s reference is held from the CTIA release through the row,
       the counter-charge swings from a rail held through the row, and the
       pixel follower's drain is cascoded.
     - ``supply_step`` (own row, every corner); the planted fault
       ``vcm_reference_follows_supply``
   * - W4
     - serious (plan)
     - The line of the power budget was 128 us with two pairs awake
       throughout, and left the logic out.
     - The line is the row's sampling and integration as the chain times
       them plus 640 half-clocks, lines back to back. The model prints each
       term of the energy a read.
     - ``model`` (``energy_*_pj``, ``read_energy_pj``)
   * - W5
     - minor
     - ``bias_current``, ``vcm_shift`` and ``line_power`` were met with almost
       no margin.
     - A 2 uA reference with stacked mirrors and a leaner ``vcm`` source.
       The README marks every row with less than 20 % margin.
     - ``power`` (``bias_ua``), ``vcm_shift``, ``model``

Changes to the plan
-------------------

Three changes to the plan's ports came out of the first cut. Each is forced
by a failure in ``doc/failures.rst``. The review of the first cut read them
and found them sound.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Change
     - Reason
   * - ``pixsf``
     - Ports ``in col sel vdd vss``. The row-select switch sits between the
       follower's source and the line, in the substrate.
     - A drain-side switch leaves every deselected follower on the line
       (about 19 pF), and a switch in the follower's well forward-biases
       into the line.
   * - ``dsh``
     - Ports ``col shr shr_b shr_e shs shs_b shs_e vcm clamp outr inr outs
       ins vdd vss``.
     - The transmission-gate sampling switches need an n-well tie.
   * - ``column``
     - ``dsh``'s ``clamp`` is tied to ``vbp``, which biases the clamp's
       comparator, and the column has no ``clamp`` port.
     - The clamp is a comparator with a 1 uA tail, not a diode to a level.
