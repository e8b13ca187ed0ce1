Overload and crossing-corner runs
=================================

The corners of CI pair slow devices with a low supply and fast devices with
a high supply, and they move the poly resistors and MIM capacitors with the
devices. The runs on this page go further. The overload run drives one pixel
far beyond full scale through the whole column, which tests the anti-eclipse
clamp on the reset branch of the double sample-and-hold (finding R5 of the
design review). The crossing runs take the shortest bench of each block to
the other combinations that the specification's supply and temperature
ranges allow.

Both are listed in ``benches/records.toml`` and not in
``signoff/ascolgate.toml``, so CI does not run them. All figures on this page
are from the schematic and come from ``signoff sim`` with ``--samples 0``,
which is one nominal sample.

vcm source at the crossings
--------------------------

The low-power ``vcm`` source (``vcmbuf``, fed from the divider in ``bias``)
was run with ``vcm_loop`` and ``vcm_shift`` at the four corners of the
limits and the four crossings, on the circuits of commit ``f393d66``:

.. code-block:: sh

   signoff sim benches/records.toml vcm_loop vcm_shift --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low,ff_cold,ss_hot_passives_low,ff_cold_passives_high --samples 0 -j 3

.. list-table::
   :header-rows: 1

   * - Corner
     - Quiescent (uA)
     - ``vcm`` (V)
     - ``vcm_loop.pm_deg``
     - ``vcm_shift.shift_uv``
   * - tt
     - 21.1
     - 0.250
     - 65.8
     - 28.3
   * - ss_cold
     - 17.7
     - 0.237
     - 61.9
     - 67.1
   * - ss_hot
     - 20.2
     - 0.237
     - 72.5
     - 95.9
   * - ff_hot
     - 24.3
     - 0.262
     - 67.9
     - 10.5
   * - ff_hot_low
     - 22.2
     - 0.238
     - 69.3
     - 11.5
   * - ff_cold
     - 21.9
     - 0.262
     - 62.0
     - 6.4
   * - ss_hot_passives_low
     - 20.2
     - 0.237
     - 75.2
     - 16.1
   * - ff_cold_passives_high
     - 21.9
     - 0.263
     - 57.0
     - 43.4

Every figure meets its row (55 degrees, 100 uV) and the plan's 25 uA budget.
The worst phase margin is at ff, -20 C with high passives, sinking 150 uA
with only the reference capacitors on ``vcm``. The worst shift is a bright row
after a dark one at ss_hot, 95.9 uV, close to its limit. With the pair's
retuned input pairs (commit ``339c5e4``) the crossing runs below gave the
same ``vcm`` figures at every crossing.

Corners
-------

``ss_cold``, ``ss_hot``, ``ff_hot`` and ``tt`` are the corners of the
specification's limits. The other four are defined in
``benches/records.toml``. Fast devices take low passives, as in ``ff_hot``,
except in the passives crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and MIM
     - Crossing
   * - ``ss_cold``
     - ss
     - 1.71
     - -20
     - high
     - slow and cold
   * - ``ff_hot_low``
     - ff
     - 1.71
     - 85
     - low
     - fast and hot at low supply
   * - ``ff_cold``
     - ff
     - 1.89
     - -20
     - low
     - fast and cold at high supply
   * - ``ss_hot_passives_low``
     - ss
     - 1.71
     - 85
     - low
     - passives against devices
   * - ``ff_cold_passives_high``
     - ff
     - 1.89
     - -20
     - high
     - passives against devices

Overload run
------------

``benches/overload.sp`` is the linearity deck with four photocurrents: 1, 10,
100 and 1000 times full scale, where full scale is 0.5 V on 50 fF in the
30 us integration (0.833 nA). The column, bias, bus and bank load are those
of the linearity deck. The detector is lit 10 us before the reset releases,
so at 100 and 1000 times full scale the amplifier saturates before the reset
sample. The other columns of the bank ramp with the live one and stop at
1.0 V, about the level of a saturated column line.

