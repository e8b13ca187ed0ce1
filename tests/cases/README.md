# Known-answer inputs

`tests/run_scripts.tcl` (`make script-test`) runs each measurement script on the folders here and holds the answer that each folder must give, or the text that its refusal must contain.

## Settling, glitch and INL

Every file in the `settle_*`, `glitch_*` and `inl_*` folders is written by `make_cases.tcl` (run `make cases` or `tclsh tests/cases/make_cases.tcl` from the project root). Rerun the generator after you change it, and commit its output with it.

`logic_params.txt` is not a case. It holds plausible block values for the logic bench in the format that the model reads, written by hand and not taken from a block run, so the logic bench does not depend on the model bench.

## Model, flow, logic, datasheet and plots

These folders are written by hand. Each holds the files that its script reads in its check mode, laid out as in a real run, so you can point the same mode at a real run folder. A refusal folder is a copy of an answer folder with one defect, or only the files that are read before the defect.

| Folders | Command | Files |
|---|---|---|
| `model_*` | `SIGNOFF_VDD=1.8 tclsh scripts/model.tcl --from FOLDER` | the logic power file (`logic_power.txt`), the deck logs (`pixel.log`, `pair.log`, `offset_1.log` to `offset_10.log`, `noise.log`, `reference.log`) and the model logs (`model_h1.log` to `model_l3.log`) |
| `flow_*` | `tclsh scripts/flow.tcl --from FOLDER` | the flow's reports in `reports/sky130hd/seqr/base`, its metrics in `logs/sky130hd/seqr/base`, and in `power` the log, VCD and power report of each window of the gate-level run (`scan_sim.log`, `scan.vcd`, `scan_power.log` and the same for `stopped`) |
| `logic_*` | `tclsh scripts/logic.tcl --from FOLDER` | `logic_tb.log` and `seqr_reset_tb.log` |
| `datasheet_*` | `tclsh scripts/datasheet.tcl --check FOLDER` | `rows.toml` (rows in the layout of the limits file), `values.csv` and `pending` |
| `plots_*` | `tclsh scripts/plots.tcl --worst FOLDER` | `values.csv` |

