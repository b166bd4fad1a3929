Method
======

Netlists
--------

``haste shift`` writes the netlist that characterisation and sign-off both simulate, ``build/netlists/CORNER/CELL.sp``. It is the kit's subcircuit with a DC source in series with every transistor gate.

.. list-table::
   :header-rows: 1

   * - Device
     - Source
     - Effect
   * - NMOS XN3 on gate net G
     - ``VBTI_XN3 G XN3_g DC dv``
     - the device sees Vg - dv
   * - PMOS XP4 on gate net G
     - ``VBTI_XP4 XP4_g G DC dv``
     - the device sees Vg + dv

Fresh corners set every source to 0 V. The aged corner sets each device's envelope shift.

Delay, transition and energy
----------------------------

Each arc edge is simulated in ``decks/transient.sp``. The related pin makes a straight ramp whose 20% to 80% time is the slew index, so the whole ramp lasts slew / 0.6. The load is a capacitor to ground, and every other output carries the grid's first load, 1 fF. Delay runs from 50% of the input to 50% of the output, and transition from 20% to 80% (or 80% to 20%) of the output, with the thresholds and slew derate of the kit's typical Liberty header. The steps of ``config/cells.toml`` give the state in which the edge is measured, and the deck sets that state by its DC operating point (below). The measured edge starts 0.25 ns after time zero.

