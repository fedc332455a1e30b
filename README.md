# zulu-finnet

zulu-finnet tests one claim: that a shallow neural network can stand in for the ASAP7 BSIM-CMG FinFET
models without breaking the timing of flip-flops, latches and clock gates. We sweep the kit's devices in
ngspice, fit a 5-10-5-4 network to each device class (nmos and pmos, R, L and SL flavours, tt, ss and ff),
export it as Verilog-A, compile it with OpenVAF, characterise the same sequential cells on both device
models, write Liberty for each and report the distance between them.

Every number comes from our own ngspice runs on the kit installed here. The kit's Liberty is read for its
header (units, thresholds, operating conditions) and its LEF for cell areas; no table is copied from it.

## Set-up and use

Two commands do all set-up on a fresh machine. Each makes the virtual environment `.venv` with numpy,
scipy, pandas, joblib and matplotlib from PyPI on first use.

| Command | Does |
|---|---|
| `make all` | the main job: sweeps, lambda and seed selection, fits, committed weights, unseen-point check, Verilog-A, netlists, characterisation on both models, comparison, Liberty and the committed sample |
| `make test` | the tests: unit tests, the CI sample built afresh, and `signoff run` on both libraries and on the device bench |

The release configurations `signoff/bsimcmg_release.toml` and `signoff/ann_release.toml` judge the whole
library that `make all` writes under `build/lib/` (DFFHQNx1, SDFHx2, DHLx1 and DLLx2 at tt so far); CI does
not build that library and does not run them.

`.ci/run` installs what the machine lacks and calls `make test`.

