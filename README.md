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
library that `make all` writes under `build/lib/` (DFFHQNx1, SDFHx2, DHLx1, DLLx2 and ICGx3 at tt so far); CI does
not build that library and does not run them. On the build folder of the whole `make all` at 8f3db7e both
ended in SIGNOFF PASS, each with its 108 arc items, 19 Liberty items and 5 logic items passed (see Main job),
and again on the second host's build with the committed weights at a9d2922 (the one the cell report
comes from), with the same counts.

`.ci/run` installs what the machine lacks and calls `make test`.

The machine must provide ngspice 45, OpenVAF, OpenSTA (`sta`), Yosys, the ASAP7 kit under `$PDK_ROOT` and
the ASAP7 platform under `$FLOW_HOME`. The sign-off tool `signoff` is required as well. Only its last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`.

Each stage can be run alone with `.venv/bin/zulu-finnet STAGE` (or `.venv/bin/python -m zulu_finnet
STAGE`) and writes under `build/`. Every ngspice run goes through one pool of workers (`ZULU_JOBS`, by default
one for each core the process may use) with a cache keyed by the deck text and the bytes of every file it loads.
Each passing run is kept under `build/cache/runs/` as one pickle file named by its key, written to a partial
file and renamed, so that it appears whole or not at all; a kept file that does not read back as that run's
result fails the stage rather than running again.
The fits of `select`, `train` and `rounding` are spread over the same number of workers and cached under
`build/cache/fits/`, keyed by the dataset bytes, the fit settings, the source of every module of
`zulu_finnet/device/` and the numpy and scipy versions. A stage prints how many of its runs and fits came
from the cache; results already in the cache are read in the stage's own process, and only the others go
to the workers. The unit tests (`tests/run.py`) spread their modules over the same number of worker
processes, each module whole and the slowest first, and a listed miss (`tests/misses.txt`) is reported
but does not fail the run.

The package is arranged by stage. `zulu_finnet/device/` holds the device method (sweeps, charges, datasets,
the network, training, the unseen-point check, the Verilog-A export, the Gummel test and the plots).
`zulu_finnet/cells.py` is the one table of the characterised cells, against which the plan and the
`signoff` cell lists are checked. `zulu_finnet/arcs/` holds one procedure per measurement kind (clock to
output, a latch's D to Q, the clock gate's CLK to GCLK, pin capacitance, setup and hold with its bracket
search in `arcs/search.py`, the clock gate's ENA and SE setup and hold, and the minimum pulse width),
each with its testbench job, its measure, its table names and its off-grid runs; `characterise`, `compare`
and the fault check loop over that registry. `zulu_finnet/borrow.py` is the time-borrowing path check and
`zulu_finnet/mapping.py` the Yosys mapping. `zulu_finnet/liberty/` is split into the model, the writer, the
reader, interpolation, the tool checks, the cell builder and the merged library.

| Stage | Reads | Writes |
|---|---|---|
| `sweep` | kit model cards | `build/sweep/`: for 6 devices at 3 corners and NFIN 1 to 4, Id, the 1 MHz capacitance matrix and the drain conductance on the 17 x 17 x 17 grid, charges integrated from it, and Id at Vd = Vs + 5, 10, 20 and 35 mV |
| `select` | sweeps | `weights/networks.toml` and `weights/selection.json`: lambda (1e-7, 1e-6, 1e-5) and 8 seeds on the R class at tt of each polarity, then 8 seeds with that lambda on every other class; each candidate fitted and run at the 300-point selection set, the least worst current error kept (main job only) |
| `train` | sweeps, `weights/networks.toml` | `build/fit/`: stage A and stage B networks of the 18 classes and their losses |
| `freeze` | `build/fit/` | `weights/*.json`: the committed stage B weights, and the SHA-256 of each file beside its lambda and seed in `weights/networks.toml` (main job only); every stage that loads a committed network first checks its file against that record, and fails when the record is missing, garbled or different |
| `veriloga` | `weights/` | `build/va/*.va` and `*.osdi`, one module per class |
| `verify` | `weights/`, `build/fit/`, `build/va/` | unseen-point BSIM-CMG runs, the export check of each compiled module (below), the bounds derived from the cells, plots of each class under `build/reports/devices/`, `reports/devices.md` and its error histograms `reports/devices/errors_*.png`; released classes in `build/va/released/` |
| `export-check` | `weights/`, `build/va/` | for the classes of `--corner` (default: all), each compiled module against its committed network: an operating-point playback at 20 points (current and charges within 1e-6), an AC playback at 1 MHz at the same points with one terminal driven at a time (each capacitance within 1e-5 of the network's charge derivative, and each column summing to zero within 1e-12 of its largest entry), and the Gummel symmetry test; the command of the export faults |
| `device-bench` | `weights/`, `$SIGNOFF_CORNER`, `$SIGNOFF_HEADER` | the bench of `signoff/devices.toml`: the classes of one corner at 500 fresh BSIM-CMG points of its own draw (seed 13, not the unseen points' 7 or the selection set's 11), printed as figures |
| `refit` | sweeps, `weights/networks.toml` | the classes of `--corner` and `--flavour` retrained, with the Verilog-A and ANN netlists remade from that fresh fit (the build of the label fault) |
| `netlist` | kit netlist, `weights/` thresholds | `build/netlists/{bsimcmg,ann}/CORNER/CELL.sp` |
| `characterise` | netlists, models, the committed sample `lib/bsimcmg/` | `build/char/`: delay and transition tables, pin capacitances, setup and hold tables and minimum pulse widths, with the runs and start source of each point; every cell, procedure and case of a corner in shared rounds, with the utilisation and the points started from each source printed |
| `compare` | `build/char/`, `zulu_finnet/offgrid_points.csv`, `lib/offgrid.json` | `build/offgrid/` (direct BSIM-CMG runs on each table's own index, the CI sample's cut one included, at off-grid points in 10 of the 36 cells of a 7 x 7 table and the same share of a smaller one's cells, rounded up (5 of the 16 of the CI sample's 5 x 5), each in a grid cell of its own at 20% to 80% of its interval on both axes, drawn with seed 3, one in the last interval of both axes, one in each interval of a pulse width (up to 10), and at the fixed points of `zulu_finnet/offgrid_points.csv`, every cell's runs in shared rounds), `build/compare/`, `reports/cells.md`; with `--manifest FILE` the fault check, which stops after the first arc that misses unless `--every-arc` is given |
| `liberty` | characterisation, comparison | `build/lib/MODEL/CORNER/CELL.lib`, read by OpenSTA and Yosys; for a cell with setup and hold on D, OpenSTA on a one-cell design (`tcl/one_flop.tcl`) must check D with the library's interpolated setup and hold; for the clock gate it must check ENA and SE with theirs (`tcl/clock_gate.tcl`); for every written pulse width it must report a pulse 0.5 ps under it and none 0.5 ps over (`tcl/pulse_width.tcl`); on every cell OpenSTA's max slew check (`tcl/slew_limit.tcl`) must report each input 1 ps past its `max_transition`, and none at it |
| `merged` | `build/lib/` | `build/merged/MODEL/CORNER/zulu_finnet_MODEL_CORNER.lib`: every cell written for that model and corner under one header, read by OpenSTA and Yosys; fails when a merged file lies under the globs of a `signoff` configuration or when any configuration's globs find a cell twice |
| `mapping` | `build/merged/`, the kit's combinational Liberty | `build/mapping/`: Yosys (`tcl/map_design.tcl`) maps our own design (`decks/mapped_parts.v`) and the flow's gcd, read in place, with each merged library, and OpenSTA (`tcl/mapped_timing.tcl`) times each mapped netlist; fails unless every expected cell of ours appears with its count and nothing generic is left, or on any warning but the designs' own latch notes and ABC's notes on the kit's cells |
| `borrow` | `build/merged/ann/`, BSIM-CMG netlists | `build/path/`: the flop to latch to flop path (`decks/borrow_path.v`) timed by OpenSTA (`tcl/borrow_path.tcl`) with the merged ANN library and simulated by ngspice (`decks/borrow_path.sp`) on BSIM-CMG, its SDF written and read back; fails when a path delay misses 10% |
| `sample` | the pool cache, device check | the CI sample built again as CI builds it (its cut constraint index) into `build/sample/`; from it `lib/`, the committed Liberty sample, `lib/manifest.json` and `lib/offgrid.json` (the direct BSIM-CMG values at the off-grid points of its searched arcs); `signoff/devices.toml` with one row per released class and figure |
| `pending` | build results | checks `signoff/pending` against them and prints it |
| `rounding` | sweeps | `reports/rounding.md`: the fits retrained with inputs perturbed in the last bit |
| `ci`, `all` | | the CI sample and the main job |

## Results

`reports/devices.md` gives the device check and `reports/cells.md` the cell comparison, each with the run
that made it. `signoff/pending` lists every part of the design not built yet and every class or arc that
misses its bound, with its measured error. `doc/design_review.rst` holds the design review.

The committed `reports/cells.md` was written by the main job's cell stages at commit a9d2922 (see Main
job), with all five cells at tt (DFFHQNx1, SDFHx2, DHLx1, DLLx2 and ICGx3) on the full 7 x 7 constraint
index and with every clock's pulse widths. It reports the main job's library, not the committed sample
(CI's 5 x 5 index, below under CI). Every one of that library's 68 tables meets the bound on the grid and
off it, so the main job's ANN libraries hold every arc. On the grid the worst ANN delay error is 0.15 ps and the worst transition
error 0.60 ps; the constraint and pulse width entries differ by at most four steps of the search's
0.125 ps final bracket (0.50 ps, in ICGx3's rising ENA and SE hold tables), since each ANN search of that
run started from the BSIM-CMG entry on the same femtosecond grid. Off the grid the worst delay error is -0.89 ps
(DFFHQNx1 cell_rise at 213 ps and 1.22 fF), the worst pulse width error -1.38 ps (SDFHx2 low pulse at
104 ps) and the worst constraint error +1.72 ps (SDFHx2 SE hold rise at 255 and 258 ps, 0.86 of the
bound), where the BSIM-CMG table's own interpolation is off by +1.75 ps, so the error is the index's, not
the network's (`zulu:plan:index-refinement`). ICGx3's worst errors off the grid are -0.74 ps in delay and
-1.09 ps in its constraints (ENA and SE setup rise at 32.5 and 228 ps). The borrowing path agrees within
1.7%, and the borrowed time within 0.32 ps.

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
classes are released and stand in `signoff/devices.toml`, whose bench runs them at its own draw of 500
points (seed 13): in the `signoff run signoff/devices.toml` of the loaded CI run at ff3412c the worst
current errors were 0.34% to 1.06% and the worst charge errors 0.038 to 0.100 aC per fin.

## Setup and hold

Setup and hold follow the 10% pushout criterion of the architecture: the constraint is the offset between
the constrained pin's edge and the clock edge, both at the input threshold, at which the clock-to-output
delay is 10% above its value with the input settled (two ramps of the slower input and 200 ps away), and
the output still reaches and holds its new rail. The bench loads the state with a sharp (10 ps) clock edge
150 ps before the judged one; only the judged clock edge and the pin's judged edge carry the table's slews.
The output load is the smallest of the delay index, 0.72 fF.

Each entry is a bracket search (`zulu_finnet/arcs/search.py`): a half-width either side of an estimate,
the half-width doubled until one end passes and the other fails, then bisection until the bracket is under
0.25 ps; the passing end is the entry. Offsets, half-widths and the stopping test are whole femtoseconds,
so a search repeats exactly. The doubling goes on until the half-width passes 1 ns, so a poor estimate
costs runs but never reach; a point whose bracket still does not hold the crossing fails and is never
clamped. The estimate and its half-width come from the first source that a point has (`zulu_finnet/arcs/grid.py`):

| Search | Estimate | Half-width |
|---|---|---|
| Either model, CI index (in CI and in the main job alike) | the entry of that model's committed sample (`lib/bsimcmg/`, `lib/ann/`), looked up by slew value, checked first | 0.5 ps |
| ANN, every other constraint and pulse width point | the BSIM-CMG entry of the same point | 0.5 ps |
| BSIM-CMG, full index outside the CI index | the CI index's entries of the same table, interpolated in the slews | 2 ps |
| BSIM-CMG, CI index with no committed entry | the neighbouring point of the table, in anti-diagonal waves | 4 ps |
| First point of a table (5 ps, 5 ps) | 3 x the larger slew + 20 ps | 4 ps |
| Off-grid point of `compare` whose arc has the same points in `lib/offgrid.json` | the committed direct BSIM-CMG value there, checked first | 0.5 ps |
| Any other off-grid point of `compare` | the table interpolated there | 2 ps |

A committed entry is one that an earlier search of the same bench found, so it is checked before any
bracket: the search tries the offset 249 fs under it and then the entry, and when the first fails and the
entry passes, the bracket between them is under the 0.25 ps resolution and the entry is returned after
those two runs. Otherwise the bracket search goes on from the entry with its half-width, so a stale entry
costs runs, never a different rule. The written entry is the worst of its table's states, so for a table of
more than one state each BSIM-CMG state starts from its own entry in `lib/offgrid.json` (written by the
sample stage), and each ANN state that is not the BSIM-CMG table's worst from its BSIM-CMG entry. A search from any other
estimate that starts from an entry it found itself lands on the same 0.25 ps step and returns it in five
runs. The CI index goes in one wave where the committed sample starts every point of it, and otherwise
in waves along its anti-diagonals, so that every point but the first starts from a neighbour: the
first-point estimate is 980 ps at 320 ps slews, out of reach of entries near -50 ps. The ss and ff
corners will add a row that scales the tt entry by the ratio of the settled delays; no cell runs there yet.
The runs per point of every table, and the source each point started from, are in the characterisation
and in `reports/cells.md`, and the stage prints how many points started from each source.

The `characterise` stage runs the searches of every cell, procedure and case of one corner together,
round by round, so that each round hands the pool every run that is ready. A procedure's ANN searches
join as soon as the same cell's BSIM-CMG entries of that procedure are found; the ANN delay tables and
pin capacitances need no entry and join in the first round. A cell whose task fails is named, its other
tasks are stopped and its files removed, and the stage goes on with the other cells and fails at its end.
`compare` batches its off-grid runs the same way. Both stages print their worker utilisation: the fresh
runs' summed ngspice time over the wall time and the workers (runs read from the cache count nothing).

Two deck settings cut the cost of a run without moving any figure. The constraint and pulse-width
benches save only the vectors their measure reads (ICGx3's stored node among them), where every other
bench saves every node, because the delay benches report the largest excursion of any node. Every
BSIM-CMG deck takes `.options noopiter`, which skips the operating point's direct attempt, and the
pin-capacitance decks' `optran` command says the same, because it would otherwise set the attempt again.
The ANN decks keep the default: on the ANN, `noopiter` moved DFFHQNx1's CLK to QN cell_fall by +0.008 ps at tt (one deck run both ways with the deck settings of commit 8f3db7e, 2026-12-21). `tests/test_deck_settings.py`
runs a CLK to QN deck with and without `noopiter` on BSIM-CMG, and a setup and a pulse-width bench with
and without the saved list, at tt, ss and ff (the ANN at tt), and expects every figure to the last digit
and the kept vectors bit for bit. The time step stays at 1 ps.

SDFHx2's D is constrained under `when : "!SE"` (measured with SE = 0, SI = 0) and SI under
`when : "SE"` (SE = 1, D = 0); SE has no `when` and each of its entries is the larger of the two states in
which it changes the stored value (D = 1, SI = 0 and D = 0, SI = 1).

The constraint tables are checked four ways: ANN against BSIM-CMG at every entry and, on each table's own
index (the CI sample's cut one too), at drawn off-grid points (10 a 7 x 7 table, 5 a 5 x 5 one) and at
the fixed points of `zulu_finnet/offgrid_points.csv`; one entry (rising setup at 10 ps slews on BSIM-CMG) against a bisection of a deck of
its own measured with ngspice's `.meas` (`tests/test_setup_spice.py`); OpenSTA's library setup and hold
time on a one-flop design against the written table interpolated at 30 ps on D and 60 ps on CLK (the
`liberty` stage, for both models); and `signoff`, which tries each setup and hold at one grid point.

## Slew limits

Every input pin of our Liberty holds `max_transition`, the largest slew it was characterised at: the
input slew axis of the delay arcs it drives and the constrained or related slew axis of the setup and
hold it takes part in (320 ps on every pin at tt, the last point of the kit's index). The header of every
library we write holds `default_max_transition`, the largest of its pins' limits, which OpenSTA applies to
every pin without a limit of its own, the outputs among them. A slew above the limit would otherwise be
extrapolated from the last interval of a table with no report. The `liberty` stage checks each library
in OpenSTA on a one-cell design (`tcl/slew_limit.tcl`, the clock propagated from its port): with every
input at its limit no pin is a max slew violator, and with each input in turn 1 ps past its limit that
pin, and only that pin, is reported with the library's limit. The results are in
`build/lib/MODEL/CORNER/CELL.slew_limit.json`.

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
arrivals. No cell on the path is from outside our libraries. OpenSTA reads the merged ANN library.

OpenSTA reports the latest path to capture/D in one of two forms, and the check takes either. With the
latch open when the data arrives, the path runs from the launch flop through the latch's D, with the time
given to the startpoint. With the data waiting for the latch to open, it starts at the latch's opening
edge (borrow/CLK) and nothing is borrowed. The form is read from the first pin after the startpoint, and
the Liberty sum must agree with it: the form OpenSTA chose must be the later of the two arrivals by the
tables. With the latch opening at 85 ps, OpenSTA with the committed ANN sample gave 138.21 ps rising and
135.13 ps falling at capture/D, each the opening time plus DHLx1's CLK to Q at the clock slew
(`tests/test_borrow.py`, `LateOpening`). The ngspice figures take the same two forms: when the data
reaches borrow/D before the latch opens, the path delay is still measured from the flops' edge and the
wait is reported in place of a borrowed time.

## Clock gate

ICGx3 is the integrated clock gate: an internal latch IQ, transparent while CLK is low, stores ENA | SE,
and GCLK = CLK & IQ. Its Liberty has a `statetable ("CLK ENA SE", "IQ")` with the internal pin IQ, GCLK's
`state_function : "CLK & IQ"`, `clock_gating_integrated_cell : latch_posedge_precontrol` and the
`clock_gate_clock_pin`, `clock_gate_enable_pin`, `clock_gate_test_pin` and `clock_gate_out_pin` attributes.
Its arcs are CLK to GCLK (`combinational`, `positive_unate`, measured with ENA high and SE low), ENA and SE
`setup_rising` and `hold_rising` to CLK, and the pin capacitances of CLK, ENA and SE. ENA is constrained
under `when : "!SE"` with SE low and SE under `when : "!ENA"` with ENA low, the only states in which each
decides IQ.

A rising ENA or SE enables the gate and a falling one disables it. The criteria:

| Entry | Passes when |
|---|---|
| Setup, enabling edge (`rise_constraint`) | GCLK rises, its delay from the CLK rise is no more than 10% above the delay with the pin settled, and it reaches and holds its high rail until CLK falls |
| Setup, disabling edge (`fall_constraint`) | GCLK moves by less than 10% of VDD over the whole high phase that follows, and IQ is within 10% of VDD of 0 when CLK starts to fall |
| Hold, pin rising after the CLK rise | GCLK moves by less than 10% of VDD over the whole high phase, and IQ holds 0 when CLK starts to fall |
| Hold, pin falling after the CLK rise | the GCLK pulse is whole (its delay no more than 10% above the settled one, at its high rail until CLK falls), and IQ holds 1 when CLK starts to fall |

The high phase lasts the CLK ramp, the pin's move after the CLK threshold and its ramp, 200 ps and 12 ps
per fF of load (221 ps at 5 ps slews). IQ is read at the cell's storage node (net 9 of the kit's
extraction, `N_M3_d`) and judged at the end of the phase rather than over it, because the CLK edge couples
into that node by up to 113 mV with the state kept (review A29). The search is the flip-flops'.

Two checks of our own stand beside the comparison. One ENA setup entry (rising, 10 ps slews, BSIM-CMG) is
checked against a bisection of a deck of its own measured with ngspice's `.meas`
(`tests/test_clock_gate_spice.py`). The `liberty` stage times a one-cell design in OpenSTA, which reports
the ICG's setup and hold as a clock gating check at ENA (`report_checks` to `flop/ENA`, with SE held low by
case analysis as the `when` needs, and ENA held low for SE); the setup and hold it reads at 30 ps on the
pin and 60 ps on CLK must equal the written tables interpolated there (`tcl/clock_gate.tcl`, results in
`build/lib/MODEL/CORNER/ICGx3_ASAP7_75t_R.clock_gate.json`).

ICGx3 is in the main job and the release configurations, not in the CI sample (see CI).

## Minimum pulse widths

Every clock pin carries its minimum pulse width as a `timing_type : min_pulse_width` arc on the pin, with
`rise_constraint` for a high pulse and `fall_constraint` for a low one, over the slew index (`ramp_pulse`
template). The width is taken between the pulse's two input-threshold crossings, and a pulse too short
for its ramps to reach the rail is the triangle the two ramp lines make. Each entry is a bracket search on
the width, at each slew and the smallest load (0.72 fF), for the least width at which the cell still takes
its new state and its output delay is no more than 10% above its value with a wide pulse (both full ramps
and 200 ps). The flops and latches are measured with the data pin moving each way before the pulse, and
each entry is the worse of the two; the clock gate's high pulse with the gate enabled, and its low pulse
with ENA risen while CLK was high, so that the pulse must let IQ take 1.

| Cell | Pulses | Judged edge |
|---|---|---|
| DFFHQNx1, SDFHx2 | high and low | the rise that starts a high pulse or ends a low one |
| DHLx1 | high | the opening rise; Q must keep the new level after the close |
| DLLx2 | low | the opening fall |
| ICGx3 | high and low | the CLK rise, to GCLK's rise |

The widths of every cell on both models are in `reports/cells.md`. At large slews they are far below the
kit's (DFFHQNx1's high pulse at 320 ps is 102.88 ps on BSIM-CMG in the main job at 8f3db7e, where the
kit's table gives 321 ps): a pulse whose ramps never reach the rail still clocks the cell within the
delay criterion. `signoff` tries each pulse width at 5 ps, where the cell must work at the width and be
disturbed 30% short of it; it does not simulate ICGx3's high pulse (review A32).

One entry (DFFHQNx1, high pulse, 10 ps, BSIM-CMG, both states) is checked against a bisection of a deck of
its own measured with `.meas`, and one of ICGx3 (high pulse, 10 ps) likewise, since `signoff` does not
simulate that table (`tests/test_pulse_width_spice.py`). The `liberty` stage runs OpenSTA on a one-cell
design with a propagated clock at 60 ps (off the grid) and 200 ps (in the last interval), once with a
pulse 0.5 ps under the written width and once 0.5 ps over, for each written table: only the first may
violate, at the written width (`tcl/pulse_width.tcl`). OpenSTA checks a pulse width only where a clock
ends, so at ICGx3's CLK, whose clock passes on to GCLK, it checks none in a design; the one-cell check
disables the CLK to GCLK arc to read the table (review A30).

## Clock gate path

The second timed path runs through the clock gate. A DFFHQNx1 (`launch`) drives ENA of an ICGx3 (`gate`,
SE held low) whose GCLK clocks a second DFFHQNx1 (`capture`). The clock has a 500 ps period and 30 ps
slews, and wires of 3 fF on en and 4 fF on gclk and a 1 fF load on dout keep every load inside the index.
OpenSTA times the path with the merged ANN library and propagated clocks (`tcl/gated_path.tcl`), and
ngspice simulates the same netlist on BSIM-CMG (`decks/gated_path.sp`). Two figures are judged on each
edge, each within 10% of ngspice's (an accuracy gate, run in CI):

| Figure | From | To |
|---|---|---|
| Arrival at dout | the clock edge at the clk port | dout, through CLK to GCLK and the capture flop's CLK to QN |
| Arrival at gate/ENA | the clock edge | ENA, the launch flop's CLK to QN, which OpenSTA checks against the clock gating setup |

The ngspice run clocks five edges: the first two set en and dout, the third captures a rising D (dout
falls) while the launch flop disables the gate, the fourth is gated off (gclk and dout must stay within
10% of VDD of their rails, with the capture flop's D already moved so that a leaking pulse would show),
and the fifth captures a falling D (dout rises). OpenSTA's stage delays, the gclk slew and load, and the
clock gating setup at ENA must each be the Liberty entry at the slews and loads it reports, and its SDF
must read back with no warning and the same arrivals. A capture flop that OpenSTA clocks by anything but
clk fails the report's parse, which is what catches the CI fault `gate_arc_negative_unate`.

## Merged libraries and Yosys mapping

The `merged` stage writes one library a model and corner (`build/merged/MODEL/CORNER/`) holding every
cell written there, under one header whose `default_max_transition` is the largest of the cells'. It
lives outside `build/lib/`, whose globs the `signoff` configurations read, and the stage fails when a
configuration's globs would read it or find any cell twice. The timed paths and the mapping read it.

The `mapping` stage runs Yosys with each merged library on two designs: our own (`decks/mapped_parts.v`,
an 8-bit register with a load enable, one latch transparent high and one transparent low, each a module
of its own) and the OpenROAD flow's gcd, read in place from `$FLOW_HOME/designs/src/gcd`. `clockgate
-liberty` and `dfflibmap` take our library and ABC the kit's combinational Liberty (SIMPLE, INVBUF, AO and
OA; review A38). The stage reads Yosys's `stat -json` after `synth`, after `clockgate` and after mapping:

| Part | After synth | Mapped |
|---|---|---|
| Register with a load enable | 8 `$_DFFE_PP_` | 8 DFFHQNx1, 1 ICGx3 |
| Latch transparent high | 1 `$_DLATCH_P_` | 1 DHLx1 |
| Latch transparent low | 1 `$_DLATCH_N_` | 1 DLLx2 |
| gcd, flops | 32 `$_DFFE_PP_`, 3 `$_DFF_P_` | 35 DFFHQNx1 |
| gcd, clock gating | | 2 ICGx3 |

Any other count of one of our cells, an enable flop left after `clockgate` or a generic cell left after
mapping fails, as does any Yosys warning but the designs' own latch notes (the two latches of our design,
two in gcd's controller, which no latch survives) and ABC's two notes on the kit's cells. A part whose cell
the library does not hold is left out of that library's run and named with the reason: the CI sample has
no DLLx2, so its libraries map the register and the high latch, and gcd whole. In the main job every part
must map. OpenSTA then times each mapped netlist with propagated clocks, 30 ps input slews, 1 fF on each
output and a 1000 ps clock, and must give no warning but the kit's own on its combinational files.
`reports/cells.md` gives gcd's five worst setup endpoints on both models side by side.

## Main job

`make all` was run whole on a clean clone of commit fb48850 on 2026-12-22, with an empty cache, an empty
HOME and eight workers, on the second host (AMD EPYC) with nothing else running: 2405 s (40 minutes 5 s),
and every stage passed, with all 68 tables of the five cells meeting the bound on the grid and off it
on that host's weights
(the worst off the grid SDFHx2's SE hold rise at 255 and 258 ps, 0.89 of the bound), the mapping of every
part on both libraries, the two timed paths, and the sample stage rebuilding the committed BSIM-CMG
sample byte for byte. The commits after it give each state of a BSIM-CMG table of more than one state
its own committed start (`lib/offgrid.json`), narrow the label fault's build to the R classes, and
change documentation; none changes a table the main job writes.

| Stage | fb48850, second host |
|---|---|
| Virtual environment (pip from PyPI, empty HOME), the whole less the stages | 25 s |
| `sweep` (144 decks) | 29 s |
| `select` (176 fits) | 725 s |
| `train`, `freeze`, `veriloga`, `verify`, `netlist` | 18 s |
| `characterise` (DFFHQNx1, SDFHx2, DHLx1, DLLx2 and ICGx3 at tt, both models, full 7 x 7 constraint index, pulse widths; 23929 transients, 94% utilisation) | 1298 s |
| `compare` (3618 off-grid transients, 95%) | 258 s |
| `liberty`, `merged` | 2 s |
| `mapping` (two designs, two libraries) | 17 s |
| `borrow`, `gated` | 6 s |
| `sample` (the CI index from the cache, and 374 off-grid transients on it), `pending` | 27 s |
| Whole `make all` | 2405 s |

The run at c2a7c38 on the same host (2373 s) took 1416 s in `characterise` for 26764 transients and
221 s in `compare` for 3522; the full index now starts from the CI index's 25 points rather than 9, and
`compare` runs the fixed off-grid points too.

That host does not reproduce the committed weights. Its `select` chose another lambda or seed for the
classes, so `freeze` wrote other weight files and the ANN libraries, the ANN sample and the reports it
wrote differ from the committed ones (review A41, and R2 for the cause); so it did at c2a7c38 and at
fb48850. The runs' figures above are their times; their weights and what was built from them are not
committed. The committed weights stand. `reports/cells.md` comes from the main job's cell stages run on
the same host with them (every stage of `make all` but `select` and `freeze`, at a9d2922), and the
committed sample on the 5 x 5 index from the sample stage run there with them (at 673408d, 29210ac and
bff7304, see CI), whose BSIM-CMG files the whole `make all` at fb48850 rebuilt byte for byte. The
committed device report is the first host's, from the run at 3aa5f46 below.

The run below was on the first host, where `select` and `freeze` reproduced the committed weights.
`make all` was run whole on a clean clone of commit 3aa5f46 on 2026-12-21, with an empty cache, an empty
HOME and eight workers, one for each core of the machine: 5637 s (1 hour 33 minutes 57 s), 687 core-minutes
of user time, and every stage passed, with nothing else running. It was then run again in the same clone
with nothing changed: 46 s, 0.82% of the cold run, every run and fit from the cache. Both runs' Liberty
sample, manifest, device configuration and weights came out byte for byte as committed, and the cold run's
`build/char/`, `build/compare/` (but for the run name) and `build/lib/` byte for byte as those of the
earlier run at 8f3db7e.

| Stage | Cold run | Unchanged rerun |
|---|---|---|
| Virtual environment (pip from PyPI, empty HOME) | 57 s | |
| `sweep` (144 decks) | 73 s | 9 s |
| `select` (176 fits) | 1591 s | 2 s |
| `train` (18 fits, from the cache of `select`) | 1 s | 1 s |
| `freeze` | 0 s | 0 s |
| `veriloga` (18 modules) | 3 s | 3 s |
| `verify` | 25 s | 9 s |
| `netlist` | 1 s | 0 s |
| `characterise` (DFFHQNx1, SDFHx2, DHLx1, DLLx2 and ICGx3 at tt, both models, full 7 x 7 constraint index, pulse widths) | 3432 s | 15 s |
| `compare` (with the off-grid BSIM-CMG runs of every table) | 447 s | 2 s |
| `liberty` (with the clock gate and pulse width checks) | 2 s | 2 s |
| `borrow` | 3 s | 0 s |
| `sample` | 2 s | 2 s |
| `pending` | 0 s | 0 s |
| Whole `make all` | 5637 s | 46 s |

The virtual environment's line is the whole less the stages. The rerun took 241 s at 8f3db7e (4.1% of its
cold run). A third run in that clone, with the code of 6274cc9 (which builds the same) and once its committed
sample was its own, still took 158 s: joblib's
`Memory` read the 27196 cached transients and 144 sweeps through its pure-Python unpickler, `sweep` looked
up its 3.6 million vectors one by one, and `verify` drew its 39 plots in one process (review row A33). The
runs are now kept one pickle file a key and read with the C unpickler, the sweep vectors are taken as
column arrays, the plots are drawn in workers, and the openvaf compiles and the Liberty checks run side by
side; the key is unchanged. The earlier run's second pass was no measure of an unchanged rerun: its cold
run had rewritten the committed sample that the searches start from, so 145 transients ran afresh.

In the cold run `characterise` ran 27182 transients in 86 rounds, 25843 s of ngspice over 3431 s of wall
time on eight workers, a utilisation of 94%, and `compare` ran 3522 in 8 rounds, 3401 s over 447 s, 95%.

The figures below are from the run at 8f3db7e (5809 s), whose characterisation this run repeated byte for
byte. Both stages kept the eight workers busy: `characterise` ran 27182 transients in 86 rounds, 25849 s of
ngspice over 3379 s of wall time on eight workers, a utilisation of 96%, and `compare` ran 3522 in 8
rounds, 3733 s over 485 s, also 96%. The first round alone held 2184 runs (every delay table, pin
capacitance and settled reference of every cell on both models, and the ANN's delay tables), 482 s. The
searches then ended in this order, by the summed round times: DFFHQNx1's and DHLx1's BSIM-CMG setup and
hold at 815 s and their ANN at 977 s, the pulse widths of every cell on both models by 1338 s, the
BSIM-CMG setup and hold of SDFHx2 and DLLx2 at 2645 s and ICGx3's ENA and SE at 3034 s, and the ANN's at
3245 s and 3354 s. The rounds that only SDFHx2's full index fed held 1120 runs each and took about 170 s.

Runs per searched point, with the settled run, by where the search started (`reports/cells.md`): 5.5 to
6.0 for the ANN from its BSIM-CMG entry, 6.0 to 6.7 for BSIM-CMG from the committed sample, 7.8 to 8.3
from the CI entries interpolated, 10.8 to 11.9 from a neighbour and 11.8 to 12.4 from the first-point
estimate.

DFFHQNx1's full tables from that run were compared entry by entry with those of the search they replace:
`characterise --cell DFFHQNx1_ASAP7_75t_R` on a clean clone of 56c7370, run on the same machine on
2026-12-21. No delay or transition entry differs on either model (196 each), so the two deck settings
moved nothing. Of the 210 constraint and pulse width entries of each model, 174 differ, the largest by
-0.227 ps on BSIM-CMG (setup fall at 160 and 20 ps) and -0.232 ps on the ANN (hold rise at 80 and 320 ps),
all within the search's 0.25 ps resolution: the full index now starts from the CI entries interpolated,
so its searches stop on another femtosecond grid. The old search took 9.35 runs a point on BSIM-CMG and
8.11 on the ANN, the new one 7.90 and 6.00. The committed sample moved the same way: 19 of DFFHQNx1's 42
and 19 of DHLx1's 39 BSIM-CMG constraint and pulse width entries (15 and 22 on the ANN) are exactly one
0.125 ps step lower than at 56c7370, because the float stopping test had ended those searches at a 0.25 ps
bracket (review row DR22).

The budget, restated for the three-corner main job from these lines: the device stages, once, about 31
minutes on eight workers; the cell stages at one corner about 56 minutes of `characterise` and 8 of
`compare`. With the device stages, three corners take about 3.7 hours on eight workers if ss and ff cost
what tt does, before DFFASRHQNx1; no ss cell has been measured, and an ss transient may take longer.

## CI

The CI sample is the device kit and DFFHQNx1, DHLx1 and ICGx3 at tt: sweeps of the six tt classes at NFIN 1
to 4, one fit per tt class with the committed lambda and seed, the Verilog-A modules of all 18 classes with
their export check (operating-point and AC playback, Gummel test), each committed weight file checked
against its recorded SHA-256, the unseen-point check of all 18, and on both models DFFHQNx1 CLK to QN,
DHLx1 CLK to Q and D to Q, ICGx3 CLK to GCLK, the pin capacitances of the three cells, D setup and hold of
the flop and the latch, ICGx3's ENA and SE setup and hold, and the pulse widths, with the off-grid check
of the delay tables and the one-cell OpenSTA checks. Then the merged libraries are written, Yosys maps our
design and gcd with them (the transparent-low latch left out, as the sample has no DLLx2), the `borrow`
and `gated` stages time the two paths (accuracy gates), and `signoff run` runs on `signoff/bsimcmg.toml`,
on `signoff/ann.toml` with its eleven faults, and on the device bench `signoff/devices.toml` at tt, ss
and ff. DLLx2 is in the main job only: the CI sample takes one latch, the one on the borrowing path, and
DLLx2 is its mirror.

CI no longer sweeps or fits the twelve ss and ff classes. Its cells use the tt classes alone, and the label
fault refits the R classes at tt (the cells are the R flavour's, so a fresh SL fit would feed no arc), so a fresh ss or ff fit fed nothing that CI judges: the cells
and faults use the committed weights of every class. What CI still judges of the ss and ff classes needs
no sweep: their committed networks at the unseen points (fresh BSIM-CMG runs), their compiled modules'
export check, and the device bench at ss and ff. What CI no longer sees is a change of the
training code that breaks only the ss or ff fits, and the grid figures and overlays of those classes; the
main job sweeps and fits all 18, and its device report gives them. The CI build's own device report says
which classes it did not sweep.

CI builds the setup and hold tables and the pulse widths on a cut index, slews of 5, 20, 80, 160 and 320
ps on both axes (5 x 5), and the main job on the kit's full 7 x 7. The cut index is the smallest set of
the kit's slews whose tables meet the bound between their points. On the 7 x 7 BSIM-CMG tables of
DFFHQNx1, DHLx1 and ICGx3 (`characterise --model bsimcmg` of the three cells at f117e1e, 2026-12-22),
every subset of the seven slews was interpolated at the slews it leaves out: this one uses at most 0.66
of max(5%, 2 ps) on the 16 two-axis tables and 0.79 on the five pulse widths, while the best subset of
four slews on both axes reaches 1.08 and the best of four by five 0.90. The full search runs the CI
index first exactly as CI does, and the sample stage builds the CI index again from the cache, so the
committed sample is what CI builds.

The off-grid check runs on the cut index as on the full one, and a table that misses leaves the ANN
library, so that CI fails on the manifest. Each two-axis table of the sample gets drawn points in 5 of
its 16 cells (the main job's share, 10 of 36), each pulse width one in each of its four intervals, and
the fixed points of `zulu_finnet/offgrid_points.csv`: DFFHQNx1's D setup and hold at 28 ps on D and
113 ps on CLK, and every pulse width at 113 ps. In the sample stage at 29210ac (a clone with the
committed weights, eight workers) every one of the 37 tables of the manifest met the bound on the grid
and off it. The worst off the grid used 0.81 of the bound (ICGx3's CLK high pulse width at 53 ps,
-1.62 ps, all of it the index's own interpolation) and the worst constraint 0.56 (DFFHQNx1's D hold
with D falling at 121 and 48 ps, -1.12 ps). At the fixed points DFFHQNx1's D hold with D falling at 28
and 113 ps is 30.39 ps in the ANN library against 30.59 ps run directly, and ICGx3's CLK low pulse width
at 113 ps 66.32 ps against 67.52 ps. The sample stage at 673408d drew 10 points a table on the same index
and met the bound at every one (worst 0.81, the same pulse width).

The searches of CI start from committed values (see Setup and hold): both models' CI index from their
committed samples, the off-grid points from `lib/offgrid.json`, and the fault check's ANN searches from
the ANN's sample, so that `signoff`'s clean run of the fault command repeats the characterisation's
decks and reads them from the cache.

DHLx1 joined the CI sample when the whole CI run, with DHLx1 and the borrowing path, took 22 minutes
(1315 s at 98af988). The pulse widths of DFFHQNx1 (high and low), DHLx1 (high) and ICGx3 (high and low)
are checked by OpenSTA in the `liberty` stage, and they are in the manifest that the faults are judged
on.

ICGx3 joined the CI sample with the clock gate path, whose accuracy gate must run in CI. Hosts differ by
up to 1.6 times, so CI's time is measured as a ratio: `.ci/run` on a clean clone with an empty HOME, held
to two cores, run side by side with commit 56c7370 on two other cores of the same host while nothing else
runs. A change to the CI sample may take at most 0.9 of 56c7370's time, and the 60-minute limit must hold
on the slower host seen, where 56c7370 took 2904 s.

The pair of the 5 x 5 index and its off-grid check ran on 2026-12-22 on the second host: bc7c79a took
1180 s against 56c7370's 1215 s, 0.971 of its time, green, with every `signoff run` line in SIGNOFF PASS,
the committed sample rebuilt byte for byte and all eleven faults caught. That is over the 0.9 bound, so
it stands in `signoff/pending` (`zulu:plan:ci-time`). The cut index and its check cost 125 s more in
`characterise` than 56c7370's 3 x 3 tables of two cells (517 s against 392 s) and 107 s more in
`compare` and the stages after it (131 s against 24 s), after the committed starts above: on the same
host the first try of this index (8353699, starting the ANN from its BSIM-CMG entries, the off-grid
points from the table and the fault check's clean run from the BSIM-CMG entries) took 1782 s against
1501 s, 1.19. On the slower host, where 56c7370 took 2904 s, 0.971 is about 2820 s, under the 60-minute
limit.

| Line | 56c7370 (s) | bc7c79a (s) |
|---|---|---|
| Virtual environment | 26 | 27 |
| Unit tests (641 serial at 56c7370; 985 on two workers) | 127 | 90 |
| `sweep` (144 decks; 48 at tt) | 127 | 39 |
| `train` (18 fits; the 6 at tt) | 241 | 81 |
| `veriloga`, `verify`, `netlist` | 33 | 22 |
| `characterise` (DFFHQNx1 and DHLx1 on 3 x 3; with ICGx3 on 5 x 5 at bc7c79a, 2757 transients) | 392 | 517 |
| `compare` (452 off-grid transients at bc7c79a), `liberty`, `merged`, `mapping`, `borrow`, `gated`, `pending` | 24 | 131 |
| `signoff run signoff/bsimcmg.toml` | 7 | 15 |
| `signoff run signoff/ann.toml`, of which its faults (5 and 11) | 232, 229 | 249, 244 |
| `signoff run signoff/devices.toml` and `zulu-finnet pending` | 10 | 10 |
| Whole `.ci/run` | 1215 | 1180 |
| Share of 56c7370 | | 0.971 |

The pair that admitted ICGx3 ran on 2026-12-21 on the second host, where 56c7370 took
1200 s: 4299c36 (ICGx3 on both models on the cut index, the merged libraries, the two mappings of each,
the clock gate path and eleven faults) took 992 s, 0.827 of 56c7370's time, green with every `signoff
run` line in SIGNOFF PASS and all eleven faults caught. On the slower host that is about 2400 s, under
the 60-minute limit. ICGx3 costs most of it in `characterise`, 446 s against 389 s for 56c7370's two
cells on the old search.

| Line | 56c7370 (s) | 4299c36 (s) |
|---|---|---|
| Virtual environment | 23 | 23 |
| Unit tests (641 serial at 56c7370; 942 on two workers) | 139 | 99 |
| `sweep` (144 decks; 48 at tt) | 116 | 38 |
| `train` (18 fits; the 6 at tt) | 231 | 75 |
| `veriloga`, `verify`, `netlist` | 31 | 19 |
| `characterise` (DFFHQNx1 and DHLx1; with ICGx3 at 4299c36) | 389 | 446 |
| `compare`, `liberty`, `merged`, `mapping`, `borrow`, `gated`, `pending` | 22 | 40 |
| `signoff run signoff/bsimcmg.toml` | 7 | 13 |
| `signoff run signoff/ann.toml`, of which its faults (5 and 11) | 235, 233 | 234, 228 |
| `signoff run signoff/devices.toml` and `zulu-finnet pending` | 5 | 4 |
| Whole `.ci/run` | 1200 | 992 |
| Share of 56c7370 | | 0.827 |

The earlier pairs below ran on the first host.

Three earlier pairs ran on 2026-12-21, each a clean clone of 56c7370 on cores 0 and 1 beside a clean clone
of the commit measured on cores 2 and 3, both started in the same second, every one green with every
`signoff run` line in SIGNOFF PASS and every fault caught. f8021f5 (the shared rounds, the search starts
by source, CI's tt device sample, the parallel unit tests and the two deck settings; five faults) took 0.66
of 56c7370's time with the other four cores idle but for the time stamps of the logs. 9e5eeac (the result
store, the sweep's column look-ups, the plots, compiles and Liberty checks side by side) took 0.636; short
unit-test and export-check runs on cores 4 to 6 shared the machine for several minutes of it. eb7b60f (9e5eeac with the export
check, the weight digest and ten faults) took 0.629, with the other four cores idle but for the time
stamps. The same commit 56c7370 took 2658 to 2978 s in these pairs, so the host itself varied by about
12% between them; each pair's ratio is taken within the pair.

| Line | 56c7370 (s) | f8021f5 (s) | 56c7370 (s) | 9e5eeac (s) | 56c7370 (s) | eb7b60f (s) |
|---|---|---|---|---|---|---|
| Virtual environment | 46 | 46 | 65 | 65 | 40 | 40 |
| Unit tests (641 serial at 56c7370; 721, 727 and 751 on two workers) | 260 | 177 | 305 | 185 | 189 | 120 |
| `sweep` (144 decks; 48 at tt) | 262 | 88 | 265 | 83 | 232 | 62 |
| `train` (18 fits; the 6 at tt) | 570 | 187 | 661 | 197 | 550 | 171 |
| `veriloga`, `verify`, `netlist` | 73 | 62 | 100 | 41 | 76 | 43 |
| `characterise`, DFFHQNx1 and DHLx1 on both models | 846 | 635 | 935 | 624 | 954 | 577 |
| `compare`, `liberty`, `borrow`, `pending` | 40 | 52 | 47 | 65 | 41 | 41 |
| `signoff run signoff/bsimcmg.toml` | 14 | 15 | 15 | 20 | 12 | 17 |
| `signoff run signoff/ann.toml`, of which its faults (5, 5, 10) | 555, 547 | 491, 484 | 571, 564 | 603, 592 | 551, 543 | 586, 577 |
| `signoff run signoff/devices.toml` and `zulu-finnet pending` | 13 | 8 | 13 | 10 | 12 | 13 |
| Whole `.ci/run` | 2680 | 1764 | 2978 | 1895 | 2658 | 1672 |
| Share of 56c7370 | | 0.658 | | 0.636 | | 0.629 |

Runs per constraint point on the CI index, with the settled run: at 56c7370, 10.7 to 11.2 on BSIM-CMG
(8 to 15) and 7.6 to 8.2 on the ANN; at f8021f5, 5.5 to 6.0 on both models, every point started from the
committed sample or from its BSIM-CMG entry. The pulse widths took 10.9 to 11.8 runs a point on BSIM-CMG
and 8.0 to 8.2 on the ANN before, and 8.8 to 9.3 and 6.0 after: a state whose width is well below the
committed worst of the two states starts 0.5 ps from that worst and doubles towards its own.

The CI fault `delay_from_ramp_start` takes the latch's D to Q delay from the start of the D ramp rather
than its threshold crossing, on both device models alike. The ANN and BSIM-CMG tables then still agree,
so the comparison cannot see it; its command is the `borrow` stage, where OpenSTA's path delay came out
23.5% and 26.5% above ngspice's (140.34 against 113.61 ps falling, 139.58 against 110.36 ps rising) in the
`signoff run signoff/ann.toml` of a CI run at ff3412c on 2026-12-20 (cores 0 and 1, while other builds ran on the other six).

The fault command judges the manifest's arcs clock to output first and stops after the first arc that
misses. The four device faults of the arcs were judged on every arc (`compare --manifest lib/manifest.json
--every-arc`) on a CI build of commit ff3412c, with the networks of stage B on bound shares:

| Fault | Worst figure | Caught |
|---|---|---|
| `nfin_scaled` | DFFHQNx1 CLK to QN cell_fall +156.52 ps (+324.8%) at 5 ps, 0.72 fF; all 20 tables miss | yes |
| `charges_exchanged` | 29 of 49 DFFHQNx1 CLK to QN transients stop; DHLx1 D setup fall -3.50 ps (1.75 of the bound) at 5, 320 ps; 17 of 20 tables miss | yes |
| `flavour_labels_exchanged` | DFFHQNx1 CLK to QN cell_fall -51.54 ps (-52.6%) at 320 ps, 0.72 fF; all 20 tables miss | yes |
| `pmos_card_nmos_threshold` | DHLx1 D setup rise -4.50 ps (2.13 of the bound) at 40, 320 ps; CLK to QN within the bound (0.94 of it); 7 of 20 tables miss | yes |

The pmos card fault gives every pmos model card the nmos threshold of its flavour. It survived the review
of the standardised stage B, whose one-class networks weighted the threshold input by about 1e-4; the
networks of stage B on bound shares weight it by about 1.3 (the norm of its first-layer column for
pmos_rvt_tt), so the fault now moves the pmos current and is a CI fault. Its command simulates the clock
to output and D to Q arcs, which meet, before the constraint arcs that miss.

Five faults move both models' cells too little for any arc to see. On that CI build at ff3412c every
table stayed within its bound with `pmos_body_not_negated`, `blend_window_subtracted` and
`vbs_weight_sign`, the worst at 0.12 of it as in the clean build; the swapped frame's body voltage and the
dropped body charge passed every arc in a draw of seven device faults run on copies of a clean CI build
at 56c7370 (issue 28), where `verify`'s playback caught the first and nothing the second. Their commands are our own device checks. The export faults are judged by `export-check --corner tt` after
the build remakes the modules; the weight fault by the SHA-256 check that every stage loading a committed
network makes; the dropped body charge by the unit test of the export's contributions. The figures below
are those of the fault runs in `signoff run signoff/ann.toml` of the CI run at eb7b60f (the side-by-side
pair below), for the nmos and pmos R classes at tt; the other tt classes failed alike.

| Fault | What it plants | Figure of our check (bound) | Caught |
|---|---|---|---|
| `pmos_body_not_negated` | the pmos body voltage taken without the polarity sign in the export | pmos_rvt_tt: playback current 3.5e-3 (1e-6), charge 0.035, AC capacitance 0.27 (1e-5), Gummel symmetry; every nmos class passes | yes |
| `blend_window_subtracted` | the blend share's swap window subtracted, so the frames blend over Vds of 10 to 30 mV | playback charge 1.5e-3 and 5.1e-4, AC capacitance 0.63 and 0.41 | yes |
| `swapped_frame_body_plus_drain` | the swapped frame's body voltage taken as Vbs + Vds instead of Vbs - Vds | playback current 4.6e-3 and 5.7e-3, charge 0.058 and 0.066, AC capacitance 0.11 and 0.14, Gummel symmetry | yes |
| `body_charge_dropped` | the body's `ddt(qb)` contribution left out | `tests.test_veriloga.Contributions`: no ddt contribution on b | yes |
| `vbs_weight_sign` | the weight from Vbs to hidden neuron 6 of nmos_rvt_tt with its sign flipped | `weights/nmos_rvt_tt.json` SHA-256 disagrees with its record | yes |

The CI fault `gate_arc_negative_unate` writes ICGx3's CLK to GCLK arc `negative_unate` and leaves every
table as measured, so the comparison, the one-cell checks and the mapping pass. Only the clock gate path
sees it: OpenSTA then clocks the capture flop by the inverted clock from the clock's fall at 250 ps, and
the `gated` stage fails on the report's startpoint ("capture (rising edge-triggered flip-flop clocked by
clk')") in the `signoff run signoff/ann.toml` of the CI run at 4299c36 in the pair above. The borrowing
fault `delay_from_ramp_start`, whose build now also writes the merged libraries, was caught in the same run
with 140.34 against 113.61 ps falling and 139.58 against 110.36 ps rising, as before.

The body charge is the one fault that no cell bench can see: the body row of the networks' capacitances
is under 1e-22 F at the playback points, because the kit's own body charge is that small. The export
check's AC playback sees it as well: on the six tt classes, each capacitance column then summed to 4.8e-7
to 9.3e-7 of its largest entry (bound 1e-12) and the body entries differed from the network's by 2.8e-5
to 6.4e-5 (bound 1e-5, entries under 1 aF taken at that level), measured by `export-check --corner tt` on
the build folder of the main job at 8f3db7e, with the patch applied to the package as committed at 3aa5f46
(but for `device/sweep.py`, which the check does not run). The resistor
floor raised from 1 mOhm to 10 Ohm moves both models' netlists alike, so no comparison can see it; the unit
tests catch it (review row A35), so it has no fault entry.
