# TAVIS

TAVIS (Temperature And Voltage Inversion Scaler) characterises sky130_fd_sc_hd cells in ngspice and writes
Liberty corners for two operating modes: the kit's nominal 1.80 V supply and a near-threshold mode near
1.00 V that the shipped corners do not cover. It reads and writes Liberty through its own LALR grammar,
takes every threshold, unit, driver waveform and index grid from the shipped header, and proves every
library it writes against fresh ngspice runs.

## 1. Commands

`make build` and `make check` set up and run everything on a fresh machine. Each creates the Python
environment in `.venv` on first use. The third row, `make roundtrip`, is the first step of `make build` and
can be run alone. A flow exits 0 when signoff's last line is `SIGNOFF OPEN`, because every open item then
stands in `signoff/pending`, but only `SIGNOFF PASS` is signed off. Under the verdict each flow prints the
kit median error that signoff reported (`tavis kit-figures` on signoff's `report.json`).

| command | what it runs |
|---|---|
| `make build` | `make roundtrip`, then the release flow: extracts the eight cells' layouts, characterises them at the 50 anchors and directly at the five held-out corners, writes the kit corners tt_025C_1v80 and tt_100C_1v80, the 1.00 V corner and the held-out corners by scaling to `build/release/lib/*.lib`, checks the held-out corners against their direct runs (`tavis heldout`), times one scaled corner (`tavis scale --budget 10`), runs `signoff run signoff/tavis.toml`, and writes the error histograms (`tavis histograms`) |
| `make check` | tests, the round trip of tt_025C_1v80 and ff_n40C_1v95_ccsnoise, the subset, then the CI sample: extracts, characterises five cells afresh at the mode corners, at the 24 anchors and directly at tt_000C_1v65, writes `build/ci/lib/*.lib` with tt_000C_1v65 scaled, checks it against its direct run, times one scaled corner, runs `signoff run signoff/ci.toml`, and writes the histograms |
| `make roundtrip` | reads, writes and compares all 18 shipped corners (`tavis roundtrip --all`) and checks the subset (`tavis subset tt_025C_1v80`) |

On a clean clone of commit 14b747f with an empty HOME, `make check` (as `.ci/run`, under
`taskset -c 0,1`) took 34 min 47 s on two cores with the pyenv python3 3.11.7, while a second clean clone
ran it under `env -i` with Debian's python3 3.13.5 on two other cores in 34 min 7 s (the CI budget
report). On a clean clone of commit a34f9bc with an empty HOME, `make build WORKERS=8` took 44 min 46 s
on all eight cores with nothing else running, of which 2,336.5 s were the characterisation of eight
cells at the 50 anchors, at the five held-out corners and at the two mode corners, with 112,965 points
between index points (the scaling report). ngspice ran 0.028 to 0.036 s per transient there, 0.028 to
0.032 s in a clean build of commit c74d575 on an earlier day, and 0.0758 s in one of commit 2c8d6f4 on
another, so the time of a build depends on the day's machine as much as on the method. The limits are
45 min for CI on two cores and 60 min for the release flow on eight.

A rebuild of the release configuration with every deck in the cache characterises in 24.8 s (median of
five runs on eight workers at commit 2c8d6f4), against 301.1 s at commit bcf91eb, as the rebuild report
gives.

