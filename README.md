# ascolgate

ascolgate is a time-selected column readout channel for a SWIR InGaAs
focal-plane readout IC on SKY130, with 1.8 V devices only. A CTIA pixel
integrates the detector current, a source follower drives the column line,
and a double sample-and-hold at the foot of the column keeps the reset and
signal levels. A pseudo-differential buffer pair then drives both levels
onto a two-line bus. The pair draws current only during its own two
half-clocks of the 5 MHz column clock: pre-select wakes it one half-clock
before output-select, it settles with its output switches open, and it
drives the bus during output-select. The rest of the time it is off, so the
column power follows the number of columns being read, not the number of
columns.

```
 detector        pixel (one live, 511 lumped)            column
 50 fF, 1 pA   +-------------------------------+   +----------------------------------------------+
 Iph --------->| ctia --> pixsf --> row select |-->| col line --- colsrc (2 uA sink)              |
               +-------------------------------+   |    |                                         |
                                                   |    +--R--TG--+ outr --[ buf R ]--osel--> busr (5 pF)
                                                   |    |         Cr      inr = vcm switch       |
                                                   |    +--R--TG--+ outs --[ buf S ]--osel--> buss (5 pF)
                                                   |              Cs      ins = vcm switch       |
                                                   +----------------------------------------------+
   seqr (64 columns) --> pre_sel[k], out_sel[k] --> seldrv --> pre, osel        bias, vcmbuf <-- iref
```

Each hold capacitor closes around its own op-amp when the pair wakes, so the
inverting input stays at `vcm` (0.25 V) whatever the signal, and the output
returns to the sampled column level with unity gain. The non-inverting input
sits on a reference capacitor of its own, sampled from `vcm` while the pair is
off, so the scan never disturbs the bank's `vcm`. That comes from `vcmbuf`, a
class-AB buffer of about 20 uA that supplies the sample closings of all 64
columns of a bank.

Three repairs keep the pair from carrying one row into the next and keep the
supply out of the row's difference. While the pair is off, its Miller
capacitor's floating plate is tied to the output, so the capacitor holds no
charge from one read to the next; its references open on a `track` line from
`seldrv` before the tail turns on; and a copy of the wake branch holds the
pull-up control until the tail is up. The signal branch samples through the
CTIA reset as well, so each row's signal sample starts from that row's reset
level. `vcm`'s reference is held from the CTIA release through the row, and
the pair's counter-charge swings from a rail that is held the same way. Each
bank's sequencer runs on the kit's clock gate and is clocked only for its
own scan.

## Results