| Case | What it holds |
|---|---|
| `model_worst_first` | six model and transistor pairs whose largest difference (3.0 mV, model below) is at `h1`, offsets of 2, 0, 3, -1, 4, -2, 1, 1, 5 and -3 mV (sample sigma 2.582 mV), a measurement line and an earlier `hold_gain` that must not be taken, and the energy terms of the table below |
| `model_worst_last` | the same logs with the largest difference (3.5 mV, model above) at `l3` |
| `model_missing_log` | deck logs up to `offset_6.log` |
| `model_missing_figure` | `pixel.log` without `i_colsrc` |
| `model_not_number` | `tau` written with a decimal comma |
| `model_nan_offset` | `offset = nan` for seed 3 |
| `model_timestep` | a timestep-too-small line in `pair.log` |
| `model_same_offsets` | the same offset for every seed |
| `model_reference_short` | `reference.log` without `diff_l3_mv` |
| `model_short_figure` | `model_l2.log` without `window_fpn_mv` |
| `model_error_printed` | a `model: ERROR` line in `model_h3.log` |
| `model_missing_run` | no `model_l3.log` |
| `model_logic_missing` | no `logic_power.txt` |
| `model_logic_garbled` | a line `logic_scan_mw = 0.25` of three fields |
| `model_logic_not_number` | a scan time of `66OO` ns |
| `model_logic_repeated` | `logic_scan_mw` given twice |
| `model_logic_lacks_name` | no `logic_stopped_mw` |
| `model_logic_unknown_name` | `logic_idle_mw` in place of `logic_stopped_mw` |
| `model_logic_negative` | a stopped power of -0.001 mW |
| `model_logic_too_long` | a bank clocked for 160 us, longer than the line |
| `model_missing_term` | `reference.log` without `t_scan`, so the line has no length |
| `model_missing_activity` | `model_l1.log` without `awake_half_clocks` |
| `model_half_clock_apart` | a reference half-clock of 50 ns against the model's 100 ns |
| `flow_antenna_pins` | two route violations after a repair (the earlier metric is 5), more violating pins than nets, a negative hold slack at the fast corner, and the power windows of a real run (a 6800 ns scan at 0.1394 mW, 100 us stopped at 0.263 uW, VCDs in ps) |
| `flow_antenna_nets` | no route violations, more violating nets than pins, a negative setup slack at the slow corner, the slack lines in reverse order, a 6400 ns scan at 0.25 mW and 50 us stopped at 1.2 uW, VCDs in ns |
| `flow_missing_report` | no `6_corner_slack.rpt` |
| `flow_count_mismatch` | two violations in the report against a metric of 3 |
| `flow_missing_metric` | no violating-nets metric |
| `flow_metric_not_number` | a violating-pins metric cut to `3e+` |
| `flow_slack_missing` | no setup slack at the slow corner |
| `flow_slack_nan` | a hold slack of `nan` at the fast corner |
| `flow_slack_garbled` | a hold slack of `0.31.0` at the slow corner |
| `flow_power_missing_report` | no power report of the stopped window |
| `flow_power_missing_vcd` | no VCD of the scan window |
| `flow_power_garbled` | a scan total of `1.393752e-O4` |
| `flow_power_parts` | a scan total that is not the sum of its internal, switching and leakage power |
| `flow_power_swapped` | the two power reports swapped, so the stopped bank draws more than the scan |
| `flow_power_unannotated` | 12 pins of the scan window without activity from the VCD |
| `flow_power_short_vcd` | a scan VCD that ends 4200 ns before the window |
| `flow_power_run_stopped` | a stopped window whose run ended in `$fatal` before the window's end |
| `logic_counts` | 3 of 216 checks failed, 7 unknown outputs, a figure-like line that must be kept back |
| `logic_missing_log` | no `seqr_reset_tb.log` |
| `logic_no_summary` | no summary line in `logic_tb.log` |
| `logic_two_summaries` | two summary lines |
| `logic_unknown_x` | `unknown_outputs = x`, as Icarus prints an unknown count |
| `datasheet_worst_first` | the worst figure first for two max rows, two min rows (one with a `where` of two words) and a stretch row, a row with a quoted `where`, and a pending row that was not measured |
| `datasheet_worst_last` | the same rows with each worst figure last |
| `datasheet_missing_values` | no `values.csv` |
| `datasheet_unparsed_line` | a line of three fields |
| `datasheet_not_number` | a value of `1.0O` |
| `datasheet_bad_header` | a header of three columns |
| `datasheet_missing_figure` | a row with no figure that is not pending |
| `datasheet_no_limit` | a row with neither `max` nor `min` |
| `plots_worst_first` | the worst linearity and noise figures first, and a larger `noise_300uv` figure that must not be taken |
| `plots_worst_last` | each worst figure last, the noise one at a `where` of two words |
| `plots_missing_values` | the table under the wrong name |
| `plots_unparsed_line` | a line of two fields |
| `plots_not_number` | a value of `0.04l0` |
| `plots_missing_row` | no noise row |

## Energy a read in the model cases

The `logic_power.txt` of the model folders holds plausible values typed by hand (0.25 mW a bank through a scan of 6600 ns, 0.001 mW stopped), not a result of the flow. With the other inputs of `model_worst_first` (1.8 V, 2 uA column source, 45 uA bias, 1.8 uA clamp, 0.36 mA pair, 0.5 nA gated pair, shr open at 13.02 us, first output-select at 43.4 us, two half-clocks of 100 ns awake, 640 columns in 10 banks), the line lasts 43.4 + 640 x 0.1 = 107.4 us and each read must give these terms.

| Term | Arithmetic | pJ |
|---|---|---|
| `energy_sources_pj` | 2 uA x 1.8 V x 107.4 us | 386.64 |
| `energy_bias_pj` | 10 x 45 uA x 1.8 V x 107.4 us / 640 | 135.93 |
| `energy_clamps_pj` | 1.8 uA x 1.8 V x 13.02 us | 42.18 |
| `energy_pair_pj` | 0.36 mA x 1.8 V x 2 x 100 ns | 129.60 |
| `energy_gated_pj` | 0.5 nA x 1.8 V x (107.4 - 0.2) us | 0.0965 |
| `energy_logic_pj` | 10 x (0.25 mW x 6600 ns + 0.001 mW x 100800 ns) / 640 | 27.36 |
| `read_energy_pj` | the sum | 721.81 |

The line power is then 721.81 pJ x 640 / 107.4 us = 4.3013 mW (`line_power_mw`).
