# Transient solver against ngspice

The solver's delay and transition are compared with ngspice at the nine points of the 3 by 3 sub-grid (first, middle and last slew and load of the kit's delay grid) for every arc edge, in the side state that the corner's tables chose there (the base corner's tables on the aged netlist). The gate runs at every corner where the solver chooses grids and brackets bisections. At a fresh corner the reference is that corner's characterised table. On the aged netlist it is a direct ngspice run of that netlist at each point, because the aged tables come from equation (4). Both simulate the same testbench, and both are measured by the same code.

A point passes when the solver is within 5% of ngspice or 2 ps, whichever is larger. An arc edge with a point outside the bound is not served by the solver and is listed in config/haste.toml and signoff/pending with its error. A miss on a served arc edge fails the check.

This file is written by `haste check-solver`, whose command is in the table below, except for the speed section, which `haste bench-solver` writes and the check carries over.

| item | value |
| --- | --- |
| command | `haste -j 8 check-solver --pair sg13g2_inv_1@typ_1p20V_25C --pair sg13g2_dlhrq_1@typ_1p20V_25C --pair sg13g2_dfrbp_2@typ_1p20V_25C --pair sg13g2_inv_1@typ_1p20V_125C --pair sg13g2_dlhrq_1@typ_1p20V_125C --pair sg13g2_dfrbp_2@typ_1p20V_125C --pair sg13g2_inv_1@aged_10y_125C --pair sg13g2_dlhrq_1@aged_10y_125C --pair sg13g2_dfrbp_2@aged_10y_125C --out reports/solver.md` |
| commit | 9c13243 |
| points | 378 (756 values) |
| solver transients | 378 in 7.5 s, 20 ms each on average |
| solver transient of sg13g2_dfrbp_2 | 32.4 ms, 217 time points, 24312 device evaluations (mean of 162) |
| solver transient of sg13g2_dlhrq_1 | 13.5 ms, 181 time points, 11307 device evaluations (mean of 162) |
| solver transient of sg13g2_inv_1 | 1.0 ms, 102 time points, 657 device evaluations (mean of 54) |
| ngspice transients | 0 run, 126 cached |
| device tables of sg13g2_dfrbp_2 | 0 of 10 geometries swept, the rest cached, in 9.7 s |
| device tables of sg13g2_dlhrq_1 | 0 of 8 geometries swept, the rest cached, in 7.8 s |
| device tables of sg13g2_inv_1 | 0 of 2 geometries swept, the rest cached, in 2.3 s |
| wall time | 97 s with 8 workers |
| result | pass |

## Per corner

| corner | cells | points | served values that miss | largest error, of bound |
| --- | --- | ---: | ---: | ---: |
| aged_10y_125C | sg13g2_dfrbp_2, sg13g2_dlhrq_1, sg13g2_inv_1 | 126 | 0 | 0.31 |
| typ_1p20V_125C | sg13g2_dfrbp_2, sg13g2_dlhrq_1, sg13g2_inv_1 | 126 | 0 | 0.31 |
| typ_1p20V_25C | sg13g2_dfrbp_2, sg13g2_dlhrq_1, sg13g2_inv_1 | 126 | 0 | 0.32 |

## Worst per arc class

