# Transient solver against ngspice

The solver's delay and transition are compared with ngspice at the nine points of the 3 by 3 sub-grid (first, middle and last slew and load of the kit's delay grid) for every arc edge, in the side state that the base tables chose there. At the fresh corner the reference is the characterised table. On the aged netlist it is a direct ngspice run of that netlist at each point, because the aged tables come from equation (4). Both simulate the same testbench, and both are measured by the same code.

A point passes when the solver is within 5% of ngspice or 2 ps, whichever is larger. An arc edge with a point outside the bound is not served by the solver and is listed in config/haste.toml and signoff/pending with its error. A miss on a served arc edge fails the check.

This file is written by `haste check-solver`, whose command is in the table below, except for the speed section, which `haste bench-solver` writes and the check carries over.

| item | value |
| --- | --- |
| command | `haste -j 2 check-solver --cells sg13g2_inv_1 sg13g2_dlhrq_1 --corner typ_1p20V_125C --corner aged_10y_125C --out reports/solver.md` |
| commit | 3fefa4d |
| points | 144 (288 values) |
| solver transients | 144 in 3.0 s, 21 ms each on average |
| solver transient of sg13g2_dlhrq_1 | 26.9 ms, 179 time points, 23109 device evaluations (mean of 108) |
| solver transient of sg13g2_inv_1 | 1.6 ms, 101 time points, 1042 device evaluations (mean of 36) |
| ngspice transients | 72 run, 0 cached |
| device tables of sg13g2_dlhrq_1 | 6 of 8 geometries swept, the rest cached, in 50.9 s |
| device tables of sg13g2_inv_1 | 2 of 2 geometries swept, the rest cached, in 17.2 s |
| wall time | 88 s with 2 workers |
| result | pass |

## Worst per arc class

| class | corner | arc | edge | quantity | slew (ns) | load (pF) | ngspice (ps) | solver (ps) | error (ps) | error (%) | of bound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clear | aged_10y_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | delay | 0.0186 | 0.001 | 65.27 | 65.16 | -0.12 | -0.18 | 0.04 |
| clear | aged_10y_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | transition | 0.0186 | 0.001 | 18.23 | 17.65 | -0.58 | -3.19 | 0.29 |
| clear | typ_1p20V_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | delay | 0.0186 | 0.001 | 63.22 | 63.08 | -0.14 | -0.23 | 0.05 |
| clear | typ_1p20V_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | transition | 0.0186 | 0.001 | 17.84 | 17.34 | -0.50 | -2.78 | 0.25 |
| clock to output | aged_10y_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | delay | 0.0186 | 0.001 | 172.31 | 171.63 | -0.68 | -0.40 | 0.08 |
| clock to output | aged_10y_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | transition | 2.5074 | 0.001 | 19.51 | 18.92 | -0.59 | -3.00 | 0.29 |
| clock to output | typ_1p20V_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | delay | 0.0186 | 0.001 | 164.15 | 163.45 | -0.70 | -0.43 | 0.09 |
| clock to output | typ_1p20V_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | transition | 2.5074 | 0.001 | 18.90 | 18.29 | -0.61 | -3.23 | 0.31 |
| combinational | aged_10y_125C | sg13g2_inv_1 A-Y combinational | fall | delay | 0.3294 | 0.001 | 56.05 | 55.79 | -0.25 | -0.45 | 0.09 |
| combinational | aged_10y_125C | sg13g2_dlhrq_1 D-Q combinational | fall | transition | 0.3294 | 0.001 | 18.99 | 18.37 | -0.62 | -3.25 | 0.31 |
| combinational | typ_1p20V_125C | sg13g2_inv_1 A-Y combinational | fall | delay | 0.3294 | 0.001 | 57.57 | 57.30 | -0.27 | -0.47 | 0.09 |
| combinational | typ_1p20V_125C | sg13g2_dlhrq_1 D-Q combinational | fall | transition | 0.3294 | 0.001 | 18.41 | 17.78 | -0.63 | -3.40 | 0.31 |

## Speed against ngspice

This section is written by `haste bench-solver` alone, and `haste check-solver` carries it over unchanged. It times the list of transients that `haste sensitivity` runs for sg13g2_dlhrq_1 at typ_1p20V_125C: every device at plus and minus 20 mV at the centre of the 3 by 3 sub-grid of every arc edge, then every device kept by the screening at the other eight points, each in the side state of the base tables. The list runs once in ngspice decks and once in the solver, one after the other on one core with one worker each. The ngspice half runs in a fresh build folder, so that no deck comes from the cache. Device tables are swept before the clock starts. The goal is a ratio of wall times of 20. Other work on the machine slows either half by its time slices, which the processor times leave out, so both are given with the load average over each half.

