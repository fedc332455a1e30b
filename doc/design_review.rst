Design review
=============

The design review is kept as a table of failing cases. Each row gives the case, its severity, the fix in
the design (or the reason there is none), and the test, run or pending row that covers it. Rows DR1 to
DR9 come from the first review of the architecture, DR10 to DR14 from its second round (the change
of the device fit), DR15 to DR19 from its third round (the fit objective, the clock gate, mapping
and the netlist changes) and DR20 to DR29 from its fourth (search starts, shared rounds, corners, the CI
yardstick and the next release), R1 to R3 from the review of the plan, and A1 onwards from changes made while the
samples were built. A row whose part is not built yet names
its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 34 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The 5-10-5-4 network of the nanosheet paper misses the 5% current bound, so a library built only
       from released classes would be empty and no fault could be shown.
     - high
     - Stage B (Levenberg-Marquardt) refines stage A and both are reported. A class is released only when
       it meets both device bounds; a class that misses stands in ``signoff/pending`` with its measured
       error and is still used for the cell study. The ANN Liberty holds only the edges that meet the arc
       bound. Neither the bound nor the network is changed.
     - ``reports/devices.md`` (unseen points); ``zulu-finnet pending`` fails CI when a missing class is not
       listed with its measured error or a passing class is still listed (``tests/test_pending.py``).
   * - DR2
     - A setup bracket of 3 x slew misses constraints of 40 to 60 ps at 5 ps slews (ICGx3 ENA setup).
     - high
     - The search starts from an estimate with the half-width of its source (DR22: 0.5 ps from the
       BSIM-CMG or committed entry, 2 ps from interpolated entries, 4 ps from a neighbour or the
       first-point estimate), doubles until the half-width passes 1 ns and fails after that; a point
       whose bracket never holds the crossing is never clamped. ICGx3's ENA setup at 5 ps slews is in
       the main job's tables.
     - ``tests/test_setup_hold.py`` (a crossing inside the first bracket, below and above it);
       ``tests/test_starts.py`` (just inside and just past the reach of each half-width).
   * - DR3
     - CI as first planned needs about 110 minutes on 2 cores.
     - high
     - CI builds the device kit at tt and DFFHQNx1 at tt only, trains once per network with the committed
       lambda and seed, and runs ``signoff run`` on that sample.
     - The CI section of ``README.md``, each line with the run that measured it.
   * - DR4
     - The model cards default to l = 21 nm while the cells use 20 nm; a kept ``L=`` stops every ANN deck.
     - high
     - Every sweep and point deck sets ``l=20n``; the BSIM-CMG netlist writes ``l=20n`` after checking the
       kit's length, and the ANN substitution checks 20 nm and then drops L. Any other length, or none,
       stops the substitution.
     - ``tests/test_netlist.py`` (six cells read from the kit, a 21 nm device and a device with no length
       must stop it).
   * - DR5
     - On the Vd = Vs diagonal the current and Qd - Qs targets divide by zero and standardisation turns
       NaN.
     - high
     - The 289 diagonal rows carry the Vds = 0 limits instead: the small-signal drain conductance g_ds0
       for output 1 and the slope of Qd - Qs from the capacitance matrix for output 4. Where no limit is
       given (an unseen point exactly at Vds = 0, say) the two outputs are masked.
     - ``tests/test_dataset.py`` (2312 and 2601 valid rows without the limits, 2601 for all four with
       them; no non-finite target where the mask is set); ``tests/test_sweep.py`` (g_ds0 against a
       central difference of the DC current, nmos and pmos).
   * - DR6
     - A latch has no clock-to-output delay to push out near its closing edge.
     - high
     - Latch setup is the least offset before the closing edge at which the D to Q delay, measured from
       D, is no more than 10% above its value with D in the middle of the transparent phase and Q keeps
       the new level. Hold is the least offset after the closing edge at which the change of D moves Q
       by less than 10% of VDD, from the first of the closing edge and the move of D to the end. The
       window holds the closing edge's own coupling into Q: with D moved 400 ps after closing, Q moves by
       less than 2% of VDD on BSIM-CMG at 5 and 320 ps slews, both latches and both edges.
     - ``tests/test_latch.py`` (each criterion just inside and just past its limit);
       ``tests/test_latch_spice.py`` (one setup and one hold entry of DHLx1 against a bisection of a deck
       of its own); ``tests/test_latch_coupling.py`` (the closing edge's coupling); the latch constraint
       runs of DHLx1 and DLLx2 at tt on both models (cell report).
   * - DR7
     - Yosys maps nothing with a one-cell sequential library.
     - high
     - The ``mapping`` stage maps with the merged library of each model and corner and reads the kit's
       combinational Liberty (all four groups, review A38) for ABC, never copied.
     - ``tests/test_mapping.py`` (``YosysRuns``); the ``mapping`` stage of CI and the main job.
   * - DR8
     - A random 80/20 split puts NFIN twins of validation rows in training, so overfitting never shows.
     - high
     - The split is by group (flavour and bias point), each group gives one NFIN copy, and NFIN 4 is kept
       for the unseen points.
     - ``tests/test_dataset.py`` (no group on both sides, one copy per group).
   * - DR9
     - The device bounds do not imply the arc bound.
     - medium
     - The arc bound is checked directly at every table entry. The derivation is recomputed from the six
       cells in the device report. For DFFHQNx1 CLK to QN one BSIM-CMG transient switched 8 signal nets
       carrying 56 terminal fins (the design's estimate was 42), and the weakest drive, one R fin at ss
       with \|Vgs\| = VDD and \|Vds\| = VDD / 2, is 13.8 uA (pmos), so charge errors of 0.4 aC per fin
       that all add move the arc by 1.6 ps, inside its 2 ps. If every signal net of a cell switched,
       the same sum would exceed 2 ps in all six cells (2.1 to 4.5 ps). The smallest signal nets are
       diffusion nodes between stacked devices with about 0.016 fF of wire (junction capacitance not
       counted), where the current bound's 0.25 aC per fin is about 2.3% of the node charge, not under
       0.2%; nets that carry a gate stay at 0.08% to 0.10%.
     - ``reports/devices.md`` (device bounds from the cells); ``tests/test_bounds.py``; pending:
       ``zulu:plan:off-grid-comparison``.
   * - DR10
     - With one network per class the flavour threshold is constant in every training set, so its
       standardisation divides by a zero spread, and a fault that only exchanges the flavour values
       moves nothing.
     - high
     - The fifth input is standardised with the mean and spread of the three flavours' thresholds at the
       corner, and a corner whose thresholds have no spread stops the assembly. The label fault exchanges
       which sweeps train the R and SL networks.
     - ``tests/test_dataset.py`` (one class gives finite inputs, the statistics of three flavours, no
       spread fails); ``signoff run signoff/ann.toml`` (fault ``flavour_labels_exchanged``).
   * - DR11
     - The models are built from committed weights, so a fault planted in dataset assembly or training
       reaches no arc; a cache keyed on one function's source returns a stale fit after the training code
       changes.
     - high
     - Each stage A and stage B fit is cached under the SHA-256 of its dataset bytes, its settings, the
       source of every module of ``zulu_finnet/device/`` and the numpy and scipy versions. The label
       fault's build (``zulu-finnet refit``) retrains the R classes at tt, which the R cells use, with
       their committed lambda and seed and exports the Verilog-A and the ANN netlists from that fresh fit.
     - ``tests/test_train.py`` (a changed training module retrains, a changed dataset or lambda changes the
       key); ``signoff run signoff/ann.toml`` (fault ``flavour_labels_exchanged``).
   * - DR12
     - With a fixed 3 x slew + 20 ps half-width a constraint point costs 11 to 15 runs, and selection over
       18 classes x 24 candidates takes 8 to 15 core-hours.
     - high
     - The constraint search starts at a 4 ps half-width and doubles up to eight times; its runs per point
       are in the cell report. Lambda is chosen on the R class at tt of each polarity and kept for the
       polarity's other classes, which try eight seeds each: 176 fits, run as cached fits spread over the
       pool's workers.
     - The README's main-job times; ``reports/cells.md`` (runs per constraint point).
   * - DR13
     - Uniform unseen and selection draws put about one point at \|Vds\| above 0.75 V with gate drive 0.1
       to 0.45 V, where a fit can be 20% off while meeting the bound elsewhere.
     - medium
     - Both draws are stratified: each \|Vds\| band (0 to 50, 50 to 200, 200 to 800 mV) by gate-drive band
       (under 0.1, 0.1 to 0.45, above 0.45 V) holds at least 30 points, and one point in ten lies within
       5 to 25 mV of two or three faces of the cube. The device report adds the worst error over every
       grid point and the error by band.
     - ``tests/test_verify.py`` (band counts, edge share, clearance); ``reports/devices.md`` (grid points,
       bands).
   * - DR14
     - A byte-for-byte rebuild across a landing that also adds constraint arcs either fails or is
       regenerated and checks nothing.
     - medium
     - The layout move (``device/``, ``arcs/``, ``cells.py``, ``liberty/``) is its own commit, after
       which the sample and ``lib/manifest.json`` rebuilt byte for byte from the main job's
       characterisation cache; the Liberty header was first changed to name the generating stage rather
       than a source file, which the move would have made untrue. The constraint arcs came in a later
       commit with a test that the groups the sample held before them are unchanged. That test compares
       with a copy of the sample without its constraint groups, which is cut again when the device models
       or the netlists change: stage B on bound shares changed every ANN entry, and the resistor floor
       moved BSIM-CMG entries by up to 0.01 ps and one setup entry by one bisection step (0.25 ps).
     - The move commit; ``tests/test_liberty.py`` (``SampleKeepsItsGroups``, with a changed entry that
       must be found).
   * - DR15
     - A merged library written into ``build/lib/<model>/<corner>/`` is matched by the ``lib`` and
       ``[[rebuilt]]`` globs of every ``signoff`` configuration, so ``signoff`` finds each cell twice and
       refuses to run.
     - high
     - Merged libraries are written by the ``merged`` stage to ``build/merged/<model>/<corner>/``. The
       stage fails when a merged file lies under any configuration's globs or when any configuration's
       globs find a cell twice, and a test shows that a merged file copied into ``build/lib`` is found.
     - ``tests/test_merge.py`` (``SignoffGlobs``, ``MergedStage``); the ``merged`` stage of CI and the
       main job.
   * - DR16
     - OpenSTA reads a ``min_pulse_width`` group with ``constraint_high`` and ``constraint_low`` without a
       warning and checks it nowhere, and one value at the smallest slew understates the width at 320 ps
       many times over.
     - medium
     - Held for the plan: pulse widths are ``timing_type : min_pulse_width`` arcs with
       ``rise_constraint`` and ``fall_constraint`` tables over the slew index, with an OpenSTA test of a
       pulse just under and just over the written width. Not built yet.
     - Pending: the ``zulu:arc:*/CLK/min_pulse_width/*`` rows and the SETN and RESETN rows of
       DFFASRHQNx1.
   * - DR17
     - A merged library without ICGx3 or DLLx2 makes Yosys fall back without a message (enable
       multiplexers, a latch transparent low mapped to DHLx1 behind an inverter), and it still exits 0.
     - medium
     - The ``mapping`` stage reads Yosys's ``stat -json`` counts after ``synth``, after ``clockgate`` and
       after mapping, fails unless every cell of ours appears with exactly its expected count, no enable
       flop is left once clock gating ran and no generic cell is left, and names each part left out for a
       missing cell; in the full scope a part left out fails. A Yosys run of the transparent-low latch on
       a library without DLLx2 maps it to DHLx1 behind an inverter with exit status 0, and the count
       check names both cells.
     - ``tests/test_mapping.py`` (``JudgeCounts``, ``YosysRuns.test_silent_fallback_is_caught``); the
       ``mapping`` stage of CI and the main job.
   * - DR18
     - The loaded CI run took 1.76 times the idle one, so an admission limit of 35 idle minutes is about
       61 loaded, past the 60-minute limit; stage B on bound shares runs every fit to its 300 evaluations.
     - medium
     - A cell or corner joins the CI sample only while the idle CI time stays under 30 minutes. Both
       times are measured again after each change to the sample or the fit and written in the README.
       Stage B is reduced by a QR factorisation of [J r] before MINPACK sees it (A25). After the change
       CI took 2356 s idle and 2360 s under load, on a machine that then ran the same decks about twice
       as slowly as at the earlier figures; run side by side there, the commit before the change took
       2565 s and the change 2394 s, so the 18 fits cost less than before. The idle figure is over 30
       minutes, so nothing joins the CI sample.
     - The CI section of ``README.md`` (an idle and a loaded run, and the side-by-side runs).
   * - DR19
     - The main job was stated at 10 core-hours, but SDFHx2's full constraint tables alone are about 6
       core-hours a corner with the netlist fix, and the whole job about 29 core-hours at three corners.
     - medium
     - ``make all`` was run whole at ab6be80 (6942 s on eight workers with an empty cache), and the README
       restates the budget from its stage times: SDFHx2's constraints about 44.5 minutes (5.9
       worker-hours) a corner, the cell stages 83 minutes a corner, the device stages 31 minutes once,
       about 4.7 hours at three corners before ICGx3, DFFASRHQNx1 and the pulse widths. No cell at ss has
       been measured yet, so the ss line is an assumption.
     - The Main job section of ``README.md``; pending: ``zulu:corner:ss``.
   * - DR20
     - ``signoff`` judges every cell of a configuration at every corner, so adding ss and ff to the CI
       configurations, which list DHLx1, makes the check look for DHLx1 at ss and fail on every landing;
       the ss and ff merged libraries have no ICGx3, so gcd's enabled flops keep their multiplexers.
     - high
     - Held for the plan: the corner sample gets its own pair of configurations (DFFHQNx1 at ss and ff),
       with a test that every configuration's cells and corners are exactly what the build writes, and
       gcd's clock gating is a part left out and named where the library has no ICGx3. Not built yet,
       because no cell is characterised at ss or ff.
     - Issue 29 (the ss corner, part one) builds it; pending: ``zulu:corner:ss``, ``zulu:corner:ff``.
   * - DR21
     - CI at 56c7370 took 1826 s on one host and 2904 s on another; with ICGx3, the gated path and
       DFFHQNx1 at ss and ff it would come to about an hour on the slower host.
     - high
     - Commit 56c7370 is the yardstick: each change to the CI sample is measured side by side with it,
       idle, on the same host and two pinned cores, and may take at most 0.9 of its time. Cuts come
       first; items join one at a time.
     - The CI section of ``README.md`` (the side-by-side runs); issue 27 (the tt device sample, parallel
       tests and the deck settings) makes the cuts.
   * - DR22
     - From a 0.5 ps half-width, eight doublings reach only 128 ps, so a committed sample with no file
       for a corner, an entry at another slew or a definition change of more than 128 ps makes a
       BSIM-CMG search fail; a float stopping test can move an entry by 0.125 ps on a repeat search.
     - high
     - Doublings run until the half-width passes 1 ns (8 from 4 ps, 9 from 2 ps, 11 from 0.5 ps); the
       committed entries are looked up by slew value; a missing source falls to the next row of the
       start table and the stage prints the points started from each source; offsets, half-widths and
       the stopping test are whole femtoseconds. The float test had stopped some searches at a 0.25 ps
       bracket: in the main job at 8f3db7e, started from the committed sample, 19 of DFFHQNx1's 42
       BSIM-CMG constraint and pulse width entries on the CI index came out exactly one 0.125 ps step
       lower, and the committed sample was rewritten from that run.
     - ``tests/test_starts.py`` (the reach just inside and just past for each half-width, a search with
       no sample, with a sample on another index and with entries 300 ps off); the start-source lines
       of the main job's ``characterise``.
   * - DR23
     - A corner budget of about an hour disagrees with the measured lines: about two hours of cell
       stages at tt, longer at ss, 1.6 times longer on the slower host.
     - medium
     - Held for the plan: the corner budget is restated from the first ss run of DFFHQNx1, per host,
       and a corner whose projection passes four hours is split over two runs with the cache carrying
       the work.
     - Issue 29 (the first ss run) and issue 30; pending: ``zulu:corner:ss``.
   * - DR24
     - A second network of the two-step structure cached without the first network's weights in its key
       is exported with a stale second network after the first is reselected; a second network that
       learns a remainder of the prior is a residual method, not the S21 paper's structure.
     - medium
     - Held for the plan: the first network's weight-file bytes are part of the second fit's key, with a
       test that a changed first network refits, and the second network takes the bias and the first
       network's outputs and gives the whole value. Not built yet.
     - The next release's two-step structure, not filed as an issue yet; issues 32 and 33 build the
       first structure (16-8-1).
   * - DR25
     - A gate that holds CI's fresh fits to the committed networks within 1% of the device bounds cannot
       hold across hosts: a last-bit change of the inputs moved stage B's worst current error from 0.47%
       to 0.88% (nmos R tt).
     - high
     - No such gate. ``freeze`` records each weight file's SHA-256 beside its lambda and seed in
       ``weights/networks.toml``, and every stage that loads a committed network checks it first, so
       CI stops at its first device stage when a digest disagrees, is missing or is garbled.
     - ``tests/test_weight_digest.py`` (one changed byte, a missing and a garbled record, a missing and a
       garbled weight file, ``freeze`` recording what it writes); the CI fault ``vbs_weight_sign``.
   * - DR26
     - The operating-point playback of the body charge reads values the module computes, so deleting
       ``I(b) <+ ddt(qb)`` changes nothing it reads.
     - high
     - An AC playback at 1 MHz, one terminal driven at a time, compares each capacitance column with the
       network's charge derivatives (central differences at 1 uV, within 1e-5) and checks that each column
       sums to zero (within 1e-12 of its largest entry); a unit test checks a ``ddt`` contribution on each
       terminal. Both run in ``verify`` and in ``export-check``, the command of the export faults.
     - ``tests/test_veriloga.py`` (``ACPlayback``, ``ACGaps``, ``Contributions``); the CI faults
       ``pmos_body_not_negated``, ``blend_window_subtracted``, ``swapped_frame_body_plus_drain`` and
       ``body_charge_dropped``.
   * - DR27
     - With the CI index searched in one wave and no committed entry, every point takes the first-point
       estimate, 980 ps at a 320 ps slew, whose 1 ns reach stops short of entries near -50 ps, and one
       failed BSIM-CMG point stops every cell of a shared round.
     - high
     - The CI index goes in anti-diagonal waves from neighbour starts where no committed entry starts
       it, and only its (5, 5) point takes the first-point estimate; it goes in one wave only when every
       point has a committed entry. A failed cell stops only its own tasks.
     - ``tests/test_starts.py`` (entries near -50 ps at a 320 ps slew found from neighbours, and the same
       point failing from the first-point estimate); ``tests/test_rounds.py`` (one cell failing while
       another finishes).
   * - DR28
     - If every cell ran on BSIM-CMG before any ANN run, one failing cell would leave the corner's whole
       ANN half unmade; a run read mostly from the cache reports a low utilisation with nothing wrong.
     - medium
     - A cell's ANN searches of a procedure join the rounds as soon as its BSIM-CMG entries of that
       procedure are found, and the ANN delay tables and capacitances join at once; a failing cell is
       named, its tasks are stopped and its files removed, and the stage fails at its end; utilisation
       counts fresh runs only.
     - ``tests/test_rounds.py`` (the order of the ANN tasks, one cell failing, the utilisation against a
       hand calculation); the utilisation lines of the main job's ``characterise`` and ``compare``.
   * - DR29
     - The issues as drafted were far over a working session with their runs.
     - medium
     - The cost work, the ss corner and the 16-8-1 family are each split in two, and the fault repairs
       measure CI side by side like every other change.
     - The issues as filed (26 and 27, 29 and 30, 32 and 33, 28).
   * - R1
     - Where the correct output is no edge (ICGx3 ENA or SE falling setup, DFFASRHQNx1 removal), a 10%
       pushout rule finds the point where a nearly normal edge still escapes, so a runt GCLK pulse or a
       lost state passes timing.
     - high
     - Held for the plan. Such a constraint is the offset beyond which the output moves by less than 10%
       of VDD and the stored state is kept. Not built yet; no simulation was run because neither cell is
       characterised.
     - Pending: ``zulu:rule:no-edge-constraints``.
   * - R2
     - Retraining on another CPU does not reproduce the weights, so the committed ANN sample may fail the
       1% rebuild check on a clean clone.
     - high
     - Held. With the first recipe's lambda and seed, scaling every standardised training input by one
       unit in the last place moved the stage A weights by up to 0.046, far beyond rounding, and stage B
       brought the two fits back within 0.0013 of each other. With the standardised stage B the same
       test moved the stage B weights of the R classes at tt by 2.9 (nmos) and 2.1 (pmos), and their
       worst unseen-point current errors from 8.72% to 9.66% and from 5.73% to 7.11%. With stage B on
       bound shares it moved them by 3.4 and 3.6, and the errors from 0.47% to 0.88% and from 0.69% to
       1.34% (``reports/rounding.md``): stage B stops on a count of evaluations and can end in another
       minimum, which now still lies well inside the bound.
       The stage B weights are therefore committed under ``weights/`` with their generator, the ANN models
       and the Liberty sample are built from them, and CI retrains and reports the fresh fit beside the
       committed one.
     - ``reports/rounding.md``; ``reports/devices.md`` (committed and fresh fits); ``signoff run``
       ``rebuilt`` on ``lib/``.
   * - R3
     - No minimum pulse width is characterised, so a clock or reset pulse too short to load the latch
       passes timing.
     - high
     - Held for the plan. ``min_pulse_width`` for CLK high and low and for SETN and RESETN low, found by
       bisection on the width, is added to the design and listed until built.
     - Pending: ``zulu:arc:DFFHQNx1_ASAP7_75t_R/tt/CLK/min_pulse_width/high`` and ``/low``, and the SETN
       and RESETN rows of DFFASRHQNx1.
   * - A1
     - The network's charges are trained on Vd >= Vs only, so after the drain and source swap their first
       derivatives jump at Vds = 0 (C_gd changed by up to 40% across it on nmos at tt). Every latch
       holds devices at Vds = 0, and gear integration stalled with "timestep too small" in the first
       picoseconds of the ANN flip-flop transients.
     - high
     - Both frames are evaluated and their charges are blended over \|Vds\| < 10 mV with a quintic
       smoothstep, in the Verilog-A module and in numpy alike. The current keeps the hard swap, which is
       already continuous in its first derivative; a blended current stopped the flip-flop's operating
       point from converging in ngspice.
     - ``tests/test_veriloga.py`` (playback to 1e-6 with four points inside the blend window);
       ``tests/test_network.py`` (antisymmetry of the swap).
   * - A2
     - The extracted cell netlists hold 1e-5 ohm resistors. With gear integration and KLU, 15 of 49 ANN
       and 1 of 49 BSIM-CMG delay transients of DFFHQNx1 stopped with "timestep too small"; the default
       solver cannot find the BSIM-CMG operating point at all.
     - high
     - The testbenches use trapezoidal integration with KLU and a 1 ps step limit. A transient that still
       stalls is run once more with a 0.9 ps limit, and the characterisation names each such point.
       Trapezoidal against gear differed by at most 0.06 ps and 0.3% on the BSIM-CMG table.
     - ``retried`` in the characterisation results; ``tests/test_pool.py``.
   * - A3
     - With one flavour the threshold input is constant, and its standard deviation came out as 1.6e-14
       instead of zero, so any rounding of the threshold in a model card moved that input by 1e13.
     - high
     - A column constant to rounding is centred and left unscaled.
     - ``tests/test_dataset.py``.
   * - A4
     - Currents under about 1 pA per fin lie inside ngspice's abstol; 402 pmos points with Vd > Vs read
       exactly zero, which the softplus conversion cannot invert. A tighter abstol made one sweep deck run
       for more than ten minutes.
     - medium
     - The current target is held from below at 1 pA per fin x (1 - exp(-Vds / Vt)), with Vt from the
       corner's temperature. A flat 1 pA floor made Id / Vds of the off rows grow as Vds fell and put a
       bump into the target near Vds = 0. The device bound's floor is 10 nA per fin, four decades above.
     - ``tests/test_dataset.py`` (a current just above and just below the floor; the diagonal held at
       1 pA / Vt per fin).
   * - A5
     - A planted fault can break the ANN cell so that its transient fails or its output never crosses;
       a fault build that characterises would then crash, which is no catch.
     - medium
     - The fault build only remakes the netlist or the compiled model. The fault command re-simulates the
       ANN arcs of the committed manifest and counts a point that cannot be simulated or measured as a
       miss of its table, printed with its reason.
     - ``signoff run signoff/ann.toml`` (faults); ``tests/test_compare.py``.
   * - A6
     - The planted fault that exchanges the drain and source charge contributions is caught only
       through transients that cannot run. With the first recipe's weights, 28 of the 49 CLK to QN
       transients stalled with "timestep too small"; at the 21 that ran, the worst entry moved by
       -1.87 ps (-3.9%), inside the bound. With the R-at-tt networks of the second recipe only 2 of 49
       stalled, and at the 47 that ran the worst entry moved by -1.87 ps (-3.8%). With the per-class
       networks (``signoff run signoff/ann.toml`` on the main job's clone at commit c58d02b) 15 of 49
       stalled, and at the 34 that ran the worst entry moved by -2.23 ps (-4.6%), still inside the bound.
       The exchange gives the drain a self capacitance of the sign of C_sd, so the stall is the fault's
       own effect, but no measured entry shows it.
     - medium
     - Judged again on the constraint arcs of the CI index (``compare --manifest lib/manifest.json
       --every-arc`` on a patched copy at e260619): CLK to QN still stalls at 15 of 49 points, and D's
       hold_rising fall_constraint now misses at a measured entry, +2.50 ps (+5.7%) at 320 ps on both
       slews, 1.15 of the bound, where the run did not stall. Setup rise meets; hold rise and setup
       fall miss with 4 and 5 points unmeasured. The fault command stops after CLK to QN, so CI's catch
       is still the stalls.
     - ``signoff run signoff/ann.toml`` (faults, ``charges_exchanged``).
   * - A7
     - The residual weight min(1, \|Id\| / (10 nA x NFIN)) is 0.1 on every diagonal row, where Id is zero,
       although the strong-inversion diagonal sets Id / Vds of every point with small \|Vds\|.
     - medium
     - A diagonal row is weighted like its nearest near-zero row: its current is taken as g_ds0 x 5 mV.
     - ``tests/test_dataset.py`` (weights within 0.1 and 1, limits just past each end).
   * - A8
     - A selection set that holds NFIN 4 would choose lambda and seed partly on the extrapolation that
       the unseen points are meant to test.
     - low
     - The selection set is drawn like the unseen points with its own seed, but with NFIN 1 to 3 only.
     - ``tests/test_verify.py`` (selection NFIN and no shared point).

   * - A9
     - A device bench that reads its BSIM-CMG figures from the project's cache would repeat the verify
       stage's numbers instead of simulating, so the sign-off row would judge nothing new.
     - medium
     - The bench builds its decks on the sign-off tool's corner header (``$SIGNOFF_HEADER``, which
       includes the kit's model card and sets the temperature) and runs them outside the cache at every
       call. It uses the unseen points and committed networks of the device report, so its figures
       repeat the report's when the header and the kit card agree.
     - ``signoff run signoff/devices.toml``.
   * - A10
     - At ngspice's default reltol of 1e-3 a DC sweep keeps a linearised Newton step, which gave a correct
       export an odd-symmetry error of 6.2e-4 and a slope jump of 9e-5 in the Gummel test, so a sound
       model would fail and a real kink could hide under the solver's error.
     - medium
     - The Gummel deck is solved to reltol 1e-9 and abstol 1e-18 A. Correct exports then measure 2e-14
       or less, against bounds of 1e-6 (current at Vx = 0, odd error) and 1e-5 (slope jump), and the
       planted reverse-branch faults 0.3 or more.
     - ``tests/test_gummel.py`` (a slope jump at 0.98 and 1.02 of the bound, a factor of 2, a sign flip,
       three faults planted in exported modules).
   * - A11
     - Counting every net that moves by half of VDD during the CLK to QN arc also counts the CLK and D
       nets, which the testbench drives from ideal sources that absorb any charge error.
     - low
     - Input pins are left out of the switched nets; both QN edges are measured in one transient at the
       smallest slew and load of the index, and the worse edge is used.
     - ``tests/test_bounds.py`` (the half-VDD rule at 0.49 and 0.51 of VDD).
   * - A12
     - A class is released on its 500 unseen points alone, and a grid corner can still miss: nmos_slvt_ss
       meets 3.6% at the unseen points and is released, while its worst grid point (Vg 0.2 V, Vd 0.8 V,
       Vs 0, NFIN 3) is 5.1% and 5.3% at NFIN 4. This is the case of DR13 on a class that passed.
     - medium
     - None yet. The design releases on the unseen points only, and a grid figure that gates the release
       is a change of the specification that has not been made. The grid worst of every class stands in
       the device report beside its release, so the gap is visible.
     - ``reports/devices.md`` (grid points).
   * - A13
     - A constraint bench that loads the state with edges of the table's slew runs 5 to 6 ns at 320 ps
       slews with a 1 ps step, 5 to 7 s a run, and puts the SDFHx2 tables past the main job's time.
     - medium
     - Only the judged clock edge and the constrained pin's judged edge carry the table's slews. The
       state-loading clock edge and, for hold, the pin's return to the captured level are 10 ps ramps
       that settle 150 ps before the judged edge. The settled delay is taken with the pin two ramps and
       200 ps away from the clock edge.
     - ``tests/test_setup_hold.py`` (offsets between input thresholds, both orders of the hold
       edges); ``tests/test_setup_spice.py`` (a bisection of a deck of its own with the state loaded
       long before, within 0.5 ps).
   * - A14
     - The CI sample's constraint index is cut to 5 x 5 (5, 20, 80, 160 and 320 ps), while the committed
       sample is compared byte for byte with what CI builds; a sample written from the full 7 x 7 tables would
       fail that comparison, and one rebuilt from a separate CI run would not be the main job's.
     - high
     - The full search runs the CI index first, wave by wave exactly as CI does, and the rest after;
       the sample stage builds the CI scope again from the pool cache into ``build/sample``. Arc rows of
       the pending list are the full library's: on the cut index an arc that misses must have its row,
       and no row is retired or has its figures checked there.
     - ``tests/test_setup_hold.py`` (the CI index is the first phase); ``signoff run`` (``rebuilt``)
       on CI's own build.
   * - A15
     - The fault command simulated every manifest arc of a faulty build; with the constraint tables that
       is about 300 ANN runs a fault, about 3 minutes on 2 cores each, in a CI already near 40 minutes.
     - medium
     - Arcs are judged in the registry's order, clock to output first, and the command stops after the
       first arc that misses, printing the entries it did not simulate. ``compare --manifest M
       --every-arc`` simulates them all; the re-judging of the faults on the constraint arcs in the
       README was made that way.
     - ``tests/test_compare.py`` (the order, and the entries left after a miss).
   * - A16
     - Off the grid, the ANN table interpolated against a direct BSIM-CMG run also measures the index
       itself: a coarse index fails an exact model.
     - medium
     - The BSIM-CMG table is interpolated at the same points and its own error is reported beside the
       ANN's, so an index that needs points shows as such. The check runs on every table on its own
       index, the CI sample's cut constraint index included, at the drawn points and at the fixed points
       of ``zulu_finnet/offgrid_points.csv``; a table that misses leaves the ANN library.
     - ``tests/test_offgrid.py``; the cell report (index's own off-grid error); CI's ``compare`` on the
       committed sample's index.
   * - A17
     - SDFHx2's SE changes the stored value only where D and SI differ; measured in one such state, the
       other could be the tighter.
     - medium
     - SE setup and hold are searched in both states (D = 1, SI = 0 and D = 0, SI = 1) and each entry is
       the larger. D is measured with SE = 0, SI = 0 and SI with SE = 1, D = 0 only, under ``when`` on
       SE; the other side level of the unselected input is not measured.
     - ``tests/test_setup_hold.py`` (the larger state in both orders).
   * - A18
     - With its output unloaded, SDFHx2's pin capacitance benches have no operating point that ngspice
       finds at some static states: gmin and source stepping fail, and ngspice's own transient search
       (100 ns steps over 10 us) crawls for many minutes; at other states KLU calls the matrix singular
       or the transient stalls. No run counts limit that search.
     - high
     - The capacitance decks set the search to 10 ps steps over 1 ns (``optran 1 1 1 10p 1n 0``), which
       ends in seconds and leaves DFFHQNx1's capacitances bit for bit as they were. A deck that still
       stalls or meets a singular matrix runs once more with every node shunted by 1 TOhm, which carries
       under 3e-22 C over the window against about 3e-16 C through the pin. The delay and constraint
       benches keep ngspice's default search; a run of theirs that crawled would hold the main job. The
       characterisation records every constraint entry of which a run took its second deck; in the whole
       ``make all`` at ab6be80, with the resistor floor, none did, on any cell or model.
     - ``tests/test_bench.py`` (the capacitance decks and their second deck); ``tests/test_pool.py``
       (a singular matrix runs the second deck once); ``tests/test_setup_hold.py`` (SecondDeck: second
       deck runs counted per entry, in the search and the settled run); ``reports/cells.md``.
   * - A19
     - An SDFHx2 transient costs about 15 Newton iterations a time point (49461 for 3374 points in a
       2 ns constraint bench, 29 s), ten times a DFFHQNx1 run; its 7 x 7 constraint tables, 16 cases on
       two models, are several hours of the main job on eight cores.
     - medium
     - The resistor floor of the netlist writer (row A26): one of SDFHx2's four 10 uOhm resistors, in
       the PMOS half of the scan mux, caused the iterations. With the floor, the full 7 x 7 tables ran in
       the whole ``make all`` at ab6be80 in about 30 minutes on BSIM-CMG and 14.5 on the ANN on eight
       workers, 8.7 to 10.1 runs a point on BSIM-CMG and 8.1 to 8.3 on the ANN, and every table met the
       bound on the grid and off it.
     - The Main job section of ``README.md``; ``reports/cells.md`` (runs per point, off-grid figures).
   * - A20
     - A latch bench that starts with the latch closed has an undetermined stored level at its operating
       point. DLLx2 on the ANN models, with CLK high and D high at time zero, ran one 0.8 ns constraint
       transient for over 13 minutes before it was stopped; no run count limits ngspice's own search.
     - high
     - Every latch bench starts with the latch transparent, so D sets the stored level at the operating
       point. CLK to Q drops the first opening edge of the flop's schedule and the constraint benches
       have no opening edge; the data input moves at least 150 ps after the start.
     - The latch runs of the main job (no run stalled); ``tests/test_latch.py`` (schedules).
   * - A21
     - The latch setup criterion needs the D to Q delay with D in the middle of the transparent phase, at
       the constrained slew and the constraint bench's load. Taken from the constraint bench at a large
       offset, D would sit 150 ps after the start and not in the middle.
     - low
     - The reference is the D to Q bench itself (D centred in its transparent phase) at the constrained
       slew and the 0.72 fF constraint load, one run per slew shared by every clock slew. In that bench a
       falling D follows a rising one, and its delay came out 0.2 ps (0.7%) below that of a deck of our
       own that starts with D high (26.92 against 27.12 ps at 10 ps), so the falling setup's allowance
       there is about 9.3% of the own deck's delay. Not changed: the reference is the Liberty D to Q
       entry itself.
     - ``tests/test_latch.py`` (D centred in each phase); ``tests/test_latch_spice.py`` (the reference
       from a deck of its own).
   * - A22
     - With one clock, a flop's data reaches a latch that opens on the same edge 50 to 75 ps later, so a
       latch transparent high never borrows unless the period is shorter than the flop's delay. The
       pin loads alone (about 0.55 fF) lie below the smallest index load, where OpenSTA extrapolates.
     - medium
     - The latch has a clock of its own (lclk, the same period, opening 20 ps after the flops' edge and
       closing at 220 ps), as a two-phase design would. Wires of 3 fF (q1n) and 2 fF (lq) are added in
       both tools, so every load lies inside the index and off its points. The path delay is the
       arrival at capture/D after the launching edge, for either edge.
     - The ``borrow`` stage (CI and the main job); ``tests/test_borrow.py``.
   * - A23
     - OpenSTA prints a latch's setup only in its time borrowing information (as the negated setup that
       limits borrowing), so the one-flop check found no setup line for DHLx1.
     - low
     - The one-flop check reads that line for a latch, negated as the flop's delay column is; its
       figure equals the library's table interpolated at 30 and 60 ps within 1e-3 ps.
     - The ``liberty`` stage on DHLx1 and DLLx2; ``tests/test_liberty.py`` (``OneLatch``: hand
       interpolation, a table just past the limit, a missing hold).
   * - A24
     - The latch setup criterion has two parts, the 10% pushout of the D to Q delay and Q keeping the new
       level after closing. At DHLx1's falling D with 10 ps slews the second decides: our own deck in
       ``tests/test_latch_spice.py`` finds 13.06 ps with both parts and 12.62 ps with the delay part
       alone, so that entry does not exercise the delay part.
     - low
     - None in the method: a latch that closes on a half-passed D must fail whatever its delay. The delay
       part is covered by the unit tests of the pushout just inside and just past 10%; no SPICE entry
       where it decides has been found and compared yet.
     - ``tests/test_latch.py`` (the pushout limit); ``tests/test_latch_spice.py`` (both parts at one
       entry, and that the level part decides it).
   * - A25
     - Stage B on bound shares took 96 s of a 104 s fit on one core, 85% of it inside MINPACK, which
       factors the whole 9390 x 139 Jacobian with unblocked Householder steps at every iteration. The
       18 CI fits on two cores would have taken about 15 minutes and CI past its 30 idle minutes.
     - medium
     - Before MINPACK sees it, the problem is replaced by the triangle of LAPACK's blocked QR
       factorisation of [J r] at each point. The triangle has the same residual norm, gradient, normal
       matrix and predicted reduction, so Levenberg-Marquardt takes the same steps; the fit of
       nmos_rvt_tt then took 66 s and gave the same unseen-point errors. A problem with fewer residuals
       than parameters still fails, as plain Levenberg-Marquardt does.
     - ``tests/test_train.py`` (the reduced and the plain problem end at the same weights to 1e-7 after
       25 evaluations; the analytic Jacobian against finite differences).
   * - A26
     - With the networks of stage B on bound shares, every ANN CLK to QN transient of DFFHQNx1 stopped
       with "timestep too small" within the first 0.13 ps, while nothing in the circuit moved. One
       device decided it: the clock inverter's pmos (M12), on with Vds near zero and its drain on VDD.
       The kit's extraction holds 10 uOhm resistors (three in DFFHQNx1, two of them on the net that M12
       drives). Their conductance of 1e5 S turns the last bit of a node voltage into about 1e-11 A,
       above ngspice's current tolerance of 1 pA, so Newton stalls or not by chance: swapping single
       devices or the blend window between the two networks made the run pass and fail in no order, and
       one pmos network of the standardised recipe (pmos_rvt_ss) failed the same way in M12's place.
     - high
     - The netlist writer raises every resistor under 1 mOhm to 1 mOhm, in both models, as the
       architecture's cell netlists section sets. All 49 ANN transients of the table then ran. The
       BSIM-CMG delays and transitions of one DFFHQNx1 deck moved by under 1e-5 ps; those of one SDFHx2
       deck (10 ps slew, 5.76 fF, SE and SI low) by at most 0.0016 ps for the delays and 0.0071 ps for
       the transitions, in a run of ``tests/test_resistor_floor_spice.py`` on 2026-12-21.
     - ``tests/test_netlist.py`` (a 10 uOhm and a 1 Ohm resistor, 1 mOhm and just under it, garbled
       values); ``tests/test_resistor_floor_spice.py`` (one DFFHQNx1 and one SDFHx2 deck on BSIM-CMG both
       ways, within 0.01 ps).
   * - A27
     - The off-grid check put every point at the geometric centre of its grid cell whatever the seed, so
       the seed chose only which cells were judged and a point repeated wherever two draws chose the same
       cell (4 of 12 in a 12-point draw run outside the project); no draw judged a table elsewhere in a
       cell.
     - medium
     - Each point lies at a share of 20% to 80% of its interval on both axes, drawn with the seed on a
       linear scale (OpenSTA interpolates linearly), and one point stays in the last interval of both
       axes. Two seeds give disjoint points, and no point is within a fifth of an interval of a grid
       line.
     - ``tests/test_offgrid.py`` (shares within 20% to 80%, the last interval of each axis for 20 seeds,
       seeds 3 and 4 disjoint on both coordinates, a share just past each end refused).
   * - A28
     - Our Liberty had no ``max_transition`` on its input pins and no ``default_max_transition``: with the
       OpenROAD gcd design synthesised on our DFFHQNx1 (a run outside the project), OpenSTA checked no
       slew limit on D or CLK, so a slew above the characterised 320 ps would be extrapolated from the
       tables' last interval with no report.
     - medium
     - Every input pin holds ``max_transition``, the largest slew it was characterised at (the input
       axis of the delay arcs it drives and the constrained or related axis of its setup and hold), and
       every library's header holds ``default_max_transition``, the largest of these. The ``liberty``
       stage times a one-cell design in OpenSTA with every input at its limit, which must give no max
       slew violator, and with each input in turn 1 ps past it, which must give that pin alone, at the
       library's limit.
     - ``tests/test_liberty.py`` (SlewLimits: the default as the largest limit in both orders, a pin
       without a limit refused, OpenSTA's report at and 1 ps past each limit, a check told 1 ps more or
       less than the library holds fails, garbled reports fail); the ``liberty`` stage on every library
       written.
   * - A29
     - The clock gate's hold and no-edge setup asked that IQ stay within 10% of VDD of its state over the
       whole high phase. The CLK edge couples into the storage node itself (every terminal of the net
       moves with it): at a 5 ps CLK edge a held 0 rises by 81 mV and a held 1 overshoots VDD by 113 mV
       (76 mV at 10 ps), past the 70 mV of the rule, so ENA hold fall failed at every offset at 10 ps
       slews and the no-edge setups failed along the whole 5 ps CLK column, with the state never lost.
     - medium
     - GCLK is judged over the whole high phase as before (less than 10% of VDD from its rail, or the
       full pulse). IQ is judged when CLK starts to fall, where it must be within 10% of VDD of the state
       it should hold, so a state that flips is caught and the coupling of the edge is not taken for
       one. In the probe runs made while the rule was chosen (BSIM-CMG, 10 ps slews, not kept), ENA setup
       fall moved from 55.0 to 33.25 ps and hold rise from -11.75 to -32.25 ps, and hold fall found its
       crossing (-22.5 ps), where it had found none.
     - ``tests/test_clock_gate.py`` (IQ just inside and just past 10% of VDD when CLK starts to fall,
       GCLK just inside and past 10% anywhere in the phase); ``signoff``'s arcs check, which finds the
       cell working at each ENA and SE setup and hold and disturbed 30% short of it.
   * - A30
     - OpenSTA checks no pulse width at an integrated clock gate's CLK in a design: the combinational
       CLK to GCLK arc carries the clock on to GCLK, and the width is checked only where a clock ends.
       With a 20 ps high pulse ``report_check_types -min_pulse_width`` printed nothing, with our ICGx3 and
       with the kit's.
     - medium
     - None in the library: the arc is written as the kit writes it, and the README states the limit.
       The ``liberty`` stage's pulse width check disables the CLK to GCLK arc on its one-cell design of a
       cell whose clock passes through, so that the written table is what OpenSTA checks there.
     - ``tests/test_liberty.py`` (pulse width checks, a pulse just under and just over the width); the
       ``liberty`` stage on every library written.
   * - A31
     - With an ideal clock and ``set_clock_transition``, OpenSTA looked the pulse width table up at a slew
       of 0 rather than at the clock's transition, which reads the table's first interval extrapolated.
     - low
     - The pulse width check runs a propagated clock with ``set_input_transition`` on the clock port, at
       60 ps (off the grid) and 200 ps (in the last interval), each with a pulse 0.5 ps under and over
       the written width; OpenSTA's required width must equal the written table there within 1e-3 ps.
     - ``tests/test_liberty.py``; the ``liberty`` stage.
   * - A32
     - ``signoff`` does not simulate ICGx3's CLK high pulse width: its arcs check notes "not simulated,
       since no allowed input sequence shows them" for that table, on both models.
     - low
     - The item stands in ``signoff/pending`` (``zulu:tool:ICGx3-high-pulse-width``) and a second
       simulation of our own stands in: the product's width at 10 ps on BSIM-CMG against a bisection of
       a deck of its own measured with ngspice's ``.meas``.
     - ``tests/test_pulse_width_spice.py``.
   * - A33
     - An unchanged ``make all`` took 158 s of the 5809 s cold run (2.7%) on the build folder of the main
       job at 8f3db7e, its third run: joblib's ``Memory`` read each of the 27196 cached transients and 144
       sweeps through its pure-Python unpickler, ``sweep`` looked up 3.6 million vectors one by one,
       ``verify`` drew 39 plots in one process, and the deck writer re-read its template and re-parsed
       a Liberty function for every transient. The second run after that cold run was no measure of an
       unchanged rerun: the cold run's ``sample`` stage had rewritten the committed sample that the
       searches start from, so 145 transients ran afresh.
     - medium
     - Results are kept one pickle file a job key (``pool.stored_path``), written to a partial file and
       renamed, and read with the C unpickler; a file that does not unpickle, or holds another key's
       result, fails the stage. The key is unchanged. ``sweep`` takes its vectors by column arrays, the
       plots are drawn in workers, the openvaf compiles and the Liberty checks run side by side, and
       templates and Liberty functions are read once a process. The rerun is measured on a build whose
       committed sample is its own.
     - ``tests/test_pool.py`` (a changed byte of a loaded file misses the cache, a garbled and a
       misplaced stored result fail, no partial file is left, results of two workers are stored where the
       caller keeps them); ``tests/test_sweep.py`` (entries of ``parse`` at chosen positions against the values
       those positions encode, a missing vector); the rerun line of the README's Main job section.
   * - A34
     - Faults of the Verilog-A export move both models' cells too little for the arcs to see: with the
       pmos body voltage not negated, the blend window subtracted or the swapped frame taking Vbs + Vds,
       ``compare --manifest --every-arc`` found every manifest table within its bound, and the signoff
       entries that ran only the build and the manifest compare never reached ``verify``. Dropping the
       body's ``ddt(qb)`` changes no cell bench's figures.
     - high
     - The export check (``zulu-finnet export-check``: the operating-point playback, the AC playback and
       the Gummel test of each compiled module) is the command of these faults, run on the tt classes
       after the build remakes the modules. Measured on the nmos and pmos R classes at tt before the
       entries were written: the pmos body fault gave an operating-point current gap of 3.5e-3 and an AC
       capacitance gap of 0.27 (pmos only); the blend fault an AC gap of 0.63 and 0.41; the swapped frame
       a current gap of 4.6e-3 and 5.7e-3. The dropped body charge is the issue's unit-test fault
       (``tests.test_veriloga.Contributions``), as planned; the AC playback also sees it on the six tt
       classes, its column sum at 4.8e-7 to 9.3e-7 of the column's largest entry against 1e-12 and its
       capacitance gap at 2.8e-5 to 6.4e-5 against 1e-5, because the body row, under 1e-22 F, is then
       missing.
     - The CI faults of ``signoff/ann.toml``; ``tests/test_faults.py`` (each patch configured once, each
       saying it is a deliberate test bug and applying cleanly).
   * - A35
     - The netlist writer's resistor floor raised from 1 mOhm to 10 Ohm moves both models' netlists
       alike, so the ANN against BSIM-CMG comparison cannot see it.
     - low
     - None in the comparison, by its nature; the unit tests catch it, so no fault entry is needed. With
       the floor at 10 Ohm on a copy, two tests of ``tests/test_netlist.py`` (``ResistorFloor``) and
       eight subtests of ``tests/test_resistor_floor_spice.py`` (DFFHQNx1 and SDFHx2 delays and
       transitions against the kit's own resistor values) failed.
     - ``tests/test_netlist.py``; ``tests/test_resistor_floor_spice.py``.
   * - A36
     - ``compare --manifest lib/manifest.json --every-arc`` stopped with a ``TypeError`` at the first
       pulse width table, whose ``index_2`` is None; ``compare --cell ICGx3_ASAP7_75t_R`` in a build
       folder holding only ICGx3 wrote its results and then stopped with a ``FileNotFoundError`` while
       building the CI manifest.
     - medium
     - A worst entry is printed on one axis where the table has one (``compare.worst_text``); the
       manifest is written only when the build folder holds every sample cell's comparison, and
       otherwise any earlier manifest is removed and the missing cells are named.
     - ``tests/test_compare.py`` (``WorstText``, a pulse width table printed on one axis);
       ``tests/test_stages.py`` (``Manifest``: a one-cell folder, the sample cells, a garbled comparison).
   * - A37
     - With the latch opening at 85 ps the launched data reaches DHLx1 before it opens, so OpenSTA
       starts the latest path to capture/D at the latch's opening edge and prints no "time given to
       startpoint" line; the ``borrow`` stage stopped on the missing line, and ngspice's figures
       stopped on data outside the transparent phase, although the two tools agreed.
     - medium
     - The check takes OpenSTA's latest arrival at capture/D in either form, read from the first pin
       after the startpoint (borrow/D through the latch, borrow/CLK from the opening edge). The Liberty
       sum of the opening form is the opening time plus DHLx1's CLK to Q, and the form OpenSTA chose must
       be the later of the two arrivals by the tables. ngspice's figures measure the path delay from the
       flops' edge in both forms and report the wait before the opening.
     - ``tests/test_borrow.py`` (``ParseOpeningForm``, ``LateOpening`` with OpenSTA at 85 ps:
       138.21 ps rising and 135.13 ps falling, each the Liberty sum; ``LatestPath``, both orders).
   * - A38
     - The mapping's ABC step reads the kit's combinational Liberty. With SIMPLE alone, or SIMPLE and
       INVBUF in either order, yosys-abc 0.69 stops on gcd with "ABC failed with status B"; with all four
       groups (SIMPLE, INVBUF, AO, OA) it maps gcd in either order. The order alone did not decide it in
       these runs.
     - low
     - ``Kit.combinational_liberty`` gives all four groups, SIMPLE first, and the ``mapping`` stage passes
       them all to ABC.
     - ``tests/test_mapping.py`` (``YosysRuns``: gcd mapped with the four groups).
   * - A39
     - ICGx3's CLK to GCLK arc written ``negative_unate`` leaves every table as measured, so the ANN
       against BSIM-CMG comparison, the one-cell checks and the mapping cannot see it; OpenSTA then
       clocks a flop behind the gate by the inverted clock.
     - medium
     - The clock gate path times a flop clocked through GCLK with propagated clocks and reads the
       startpoint of its report, which must be the capture flop clocked by clk. With the fault the
       report's startpoint is the capture flop clocked by clk', launched at 250 ps, and the stage fails.
       Run on a build of the main job before the entry was written.
     - The CI fault ``gate_arc_negative_unate`` of ``signoff/ann.toml``; ``tests/test_gated.py``
       (``test_capture_flop_on_the_inverted_clock_fails``).
   * - A40
     - Yosys's ``synth -flatten`` without a top picks one module of our design as the top and removes the
       others, so the register and the high latch vanished from the statistics once the library held
       every cell; the stage failed on the missing modules rather than passing.
     - medium
     - Our design is synthesised without ``-flatten`` and with every module kept, and the modules of
       the parts left out are deleted by name from those the design file declares.
     - ``tests/test_mapping.py`` (``test_two_parts_keep_their_own_modules``,
       ``test_silent_fallback_is_caught``); the main job's ``mapping`` stage, which maps every part.
   * - A41
     - On a second host (AMD EPYC), ``make all`` at c2a7c38 chose another lambda or seed for every one of
       the 18 classes and froze other weights for all 18, as a run at 8f7cb5e there had done for the
       weights. The fresh stage B fit of nmos_rvt_tt with the committed lambda and seed reached 0.8%
       worst current error at the unseen points against the committed network's 0.5%. The committed
       weights, ANN sample and reports of the earlier host then differ from what the main job writes
       there.
     - medium
     - As R2: the committed weights stand, and the cell stages of the main job were run on this host
       with them (every stage of ``make all`` but ``select`` and ``freeze``), which rebuilt the committed
       DFFHQNx1 and DHLx1 ANN samples byte for byte and gave ICGx3's. The whole ``make all`` there is
       measured for its time only, and its weights are not committed.
     - The Main job section of ``README.md``; ``signoff run`` on the committed sample in CI.
   * - A42
     - The 3 x 3 committed sample's constraint and pulse-width tables missed the bound between index
       points, optimistic in places; no off-grid check ran there.
     - high
     - CI index 5, 20, 80, 160, 320 ps, checked off the grid.
     - ``zulu_finnet/offgrid_points.csv``; CI's ``compare``.
   * - A43
     - On the 5 x 5 index CI would search 2.8 times the constraint points it did on the 3 x 3 one, and run
       a bracket search at each off-grid point; with the fault check's clean run searching every manifest
       table afresh, the side-by-side run took 1.19 of 56c7370's time.
     - high
     - A committed entry (an earlier search's result on the same bench) is checked in two runs, the offset
       249 fs under it and the entry, and returned when they bracket it; otherwise the search keeps the
       end it tried on the crossing's side and steps away from it, doubling. The ANN's CI index starts
       from the ANN's committed sample, CI's off-grid points from ``lib/offgrid.json``, written by the
       sample stage, and the fault check's ANN searches as the characterisation's, so that its clean run
       reads them from the cache. An entry is still the crossing our own runs bracket within 0.25 ps; a
       stale or faulty one costs runs only. The side-by-side run at bc7c79a still took 0.971 of 56c7370's
       time, over the 0.9 bound, and stands in ``signoff/pending`` (``zulu:plan:ci-time``).
     - ``tests/test_starts.py`` (``Confirm``: the two runs, each limit of the check, a small shift either
       way, a stale entry in both senses, a crossing past the reach); ``tests/test_offgrid.py``
       (``CommittedSample``, ``CommittedStarts``); the CI section of ``README.md`` (the side-by-side runs
       at 8353699, 5642e15 and bc7c79a).
   * - A44
     - A committed entry of a table with two states (a pulse width with 0 or 1 stored) is the worse
       state's, so the other state's check fails and steps down from it; a committed off-grid value whose
       arc's points changed (an edited fixed point) does not match them.
     - low
     - The committed value starts only the state that is the table's worst: on the grid of the ANN by its
       BSIM-CMG entries, off the grid by the states' own entries interpolated; every other state starts
       from its own entry. For the BSIM-CMG CI index the sample stage writes each state's entries of such
       tables into ``lib/offgrid.json``, and each state starts from its own. An arc whose points differ from the committed ones starts every point from
       the table interpolated. These cost runs, not accuracy, and the stage prints the points started
       from each source.
     - ``tests/test_min_pulse_width.py`` (``CommittedStarts``: the worse state in either order;
       ``StateStarts``); ``tests/test_offgrid.py`` (``StateEntries``);
       ``tests/test_clock_gate.py`` (a state under its table); ``tests/test_offgrid.py``
       (``test_other_points_pass_none``).
   * - A45
     - With ten drawn off-grid points on each of the CI sample's 5 x 5 tables, ``compare`` took 216 s on
       two cores in the side-by-side run at 8353699 (the whole run 1.19 of 56c7370's time), where
       56c7370's ``compare`` and the stages after it took 28 s.
     - medium
     - A two-axis table gets drawn points in 10 of every 36 of its cells, rounded up: 10 on the full 7 x 7
       index as before, 5 on the 5 x 5 one, always one in the last cell, besides the fixed points. The
       sample stage at 673408d drew 10 points a table on the 5 x 5 index and every table met the bound
       (worst 0.81).
     - ``tests/test_offgrid.py`` (``test_share_of_cells``); the CI section of ``README.md``.