The other output's load moves a delay of sg13g2_dfrbp_2, whose Q and Q_N both follow the slave's net5. CLK to Q rising at 0.1353 ns and 51.9 fF on typ_1p20V_125C is 344.3 ps with 1 fF on Q_N and 327.3 ps with 51.9 fF there (a standalone ngspice run of signoff's own deck, with and without its Q_N load). The light load gives the slower edge, so the written delays are the pessimistic ones. Signoff loads both outputs alike, so between grid points the written delay can lie past its 5% bound, as the 5.2% above shows (``spec:other_output_load``).

An arc that holds only in some states carries its ``when`` condition into Liberty. The latch's reset release, RESET_B rising with GATE and D high so that Q rises, is written as a ``combinational_rise`` timing group, ``positive_unate``, with ``when : "GATE&D"``, beside the ``clear`` group of the same pin.

Every side state that ``config/cells.toml`` lists for an edge is simulated at every point. The slowest state at each point gives the delay, the transition and the energy of that point, and its index is kept in the tables file.

The internal energy of an edge is the energy drawn from VDD from the start of the edge to the end of the transient, less the leakage power over that window and less C_load vdd^2 when the output rises. The rise and fall energies of one arc add up to the energy of a full output cycle beyond leakage and the load's charge. Their split between the edges follows the supply current, so one of them can be slightly negative.

Grids start from the kit's 7 by 7 grid (slew 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF). An interval gains its midpoint when bilinear interpolation at that midpoint misses the simulated delay or transition by more than 2% or 1 ps, whichever is larger. Slew intervals are checked at every load and load intervals at every slew. Refinement stops after two levels. All tables of one edge share its grid.

At a corner named in ``[solver] corners`` of ``config/haste.toml``, the transient solver (below) chooses the grid of every arc edge that it serves, and ngspice fills it. The whole refinement of such an edge runs in the solver, the kit's points, every midpoint and centre probe and the points that it adds, each in every side state with the slowest kept. ngspice then simulates the points of the chosen grid alone, in every side state, and its values and side states are the ones written. A probe is judged against the interpolation of its neighbours from the same simulator, so the solver's small uniform offset (its transitions run about 0.6 ps short at 1 fF) moves no decision. An edge listed under ``[solver] unserved``, and every edge at a corner outside the list, is probed in ngspice. The tables file records for each edge which simulator chose its grid (``grid_chosen_by``). In runs of ``haste -j 2 characterise`` on the branch that built this (at commit 0574b3e), the solver chose the same grid as ngspice's own probes on every edge of sg13g2_dlhrq_1 at typ_1p20V_125C and of sg13g2_inv_1 at both fresh corners, and every written value was the same. ngspice ran 1266 transients of sg13g2_dlhrq_1 instead of 2690, beside 2640 solver transients in 32 s.

The time step is 5 ps, with one retry at 1.25 ps. A run that ends in an ngspice error or leaves a required measurement missing after the retry fails the command. It is never given a value.

State by operating point
------------------------

A sequential cell's stored value and side state are not written through its pins. Every input sits at its level after the steps from time zero, and the storage loops are set by ``.nodeset`` so that the operating point lands on the side that the steps leave. No ``uic`` is used, so every transient starts from a converged operating point and stack nodes start at their DC levels.

The storage loops come from the netlist. A net that drives a gate drives the outputs of its stages, which are the non-stack nets reached from that gate's devices through stack nets (internal nets that drive no gate). A storage loop is a strongly connected set of two or more such nets.

.. list-table::
   :header-rows: 1

   * - Cell
     - Storage loops
   * - sg13g2_inv_1
     - none
   * - sg13g2_dlhrq_1
     - qint_b and qint
   * - sg13g2_dfrbp_2
     - net2 and net5 (slave), net6 and net4 (master)

The level of each net after the steps comes from a switch-level evaluation of the netlist. Each step fixes its pins, the nets outside the loops settle first with the loops held, and then the loops follow, so that the two phases of a local clock never overlap. A net that reaches a rail or a driven input only through conducting devices takes that level, an undriven net keeps its last level, and anything else is unknown. Steps that leave a gate-driving net or an output unknown are refused. Every net of every loop gets its level as a ``.nodeset``.

At time zero of every transient, and after the operating point of a leakage deck, every net that drives a gate and every output must lie within 10% of the rail that the evaluation gives it. Stack nets are not judged. A miss fails the run and names each net, its voltage and the steps. A loop left halfway can still show a clean output through two inverting stages, so the outputs alone are not judged.

``SpiceSetup.*`` compares this set-up with the former one, in which each step was written through the pins with 20 ps edges and held 3 ns. Delays and transitions of every arc edge and side state of sg13g2_dlhrq_1, and CLK to Q and Q_N of sg13g2_dfrbp_2 for both stored values, agree within 1% or 0.5 ps. Setup, hold, recovery and removal of sg13g2_dlhrq_1 at the smallest slews agree within one bracket step (0.1 ps). Its pulse widths differ by 0.4 to 1.7 ps (``SpiceSetup.LatchPulseWidthsAgreeWithSteppedDecks`` at commit 54414de, GATE pulse of state 0: 79.2 ps from the operating point, 80.9 ps stepped). The same test with the set-up steps held 30 ns, run once in a scratch build that was not kept, left a largest difference of 0.7 ps, so the stepped decks had not settled. That difference is a listed miss in ``signoff/pending``.

Pin capacitance, leakage and input energy
-----------------------------------------

Pin capacitance is the charge drawn from the pin's driving source from the start of its edge to the end of the transient, divided by vdd. It is taken from every stimulus that switches the pin, at the smallest slew and load, and the largest value is written for each edge.

Leakage is vdd times the VDD current at the DC operating point of each state of ``config/cells.toml``. ``cell_leakage_power`` is the mean of the states.

Input energy is the internal energy of an input edge that leaves the outputs still, over the slews of the kit's ``passive_POWER_7x1ds1`` index.

Stress and threshold shift
--------------------------

``haste stress`` enumerates every combination of input levels and stored value in ngspice at the aged corner's conditions. Each transient writes the stored value through the cell's own pins (the write steps of ``config/stress_states.toml``) and then applies the combination. The combination's clock levels are applied one step before its other pins, because data that moves with a clock edge could otherwise be captured and replace the stored value (``Stress.ClockMovesBeforeDataAfterTheWrite``, ``SpiceStress.FlipFlopKeepsItsStoredValue``). A net that drives a gate and settles between 10% and 90% of vdd fails the run. Nets inside series stacks are recorded and not judged. The probability that a net is high is the weighted sum over the combinations. Input pins are taken as independent of one another and of the stored value. An NMOS is stressed while its gate is high and a PMOS while its gate is low.

The shift of each device follows Section II-A of "GNOMO: Greater-than-NOMinal Vdd Operation for BTI Mitigation", with the envelope equation at the lifetime, n = 1/6, and Kv after Bhardwaj et al., "Predictive modeling of the NBTI effect for reliable design", Section 2. The coefficients in ``config/bti_coefficients.toml`` are assumed and not fitted to silicon. The aged netlist takes each device's largest envelope shift over the build states of ``config/stress_states.toml``.

Aged tables
-----------

The aged delay, transition and energy tables follow equation (4) of the GNOMO paper, D = D0 + sum of (dD/dVth_i) dVth_i, with D0 from ``typ_1p20V_125C``. Each sensitivity is a central difference of plus and minus 20 mV on the device's source, on the side state that is slowest at that point. The ``backend`` key of ``config/haste.toml`` says where the differences run, and it is ``solver``. The solver first runs every device at the nine points of the 3 by 3 sub-grid of each edge. A device whose delay and transition sensitivities times its largest shift, over the aged netlist and the held-out states, stay below 0.01 ps at all nine points is screened out of that edge. It is named in the edge's ``screened`` list and carries no sensitivity there. Every kept device is then run at every other point of the table's own refined grid, and equation (4) interpolates the result bilinearly between those points only. The file records how many transients the screening saved (6972 of 28,480 for sg13g2_dlhrq_1 in ``haste -j 2 sensitivity sg13g2_dlhrq_1 --corner aged_10y_125C`` at commit f655b34). The screening is judged at the sub-grid alone, so between its points a screened device can reach a little more than 0.01 ps (XN0 of sg13g2_dlhrq_1 reaches 1.6 ps/V times 10 mV, 0.016 ps, at one point), and a device near the floor can fall on either side of it from one build to the next. The ``ngspice`` backend measures on the first, middle and last slew by the first, middle and last load of the kit's grid and interpolates to every other point. Under it every device is measured at all nine points. It first screened a device whose sensitivities at the centre stayed under 0.05 ps for 100 mV, and on sg13g2_dfrbp_2 that dropped XN7 from RESET_B to Q and Q_N, although at 2.5074 ns and CLK high (the slowest side state there) XN7 leads the delay, because it holds the master's keeper against XP7 while RESET_B falls. An arc edge listed under ``[solver] unserved`` is measured by ngspice on the sub-grid under either key. Each edge of a sensitivity file names its backend, and a file whose edge has no backend or an unknown one is refused. A change of the key rebuilds every sensitivity table and every aged file, through a stamp of the key that the Makefile's sensitivity rules depend on. The sensitivity tables are committed under ``sensitivity/`` with the command that made them.

Pin capacitance, leakage and input energy of the aged corner are simulated directly on the aged netlist.

Checks of the aged model
------------------------

``haste compare`` judges the sensitivity model at stress states that the build never used (``tests/cases/held_out.toml``) and at slews and loads off every table grid, one of each in its axis's last interval. Each device's shift for a held-out state follows from its alpha, weighed from the enumerated logic states. The shifted netlist is simulated directly, and the model value is a direct fresh simulation at the same point plus the sum of each device's interpolated sensitivity times its shift. A point passes within 5% or 2 ps, whichever is larger, for delay and transition, and within 5 ps for setup and hold. ``make check`` runs it as a gate.

The transient solver is judged at the same points as the second method. At every point where the comparison runs ngspice on a held-out state's netlist, the solver runs the same netlist, stimulus, side state and load, and its value is held to the same direct value with the same bound. A constraint's solver value is its own bisection from the full bracket to 0.1 ps in every stimulus state, the largest kept, which is the bisection that already centres the ngspice bracket. Each method is judged on its own. A miss or a failure of the solver on an arc edge or check that it serves fails the command, and one on an unserved edge or check is listed and counted. Logical effort, the third method, has its column in the report and is not built yet. The committed report keeps the summary (the methods, and the worst point of each method per arc class, per arc and per held-out state), and the point table goes to ``build/reports``.

Setup, hold, recovery and removal are compared at every pair of constrained and related slew drawn from the comparison slews. The fresh value is a bisection at the base corner on the unshifted netlist, started from the base tables' bilinear value at the point, and the direct value is a bisection on the held-out state's shifted netlist at the aged corner, started from the fresh value plus the model's shift. Where the solver serves the check at the bisection's corner, each of these ngspice bisections starts instead 3 ps either side of the solver's own bisection of the same point, stimulus state and netlist, as in ``haste constrain``. Both are halved to 0.1 ps in every stimulus state of the edge, and the largest is kept. The model value is the fresh value plus the sum of each device's constraint sensitivity, interpolated bilinearly on the table's grid, times its shift. The sensitivities are read from ``sensitivity/C/CELL.constraints.json``, and a cell with setup, hold, recovery or removal fails before any run when its file is missing or was made for another cell or corner. Pulse widths are not compared. Each held-out state costs two bisections per point, so ``make compare`` compares constraints only in the states named by ``COMPARE_CONSTRAINT_STATES`` in the Makefile and writes ``build/reports/method_comparison.md``. ``make compare-full`` compares them in every held-out state and writes the committed ``reports/method_comparison.md``.

The CI subset is named once, in the Makefile. The sample cells (``SAMPLE_PAIRS``) are compared in delay and transition in every held-out state and in constraints in the two states of ``COMPARE_CONSTRAINT_STATES``. A configured cell outside the sample is a further cell, compared in delay and transition in the two states of ``FURTHER_DELAY_STATES`` and in constraints in the one of ``FURTHER_CONSTRAINT_STATES``, with each comparison slew on both pins (two pairs of slews). sg13g2_sdfrbpq_1 has 38 stimulus states over its compared tables, which would take some 1300 ngspice transients in CI, so its constraint points (``FURTHER_LARGEST_STATE``) are compared in the one stimulus state whose base value is the largest at the point, the state that the written value and the constraint sensitivity follow. A change of the largest state under aging is then caught only by ``make compare-full``, which compares every state of every cell. The latch's aged constraints on its refined grids would take about 3700 ngspice transients in CI, so they leave the sample (``SAMPLE_COMMITTED``): ``make`` bisects them and copies the latch's aged tables to ``tests/cases/tables``, and the sample's ``haste constrain --from`` takes them from there, refusing any table that is not on the grid of the base corner just rebuilt. The latch's aged delays and its fresh constraints stay in the sample, and its committed aged constraints are judged by the constraint check and by signoff as a further cell's are. The constraint check runs one grid point and one point between grid points per kind of check and corner, and the solver's gate the 3 by 3 sub-grid, on the sample's pairs at the solver's corners and on a further cell at the base and aged corners, as for the latch. Nothing in the subset depends on the commit.

CI does not characterise a further cell. ``make`` copies its tables of every corner to ``tests/cases/tables/CORNER/CELL.json``, and CI's comparison and solver gate read them through ``haste --tables tests/cases/tables``. They take from them what they take from the built tables of a sample cell: the side state of each point, the start of each bisection where the solver does not bracket it, and the fresh values that the solver is held to. Every aged value that they judge is simulated again on the aged netlist. ``make further-liberty`` writes the cell's Liberty again from the committed tables, with no simulation, and signoff's ``[[rebuilt]]`` check compares it with the committed library, which ties the tables to the Liberty that signoff simulates.

``make check`` empties ``build/runtime.jsonl`` and records every stage in it: the install and build, the unit tests, each stage of the sample, each gate and signoff. Each haste command adds a row with its ngspice transients and pool seconds, its solver transients and seconds, and its wall time, and the Makefile times the stages that are not haste commands with ``haste report record``. ``haste report runtime`` sums the rows and sets the sums beside the budget of at most 3,500 ngspice transients for the sample and 1,000 for its gates, as figures and not as a gate. The Makefile names the further cells with ``--further``, and each further cell's rows go into a part of their own with the budget of its gates from the architecture's table (350 ngspice transients each for sg13g2_dfrbp_2 and sg13g2_sdfrbpq_1), which is added to the make check line. Its ``haste stress`` row counts there too, because the aged netlist that its gates simulate needs it. Every other stage of the sample fails the report for a further cell, naming the record's line, because CI judges such a cell on its committed tables. A further cell without a budget fails the report as well. Each haste stage records one row per cell and corner. ``.ci/run`` prints the report at the end of every run.

``haste states`` evaluates equation (4) at each build state's own shifts and reports, per arc, the worst state and its margin over the aged corner, and every aged entry below its fresh value. A single state that exceeds the aged corner by more than 5% or 2 ps puts the arc on the pending list.

``haste bti`` steps the stress and recovery equations cycle by cycle for 10^3 to 10^6 cycles and sets the result beside the envelope equation, and the envelope at alpha = 1 beside continuous stress over the lifetime. Its gaps are reported, never used as a pass mark.

Constraints
-----------

``haste constrain`` bisects every setup, hold, recovery, removal and pulse width of a cell into its tables. Each table starts from the kit's grid, 4 by 4 for two-index tables (constrained pin slew by related pin slew, 0.0186 to 2.5074 ns) and 4 points for a pulse width, and gains points where interpolation between the kit's points misses, as the delay grids do (below). The offset runs between the 50% points of the two edges, positive where the check needs more time. A pulse width runs between the 50% points of its two edges, and a pulse narrower than its ramp turns back on the same slope. Points are bisected in waves along the anti-diagonals of each table, every table of the cell advancing together. A point's start bracket runs 50 ps either side of a prediction: the bilinear value v(i, j-1) + v(i-1, j) - v(i-1, j-1) from the three points already done, the neighbour's value on the first row and column, and the previous point's value in a pulse-width table. The first point of each table starts from the full bracket of 6.5536 ns. The aged corner predicts every point from the base corner's value of the same point and stimulus state, so its points form one wave. When a start bracket holds two passes or two fails, the nearest known pass and fail are kept and the open end widens by 100 ps, 200 ps, 400 ps and so on, up to the ends of the full bracket. Halving stops once the bracket is at most 0.1 ps wide, and the passing end is written. Each trial is one transient with 1 fF on the output, judged on output voltages at fixed times, so a trial that fails to capture is an ordinary result. The aged corner is bisected directly on the aged netlist. Where a check has several stimulus states, the largest value is written.

A fresh corner chooses each table's grid before ngspice bisects it. Every stimulus state is bisected at every point of the kit's grid, at the midpoint of each interval along every line of the other axis, and at the centre of each cell, and the largest value over the states is set against the interpolation of its neighbours. An interval of a setup, hold, recovery or removal table gains its midpoint where the miss exceeds 2.5 ps, half of the 5 ps bound, and an interval of a pulse-width table where it exceeds the delay rule of 2% or 1 ps. A pulse-width interval is also probed at its quarter points, because the largest of its states bends where two states cross and can leave the midpoint on the line: with the midpoint alone, the low CLK pulse of sg13g2_dfrbp_2 at 0.1 ns read 161.11 ps from the table against 147.93 ps from ngspice on typ_1p20V_125C (``haste check-constraints --at 0.1,0.1``). A centre that misses is also set against the two lines through it, and only the axis whose line misses gains a point, because a surface bent along one slew would otherwise split the other axis too. The new intervals are probed again, for two levels on every interval and a third on those that still miss, and a probe of the third level's intervals that still misses is printed by the command with its size. The aged corner keeps the grids of its base corner, so that the aged table and its constraint sensitivities share them. The kit's own points stay in every grid. The Liberty tables carry their own ``index_1`` and ``index_2`` under the kit's templates.

A threshold of 1 ps was tried first on sg13g2_dlhrq_1 at typ_1p20V_125C. It split almost every interval to the third level, which would have bisected about 16 times as many points as the kit's grid in ngspice, so the threshold follows the delay grids' ratio of about half the bound. At 2.5 ps the latch's tables came to 7 to 9 points on each axis at typ_1p20V_125C, 438 points over its states against 104 on the kit's grid, and sg13g2_dfrbp_2's to 7 to 13. The scan flip-flop sg13g2_sdfrbpq_1, with 38 stimulus states over its tables, came to 7 to 19 points on each axis at typ_1p20V_125C, 3227 points over its states against 640 on the kit's grid, and 7 to 23 at typ_1p20V_25C (3610 points); ngspice bisected them in 28,026 and 31,382 transients, and the aged corner's 3227 in 28,026. Its tables are committed under ``tests/cases/tables``, from which CI writes its Liberty again, as it does for sg13g2_dfrbp_2.

At a corner named in ``[solver] corners``, every point of a check that the solver serves is first bisected in the solver, from the full bracket to 0.1 ps, in the same stimulus state and on the same netlist (the aged netlist at the aged corner). At a fresh corner these are the bisections that choose the grid, so the whole refinement runs in the solver and ngspice bisects only the points of the chosen grid. A check that the solver does not serve is probed by ngspice bisections from the full bracket. The ngspice bisection of that point then starts 3 ps either side of the solver's value, every point in one wave. In its gate, which reads the corners of each table, the solver's constraints came within 1.78 ps of ngspice's (``make check-solver-full`` at 5a6855e, on the kit's grids) and, on the refined grids, within 1.50 ps for the CI sample and 2.34 ps for the further cells, the largest being the recovery of RESET_B of sg13g2_sdfrbpq_1 at 2.5074/0.0186 ns on typ_1p20V_125C (``make check-solver`` in CI at 33d56ab). Over every point of the refined grids ngspice came at most 1.78 ps from the solver for sg13g2_dlhrq_1 and sg13g2_dfrbp_2 (``haste constrain`` at 0ed8859) and 3.00 ps for sg13g2_sdfrbpq_1, whose bracket widened at two of its 3610 points at typ_1p20V_25C (``haste constrain`` at 7c13608). A miss keeps the known end and widens the other by twice the start's margin and then in doubling steps (6 ps, 12 ps and so on here, and 100 ps, 200 ps and so on around a 50 ps prediction). A point whose solver bisection fails, because its full bracket holds two passes or two fails, its reference output does not switch or the solver cannot finish, falls back to the prediction above, and the failure is counted in the command's summary and in the runtime report. The final bracket is at most 0.1 ps either way, and the written value is ngspice's passing end. A check listed under ``[solver] unserved_constraints`` keeps the prediction.