The deck prints the differential output at the sample instant for each level
(``out_1x_mv`` to ``out_1000x_mv``) and the smallest of the four
(``overload_min_mv``). A level passes when it reads at least the 1x output
less 2 mV, which is printed as ``overload_floor_mv``. This is the review's
"full scale less 2 mV" taken against the channel's own 1x reading, so that
the gain error of the corner does not count. ``overload_monotonic`` is 1 when
no level reads more than 2 mV below the level before it, and
``overload_pass`` is 1 when both parts hold. The run log also gives the
amplifier output, the column line and the hold plates at both samples.

You run it with ``make overload``, which calls:

.. code-block:: sh

   signoff sim benches/records.toml overload --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low,ff_cold,ss_hot_passives_low,ff_cold_passives_high --samples 0 -j 2

The table was made with ``JOBS=8`` on the circuits of commit ``8b48abe``,
the repaired pair with its 60/0.5 input pairs. Outputs are in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1x
     - 10x
     - 100x
     - 1000x
     - Floor
     - Monotonic
     - Pass
   * - tt
     - 483.63
     - 460.08
     - 506.87
     - 538.24
     - 481.63
     - 0
     - 0
   * - ss_cold
     - 419.21
     - 523.09
     - 505.02
     - 685.75
     - 417.21
     - 0
     - 0
   * - ss_hot
     - 415.32
     - 481.90
     - 444.07
     - 502.50
     - 413.32
     - 0
     - 0
   * - ff_hot
     - 563.71
     - 643.42
     - 654.82
     - 653.38
     - 561.71
     - 1
     - 1
   * - ff_hot_low
     - 559.02
     - 580.15
     - 567.74
     - 569.58
     - 557.02
     - 0
     - 0
   * - ff_cold
     - 562.57
     - 601.47
     - 598.51
     - 596.62
     - 560.57
     - 0
     - 0
   * - ss_hot_passives_low
     - 550.33
     - 445.45
     - 448.00
     - 452.85
     - 548.33
     - 0
     - 0
   * - ff_cold_passives_high
     - 420.86
     - 639.59
     - 598.23
     - 577.56
     - 418.86
     - 0
     - 0

No overloaded pixel reads dark: the lowest overloaded output is 444.07 mV
(ss_hot, 100x). The review's rule is met only at ff_hot. The first cut
(commit ``408e5d7``) met it at tt, ff_hot_low and ff_cold as well.

From 10 times full scale on, the signal sample is saturated and equal at
every level, and the output moves only with the reset sample and with the
pair's own ceiling. The saturated signal plate sits at 1.03 V at tt, 0.87 V
at ss_cold and 1.19 V at ff_hot, above the 0.13 to 0.85 V that the pair
must drive, and the pair's output stops near 0.94 V at tt (0.87 V at
ss_cold, 0.89 V at ss_hot, 1.02 V at ff_cold). At the same time the reset
plate is still rising through the sampling resistor when the clamp acts
(0.49 V at tt at 10x against 0.24 V at 1x). With the signal clipped by the
pair and the reset raised by the clamp, the 10x output at tt reads 23.6 mV
under the 1x output. At 100 and 1000 times the clamp holds the reset plate
lower (0.44 and 0.41 V at tt), so those levels read brighter again.

At ss_hot_passives_low every overloaded level reads below the 1x output. The
low MIM capacitance gives 550.33 mV at 1x, while the saturated signal is
clipped by the pair at 0.90 V and the clamp holds the reset plate at 0.45 V.

The detector in the deck is a current source with no forward diode, so the
1000x case (833 nA) depends on the bench: in the first cut a probe showed
the CTIA output pulled below ground through the closed reset switch, which
leaves the reset sample below the clamp.

Crossing runs
-------------