| item | value |
| --- | --- |
| command | `haste -j 6 bench-solver sg13g2_dlhrq_1 --corner aged_10y_125C --cpu 7 --out reports/solver.md` |
| commit | 5cd5516 |
| machine | 8 cores, AMD EPYC, timed halves on core 7 |
| load average (1 min) | ngspice half 1.71 to 4.63, solver half 4.63 to 4.23 |
| device tables | 8 of 8 geometries swept in 28.4 s with 6 workers, before the clock |
| transients | 1584 in ngspice, 1584 in the solver |
| ngspice | 833.4 s, 526.1 ms a transient, 831.9 s of processor time |
| solver | 42.8 s, 27.0 ms a transient, 42.8 s of processor time, 181 time points and 23464 device evaluations each |
| ratio of wall times | 19.5 (goal 20) |
| ratio of processor times | 19.4 |
| worst delay difference | -0.72 ps (-0.44% of 163.00 ps, 0.09 of the gate's bound), sg13g2_dlhrq_1 GATE-Q rising_edge fall at 0.0186 ns and 0.001 pF, XP1 at -20 mV |
| worst transition difference | -0.64 ps (-3.34% of 19.21 ps, 0.32 of the gate's bound), sg13g2_dlhrq_1 D-Q combinational fall at 2.5074 ns and 0.001 pF, XP7 at +20 mV |
| outside the gate's bound | 0 of 1584 transients (not a gate) |
| solver failures | 0 |

## Worst per arc edge

| served | corner | arc | edge | quantity | slew (ns) | load (pF) | ngspice (ps) | solver (ps) | error (ps) | error (%) | of bound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| yes | aged_10y_125C | sg13g2_dlhrq_1 D-Q combinational | fall | transition | 0.3294 | 0.001 | 18.99 | 18.37 | -0.62 | -3.25 | 0.31 |
| yes | typ_1p20V_125C | sg13g2_dlhrq_1 D-Q combinational | fall | transition | 0.3294 | 0.001 | 18.41 | 17.78 | -0.63 | -3.40 | 0.31 |
| yes | aged_10y_125C | sg13g2_dlhrq_1 D-Q combinational | rise | transition | 2.5074 | 0.001 | 24.62 | 24.17 | -0.45 | -1.81 | 0.22 |
| yes | typ_1p20V_125C | sg13g2_dlhrq_1 D-Q combinational | rise | transition | 2.5074 | 0.001 | 23.87 | 23.40 | -0.46 | -1.95 | 0.23 |
| yes | aged_10y_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | transition | 2.5074 | 0.001 | 19.51 | 18.92 | -0.59 | -3.00 | 0.29 |
| yes | typ_1p20V_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | fall | transition | 2.5074 | 0.001 | 18.90 | 18.29 | -0.61 | -3.23 | 0.31 |
| yes | aged_10y_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | rise | transition | 0.3294 | 0.001 | 24.70 | 24.21 | -0.49 | -1.97 | 0.24 |
| yes | typ_1p20V_125C | sg13g2_dlhrq_1 GATE-Q rising_edge | rise | transition | 0.0186 | 0.001 | 23.76 | 23.27 | -0.49 | -2.07 | 0.25 |
| yes | aged_10y_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | transition | 0.0186 | 0.001 | 18.23 | 17.65 | -0.58 | -3.19 | 0.29 |
| yes | typ_1p20V_125C | sg13g2_dlhrq_1 RESET_B-Q clear | fall | transition | 0.0186 | 0.001 | 17.84 | 17.34 | -0.50 | -2.78 | 0.25 |
| yes | aged_10y_125C | sg13g2_dlhrq_1 RESET_B-Q combinational_rise | rise | transition | 0.3294 | 0.001 | 29.84 | 29.43 | -0.41 | -1.37 | 0.20 |
| yes | typ_1p20V_125C | sg13g2_dlhrq_1 RESET_B-Q combinational_rise | rise | transition | 0.0186 | 0.001 | 22.40 | 22.02 | -0.38 | -1.69 | 0.19 |
| yes | aged_10y_125C | sg13g2_inv_1 A-Y combinational | fall | transition | 0.0186 | 0.001 | 9.82 | 9.24 | -0.58 | -5.89 | 0.29 |
| yes | typ_1p20V_125C | sg13g2_inv_1 A-Y combinational | fall | transition | 0.0186 | 0.001 | 9.62 | 9.19 | -0.43 | -4.47 | 0.21 |
| yes | aged_10y_125C | sg13g2_inv_1 A-Y combinational | rise | transition | 0.0186 | 0.001 | 12.41 | 12.12 | -0.29 | -2.36 | 0.15 |
| yes | typ_1p20V_125C | sg13g2_inv_1 A-Y combinational | rise | transition | 0.0186 | 0.001 | 12.29 | 11.69 | -0.59 | -4.84 | 0.30 |

## Largest excursion past the rails

The device tables run 0.5 V past each rail in vgs and vds and to 0.4 V of forward body bias. The largest excursion of any node over every run of a cell shows the margin left.

| corner | cell | node | voltage (V) | outside the rails (V) | arc edge | slew (ns) | load (pF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| aged_10y_125C | sg13g2_dlhrq_1 | qint | 1.451 | 0.251 | RESET_B-Q clear fall | 0.0186 | 0.3 |
| aged_10y_125C | sg13g2_inv_1 | Y | 1.319 | 0.119 | A-Y combinational fall | 0.0186 | 0.001 |
| typ_1p20V_125C | sg13g2_dlhrq_1 | qint | 1.445 | 0.245 | RESET_B-Q clear fall | 0.0186 | 0.3 |
| typ_1p20V_125C | sg13g2_inv_1 | Y | 1.311 | 0.111 | A-Y combinational fall | 0.0186 | 0.001 |