Each kind of check has its own pass criterion. The judged window ends 2 ns after the later ramp finishes. The reference is the same trial at an offset (or pulse) of 2 ns, lengthened to clear the ramps at large slews.

.. list-table::
   :header-rows: 1

   * - Check
     - The trial passes when
   * - setup of a latch on its closing edge
     - the output holds the new value over the last 1 ns of the window, within 10% of the rail, and its delay from the data edge is at most 10% over the reference
   * - recovery of a latch's reset
     - the output reaches the value that the data writes and holds it over the last 1 ns of the window, with its delay from the reset edge at most 10% over the reference
   * - hold and removal
     - the output stays within 10% of its rail from the start of the first ramp to the end of the window
   * - min pulse width
     - the output reaches the value that the pulse writes and holds it over the last 1 ns of the window, within 10% of the rail, with its delay at most 10% over that of the reference pulse
   * - setup and recovery of a flip-flop
     - the output reaches the new value and holds it over the last 1 ns of the window, within 10% of the rail, with clock-to-output delay at most 10% over its value at an offset of 2 ns
   * - hold of a flip-flop
     - in its still states as a hold above, and in its switching states, which store the opposite value, the output reaches the new value and holds it over the last 1 ns of the window, with clock-to-output delay at most 10% over its value with the data changing 2 ns after the clock edge
   * - setup of a clock gate's enable (not built yet)
     - the gated clock pulses, with clock-to-output delay at most 10% over its value at an offset of 2 ns
   * - hold of a clock gate's enable (not built yet)
     - a whole GCLK pulse is passed

