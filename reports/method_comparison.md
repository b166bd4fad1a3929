# Held-out comparison of the aged corner

The aged delay and transition tables are built by equation (4) of "GNOMO: Greater-than-NOMinal Vdd Operation for BTI Mitigation" (Section II-B), the fresh value plus the sum of each device's sensitivity times its shift. The sensitivities are measured in the transient solver at every point of each table's own refined grid, as a central difference of plus and minus 20 mV on each device. This comparison judges the methods of the aged corner at stress states that the build never used and at slews and loads that lie off every table grid, each against one direct ngspice run of the held-out state's shifted netlist at the point.

| method | value at a point |
| --- | --- |
| sensitivity model | the fresh value at the same point and side state, simulated directly at the base corner, plus each device's interpolated sensitivity times its shift |
| transient solver | the project's own solver on the same shifted netlist, stimulus, side state and load as the direct run |
| logical effort | g and p of the arc from their sensitivities, not built yet |

Delay and transition are simulated on the side state that is slowest at the nearest grid point of the base tables. Setup, hold, recovery and removal are compared at every pair of constrained and related slew drawn from the comparison slews, in the held-out states listed as constraint states below. The direct value is a bisection of the offset on the held-out state's shifted netlist at the aged corner, started 3 ps either side of the solver's own bisection of the same check, stimulus state, point and netlist where the solver serves the check, and otherwise from the fresh value plus the model's shift, widened in doubling steps where the bracket misses and halved to 0.1 ps. The fresh value is the same bisection at the base corner on the unshifted netlist. The solver's value is its own bisection from the full bracket to the same resolution. Each is taken in every stimulus state of the table's edge and the largest is kept, as in the written tables. The model's constraint sensitivities (dT/dVth) are measured at every point of the table's grid and interpolated bilinearly. Each device's shift for a held-out state follows from its alpha, weighed from the logic states that haste stress enumerated, through the envelope equation at the aged corner's stress conditions and lifetime.

| item | value |
| --- | --- |
| command | `haste -j 6 compare --states tests/cases/held_out.toml --loads 0.004,0.05,0.27 --slews 0.5,1.9 --cells sg13g2_inv_1 sg13g2_dlhrq_1 sg13g2_dfrbp_2 --out reports/method_comparison.md` |
| commit | 9e4a4f0 |
| held-out states | tests/cases/held_out.toml (8 states) |
| constraint states | stored_0p3_clock_0p4_data_0p2, stored_0p3_clock_0p4_data_0p8, stored_0p3_clock_0p6_data_0p2, stored_0p3_clock_0p6_data_0p8, stored_0p75_clock_0p4_data_0p2, stored_0p75_clock_0p4_data_0p8, stored_0p75_clock_0p6_data_0p2, stored_0p75_clock_0p6_data_0p8 |
| ngspice transients | 4968 run, 108 cached |
| solver transients | 10032 in 47 s |
| wall time | 528 s with 6 workers |
| points | 1728, every point in build/reports/method_comparison_points.md |
| result | model pass, solver pass |

## Bound

A delay or transition passes when a method is within 5% of the direct value or 2 ps, whichever is larger. A constraint passes when it is within 5 ps of the direct value, with no relative term. Recovery is judged with setup and removal with hold. Each method is judged on its own. "Of bound" is the error divided by the point's bound, and the worst point of a group is the one with the largest such fraction. A miss of the solver fails the comparison where the solver serves the arc edge or check at the aged corner, and a point that it does not serve is listed and never fails. A solver run that gives no value is a miss.

## Methods

| | sensitivity model | transient solver | logical effort |
| --- | --- | --- | --- |
| points judged | 1728 | 1728 served of 1728 | not built yet |
| misses | 0 | 0, and 0 where not served | - |
| runs without a value | - | 0 | - |
| worst delay or transition error (ps) | 6.92 | 1.95 | - |
| worst constraint error (ps) | 2.40 | 0.56 | - |
| worst of bound | 0.48 | 0.24 | - |
| result | pass | pass | - |

## Worst per arc class

