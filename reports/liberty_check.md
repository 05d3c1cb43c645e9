# Liberty check

Every Liberty entry of the logic cells against an independent simulation: written by
`python -m ucellaudit.signoff.liberty_check`, decks from ucellaudit/signoff/benches/liberty_check_*.sp
(ngspice gmin 1e-15 S), measured with numpy; no deck or measuring code is shared with the
characterizer.
One point off the table grid per cell (a driven cell's pins: its driver alone, and with
10 fF more on the pin net); timing and power at every sensitizing state, the
largest over the states.  Tolerance, whichever is larger:
delay 5 % or 0.002, transition 5 % or 0.002, capacitance 5 %, energy 10 % or 0.0002, leakage 10 % (ns, pF, pJ, nW).
Columns: the largest (Liberty - simulated) / simulated of each entry type; ngspice s: wall
time of the cell's two runs.

| cell | corner | figures | failed | delay | transition | capacitance | energy | leakage | ngspice s |
|---|---|---|---|---|---|---|---|---|---|
| uca12t_inv_1 | tt_025C_1v80 | 12 | 0 | -3.5 % | -2.4 % | +0.0 % | -2.2 % | -0.1 % | 8.1 |
| uca12t_inv_1 | ss_100C_1v60 | 12 | 0 | -2.9 % | +2.5 % | -0.0 % | -1.1 % | -0.0 % | 8.6 |
| uca12t_buf_2 | tt_025C_1v80 | 12 | 0 | -1.5 % | +1.0 % | -0.0 % | +0.4 % | -0.0 % | 7.5 |
| uca12t_buf_2 | ss_100C_1v60 | 12 | 0 | -1.3 % | +0.9 % | -0.0 % | +0.3 % | -0.0 % | 7.6 |
| uca12t_fa16_1 | tt_025C_1v80 | 66 | 0 | +2.6 % | +1.3 % | -1.0 % | +0.7 % | -0.0 % | 101.5 |
| uca12t_fa16_1 | ss_100C_1v60 | 66 | 0 | +1.3 % | +1.2 % | -1.0 % | +1.3 % | +0.0 % | 98.6 |
| uca12t_fa_1 | tt_025C_1v80 | 66 | 0 | -2.2 % | +0.6 % | -2.6 % | +5.9 % | -0.0 % | 24.1 |
| uca12t_fa_1 | ss_100C_1v60 | 66 | 0 | -2.5 % | -0.7 % | -2.2 % | +5.8 % | -0.0 % | 23.4 |

tt_025C_1v80: 141 s of ngspice in all.
ss_100C_1v60: 138 s of ngspice in all.

## Input driver claim: uca12t_fa16_1, tt_025C_1v80

Delay (the largest over the states), each pin driven by the driver fed by a 0.3 ns
ramp, every output at 0.00232 pF, against the Liberty at the measured pin
transition: within 10 % for uca12t_buf_2; uca12t_inv_1 is only
reported, its Liberty value extrapolated linearly past index_1 where its pin transition lies
beyond (as OpenSTA does).