`.ci/run` calls `make check`. Set `WORKERS` to limit the ngspice processes and round-trip workers (one per
core by default).
`tavis build` prints one progress line on stderr as each round of a pass ends: the pass, the points run and
the points left for the next round, then the running totals of decks, transients, cache hits and elapsed
seconds. Within a round it prints a line each time another twentieth of the round's decks to run has ended
(decks done and planned, points left in the round, elapsed seconds), so the release flow's table sweep,
one round of about 2,400 s on six workers, is never silent for long. `--quiet` turns both off.
`tavis roundtrip` prints each corner's row as that corner finishes. On SIGINT (Ctrl-C) or SIGTERM, a
command that runs ngspice (`build`, `refine`, `accuracy`, `include-check`) starts no further deck, ends the
running ones, stores nothing of them, prints one line naming the signal and the interrupted pass, and exits
with 128 plus the signal's number. A rerun takes every finished deck from the cache.
Both flows first extract the configured cells from the kit's layouts with capacitance
(`signoff extract`, into `build/extracted/`) and characterise on those netlists, which are the ones
signoff simulates with `parasitics = "c"`. A flow configuration may set `netlist = "plain"` to use the
kit's schematic netlists instead, as `config/ci_plain.toml` does for the netlist report.
Each deck loads only the model files its cell's devices need from the kit's model section, with the
section's own `.param` lines. After the build, both flows run the table corners of their cells again with
the full section and fail on any difference over 0.01 % (`tavis include-check`, once per cell and model
section, with the verdict reused at the section's other corners). Before signoff, both flows print the
model-load and transient seconds per supply and the transients and seconds of each pass per corner, and
fail if an ngspice worker passed 1 GB (`tavis budget`), map a small design onto every written library with
Yosys (`tavis map`), and print the open rows of `signoff/pending` (`tavis pending`), failing if one names
an accuracy gate.

The round trip reads each shipped corner, writes it to `build/roundtrip/`, reads it again, and compares in
both readers. TAVIS compares the two trees in full, down to the text of every number. liberty-parser
compares its own two trees in full. The two readers then compare their named items (every group below a
cell, `function`, `related_pin`, `timing_sense`, `timing_type`, `when`, and every table's indices and
values) on the original and on the re-read file. Any difference fails the run and is printed with its path,
such as `cell (sky130_fd_sc_hd__mux2i_1) / pin (Y) / timing [2] / when`. The subset cuts the six
first-release cells, inv_1 and nand2_1 from a shipped corner into `build/subset/`, reads it in OpenSTA
(`sta/read_liberty.tcl`), failing on any warning, and maps `tests/cases/synth/select4.v` with Yosys. Files
under `build/roundtrip/` and `build/subset/` are test outputs, never TAVIS models.

## 2. Tools

The following tools must be on the machine. None is installed by pip.

| tool | used for |
|---|---|
| ngspice 45 | every characterisation deck |
| GNU time (`time`, a Debian package) | peak memory of each ngspice run; `.ci/run` installs it if missing |
| `setpriv` (util-linux, a Debian package) | ends each ngspice run with the build that started it; `.ci/run` installs it if missing |
| `signoff` | sign-off of every written library; only a run that ends `SIGNOFF PASS` is signed off. `signoff extract` (Magic) writes the extracted cell netlists |
| OpenSTA (`sta`), Yosys | called by `signoff` to read the written Liberty; OpenSTA reads the subset in `tavis subset`, and Yosys maps a design in `tavis map` and `tavis subset` |
| sky130A under `$PDK_ROOT` | tt device models (`libs.tech/combined`), cell layouts and schematic netlists, shipped Liberty |

The code runs on Python 3.11 or later and imports numpy, lark, liberty-parser (the second reader of the
round trip), scipy (the scaler's monotone cubic and the k-factor fit) and matplotlib (the error
histograms). The tests add pytest. The whole test suite has been run under the machine's two Pythons, the
pyenv default 3.11.7 and Debian's python3 3.13.5 (`/usr/bin/python3`). `.ci/run` uses the first `python3`
on PATH, or the one `PYTHON` names, and prints its version and path. The specification also names pandas, which no part built so far imports, so it is not
installed. Every package the specification names is served by PyPI, so none is replaced.

## 3. Layout

| path | contents |
|---|---|
| `tavis/` | Python package: `liberty/`, `logic/`, `spice/`, `characterise/`, `scale/`, `cli.py` |
| `decks/` | ngspice deck templates |
| `synth/` | Yosys script for `tavis map` and `tavis subset` |
| `sta/` | OpenSTA script for `tavis subset` |
| `config/` | flow configurations (`ci.toml`, `release.toml`, and `ci_plain.toml` for the netlist report), and `refinement.toml`, the index points written by `tavis refine config/release.toml --share 0.8` |
| `signoff/` | signoff configurations, the locked limits and `pending` |
| `tests/` | pytest; `cases/` for inputs the project writes, `fixtures/` for files from elsewhere (extracted netlists written by `signoff extract signoff/ci.toml --to tests/fixtures/extracted`), `faults/` for planted-bug patches |
| `doc/` | method description and design review |
| `samples/`, `reports/` | small generated Liberty and short reports, each naming its generator |

Open items stand in `signoff/pending`, one row each, and `make check` prints them.

## 4. What is signed off today

`signoff run signoff/ci.toml` reads the three written corners with OpenSTA and Yosys, checks their logic,
simulates every delay and slew table on and off the grid and every pin capacitance in ngspice, compares the
tt_025C_1v80 tables with the kit's (median error), and plants the fault "supply and temperature axes
swapped in the scaler", which its arcs check must catch at tt_000C_1v65. Its last line at commit 62619b9
was `SIGNOFF PASS`, with all five cells in the scaled tt_000C_1v65 (the CI budget report). The release
flow writes every cell at the anchors, the kit corners, the near-threshold corner
and the held-out corners, and `signoff run signoff/tavis.toml` judges them in the same way, with the kit
median at both kit corners. With the release flow's step along 1/T (`makima`), every cell is written at
all five held-out corners, and its last line at commit a34f9bc was `SIGNOFF PASS` (the scaling report).
The anchor study, on a dense grid between the anchors on both axes, puts the release flow's 50 anchors
at 85 % of the bound, beyond the 50 % needed to freeze them, and `signoff/pending` names it with CI's 24
anchors (the anchor study report). The project's own held-out check (`tavis heldout`) compares the
scaled held-out corners with their direct runs at every index point, and every written table with direct
runs between its index points at every configured corner, and fails the flow on any miss of a written
cell. The timed-path check is not built yet and stands in `signoff/pending`
as a `project:unbuilt` row with the other unbuilt parts. Nothing is signed off until the last line reads
`SIGNOFF PASS`. The round trip and the subset check are the project's own checks, run by `make check`
before the CI flow, and signoff does not run them.

Other commands of `tavis` serve the method and its reports, as listed in the following table.

| command | what it does |
|---|---|
| `tavis scale CONFIG` | writes every configured corner again from the recorded anchor and direct tables; with `--vdd` and `--temp`, one corner of the anchor cells at any supply and temperature (`--out`, `--name`, and `--budget` to fail past a time) |
| `tavis heldout CONFIG` | compares every table point of the scaled held-out corners with their direct runs, and every written table, read linearly between its index points, with the direct runs there at every configured corner; fails beyond 5 % or 2 ps, and prints the k-factor baseline beside it; every point is written to `build/<flow>/heldout/` |
| `tavis study CONFIG DENSE` | the anchors of CONFIG against the dense grid of direct runs recorded by DENSE (`config/dense.toml`), with all anchors and with each inner supply and temperature left out, with the flow's step along 1/T or `--step`; prints the worst at each dense temperature too |
| `tavis refine CONFIG` | runs the points between index points at the configured corners in every side state and writes the index points that linear interpolation needs to stay within a share of the bound (`--share`, `--output`, default `config/refinement.toml`) |
| `tavis anchors CONFIG` | prints the middle-point delay and slew of every arc at every characterised corner |
| `tavis accuracy CONFIG` | a sample against a fine-step reference at the written corners, one anchor of every other supply and 1.00 V, -40 C |
| `tavis difference OLD NEW` | the largest change of each table kind and capacitance between two libraries of the same cells |
| `tavis kit-figures REPORT` | the kit median figures of a signoff `report.json` |
| `tavis kit-median NAME=CSV ...` | the median error against the kit by cell and table, from signoff's reference CSV |
| `tavis histograms CONFIG --signoff build/signoff/NAME` | error percentiles and histograms per arc class (timing sense, output edge, delay or slew) at the held-out corners, scaled against direct runs, and against the kit from signoff's reference CSVs; written to `OUTPUT/histograms/` |

## 5. Reports

The reports under `reports/` are generated and committed with the command that made them, listed in the
following table. The sample under `samples/` is the 1.00 V library of the CI flow, as written by
`tavis build config/ci.toml`.

| report | command |
|---|---|
| `characteriser_accuracy.md` | `tavis accuracy config/ci.toml` |
| `ci_budget.md` | `tavis budget config/ci.toml` after `.ci/run` on two cores |
| `liberty_parse.md` | `python -m tavis.liberty.bench` on tt_025C_1v80 and ff_n40C_1v95_ccsnoise |
| `model_include.md` | paired whole-process timings on two cores of `tavis build config/ci.toml` with the reduced include and with `--models full`, and `tavis include-check config/ci.toml` |
| `first_release_cells.md` | the release flow (`make build` without its round trip), with `tavis kit-median` on its reference CSV |
| `netlist_kinds.md` | `tavis kit-median plain=... extracted=...` on signoff's `models/reference.tt_025C_1v80.csv` of `signoff/ci_plain.toml` and `signoff/ci.toml` |
| `idsat_sa_sb.sp` | a deck of its own, run by `ngspice -b reports/idsat_sa_sb.sp` |
| `roundtrip.md` | `tavis roundtrip --all` |
| `anchor_tables.md` | the release flow (`make build`), with `tavis anchors config/release.toml` and `tavis kit-median` on its reference CSV |
| `anchor_study.md` | `tavis build config/dense.toml` after `tavis budget` on two of its supplies, then `tavis study config/release.toml config/dense.toml` (with `--step` and `--temp`) after `make build`, `reports/anchor_axes.py`, and `tavis study config/ci.toml config/dense.toml` |
| `scaling.md` | the release flow with `tavis heldout config/release.toml` and `tavis histograms config/release.toml --signoff build/signoff/tavis` |
| `cold_anchor.md` | paired whole-process timings of `tavis build` before and after the cold-anchor changes, `tavis budget`, `tavis difference`, and `reports/capacitance_step.py` |
| `rebuild.md` | whole-process timings of `tavis build` with every deck in the cache, and paired timings of `reports/deck_rendering.py` |
