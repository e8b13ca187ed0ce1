Design failures
===============

Each entry is a failure met while the channel was designed, with its cause
and the fix that the design now carries. Figures are from the schematic. A
figure from before a fix comes from the run that showed the failure, on the
circuits of that time, and that run is not kept. A figure for the design as
it stands comes from the CI run of commit ``1f2b05b`` where it is a row's
figure, and otherwise from the records in ``doc/buffer_runs.rst`` and
``doc/records.rst``.

Column line loaded by every deselected follower
-----------------------------------------------

The first pixel follower had its row-select switch on the drain side, so
every deselected pixel left its follower source and its isolated p-well on
the column line. 511 of them came to about 19 pF, which the 2 uA column
source cannot slew within a sample window. Moving the switch into the
follower's own p-well made a deselected follower pull that well up to one
threshold below its gate and forward-bias the switch's drain junction into
the line (37 to 134 uA for a saturated pixel on a 0.13 V line). The select
switch now sits between the follower's source and the line, in the
substrate with its body on ``vss``, so ``pixsf`` has a ``vss`` port and a
deselected pixel adds only one drain junction (about 4 to 5 fF) to the line.

Kit diode used as a lumped well load
------------------------------------

A ``pw2dn`` diode with the area of 511 p-wells, added to the column as the
wells' load, pulled the line to -0.32 V at the operating point and stopped
the INL bench with a time step too small. It was removed together with the
drain-side select switch that needed it.

Co-simulation held the time step at picoseconds
-----------------------------------------------

With all 130 sequencer outputs bridged to analog nodes, the chain's time step
fell to about 1 ps and one line did not finish in an hour. An unconnected
sequencer input node made it worse. Only the selects that a bench uses are
bridged now, and every sequencer input is tied, so one line of four columns
takes about a minute.

Co-simulation lost on a reset of the simulator
----------------------------------------------

Running the chain twice in one deck (``alterparam`` and ``reset``, for high
and low gain) restarted the co-simulated sequencer with no ports, and the
second pass had no selects. The chain bench reads four columns in one line
instead, two at each gain.

Output switches overlapping at the hand-over
--------------------------------------------

The chain read each column with an offset of about 5 mV toward the next
column's levels, which put the ratio of two columns 3.7 to 4.7 % off against
the specification's 3 %. The sequencer raises the next column's output
select on the clock edge that drops the live one, and the driver's rising
edge was faster than its falling edge, so the next output switch was at
88 % of its gate swing at the live sample instant. ``seldrv`` now delays the
rising edges of ``osel`` and ``pre`` by 2 to 4 ns, and the falling edge still
comes straight from the sequencer. The settling bench gained a following
column that takes the bus at the sample instant, so the overlap shows there
too (34.6 mV before the fix, 0.62 mV after it, at tt). The chain's ratio
error is now 0.02 to 0.54 %.

Hold capacitor switches without an n-well tie
---------------------------------------------

The hold block had no ``vdd`` port, so its sampling switches could not be
transmission gates without forward-biasing a pfet's well. ``dsh`` now has a
``vdd`` port and transmission-gate sampling switches.

Soft anti-eclipse clamp
-----------------------

A long nfet diode from the reset plate held a 0.7 V column at 0.63 to
0.67 V, above the intended 0.5 V, and leaked at normal levels. The clamp is
now a small comparator, enabled by ``shr`` and biased from ``vbp``, that
sinks current once the reset plate rises more than about 0.2 V above
``vcm`` (0.39 to 0.50 V over the corners).

Clamp tied off switching on leakage
-----------------------------------

The settling, offset and range benches tie the clamp pin to ``vdd`` to switch
the clamp off, because their reset branch must hold levels up to 0.7 V. With
its tail cut, the comparator still switched on picoamperes of leakage, and at
ff, 1.89 V and -20 C it lifted the sink's gate to 0.63 to 0.66 V against a
weak pull-down gated by ``vcm`` (0.2 V there). The sink then pulled the reset
plate 134 mV low. ``dsh`` now senses the pin's level, and a pin at ``vdd``
holds the sink gate at ``vss`` through a pull-down that the sense drives. The
off-state error is within 1.3 uV at all eight corners of the records, and the
working threshold moved by at most 0.16 mV.

