Design review
=============

The design review is kept as a table of failing cases. Each row gives the case, its severity, the fix in
the design (or the reason there is none), and the test, run or pending row that covers it. Rows DR1 to
DR9 come from the first review of the architecture, R1 to R3 from the second review of the plan, and
A1 onwards from changes made while the first sample was built. A row whose part is not built yet names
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
     - Not built yet: the search starts from an estimate with a half-width of 3 x slew + 20 ps, doubles up
       to six times and fails after that.
     - Pending: ``zulu:arc:DFFHQNx1_ASAP7_75t_R/tt/D/setup_rising``, ``zulu:cell:ICGx3_ASAP7_75t_R``.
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
     - The 289 diagonal rows are masked for outputs 1 and 4 and kept for 2 and 3.
     - ``tests/test_dataset.py`` (2312 and 2601 valid rows per device and NFIN; no non-finite target
       where the mask is set).
   * - DR6
     - A latch has no clock-to-output delay to push out near its closing edge.
     - high
     - Not built yet: latch setup uses the D to Q delay measured from D, hold a Q disturbance under 10% of
       VDD.
     - Pending: ``zulu:cell:DHLx1_ASAP7_75t_R``, ``zulu:cell:DLLx2_ASAP7_75t_R``.
   * - DR7
     - Yosys maps nothing with a one-cell sequential library.
     - high
     - Not built yet: mapping uses the merged library with the kit's combinational Liberty read for ABC.
     - Pending: ``zulu:plan:yosys-mapping``, ``zulu:plan:merged-libraries``.
   * - DR8
     - A random 80/20 split puts NFIN twins of validation rows in training, so overfitting never shows.
     - high
     - The split is by group (flavour and bias point), each group gives one NFIN copy, and NFIN 4 is kept
       for the unseen points.
     - ``tests/test_dataset.py`` (no group on both sides, one copy per group).
   * - DR9
     - The device bounds do not imply the arc bound.
     - medium
     - The arc bound is checked directly at every table entry. The derivation from the cells is not
       recomputed yet.
     - ``reports/cells.md``; pending: ``zulu:plan:bound-derivation``, ``zulu:plan:off-grid-comparison``.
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
     - Held in part. With the committed lambda and seed, scaling every standardised training input by one
       unit in the last place moved the stage A weights by up to 0.046, far beyond rounding. Stage B
       brought the two fits back within 0.0013 of each other, and the worst unseen-point errors agreed to
       the printed digits, but nothing makes that certain: stage B stops on a count of evaluations. The
       stage B weights are therefore committed under ``weights/`` with their generator, the ANN models and
       the Liberty sample are built from them, and CI still retrains and reports the fresh fit beside the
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
     - The current target is held at 1 pA per fin from below. The device bound's floor is 10 nA per fin,
       four decades above.
     - ``tests/test_dataset.py``.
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
       through transients that cannot run. In the main job's sign-off run, 28 of the 49 CLK to QN
       transients stalled with "timestep too small"; at the 21 that ran, the worst entry moved by
       -1.87 ps (-3.9%), inside the bound. The exchange gives the drain a self capacitance of the sign of
       C_sd, so the stall is the fault's own effect, but no measured entry shows it.
     - medium
     - None yet. The fault stays as planted, and its catch is judged again when the constraint arcs are
       built.
     - ``signoff run signoff/ann.toml`` (faults, ``charges_exchanged``).