The switching rule for a flip-flop's hold does not apply to a transparent latch, whose output follows its data until the close. A flip-flop's removal keeps the hold rule alone.

A timed trial's delay starts at the constrained pin's own edge, which for a pulse is its leading edge. A check in ``config/cells.toml`` can name another start with ``delay_from = "PIN rise"`` or ``"PIN fall"``, where PIN must be the constrained or the related pin. The delay then runs from the first crossing of PIN in that direction after the trial starts to the output's first crossing. The flip-flop's setup, recovery, switching hold and clock pulses are timed from the CLK rise, so a low CLK pulse is timed from its trailing edge. The decks and the solver take this trigger from the same trial plan.

An edge of a hold check can list ``switching`` states beside its ``states``. They are ordinary stimulus states in every other way: each is bisected, its index follows the still states in the table's state record, and the largest value over all states is written. The parser refuses them on any check other than a hold and on a check without ``delay_from``. In the review case of sg13g2_dfrbp_2 (hold of D falling on the CLK rise, both slews 0.0186 ns, 1 fF, typ_1p20V_25C) the still state alone bisects to -95.8 ps, where the flip-flop with 0 stored does not capture the 1 at all, and the switching state sets the hold at -25.0 ps (``SpiceHold.FlipFlopHoldNeedsSwitchingTrial``). The review's standalone decks, which write the stored value through the pins 2 ns before the edge, gave -99.84 and -23.05 ps. Single trials of the same two states with 3 ns set-up steps, run once in a scratch build, put the still boundary between -100.5 and -99.9 ps and the switching boundary between -23.5 and -23.1 ps, which points to the operating point's set-up of the stored value as the cause of the 4 ps against the review (``listed_miss.SpiceHold.FlipFlopHoldNearReviewDecks``).

The scan flip-flop sg13g2_sdfrbpq_1 captures D with SCE low and SCD with SCE high. The setup and hold of D are bisected with SCE low and those of SCD with SCE high, each like the plain flip-flop's and with the other data pin at both levels. That pin's stack node loads the mux output. At typ_1p20V_25C it moves the setup of D falling by 3.9 ps at the smallest slews (213.99 ps with SCD low, 217.90 ps with SCD high) and the setups and holds of D and SCD by up to 18.6 ps over the grid (``haste constrain`` at 275eb93). A switch of SCE changes the captured value only when D and SCD differ, so each SCE table has two directions, D low with SCD high and the other way round. The stored value is the one that the old selection captures, and the setup trial must capture the new selection's value. The SCE hold has both directions as still states, which keep the stored value, and as switching states, which store the opposite value and must capture the old selection in time. The largest value over the states is written, and the two directions of the SCE setup differ by up to 48 ps at the smallest slews (``SpiceScan.SceSetupLargerDirectionIsWrittenAndHolds``). CLK to Q is characterised through both paths, the data path with SCE low and the scan path with SCE high, the other data pin at the opposite level, and the slower is written. The cell's Liberty carries the scan multiplexer in its ``ff`` group, ``nextstate_type`` on D, SCD and SCE, and a ``test_cell`` group whose flip-flop captures D, with SCD as ``test_scan_in``, SCE as ``test_scan_enable`` and Q as ``test_scan_out``.

ngspice sets a stored value by the operating point with ``.nodeset`` on both nets of every storage loop. For sg13g2_sdfrbpq_1 with a 1 stored that is not enough: the direct solution fails within ngspice's default of 100 Newton iterations, and gmin stepping then settles the slave latch in its other state (Q at 54 nV at typ_1p20V_25C). 1000 iterations were enough at typ_1p20V_25C but not at typ_1p20V_125C with a 20 mV shift on XN1, in the sensitivity reference. The cell's description in ``config/cells.toml`` therefore sets ``nodeset_every_net = true``, which puts every net of known level (each net that drives a gate, and the outputs) in the ``.nodeset``, and ``dc_iterations = 1000``, written as ``.option itl1=1000``. With both, every deck of the cell converged directly. The other cells' decks are unchanged, so their cached runs stand. Every deck measures each net that drives a gate at time zero and fails when one is not at its rail.

