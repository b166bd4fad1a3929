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

Each arc edge is simulated in ``decks/transient.sp``. The related pin makes a straight ramp whose 20% to 80% time is the slew index, so the whole ramp lasts slew / 0.6. The load is a capacitor to ground. Delay runs from 50% of the input to 50% of the output, and transition from 20% to 80% (or 80% to 20%) of the output, with the thresholds and slew derate of the kit's typical Liberty header. The steps of ``config/cells.toml`` give the state in which the edge is measured, and the deck sets that state by its DC operating point (below). The measured edge starts 0.25 ns after time zero.

An arc that holds only in some states carries its ``when`` condition into Liberty. The latch's reset release, RESET_B rising with GATE and D high so that Q rises, is written as a ``combinational_rise`` timing group, ``positive_unate``, with ``when : "GATE&D"``, beside the ``clear`` group of the same pin.

Every side state that ``config/cells.toml`` lists for an edge is simulated at every point. The slowest state at each point gives the delay, the transition and the energy of that point, and its index is kept in the tables file.

The internal energy of an edge is the energy drawn from VDD from the start of the edge to the end of the transient, less the leakage power over that window and less C_load vdd^2 when the output rises. The rise and fall energies of one arc add up to the energy of a full output cycle beyond leakage and the load's charge. Their split between the edges follows the supply current, so one of them can be slightly negative.

Grids start from the kit's 7 by 7 grid (slew 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF). An interval gains its midpoint when bilinear interpolation at that midpoint misses the simulated delay or transition by more than 2% or 1 ps, whichever is larger. Slew intervals are checked at every load and load intervals at every slew. Refinement stops after two levels. All tables of one edge share its grid.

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

``haste stress`` enumerates every combination of input levels and stored value in ngspice at the aged corner's conditions. A net that drives a gate and settles between 10% and 90% of vdd fails the run. Nets inside series stacks are recorded and not judged. The probability that a net is high is the weighted sum over the combinations. Input pins are taken as independent of one another and of the stored value. An NMOS is stressed while its gate is high and a PMOS while its gate is low.

The shift of each device follows Section II-A of "GNOMO: Greater-than-NOMinal Vdd Operation for BTI Mitigation", with the envelope equation at the lifetime, n = 1/6, and Kv after Bhardwaj et al., "Predictive modeling of the NBTI effect for reliable design", Section 2. The coefficients in ``config/bti_coefficients.toml`` are assumed and not fitted to silicon. The aged netlist takes each device's largest envelope shift over the build states of ``config/stress_states.toml``.

Aged tables
-----------

The aged delay, transition and energy tables follow equation (4) of the GNOMO paper, D = D0 + sum of (dD/dVth_i) dVth_i, with D0 from ``typ_1p20V_125C``. Each sensitivity is a central difference of plus and minus 20 mV on the device's source, on the side state that is slowest at that point. Sensitivities are measured on the first, middle and last slew by the first, middle and last load of the kit's grid, and interpolated bilinearly to every point of the refined grid. A device whose delay and transition sensitivities at the centre both stay under 0.05 ps for 100 mV is measured nowhere else and carries no sensitivity for that edge. The sensitivity tables are committed under ``sensitivity/`` with the command that made them.

Pin capacitance, leakage and input energy of the aged corner are simulated directly on the aged netlist.

Checks of the aged model
------------------------

``haste compare`` judges the sensitivity model at stress states that the build never used (``tests/cases/held_out.toml``) and at slews and loads off every table grid, one of each in its axis's last interval. Each device's shift for a held-out state follows from its alpha, weighed from the enumerated logic states. The shifted netlist is simulated directly, and the model value is a direct fresh simulation at the same point plus the sum of each device's interpolated sensitivity times its shift. A point passes within 5% or 2 ps, whichever is larger, for delay and transition, and within 5 ps for setup and hold. ``make check`` runs it as a gate.

Setup, hold, recovery and removal are compared at every pair of constrained and related slew drawn from the comparison slews. The fresh value is a bisection at the base corner on the unshifted netlist, started from the base tables' bilinear value at the point, and the direct value is a bisection on the held-out state's shifted netlist at the aged corner, started from the fresh value plus the model's shift. Both are halved to 0.1 ps in every stimulus state of the edge, and the largest is kept. The model value is the fresh value plus the sum of each device's constraint sensitivity, interpolated bilinearly on the table's grid, times its shift. The sensitivities are read from ``sensitivity/C/CELL.constraints.json``, and a cell with setup, hold, recovery or removal fails before any run when its file is missing or was made for another cell or corner. Pulse widths are not compared. Each held-out state costs two bisections per point, so ``make compare`` compares constraints only in the states named by ``COMPARE_CONSTRAINT_STATES`` in the Makefile and writes ``build/reports/method_comparison.md``. ``make compare-full`` compares them in every held-out state and writes the committed ``reports/method_comparison.md``.

``haste states`` evaluates equation (4) at each build state's own shifts and reports, per arc, the worst state and its margin over the aged corner, and every aged entry below its fresh value. A single state that exceeds the aged corner by more than 5% or 2 ps puts the arc on the pending list.

``haste bti`` steps the stress and recovery equations cycle by cycle for 10^3 to 10^6 cycles and sets the result beside the envelope equation, and the envelope at alpha = 1 beside continuous stress over the lifetime. Its gaps are reported, never used as a pass mark.

Constraints
-----------