Buffer noise over budget
------------------------

The first buffer pair gave 255 to 301 uV of differential output noise
(130 uV budget), and the channel's total reached 462 uV at ff_hot against
the specification's 450 uV. The noise was white, from the nfet mirror loads
and the tenfold copy into the pull-up control. Longer loads (8/4 um), a
60 uA tail and a 2.45 pF Miller capacitor brought the pair to about 197 uV
and the total to 398 uV at ff_hot. The pair is still above its own budget.

Inverting input driven below ground at output-select
----------------------------------------------------

At ss_cold the first buffer pair let ``inr`` and ``ins`` fall to -0.44 to
-0.55 V when the bus was connected, where the ``vcm`` switch's junction
conducts. The reworked pair (larger tail and Miller capacitor) keeps them at
-0.19 V or above between wake and the sample instant at the four corners of
CI, and at -0.234 V or above at the crossing corners (lowest at ff and
-20 C with 1.89 V).

Tiny figures refused as unit slips
----------------------------------

``off_ua`` (0.0003) and ``shift_mv`` (0.003) were refused as figures that
seem to lack their unit's prefix. Both benches list them as printed as they
are.

Overloaded pixel reading below full scale
-----------------------------------------

This one is open. In the overload run (``doc/records.rst``) a pixel at 10 to
1000 times full scale never reads dark, but its output is not monotonic at
five of eight corners. At ss and 85 C with low passives, every overloaded
level reads up to 65 mV below the full-scale output. The reset sample is
taken 3 us after the reset's release, so a bright pixel's reset level rises
with its current until the clamp takes over (0.39 to 0.50 V), while the
signal sample is already saturated. The output can only stay monotonic if
the clamp trips within about 20 mV above the highest reset level that a
pixel inside full scale reaches. The clamp follows ``vcm``, and the reset
level follows the follower's threshold, so the two do not track that
closely. A clamp referred to the column's own reset level is the likely
fix. The case stays in ``signoff/pending``.

CTIA gain below the plan's target
---------------------------------

The five-transistor CTIA reaches 46.0 to 47.2 dB of DC gain over its swing
at every corner, against the plan's 50 dB. An nfet_01v8 at 150 nA has an
intrinsic gain that levels off near 230 to 280 from L = 4 um up, and longer
inputs (L = 8 um, 48.8 dB) raised the CTIA noise term from 220 to 295 uV.
The inputs stay at L = 4 um because the linearity row has a wide margin
(0.05 % against 0.3 %), and no fix is made.

Bank lump with one resistor for 62 branches
-------------------------------------------

The kit's ``res_high_po_0p35`` ignores ``m=``, so each branch of the bank
lump (``circuits/bank.spice``) was a single 205 kohm resistor charging the
capacitors of 62 columns, with a time constant 62 times too long. The first
cut's chain therefore drew almost none of a sample closing's charge from
``vcm``. The lump now carries one ``res_high_po`` as wide as the number of
columns that it stands for, within 4 % of 205 kohm divided by that number at
tt, ss_cold and ff_hot.

Low-power vcm source too weak at the sample openings
----------------------------------------------------

The first ``vcmbuf`` had about 1.1 mS of loop transconductance, about
900 ohm closed-loop, and the bank's ``vcm`` moved 556 uV between the two
sample openings at ss_hot. At each opening 0.1 to 0.3 uA still flows, the
tail of the signal closing and the part of a bright row's ramp that the
reset branch has not yet tracked. A gain of about 20 ahead of the class-AB
output, from resistive common-mode loads, and a wider tail bring it to about
160 ohm at 1 kHz.

vcm source ringing with no bank on it
-------------------------------------

With only device capacitance on ``vcm``, the loop reached 277 MHz of
unity-gain frequency and -68 degrees of phase margin. About 240 pF of
accumulation-mode pfets inside ``vcmbuf`` compensate the loop whatever hangs
on ``vcm``, and that case keeps 58 degrees or more. The class-AB output's gm
rises about threefold at 150 uA, so the ``vcm_loop`` bench sweeps the load
current, and its worst case is at ss_cold, sinking 150 uA, with only the
reference capacitors on ``vcm``.

