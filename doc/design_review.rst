Design review
=============

The findings of the design review of the plan, and the cases filed later against it, with what now covers each. A test named here is a GoogleTest case of ``haste_tests``, run by ``make check``. A part that is not built yet has its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Stack nodes sit mid-rail (net60 of sg13g2_dlhrq_1 near 0.2 V) and stopped the stress enumeration
     - high
     - Only nets that drive a gate are judged. Stack nodes are recorded without a probability.
     - ``SpiceStress.LatchDeviceAlphaByHand`` (the net60 states pass), ``SpiceStress.MidRailGateNetFails`` (a gate net held at vdd/2 fails, naming the net and the state), ``Stress.GateNetJustPastEitherLimitFails``, ``Stress.MidRailNetDrivingNoGateIsNotJudged``
   * - A bisection trial that fails to capture was counted as a failed run
     - high
     - Decks declare required and optional measurements. Trials are judged on voltages at fixed times.
     - The runner's required and optional values (``runner_test.cpp``), ``Bisection.StartBracketNeedsExactlyOnePassingEnd``, ``SpiceConstraint.LatchSetupPassesEarlyAndFailsLate``
   * - One pass criterion cannot time latch setup, hold, removal or a clock gate's disable
     - high
     - A pass criterion for each kind of check.
     - ``Criteria.CheckFollowsTheTimingType``, ``Criteria.DelayPushOutJustPastTenPercent``, ``Criteria.KeepWithinTenPercentOfTheRail``, and ``make check-constraints`` (``SpiceConstraintCheck.DoubledOrNegatedSetupIsCaught``)
   * - A blanket "aged not faster than fresh" gate fails on correct physics (inverter fall at 2.5074 ns and 1 fF: 121.4 ps fresh, 50.4 ps with the PMOS alone shifted)
     - high
     - The PMOS sign test uses the rise delay at the smallest slew and largest load. Entries below fresh are reported, not gated.
     - ``SpiceShift.PmosShiftSlowsInverterRise``, and the fault ``tests/faults/pmos_shift_sign.patch``. Entries below fresh are listed in ``reports/stress_states.md`` (``haste states``).
   * - Constraint sensitivities by differenced bisections fall below the bracket's resolution
     - high
     - Aged constraints by direct bisection. Constraint sensitivities by the implicit derivative of the pass measure.
     - Aged constraints: ``haste constrain`` on the aged netlist. ``ConstraintSensitivity.ImplicitSlopeAndItsFlatMarginFail``
   * - The implicit constraint sensitivity has no derivative where 20 mV stops the capture (setup of D falling, both slews 2.5074 ns, typ_1p20V_125C)
     - high
     - The implicit form refuses a point whose trials cross a cliff, or whose slope times 20 mV moves the offset past the 2 ps step that dg/dT was measured over. That point takes two direct bisections at plus and minus 20 mV from 5 ps either side of the base value, halved to 0.01 ps. The file names the form of each point.
     - ``SpiceConstraintSlope.ImplicitAgreesWithDifferencedAtASmoothPoint`` (D rising at 18.6 ps, XP4, within 1 ps/V), ``SpiceConstraintSlope.CliffPointRefusesTheImplicitForm`` (XN4 at the cliff point), ``SpiceConstraintSlope.FailedRunFails``, ``DifferencedBisection.*`` (two passes, two fails and a failed run on the full bracket), ``ConstraintSensitivity.ImplicitSlopeStaysWithinTheOffsetStep``, ``ConstraintSensitivity.EquationFourAtAnyShift`` (forms read back, a garbled form fails), and the held-out gate ``make compare``
   * - Sensitivities at every table point overrun the budget
     - high
     - Sensitivities on the 3 by 3 sub-grid, devices screened at its centre, interpolated to every point.
     - ``Sensitivity.EquationFourByHand``, ``Sensitivity.InterpolatesOffTheSubGrid``, ``Sensitivity.ScreeningFloorBothSides``, and the CI sample's counts in ``reports/runtime.md``
   * - Grid refinement is certain and was not counted (inverter midpoint at 125 C missed by 13%)
     - medium
     - Refinement is counted in the budget. Sensitivities stay on the sub-grid and are interpolated onto added points.
     - ``RefineMiss.JustOverTwoPercentAndOverOnePicosecondMisses``, ``RefineMiss.JustUnderTwoPercentDoesNot``, ``RefineGrid.MidpointJustOverTheLimitIsAdded``, ``RefineGrid.MidpointJustUnderTheLimitIsNotAdded``
   * - CI could judge no sequential cell on unseen points
     - high
     - Sensitivity tables are committed. The CI sample rebuilds sg13g2_dlhrq_1 at typ_1p20V_125C and aged_10y_125C, and ``[[rebuilt]]`` holds its Liberty.
     - ``make check``: the sample, the comparison gate ``make compare`` (``build/reports/method_comparison.md``, with ``make compare-full`` for the committed ``reports/method_comparison.md``) and ``signoff run``
   * - A change of sensitivity backend breaks the rebuilt check
     - medium
     - The backend is a configuration key, and changing it rebuilds every aged file.
     - Only the ngspice backend is built, and the configuration refuses any other (``spec:solver``).
   * - The envelope at alpha = 1 lies far from continuous stress when te equals tox
     - noted
     - The BTI report sets the two side by side.
     - ``reports/bti_stepping.md`` (``haste bti``) and ``Stepping.HandSteppedThreeCycles``
   * - Hold and pulse width are tested only where the output stays still, so a late output after a disturbed capture passes
     - high
     - Hold and pulse-width trials also run with the output switching, limited to 10% over the relaxed delay. The clock gate's hold needs a whole GCLK pulse.
     - ``SpiceHold.FlipFlopHoldNeedsSwitchingTrial``: on sg13g2_dfrbp_2 at typ_1p20V_25C (D falling, both slews 0.0186 ns, 1 fF), the still trial alone gives -95.8 ps, which fails the switching trial, and the written -25.0 ps passes both. The values of ``reports/review_cases.md`` (-99.84 and -23.05 ps, stepped set-up) are missed by 4.0 and 2.0 ps and are a listed miss (``listed_miss.SpiceHold.FlipFlopHoldNearReviewDecks``, ``spec:setup:stepped_hold``). ``SwitchingHold.*``, and ``make check-constraints`` with a switching state in each hold. The clock gate's whole GCLK pulse is not built yet (``spec:constraints:hold_switching_output``).
   * - The implicit setup sensitivity holds the 10% delay limit fixed while the 2 ns reference also ages
     - high
     - The derivative is taken of the margin tau(T) - 1.1 tau(2 ns), with the reference under the same shifts.
     - Held for the plan: on sg13g2_dfrbp_2 the plan's form gives +2.09 ps for 40 mV on XP16 against -0.16 ps by direct bisection, and the margin form -0.18 ps (``reports/review_cases.md``). The flip-flop's constraint sensitivities take the margin form (``sensitivity/aged_10y_125C/sg13g2_dfrbp_2.constraints.json``).
   * - A storage loop left halfway by its node set still shows a clean output through two inverting stages (in the design review's runs of sg13g2_dfrbp_2, net5 at 0.592 V, Q at 4.7 mV, CLK to Q 44% fast)
     - high
     - Storage loops are found in the netlist and every net of each loop gets a ``.nodeset`` from the switch-level levels of the steps. At the operating point every net that drives a gate and every output must lie within 10% of its rail, and a miss names the nets and the state.
     - ``StorageLoops.LatchLoopFromItsNetlist``, ``StorageLoops.FlipFlopMasterAndSlave``, ``SwitchLevels.*``, ``OperatingState.NetJustPastTenPercentFails``, ``SpiceSetup.HalfwayLatchLoopFailsTheRun`` and ``SpiceSetup.HalfwayFlipFlopLoopFailsTheRun`` (loops planted at vdd/2 must fail the run)
   * - ``.ic`` with ``uic`` starts from node voltages that disagree (in the design review's runs, qint_b of sg13g2_dlhrq_1 jumps from 0 to 0.97 V as the cell powers up)
     - medium
     - ``.nodeset`` without ``uic``, so the transient starts from a converged operating point.
     - ``OperatingState.NodesetOnEveryLoopNetAndExpectedOutputs`` (the deck line), and the operating point check of every deck
   * - A bracket of plus and minus 50 ps around the neighbour misses most points of the fresh corners
     - medium
     - The bracket is centred on the bilinear prediction from the three points already done, or on the base corner's value of the same state for the aged corner. A miss keeps the nearest known ends and widens the other in doubling steps up to the full bracket.
     - ``Bisection.PredictedBracketHoldingTheBoundaryTakesTenHalvings``, ``Bisection.TwoPassesWidenDownward``, ``Bisection.TwoFailsWidenUpward``, ``Bisection.MissPastTheFullBracketFails``, ``Bisection.JudgeErrorPropagates``, ``ConstraintWaves.NoPointStartsBeforeItsPredecessors``, ``ConstraintWaves.AgedPredictionFromTheSameBaseState``, and the hit rate in ``reports/runtime.md``
   * - A 35 minute CI target leaves no margin under the 60 minute ceiling on a machine 1.8 times slower
     - medium
     - The target is 30 minutes on 2 cores of the developers' machine.
     - ``.ci/run`` under ``taskset -c 0,1`` on a fresh clone: ``make check`` took 1562 s (26.0 min) at commit 6954758, 1577 s (26.3 min) at 8d3703f and 1819 s (30.3 min) at bed90e6, with the sample's ngspice time in ``reports/runtime.md``. With the solver choosing grids and brackets it took 1878 s (31.3 min) at b6b411b, and with the solver's screening and bypass 1343 s (22.4 min) at a1ae1da, which meets the target.
   * - Longer holds cannot decide which set-up had not settled (in the design review's runs, CLK to Q of sg13g2_dfrbp_2 is 219.02 ps from the operating point, 219.48 ps after 3 ns holds and 219.31 ps after 10 ns holds)
     - low
     - The two set-ups must agree within 1% or 0.5 ps for delays and transitions and within one bracket step for constraints, with the flip-flop's CLK to Q and CLK to Q_N among the points.
     - ``SpiceSetup.LatchArcsAgreeWithSteppedDecks``, ``SpiceSetup.FlipFlopClockToOutputAgreesWithSteppedDecks``, ``SpiceSetup.LatchConstraintsAgreeWithSteppedDecks``. The latch's pulse widths miss by up to 1.7 ps and are a listed miss (``listed_miss.SpiceSetup.LatchPulseWidthsAgreeWithSteppedDecks``, ``spec:setup:stepped_pulse_width``).
   * - The device tables left out the gate overlap and fringe capacitances ``cgsol`` and ``cgdol``, most of an off device's gate capacitance (PMOS of sg13g2_inv_1 off: ``cgg`` 0.14 fF, the overlap terms 1.06 fF), which in the solver review's runs took the D to Q rise of sg13g2_dlhrq_1 from 183 ps to 68 ps
     - high
     - ``cgsol`` and ``cgdol`` are saved by the same sweep as the other quantities and applied as two-terminal capacitances that swap with source and drain.
     - ``SpiceSolver.InverterInputChargeMatchesLibertyPinCapacitance`` (input charge of sg13g2_inv_1 over a full swing within 5% of the pin capacitance in its Liberty), ``SpiceDeviceTable.InverterDevicesMatchNgspiceOffTheGrid``, ``TabulatedDevice.SwappedSourceAndDrainSwapsCurrentsAndCapacitances``, and ``make check-solver`` on every D to Q point
   * - The device tables ended 0.1 V past the rails, and every D edge of the latch left them (net89 of sg13g2_dlhrq_1 dips to -0.17 V during a D fall with GATE high, and reversed devices see 0.17 V of forward body bias)
     - high
     - vgs and vds run 0.5 V past each rail and vbs to 0.4 V of forward bias. A bias outside a table stops the run, naming the device and the voltage. The largest excursion at the gate's points is reported.
     - ``SpiceSolver.LatchDataFallRunsToCompletion``, ``DeviceTable.BiasJustPastTheEdgeFailsNamingDeviceAndVoltage``, and the excursion table of ``reports/solver.md`` (at commit 3fefa4d the largest is qint of sg13g2_dlhrq_1 at 1.451 V, 0.251 V above the supply)
   * - A bound of 10% on each solver sensitivity admits aged errors twice the entry's bound (inverter fall at 2.5074 ns and 1 fF: 8.7 ps against 4.0 ps)
     - medium
     - The sensitivity gate sums abs(S_solver - S_ngspice) times each device's largest shift over the build and held-out states at every sub-grid point, within half of the entry's bound.
     - The sensitivity part of ``make check-solver`` (every point within half its bound), ``SensitivityGate.SumByHandEachSideOfHalfTheBound``, ``SensitivityGate.FloorOfTwoPicoseconds``, ``SensitivityGate.ScreenedDeviceCountsAsZero``, ``SensitivityGate.LargestShiftBothOrders``, ``SensitivityGate.WorstPickBothOrders``
   * - The fast path could not cut the sensitivity rows twentyfold as planned (two solver bisections from the full bracket cost 40 transients per device, and the gate's own ngspice sensitivities stayed in the count)
     - medium
     - Solver bisections start from plus and minus 5 ps around the ngspice offset. The ngspice reference sensitivities are committed and measured again only when their deck hash changes. The speed goal is a ratio of 20 on sg13g2_dlhrq_1's sensitivity sweep.
     - ``make bench-solver`` (``reports/solver.md``, the speed section), ``SensitivityGate.StaleReferenceHashFails``, ``SensitivityGate.ReferenceWithoutHashOrFileFails``, ``Sensitivity.DeckHashFollowsTheDecks``, ``SolverBisection.SyntheticBoundaryWithinOneStep``
   * - The aged half of the gate compared the solver with equation (4) instead of ngspice, so it charged a perfect solver with the model's curvature (inverter rise at 2.5074 ns and 1 fF: 147.1 ps direct, 145.7 ps by equation (4)) and missed the sub-grid's edge midpoints
     - medium
     - The aged half runs the aged netlist directly in ngspice at each of the nine sub-grid points of every arc edge, cached by deck hash.
     - ``make check-solver`` (at commit 3fefa4d, 72 direct aged runs, every point within its bound and the worst at 0.31 of it), ``SpiceSolver.AgedInverterRiseDelayMatchesNgspice``, and the planted fault ``tests/faults/solver_pmos_offset_sign.patch``, which that test catches
   * - The characterisation decks' 5 ps first step leaves about 0.2 ps of step noise in a short transition, about 5 ps/V over a 40 mV difference, and the sensitivity gate missed three short transitions of sg13g2_dlhrq_1 against that reference (1.13 to 1.17 of the half bound)
     - medium
     - The reference sensitivities are measured from 0.5 ps steps, which agree with 0.1 ps steps within 0.06 ps/V. The step is recorded in each reference file and folded into its deck hash. The production decks keep 5 ps.
     - ``SensitivityGate.ReferenceTimeStep``, ``Sensitivity.TimeStepLeavesTheDeckTextAlone``, and the sensitivity part of ``make check-solver``
   * - Interpolating the sensitivities across the 3 by 3 sub-grid was the largest error of the aged corner (sg13g2_inv_1 fall at 1.9 ns and 4 fF: PMOS -1038 ps/V interpolated against -953 ps/V measured there, 5.35 ps of held-out error)
     - medium
     - The solver backend differences every device at every point of each table's own refined grid, and each edge of a sensitivity file names its backend.
     - ``make compare`` and ``make compare-full`` (``reports/method_comparison.md``), ``Sensitivity.EachEdgeKeepsItsOwnBackendBothOrders``, ``Sensitivity.EdgeBackendMissingOrUnknownFails``, ``Config.UnknownBackendFailsNamingIt``
   * - About 55% of sg13g2_dlhrq_1's 2690 characterisation transients at typ_1p20V_125C were ngspice probes that never reached a table
     - medium
     - At a corner of ``[solver] corners`` the solver runs the whole refinement of every arc edge that it serves, and ngspice simulates only the points of the chosen grid, whose values are written. A probe is judged against its neighbours from the same simulator.
     - ``GridChoice.ServedEdgeTakesTheProbesGridAndTheFillsValues``, ``GridChoice.FillIsAskedOnlyForTheChosenGridOfAServedEdge``, ``GridChoice.UnservedEdgeBesideItIsProbedByTheFill``, ``GridChoice.ProbeWithoutAValueFailsNamingTheEdgeAndPoint`` and the other ``GridChoice.*`` cases, ``SpiceGridChoice.InverterSlowCornerChosenInTheSolverFilledByNgspice``, and ``make check-solver``
   * - A bracket of plus and minus 50 ps around a prediction costs 12 trials a bisection, where the solver's own bisection of the same check lies within 1.5 ps of ngspice's
     - medium
     - Where the solver serves a check at a corner of ``[solver] corners``, each ngspice bisection (``haste constrain`` at every corner and the comparison's direct bisections) starts 3 ps either side of the solver's bisection of the same check, state, point and netlist. A miss widens by twice the margin and then doubles. A solver failure falls back to the prediction and is counted.
     - ``SolverBracket.HoldsInEightTrials``, ``SolverBracket.MissJustAboveOrBelowWidensSixPicosecondsFromTheKeptEnd``, ``SolverBracket.FurtherMissDoublesSixTwelveTwentyFour``, ``SolverBracket.FiftyPicosecondRuleUnchanged``, ``SolverCentres.FailureOfOneEntryIsCountedAndLeavesTheOthers``, ``SolverCentres.FreshFailureFallsBackToTheGridPrediction``, ``SolverCentres.AgedFailureFallsBackToTheBaseValue``, ``SolverCentres.HeldCountAndFarthestValueInBothOrders``, ``SolverBisection.EachEntryFailsAlone``, and the brackets held in ``reports/runtime.md``
   * - The CI budget's own counts and rates exceed its target (at the 2-core run's rates 7,000 ngspice and 80,000 solver transients take 44 minutes), and about 432 s of that run stood in no row of the runtime report
     - high
     - The budget is a table of transients per stage at measured rates. The CI subset is named once in the Makefile. ``make check`` records every stage, the build, the unit tests, the gates and signoff included, with ngspice and solver transients and seconds, and ``.ci/run`` prints the report.
     - ``RuntimeReport.RowsAndTotals``, ``RuntimeReport.RecordWithoutSolverFieldsIsNoSolverWork``, ``RuntimeReport.BudgetLinesJustUnderAndJustOver``, ``RuntimeReport.GarbledOrMissingFieldFailsNamingTheLine``, ``RuntimeRecords.StagesOutsideTheToolAreTheBuildTestsAndSignoff``, ``RuntimeRecords.RowOfNoCellOrOfSeveralFails``, ``RuntimeReport.FurtherCellsGatesJustUnderAndJustOver``, ``RuntimeReport.TwoFurtherCellsInBothOrders``, ``RuntimeReport.FurtherCellWithoutBudgetFailsNamingIt``, ``RuntimeReport.SampleStageOfAFurtherCellFailsNamingTheLine``, and ``reports/runtime.md`` from ``.ci/run``
   * - The solver would choose sg13g2_inv_1's grid and seed every bisection at typ_1p20V_25C, from device tables swept at 25 C that no gate compared with ngspice
     - medium
     - ``[solver] corners`` names the corners where the solver chooses grids and brackets, and ``haste check-solver`` covers each of them against that corner's characterised tables. A corner left out keeps the ngspice path.
     - ``SolverGateTargets.DefaultIsEveryCellAtEverySolverCorner``, ``SolverGateTargets.PairsNameExactlyTheirCellsAndCorners``, ``SolverGateTargets.MissingTablesFailNamingEveryFile``, ``Config.SolverCornersAreConfiguredCorners``, ``Config.UnknownSolverCornerFailsNamingIt``, ``Config.AgedSolverCornerNeedsItsBase``, ``SolverBisection.UncoveredCornerOrUnservedCheckRunsNothing``, and the typ_1p20V_25C points of ``make check-solver``
   * - Screening counted in the speed ratio credits the same saving twice (with half the devices screened, the ratio reads 38 at an unchanged 22.2 ms a transient)
     - medium
     - The ratio is measured per transient on an identical list in both simulators. The solver backend screens at the 3 by 3 sub-grid (0.01 ps times each device's largest shift), and the transients that screening saves are read from the sensitivity file and reported apart.
     - ``SolverSpeed.ScreeningCountsFromTheSensitivityFile``, ``Sensitivity.SolverScreeningJustUnderAndOverTheFloor``, ``Sensitivity.SolverScreeningTakesTheLargestShiftBothOrders``, ``Sensitivity.SolverScreenedDeviceIsNamedAndCarriesNoSensitivity``, ``Sensitivity.SolverScreeningWithoutADeviceShiftFailsNamingIt``, and the speed section of ``reports/solver.md``
   * - The held-out comparison judged only the sensitivity model, and the solver was checked only on the build's aged netlist, which no held-out state reaches
     - medium
     - At every held-out point the solver runs the held-out state's netlist with the stimulus, side state and load of the direct ngspice run, and is judged on its own against the same value and bound. A miss on a served edge or check fails ``haste compare``.
     - ``CompareSolver.JudgedOnItsOwnWithTheSameBound``, ``CompareSolver.WorstPerClassAndStateBothOrders``, ``CompareSolver.FailureOnServedPointFailsAndNamesIt``, ``CompareSolver.UnservedMissIsListedAndDoesNotFail``, ``CompareSolver.LargestBracketOverStimulusStates``, ``SpiceCompare.InverterHeldOutPoint``, and ``make compare`` and ``make compare-full``
   * - A bypass of quiet devices could hide a jump in a current or move a 20 mV difference
     - medium
     - The bypass applies only to devices with smooth currents, at 10 uV for currents and 100 uV for capacitances.
     - ``Solver.DiscontinuousCurrentFailsNamingNodeAndTime``, ``Solver.BypassKeepsDelayAndSensitivities``, ``SpiceSolver.LatchBypassKeepsDelayAndSensitivities``, and the sensitivity part of ``make check-solver``
   * - The device tables stopped at 0.4 V of forward body bias, and XN5 of sg13g2_dfrbp_2 reached 0.4035 V on a RESET_B fall at 0.0186 ns and 1 fF, which stopped the solver's grid probe
     - high
     - The vbs axis runs to 0.7 V (33 points). A bias outside the table still stops the run, naming the device and the bias.
     - ``haste characterise sg13g2_dfrbp_2`` at both fresh corners, and ``haste check-solver`` on the cell at every solver corner
   * - A combination that moves the clock and the data of a flip-flop at once could capture the data and replace the value just written, so the stress enumeration would weigh the wrong stored value
     - medium
     - The combination's clock levels are applied one step before its other pins.
     - ``Stress.ClockMovesBeforeDataAfterTheWrite``, ``SpiceStress.FlipFlopKeepsItsStoredValue``
   * - A flip-flop's RESET_B pulse with CLK high must clear the closed master as well, so a check that tries the pulse with CLK low alone would pass a pulse that is too short (116.4 ps against 109.7 ps at typ_1p20V_25C and 0.0186 ns)
     - medium
     - The cell description and the independent check both try the pulse at both clock levels and both data levels.
     - ``ConstraintCheck.FlipFlopDefinitions``, ``SpiceConstraintCheck.FlipFlopFragmentPassesAndMovedValuesAreCaught``
   * - CI cannot characterise a further cell within its budget, yet its comparison and solver gate read the built tables
     - high
     - ``make`` commits the further cell's tables under ``tests/cases/tables``, the gates read them through ``haste --tables``, and ``make further-liberty`` writes the cell's Liberty again from them for signoff's ``[[rebuilt]]`` check.
     - ``make check`` (``make compare``, ``make check-solver`` and signoff's ``rebuilt`` on sg13g2_dfrbp_2)
   * - A table point keeps the side state of its slowest delay and writes that state's transition, which another side state can exceed (sg13g2_dfrbp_2 RESET_B to Q_N rise at 0.3294 ns and 1 fF on typ_1p20V_125C: 26.42 ps written, 39.48 ps in another state)
     - medium
     - Open. Signoff accepts any side state's slew, and the sensitivities and gates follow the delay's state, so taking each table's own worst state touches the sensitivity sweep and both gates.
     - ``signoff run signoff/haste.toml`` (the ngspice range of each slew item in ``build/signoff/haste/report.json``), ``spec:side_state_transition``
   * - The flip-flop's delays are characterised with 1 fF on the other output, while Q_N's load speeds CLK to Q (344.3 ps with 1 fF on Q_N, 327.3 ps with 51.9 fF, at 0.1353 ns and 51.9 fF on typ_1p20V_125C), so signoff, which loads both outputs alike, finds the tables up to 4.9% slow between grid points
     - medium
     - Open. The light load is the slower case and is kept, so the written delays are pessimistic. Characterising with the other output loaded alike would follow signoff's convention and take the margin back.
     - ``signoff run signoff/haste.toml`` (``delay/CLK-Q/rise/between`` at each corner), ``spec:other_output_load``
   * - With ngspice's default of 100 Newton iterations the operating point of sg13g2_sdfrbpq_1 with a 1 stored does not converge directly, and gmin stepping puts the slave latch in its other state (Q at 54 nV where 1.2 V was set), so every RESET_B to Q trial found no edge; 1000 iterations still failed at typ_1p20V_125C with a 20 mV shift
     - high
     - A cell's description can put every net of known level in the ``.nodeset`` (``nodeset_every_net``) and raise the iterations (``dc_iterations``, written as ``.option itl1``). The scan flip-flop takes both, in the characterisation decks and in the independent check's. The other cells' decks are unchanged. The state check of every deck still fails a net that is not at its rail.
     - ``TrialDecks.OperatingPointIterationsOnlyWhereAsked``, ``ConstraintCheck.ScanCellNodesetsEveryKnownNet``, ``SpiceConstraintCheck.ScanFlipFlopWithNgspiceDefaultsFails``, ``CellSpec.GarbledScanDescriptionFails``, and ``make`` on sg13g2_sdfrbpq_1
   * - A switch of SCE changes what a scan flip-flop captures only when D and SCD differ, and the two directions of the switch need different times (SCE rise at 0.0186 ns on typ_1p20V_25C: 201.9 ps with D low and SCD high, 250.1 ps the other way round)
     - high
     - Each SCE setup and hold table is bisected in both directions, the holds with still and switching states, and the larger value is written.
     - ``ScanFlipFlop.SceSetupStatesAreBothDirections``, ``SpiceScan.SceSetupLargerDirectionIsWrittenAndHolds``
   * - The level of the scan flip-flop's other data pin moves the setup and hold of D and SCD: its stack node loads the mux output. With D and SCD bisected with the other pin low only, ``haste check-constraints`` in CI (5754a9f) found the written setup of D falling (213.99 ps at typ_1p20V_25C and 0.0186 ns) failing 0.5 ps above it with SCD high, and likewise the hold of D rising and SCD's two tables
     - high
     - D and SCD are bisected with the other data pin at both levels, in the setups and in the still and switching states of the holds, and the largest value is written. The independent check takes both levels too.
     - ``ConstraintCheck.ScanFlipFlopDefinitions``, ``make check-constraints`` at every corner, and signoff's setup and hold items
   * - The held-out comparison of sg13g2_sdfrbpq_1's constraints in all 38 stimulus states would take some 1300 ngspice transients in CI, past the cell's budget of 350 and the 40 minutes of CI
     - medium
     - CI compares each of its constraint points in the stimulus state of the largest base value there, which the written value and the constraint sensitivity follow (``--largest-state-cells``). A change of the largest state under aging is caught only by ``make compare-full``, which compares every state.
     - ``CompareConstraints.LargestStateOnlyKeepsTheLargestBaseValue``, ``make compare`` and ``make compare-full``
   * - Constraint tables on the kit's grid missed ngspice between grid points by up to 15 ps (38 ps for pulse widths)
     - high
     - Grids gain midpoints where interpolation misses half the bound
     - ``make check-constraints`` (``--at``), ``ConstraintRefine.*``
   * - The README called 4.18% to 4.91% the worst error under the other output's load, though its own runs give 5.2%
     - low
     - Figures name their points, and the bound's excess is stated
     - ``spec:other_output_load`` in ``signoff/pending``
