# HASTE

HASTE characterises SG13G2 sequential cells at an end-of-life corner aged by bias temperature instability (BTI) and writes Liberty that OpenSTA and Yosys read. Every number in the written files comes from the project's own ngspice runs of the kit's transistor netlists, except the aged corner's sensitivities, which come from the project's own transient solver on device tables swept in ngspice and are gated against ngspice. The solver also chooses each table's grid and brackets each bisection, and ngspice then simulates the chosen points and bisects to the written value. The threshold shift of each transistor follows its stress probability through the model of Section II-A of "GNOMO: Greater-than-NOMinal Vdd Operation for BTI Mitigation" (Gupta and Sapatnekar), and the aged delay tables follow the sensitivity model of its Section II-B, equation (4).

## Set-up

On a fresh machine two commands do all the set-up and work:

| command | what it does |
| --- | --- |
| `make` | installs the Debian packages (`scripts/install-deps`), builds `haste`, characterises every configured cell at every corner into `liberty/` and `sensitivity/`, copies the tables of a cell outside the CI sample to `tests/cases/tables` (`make further-tables`), measures the solver gate's ngspice reference sensitivities again when their decks have changed (`make sensitivity-reference`), runs the held-out comparison in every held-out state into `reports/method_comparison.md`, and the solver gate on every cell at every solver corner into `reports/solver.md` |
| `make check` | installs and builds as above, runs the unit tests (`ctest`), rebuilds the CI sample, runs the held-out comparison, constraint and solver gates on the CI subset named in the Makefile (`make compare check-constraints check-solver`), with each further cell, now sg13g2_dfrbp_2 and sg13g2_sdfrbpq_1, judged on its committed tables under `tests/cases/tables` and its Liberty written again from them (`make further-liberty`), and runs `signoff run signoff/haste.toml` whole, recording every stage in `build/runtime.jsonl` |

`.ci/run` runs `make check` and then prints the runtime report of every stage (`build/reports/runtime.md`). Set `JOBS` to limit the ngspice workers (`make JOBS=2`).

## Tools

The project uses the machine's own tools, which `scripts/install-deps` checks for but does not install.