| class | points | model error (ps) | model of bound | model's worst point | solver error (ps) | solver of bound | solver's worst point | logical effort |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| combinational | 480 | -1.62 | 0.22 | stored_0p3_clock_0p4_data_0p2, sg13g2_inv_1 A-Y combinational fall delay at 1.9 ns, 0.004 pF, direct 147.43 ps | -0.42 | 0.21 | stored_0p3_clock_0p4_data_0p2, sg13g2_dlhrq_1 D-Q combinational fall transition at 0.5 ns, 0.004 pF, direct 28.26 ps | not built yet |
| clock to output | 576 | 0.26 | 0.13 | stored_0p3_clock_0p4_data_0p8, sg13g2_dfrbp_2 CLK-Q rising_edge rise transition at 0.5 ns, 0.004 pF, direct 29.09 ps | -0.46 | 0.23 | stored_0p75_clock_0p4_data_0p8, sg13g2_dfrbp_2 CLK-Q rising_edge fall transition at 0.5 ns, 0.004 pF, direct 24.86 ps | not built yet |
| clear | 192 | -0.21 | 0.11 | stored_0p3_clock_0p6_data_0p2, sg13g2_dfrbp_2 RESET_B-Q clear fall transition at 0.5 ns, 0.004 pF, direct 24.66 ps | -0.48 | 0.24 | stored_0p75_clock_0p6_data_0p8, sg13g2_dfrbp_2 RESET_B-Q clear fall transition at 1.9 ns, 0.004 pF, direct 24.79 ps | not built yet |
| preset | 96 | -3.10 | 0.10 | stored_0p3_clock_0p4_data_0p8, sg13g2_dfrbp_2 RESET_B-Q_N preset rise transition at 1.9 ns, 0.27 pF, direct 618.58 ps | -0.28 | 0.14 | stored_0p3_clock_0p6_data_0p2, sg13g2_dfrbp_2 RESET_B-Q_N preset rise transition at 0.5 ns, 0.004 pF, direct 35.46 ps | not built yet |
| setup | 192 | -2.40 | 0.48 | stored_0p75_clock_0p6_data_0p2, sg13g2_dfrbp_2 CLK-D setup_rising fall constraint at 1.9/0.5 ns, direct 456.91 ps | 0.56 | 0.11 | stored_0p3_clock_0p4_data_0p8, sg13g2_dlhrq_1 GATE-D setup_falling rise constraint at 0.5/1.9 ns, direct 191.24 ps | not built yet |
| hold | 192 | -1.68 | 0.34 | stored_0p75_clock_0p4_data_0p2, sg13g2_dlhrq_1 GATE-RESET_B removal_falling rise constraint at 1.9/1.9 ns, direct 180.21 ps | -0.47 | 0.09 | stored_0p3_clock_0p4_data_0p2, sg13g2_dfrbp_2 CLK-D hold_rising fall constraint at 0.5/1.9 ns, direct -32.53 ps | not built yet |

## Worst per arc