vcm source's flicker noise in the samples
-----------------------------------------

The ``vcm`` source's noise is sampled at both openings and so reaches the
difference. With short 3.75/0.5 nfet loads its flicker gave 158 uV and a
434 uV total at ff_hot. Loads of 6/2 bring it to 94 uV and the total to
415 uV.

vcm reference twice its current
-------------------------------

A 0.42 um wide pfet copy of the 4/1 ``vbp`` diode carries about twice its
W/L share, so the reference meant for 1 uA drew 2 uA and sat at 0.54 V. It
is now 0.42/2 into 270 kohm, about 1 uA and 0.25 V at tt.

Floating output dragged at gate-off
-----------------------------------

With the Miller path opened and the tails parked on ``vss``, the falling
tail node took the input devices' gate charge out of the floating output
and both plates, and ``ins`` reached -0.44 V at tt. A small capacitor on
each input, driven by a NAND of ``pre`` and the tail node, now returns that
charge. Driven from the inverted ``pre`` alone, it fell about 20 ns before
the tail rose at wake and sent ``ins`` to -0.35 V, so the NAND falls only
once the tail node is up.

Settling lost to the Miller switch at ss
----------------------------------------

A narrow nfet in the Miller path added several kohm to the nulling resistor
at ss, because the first-stage output sits near 0.8 V, and settling reached
6.85 mV at ss_cold. Returning the gate charge on the inputs rather than on
the output kept the inputs at ``vcm`` instead of 85 mV above it, which gave
the tail its headroom back at 1.71 V. With a wide switch and a shorter
nulling resistor, settling is back to 0.85 mV at ss_cold.

Miller switch conducting from a floating plate
----------------------------------------------

While the pair is off, the Miller capacitor floats with the output and
follows the next sample. A low-Vt nfet switch leaked through it into the
sampling plate (ratio error 1.49 % at tt), and a regular nfet turned on
whenever the floating side fell below ground after a high level, so the
sample settled with a 2.4 us tail (ratio error 8.4 % at ss_cold, INL 0.80 %
at tt). The switch is now a set of low-Vt pfets, whose junctions sit in the
n-well.

Miller path opened after the pull-down
--------------------------------------

Driven from ``pre_b``, the pfet Miller switch slowed ``pre_b`` enough that
the path opened after the first-stage pull-down, and the lowest plate was
-0.22 V at ff_hot. A fast local inverter of ``pre`` (``millgate``) now opens
the path, and a slower one (``park``) releases the pull-down, so the lowest
plate is +0.03 V at ff_hot.

Reference undefined at the operating point
------------------------------------------

With the pair awake at DC, gmin pulled each buffer's floating reference to
about 4 mV, and the stability bench read a loop of 60 dB and 1.9 MHz. The
AC benches hold each reference at ``vcm`` through a very large inductor.

Noise after the Miller capacitor left the sampling plate
--------------------------------------------------------

Once the Miller capacitor no longer loads the left plate while sampling,
the sampling time constant fell to about 0.55 us, and the noise estimate
rose to 471 uV at ff_hot. The sampling resistors were lengthened from 205 to
510 um, which restores tau to 0.81 us at ff_hot and 0.96 us at tt.

MIM units wider than the generator's outline
--------------------------------------------

The kit's MIM generator puts the bottom-plate contact beside the unit, so a
14 um unit is drawn 15.86 um wide, more than the pitch. The layout script
flattens each unit and cuts that strip off, joins the bottom plates in
metal3 and takes the top plates through metal4 to a landing 1.34 um from
any MIM.

Output-select line too heavy in the first drawing
-------------------------------------------------

In the first drawing ``osel`` carried 73 fF of wire and 28 fF to ``osel_b``,
and the settling script refused the ss_cold run because output-select
lasted 93.6 ns against 105 ns of wake. The output switches now sit next to
the bias, and ``osel`` carries 26 fF. ``pbias`` also coupled 23 fF to ``pre``
on a neighbouring track and moved settling to 2.0 mV at tt, so it now runs
beside ``vdd``.