``haste check-constraints`` reads the written Liberty and simulates each kind of check once per corner, at the smallest slews, from a deck (``decks/constraint_check.sp``) and state definitions of its own, written apart from the bisection's. It sets each state by the same operating point as the bisection, with the storage loops found in the netlist and set to the switch-level levels of the steps, and ``SpiceSetup.*`` in ``tests/unit/setup_test.cpp`` compares that set-up with the old stepped one. The written value plus 0.5 ps must pass the criterion in every state of the check and the value minus 0.5 ps must fail it in at least one. Each state carries its own criterion, and each check names the pin and edge that start its delay.

With ``--at`` the check reads each table between grid points, by bilinear interpolation of the written Liberty as OpenSTA reads it (linear for a pulse width), and runs the same trials at the bound either side of the value: 5 ps for setup, hold, recovery and removal and the larger of 5% and 2 ps for a pulse width. A point that misses either trial is bisected to 0.1 ps, the largest boundary over the states, so that the command names the table's error (table minus ngspice, negative where the table asks for less than the cell needs). ``make check-constraints`` reads every table at a constrained slew of 0.3 ns and a related slew of 0.9 ns at every corner, aged_10y_125C on the aged netlist included, as a gate. ``make check-constraints-between-full`` also reads (0.1, 0.1) ns, (0.3, 2.2) ns and the centre of each table's last interval in both axes.

.. list-table::
   :header-rows: 1

   * - Check of sg13g2_dfrbp_2
     - Stimulus states
     - Delay from
   * - setup of D
     - the old D stored, judged as a capture
     - rising CLK
   * - hold of D
     - the old D stored, judged as a keep, and its opposite stored, judged as a capture against D changing 2 ns after CLK
     - rising CLK
   * - recovery and removal of RESET_B
     - cleared with D high, judged as a capture for recovery and as a keep for removal
     - rising CLK
   * - CLK high and low pulses
     - 0 and 1 stored with the opposite D, each judged as a pulse
     - rising CLK, the leading edge of a high pulse and the trailing edge of a low one
   * - RESET_B low pulse
     - 1 stored, with D high and with D low
     - falling RESET_B

The scan flip-flop sg13g2_sdfrbpq_1 takes the checks of sg13g2_dfrbp_2 for D with SCE low and again for SCD with SCE high, each with the other data pin at both levels as states of one check. Recovery, removal and the pulses are those of sg13g2_dfrbp_2, written through D with SCE low. An edge of SCE changes the captured value only where D and SCD differ, so each SCE table is checked in two directions (D=0 with SCD=1, and D=1 with SCD=0) as states of one check.

.. list-table::
   :header-rows: 1

   * - Check of sg13g2_sdfrbpq_1
     - Stimulus states
     - Delay from
   * - setup of SCE
     - in each direction, the value of the pin that SCE selects before its edge stored, judged as a capture of the other pin
     - rising CLK
   * - hold of SCE
     - in each direction, the value of the pin that SCE selects before the edge stored, judged as a keep, and its opposite stored with D and SCD set afterwards, judged as a capture
     - rising CLK

The check's decks take the cell's ``dc_iterations`` and ``nodeset_every_net`` from ``config/cells.toml``, as the characterisation decks do. With ngspice's defaults and the storage loops alone in the nodeset, the operating point of the scan flip-flop lands in the other slave state for some stored values, and the check's test of every expected net at time zero then fails the run (``SpiceConstraintCheck.ScanFlipFlopWithNgspiceDefaultsFails``). One check of the cell at one corner runs 93 transients.

The latch's delays run from the constrained edge, or from the leading edge of a pulse. Every output of the cell takes the deck's load of 1 fF. The one-point tables of ``tests/cases/constraint_check/dfrbp_2_typ_1p20V_25C.lib`` and ``tests/cases/constraint_check/sdfrbpq_1_typ_1p20V_25C.lib`` were bisected by the check's own decks at typ_1p20V_25C, and the unit tests run the check on them and on their values moved 2 ps either way. ``make check`` runs the check on every corner's library as a gate.

Constraint sensitivities serve the held-out comparison, not the aged Liberty, whose constraints are bisected directly on the aged netlist. ``haste constraint-sensitivity`` measures them at every point of each table's own grid, in the stimulus state that sets the base value there. A device is measured only where its sensitivity at the first or the last point (the smallest and the largest slews) reaches the screening floor of the delay sensitivities. The first build measured them on the 2 by 2 sub-grid of first and last slews only. Against direct runs (``haste compare`` in all eight held-out states at commit 5c04891) that sub-grid missed at the setup of D rising with slews of 0.5 and 1.9 ns by 5.1 to 5.8 ps, and every such miss came from interpolation. At that point XP2's sensitivity, measured directly, is -125 ps/V against -222 ps/V interpolated, while at the sub-grid's own slews every constraint was within 2 ps (state stored_0p3_clock_0p4_data_0p2, same commit). Where the margin has a derivative, the sensitivity is its implicit derivative at the bisected offset T. The margin of a capture, pulse or switching hold state is g = tau(T) - 1.1 tau(2 ns), where the 2 ns reference is measured under the same shift, and that of a still hold or removal state is the output's largest distance from its rail less 10% of the supply. A table whose edge has both kinds of state names its margin ``by state`` in the file. Then dT/dVth_i = -(dg/dVth_i) / (dg/dT), from central differences of 20 mV on the device's source and 2 ps on the offset.

A latch's push-out limit lies close to the point where it stops capturing at all, so a shift of 20 mV or a step of 2 ps often takes a trial across that cliff. At the setup of D falling with both slews at 2.5074 ns on typ_1p20V_125C, for example, 20 mV on XN4 stops the capture at the bisected offset. The implicit form refuses a point when any of its trials crosses a cliff: a capture or pulse whose output no longer settles within 10% of the new rail, or a hold or removal whose output passes half the supply. It also refuses a point where a device's slope times 20 mV moves the offset by more than the 2 ps over which dg/dT was measured, because the margin is then linearised far outside the range it was sampled in. At 2.5074 ns slews the input stage's devices reach about 2 ns/V. In runs at commit ea596b6, before this rule, the implicit slopes there were 15 to 30% larger than the differenced ones (XP0 at the setup of D rising, both slews 2.5074 ns: -2107 against -1753 ps/V), and ``haste compare --slews 0.0186,2.5074`` in the state stored_0p3_clock_0p4_data_0p2 missed by 12.3 ps at that point and by 19.7 ps at the recovery point (0.0186, 2.5074 ns), both of them implicit points. At such a point every device takes the differenced form instead, two direct bisections at plus and minus 20 mV on its source, each started from 5 ps either side of the base value and halved to 0.01 ps. A start bracket that does not hold one pass and one fail gives way to the full bracket, which must. The slope's resolution is 0.01 ps over 40 mV, 0.25 ps/V. The file names the form of each point and the reason for each refusal. Under the ``solver`` backend every point takes the differenced form, with both bisections run in the solver from 5 ps either side of the ngspice base value, so a capture cliff is an ordinary bracket there. The solver judges its trials with the same criteria code as the decks. The file records its backend, and a file without one or with an unknown one is refused. The files are committed as ``sensitivity/C/CELL.constraints.json`` and are rebuilt by ``make``, never by ``make check``.

Transient solver
----------------