The machine must provide ngspice 45, OpenVAF, OpenSTA (`sta`), Yosys, the ASAP7 kit under `$PDK_ROOT` and
the ASAP7 platform under `$FLOW_HOME`. The sign-off tool `signoff` is required as well. Only its last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`.

Each stage can be run alone with `.venv/bin/zulu-finnet STAGE` (or `.venv/bin/python -m zulu_finnet
STAGE`) and writes under `build/`. Every ngspice run goes through one pool of workers (`ZULU_JOBS`, by default
one for each core the process may use) with a cache keyed by the deck text and the bytes of every file it loads.
The fits of `select`, `train` and `rounding` are spread over the same number of workers and cached under
`build/cache/fits/`, keyed by the dataset bytes, the fit settings, the source of every module of
`zulu_finnet/device/` and the numpy and scipy versions. A stage prints how many of its runs and fits came
from the cache.

The package is arranged by stage. `zulu_finnet/device/` holds the device method (sweeps, charges, datasets,
the network, training, the unseen-point check, the Verilog-A export, the Gummel test and the plots).
`zulu_finnet/cells.py` is the one table of the characterised cells, against which the plan and the
`signoff` cell lists are checked. `zulu_finnet/arcs/` holds one procedure per measurement kind (clock to
output, a latch's D to Q, pin capacitance, and setup and hold with its bracket search in `arcs/search.py`),
each with its testbench job, its measure, its table names and its off-grid runs; `characterise`, `compare`
and the fault check loop over that registry. `zulu_finnet/borrow.py` is the time-borrowing path check. `zulu_finnet/liberty/` is split
into the model, the writer, the reader, interpolation, the tool checks and the cell builder.

| Stage | Reads | Writes |
|---|---|---|
| `sweep` | kit model cards | `build/sweep/`: for 6 devices at 3 corners and NFIN 1 to 4, Id, the 1 MHz capacitance matrix and the drain conductance on the 17 x 17 x 17 grid, charges integrated from it, and Id at Vd = Vs + 5, 10, 20 and 35 mV |
| `select` | sweeps | `weights/networks.toml` and `weights/selection.json`: lambda (1e-7, 1e-6, 1e-5) and 8 seeds on the R class at tt of each polarity, then 8 seeds with that lambda on every other class; each candidate fitted and run at the 300-point selection set, the least worst current error kept (main job only) |
| `train` | sweeps, `weights/networks.toml` | `build/fit/`: stage A and stage B networks of the 18 classes and their losses |
| `freeze` | `build/fit/` | `weights/*.json`: the committed stage B weights (main job only) |
| `veriloga` | `weights/` | `build/va/*.va` and `*.osdi`, one module per class |
| `verify` | `weights/`, `build/fit/`, `build/va/` | unseen-point BSIM-CMG runs, playback and Gummel symmetry of each compiled module, the bounds derived from the cells, plots of each class under `build/reports/devices/`, `reports/devices.md` and its error histograms `reports/devices/errors_*.png`; released classes in `build/va/released/` |
| `device-bench` | `weights/`, `$SIGNOFF_CORNER`, `$SIGNOFF_HEADER` | the bench of `signoff/devices.toml`: the classes of one corner at 500 fresh BSIM-CMG points of its own draw (seed 13, not the unseen points' 7 or the selection set's 11), printed as figures |
| `refit` | sweeps, `weights/networks.toml` | the classes of `--corner` and `--flavour` retrained, with the Verilog-A and ANN netlists remade from that fresh fit (the build of the label fault) |
| `netlist` | kit netlist, `weights/` thresholds | `build/netlists/{bsimcmg,ann}/CORNER/CELL.sp` |
| `characterise` | netlists, models | `build/char/`: delay and transition tables, pin capacitances, setup and hold tables (BSIM-CMG searched from neighbouring points, the ANN from the BSIM-CMG entries) with the runs of each point |
| `compare` | `build/char/` | `build/offgrid/` (direct BSIM-CMG runs at 10 off-grid points per table), `build/compare/`, `reports/cells.md`; with `--manifest FILE` the fault check, which stops after the first arc that misses unless `--every-arc` is given |
| `liberty` | characterisation, comparison | `build/lib/MODEL/CORNER/CELL.lib`, read by OpenSTA and Yosys; for a cell with setup and hold on D, OpenSTA on a one-cell design (`tcl/one_flop.tcl`) must check D with the library's interpolated setup and hold |
| `borrow` | `build/lib/ann/`, BSIM-CMG netlists | `build/path/`: the flop to latch to flop path (`decks/borrow_path.v`) timed by OpenSTA (`tcl/borrow_path.tcl`) with the ANN libraries and simulated by ngspice (`decks/borrow_path.sp`) on BSIM-CMG, its SDF written and read back; fails when a path delay misses 10% |
| `sample` | the pool cache, device check | the CI sample built again as CI builds it (its cut constraint index) into `build/sample/`; from it `lib/`, the committed Liberty sample, and `lib/manifest.json`; `signoff/devices.toml` with one row per released class and figure |
| `pending` | build results | checks `signoff/pending` against them and prints it |
| `rounding` | sweeps | `reports/rounding.md`: the fits retrained with inputs perturbed in the last bit |
| `ci`, `all` | | the CI sample and the main job |

## Results

`reports/devices.md` gives the device check and `reports/cells.md` the cell comparison, each with the run
that made it. `signoff/pending` lists every part of the design not built yet and every class or arc that
misses its bound, with its measured error. `doc/design_review.rst` holds the design review.

The committed `reports/cells.md` was written by `zulu-finnet compare` and `zulu-finnet borrow` at commit
b22085f, in a build folder where the stages of the main job after `select` and `freeze` had been run one
at a time: `characterise` of DFFHQNx1, DHLx1 and DLLx2 on the full index, SDFHx2 on the CI index only
(`characterise --scope ci --cell SDFHx2_ASAP7_75t_R`; its 7 x 7 tables stand in `signoff/pending`), then
`compare`, `liberty`, `borrow` and `sample`. `make all` was not run whole on these commits. Every latch
table meets the bound on the grid and off it; the worst latch constraint entry uses 0.80 of its bound off
the grid (DHLx1 D setup fall, +1.60 ps at 226 ps slews). The borrowing path agrees within 2.0%, and the
borrowed time within 0.33 ps. On that folder `signoff run signoff/bsimcmg_release.toml` and `signoff run
signoff/ann_release.toml` each ended in SIGNOFF PASS, with 82 arc items of the four cells each.

## Device fit

Each device class (polarity, flavour and corner) has its own 5-10-5-4 network with tanh hidden layers and
a linear output layer, fitted in two stages. Stage A is the nanosheet paper's training (section 4): Adam on
the four standardised outputs, full batch, learning rate 0.02, 5000 epochs, with lambda times the sum of
squared weights. Stage B starts from the stage A weights and runs Levenberg-Marquardt
(`scipy.optimize.least_squares(method="lm")`, an analytic Jacobian, 300 function evaluations) on each
training entry's error as a share of its device bound:

| Output | Share of the bound |
|---|---|
| out 1 (current) | (Id / Id_target - 1) x max(0.01, min(1, \|Id_target\| / (10 nA x NFIN))) / 5%, with the diagonal rows' Id_target taken at 5 mV |
| out 2, out 3 | per-fin error of Qg and of Qd + Qs, over 0.4 aC |
| out 4 | per-fin error of Qd - Qs at max(Vds, 50 mV), halved, over 0.4 aC |

Every share is divided by the square root of their count, and the weight decay enters as sqrt(lambda)
times each weight, so the cost is the mean squared share plus lambda times the sum of squared weights, as
in stage A. A 6% current error above the 10 nA per fin floor is a share of 1.2, and the same error at a
tenth of the floor 0.12. The least weight of 0.01 keeps the leakage rows from drifting. Stage B is
exported.

MINPACK factors the whole Jacobian (9270 shares and 120 decay rows by 139 parameters for nmos_rvt_tt)
with unblocked Householder steps at every iteration, which took 85% of stage B (96 s of a 104 s fit on
one core). Stage B therefore passes MINPACK the triangle of LAPACK's QR factorisation of [J r] at each
point. The triangle has the same residual norm, gradient, normal matrix and predicted reduction, so the
iterates are those of the plain problem (to 1e-7 after 25 evaluations in `tests/test_train.py`), and the
same fit took 66 s with the same unseen-point errors.

Lambda is chosen over 1e-7, 1e-6 and 1e-5 with eight seeds on the R class at tt of each polarity and kept
for the polarity's other classes, which try eight seeds each; the candidate with the least worst current
error at the 300-point selection set is kept. The run at 12299a1 chose 1e-6 for both polarities.

The main job's `verify` at 1196901 (`reports/devices.md`) found every one of the 18 classes within both
bounds at the 500 unseen points: worst current errors of 0.43% to 0.98% and worst charge errors of 0.038
to 0.142 aC per fin, against 3.26% to 11.36% and 0.133 to 0.341 aC per fin for the standardised stage B
of release 1 at the same points. Over every grid point of NFIN 1 to 3, and of NFIN 4, which no fit has
seen, the worst current error is 1.8% and the worst charge error 0.158 aC per fin. The off-state median
(gate drive under 0.1 V, not bounded) is lower than release 1's in every class, from 0.2% to 32.7%. All 18
classes are released and stand in `signoff/devices.toml`, whose bench runs them at its own draw of points.

## Setup and hold

Setup and hold follow the 10% pushout criterion of the architecture: the constraint is the offset between
the constrained pin's edge and the clock edge, both at the input threshold, at which the clock-to-output
delay is 10% above its value with the input settled (two ramps of the slower input and 200 ps away), and
the output still reaches and holds its new rail. The bench loads the state with a sharp (10 ps) clock edge
150 ps before the judged one; only the judged clock edge and the pin's judged edge carry the table's slews.
The output load is the smallest of the delay index, 0.72 fF.

Each entry is a bracket search (`zulu_finnet/arcs/search.py`): 4 ps either side of an estimate, the
half-width doubled up to eight times (to 1024 ps) until one end passes and the other fails, then bisection
until the bracket is under 0.25 ps; the passing end is the entry. A point whose bracket never holds the
crossing fails and is never clamped. On BSIM-CMG the estimate is the neighbouring point (the first point
of a table starts from 3 x the larger slew + 20 ps), and points are searched in waves so that a point's
neighbours are done before it; the ANN searches start from the BSIM-CMG entry at the same point. The
runs per point of every table are in the characterisation and in `reports/cells.md`. With the bracket
under 0.25 ps a point costs 8 runs when the first bracket holds (two ends and six bisections), one more
than the architecture's estimate of five bisection steps.

SDFHx2's D is constrained under `when : "!SE"` (measured with SE = 0, SI = 0) and SI under
`when : "SE"` (SE = 1, D = 0); SE has no `when` and each of its entries is the larger of the two states in
which it changes the stored value (D = 1, SI = 0 and D = 0, SI = 1).

The constraint tables are checked four ways: ANN against BSIM-CMG at every entry and at 10 off-grid
points per table; one entry (rising setup at 10 ps slews on BSIM-CMG) against a bisection of a deck of
its own measured with ngspice's `.meas` (`tests/test_setup_spice.py`); OpenSTA's library setup and hold
time on a one-flop design against the written table interpolated at 30 ps on D and 60 ps on CLK (the
`liberty` stage, for both models); and `signoff`, which tries each setup and hold at one grid point.

## Latches and time borrowing

DHLx1 is transparent while CLK is high and DLLx2 while CLK is low. Each has a `latch (IQ, IQN)` group with
`enable : "CLK"` or `"!CLK"` and `data_in : "D"`, and Q's function is `IQ`. Its arcs are D to Q
(`combinational`, `positive_unate`), CLK to Q from the opening edge (`rising_edge` or `falling_edge`), and
D setup and hold to the closing edge (`setup_falling` and `hold_falling` for DHLx1, `setup_rising` and
`hold_rising` for DLLx2).

Every latch bench starts with the latch transparent, so that its operating point has no undetermined
stored level (review A20). D to Q is measured with D centred in a transparent phase, once rising and once
falling, and the clock's edges are sharp. CLK to Q uses the flop's bench with D changed while the latch is
closed. Setup is the least offset before the closing edge at which the D to Q delay, measured from D, is no
more than 10% above its value with D centred in the transparent phase (the D to Q bench at the
constrained slew and the 0.72 fF constraint load), and Q keeps the new level. Hold is the least offset
after the closing edge at which the change of D moves Q by less than 10% of VDD. The search is the one of
the flip-flops.

The time-borrowing path is a DFFHQNx1 (`launch`) whose QN drives the D of a DHLx1 (`borrow`), whose Q drives
the D of a second DFFHQNx1 (`capture`). The flops' clock has a 500 ps period. The latch has its own clock
of the same period, which opens it 20 ps after the flops' edge and closes it at 220 ps, so the launched
data (about 72 ps after the edge) reaches the latch while it is transparent and borrows about 52 ps. Both
clocks have 30 ps slews, and wires of 3 fF on q1n and 2 fF on lq keep every load inside the index and off
its points. OpenSTA times the path with the ANN libraries; ngspice simulates the same three netlists on
BSIM-CMG with the same waveforms. The path delay is the arrival at capture/D after the launching edge,
for a rising and a falling D, and the two tools must agree within 10% of ngspice's (an accuracy gate,
run in CI). The borrowed time is reported beside it: OpenSTA's time borrowed from the latch against
ngspice's time from the latch opening to the data reaching borrow/D. The stage also checks that each
stage delay, the launch slew and the arrival that OpenSTA reports are the sum of the Liberty entries at the
slews and loads it reports, and that the SDF OpenSTA writes reads back with no warning and the same
arrivals. No cell on the path is from outside our libraries.

## Main job

The main job was timed on a clean clone of commit 43008c6 with an empty cache and eight workers, one for
each core of the machine, on 2026-12-20. `make all` took 2484 s (41 minutes), with the virtual
environment made first. Selection was 2205 s of it: 48 fits to choose lambda on the R classes at tt, then
128 fits for the seeds of the other 16 classes, 176 in all, each 45 to 150 s of stage A and stage B
together. The 144 sweep decks took 98 s. That run ended at its last step, the pending check, because
`signoff/pending` did not yet list the 16 classes that miss their bounds; the rows were added in commit
c58d02b together with the weights and settings the run froze.

A second `make all` on the same clone at commit c58d02b, whose device code and weights equal those of the
first run, took 83 s, 3.3% of the first. Every sweep deck, fit and transient came from the cache, and each
stage said so. Most of the 83 s is the verify stage (41 s), which redraws its 36 plots, and the sweep
stage (25 s), which reads its 144 results back from the cache and integrates the charges again.

## CI

The CI sample is the whole device kit and DFFHQNx1 and DHLx1 at tt: sweeps of the 18 classes at NFIN 1 to
4, one fit per class with the committed lambda and seed, the Verilog-A modules with their playback and
Gummel tests, the unseen-point check, and on both models DFFHQNx1 CLK to QN, DHLx1 CLK to Q and D to Q,
the pin capacitances and D setup and hold of both cells, with the off-grid check of the delay tables and
the one-cell OpenSTA check. Then the `borrow` stage times the borrowing path (an accuracy gate), and
`signoff run` runs on `signoff/bsimcmg.toml`, on `signoff/ann.toml` with its four faults, and on the
device bench `signoff/devices.toml` at tt, ss and ff. DLLx2 is in the main job only: the CI sample takes
one latch, the one on the borrowing path, and DLLx2 is its mirror.

CI builds the setup and hold tables on a cut index, slews of 5, 40 and 320 ps on both axes (3 x 3), and
the main job on the kit's full 7 x 7. The reason is the budget: in the run at fac36c8 the characterise stage
took 382 s more than before setup and hold came in (545 s against 163 s at 8af56d0), for the 9 points of
the CI index on both models. Scaled to the 49 points of the full index that is about 35 minutes, which
would take CI past the 60-minute limit as well as the 40-minute target. The full search runs the CI index
first exactly as CI does, and the sample stage builds the CI index again from the cache, so the committed
sample is what CI builds. The off-grid check is not run on the cut index, which is not the library's; the
main job runs it on every table.

DHLx1 joined the CI sample because the measured budget allows it: the whole CI run below, with DHLx1 and
the borrowing path, took 22 minutes.

The figures below come from one run: `.ci/run` on a clean clone of commit 98af988, held to two cores
with `taskset -c 0,1`, with an empty HOME and an empty cache, on 2026-12-20, while the other six cores
of the machine were idle.

| Budget line | Measured |
|---|---|
| All 144 sweep and near-zero decks (6 devices, 3 corners, NFIN 1 to 4) | 137 s |
| Fits, 18 classes with the committed lambda and seed, two at a time | 415 s |
| Verilog-A export and OpenVAF, 18 modules | 7 s |
| Verify: unseen points, playback and Gummel test of 18 modules, bounds from the cells, 36 plots | 27 s |
| Delay table, DFFHQNx1 CLK to QN, 49 transients, BSIM-CMG / ANN | 62 s / 36 s in ngspice |
| Delay table, DHLx1 CLK to Q, 49 transients, BSIM-CMG / ANN | 45 s / 24 s in ngspice |
| Characterise stage in all (both cells, every procedure, both models) | 344 s |
| Compare stage (with 10 off-grid BSIM-CMG runs of each delay arc) | 16 s |
| `borrow` stage (one ngspice run of the path, three OpenSTA runs) | 3 s |
| `signoff run signoff/ann.toml`, its four faults | 252 s |
| Whole CI (`.ci/run`, with the virtual environment, 465 unit tests and the three `signoff run` lines) | 1315 s (21 minutes 55 s) |

Runs per constraint point of DFFHQNx1 on the CI index, with the settled run: 8 to 15 on BSIM-CMG (the
neighbours on a 3 x 3 grid are far apart), 8 or 9 on the ANN, which starts from the BSIM-CMG entry. On the
full 7 x 7 index of the main job they average 8.6 to 10.0 on BSIM-CMG and 8.1 to 8.4 on the ANN for
DFFHQNx1, and 7.6 to 9.9 and 7.1 to 8.2 for the latches, whose hold needs no settled run.

The fourth CI fault, `delay_from_ramp_start`, takes the latch's D to Q delay from the start of the D ramp
rather than its threshold crossing, on both device models alike. The ANN and BSIM-CMG tables then still
agree, so the comparison cannot see it; its command is the `borrow` stage, where OpenSTA's path delay came
out 23.6% and 26.9% above ngspice's (140.48 against 113.61 ps falling, 140.08 against 110.36 ps rising) in
`signoff run signoff/ann.toml --only faults` on a build of commit 7a4fbd2.

The fault command judges the manifest's arcs clock to output first and stops after the first arc that
misses. All three CI faults miss at CLK to QN, so the constraint arcs are not simulated in them. Judged
on every arc (`compare --manifest lib/manifest.json --every-arc` on patched copies at commit e260619),
the drain and source charge exchange also moves D's hold fall_constraint by +2.50 ps (+5.7%) at 320 ps
slews, 1.15 of the bound, at a point that ran. The two faults drawn at review (a sign flip of the largest
Vbs input weight of the nmos R network at tt, and the pmos body voltage not negated in the export) move no
table beyond its bound and stand in `signoff/pending` with their figures; they are not CI faults, since
each would simulate every arc (about 3 minutes each on two cores).