Figures from `.ci/run` on a fresh clone of commit `1f2b05b` with an empty
HOME and a read-only copy of the shared documents beside it, on 2026-12-22
(the same run of commit `7595e5d`, which adds only these documents, of
commit `e092cb6`, whose sign-off target also removes the status files of an
earlier run, and of commit `273383b`, whose flow and model scripts share one
reader of the logic power file, gave the same 91 values in 20, 19 and
21 minutes): exit 0 in 23 minutes on 8 cores, with `SIGNOFF PASS` for both
`signoff/ascolgate.toml` (29 of 29 rows, 5 of 5 planted faults caught) and
`signoff/colbuf.toml` (DRC, LVS, extraction, settling on the extracted pair,
and the layout fault caught). `colbuf` was simulated from its extracted
layout (Magic, capacitance only) wherever a bench places it, and every other
block from its schematic, with junction areas and estimated wire loads. The
worst corner is named. The full table, with each row's source, is in the
datasheet (`doc/datasheet.rst`, made from that run). Later commits change
only documents, comments, the wording of `signoff/pending` and of one row's
description, that status cleanup, and one shared reader of the committed
logic power file for the flow and model scripts. The same run of commit
`2bfa04b`, which narrows the settling and row-memory descriptions, on
2026-12-23 exited 0 in 21 minutes with `SIGNOFF PASS` for both
configurations, and the datasheet script, given its results and the name of
the run of `1f2b05b`, wrote the committed datasheet unchanged, so every
row's worst figure is the same. A row marked "thin" has less than 20 %
margin on its limit.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| Settling, 0.5 V steps into 5 pF after a 100 ns wake | at most 2 mV | 1.56 mV (ss_hot 1.31, ff_hot 1.02, tt 0.57) | ss_cold | met on nominal devices, read at the fall of `osel`; with mismatch, read at the clock edge, fails at ss_cold |
| Hand-over glitch | at most 2 mV | 0.0080 mV | tt | met |
| Noise, differential, high gain (estimate from .noise and kTC) | at most 450 uV | 406 uV | ff_hot | met, thin |
| Linearity, INL of 16 levels at each gain | at most 0.3 % | 0.068 % | ss_hot | met |
| Phase margin of each buffer, 1 to 10 pF | at least 55 deg | 69.8 deg | ff_hot, 10 pF | met |
| Offset, column to column, sigma of 30 samples | at most 4 mV | 2.93 mV | tt | met |
| Pair current, active | at most 0.8 mA | 0.346 mA | tt | met |
| Pair current, gated off | at most 1 uA | 0.0005 uA | tt | met |
| Whole channel, gain at typical (both gains) | at most 10 % | 2.84 % | tt | met |
| Whole channel, ratio of two columns over the hand-over | at most 3 % | 0.58 % | ss_hot | met |
| CTIA phase margin in reset | at least 55 deg | 59.3 deg | ff_hot | met, thin |
| `vcm` source phase margin, 64-column load | at least 55 deg | 61.7 deg | ss_cold | met, thin |
| Model against transistors, settled differential output | at most 3 mV | 1.22 mV | tt | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | met |
| Sequencer flow: route and antenna violations | 0, 0 | 0, 0 | OpenROAD | met |
| Sequencer flow: setup and hold slack, slow and fast, 5 % derate | at least 0 ns | setup 71.8 and 77.8 ns, hold 0.60 and 0.21 ns | slow, fast | met |
| Bias and `vcm` source current (own row) | at most 50 uA | 33.5 uA | ff_hot | met |
| `vcm` difference between the sample openings (own row) | at most 100 uV | 68.6 uV | ss_hot | met |
| Lowest hold plate after gate-off (own row) | at least -0.2 V | 0.040 V | ss_cold | met |
| Line power, every term, logic included, from the model (own row) | at most 4.5 mW | 3.91 mW (656 pJ a column read) | tt | met, thin |
| Window fixed-pattern noise, 64 columns, from the model (own row) | at most 4 mV | 2.96 mV | tt | met |
| Row memory, a bright read after a dark row against a bright read after a bright row, for a column that follows another read of the same line on the bus (own row) | at most 0.5 mV | 0.259 mV | ff_hot | met. The first column of a window takes the bus from the previous line's last read and misses 0.5 mV at ss_cold. |
| Lowest op-amp input from wake to sample, four rows of scanning (own row) | at least -0.2 V | -0.143 V | ss_cold | met |
| Change of a row's difference for a 10 mV supply step between the openings (own row) | at most 0.1 mV | 0.061 mV | ss_hot | met |
| Settling at a 10 MHz column clock (stretch) | at most 2 mV | 49.8 mV | ss_cold | missed, gates nothing |
| Noise at most 300 uV (stretch) | at most 300 uV | 406 uV | ff_hot | missed, gates nothing |

The energy of a column read at typical, from the same run's model bench:

| Term | Energy a read | Line power |
|---|---|---|
| column sources, 640 on the whole line | 383.6 pJ | 2.286 mW |
| bias and `vcm`, ten banks | 90.3 pJ | 0.538 mW |
| clamps while `shr` is closed | 42.1 pJ | 0.251 mW |
| each pair for its two half-clocks | 124.5 pJ | 0.742 mW |
| gated pairs' leakage | 0.1 pJ | 0.001 mW |
| logic, ten sequencers clocked in their own scan | 15.2 pJ | 0.091 mW |
| line, every term | 655.8 pJ | 3.908 mW |

A line is the row's sampling and integration as the chain bench times them
(43.4 us to the first output-select) and the scan of 640 columns at 100 ns
each, 107.4 us in all, lines back to back. The logic term takes the flow's
power of one sequencer with the scan's own activity at the typical library:
0.139 mW through its 6.8 us scan and 0.26 uW with its clock stopped. The
pixel CTIAs of a 640-pixel row draw 0.37 mW more, which the line leaves out.

Three rows were to get about twice their margin. The bias and `vcm` source
went from 48.1 to 33.5 uA (ff_hot) and the `vcm` difference from 95.9 to
68.6 uV (ss_hot), about 1.5 times margin each: at this loop's output
impedance, halving the `vcm` difference again takes about twice the current
or four times the decoupling, so the two cannot both be doubled. The line
power went from 4.48 to 3.91 mW, of which the column sources alone, on for
the whole line in this mode, take 2.29 mW; twice the margin needs the
sources gated to the row's sampling, which is not built yet.