``src/solver`` is a transient simulator for one cell on the testbench of one deck point. It reads the netlist that the decks simulate, with its ``VBTI_`` sources, and takes its transistors from tables swept in ngspice. It measures the sensitivities of the aged corner, chooses grids and brackets bisections, and ``haste check-solver`` compares it with ngspice on every sampled point. Fresh tables, D0 and the aged constraints stay ngspice values.

``src/solver`` holds the solver alone: the device tables, the circuit and its testbench, the transient, the trials and arc edges, and the solver's brackets for ngspice bisections. Its gates live with the held-out comparison and the project's other checks in ``src/verify``, and its benchmark (``haste bench-solver``) in ``src/report``. No stage below the solver includes it. ``gate_shifts``, which reads each device's shift from its ``VBTI_`` source, sits beside that source's parser ``netlist_of`` in ``src/characterise/state.h``.

Device tables
~~~~~~~~~~~~~

Each distinct device geometry of a cell (model, w, l, ng and the junction areas and perimeters that the kit netlist gives) is swept once by ``decks/device_table.sp``, in a single ngspice ``dc`` sweep of the kit's ``sg13_lv_nmos`` or ``sg13_lv_pmos`` subcircuit at the corner's temperature. The deck is cached by its hash like every other deck and keeps its raw file under ``build/device_tables/CORNER``. An aged corner takes the tables of its base corner, because its shifts enter as gate offsets (below). A geometry whose source and drain junctions differ is also swept mirrored, for the times when the circuit drives it backwards.

.. list-table::
   :header-rows: 1

   * - Axis of an NMOS table
     - Range (V)
     - Step (mV)
     - Points
   * - vgs
     - -1.7 to 1.7
     - 25
     - 137
   * - vds
     - 0 to 1.7
     - 25
     - 69
   * - vbs
     - -1.7 to 0.7
     - 75
     - 33

A PMOS table has the same grid with every voltage negated. A device is turned round when the circuit reverses its vds, so that its table always sees vds of its own sign. Each geometry thus has 311,949 points, and the grid reaches 0.5 V past each rail and 0.7 V of forward body bias, because internal nodes leave the rails during edges. In the design review's runs net89 of sg13g2_dlhrq_1 dipped to -0.17 V during a D fall with GATE high. The grid first stopped at 0.4 V, and the solver's grid probe of sg13g2_dfrbp_2 left it on RESET_B falling at 0.0186 ns and 1 fF, where XN5 reached a vbs of 0.4035 V at 352.6 ps. ``reports/solver.md`` gives the largest excursion that the gate's own runs reach.

Every point holds the quantities that the kit's PSP model reports at that bias.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Use
   * - ``ids``
     - drain current, and through the interpolant its three derivatives for the Jacobian
   * - ``cgg`` to ``cbb`` (16 terms)
     - intrinsic capacitance matrix
   * - ``cgsol``, ``cgdol``
     - gate overlap and fringe capacitance to source and drain
   * - ``cjs``, ``cjd``
     - junction capacitance of source and drain to bulk

