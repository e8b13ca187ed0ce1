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
   seqr (64 columns) --> pre_sel[k], out_sel[k] --> seldrv --> pre, osel        bias <-- iref (bench)
```

Each hold capacitor closes around its own op-amp when the pair wakes, so the
op-amp inputs stay at `vcm` (0.25 V) whatever the signal, and the output
returns to the sampled column level with unity gain.

## Results

RESULTS

## Using it

You need the machine's tools: ngspice 45 with XSPICE and d_cosim, Icarus
Verilog, Tcl 8.6, GNU make, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the sign-off command that judges every row of the specification.
The project writes no checks of its own for what `signoff` judges. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make chain` | one line of the whole channel at typical: four columns over the bus hand-over, with the sequencer co-simulated |
| `make test` | the sequencer test, the known-answer tests of the measurement scripts, the co-simulation smoke test, then `signoff run` on every configuration in `signoff/` |
| `make corners` | the chain at every corner |
| `make mc` | the chain and the offset bench with 30 fixed-seed mismatch samples at typical |
| `make range`, `make wake`, `make wake-time` | buffer records outside CI, see `doc/buffer_runs.rst` |
| `make overload`, `make crossings`, `make pixel-dc`, `make offset-200` | records outside CI, see `doc/records.rst` |
| `make build` | compiles the sequencer for d_cosim |

`make test` is the test command that CI runs (`.ci/run`). Note that `signoff sim` judges a row at every corner that you ask for, so `make corners` prints the typical-only gain row as missed at the other corners, where the specification does not bind it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (`ctia`, `pixsf`, `colsrc`, `dsh`, `colbuf`, `seldrv`, `bias`), and the levels above (`pixel`, `column`, `bus`), which benches include |
| `benches/` | plain ngspice decks, one a bench |
| `rtl/` | the sequencer `seqr` and its d_cosim wrapper |
| `scripts/` | the settling, glitch and INL measurements, run after their decks |
| `tests/` | the sequencer test, the scripts' known-answer tests and their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, buffer runs, records outside CI |

## Open items

Everything that is not met or not built yet is in `signoff/pending`, which
`signoff run` prints. The model, the logic bench and the sequencer's flow,
the colbuf layout, the datasheet and the planted faults are not built yet.
The settling, glitch and stability rows bind on the extracted layout, so
they stay open until the colbuf layout exists even where the schematic
meets them.