Each block's shortest bench is run once at every crossing. Each figure is
held to the specification's limit for its row or, where the specification
has no row, to the level that the plan gives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Figure and limit
   * - ``settle``
     - ``colbuf``, ``seldrv``, ``dsh``
     - ``error_mv`` at most 2 (the specification's settling limit)
   * - ``stability``
     - ``colbuf``
     - ``pm_deg`` at least 55 for 1 to 10 pF
   * - ``ctia_loop``
     - ``ctia``
     - ``pm_deg`` at least 55
   * - ``offset``
     - ``dsh``, ``colbuf``
     - ``diff_mv`` of one nominal sample, which shows only a systematic
       offset, because the 4 mV limit is a sigma over mismatch
   * - ``power``
     - ``colbuf``, ``bias``, ``vcmbuf``
     - ``active_ma`` at most 0.8, ``off_ua`` at most 1, ``bias_ua`` at most
       50, ``plate_floor_v`` at least -0.2
   * - ``vcm_loop``, ``vcm_shift``
     - ``vcmbuf``, ``bias``
     - see the ``vcm`` table above
   * - ``pixel_dc``
     - ``pixsf``, ``colsrc``, ``bias``, ``ctia``
     - column levels inside 0.13 to 0.85 V

You run them with ``make crossings``, which calls:

.. code-block:: sh

   signoff sim benches/records.toml settle ctia_loop pixel_dc offset stability vcm_loop vcm_shift power --corner ss_cold,ff_hot_low,ff_cold,ss_hot_passives_low,ff_cold_passives_high --samples 0 -j 4

The tables were made with ``JOBS=3`` on the circuits of commit ``339c5e4``,
all blocks from their schematics. In that run the stability deck found no
operating point at ff_cold, so its ``.nodeset`` was added (commit
``ae3f039``) and the stability deck alone was run again at the five
crossings:

.. code-block:: sh

   signoff sim benches/records.toml stability --corner ss_cold,ff_hot_low,ff_cold,ss_hot_passives_low,ff_cold_passives_high --samples 0 -j 3

The settling deck also runs the 10 MHz stretch row at each corner, because
``benches/records.toml`` includes the limits. ``ss_cold`` is a corner of the
limits too, and is listed here because the crossing list starts from it.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``settle.error_mv``
     - ``stability.pm_deg`` (worst, at 10 pF unless named)
     - ``ctia_loop.pm_deg``
     - ``offset.diff_mv``
     - ``settle.error_mv`` at 10 MHz (stretch)
     - ``power.active_ma``
     - ``power.bias_ua``
     - ``power.plate_floor_v``
   * - ss_cold
     - 0.97
     - 94.3 (2 pF)
     - 65.9
     - -0.020
     - 21.72
     - 0.383
     - 41.9
     - 0.191
   * - ff_hot_low
     - 0.55
     - 74.1
     - 64.9
     - -0.020
     - 10.79
     - 0.353
     - 47.0
     - 0.183
   * - ff_cold
     - 0.35
     - 72.4
     - 65.1
     - -0.031
     - 0.93
     - 0.406
     - 45.5
     - 0.174
   * - ss_hot_passives_low
     - 0.32
     - 79.4
     - 64.3
     - -0.018
     - 9.66
     - 0.393
     - 44.9
     - 0.202
   * - ff_cold_passives_high
     - 0.43
     - 81.6
     - 67.0
     - -0.030
     - 7.86
     - 0.422
     - 45.2
     - 0.179

The gated pair drew at most 0.055 uA (ff_hot_low).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``reset_col_v``
     - ``col_at_125_v``
     - ``vcm_v``
     - ``vcm_rout_ohm``
     - ``ctia_tail_na``
     - ``column_source_ua``
     - ``ctia_gain_db``
   * - ss_cold
     - 0.151
     - 0.646
     - 0.237
     - 169
     - 272
     - 1.90
     - 46.98
   * - ff_hot_low
     - 0.270
     - 0.763
     - 0.238
     - 180
     - 359
     - 1.96
     - 46.82
   * - ff_cold
     - 0.186
     - 0.680
     - 0.263
     - 134
     - 331
     - 1.92
     - 47.13
   * - ss_hot_passives_low
     - 0.236
     - 0.729
     - 0.237
     - 234
     - 309
     - 1.95
     - 46.81
   * - ff_cold_passives_high
     - 0.186
     - 0.680
     - 0.263
     - 115
     - 331
     - 1.92
     - 47.13

Every row holds at every crossing. The worst settling error is 0.97 mV, on
``busr`` in the up case at ss_cold. These figures include the following
column, which takes the bus at the sample instant, and the delayed rising
edges of ``osel`` and ``pre``. The 10 MHz stretch row is missed at every
crossing but ff_cold. The lowest inverting input of the live pair between
wake and sample instant (``input_min_v``) is -0.46 V at ss_cold, -0.38 to
-0.41 V at ff_cold, ff_cold_passives_high and ss_hot_passives_low, and
-0.15 V at ff_hot_low. This is the first read after a long idle, which is
listed in ``signoff/pending``.

The column line spans 0.151 to 0.763 V, and with the 0.05 V of the
reset-sample delay it stays inside 0.13 to 0.85 V. The CTIA gain is 46.8 to
47.1 dB, under the plan's 50 dB target, as it is at the four corners of CI.
The linearity row is what binds it.

Clamp tied off
--------------

The settling, offset and range decks hold 0.7 V or more on the reset branch,
so they switch the anti-eclipse clamp off by tying its pin to ``vdd``. This
cuts the comparator's tail, but the comparator still decides on its leakage.
At ff_cold it lifted the sink gate to 0.63 to 0.66 V, which left the reset
plate 134 mV below the column in the offset deck (137.43 mV offset) and gave
the settling script a step of 336.9 mV where it needs 400 mV.

``dsh`` now senses the level of the clamp pin. A pin at ``vdd`` holds the sink
gate at ``vss``, and a pin on ``vbp`` leaves the comparator as it was. The
sense branch draws 5 nA at typical and 0.11 uA at ff_hot while the pin is on
``vbp``, and nothing while it is at ``vdd``.

Both states were checked with a block deck of ``dsh`` and ``bias`` that is not
kept in ``benches/``. The column is held through a 10 um poly resistor, and
the reset plate is read after 9.7 us of tracking. The threshold is the plate
level at which the plate falls 10 mV behind a column ramp of 3.25 mV/us with
the pin on ``vbp``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 0.3 V, pin at ``vdd`` (uV)
     - Error at 0.7 V, pin at ``vdd`` (uV)
     - Error at 0.85 V, pin at ``vdd`` (uV)
     - Plate at 0.7 V, pin on ``vbp`` (V)
     - Threshold (V)
   * - tt
     - 0.41
     - 0.00
     - -0.16
     - 0.437
     - 0.434
   * - ss_cold
     - 0.42
     - -0.02
     - -0.25
     - 0.390
     - 0.386
   * - ss_hot
     - -0.10
     - -0.61
     - -0.83
     - 0.497
     - 0.493
   * - ff_hot
     - -0.53
     - -0.99
     - -1.16
     - 0.478
     - 0.474
   * - ff_hot_low
     - -0.60
     - -1.06
     - -1.24
     - 0.437
     - 0.433
   * - ff_cold
     - 0.40
     - 0.05
     - -0.09
     - 0.380
     - 0.377
   * - ss_hot_passives_low
     - -0.08
     - -0.46
     - -0.64
     - 0.443
     - 0.439
   * - ff_cold_passives_high
     - 0.54
     - 0.06
     - -0.11
     - 0.433
     - 0.428

Before the change the same deck read -65.67 mV at 0.3 V and -152.62 mV at
0.7 V at ff_cold. The thresholds moved by at most 0.16 mV (ss_hot).

Not run at the crossings
------------------------

The glitch, noise, linearity, chain, range and wake decks were not run
at the crossings, and no mismatch samples were taken there. The bias-up time
of the pair at wake (finding R12) is recorded at the crossings on the buffer
pair page.

Mismatch runs
-------------

``make mc`` runs the offset bench with 30 fixed-seed mismatch samples at tt,
ss_cold and ff_hot, and the whole channel with 10 samples at tt:

.. code-block:: sh

   signoff sim signoff/ascolgate.toml offset --corner tt,ss_cold,ff_hot --samples 30 -j 4 --out build/signoff/mc-offset
   signoff sim benches/records.toml chain --corner tt --samples 10 -j 4 --out build/signoff/mc-chain

The figures below are from ``make mc JOBS=5`` on the circuits of commit
``ae3f039``. The offset runs simulate the pair from its extracted layout,
because ``signoff/ascolgate.toml`` gives ``colbuf`` its layout, and every
other block from its schematic. The chain runs take every block from its
schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Least sample (mV)
     - Greatest sample (mV)
   * - tt
     - 2.54
     - -4.34
     - 4.93
   * - ss_cold
     - 2.58
     - -4.40
     - 5.08
   * - ff_hot
     - 2.53
     - -4.89
     - 4.31

The sigma stays within the specification's 4 mV at all three corners. It is
higher than the 2.16 mV of the 40/1 input pair that came before, because the
input devices are now 30 um2.

The chain's ratio of two adjacent columns, held to the specification's 3 %
in every sample (the record's own row ``chain_mismatch``), is missed in one
sample of ten:

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - ``ratio_error_pct``
     - 0.90
     - 4.25
     - 0.95
     - 0.40
     - 1.21
     - 1.65
     - 1.99
     - 1.48
     - 1.10
     - 1.54

The nominal sample gives 0.37 %. The dimmer column reads about 194 mV, so
each millivolt of a column's own offset moves the ratio by about 0.5 %, and a
column offset of 2.5 mV sigma spreads the ratio by about 1.5 % on its own.
The specification holds the ratio at every corner, not over mismatch, and
its offset row is met. The miss is listed in ``signoff/pending``. With 40/1
input pairs and 90 uA tails the same run gave 3.89 % in the same sample
(commit ``7e6521a``). The gain error at typical stays between 2.39 and
4.73 % over the samples, within the specification's 10 %.

Offset over 200 samples
-----------------------

The offset row takes the sigma of 30 fixed-seed mismatch samples, which
scatters by about 13 %. The same bench run with 200 samples at tt gives a
tighter estimate of the column-to-column differential offset. You run it with
``make offset-200``, which calls:

.. code-block:: sh

   signoff sim signoff/ascolgate.toml offset --corner tt --samples 200

At commit ``408e5d7`` it gave a sigma of 1.82 mV against the specification's
4 mV, with samples from -4.23 to 5.55 mV. The 30-sample run of the same
commit gave 1.81 mV.


Model records
-------------

Two records are too long for CI and are made with the channel's real-number
model (``model/``) in Icarus. Both read the parameter file that ``make
model`` writes at typical, ``build/signoff/model/spec/model/tt/model_params.txt``,
and stop with a failure when it is missing. You run them with:

.. code-block:: sh

   make model            # only if the parameter file is not there yet
   make model-inl256
   make model-line640

``MODEL_PARAMS=FILE`` points both at another parameter file. Each target
compiles its testbench (``model/inl256_tb.sv`` or ``model/line640_tb.sv``),
and ``scripts/model_records.tcl`` runs it, keeps its log in ``build/model/``,
holds the figures to their limits and exits non-zero when one is missed or
when the testbench does not finish. Every seed is fixed and the sampled
noise is off, so a rerun gives the same figures.

Linearity sweep
~~~~~~~~~~~~~~~

``make model-inl256`` reads 256 photocurrent levels at each gain, evenly
spaced from dark to full scale as in the linearity deck (0.5 V on 50 fF in
30 us, 0.833 nA at high gain, and five times that at low gain). Each level
is read in column 0, whose offset is set to zero, after a dark column 63, so
that each bus line steps by the whole signal as in the model's settled
figure. A least-squares line is fitted to the differential output at the
sample instant against photocurrent, and the INL is the largest residual as
a share of the 0.5 V full scale. The same fit of the settled levels alone is
printed beside it.

Line of 640 columns
~~~~~~~~~~~~~~~~~~~

The bank model has one bus of its own, so ten instances cannot share one
bus without a change to the model. ``make model-line640`` therefore runs one
bank model ten times in a row on one bus. As the first column of bank b
takes the bus, the bank draws its 64 offsets again from seed b + 1 (seeds 1
to 10), and the bus starts from the level that the last column of the bank
before it left. The scan runs at one column a half-clock, as the sequencer
does, and the line is read twice, with the second read kept.

A uniform line at half scale (0.417 nA, high gain) gives the column-to-column
sigma of the settled differential output over the 640 columns. Each bus line
at the sample instant is compared with the column's own settled level, and
every column that misses it by more than 2 mV is listed. That check is also
run on a line of dark and full-scale columns in turn, in which each bus line
steps by the whole signal at every column, across the bank boundaries too.

The pair charge is counted from the scan: 1280 pair half-clocks a line,
0.36 mA of the line at 128 us. The line power budget and the model's own row
count two pairs awake for the whole 128 us line (640 column-clock periods),
which is twice the charge of a scan at one column a half-clock. The record
prints the line on both bases, and also with lines read back to back, one
every 64.1 us, where the bias and column sources stay the same but the
clamp and pair charges come twice as often. The energy per column read is
the line's energy divided by 640.

Results
~~~~~~~

The figures below are from ``make model-inl256`` and ``make model-line640``
at commit ``6a7bc7e``. The parameter file was written by ``make model`` at
typical on the circuits of commit ``90d9411``, which the model commits do
not change. In that run the model agreed with the transistors within
1.431 mV, and its offset sigma was 2.61 mV over ten mismatch draws.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model at tt
     - Limit
     - Status
   * - INL, 256 levels, high gain (worst level)
     - 0.0009 % (level 255, 0.833 nA)
     - 0.3 %
     - met
   * - INL, 256 levels, low gain (worst level)
     - 0.0010 % (level 255, 4.17 nA)
     - 0.3 %
     - met
   * - Column-to-column sigma, 640 columns
     - 2.598 mV
     - 4 mV (offset)
     - met
   * - Line power, 128 us line, pairs from the scan
     - 3.823 mW (2.124 mA), 765 pJ a column read
     - 4.5 mW (own row)
     - met
   * - Line power, 128 us line, two pairs throughout (the row's form)
     - 4.479 mW (2.488 mA), 896 pJ a column read
     - 4.5 mW (own row)
     - met
   * - Line power, lines back to back every 64.1 us
     - 4.557 mW (2.532 mA), 456 pJ a column read
     - 4.5 mW (own row)
     - above
   * - Worst bus error at the sample instant, uniform line
     - 0.001 mV
     - 2 mV
     - met
   * - Worst bus error at the sample instant, dark and full-scale columns
     - 0.102 mV
     - 2 mV
     - met
   * - Columns over 2 mV
     - none of 640, in either line
     -
     - met

The ten banks' sigmas run from 2.39 to 2.74 mV and their means from 238.20 to
239.36 mV. Bank 0 (seed 1) gives 2.739 mV, within 0.001 mV of the model's
window figure, which is read at the sample instant. The pixel CTIAs of the row, outside the line figures, draw 0.368 mW.

Read these figures with the model's limits in mind:

* The model's CTIA, follower and hold are linear gains, and the CTIA is cut
  only at the supply, which no level reaches. The sweep's INL therefore
  shows the pair's slew and settling alone. The settled levels fit the line
  within 0.001 uV, and the reads at the sample instant fall short of them by
  0.04 mV at half scale and 0.09 mV at full scale. The 0.3 % row is held by
  the linearity bench on transistors, and this sweep cannot stand in for it.
* The 640-column sigma is a draw from the model's offset sigma, which comes
  from ten transistor runs. It shows the spread of a longer line and is not
  a new measure of mismatch.
* The model's settling time constant and slew were taken with one bank's
  5 pF bus line. A bus that spans ten banks carries more off switches and
  wire, which the model does not know, so the bus check holds only for that
  load.
* With lines read back to back the line draws 4.557 mW, above the own row's
  4.5 mW. The row holds the 128 us line, where the line meets it.

Not run: ``make model`` itself (the parameter file was used as found), any
corner but tt, because only the typical parameter file exists, the line and
the sweep with the sampled noise on, and the planted bias fault of the line
power row.