The overlap terms are not part of ``cgg`` and make up most of the gate capacitance of a device that is off (the PMOS of sg13g2_inv_1 off has ``cgg`` 0.14 fF and ``cgsol`` plus ``cgdol`` 1.06 fF in the design review's runs). The overlap and junction terms are applied as two-terminal capacitances, which swap with source and drain when a device is turned round.

Values between points come from a monotone piecewise cubic in each axis, along vgs, then vds, then vbs. Node slopes are the harmonic mean of the two neighbouring secants (Fritsch and Butland), zero at an extremum, with a limited three-point slope at each end of an axis. The interpolant has a continuous first derivative, so Newton's method sees no step in a conductance, and it never overshoots between points. The node slopes along vgs are worked out once when a table is read and stored beside its values, which takes the divisions out of 16 of the 21 cubics of a lookup and does not change its result. A table then takes about 115 MB of memory.

A bias outside the table stops the run with an error that names the device, the bias (vgs, vds or vbs, or vgd, vsd or vbd for a device turned round), its value with any gate shift included, and the table's range. A table is never clamped, because a clamped value would hide a wrong bias.

Circuit and integration
~~~~~~~~~~~~~~~~~~~~~~~

The circuit is the cell's subcircuit on the stimulus of the deck point that it stands for. It has the same input ramps, side-state levels, ``.nodeset`` and load capacitor as ``decks/transient.sp``, and the grid's first load on every output that is not measured. A ``VBTI_`` source of value dv is not a node of its own. It becomes an offset of its device's gate voltage, vg - dv for an NMOS and vg + dv for a PMOS, in the current and the capacitance lookups alike.

Node voltages are solved by modified nodal analysis with a dense LU factorisation (Eigen), and every time point is solved by Newton's method. Charge is integrated by the trapezoidal rule, with each device's capacitance matrix taken at the midpoint of the step, so that the charge of a linear capacitor is exact. Every corner of every source and the stop time are breakpoints. The step after a breakpoint is a backward-Euler step, judged by two half steps, to damp the ringing of the trapezoidal rule. A trapezoidal step is judged by h^3 v'''/12, with v''' from the third divided difference of the last four points. A step whose error is above the tolerance is refused and cut to 0.9 r^(-1/3) of itself (at least a quarter), where r is the error over the tolerance, and an accepted step may grow by up to that factor, at most twice. A step that passes a measured threshold of the output is taken again so that a time point lands within 1 mV of that level, so a crossing loses nothing to linear interpolation.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
   * - Newton update at every node, for convergence
     - below 10 uV
   * - current residual at every node, for convergence at the same iterate
     - below 1 nA
   * - node update in one iteration (a larger one is clamped and counted)
     - 0.2 V
   * - Newton iterations before a failure, after which the step is cut to one eighth
     - 20
   * - truncation error in one step at any node
     - 0.1 mV
   * - longest step
     - the stop time / 50
   * - longest step after a breakpoint, kept for the next two steps
     - 1 ps
   * - shortest step before the run fails, naming the node and the time
     - 1e-18 s
   * - conductance from every solved node to ground
     - 1 pS

The iterate whose residual was checked is the one kept, so that its capacitive currents stand. The operating point at time zero is found by Newton's method from zero volts, with every source and every nodeset value raised together from zero to their full values. The raise starts in steps of 10%, doubles after each success up to 50% and falls to a quarter after each failure, and the run fails naming the node when a step falls below 0.01%. The nodeset is then released and Newton's method runs once more over every node. The solver checks the initial state as the deck does (every net that drives a gate and every output within 10% of its rail), and the output must lie within 10% of the rail it leaves when the edge starts and of the rail it reaches at the end.

Delay and transition of a solver run are measured by ``edge_timing`` in ``src/characterise/measure.cpp``, which reads a waveform as the decks' ``meas`` lines read theirs in ngspice. It uses the same thresholds and slew derate, and it counts each crossing from the first sample after the edge time, as ngspice counts crossings after ``td``. The decks themselves still measure in ngspice, so ``edge_timing`` is the solver's copy of those rules, and ``Measure.DelayAndTransitionOfSampledEdges`` checks it on sampled edges.

The gate
~~~~~~~~

``haste check-solver`` runs every arc edge at the nine points of the 3 by 3 sub-grid (first, middle and last slew and load of the kit's delay grid), in the side state that the fresh tables chose at each point, at every corner of ``[solver] corners``: typ_1p20V_25C, typ_1p20V_125C and the aged netlist of aged_10y_125C. These are the corners where the solver chooses grids and brackets bisections, so every such choice is made by a solver that the gate holds to ngspice at that corner. A corner taken out of the list keeps the ngspice path for both. At a fresh corner the reference is that corner's characterised table. The aged tables come from equation (4), so the aged reference is a direct ngspice run of the aged netlist at each point, nine transients per arc edge, cached by deck hash. A delay or transition passes within 5% of ngspice or 2 ps, whichever is larger. A cell or corner whose netlist or tables are missing fails the gate before any run.

``make check`` runs the gate on the pairs of cell and corner that the CI sample builds (``SAMPLE_PAIRS`` in the Makefile: sg13g2_inv_1 at every corner, sg13g2_dlhrq_1 at typ_1p20V_125C and aged_10y_125C), through ``--pair CELL@CORNER``. ``make`` runs it on every configured cell at every solver corner and writes the committed ``reports/solver.md``.

An arc edge that the solver cannot meet is listed under ``[solver] unserved`` in ``config/haste.toml`` and stands in ``signoff/pending`` with its measured error. The check still runs it and prints its error, and nothing that the solver makes is used for it. A miss on any other arc edge makes the check exit non-zero. The list is empty, so every arc edge of both cells is served.

The run of ``haste -j 2 check-solver`` at commit 3fefa4d, from an empty cache on 2 cores, wrote the committed ``reports/solver.md``. Every one of its 144 points (288 values) passed, in 88 s. It swept eight device tables (the two of sg13g2_inv_1 in 17.2 s, and the other six of sg13g2_dlhrq_1 in 50.9 s, two at a time) and ran the 72 aged reference transients in ngspice. A solver transient of sg13g2_dlhrq_1 took 26.9 ms on average, with 179 time points and 23,109 device evaluations. The table gives the worst point of each arc class and quantity over both corners, as a share of its bound.

.. list-table::
   :header-rows: 1

   * - Arc class
     - Quantity
     - Worst point
     - ngspice (ps)
     - Solver (ps)
     - Share of the bound
   * - combinational
     - delay
     - sg13g2_inv_1 A to Y fall, 0.3294 ns, 1 fF, typ_1p20V_125C
     - 57.57
     - 57.30
     - 0.09
   * - combinational
     - transition
     - sg13g2_dlhrq_1 D to Q fall, 0.3294 ns, 1 fF, typ_1p20V_125C
     - 18.41
     - 17.78
     - 0.31
   * - clock to output
     - delay
     - sg13g2_dlhrq_1 GATE to Q fall, 0.0186 ns, 1 fF, typ_1p20V_125C
     - 164.15
     - 163.45
     - 0.09
   * - clock to output
     - transition
     - sg13g2_dlhrq_1 GATE to Q fall, 2.5074 ns, 1 fF, typ_1p20V_125C
     - 18.90
     - 18.29
     - 0.31
   * - clear
     - delay
     - sg13g2_dlhrq_1 RESET_B to Q fall, 0.0186 ns, 1 fF, typ_1p20V_125C
     - 63.22
     - 63.08
     - 0.05
   * - clear
     - transition
     - sg13g2_dlhrq_1 RESET_B to Q fall, 0.0186 ns, 1 fF, aged_10y_125C
     - 18.23
     - 17.65
     - 0.29

The largest excursion in that run was qint of sg13g2_dlhrq_1 at 1.451 V, 0.251 V above the supply, in the aged RESET_B to Q fall at 0.0186 ns and 0.3 pF. The table reaches 0.5 V past the rail.

``tests/faults/solver_pmos_offset_sign.patch`` is a planted fault that applies every gate offset with the NMOS sign, so that a PMOS shift makes its device stronger. Its ``[[fault]]`` entry in ``signoff/haste.toml`` runs ``SpiceSolver.AgedInverterRiseDelayMatchesNgspice``, the aged inverter's rise at 2.5074 ns and 1 fF against ngspice on the same netlist, and expects it to fail. ``TabulatedDevice.ShiftsWeakenNmosAndPmosAlike`` fails on the same patch.

Sensitivities and constraints in the solver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate has two more parts, run by the same command. The first compares the solver's sensitivities with ngspice's. At every point of the 3 by 3 sub-grid of every arc edge the solver differences every device by plus and minus 20 mV, and the error of the point is the sum over devices of the difference from the ngspice sensitivity times the device's largest shift over the aged corner's netlist and the held-out states. It must stay within half of the entry's bound, max(5% of the base table's entry, 2 ps), for delay and transition. The other half is left for the curvature of equation (4). A uniform bound per sensitivity is not used, because 10% on each of the inverter's two devices moves its slowest fall entry by 8.7 ps against a bound of 4 ps. The reference screens no device. When it still screened at the centre, the gate held the solver's XN7 of sg13g2_dfrbp_2 against a reference of 0 and counted 1.31 and 1.39 of half the bound at the clear and preset delays at 2.5074 ns and 1 fF (``make`` at 9e4a4f0). A reference file with a screened device is made again by ``make sensitivity-reference``.

The ngspice sensitivities are committed under ``tests/cases/sensitivity_reference``. They are written by ``make sensitivity-reference`` (part of ``make``, not of ``make check``), which runs ``haste sensitivity --backend ngspice --time-step 0.5`` and skips a cell whose file is current. Each file records a hash of every deck that its sweep can run, and the gate fails, naming that target, when the hash of today's decks differs. The reference decks start from a 0.5 ps step instead of the characterisation decks' 5 ps. With 5 ps, a short transition carries about 0.2 ps of step noise, which a 40 mV difference turns into about 5 ps/V. At sg13g2_dlhrq_1's D to Q rise at 2.5074 ns and 1 fF the transition sensitivities of XN2, XP3 and XP9 were 5.15, -4.54 and 5.21 ps/V from 5 ps steps, 0.19, 0.22 and 10.68 ps/V from 0.5 ps steps and 0.24, 0.26 and 10.65 ps/V from 0.1 ps steps, against the solver's 0.2, 0.2 and 10.5 ps/V. Against the 5 ps reference the gate missed three short transitions of sg13g2_dlhrq_1 by 1.13 to 1.17 of the half bound.

The second part bisects every constraint check of sg13g2_dlhrq_1 (setup, hold, recovery, removal and pulse width) in the solver at the four corners of its table's grid (the two ends of a pulse-width table), from the full bracket of 6.5536 ns to 0.1 ps, in every stimulus state, and keeps the largest as the written table does. It compares the result with the written constraint at typ_1p20V_125C and, on the aged netlist, at aged_10y_125C, whose constraints are ngspice bisections of that netlist. The bound is 5 ps. The solver's trial runs the stimulus, load and measures of ``decks/constraint.sp``, and the same criteria code judges its waveform and ngspice's.

A check or arc edge that the solver cannot meet is listed under ``[solver] unserved_constraints`` or ``[solver] unserved`` and stands in ``signoff/pending`` with its error. Both lists are empty.

The run of ``haste -j 5 check-solver`` at commit 959b708 that wrote ``reports/solver.md`` passed in every part. Its sensitivity part solved 2232 transients at 72 points (144 values), with no solver failure, and its constraint part bisected 56 points in 1192 solver transients (39.2 s summed over workers). The tables give the worst of each arc class and each check.

.. list-table::
   :header-rows: 1

   * - Arc class
     - Worst sensitivity point
     - Error (ps)
     - Half bound (ps)
     - Share
   * - combinational
     - sg13g2_dlhrq_1 RESET_B to Q rise transition, 0.0186 ns, 64.8 fF
     - 0.37
     - 7.04
     - 0.05
   * - clock to output
     - sg13g2_dlhrq_1 GATE to Q fall transition, 0.3294 ns, 64.8 fF
     - 0.18
     - 5.59
     - 0.03
   * - clear
     - sg13g2_dlhrq_1 RESET_B to Q fall transition, 0.3294 ns, 0.3 pF
     - 0.62
     - 25.08
     - 0.02

.. list-table::
   :header-rows: 1

   * - Check
     - Worst at typ_1p20V_125C (ps)
     - Worst at aged_10y_125C (ps)
   * - setup (D rise, slews 0.0186 and 2.5074 ns)
     - +1.32
     - +1.46
   * - hold
     - +0.67
     - +0.52
   * - recovery
     - +0.58
     - +0.55
   * - removal
     - +0.52
     - +0.46
   * - pulse width
     - -0.43
     - -0.46

``make`` (JOBS=7) at commit 2a22123, the first with the solver as the default backend, rebuilt the sensitivity files. sg13g2_inv_1 took 2700 solver transients and sg13g2_dlhrq_1 28,480 (98 s with 7 workers, 626 s summed over them), against 72 and 1584 ngspice transients on the sub-grid. The constraint sensitivities of sg13g2_dlhrq_1 took 54,652 solver transients in 247.6 s, every one of its 104 points differenced. The held-out comparison of the same run (``make compare-full``, 960 points, ``reports/method_comparison.md``) passed, and the table sets its worst of each class beside the run at commit 4fb62f5 with ngspice sensitivities.

.. list-table::
   :header-rows: 1

   * - Class
     - ngspice sensitivities (4fb62f5)
     - Solver sensitivities (2a22123)
   * - combinational
     - -5.35 ps, 0.73 of the bound (sg13g2_inv_1 fall delay, 1.9 ns, 4 fF)
     - -1.62 ps, 0.22 of the bound (same point)
   * - clock to output
     - -3.21 ps, 0.19
     - -2.07 ps, 0.12
   * - clear
     - -0.77 ps, 0.20
     - -1.11 ps, 0.07
   * - setup
     - -2.05 ps
     - -1.95 ps
   * - hold
     - +1.56 ps
     - +1.46 ps
   * - recovery
     - +1.37 ps
     - +1.27 ps
   * - removal
     - -1.76 ps
     - -1.76 ps

At sg13g2_inv_1's fall at 1.9 ns and 4 fF the PMOS sensitivity is now -966 ps/V from the refined grid, against -1038 ps/V interpolated from the sub-grid.

Speed
~~~~~

``haste bench-solver`` (``make bench-solver``) times the list of transients that ``haste sensitivity`` runs under the ngspice backend for a cell at the aged corner's base, once in ngspice decks and once in the solver. The list comes from the sensitivity sweep itself. The ngspice half runs the sweep and records every batch of requests that it makes, screening every device at the centre of the sub-grid and then measuring each kept device at the other eight points, at plus and minus 20 mV. The solver half runs the same requests in the same order. Each half has one worker, and ``--cpu`` pins both to the same core. The ngspice half runs in a new build folder, removed afterwards, so that no deck comes from the cache, and the command stops if one does. The device tables are swept into that folder before the clock starts and are read again only for the solver half. The command writes its own section of ``reports/solver.md``, which ``haste check-solver`` keeps. That section also gives the solver's largest difference from ngspice over the list, which is not a gate. The goal is a ratio of wall times of at least 40, per transient on this identical list. Screening removes transients from both lists alike, so the transients that it saves in the solver backend are read from the sensitivity file (``--sensitivity``) and reported apart, and never enter the ratio.

After the sweep the command times one bisection of each kind of check (setup, hold, recovery, removal and pulse width) at the second slew of each axis of its grid, in its first stimulus state, from the full bracket to 0.1 ps with its reference trial, once in ngspice decks of one trial each and once in the solver. The ngspice runs that the gate still needs, the device tables and the direct runs of the aged netlists, are shown apart.

Most of a solver transient is spent in table lookups and in Newton iterations over devices that barely move. A device whose terminal voltages have moved less than 10 uV since its last evaluation keeps its currents, carried forward along its conductances, as ngspice's bypass does, and its capacitances are kept while its voltages stay within 100 uV. The bypass applies only to devices whose currents are smooth, the tabulated transistors, so that a jump in a current still fails its time point. On the latch's full tables (D fall at 0.3294 ns and 0.0648 pF) the bypass saves 52% of the device evaluations, moves the delay by 0.021 fs and the sum of the sensitivity changes times 100 mV by 0.61 fs (``SpiceSolver.LatchBypassKeepsDelayAndSensitivities``). A tolerance of 1 mV on the capacitances moved them by 1.5 fs and 13.7 fs, about as much as the Newton tolerance itself, and was not taken.

The committed section comes from ``haste -j 1 bench-solver sg13g2_dlhrq_1 --corner aged_10y_125C --cpu 7`` at commit f655b34, run on core 7 while other work ran on the machine (load average 2.3 to 3.4).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - transients
     - 1584 in each half
   * - ngspice half
     - 528.2 s, 333.5 ms a transient
   * - solver half
     - 16.1 s, 10.1 ms a transient (181 time points and 11,507 device evaluations on average)
   * - ratio of wall times, sensitivity sweep
     - 32.9, against the goal of 40
   * - constraint bisections
     - a ratio of 29.7 (27.7 for removal to 34.5 for recovery), every value within 0.2 ps of ngspice's
   * - screening in the solver backend, apart from the ratio
     - 6972 of 28,480 transients saved, 21,508 run
   * - worst delay difference
     - -0.72 ps of 163.00 ps (0.09 of the gate's bound), GATE to Q fall at 0.0186 ns and 1 fF, XP1 at -20 mV
   * - worst transition difference
     - -0.64 ps of 19.21 ps (0.32 of the gate's bound), D to Q fall at 2.5074 ns and 1 fF, XP7 at +20 mV

The ratio is below the goal and stands in ``signoff/pending`` as ``spec:solver:speed_ratio``. It was 19.1 at commit 959b708, with 22.2 ms and about 23,000 device evaluations a transient. Table lookups are still about 58% of a solver transient's instructions, and precomputed cubic coefficients per table cell are the next lever.
