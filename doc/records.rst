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
``signoff/ascolgate.toml``, so CI does not run them. The overload and
crossing figures on this page are from the schematic and come from
``signoff sim`` with ``--samples 0``, which is one nominal sample.

vcm source at the crossings
---------------------------

The low-power ``vcm`` source (``vcmbuf``, fed from the divider in ``bias``,
whose level is held from the CTIA release through the row) was run with
``vcm_loop`` and ``vcm_shift`` at the five corners of ``make crossings`` on
the circuits of commit ``f0a0e71`` (the crossing runs below). tt, ss_hot
and ff_hot are corners of CI and are not part of this run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Quiescent (uA)
     - ``vcm`` (V)
     - ``vcm_loop.pm_deg``
     - ``vcm_shift.shift_uv``
   * - ss_cold
     - 19.68
     - 0.238
     - 61.7
     - 42.7
   * - ff_hot_low
     - 25.85
     - 0.239
     - 72.2
     - 5.6
   * - ff_cold
     - 25.85
     - 0.264
     - 64.4
     - 3.9
   * - ss_hot_passives_low
     - 22.66
     - 0.239
     - 78.7
     - 8.6
   * - ff_cold_passives_high
     - 25.84
     - 0.263
     - 55.1
     - 32

Every figure meets its row (55 degrees, 100 uV). The quiescent current is
over the plan's 25 uA budget at the three fast corners, by up to 0.85 uA
(25.851 uA at ff_hot_low). The worst phase margin is 55.09 degrees, at ff,
-20 C with high passives, sourcing 150 uA with only the reference capacitors
on ``vcm``, so the row holds there with 0.09 degrees to spare. The worst
shift is a bright row after a dark one at ss_cold, 42.7 uV.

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
sample. The signal branch samples through the CTIA reset as well and opens
at the release, as in the chain, so the signal sample is taken at the second
opening of that branch. The other columns of the bank ramp with the live one
and stop at 1.0 V, about the level of a saturated column line.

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

   signoff sim benches/records.toml overload --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low,ff_cold,ss_hot_passives_low,ff_cold_passives_high --samples 0 -j 8

The table is from ``make overload`` on the circuits of commit ``f0a0e71``,
with the default ``JOBS=8``. The run ended with status 0. Outputs are in mV.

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
     - 486.93
     - 541.98
     - 586.32
     - 511.42
     - 484.93
     - 0
     - 0
   * - ss_cold
     - 419.23
     - 519.11
     - 498.47
     - 719.75
     - 417.23
     - 0
     - 0
   * - ss_hot
     - 417.78
     - 521.24
     - 483.63
     - 592.27
     - 415.78
     - 0
     - 0
   * - ff_hot
     - 568.41
     - 673.89
     - 680.36
     - 674.87
     - 566.41
     - 0
     - 0
   * - ff_hot_low
     - 563.86
     - 585.13
     - 572.70
     - 570.13
     - 561.86
     - 0
     - 0
   * - ff_cold
     - 568.32
     - 686.88
     - 698.10
     - 701.40
     - 566.32
     - 1
     - 1
   * - ss_hot_passives_low
     - 560.82
     - 487.93
     - 492.49
     - 475.40
     - 558.82
     - 0
     - 0
   * - ff_cold_passives_high
     - 420.04
     - 738.18
     - 689.86
     - 823.36
     - 418.04
     - 0
     - 0

The review's rule is met only at ff_cold. At seven corners every overloaded
level reads above the 1x output, so the floor holds, and six of them miss on
the order of the levels alone: a brighter level reads more than 2 mV below
the level before it. The largest such drop runs from 5.49 mV at ff_hot to
74.9 mV at tt (both 1000x after 100x). At ss_hot_passives_low every
overloaded level reads below the 1x output, down to 475.40 mV at 1000x, and
the order is missed as well. No overloaded pixel reads dark. The run of
commit ``8b48abe`` met the rule only at ff_hot, and the first cut (commit
``408e5d7``) met it at tt, ff_hot, ff_hot_low and ff_cold.

