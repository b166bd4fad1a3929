# Review cases: hold state and setup sensitivity of sg13g2_dfrbp_2

These values come from two standalone ngspice decks, not from the project's characterisation, because the constraint characterisation is not built yet. Both decks run sg13g2_dfrbp_2 from the kit netlist at typ_1p20V_25C (mos_tt, 1.20 V, 25 C) with RESET_B held high and 1 fF on Q. CLK and D are straight ramps of 18.6 ps from 20% to 80% (31 ps full ramp). Offsets are taken between the 50% points of D and of the tested CLK rising edge. The clock period is 4 ns, so the hold window ends 2 ns after the edge. Every boundary was bisected to a bracket of 0.1 ps, and the offset given is the passing end.

## Hold and the stored state

D is 1 at the tested edge and falls at the hold offset (negative values are before the edge). Q=1 is stored before the edge in set-up (a) and Q=0 in set-up (b). A sweep from -100 ps to +100 ps in 5 ps steps placed the boundaries before bisection.

| point | hold offset (ps) | result |
| --- | --- | --- |
| (b) long offset, reference | +1000 | CLK-to-Q 221.25 ps, so the 10% limit is 243.38 ps |
| (a) plan's hold value | -99.84 | passes, Q stays above 1.198 V (at -99.92 Q falls to 0 V) |
| (b) at the plan's hold value | -99.84 | no capture, Q stays at 0 V |
| (b) first capture of 1 | -49.92 | CLK-to-Q 596.67 ps (no capture at -50.00) |
| (b) capture within the 10% limit, suggested fix | -23.05 | CLK-to-Q 243.31 ps (243.42 ps at -23.13) |

The case held. At the plan's hold value a flip-flop that stores 0 does not capture the 1 at all, and the hold that also meets the 10% delay limit with Q=0 stored is 76.8 ps later than the plan's value.

## Setup sensitivity to the Q pull-up

D rises at the setup offset before the tested edge, with Q=0 stored. The rising output is driven by XP16 (drain on Q, gate on net1). Its threshold is shifted by VBTI_XP16 in series with the gate, and a positive dvth weakens it. The setup T is the offset at which CLK-to-Q is 1.1 times its value at a 2 ns offset with the same dvth.

| point | setup offset (ps) | dvth (mV) | CLK-to-Q (ps) |
| --- | --- | --- | --- |
| reference | 2000 | 0 | 221.25 |
| reference | 2000 | +20 | 222.37 |
| reference | 2000 | -20 | 220.16 |
| reference | 2000 | +40 | 223.51 |
| fresh T | 117.11 | 0 | 243.36 (243.44 at 117.03) |
| T + 2 ps | 119.11 | 0 | 241.36 |
| T - 2 ps | 115.11 | 0 | 245.64 |
| T | 117.11 | +20 | 244.49 |
| T | 117.11 | -20 | 242.25 |
| aged T | 116.95 | +40 | 245.81 (245.89 at 116.88, limit 245.86) |

| quantity | value |
| --- | --- |
| dtau/dT at T | -1.072 ps/ps |
| dtau/dVth at T | 56.06 ps/V |
| dtau_ref/dVth at 2 ns | 55.45 ps/V |
| setup shift for 40 mV, plan's form -(dtau/dVth)/(dtau/dT) | +2.09 ps |
| setup shift for 40 mV, margin form -(dtau/dVth - 1.1 dtau_ref/dVth)/(dtau/dT) | -0.18 ps |
| setup shift for 40 mV, direct bisection | -0.16 ps |

The case held. The plan's form misses the direct shift by 2.25 ps because it keeps the limit at 243.38 ps, while the aged reference raises the limit by 2.48 ps. The margin form misses by 0.03 ps, which is inside the bisection bracket.

## Decks

The quoted values are printed by `tests/cases/review/dfrbp_2_hold_state.sp` and `tests/cases/review/dfrbp_2_setup_shift.sp`. Each deck is run as `PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b FILE` in a folder that holds a copy of the kit's `.spiceinit`. The decks contain only the final points. The sweep and the bisection steps were single-point runs of the same circuits.