``haste constrain`` bisects every setup, hold, recovery, removal and pulse width of a cell into its tables, on the kit's 4 by 4 constraint grid (constrained pin slew by related pin slew, 0.0186 to 2.5074 ns) and the one-index pulse-width grid. The offset runs between the 50% points of the two edges, positive where the check needs more time. A pulse width runs between the 50% points of its two edges, and a pulse narrower than its ramp turns back on the same slope. Points are bisected in waves along the anti-diagonals of each table, every table of the cell advancing together. A point's start bracket runs 50 ps either side of a prediction: the bilinear value v(i, j-1) + v(i-1, j) - v(i-1, j-1) from the three points already done, the neighbour's value on the first row and column, and the previous point's value in a pulse-width table. The first point of each table starts from the full bracket of 6.5536 ns. The aged corner predicts every point from the base corner's value of the same point and stimulus state, so its points form one wave. When a start bracket holds two passes or two fails, the nearest known pass and fail are kept and the open end widens by 100 ps, 200 ps, 400 ps and so on, up to the ends of the full bracket. Halving stops once the bracket is at most 0.1 ps wide, and the passing end is written. Each trial is one transient with 1 fF on the output, judged on output voltages at fixed times, so a trial that fails to capture is an ordinary result. The aged corner is bisected directly on the aged netlist. Where a check has several stimulus states, the largest value is written.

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
   * - setup and recovery of a flip-flop, setup of a clock gate's enable (not built yet)
     - the output reaches the new value (the gated clock pulses), with clock-to-output delay at most 10% over its value at an offset of 2 ns
   * - hold and removal of a flip-flop (not built yet)
     - as above, and also, with the opposite value stored, the output switches with its delay at most 10% over its value at a long offset
   * - hold of a clock gate's enable (not built yet)
     - a whole GCLK pulse is passed

The second rule for a flip-flop's hold does not apply to a transparent latch, whose output follows its data until the close.

``haste check-constraints`` reads the written Liberty and simulates each kind of check once per corner, at the smallest slews, from a deck (``decks/constraint_check.sp``) and state definitions of its own, written apart from the bisection's. It sets each state by the same operating point as the bisection, with the storage loops found in the netlist and set to the switch-level levels of the steps, and ``SpiceSetup.*`` in ``tests/unit/setup_test.cpp`` compares that set-up with the old stepped one. The written value plus 0.5 ps must pass the criterion and the value minus 0.5 ps must fail it. ``make check`` runs it on every corner's library as a gate.

Constraint sensitivities serve the held-out comparison, not the aged Liberty, whose constraints are bisected directly on the aged netlist. ``haste constraint-sensitivity`` measures them at every point of each table's own grid, in the stimulus state that sets the base value there. A device is measured only where its sensitivity at the first or the last point (the smallest and the largest slews) reaches the screening floor of the delay sensitivities. The first build measured them on the 2 by 2 sub-grid of first and last slews only. Against direct runs (``haste compare`` in all eight held-out states at commit 5c04891) that sub-grid missed at the setup of D rising with slews of 0.5 and 1.9 ns by 5.1 to 5.8 ps, and every such miss came from interpolation. At that point XP2's sensitivity, measured directly, is -125 ps/V against -222 ps/V interpolated, while at the sub-grid's own slews every constraint was within 2 ps (state stored_0p3_clock_0p4_data_0p2, same commit). Where the margin has a derivative, the sensitivity is its implicit derivative at the bisected offset T. The margin of a capture or pulse is g = tau(T) - 1.1 tau(2 ns), where the 2 ns reference is measured under the same shift, and that of a hold or removal is the output's largest distance from its rail less 10% of the supply. Then dT/dVth_i = -(dg/dVth_i) / (dg/dT), from central differences of 20 mV on the device's source and 2 ps on the offset.

A latch's push-out limit lies close to the point where it stops capturing at all, so a shift of 20 mV or a step of 2 ps often takes a trial across that cliff. At the setup of D falling with both slews at 2.5074 ns on typ_1p20V_125C, for example, 20 mV on XN4 stops the capture at the bisected offset. The implicit form refuses a point when any of its trials crosses a cliff: a capture or pulse whose output no longer settles within 10% of the new rail, or a hold or removal whose output passes half the supply. It also refuses a point where a device's slope times 20 mV moves the offset by more than the 2 ps over which dg/dT was measured, because the margin is then linearised far outside the range it was sampled in. At 2.5074 ns slews the input stage's devices reach about 2 ns/V. In runs at commit ea596b6, before this rule, the implicit slopes there were 15 to 30% larger than the differenced ones (XP0 at the setup of D rising, both slews 2.5074 ns: -2107 against -1753 ps/V), and ``haste compare --slews 0.0186,2.5074`` in the state stored_0p3_clock_0p4_data_0p2 missed by 12.3 ps at that point and by 19.7 ps at the recovery point (0.0186, 2.5074 ns), both of them implicit points. At such a point every device takes the differenced form instead, two direct bisections at plus and minus 20 mV on its source, each started from 5 ps either side of the base value and halved to 0.01 ps. A start bracket that does not hold one pass and one fail gives way to the full bracket, which must. The slope's resolution is 0.01 ps over 40 mV, 0.25 ps/V. The file names the form of each point and the reason for each refusal. The files are committed as ``sensitivity/C/CELL.constraints.json`` and are rebuilt by ``make``, never by ``make check``.
