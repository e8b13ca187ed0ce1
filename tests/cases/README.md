# Known-answer inputs

Every file in these folders is written by `make_cases.tcl` (run `make cases` or `tclsh tests/cases/make_cases.tcl` from the project root), and `tests/run_scripts.tcl` holds the answers that each folder must give. Rerun the generator after you change it, and commit its output with it.

`logic_params.txt` is the exception. It holds plausible block values for the logic bench in the format that the model reads, written by hand and not taken from a block run, so the logic bench does not depend on the model bench.
