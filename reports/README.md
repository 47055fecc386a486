# Reports

What is here is written by EVAS's commands; nothing is edited by hand. Every file that a
step of `make test` writes (the worked examples' table `spec_table.csv/.md`, the blocks'
datasheets, plots and pairs, `faults.md`, the CI sizings `lp_500k/` and `video_half/`) is
held by the step `reports held` (`evas figures --reports`, issue 42): the committed file
must read as the run wrote it, so a change that moves a figure commits the reports its run
wrote.

The files below are written by commands that CI does not run. Each is committed as it was
written at the commit named, by the command named; `reports held` fails on a committed
report that the run did not write and this list does not name, and on a name here that the
run did write. Run the command to write them again for the code you have.

| file | command | commit |
|---|---|---|
| `reports/biquad_1mhz/biquad.spice` | `evas size specs/biquad_1mhz.yaml --no-refine` | 7a7d113 |
| `reports/biquad_1mhz/sizing.md` | `evas size specs/biquad_1mhz.yaml --no-refine` | a866ad8 |
| `reports/biquad_1mhz/sizing.yaml` | `evas size specs/biquad_1mhz.yaml --no-refine` | a866ad8 |
| `reports/bw4_1mhz/cascade.spice` | `evas size specs/examples/bw4_1mhz.yaml --no-refine` | 7a7d113 |
| `reports/bw4_1mhz/datasheet.md` | `evas size specs/examples/bw4_1mhz.yaml --no-refine` | 7a7d113 |
| `reports/bw4_1mhz/response.png` | `evas size specs/examples/bw4_1mhz.yaml --no-refine` | 7a7d113 |
| `reports/bw4_1mhz/sizing.md` | `evas size specs/examples/bw4_1mhz.yaml --no-refine` | 7a7d113 |
| `reports/bw4_1mhz/sizing.yaml` | `evas size specs/examples/bw4_1mhz.yaml --no-refine` | 7a7d113 |
| `reports/bw4_1mhz/spec_table.csv` | `evas size specs/examples/bw4_1mhz.yaml --no-refine` | 7a7d113 |
| `reports/bw4_1mhz/spec_table.md` | `evas size specs/examples/bw4_1mhz.yaml --no-refine` | 7a7d113 |
| `reports/bp4_stagger/cascade.spice` | `evas size specs/examples/bp4_stagger.yaml --no-refine` | 7a7d113 |
| `reports/bp4_stagger/datasheet.md` | `evas size specs/examples/bp4_stagger.yaml --no-refine` | 7a7d113 |
| `reports/bp4_stagger/response.png` | `evas size specs/examples/bp4_stagger.yaml --no-refine` | 7a7d113 |
| `reports/bp4_stagger/sizing.md` | `evas size specs/examples/bp4_stagger.yaml --no-refine` | 7a7d113 |
| `reports/bp4_stagger/sizing.yaml` | `evas size specs/examples/bp4_stagger.yaml --no-refine` | 7a7d113 |
| `reports/bp4_stagger/spec_table.csv` | `evas size specs/examples/bp4_stagger.yaml --no-refine` | 7a7d113 |
| `reports/bp4_stagger/spec_table.md` | `evas size specs/examples/bp4_stagger.yaml --no-refine` | 7a7d113 |
| `reports/sh_10msps/datasheet.md` | `evas size specs/examples/sh_10msps.yaml --no-refine` | 922ba34 |
| `reports/sh_10msps/sh.spice` | `evas size specs/examples/sh_10msps.yaml --no-refine` | 922ba34 |
| `reports/sh_10msps/sizing.md` | `evas size specs/examples/sh_10msps.yaml --no-refine` | 922ba34 |
| `reports/sh_10msps/sizing.yaml` | `evas size specs/examples/sh_10msps.yaml --no-refine` | 922ba34 |
| `reports/sh_10msps/spec_table.csv` | `evas size specs/examples/sh_10msps.yaml --no-refine` | 922ba34 |
| `reports/sh_10msps/spec_table.md` | `evas size specs/examples/sh_10msps.yaml --no-refine` | 922ba34 |
| `reports/sh_10msps/spectrum.png` | `evas size specs/examples/sh_10msps.yaml --no-refine` | 922ba34 |
| `reports/video4/thd.png` | `make corners BLOCK=video4` (the full form draws the THD curve; CI's short form measures its one point and leaves the curve) | 77d454c |
| `reports/video4/thd_curve.csv` | `make corners BLOCK=video4` (the full form draws the THD curve; CI's short form measures its one point and leaves the curve) | 77d454c |
