# Liberty check

Every Liberty entry of the logic cells against an independent simulation: written by
`python -m ucellaudit.signoff.liberty_check`, decks from ucellaudit/signoff/benches/liberty_check_*.sp
(ngspice gmin 1e-15 S), measured with numpy; no deck or measuring code is shared with the
characterizer.
One point off the table grid per cell; timing and power at every sensitizing state, the
largest over the states.  Tolerance, whichever is larger:
delay 5 % or 0.002, transition 5 % or 0.002, capacitance 5 %, energy 10 % or 0.0002, leakage 10 % (ns, pF, pJ, nW).
Columns: the largest (Liberty - simulated) / simulated of each entry type; ngspice s: wall
time of the cell's two runs.

| cell | corner | figures | failed | delay | transition | capacitance | energy | leakage | ngspice s |
|---|---|---|---|---|---|---|---|---|---|
| uca12t_inv_1 | tt_025C_1v80 | 12 | 1 | -3.5 % | -2.4 % | +0.0 % | -2.2 % | +1555.2 % | 9.8 |
| uca12t_inv_1 | ss_100C_1v60 | 12 | 1 | -2.9 % | +2.5 % | -0.0 % | -1.1 % | +38.9 % | 9.6 |
| uca12t_buf_2 | tt_025C_1v80 | 12 | 0 | -1.5 % | +1.0 % | -0.0 % | +0.4 % | +3.2 % | 9.7 |
| uca12t_buf_2 | ss_100C_1v60 | 12 | 0 | -1.3 % | +0.9 % | -0.0 % | +0.3 % | +0.3 % | 9.2 |
| uca12t_fa16_1 | tt_025C_1v80 | 66 | 2 | +2.5 % | +4.2 % | +0.0 % | -0.2 % | +31.2 % | 36.8 |
| uca12t_fa16_1 | ss_100C_1v60 | 66 | 0 | +3.4 % | +4.2 % | -0.0 % | +1.1 % | +2.6 % | 37.6 |
| uca12t_fa_1 | tt_025C_1v80 | 66 | 0 | -2.2 % | +0.6 % | -2.5 % | +5.9 % | +5.6 % | 27.6 |
| uca12t_fa_1 | ss_100C_1v60 | 66 | 0 | -2.5 % | -0.7 % | -2.2 % | +5.8 % | +0.6 % | 28.1 |

tt_025C_1v80: 84 s of ngspice in all.
ss_100C_1v60: 84 s of ngspice in all.

## Input driver claim: uca12t_fa16_1, tt_025C_1v80

Delay (the largest over the states), each pin driven by the driver fed by a 0.3 ns
ramp, every output at 0.00775 pF, against the Liberty at the measured pin
transition: within 10 % for uca12t_buf_2; uca12t_inv_1 is only
reported, its Liberty value extrapolated linearly past index_1 where its pin transition lies
beyond (as OpenSTA does).

| arc | uca12t_buf_2 pin transition ns | difference | uca12t_inv_1 pin transition ns | difference |
|---|---|---|---|---|
| COUT from A positive_unate cell_rise | 0.0418 | +0.2 % | 0.1139 | -15.1 % |
| COUT from A positive_unate cell_fall | 0.0317 | -0.2 % | 0.0686 | -3.1 % |
| COUT from B positive_unate cell_rise | 0.0374 | -0.0 % | 0.1057 | -0.5 % |
| COUT from B positive_unate cell_fall | 0.0318 | -0.1 % | 0.0696 | -0.2 % |
| COUT from CIN positive_unate cell_rise | 0.0505 | +2.5 % | 0.1253 | -31.7 % |
| COUT from CIN positive_unate cell_fall | 0.0376 | +0.8 % | 0.0924 | -4.2 % |
| SUM from A positive_unate cell_rise | 0.0518 | +0.1 % | 0.1273 | -2.2 % |
| SUM from A positive_unate cell_fall | 0.0316 | +0.0 % | 0.0687 | -0.1 % |
| SUM from A negative_unate cell_rise | 0.0415 | +0.0 % | 0.1015 | -1.3 % |
| SUM from A negative_unate cell_fall | 0.0519 | -0.0 % | 0.1274 | -7.2 % |
| SUM from B positive_unate cell_rise | 0.0373 | -0.0 % | 0.1055 | -0.2 % |
| SUM from B positive_unate cell_fall | 0.0318 | -0.0 % | 0.0694 | -0.1 % |
| SUM from B negative_unate cell_rise | 0.0355 | -0.0 % | 0.0979 | -1.5 % |
| SUM from B negative_unate cell_fall | 0.0374 | -0.1 % | 0.1057 | -0.8 % |
| SUM from CIN positive_unate cell_rise | 0.0475 | +1.6 % | 0.1210 | -22.9 % |
| SUM from CIN positive_unate cell_fall | 0.0370 | +0.4 % | 0.0923 | -2.6 % |
| SUM from CIN negative_unate cell_rise | 0.0376 | +0.0 % | 0.0924 | -2.7 % |
| SUM from CIN negative_unate cell_fall | 0.0505 | +0.3 % | 0.1253 | -9.6 % |