vcm moving with the sheet resistance
------------------------------------

The first low-power reference put about 1 uA from a ``vbp`` copy into one
270 kohm poly resistor, so ``vcm`` followed the sheet resistance, from
0.176 V at ss, 85 C with low passives to 0.328 V at ff, -20 C with high
passives, and at the latter the ``vcm`` source's quiescent current rose to
26.2 uA, above its 25 uA budget. The reference is now a divider of two poly
resistors from the supply, which holds ``vcm`` between 0.237 and 0.263 V at
every corner and crossing.

vcm loop short of margin at a crossing
--------------------------------------

At ff, -20 C with high passives, the ``vcm`` loop had 54.4 degrees of phase
margin sinking 150 uA with only the reference capacitors on ``vcm``. Its
decoupling went from about 240 to 340 pF of accumulation-mode pfets, which
gives 57.0 degrees there and 61.9 degrees or more at the four corners of
the limits.

Top of the range lost at ff with a pfet Miller switch
-----------------------------------------------------

With the Miller path switched by low-Vt pfets alone, the linearity bench gave
an INL of 2.1 % at ff_hot on the extracted pair (the first cut had 0.05 %),
with the top levels up to 10.6 mV low. The range run showed the same bend
above 0.69 V. A sampling resistor of 205 um made it worse (2.9 %), and the
same corner at 27 C still gave 1.4 %, so it is not leakage through the longer
sampling resistor. With the switch held closed the INL was 0.03 %, which
points at the switch: at ff the first-stage output sits low, so the pfets
have little overdrive and let go of the Miller capacitor while the output
rises. An nfet of w = 2 um on ``pre`` beside the pfets brings the INL back to
0.04 % at ff_hot and ss_hot on the schematic. An nfet of 1 um left 1.3 % at
ss_hot.

Settling at ss after the Miller switch change
---------------------------------------------

With the nfet beside the Miller pfets, settling at ss_hot went from 1.24 to
2.32 mV on the schematic (4 um: 2.38 mV, 1 um: 2.11 mV), and the extracted
pair gave 3.87 mV at ss_hot and 3.13 mV at ss_cold. A longer nulling resistor
(l = 1.0) made it worse, 2.38 mV at ss_hot and 3.05 mV at ss_cold on the
schematic. The cause was not the switch itself. The rising line overshot by
about 39 mV after the hand-over and then decayed with a single 17 ns time
constant, while the two inputs still differed by about 20 mV: the loop was
linear and slow. At ss and 85 C the input pfets have a threshold near 0.96 V,
so the 60 uA tail gave them only about 0.28 mS against the 2.48 pF Miller
capacitor. The nfet only moved the size of the overshoot.

A 90 uA tail settled the extracted pair within 1.33 mV at every corner
(commit ``03a9de6``), but it raised the active current at typical from 0.41
to 0.55 mA on the schematic, and two awake pairs at that current break the
line power budget of the plan. A 120 uA tail, shorter mirror loads and a
control branch at half current were also tried on the schematic at ss_hot
(0.55, 0.83 and 1.74 mV; the last lost the pull-up at ss_cold, 5.1 mV).

The design now keeps the 60 uA tail and takes gm from the input pair's
shape: 60/0.5 in place of 40/1, with the Miller capacitor at 2.15 pF (three
13.5 x 26 um units). On the schematic at ss_hot, 40/0.5 gave 1.39 mV, 60/0.5
1.23 mV, and 60/0.5 with the smaller capacitor 0.72 mV. With the extracted
pair of commit ``339c5e4`` settling is 0.46 mV at tt, 1.31 mV at ss_hot,
1.53 mV at ss_cold and 0.52 mV at ff_hot (signoff sim of the settling bench
of ``signoff/colbuf.toml``). Noise, offset, linearity, stability and power
at the corners of their rows are in the README's results.

Input gates shorted to the dummies at l = 0.5
---------------------------------------------