| class | corner | arc | edge | quantity | slew (ns) | load (pF) | ngspice (ps) | solver (ps) | error (ps) | error (%) | of bound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clear | aged_10y_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | delay | 0.0186 | 0.001 | 65.27 | 65.16 | -0.12 | -0.18 | 0.04 |
| clear | aged_10y_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | transition | 0.0186 | 0.001 | 18.23 | 17.65 | -0.58 | -3.19 | 0.29 |
| clear | typ_1p20V_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | delay | 0.0186 | 0.001 | 63.22 | 63.08 | -0.14 | -0.23 | 0.05 |
| clear | typ_1p20V_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | transition | 0.0186 | 0.001 | 17.84 | 17.34 | -0.50 | -2.78 | 0.25 |
| clear | typ_1p20V_25C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | delay | 0.0186 | 0.001 | 62.71 | 62.58 | -0.13 | -0.21 | 0.04 |
| clear | typ_1p20V_25C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | transition | 0.0186 | 0.001 | 16.17 | 15.54 | -0.64 | -3.94 | 0.32 |
| clock to output | aged_10y_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | delay | 0.0186 | 0.001 | 172.31 | 171.63 | -0.68 | -0.40 | 0.08 |
| clock to output | aged_10y_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | transition | 2.5074 | 0.001 | 19.51 | 18.92 | -0.59 | -3.00 | 0.29 |
| clock to output | typ_1p20V_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | delay | 0.0186 | 0.001 | 164.15 | 163.45 | -0.70 | -0.43 | 0.09 |
| clock to output | typ_1p20V_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | transition | 2.5074 | 0.001 | 18.90 | 18.29 | -0.61 | -3.23 | 0.31 |
| clock to output | typ_1p20V_25C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | delay | 0.0186 | 0.001 | 158.06 | 157.32 | -0.75 | -0.47 | 0.09 |
| clock to output | typ_1p20V_25C | sg13g2_dfrbp_2 CLK-Q rising_edge | rise | transition | 0.3294 | 0.001 | 21.08 | 20.53 | -0.55 | -2.59 | 0.27 |
| combinational | aged_10y_125C | sg13g2_inv_1 A-Y combinational | fall | delay | 0.3294 | 0.001 | 56.05 | 55.79 | -0.25 | -0.45 | 0.09 |
| combinational | aged_10y_125C | sg13g2_dlhrq_1 D-Q combinational | fall | transition | 0.3294 | 0.001 | 18.99 | 18.37 | -0.62 | -3.25 | 0.31 |
| combinational | typ_1p20V_125C | sg13g2_inv_1 A-Y combinational | fall | delay | 0.3294 | 0.001 | 57.57 | 57.30 | -0.27 | -0.47 | 0.09 |
| combinational | typ_1p20V_125C | sg13g2_dlhrq_1 D-Q combinational | fall | transition | 0.3294 | 0.001 | 18.41 | 17.78 | -0.63 | -3.40 | 0.31 |
| combinational | typ_1p20V_25C | sg13g2_dlhrq_1 RESET_B-Q combinational_rise | rise | delay | 0.0186 | 0.001 | 79.27 | 78.90 | -0.36 | -0.46 | 0.09 |
| combinational | typ_1p20V_25C | sg13g2_inv_1 A-Y combinational | rise | transition | 0.0186 | 0.001 | 11.54 | 10.91 | -0.63 | -5.46 | 0.32 |
| preset | aged_10y_125C | sg13g2_dfrbp_2 RESET_B-Q_N preset | rise | delay | 0.0186 | 0.001 | 222.48 | 222.07 | -0.41 | -0.19 | 0.04 |
| preset | aged_10y_125C | sg13g2_dfrbp_2 RESET_B-Q_N preset | rise | transition | 2.5074 | 0.001 | 30.67 | 30.29 | -0.38 | -1.24 | 0.19 |
| preset | typ_1p20V_125C | sg13g2_dfrbp_2 RESET_B-Q_N preset | rise | delay | 0.0186 | 0.001 | 213.09 | 212.67 | -0.42 | -0.20 | 0.04 |
| preset | typ_1p20V_125C | sg13g2_dfrbp_2 RESET_B-Q_N preset | rise | transition | 0.3294 | 0.001 | 26.42 | 26.10 | -0.31 | -1.18 | 0.16 |
| preset | typ_1p20V_25C | sg13g2_dfrbp_2 RESET_B-Q_N preset | rise | delay | 0.0186 | 0.001 | 204.10 | 203.67 | -0.42 | -0.21 | 0.04 |
| preset | typ_1p20V_25C | sg13g2_dfrbp_2 RESET_B-Q_N preset | rise | transition | 2.5074 | 0.001 | 27.35 | 26.99 | -0.36 | -1.31 | 0.18 |

## Speed against ngspice

This section is written by `haste bench-solver` alone, and `haste check-solver` carries it over unchanged. It times the list of transients that the ngspice backend of `haste sensitivity` runs for sg13g2_dlhrq_1 at typ_1p20V_125C: every device at plus and minus 20 mV at the centre of the 3 by 3 sub-grid of every arc edge, then every device kept by the screening at the other eight points, each in the side state of the base tables. The list runs once in ngspice decks and once in the solver, one after the other on one core with one worker each. The ngspice half runs in a fresh build folder, so that no deck comes from the cache. Device tables are swept before the clock starts. The goal is a ratio of wall times of 40, per transient on this identical list. Screening removes transients from both simulators' lists alike, so the transients that it saves in the solver backend of `haste sensitivity` are given as a count from its sensitivity file and never enter the ratio. Other work on the machine slows either half by its time slices, which the processor times leave out, so both are given with the load average over each half.