From 10 times full scale on, the signal sample is saturated and equal at
every level. The saturated signal plate sits at 1.03 V at tt, 0.87 V at
ss_cold and 1.19 V at ff_hot, above the 0.13 to 0.85 V that the pair must
drive, and the pair now follows it onto the bus within 4 mV at every corner
(1.025 V at tt). In the run of commit ``8b48abe`` the pair's output stopped
near 0.94 V at tt. The output therefore moves with the reset sample alone.
The reset plate is still rising through the sampling resistor when the clamp
acts, and the level at which the clamp holds it changes from one overload to
the next: at tt it is 0.49 V at 10x, 0.44 V at 100x and 0.52 V at 1000x,
against 0.23 V at 1x. That is why the 1000x output at tt reads 74.9 mV under
the 100x output. At ff_cold the reset plate falls from 0.44 to 0.43 V over
the three overloads, so each level reads a little brighter than the last.

At ss_hot_passives_low the low MIM capacitance gives 560.82 mV at 1x. From
10x on, the column line itself stops at 0.946 V, and the clamp holds the
reset plate at 0.45 to 0.47 V, so the overloaded difference cannot reach the
1x output.

The detector in the deck is a current source with no forward diode, so the
1000x case (833 nA) depends on the bench: in the first cut a probe showed
the CTIA output pulled below ground through the closed reset switch, which
leaves the reset sample below the clamp. In this run the 1000x reset sample
at ss_cold and ff_cold_passives_high (amplifier at 1.24 and 1.55 V) is lower
than the 100x one (1.71 and 1.89 V), which gives those corners their
brightest reading.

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

   signoff sim benches/records.toml settle ctia_loop pixel_dc offset stability vcm_loop vcm_shift power --corner ss_cold,ff_hot_low,ff_cold,ss_hot_passives_low,ff_cold_passives_high --samples 0 -j 8

The tables are from ``make crossings`` on the circuits of commit
``f0a0e71``, with the default ``JOBS=8`` and all blocks from their
schematics. The run ended with status 0, and every bench ran at every
corner.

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
     - 0.92
     - 94.2 (2 pF)
     - 60.1
     - -0.0215
     - 22.86
     - 0.344
     - 26.0
     - 0.192
   * - ff_hot_low
     - 0.47
     - 74.1
     - 58.8
     - -0.024
     - 3.70
     - 0.399
     - 32.3
     - 0.192
   * - ff_cold
     - 0.71
     - 72.5
     - 59.2
     - -0.0319
     - 1.86
     - 0.383
     - 30.9
     - 0.175
   * - ss_hot_passives_low
     - 0.36
     - 79.2
     - 57.8
     - -0.0202
     - 7.12
     - 0.395
     - 29.2
     - 0.210
   * - ff_cold_passives_high
     - 0.47
     - 81.8
     - 61.5
     - -0.0316
     - 8.87
     - 0.380
     - 30.7
     - 0.180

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
     - 0.149
     - 0.646
     - 0.2379
     - 111
     - 295
     - 1.90
     - 47.07
   * - ff_hot_low
     - 0.270
     - 0.767
     - 0.23924
     - 143
     - 340
     - 1.97
     - 46.83
   * - ff_cold
     - 0.182
     - 0.680
     - 0.26365
     - 99
     - 319
     - 1.93
     - 47.09
   * - ss_hot_passives_low
     - 0.237
     - 0.733
     - 0.23844
     - 176
     - 323
     - 1.96
     - 46.79
   * - ff_cold_passives_high
     - 0.182
     - 0.680
     - 0.2635
     - 82
     - 319
     - 1.93
     - 47.09