The drawn pair is one strip 15.00 um wide and 525.2 um tall (7878 um2),
with every capacitor as a 13.5 um wide MIM unit over the devices
(`doc/colbuf_layout.png`, drawn by `make layout-png`). DRC (the kit's KLayout
deck and Magic's full rules) and LVS pass, the extraction gives 1464 fF of
wiring capacitance, and the planted layout slip is caught by LVS.

## Using it

You need the machine's tools: ngspice 45 with XSPICE and d_cosim, Icarus
Verilog, Tcl 8.6, GNU make, Magic, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under
`$PDK_ROOT`, gnuplot for the plots only, and
`signoff`, the sign-off command that judges every row of the specification.
Every Icarus build of the sequencer reads the kit's own model of its clock
gate (`sky130_fd_sc_hd__dlclkp_1`) from `$PDK_ROOT`, so `make build` needs it
too.
The project writes no checks of its own for what `signoff` judges. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make chain` | one line of the whole channel at typical: four columns over the bus hand-over, with the sequencer co-simulated |
| `make test` | the sequencer test, the known-answer tests of the measurement scripts, the co-simulation smoke test, then `signoff run` on every configuration in `signoff/`, side by side, each printing its output when it ends |
| `make corners` | the chain at every corner |
| `make mc` | the offset bench with 30 fixed-seed mismatch samples at tt, ss_cold and ff_hot, and the chain with 10 at typical (records, see `doc/records.rst`) |
| `make range`, `make wake`, `make wake-time` | buffer records outside CI, see `doc/buffer_runs.rst` |
| `make overload`, `make crossings`, `make pixel-dc`, `make offset-200` | records outside CI, see `doc/records.rst` |
| `make layout` | draws the buffer pair in Magic (`layout/colbuf.tcl`) into `build/layout/` |
| `make drc`, `make lvs` | `signoff run signoff/colbuf.toml` with its DRC or LVS check alone |
| `make pex` | extracts the drawn pair and runs the settling bench on it at tt and ss_hot |
| `make layout-png` | redraws `doc/colbuf_layout.png` with KLayout |
| `make build` | compiles the sequencer for d_cosim and the channel model's testbench |
| `make model` | the model bench at typical: block runs measure the model's parameters, the model runs in Icarus against a transistor reference, and prints the agreement, each term of the energy a read, the line power and the window fixed-pattern noise |
| `make model-inl256`, `make model-line640` | records with the model: a 256-level linearity sweep and a 640-column line (see `doc/records.rst`) |
| `make datasheet RUN="..."`, `make plots` | write `doc/datasheet.rst` and its plots from the last full `make signoff`, naming that run |
| `make seqr-test`, `make seqr-reset` | the sequencer test, and its reset test, which counts unknown outputs from time 0 through a scan |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130_fd_sc_hd at 10 MHz, slow and fast corners, in `build/flow/` (about 3.5 minutes on 2 cores); then a gate-level run of the final netlist for one bank's scan and for a stopped bank, and the power of each at the typical library with that activity. It writes `build/flow/logic_power.txt`, which must agree within 2 % with the committed `model/logic_power.txt` that the model reads, or the flow bench fails |

`make test` is the test command that CI runs (`.ci/run`). Note that `signoff sim` judges a row at every corner that you ask for, so `make corners` prints the typical-only gain row as missed at the other corners, where the specification does not bind it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (`ctia`, `pixsf`, `colsrc`, `dsh`, `colbuf`, `seldrv`, `bias`, `vcmbuf`), and the levels above (`pixel`, `column`, `bus`, `bank`), which benches include |
| `layout/` | the Magic script that draws `colbuf` and the KLayout script for its picture |
| `benches/` | plain ngspice decks, one a bench |
| `rtl/` | the sequencer `seqr` with its clock gate, and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model of the channel and a 64-column bank, its testbenches, the block decks of the model bench, and `logic_power.txt`, the sequencer's power written by `make flow` |
| `flow/` | the OpenROAD flow's configuration and constraints for `seqr`, and the gate-level testbench and power script of its power step |
| `scripts/` | the settling, glitch and INL measurements, run after their decks, the model, logic and flow benches, and the datasheet and plot generators |
| `tests/` | the sequencer test and its reset test, the scripts' known-answer tests and their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations (`ascolgate.toml` of kind models, `colbuf.toml` of kind analog for the drawn pair), the locked limits and the pending list |
| `doc/` | datasheet (generated), design review, design failures, buffer runs, records outside CI |

## Open items

Everything that is not met or not built yet is in `signoff/pending`, which
`make test` prints before it runs `signoff`. Outside the rows, the overload
run misses the review's rule at seven of eight corners: no overloaded pixel
reads dark, but the output is not monotonic from 1 to 1000 times full scale,
and at ss and 85 C with low passives the overloaded levels read below the 1x
output. The column source is not saturated down to the plan's 0.06 V. The
10 MHz settling and 300 uV noise stretch rows are missed.