| item | value |
| --- | --- |
| command | `haste -j 1 bench-solver sg13g2_dlhrq_1 --corner aged_10y_125C --cpu 7 --sensitivity build/sensitivity/aged_10y_125C/sg13g2_dlhrq_1.json --out build/reports/solver_bench.md` |
| commit | f655b34 |
| machine | 8 cores, AMD EPYC, timed halves on core 7 |
| load average (1 min) | ngspice half 2.33 to 3.37, solver half 3.34 to 3.10 |
| device tables | 8 of 8 geometries swept in 75.3 s with 1 workers, before the clock |
| transients | 1584 in ngspice, 1584 in the solver |
| ngspice | 528.2 s, 333.5 ms a transient, 527.8 s of processor time |
| solver | 16.1 s, 10.1 ms a transient, 16.1 s of processor time, 181 time points and 11507 device evaluations each |
| ratio of wall times | 32.9 (goal 40) |
| ratio of processor times | 32.9 |
| worst delay difference | -0.72 ps (-0.44% of 163.00 ps, 0.09 of the gate's bound), sg13g2_dlhrq_1 GATE-Q rising_edge fall at 0.0186 ns and 0.001 pF, XP1 at -20 mV |
| worst transition difference | -0.64 ps (-3.34% of 19.21 ps, 0.32 of the gate's bound), sg13g2_dlhrq_1 D-Q combinational fall at 2.5074 ns and 0.001 pF, XP7 at +20 mV |
| outside the gate's bound | 0 of 1584 transients (not a gate) |
| solver failures | 0 |
| screening in the solver backend (not in the ratio) | 6972 of 28480 transients saved, 21508 run, by build/sensitivity/aged_10y_125C/sg13g2_dlhrq_1.json |
| ratio of wall times, constraint bisections | 29.7 (sensitivity sweep 32.9) |
| ngspice runs that the gate still needs | device tables, 8 of 8 geometries in 75.3 s above, and the direct runs of each aged netlist that the gate's table lists |

One bisection of each kind of check is timed after the sweep, at the second slew of each axis of its grid in its first stimulus state, from the full bracket to 0.1 ps with its reference trial. Each runs in ngspice decks of one trial each, as the bisection asks for them, and then in the solver, one worker each.

| kind | check | slews (ns) | ngspice trials | ngspice (s) | solver trials | solver (s) | ratio | ngspice (ps) | solver (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| setup | sg13g2_dlhrq_1 D setup_falling rise_constraint | 0.51636/0.51636 | 19 | 6.44 | 19 | 0.21 | 30.3 | 171.30 | 171.20 |
| hold | sg13g2_dlhrq_1 D hold_falling rise_constraint | 0.51636/0.51636 | 18 | 6.08 | 18 | 0.22 | 28.1 | -155.10 | -155.00 |
| recovery | sg13g2_dlhrq_1 RESET_B recovery_falling rise_constraint | 0.51636/0.51636 | 19 | 6.38 | 19 | 0.19 | 34.5 | -51.70 | -51.80 |
| removal | sg13g2_dlhrq_1 RESET_B removal_falling rise_constraint | 0.51636/0.51636 | 18 | 6.47 | 18 | 0.23 | 27.7 | 72.60 | 72.70 |
| pulse width | sg13g2_dlhrq_1 GATE min_pulse_width rise_constraint | 0.51636 | 19 | 7.53 | 19 | 0.26 | 29.0 | 214.40 | 214.20 |

## Worst per arc edge

| served | corner | arc | edge | quantity | slew (ns) | load (pF) | ngspice (ps) | solver (ps) | error (ps) | error (%) | of bound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| yes | aged_10y_125C | sg13g2_dfrbp_2 CLK-Q rising_edge | fall | transition | 2.5074 | 0.001 | 20.18 | 19.68 | -0.50 | -2.47 | 0.25 |
| yes | typ_1p20V_125C | sg13g2_dfrbp_2 CLK-Q rising_edge | fall | transition | 2.5074 | 0.001 | 19.53 | 18.95 | -0.58 | -2.99 | 0.29 |
| yes | typ_1p20V_25C | sg13g2_dfrbp_2 CLK-Q rising_edge | fall | transition | 0.0186 | 0.001 | 17.42 | 16.92 | -0.49 | -2.82 | 0.25 |
| yes | aged_10y_125C | sg13g2_dfrbp_2 CLK-Q rising_edge | rise | transition | 2.5074 | 0.001 | 24.62 | 24.14 | -0.48 | -1.94 | 0.24 |
| yes | typ_1p20V_125C | sg13g2_dfrbp_2 CLK-Q rising_edge | rise | transition | 0.0186 | 0.001 | 23.07 | 22.56 | -0.51 | -2.23 | 0.26 |
| yes | typ_1p20V_25C | sg13g2_dfrbp_2 CLK-Q rising_edge | rise | transition | 0.3294 | 0.001 | 21.08 | 20.53 | -0.55 | -2.59 | 0.27 |
| yes | aged_10y_125C | sg13g2_dfrbp_2 CLK-Q_N rising_edge | fall | transition | 0.0186 | 0.001 | 35.30 | 34.99 | -0.31 | -0.88 | 0.16 |
| yes | typ_1p20V_125C | sg13g2_dfrbp_2 CLK-Q_N rising_edge | fall | transition | 0.3294 | 0.001 | 33.89 | 33.62 | -0.27 | -0.80 | 0.14 |
| yes | typ_1p20V_25C | sg13g2_dfrbp_2 CLK-Q_N rising_edge | fall | transition | 0.0186 | 0.001 | 31.40 | 31.12 | -0.27 | -0.87 | 0.14 |
| yes | aged_10y_125C | sg13g2_dfrbp_2 CLK-Q_N rising_edge | rise | transition | 2.5074 | 0.001 | 26.57 | 26.22 | -0.36 | -1.35 | 0.18 |
| yes | typ_1p20V_125C | sg13g2_dfrbp_2 CLK-Q_N rising_edge | rise | transition | 0.3294 | 0.001 | 25.91 | 25.47 | -0.44 | -1.68 | 0.22 |
| yes | typ_1p20V_25C | sg13g2_dfrbp_2 CLK-Q_N rising_edge | rise | transition | 0.0186 | 0.001 | 23.46 | 23.01 | -0.45 | -1.93 | 0.23 |
| yes | aged_10y_125C | sg13g2_dfrbp_2 RESET_B-Q clear | fall | transition | 0.0186 | 0.001 | 24.10 | 23.66 | -0.44 | -1.83 | 0.22 |
| yes | typ_1p20V_125C | sg13g2_dfrbp_2 RESET_B-Q clear | fall | transition | 2.5074 | 0.001 | 19.53 | 19.04 | -0.49 | -2.50 | 0.24 |
| yes | typ_1p20V_25C | sg13g2_dfrbp_2 RESET_B-Q clear | fall | transition | 0.0186 | 0.001 | 20.55 | 20.07 | -0.48 | -2.34 | 0.24 |
| yes | aged_10y_125C | sg13g2_dfrbp_2 RESET_B-Q_N preset | rise | transition | 2.5074 | 0.001 | 30.67 | 30.29 | -0.38 | -1.24 | 0.19 |
| yes | typ_1p20V_125C | sg13g2_dfrbp_2 RESET_B-Q_N preset | rise | transition | 0.3294 | 0.001 | 26.42 | 26.10 | -0.31 | -1.18 | 0.16 |
| yes | typ_1p20V_25C | sg13g2_dfrbp_2 RESET_B-Q_N preset | rise | transition | 2.5074 | 0.001 | 27.35 | 26.99 | -0.36 | -1.31 | 0.18 |
| yes | aged_10y_125C | sg13g2_dlhrq_1 D-Q combinational | fall | transition | 0.3294 | 0.001 | 18.99 | 18.37 | -0.62 | -3.25 | 0.31 |
| yes | typ_1p20V_125C | sg13g2_dlhrq_1 D-Q combinational | fall | transition | 0.3294 | 0.001 | 18.41 | 17.78 | -0.63 | -3.40 | 0.31 |
| yes | typ_1p20V_25C | sg13g2_dlhrq_1 D-Q combinational | fall | transition | 0.0186 | 0.001 | 16.44 | 15.82 | -0.62 | -3.77 | 0.31 |
| yes | aged_10y_125C | sg13g2_dlhrq_1 D-Q combinational | rise | transition | 2.5074 | 0.001 | 24.62 | 24.17 | -0.45 | -1.81 | 0.22 |
| yes | typ_1p20V_125C | sg13g2_dlhrq_1 D-Q combinational | rise | transition | 2.5074 | 0.001 | 23.87 | 23.40 | -0.46 | -1.95 | 0.23 |
| yes | typ_1p20V_25C | sg13g2_dlhrq_1 D-Q combinational | rise | transition | 0.0186 | 0.001 | 21.07 | 20.54 | -0.53 | -2.53 | 0.27 |
| yes | aged_10y_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | transition | 2.5074 | 0.001 | 19.51 | 18.92 | -0.59 | -3.00 | 0.29 |
| yes | typ_1p20V_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | transition | 2.5074 | 0.001 | 18.90 | 18.29 | -0.61 | -3.23 | 0.31 |
| yes | typ_1p20V_25C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | transition | 0.0186 | 0.001 | 16.92 | 16.37 | -0.54 | -3.22 | 0.27 |
| yes | aged_10y_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | rise | transition | 0.3294 | 0.001 | 24.70 | 24.21 | -0.49 | -1.97 | 0.24 |
| yes | typ_1p20V_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | rise | transition | 0.0186 | 0.001 | 23.76 | 23.27 | -0.49 | -2.07 | 0.25 |
| yes | typ_1p20V_25C | sg13g2_dlhrq_1 GATE-Q rising_edge | rise | transition | 2.5074 | 0.001 | 22.69 | 22.21 | -0.48 | -2.11 | 0.24 |
| yes | aged_10y_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | transition | 0.0186 | 0.001 | 18.23 | 17.65 | -0.58 | -3.19 | 0.29 |
| yes | typ_1p20V_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | transition | 0.0186 | 0.001 | 17.84 | 17.34 | -0.50 | -2.78 | 0.25 |
| yes | typ_1p20V_25C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | transition | 0.0186 | 0.001 | 16.17 | 15.54 | -0.64 | -3.94 | 0.32 |
| yes | aged_10y_125C | sg13g2_dlhrq_1 RESET_B-Q combinational_rise | rise | transition | 0.3294 | 0.001 | 29.84 | 29.43 | -0.41 | -1.37 | 0.20 |
| yes | typ_1p20V_125C | sg13g2_dlhrq_1 RESET_B-Q combinational_rise | rise | transition | 0.0186 | 0.001 | 22.40 | 22.02 | -0.38 | -1.69 | 0.19 |
| yes | typ_1p20V_25C | sg13g2_dlhrq_1 RESET_B-Q combinational_rise | rise | transition | 0.0186 | 0.001 | 20.41 | 19.91 | -0.51 | -2.48 | 0.25 |
| yes | aged_10y_125C | sg13g2_inv_1 A-Y combinational | fall | transition | 0.0186 | 0.001 | 9.82 | 9.24 | -0.58 | -5.89 | 0.29 |
| yes | typ_1p20V_125C | sg13g2_inv_1 A-Y combinational | fall | transition | 0.0186 | 0.001 | 9.62 | 9.19 | -0.43 | -4.47 | 0.21 |
| yes | typ_1p20V_25C | sg13g2_inv_1 A-Y combinational | fall | transition | 0.0186 | 0.001 | 8.64 | 8.11 | -0.52 | -6.06 | 0.26 |
| yes | aged_10y_125C | sg13g2_inv_1 A-Y combinational | rise | transition | 0.0186 | 0.001 | 12.41 | 12.12 | -0.29 | -2.36 | 0.15 |
| yes | typ_1p20V_125C | sg13g2_inv_1 A-Y combinational | rise | transition | 0.0186 | 0.001 | 12.29 | 11.69 | -0.60 | -4.84 | 0.30 |
| yes | typ_1p20V_25C | sg13g2_inv_1 A-Y combinational | rise | transition | 0.0186 | 0.001 | 11.54 | 10.91 | -0.63 | -5.46 | 0.32 |

## Largest excursion past the rails

The device tables run 0.5 V past each rail in vgs and vds and to 0.4 V of forward body bias. The largest excursion of any node over every run of a cell shows the margin left.

| corner | cell | node | voltage (V) | outside the rails (V) | arc edge | slew (ns) | load (pF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| aged_10y_125C | sg13g2_dfrbp_2 | net8 | -0.430 | 0.430 | RESET_B-Q clear fall | 0.0186 | 0.001 |
| aged_10y_125C | sg13g2_dlhrq_1 | qint | 1.451 | 0.251 | RESET_B-Q clear fall | 0.0186 | 0.3 |
| aged_10y_125C | sg13g2_inv_1 | Y | 1.319 | 0.119 | A-Y combinational fall | 0.0186 | 0.001 |
| typ_1p20V_125C | sg13g2_dfrbp_2 | net8 | -0.426 | 0.426 | RESET_B-Q_N preset rise | 0.0186 | 0.0648 |
| typ_1p20V_125C | sg13g2_dlhrq_1 | qint | 1.445 | 0.245 | RESET_B-Q clear fall | 0.0186 | 0.3 |
| typ_1p20V_125C | sg13g2_inv_1 | Y | 1.311 | 0.111 | A-Y combinational fall | 0.0186 | 0.001 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | net8 | -0.481 | 0.481 | RESET_B-Q clear fall | 0.0186 | 0.001 |
| typ_1p20V_25C | sg13g2_dlhrq_1 | qint | 1.468 | 0.268 | RESET_B-Q clear fall | 0.0186 | 0.3 |
| typ_1p20V_25C | sg13g2_inv_1 | Y | 1.329 | 0.129 | A-Y combinational fall | 0.0186 | 0.001 |

## Sensitivities against ngspice

At every point of the 3 by 3 sub-grid of every arc edge, each device is shifted by plus and minus 20 mV in the solver and the central differences are compared with ngspice's reference sensitivities in tests/cases/sensitivity_reference, measured from 0.5 ps steps. The error of a point is the sum over devices of the difference times the device's largest shift over the aged corner's netlist and the held-out states. It must stay within half of the entry's bound, 5% of the base table's entry or 2 ps, whichever is larger. A device screened out of the reference counts as 0 there. A miss on a served arc edge fails the check.

| item | value |
| --- | --- |
| points | 126 (252 values) |
| solver failures | 0 values |
| solver transients of sg13g2_dfrbp_2 | 3672 in 78.7 s |
| solver transients of sg13g2_dlhrq_1 | 2160 in 19.4 s |
| solver transients of sg13g2_inv_1 | 72 in 0.0 s |
| result | pass |

### Worst per arc class

| class | cell | arc | edge | quantity | slew (ns) | load (pF) | entry (ps) | error (ps) | largest term | half bound (ps) | of half bound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clear | sg13g2_dfrbp_2 | RESET_B-Q clear | fall | delay | 2.5074 | 0.001 | 709.70 | 0.17 | XP5 | 17.74 | 0.01 |
| clear | sg13g2_dfrbp_2 | RESET_B-Q clear | fall | transition | 2.5074 | 0.001 | 19.53 | 0.03 | XP6 | 1.00 | 0.03 |
| clock to output | sg13g2_dfrbp_2 | CLK-Q_N rising_edge | fall | delay | 0.0186 | 0.001 | 142.26 | 0.03 | XP9 | 3.56 | 0.01 |
| clock to output | sg13g2_dfrbp_2 | CLK-Q rising_edge | rise | transition | 0.0186 | 0.3 | 636.56 | 1.04 | XP8 | 15.91 | 0.07 |
| combinational | sg13g2_inv_1 | A-Y combinational | rise | delay | 0.3294 | 0.001 | 53.38 | 0.02 | XP0 | 1.33 | 0.01 |
| combinational | sg13g2_dlhrq_1 | RESET_B-Q combinational_rise | rise | transition | 0.0186 | 0.0648 | 281.76 | 0.29 | XP4 | 7.04 | 0.04 |
| preset | sg13g2_dfrbp_2 | RESET_B-Q_N preset | rise | delay | 2.5074 | 0.001 | 644.13 | 0.16 | XP5 | 16.10 | 0.01 |
| preset | sg13g2_dfrbp_2 | RESET_B-Q_N preset | rise | transition | 0.0186 | 0.001 | 39.44 | 0.03 | XP8 | 1.00 | 0.03 |

### Worst per arc edge

| served | cell | arc | edge | quantity | slew (ns) | load (pF) | entry (ps) | error (ps) | largest term | half bound (ps) | of half bound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| yes | sg13g2_dfrbp_2 | CLK-Q rising_edge | fall | transition | 0.0186 | 0.3 | 507.15 | 0.45 | XP10 | 12.68 | 0.04 |
| yes | sg13g2_dfrbp_2 | CLK-Q rising_edge | rise | transition | 0.0186 | 0.3 | 636.56 | 1.04 | XP8 | 15.91 | 0.07 |
| yes | sg13g2_dfrbp_2 | CLK-Q_N rising_edge | fall | transition | 0.3294 | 0.3 | 514.74 | 0.40 | XP10 | 12.87 | 0.03 |
| yes | sg13g2_dfrbp_2 | CLK-Q_N rising_edge | rise | transition | 0.3294 | 0.001 | 25.91 | 0.02 | XP9 | 1.00 | 0.02 |
| yes | sg13g2_dfrbp_2 | RESET_B-Q clear | fall | transition | 2.5074 | 0.001 | 19.53 | 0.03 | XP6 | 1.00 | 0.03 |
| yes | sg13g2_dfrbp_2 | RESET_B-Q_N preset | rise | transition | 0.0186 | 0.001 | 39.44 | 0.03 | XP8 | 1.00 | 0.03 |
| yes | sg13g2_dlhrq_1 | D-Q combinational | fall | transition | 2.5074 | 0.0648 | 223.76 | 0.21 | XP4 | 5.59 | 0.04 |
| yes | sg13g2_dlhrq_1 | D-Q combinational | rise | transition | 2.5074 | 0.001 | 23.87 | 0.02 | XP9 | 1.00 | 0.02 |
| yes | sg13g2_dlhrq_1 | GATE-Q rising_edge | fall | transition | 0.3294 | 0.0648 | 223.73 | 0.18 | XP1 | 5.59 | 0.03 |
| yes | sg13g2_dlhrq_1 | GATE-Q rising_edge | rise | transition | 2.5074 | 0.0648 | 281.93 | 0.14 | XP3 | 7.05 | 0.02 |
| yes | sg13g2_dlhrq_1 | RESET_B-Q clear | fall | transition | 0.3294 | 0.3 | 1003.03 | 0.62 | XP6 | 25.08 | 0.02 |
| yes | sg13g2_dlhrq_1 | RESET_B-Q combinational_rise | rise | transition | 0.0186 | 0.0648 | 281.76 | 0.29 | XP4 | 7.04 | 0.04 |
| yes | sg13g2_inv_1 | A-Y combinational | fall | transition | 0.3294 | 0.0648 | 237.50 | 0.03 | XP0 | 5.94 | 0.01 |
| yes | sg13g2_inv_1 | A-Y combinational | rise | delay | 0.3294 | 0.001 | 53.38 | 0.02 | XP0 | 1.33 | 0.01 |

## Constraints

Every constraint table is bisected in the solver at the four corners of its grid (the two ends of a pulse width's grid), from the full bracket to 0.1 ps in every stimulus state, with the pass criteria and trials of the ngspice decks. The largest value over the states is kept, as the written tables keep it, and is compared with the written constraint of the corner. On the aged netlist that is a direct ngspice bisection of the same netlist. A point passes within 5 ps. A check with a point outside the bound is not served by the solver and is listed in config/haste.toml (solver.unserved_constraints) and in signoff/pending with its error.

| item | value |
| --- | --- |
| points | 174 |
| solver transients | 4488 in 124.5 s, summed over workers |
| result | pass |

### Worst per check

| corner | check | served | slews (ns) | ngspice (ps) | solver (ps) | error (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| aged_10y_125C | sg13g2_dfrbp_2 CLK min_pulse_width fall_constraint | yes | 2.5074 | 505.97 | 505.50 | -0.47 |
| aged_10y_125C | sg13g2_dfrbp_2 CLK min_pulse_width rise_constraint | yes | 2.5074 | 521.26 | 520.70 | -0.56 |
| aged_10y_125C | sg13g2_dfrbp_2 D hold_rising fall_constraint | yes | 0.0186/2.5074 | 143.45 | 142.70 | -0.75 |
| aged_10y_125C | sg13g2_dfrbp_2 D hold_rising rise_constraint | yes | 2.5074/0.0186 | -222.20 | -220.70 | 1.50 |
| aged_10y_125C | sg13g2_dfrbp_2 D setup_rising fall_constraint | yes | 0.0186/2.5074 | -89.85 | -89.10 | 0.75 |
| aged_10y_125C | sg13g2_dfrbp_2 D setup_rising rise_constraint | yes | 0.0186/2.5074 | 34.61 | 34.80 | 0.19 |
| aged_10y_125C | sg13g2_dfrbp_2 RESET_B min_pulse_width fall_constraint | yes | 0.0186 | 121.29 | 121.20 | -0.09 |
| aged_10y_125C | sg13g2_dfrbp_2 RESET_B recovery_rising rise_constraint | yes | 0.0186/0.0186 | 141.39 | 141.20 | -0.19 |
| aged_10y_125C | sg13g2_dfrbp_2 RESET_B removal_rising rise_constraint | yes | 0.0186/0.0186 | -114.58 | -114.30 | 0.28 |
| aged_10y_125C | sg13g2_dlhrq_1 D hold_falling fall_constraint | yes | 2.5074/0.0186 | -302.07 | -301.60 | 0.47 |
| aged_10y_125C | sg13g2_dlhrq_1 D hold_falling rise_constraint | yes | 2.5074/0.0186 | -309.87 | -309.40 | 0.47 |
| aged_10y_125C | sg13g2_dlhrq_1 D setup_falling fall_constraint | yes | 2.5074/0.0186 | 307.76 | 307.20 | -0.56 |
| aged_10y_125C | sg13g2_dlhrq_1 D setup_falling rise_constraint | yes | 0.0186/2.5074 | 197.20 | 198.70 | 1.50 |
| aged_10y_125C | sg13g2_dlhrq_1 GATE min_pulse_width rise_constraint | yes | 2.5074 | 316.37 | 315.90 | -0.47 |
| aged_10y_125C | sg13g2_dlhrq_1 RESET_B min_pulse_width fall_constraint | yes | 2.5074 | 458.47 | 458.00 | -0.47 |
| aged_10y_125C | sg13g2_dlhrq_1 RESET_B recovery_falling rise_constraint | yes | 0.0186/2.5074 | -265.86 | -265.30 | 0.56 |
| aged_10y_125C | sg13g2_dlhrq_1 RESET_B removal_falling rise_constraint | yes | 2.5074/0.0186 | -121.37 | -120.90 | 0.47 |
| typ_1p20V_125C | sg13g2_dfrbp_2 CLK min_pulse_width fall_constraint | yes | 2.5074 | 381.67 | 381.20 | -0.47 |
| typ_1p20V_125C | sg13g2_dfrbp_2 CLK min_pulse_width rise_constraint | yes | 0.0186 | 140.56 | 140.00 | -0.56 |
| typ_1p20V_125C | sg13g2_dfrbp_2 D hold_rising fall_constraint | yes | 2.5074/0.0186 | -299.05 | -298.30 | 0.75 |
| typ_1p20V_125C | sg13g2_dfrbp_2 D hold_rising rise_constraint | yes | 2.5074/0.0186 | -238.61 | -237.20 | 1.41 |
| typ_1p20V_125C | sg13g2_dfrbp_2 D setup_rising fall_constraint | yes | 0.0186/2.5074 | -123.86 | -123.20 | 0.66 |
| typ_1p20V_125C | sg13g2_dfrbp_2 D setup_rising rise_constraint | yes | 0.0186/2.5074 | -5.79 | -5.60 | 0.19 |
| typ_1p20V_125C | sg13g2_dfrbp_2 RESET_B min_pulse_width fall_constraint | yes | 2.5074 | 775.38 | 775.10 | -0.28 |
| typ_1p20V_125C | sg13g2_dfrbp_2 RESET_B recovery_rising rise_constraint | yes | 0.0186/0.0186 | 134.69 | 134.60 | -0.09 |
| typ_1p20V_125C | sg13g2_dfrbp_2 RESET_B removal_rising rise_constraint | yes | 0.0186/0.0186 | -109.68 | -109.40 | 0.28 |
| typ_1p20V_125C | sg13g2_dlhrq_1 D hold_falling fall_constraint | yes | 2.5074/0.0186 | -235.96 | -235.40 | 0.56 |
| typ_1p20V_125C | sg13g2_dlhrq_1 D hold_falling rise_constraint | yes | 2.5074/0.0186 | -327.26 | -326.60 | 0.66 |
| typ_1p20V_125C | sg13g2_dlhrq_1 D setup_falling fall_constraint | yes | 2.5074/0.0186 | 241.86 | 241.30 | -0.56 |
| typ_1p20V_125C | sg13g2_dlhrq_1 D setup_falling rise_constraint | yes | 0.0186/2.5074 | 228.79 | 230.10 | 1.31 |
| typ_1p20V_125C | sg13g2_dlhrq_1 GATE min_pulse_width rise_constraint | yes | 2.5074 | 349.87 | 349.40 | -0.47 |
| typ_1p20V_125C | sg13g2_dlhrq_1 RESET_B min_pulse_width fall_constraint | yes | 2.5074 | 418.17 | 417.80 | -0.37 |
| typ_1p20V_125C | sg13g2_dlhrq_1 RESET_B recovery_falling rise_constraint | yes | 0.0186/2.5074 | -210.76 | -210.20 | 0.56 |
| typ_1p20V_125C | sg13g2_dlhrq_1 RESET_B removal_falling rise_constraint | yes | 2.5074/0.0186 | -126.96 | -126.40 | 0.56 |
| typ_1p20V_25C | sg13g2_dfrbp_2 CLK min_pulse_width fall_constraint | yes | 2.5074 | 443.27 | 442.80 | -0.47 |
| typ_1p20V_25C | sg13g2_dfrbp_2 CLK min_pulse_width rise_constraint | yes | 2.5074 | 642.06 | 641.50 | -0.56 |
| typ_1p20V_25C | sg13g2_dfrbp_2 D hold_rising fall_constraint | yes | 0.0186/2.5074 | 211.05 | 210.30 | -0.75 |
| typ_1p20V_25C | sg13g2_dfrbp_2 D hold_rising rise_constraint | yes | 2.5074/0.0186 | -280.38 | -278.60 | 1.78 |
| typ_1p20V_25C | sg13g2_dfrbp_2 D setup_rising fall_constraint | yes | 0.0186/2.5074 | -168.84 | -168.00 | 0.84 |
| typ_1p20V_25C | sg13g2_dfrbp_2 D setup_rising rise_constraint | yes | 0.0186/2.5074 | -35.98 | -35.70 | 0.28 |
| typ_1p20V_25C | sg13g2_dfrbp_2 RESET_B min_pulse_width fall_constraint | yes | 2.5074 | 885.17 | 884.80 | -0.37 |
| typ_1p20V_25C | sg13g2_dfrbp_2 RESET_B recovery_rising rise_constraint | yes | 0.0186/0.0186 | 125.88 | 125.60 | -0.28 |
| typ_1p20V_25C | sg13g2_dfrbp_2 RESET_B removal_rising rise_constraint | yes | 0.0186/0.0186 | -102.88 | -102.50 | 0.38 |
| typ_1p20V_25C | sg13g2_dlhrq_1 D hold_falling fall_constraint | yes | 2.5074/0.0186 | -278.56 | -277.90 | 0.66 |
| typ_1p20V_25C | sg13g2_dlhrq_1 D hold_falling rise_constraint | yes | 2.5074/0.0186 | -367.05 | -366.30 | 0.75 |
| typ_1p20V_25C | sg13g2_dlhrq_1 D setup_falling fall_constraint | yes | 2.5074/0.0186 | 284.36 | 283.80 | -0.56 |
| typ_1p20V_25C | sg13g2_dlhrq_1 D setup_falling rise_constraint | yes | 0.0186/2.5074 | 236.68 | 237.90 | 1.22 |
| typ_1p20V_25C | sg13g2_dlhrq_1 GATE min_pulse_width rise_constraint | yes | 2.5074 | 451.97 | 451.50 | -0.47 |
| typ_1p20V_25C | sg13g2_dlhrq_1 RESET_B min_pulse_width fall_constraint | yes | 2.5074 | 485.27 | 484.80 | -0.47 |
| typ_1p20V_25C | sg13g2_dlhrq_1 RESET_B recovery_falling rise_constraint | yes | 0.0186/2.5074 | -229.45 | -228.70 | 0.75 |
| typ_1p20V_25C | sg13g2_dlhrq_1 RESET_B removal_falling rise_constraint | yes | 2.5074/0.0186 | -156.27 | -155.80 | 0.47 |