Every row holds at every crossing, except the 10 MHz stretch row, which is
missed at every crossing but ff_cold (22.86 mV at ss_cold). The worst
settling error is 0.92 mV, on ``busr`` in the up case at ss_cold. These
figures include the following column, which takes the bus at the sample
instant, and the delayed rising edges of ``osel`` and ``pre``. The phase
margin of the ``vcm`` source, 55.09 degrees at ff_cold_passives_high, is the
figure closest to its row. The lowest inverting input of the live pair
between wake and sample instant (``input_min_v``) is -0.194 V at ss_cold and
-0.157 to -0.185 V at the four other crossings, at the 5 MHz clock. It is the
dip at the closing of the output switch onto the bus line that starts 0.5 V
below the held output.

The column line spans 0.149 to 0.767 V, and with the 0.05 V of the
reset-sample delay it stays inside 0.13 to 0.85 V. The CTIA gain is 46.79
to 47.09 dB, under the plan's 50 dB target, as it is at the four corners of
CI. The linearity row is what binds it.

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
the pin on ``vbp``. The table is from the run made when the sense was added
(commit ``408e5d7``). That deck was not run on the circuits of commit
``f0a0e71``, so the table still quotes the older circuits.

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

The glitch, noise, linearity, chain, rows, supply step, range and wake decks
were not run at the crossings, and no mismatch samples were taken there. The
bias-up time of the pair at wake (finding R12) is recorded at the crossings
on the buffer pair page, from an older run.

Mismatch runs
-------------

``make mc`` runs the offset bench with 30 fixed-seed mismatch samples at tt,
ss_cold and ff_hot, and the whole channel with 10 samples at tt:

.. code-block:: sh

   signoff sim signoff/ascolgate.toml offset --corner tt,ss_cold,ff_hot --samples 30 -j 8 --out build/signoff/mc-offset
   signoff sim benches/records.toml chain --corner tt --samples 10 -j 8 --out build/signoff/mc-chain

The figures below are from ``make mc`` on the circuits of commit
``f0a0e71``, with the default ``JOBS=8``. The run ended with status 0. The
offset runs simulate the pair from its extracted layout (the 15.00 x
525.18 um strip, which matched its schematic in LVS), because
``signoff/ascolgate.toml`` gives ``colbuf`` its layout, and every other
block from its schematic. The chain runs take every block from its
schematic. The least and greatest samples are given as the run printed
them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Least sample (mV)
     - Greatest sample (mV)
   * - tt
     - 2.93
     - -5.6074
     - 4.947
   * - ss_cold
     - 2.95
     - -5.7858
     - 4.8525
   * - ff_hot
     - 2.90
     - -5.3412
     - 5.0915

The sigma stays within the specification's 4 mV at all three corners, with
2.95 mV at ss_cold the worst. It is higher than the 2.54 mV (tt) of the run
of commit ``ae3f039``, before the pair was repaired and drawn again, and
this run does not tell the causes apart.

The chain's ratio of two adjacent columns, held to the specification's 3 %
in every sample (the record's own row ``chain_mismatch``), is met in all ten
samples:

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
     - 0.40
     - 1.17
     - 0.64
     - 0.57
     - 1.16
     - 1.26
     - 0.12
     - 0.94
     - 0.77
     - 1.98

The nominal sample gives 0.22 %. The dimmer column reads about 196 mV, so
each millivolt of a column's own offset moves the ratio by about 0.5 %. Over
the ten samples that column's output has a sigma of 2.41 mV. The run of
commit ``ae3f039`` missed the row in one sample (4.25 % in sample 2). The
gain error at typical stays between 2.11 and 3.49 % over the samples, within
the specification's 10 %.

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
commit gave 1.81 mV. This record was not run again on the circuits of commit
``f0a0e71``, whose 30-sample sigma at tt is 2.93 mV (Mismatch runs above),
so it quotes the older circuits.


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
at commit ``6a7bc7e``. They were not run again on the circuits of commit
``f0a0e71``, so this section still quotes the older model and parameter
file, and the line testbench has changed since (commit ``cb1ae64``). The
parameter file was written by ``make model`` at typical on the circuits of
commit ``90d9411``, which the model commits do not change. In that run the
model agreed with the transistors within 1.431 mV, and its offset sigma was
2.61 mV over ten mismatch draws.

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