| arc | points | model error (ps) | model of bound | model's worst point | solver error (ps) | solver of bound | solver's worst point | logical effort |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 A-Y combinational | 192 | -1.62 | 0.22 | stored_0p3_clock_0p4_data_0p2, fall delay at 1.9 ns, 0.004 pF, direct 147.43 ps | -0.28 | 0.06 | stored_0p3_clock_0p4_data_0p2, fall delay at 0.5 ns, 0.004 pF, direct 99.97 ps | not built yet |
| sg13g2_dlhrq_1 D-Q combinational | 192 | -2.29 | 0.11 | stored_0p3_clock_0p4_data_0p2, fall delay at 1.9 ns, 0.004 pF, direct 407.97 ps | -0.42 | 0.21 | stored_0p3_clock_0p4_data_0p2, fall transition at 0.5 ns, 0.004 pF, direct 28.26 ps | not built yet |
| sg13g2_dlhrq_1 GATE-Q rising_edge | 192 | -2.07 | 0.12 | stored_0p3_clock_0p4_data_0p2, fall delay at 1.9 ns, 0.004 pF, direct 342.63 ps | -0.44 | 0.22 | stored_0p3_clock_0p6_data_0p2, fall transition at 1.9 ns, 0.004 pF, direct 28.71 ps | not built yet |
| sg13g2_dlhrq_1 RESET_B-Q clear | 96 | -1.11 | 0.07 | stored_0p75_clock_0p6_data_0p8, fall delay at 1.9 ns, 0.004 pF, direct 324.65 ps | -0.30 | 0.13 | stored_0p75_clock_0p6_data_0p8, fall transition at 0.5 ns, 0.004 pF, direct 44.74 ps | not built yet |
| sg13g2_dlhrq_1 RESET_B-Q combinational_rise | 96 | -6.68 | 0.11 | stored_0p75_clock_0p6_data_0p8, rise transition at 1.9 ns, 0.27 pF, direct 1229.99 ps | -0.24 | 0.10 | stored_0p3_clock_0p6_data_0p2, rise transition at 0.5 ns, 0.004 pF, direct 46.35 ps | not built yet |
| sg13g2_dlhrq_1 GATE-D setup_falling | 64 | -2.03 | 0.41 | stored_0p3_clock_0p6_data_0p2, rise constraint at 1.9/1.9 ns, direct 229.12 ps | 0.56 | 0.11 | stored_0p3_clock_0p4_data_0p8, rise constraint at 0.5/1.9 ns, direct 191.24 ps | not built yet |
| sg13g2_dlhrq_1 GATE-D hold_falling | 64 | 1.53 | 0.31 | stored_0p75_clock_0p6_data_0p2, rise constraint at 1.9/0.5 ns, direct -226.19 ps | 0.37 | 0.07 | stored_0p75_clock_0p6_data_0p8, fall constraint at 1.9/0.5 ns, direct -129.38 ps | not built yet |
| sg13g2_dlhrq_1 GATE-RESET_B recovery_falling | 32 | 1.35 | 0.27 | stored_0p75_clock_0p4_data_0p8, rise constraint at 1.9/1.9 ns, direct -151.31 ps | -0.28 | 0.06 | stored_0p3_clock_0p6_data_0p2, rise constraint at 1.9/0.5 ns, direct 4.68 ps | not built yet |
| sg13g2_dlhrq_1 GATE-RESET_B removal_falling | 32 | -1.68 | 0.34 | stored_0p75_clock_0p4_data_0p2, rise constraint at 1.9/1.9 ns, direct 180.21 ps | 0.28 | 0.06 | stored_0p3_clock_0p6_data_0p8, rise constraint at 1.9/0.5 ns, direct 15.32 ps | not built yet |
| sg13g2_dfrbp_2 CLK-Q rising_edge | 192 | 0.26 | 0.13 | stored_0p3_clock_0p4_data_0p8, rise transition at 0.5 ns, 0.004 pF, direct 29.09 ps | -0.46 | 0.23 | stored_0p75_clock_0p4_data_0p8, fall transition at 0.5 ns, 0.004 pF, direct 24.86 ps | not built yet |
| sg13g2_dfrbp_2 CLK-Q_N rising_edge | 192 | -0.32 | 0.13 | stored_0p3_clock_0p4_data_0p8, fall transition at 1.9 ns, 0.004 pF, direct 49.33 ps | -0.27 | 0.13 | stored_0p3_clock_0p6_data_0p2, rise transition at 0.5 ns, 0.004 pF, direct 35.05 ps | not built yet |
| sg13g2_dfrbp_2 RESET_B-Q clear | 96 | -0.21 | 0.11 | stored_0p3_clock_0p6_data_0p2, fall transition at 0.5 ns, 0.004 pF, direct 24.66 ps | -0.48 | 0.24 | stored_0p75_clock_0p6_data_0p8, fall transition at 1.9 ns, 0.004 pF, direct 24.79 ps | not built yet |
| sg13g2_dfrbp_2 RESET_B-Q_N preset | 96 | -3.10 | 0.10 | stored_0p3_clock_0p4_data_0p8, rise transition at 1.9 ns, 0.27 pF, direct 618.58 ps | -0.28 | 0.14 | stored_0p3_clock_0p6_data_0p2, rise transition at 0.5 ns, 0.004 pF, direct 35.46 ps | not built yet |
| sg13g2_dfrbp_2 CLK-D setup_rising | 64 | -2.40 | 0.48 | stored_0p75_clock_0p6_data_0p2, fall constraint at 1.9/0.5 ns, direct 456.91 ps | 0.47 | 0.09 | stored_0p75_clock_0p4_data_0p2, fall constraint at 0.5/1.9 ns, direct 101.53 ps | not built yet |
| sg13g2_dfrbp_2 CLK-D hold_rising | 64 | 1.43 | 0.29 | stored_0p3_clock_0p4_data_0p2, fall constraint at 1.9/0.5 ns, direct -317.21 ps | -0.47 | 0.09 | stored_0p3_clock_0p4_data_0p2, fall constraint at 0.5/1.9 ns, direct -32.53 ps | not built yet |
| sg13g2_dfrbp_2 CLK-RESET_B recovery_rising | 32 | -0.69 | 0.14 | stored_0p3_clock_0p6_data_0p8, rise constraint at 1.9/0.5 ns, direct 427.80 ps | -0.09 | 0.02 | stored_0p3_clock_0p4_data_0p8, rise constraint at 0.5/0.5 ns, direct 207.79 ps | not built yet |
| sg13g2_dfrbp_2 CLK-RESET_B removal_rising | 32 | 0.68 | 0.14 | stored_0p3_clock_0p6_data_0p2, rise constraint at 1.9/0.5 ns, direct -395.50 ps | -0.09 | 0.02 | stored_0p3_clock_0p6_data_0p8, rise constraint at 1.9/0.5 ns, direct -396.61 ps | not built yet |