When the input pair went to l = 0.5, LVS of the drawn pair merged each input
with its tail node. The metal1 pads over the gate contacts kept their 0.96 um
width, which at the shorter finger pitch of 0.79 um joined each device's gate
pad to the pad of the dummy beside it, and the dummies sit on the common
source. The pads now take the finger pitch less the metal1 spacing, and LVS
and DRC pass.

Planted logic fault not counted
-------------------------------

The first CI run with the logic bench (commit ``611a608``) ended in
``SIGNOFF FAIL``: under the planted sequencer slip, the reset test stopped
with an error because its scan covered three columns instead of four, so the
logic bench gave no figure and the fault could not be counted as caught. The
reset test now judges only unknown outputs and stops only when no column
takes the bus. Under the slip the logic bench then prints 12 failures and no
unknown outputs.

Miller plate carrying the previous row
--------------------------------------

The Miller capacitor's floating plate kept the first stage's level from the
last gate-off, so each wake began from the previous row's output. With the
rows bench (one column read in four rows, 107.4 us apart) on the schematic
of commit ``8c24d11`` at tt, the signal input dipped to -0.456 V at the wake
of a bright read after a dark row. A switch (``xmshr``, ``xmshs``, gated by
``park``) now ties the plate to the output while the pair is off, so the
capacitor holds no charge from one read to the next and still floats with
the sample. The reference switches also open on their own ``track`` line
from ``seldrv``, a few ns before the tail turns on. An nfet alone serves as
the tie: the complementary pfet changed no figure at any corner.

Signal sample starting from the previous row's signal
-----------------------------------------------------

With the Miller plate tied, the rows bench still found 1.26 mV (ss_cold) and
1.74 mV (ss_hot) between a bright read after a bright row and after a dark
row on the schematic. The signal plate started its 8 us window from the
previous row's signal, and at the high resistor and capacitor corners the
sampling time constant (about 1.4 us) leaves e^-5.7 of a 0.5 V step. The
signal branch now samples through the CTIA reset as well, so each row's
signal sample starts from its own reset level. The residual is then a gain
error of the row itself, and the memory fell to 0.02 mV or less at the four
corners on the schematic. The signal branch first opened with the reset
branch, 3 us after the release. In those 3 us the column already ramps, and
the 64 signal branches doubled the bank's load on ``vcm`` at the reset
opening: the ``vcm`` difference between the openings rose from 69 to 158 uV
(ss_hot), against the row's 100 uV. The signal branch now opens at the
release, before the ramp, and the difference is 69 uV again.

Output stage without a pull-up at the wake
------------------------------------------

With the Miller plate tied to the output, the signal input of a bright read
still fell to -0.28 V at ss_cold on the schematic. Joining the pulled-down
first-stage output to the Miller plate lowered the output by about 0.16 V,
and when the tail came up the first stage drove ``xs`` down with no pull-up
to oppose it: the pull-up control (``ys``) is fed from the diode side of the
first stage and came on about 15 ns after the tail. Through the Miller
capacitor the output and the held input followed ``xs`` down. A copy of the
wake branch (``xmer``, ``xmes``, 30 uA) now holds the pull-up control at its
quiescent level from the wake until the tail node is up, and the lowest input
at the wake is above -0.07 V at the four corners on the schematic.

Slower output-select edge tried against the bus dip
---------------------------------------------------

With a bus line 0.5 V below the held output, closing the output switch pulls
the output and the inverting input down before the pull-up can answer
(-0.20 V at ss_cold on the schematic). A weaker driver that turned the
output switches on over several ns lifted that to -0.16 V on the schematic,
but on the extracted pair the extra wiring on ``osel`` stretched the edge,
and the settling script refused the run: the wake measured 112 ns against a
half-clock of 85 ns. The select driver keeps its first output-select drive.
On the extracted pair the dip is -0.15 V or above (rows bench at the four
corners, commit ``e6c7550``).

Rows bench read its neighbour before the signal opening
-------------------------------------------------------