## Input driver claim: uca12t_fa16_1, ss_100C_1v60

Delay (the largest over the states), each pin driven by the driver fed by a 0.3 ns
ramp, every output at 0.00775 pF, against the Liberty at the measured pin
transition: within 10 % for uca12t_buf_2; uca12t_inv_1 is only
reported, its Liberty value extrapolated linearly past index_1 where its pin transition lies
beyond (as OpenSTA does).

| arc | uca12t_buf_2 pin transition ns | difference | uca12t_inv_1 pin transition ns | difference |
|---|---|---|---|---|
| COUT from A positive_unate cell_rise | 0.0521 | +0.1 % | 0.1201 | -13.4 % |
| COUT from A positive_unate cell_fall | 0.0399 | -0.2 % | 0.0795 | -3.8 % |
| COUT from B positive_unate cell_rise | 0.0512 | +3.4 % | 0.1146 | +1.5 % |
| COUT from B positive_unate cell_fall | 0.0398 | -0.1 % | 0.0798 | -0.4 % |
| COUT from CIN positive_unate cell_rise | 0.0618 | +1.0 % | 0.1346 | -17.5 % |
| COUT from CIN positive_unate cell_fall | 0.0465 | +0.8 % | 0.0982 | -5.3 % |
| SUM from A positive_unate cell_rise | 0.0643 | +0.0 % | 0.1389 | -2.4 % |
| SUM from A positive_unate cell_fall | 0.0399 | +0.0 % | 0.0795 | -0.3 % |
| SUM from A negative_unate cell_rise | 0.0515 | +0.1 % | 0.1070 | -1.9 % |
| SUM from A negative_unate cell_fall | 0.0645 | +0.1 % | 0.1390 | -6.3 % |
| SUM from B positive_unate cell_rise | 0.0464 | -0.0 % | 0.1144 | -0.4 % |
| SUM from B positive_unate cell_fall | 0.0397 | -0.0 % | 0.0796 | -0.3 % |
| SUM from B negative_unate cell_rise | 0.0422 | +0.1 % | 0.0913 | -2.4 % |
| SUM from B negative_unate cell_fall | 0.0464 | +0.1 % | 0.1146 | -0.9 % |
| SUM from CIN positive_unate cell_rise | 0.0580 | +0.8 % | 0.1298 | -13.4 % |
| SUM from CIN positive_unate cell_fall | 0.0454 | +0.6 % | 0.0963 | -5.1 % |
| SUM from CIN negative_unate cell_rise | 0.0465 | +0.1 % | 0.0982 | -3.3 % |
| SUM from CIN negative_unate cell_fall | 0.0618 | +0.2 % | 0.1346 | -7.7 % |

## Failed figures

- uca12t_inv_1 tt_025C_1v80: leakage_power when !A: simulated 0.00020813, Liberty 0.003445
- uca12t_inv_1 ss_100C_1v60: leakage_power when !A: simulated 0.0065804, Liberty 0.009138
- uca12t_fa16_1 tt_025C_1v80: leakage_power when !A&!B&!CIN: simulated 0.041532, Liberty 0.054479
- uca12t_fa16_1 tt_025C_1v80: leakage_power when !A&!B&CIN: simulated 0.041478, Liberty 0.054425