| tool | used for |
| --- | --- |
| ngspice (with the IHP kit's OSDI models) | every measurement |
| `sta` (OpenSTA) and `yosys` | reading the written Liberty in tests |
| `signoff` | the project's sign-off |
| ihp-sg13g2 under `$PDK_ROOT` (default `/opt/pdk`) | cell netlists, cell list, LEF and the typical Liberty header |

`signoff run signoff/haste.toml` simulates the written models again against the same netlists. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. The configuration includes `signoff/haste.limits.toml`, a locked copy of the specification's limits.

## Commands

| command | reads | writes |
| --- | --- | --- |
| `haste kit` | configured cells, kit cell list, SPICE, LEF, typical Liberty header | `build/kit.json` |
| `haste stress CELL` | cell netlist, `config/stress_states.toml` | `build/stress/CELL.json` |
| `haste shift CELL --corner C` | stress file, `config/bti_coefficients.toml` | `build/shift/C/CELL.json`, `build/netlists/C/CELL.sp` |
| `haste characterise CELL --corner C` | netlist, `config/cells.toml`, deck templates, and device tables at a corner of `[solver] corners` | `build/tables/C/CELL.json`; at a solver corner the solver chooses each served edge's grid and ngspice simulates its points |
| `haste constrain CELL --corner C [--from FILE]` | tables, netlist, `config/cells.toml`, and for an aged corner the base corner's tables | setup, hold, recovery, removal and pulse widths added to the tables; at a fresh corner each table's grid is refined from the kit's where interpolation misses by more than 2.5 ps (a pulse width 2% or 1 ps), in the solver where it serves the check, and an aged corner keeps its base corner's grids; each ngspice bisection started 3 ps either side of the solver's own bisection at a corner of `[solver] corners`, else from a predicted bracket; `--from FILE` takes an aged corner's constraints from committed tables on the base corner's grids instead, as the CI sample does for sg13g2_dlhrq_1 |
| `haste check-constraints --corner C [--lib FILE] [--point ROW,COLUMN \| --at CONSTRAINED,RELATED] [CELL...]` | written Liberty | each constraint kind simulated 0.5 ps either side of its value at a grid point; with `--at` each table is read between grid points at the two slews in ns (`last` takes the centre of its last interval) and simulated its bound either side, 5 ps for setup, hold, recovery and removal and the larger of 5% and 2 ps for a pulse width, and a point that misses is bisected to 0.1 ps to give its error; exits non-zero on a miss. `make check-constraints` reads at 0.3,0.9 ns and `make check-constraints-between-full` also at 0.1,0.1, 0.3,2.2 and `last`, at every corner |
| `haste sensitivity CELL --corner C --out FILE [--backend B] [--time-step PS] [--unless-current]` | fresh netlist of the aged corner's base, device tables for the solver, the shifts of the aged netlist and the held-out states for the solver's screening | sensitivity table; the solver backend measures every device at the 3 by 3 sub-grid, screens those below 0.01 ps there, and measures the rest at every point of each table's grid; ngspice measures the 3 by 3 sub-grid |
| `haste constraint-sensitivity CELL --corner C --out FILE [--backend B]` | base tables and fresh netlist of the aged corner's base | constraint sensitivity table at each point of the table's grid, differenced in the solver, or implicit or differenced in ngspice |
| `haste age CELL --corner C --sensitivity FILE` | base tables, sensitivities, shifts, aged netlist | `build/tables/C/CELL.json` |
| `haste liberty CELL --corner C` | tables, header, cell function | `build/liberty/C/cells/CELL.lib` |
| `haste merge --corner C --out FILE CELL.lib...` | per-cell files | one library per corner |
| `haste bti --out FILE` | `config/bti_coefficients.toml` | the stepping study, `reports/bti_stepping.md` |
| `haste states CELL --corner C` | base and aged tables, shifts, sensitivities | the worst build state and entries below fresh, `reports/stress_states.md` |
| `haste compare --states FILE --loads LIST [--slews LIST] [--cells CELL...] [--delay-states LIST] [--constraint-states LIST] [--paired-slews] [--largest-state-cells LIST] [--points-out FILE]` | held-out states, committed sensitivities and constraint sensitivities (`CELL.constraints.json`), device tables for the solver | the sensitivity model and the transient solver, each against direct ngspice runs of the held-out states' netlists, every constraint point in each stimulus state or, for the cells of `--largest-state-cells`, in the state of the largest base value: a summary in `reports/method_comparison.md` and the point table in `build/reports`; exits non-zero on a miss of either method (of the solver, on an edge or check that it serves) |
| `haste check-solver [--cells CELL...] [--corner C...] [--pair CELL@CORNER...] --out FILE` | netlists, each corner's fresh tables, device tables swept in ngspice (`build/device_tables`) | the transient solver's delays, transitions and sensitivities on the 3 by 3 sub-grid and its constraints at the corners of each constraint grid, at every corner of `[solver] corners` by default, against the fresh tables, direct runs of the aged netlist and `tests/cases/sensitivity_reference`, into `reports/solver.md` but for its speed section, which is kept; exits non-zero on a miss of an arc edge or check that the solver serves |
| `haste bench-solver CELL --corner C [--cpu N] [--scratch DIR] [--sensitivity FILE] --out FILE` | base tables, kit netlist, device tables swept into a fresh build folder | the cell's sensitivity sweep at the base corner and one constraint bisection of each kind, timed once in ngspice and once in the solver with one worker each (`--cpu` pins both to one core), into the speed section of `reports/solver.md`; `make bench-solver` runs it on sg13g2_dlhrq_1 |
| `haste report runtime --out FILE --run TEXT [--check-seconds S] [--further CELL...]` | `build/runtime.jsonl` | the runtime report, every stage's ngspice and solver transients and seconds against the budget, each further cell's gates against their own |
| `haste report record --stage NAME --seconds S` | | a row for a stage of `make check` that is no haste command (install and build, unit tests, signoff) |
| `haste list cells` (or `constrained-cells`, `corners`, `fresh-corners`, `aged-corners`, `solver-corners`, `backend`) | configuration | |

Each verb has its own `--help`. The global option `--tables DIR` reads and writes the characterised tables in DIR instead of `build/tables`, and CI reads a further cell's committed tables this way.

## Corners and cells

The corners are fixed by the locked limits file. Cells that `make` builds are listed in `config/haste.toml`.

| corner | process | vdd (V) | temp (C) | purpose |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | tt | 1.20 | 25 | fresh, compared with the kit's typical library |
| typ_1p20V_125C | tt | 1.20 | 125 | fresh, the base of the aged corner |
| aged_10y_125C | tt | 1.20 | 125 | end of life after 10 years of BTI stress at 125 C and 1.20 V |

What is not built yet, and every figure not yet met, stands in `signoff/pending`.

## Results

The figures below come from `signoff run signoff/haste.toml --only liberty,arcs,reference` on the library of commit 274e4fd (the constraint tables bisected on refined grids by `haste constrain` at commit 0ed8859), unless a row names another run. The verdict of that partial run was SIGNOFF PARTIAL, with only the rows of `signoff/pending` open in the checks it ran. An error against ngspice is the distance of the table's value from ngspice's, or from the range of ngspice's values over the side states that signoff simulates.

| figure | value |
| --- | --- |
| cells written | sg13g2_inv_1, sg13g2_dlhrq_1 (with the reset-release arc), sg13g2_dfrbp_2 (CLK to Q and Q_N, clear and preset, setup and hold of D with the switching hold trial, recovery and removal of RESET_B, pulse widths of CLK high and low and RESET_B low) and sg13g2_sdfrbpq_1 (CLK to Q, clear, setup and hold of D and SCD, each with the other data pin at both levels, setup and hold of SCE in both directions, recovery and removal of RESET_B, pulse widths of CLK high and low and RESET_B low, on the refined grids bisected by `haste constrain` at 7c13608) at typ_1p20V_25C, typ_1p20V_125C and aged_10y_125C |
| signoff items | arcs 301 of 301 pass (133 of them sg13g2_dfrbp_2's); in CI at 9f94774, with sg13g2_sdfrbpq_1 in the library, arcs 431 of 431, rebuilt 11 of 11, logic 15 of 15 and faults 4 of 4, and the verdict SIGNOFF OPEN with only `signoff/pending` open |
| median error against the kit's typ_1p20V_25C tables (plain netlists) | 3.15% (limit 25%); by cell, from signoff's `models/reference.typ_1p20V_25C.csv`: sg13g2_dfrbp_2 3.02% over 1904 delay and slew entries, sg13g2_dlhrq_1 1.86% over 780, sg13g2_inv_1 5.79% over 1400 |
| median error of constraints against the kit (not judged) | 7.53%; sg13g2_dfrbp_2 5.38% over 577 entries, sg13g2_dlhrq_1 11.49% over 414 |
| delay and slew error against ngspice in signoff's arcs items, typ_1p20V_25C | 4.18% (18.69 ps) for sg13g2_dfrbp_2's CLK to Q rise delay at 0.116 ns and 144 fF between grid points, with both outputs loaded alike; at other points between grid points that load puts the error past the 5% bound (5.2% at 0.1353 ns and 51.9 fF on typ_1p20V_125C, `spec:other_output_load`). 2.71% (0.44 ps) for sg13g2_dlhrq_1's GATE to Q fall transition at 0.6408 ns and 1 fF |
| the same, typ_1p20V_125C | 4.80% (15.72 ps) for sg13g2_dfrbp_2's CLK to Q rise delay at 0.1353 ns and 51.9 fF between grid points, where the same row's own runs put the delay with 1 fF on Q_N 5.2% above that with 51.9 fF on Q_N; 1.20% (2.74 ps) for sg13g2_dlhrq_1's D to Q rise delay at 0.0771 ns and 6.6 fF between grid points |
| the same, aged_10y_125C | 4.91% (14.16 ps) for sg13g2_dfrbp_2's CLK to Q rise delay at 0.0576 ns and 31.2 fF between grid points, with both outputs loaded alike (`spec:other_output_load`); 2.12% (6.12 ps) for sg13g2_dlhrq_1's GATE to Q fall delay at 0.4851 ns and 6.6 fF between grid points |
| held-out comparison (`make compare`, CI at a6362ba) | pass for both methods. The sample, 816 points (delay and transition in 8 held-out states, constraints in 2): model worst 0.31 of its bound (constraints 1.55 ps at most), solver 0.22. sg13g2_dfrbp_2 on its committed tables, 156 points (delay and transition in 2 states, constraints in 1, two pairs of slews): model worst 0.26 of its bound (constraints 1.31 ps at most), solver 0.24. In CI at 9f94774 the further cells sg13g2_dfrbp_2 and sg13g2_sdfrbpq_1 together, 256 points, the scan cell's constraints in the stimulus state of the largest base value: model worst 0.26 of its bound (constraints 1.31 ps at most), solver 0.24 (constraints 0.56 ps at most), and 56 of 56 of the scan cell's solver brackets held |
| held-out comparison of every state (`make compare-full` at 9e4a4f0, 1728 points, `reports/method_comparison.md`) | pass for both methods. Model worst per class: combinational -1.62 ps, clock to output -2.07 ps, clear -1.11 ps, preset -3.10 ps (0.10 of its bound), setup -2.40 ps, hold and removal -1.68 ps. Solver: combinational -0.42 ps, clock to output -0.46 ps, clear -0.48 ps, preset -0.28 ps, setup +0.56 ps, hold and removal -0.47 ps |
| grids chosen by the solver (`make` at 6f2d3e6) | every edge of both cells at every fresh corner; the same grids as ngspice's own probes chose, and the same written delays, transitions, energies and side states |
| largest change of a written value when the solver brackets the bisections (`make` at 6f2d3e6 against 2a22123) | 0.111 ps, the removal of RESET_B at typ_1p20V_125C (0.0186 and 1.263 ns); no delay, transition or grid changed |
| constraint tables between grid points (`haste check-constraints --at`, at commit 0ed8859 on the written library) | every setup, hold, recovery, removal and pulse width of sg13g2_dlhrq_1 and sg13g2_dfrbp_2 within its bound at (0.3, 0.9), (0.1, 0.1), (0.3, 2.2) ns and the centre of each table's last interval, at every corner, aged_10y_125C on the aged netlist included (204 points). sg13g2_sdfrbpq_1's tables on the refined grids of 2723ae9, read from Liberty written from them, passed all 17 of its checks at the first grid point and at each of those four points at every corner (`haste check-constraints` at 7c13608; at (0.3, 0.9) ns on typ_1p20V_25C the setup of D rising is written 197.72 ps against ngspice's 196.21 ps, and the RESET_B low pulse 293.51 against 296.30 ps). On the kit's 4 by 4 grid 86 of 102 checks of the three cells missed at (0.3, 0.9) ns, by up to +15.43 ps for a hold and -37.95 ps for a pulse width |
| refined constraint grids (`haste constrain` at 0ed8859) | sg13g2_dlhrq_1: 7 to 9 points an axis, 438 points over the stimulus states at typ_1p20V_125C against 104 on the kit's grid, 3743 ngspice transients a corner. sg13g2_dfrbp_2: 7 to 10 points an axis at typ_1p20V_125C (727 points over the states, 6304 transients) and 7 to 13 at typ_1p20V_25C (843 points, 7294 transients). Every ngspice bisection started from the solver's bracket and held it (ngspice at most 1.78 ps from the solver). Probes of the third level that still miss the refinement's rule: two for the latch's GATE high pulse at 0.034 and 0.050 ns on typ_1p20V_125C (2.75 and 3.20 ps, within its bound of 4.1 ps), five for its pulses on typ_1p20V_25C (at most 3.85 ps), and one for sg13g2_dfrbp_2's hold of D rising at 0.3919/0.1119 ns on typ_1p20V_25C (2.53 ps). sg13g2_sdfrbpq_1 (`haste constrain` at 7c13608): 7 to 23 points an axis at typ_1p20V_25C, where the recovery of RESET_B is the largest table at 18 by 23 and the corner has 3610 points over the states (31,382 ngspice transients), and 7 to 19 at typ_1p20V_125C, 3227 points against 640 on the kit's grid (28,026 transients, and 28,026 again at aged_10y_125C on the same grids). 3608 of 3610 of its solver brackets held at typ_1p20V_25C, the other two widening, and every one at the other corners, with ngspice at most 3.00 ps from the solver; its largest probe still missing the rule after three levels is 3.98 ps, the recovery of RESET_B at 1.1697/0.1119 ns on typ_1p20V_125C (bound 5 ps) |
| constraint sensitivities (`haste constraint-sensitivity` at 0ed8859, solver backend) | every point of each refined table differenced in the solver: sg13g2_dlhrq_1 422 points in 214,724 solver transients (976 s on 4 workers), sg13g2_dfrbp_2 497 points in 372,512 solver transients (2419 s on 5 workers); sg13g2_sdfrbpq_1 1299 points on its refined grids in 1,210,256 solver transients (4846 s on 8 workers, `haste --tables tests/cases/tables constraint-sensitivity` built at 61da14a, with the cell configured as in 1b72699) |
| sg13g2_dfrbp_2 built (`make` at 9e4a4f0, JOBS=6) | grids of all six arc edges chosen by the solver at both fresh corners (2444 and 2389 ngspice transients at typ_1p20V_25C and typ_1p20V_125C), sensitivities from 48,136 solver transients with 12,860 saved by screening; its constraints were bisected again on refined grids at 0ed8859 (row above) |
| sg13g2_sdfrbpq_1's SCE setup at 0.0186 ns, typ_1p20V_25C, against its committed tables on refined grids (`SpiceScan.SceSetupLargerDirectionIsWrittenAndHolds`, run at 7c13608) | rising SCE: 201.9 ps with D low and SCD high, 250.1 ps the other way round, which is written; falling SCE: 234.2 ps with D high and SCD low, which is written, and 224.2 ps the other way round; the written value plus 0.5 ps passes in both directions and minus 0.5 ps fails in the direction that gave it |
| hold of D falling at 0.0186 ns, typ_1p20V_25C | -95.82 ps from the still trial alone and -25.01 ps from the switching trial, which is written; the independent check's own states give the same value (`reports/review_cases.md` gives -99.84 and -23.05 ps from stepped decks, `spec:setup:stepped_hold`) |
| sensitivities of the aged corner (solver backend) | sg13g2_dlhrq_1: every device at the 3 by 3 sub-grid, the kept devices at every other point of each table's grid, 21,508 solver transients with 6972 saved by screening, 98.0 s on 2 workers in CI (287.5 s for 28,480 transients at b6b411b); sg13g2_inv_1: 2700 |
| solver gate (`make check-solver-full` at 5a6855e, every cell at every solver corner, `reports/solver.md`) | pass: delay and transition worst 0.32 of the bound (typ_1p20V_25C), 0.31 at typ_1p20V_125C and aged_10y_125C, sg13g2_dfrbp_2 at most 0.27 (CLK to Q rise transition, -0.55 ps); sensitivities worst 0.07 of half the bound against a reference that now screens no device (1.39 with the reference that screened XN7 of sg13g2_dfrbp_2 at the centre, `make` at 9e4a4f0); constraints worst 1.78 ps of 5 ps (sg13g2_dfrbp_2 hold of D rising at typ_1p20V_25C), 1.50 ps at aged_10y_125C. In CI at 33d56ab on the refined grids (`make check-solver`): the sample's constraints at most 1.50 ps, the further cells' 2.34 ps (sg13g2_sdfrbpq_1's recovery of RESET_B at 2.5074/0.0186 ns on typ_1p20V_125C) |
| solver speed (`haste bench-solver` at f655b34) | 32.9 times ngspice per transient on sg13g2_dlhrq_1's sensitivity sweep (goal 40, `signoff/pending`), 29.7 on one bisection of each kind of check; 19.1 at 959b708 |
| constraint check (`make check-constraints` on the written library, at 0ed8859) | pass at every corner: the 17 checks of sg13g2_dlhrq_1 and sg13g2_dfrbp_2 0.5 ps either side of the written value at the first grid point, and within their bound between grid points at (0.3, 0.9) ns; the same in CI at a6362ba, and in CI at 9f94774 for sg13g2_dfrbp_2 and sg13g2_sdfrbpq_1 on the Liberty written from their committed tables (34 of 34 checks at each corner) |
| transients of `make check` (`reports/runtime.md`, CI at 9f94774) | 9857 ngspice and 79,333 solver transients: the CI sample 6460 ngspice (the report's budget 3500), its gates 1278 (1000), sg13g2_dfrbp_2's gates 724 (350) and sg13g2_sdfrbpq_1's gates 1395 (350) (`signoff/pending`) |
| solver brackets that held the boundary | 598 of 598 in CI at 9f94774, no solver failure |
| CI wall time on 2 cores | 46 min (`make check` 2751 s) at 9f94774 with the refined constraint grids and sg13g2_sdfrbpq_1 in the library (goal 40 min); 46 min (2748 s) at a6362ba with the scan cell out of the library, and 39.4 min at 6ae3458 with it on the kit's grids |