The first rows bench let the neighbour column drive the bus for a
microsecond before the live read, to stand for the 639 reads between two
reads of one column, but it started that read 0.7 us before the signal
opening. The neighbour's pair woke with its signal branch still sampling,
and its output ran down to 0.02 V. The reads now start 1.5 us after the
signal opening.

Bus line coupled into the held input
------------------------------------

On the extracted pair the rows bench found 1.3 to 1.6 mV of row memory,
though the schematic gave 0.02 mV. The inputs' metal1 tracks ran next to
the bus line's track (4.9 fF from ``buss`` to ``ins``), so the bus level at
the signal opening, which was the last read of the previous line, was
sampled into the signal input. The input tracks now share the ``pre_b``
column with nothing beside them, and ``pre`` runs alongside them as a quiet
neighbour. The row memory fell to 0.26 mV at the worst corner (ff_hot).

Counter-charge swinging from the supply
---------------------------------------

With ``vcm``'s reference held through the row, a 10 mV supply step between
the two sample openings still moved the row's difference by 0.53 to 0.75 mV
(supply step bench, the four corners). The counter-charge NAND pulled its
node to ``vdd`` while the pair was off, so each held input carried the
counter capacitor's share (about 0.05) of the supply at its own opening. The
NAND now pulls up from a rail of its own (``vcntr``, ``vcnts``) that follows
``vdd`` through the reset (``shr_b`` low) and while the pair is awake
(``park`` low), and is held on a 0.4 pF MOS capacitor between. The first
version used 2/0.15 pfet switches, whose leakage at ff_hot carried the step
onto the held rail within the integration (0.43 mV). At 2/1 the step moves
the difference by 0.06 mV or less at the four corners on the extracted pair.

Held reference moving with the supply
-------------------------------------

Holding ``vcm``'s reference on a capacitor did not stop it at first: the
``vcmbuf`` input pair had its bodies on ``vdd``, so a supply step moved its
threshold, and the tail node coupled that onto the held gate (49 uV for
10 mV). The input pair's bodies are now on the tail.

Follower drain passing the supply step
--------------------------------------

A 10 mV supply step moved the column line by 70 to 98 uV through the pixel
follower's drain, and a longer follower barely helped (40 uV at l = 4). A
low-Vt cascode on the follower's drain, with its gate on the input, brings
it to 3 to 6 uV.

Narrow bias diode breaking the mirror densities
-----------------------------------------------

To cut the bias current, the ``vbp`` diode was first narrowed to w = 1 at
2.5 uA, but a 4/1 copy then carried 6.5 uA instead of 10 uA, and the CTIA
branch ran 28 % high. Stacks of 4/1 devices now set the densities and track
the single device within 0.5 %.

Held reference at 0 V in static benches
---------------------------------------

With its refresh line low at the operating point, the held reference and
``vcm`` came out near 0 V in the benches that run no CTIA reset. The noise,
pixel and model noise benches tie ``refresh`` to ``vdd``.

Smaller ``vcm`` sink
--------------------

A 2.5 um sink in the leaner ``vcmbuf`` could not hold the 150 uA case of the
``vcm`` loop bench at ss_hot, which then found no crossover. It is 3.2 um.

Sequencer clock enable that saw only a rise
-------------------------------------------

The first clock-gate enable, ``line_start && !line_start_last``, never
clocked a fall of ``line_start`` that came while the clock was stopped, so
the next rise was lost (10 failures in the logic bench). Any change of
``line_start`` now turns the clock on.

Settling margin lost with the repairs
-------------------------------------

With the Miller plate tie, the early pull-up, the held counter-charge rail and
the redrawn strip, the extracted pair settled within 1.95 mV at ss_cold
(commit ``e6c7550``, against 1.53 mV before), and the error was an overshoot
of the rising line. Taking the early pull-up out changed nothing (2.07 mV),
and halving it neither (1.96 mV). The hold on the rising edge of ``osel``
had been set at 2 to 4 ns. Its pull-down at l = 2 instead of 4 gives the bus
about 2 ns more, and the settling error is 1.56 mV at ss_cold and 1.31 mV at
ss_hot on the extracted pair. The following column in the settling bench,
which would show any overlap of the two output switches, and the glitch
bench stay as they were.