| arc | uca12t_buf_2 pin transition ns | difference | uca12t_inv_1 pin transition ns | difference |
|---|---|---|---|---|
| COUT from A positive_unate cell_rise | 0.0418 | +1.4 % | 0.1138 | -4.3 % |
| COUT from A positive_unate cell_fall | 0.0316 | +0.3 % | 0.0686 | -0.9 % |
| COUT from B positive_unate cell_rise | 0.0416 | +0.9 % | 0.1108 | +3.5 % |
| COUT from B positive_unate cell_fall | 0.0318 | +0.4 % | 0.0695 | +1.5 % |
| COUT from CIN positive_unate cell_rise | 0.0433 | +5.7 % | 0.1144 | +9.3 % |
| COUT from CIN positive_unate cell_fall | 0.0358 | +3.8 % | 0.0831 | +6.7 % |
| SUM from A positive_unate cell_rise | 0.0444 | +0.6 % | 0.1192 | +2.0 % |
| SUM from A positive_unate cell_fall | 0.0316 | +0.6 % | 0.0687 | +2.3 % |
| SUM from A negative_unate cell_rise | 0.0316 | +0.4 % | 0.0686 | +1.5 % |
| SUM from A negative_unate cell_fall | 0.0445 | +1.5 % | 0.1195 | +5.0 % |
| SUM from B positive_unate cell_rise | 0.0373 | +0.5 % | 0.1055 | +1.3 % |
| SUM from B positive_unate cell_fall | 0.0318 | +0.5 % | 0.0694 | +1.9 % |
| SUM from B negative_unate cell_rise | 0.0318 | +0.3 % | 0.0695 | +1.4 % |
| SUM from B negative_unate cell_fall | 0.0374 | +1.4 % | 0.1057 | +4.1 % |
| SUM from CIN positive_unate cell_rise | 0.0398 | +6.4 % | 0.1063 | +11.1 % |
| SUM from CIN positive_unate cell_fall | 0.0344 | +3.5 % | 0.0801 | +5.8 % |
| SUM from CIN negative_unate cell_rise | 0.0358 | +0.9 % | 0.0831 | +1.5 % |
| SUM from CIN negative_unate cell_fall | 0.0433 | +2.9 % | 0.1144 | +8.9 % |

## Input driver claim: uca12t_fa16_1, ss_100C_1v60

Delay (the largest over the states), each pin driven by the driver fed by a 0.3 ns
ramp, every output at 0.00232 pF, against the Liberty at the measured pin
transition: within 10 % for uca12t_buf_2; uca12t_inv_1 is only
reported, its Liberty value extrapolated linearly past index_1 where its pin transition lies
beyond (as OpenSTA does).

| arc | uca12t_buf_2 pin transition ns | difference | uca12t_inv_1 pin transition ns | difference |
|---|---|---|---|---|
| COUT from A positive_unate cell_rise | 0.0521 | +0.7 % | 0.1201 | -5.6 % |
| COUT from A positive_unate cell_fall | 0.0399 | +0.2 % | 0.0795 | -1.5 % |
| COUT from B positive_unate cell_rise | 0.0512 | +0.4 % | 0.1166 | +3.2 % |
| COUT from B positive_unate cell_fall | 0.0398 | +0.2 % | 0.0797 | +1.2 % |
| COUT from CIN positive_unate cell_rise | 0.0539 | +3.0 % | 0.1239 | +12.3 % |
| COUT from CIN positive_unate cell_fall | 0.0444 | +3.7 % | 0.0904 | +7.9 % |
| SUM from A positive_unate cell_rise | 0.0555 | +0.4 % | 0.1287 | +1.4 % |
| SUM from A positive_unate cell_fall | 0.0399 | +0.3 % | 0.0795 | +1.7 % |
| SUM from A negative_unate cell_rise | 0.0399 | +0.2 % | 0.0795 | +1.1 % |
| SUM from A negative_unate cell_fall | 0.0556 | +0.8 % | 0.1289 | +2.7 % |
| SUM from B positive_unate cell_rise | 0.0464 | +0.4 % | 0.1145 | +1.6 % |
| SUM from B positive_unate cell_fall | 0.0397 | +0.3 % | 0.0796 | +1.5 % |
| SUM from B negative_unate cell_rise | 0.0398 | +0.2 % | 0.0797 | +1.1 % |
| SUM from B negative_unate cell_fall | 0.0464 | +1.0 % | 0.1146 | +3.6 % |
| SUM from CIN positive_unate cell_rise | 0.0497 | +3.4 % | 0.1166 | +13.3 % |
| SUM from CIN positive_unate cell_fall | 0.0425 | +3.5 % | 0.0866 | +7.4 % |
| SUM from CIN negative_unate cell_rise | 0.0444 | +0.8 % | 0.0904 | +0.9 % |
| SUM from CIN negative_unate cell_fall | 0.0539 | +1.4 % | 0.1239 | +7.4 % |

## Failed figures

None.