## Worst per held-out state

| held-out state | points | model error (ps) | model of bound | model's worst point | solver error (ps) | solver of bound | solver's worst point | logical effort |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| stored_0p3_clock_0p4_data_0p2 | 216 | -2.34 | 0.47 | sg13g2_dfrbp_2 CLK-D setup_rising fall constraint at 1.9/0.5 ns, direct 459.11 ps | -0.42 | 0.21 | sg13g2_dlhrq_1 D-Q combinational fall transition at 0.5 ns, 0.004 pF, direct 28.26 ps | not built yet |
| stored_0p3_clock_0p4_data_0p8 | 216 | -1.77 | 0.35 | sg13g2_dfrbp_2 CLK-D setup_rising fall constraint at 1.9/0.5 ns, direct 439.41 ps | -0.44 | 0.22 | sg13g2_dlhrq_1 GATE-Q rising_edge fall transition at 1.9 ns, 0.004 pF, direct 28.63 ps | not built yet |
| stored_0p3_clock_0p6_data_0p2 | 216 | -2.38 | 0.48 | sg13g2_dfrbp_2 CLK-D setup_rising fall constraint at 1.9/0.5 ns, direct 457.71 ps | -0.45 | 0.22 | sg13g2_dfrbp_2 CLK-Q rising_edge rise transition at 1.9 ns, 0.004 pF, direct 29.70 ps | not built yet |
| stored_0p3_clock_0p6_data_0p8 | 216 | -1.73 | 0.35 | sg13g2_dfrbp_2 CLK-D setup_rising fall constraint at 1.9/0.5 ns, direct 438.31 ps | -0.44 | 0.22 | sg13g2_dfrbp_2 CLK-Q rising_edge rise transition at 1.9 ns, 0.004 pF, direct 29.72 ps | not built yet |
| stored_0p75_clock_0p4_data_0p2 | 216 | -2.40 | 0.48 | sg13g2_dfrbp_2 CLK-D setup_rising fall constraint at 1.9/0.5 ns, direct 458.61 ps | -0.46 | 0.23 | sg13g2_dfrbp_2 CLK-Q rising_edge fall transition at 0.5 ns, 0.004 pF, direct 24.86 ps | not built yet |
| stored_0p75_clock_0p4_data_0p8 | 216 | -1.72 | 0.34 | sg13g2_dfrbp_2 CLK-D setup_rising fall constraint at 1.9/0.5 ns, direct 438.71 ps | -0.47 | 0.24 | sg13g2_dfrbp_2 RESET_B-Q clear fall transition at 1.9 ns, 0.004 pF, direct 24.78 ps | not built yet |
| stored_0p75_clock_0p6_data_0p2 | 216 | -2.40 | 0.48 | sg13g2_dfrbp_2 CLK-D setup_rising fall constraint at 1.9/0.5 ns, direct 456.91 ps | -0.45 | 0.23 | sg13g2_dfrbp_2 CLK-Q rising_edge fall transition at 1.9 ns, 0.004 pF, direct 24.84 ps | not built yet |
| stored_0p75_clock_0p6_data_0p8 | 216 | -1.75 | 0.35 | sg13g2_dfrbp_2 CLK-D setup_rising fall constraint at 1.9/0.5 ns, direct 437.41 ps | -0.48 | 0.24 | sg13g2_dfrbp_2 RESET_B-Q clear fall transition at 1.9 ns, 0.004 pF, direct 24.79 ps | not built yet |

