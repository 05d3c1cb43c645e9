# Liberty check

Every Liberty entry of the logic cells against an independent simulation: written by
`python -m ucellaudit.signoff.liberty_check`, decks from ucellaudit/signoff/benches/liberty_check_*.sp
(ngspice gmin 1e-15 S), measured with numpy; no deck or measuring code is shared with the
characterizer.
One point off the table grid per cell (a driven cell's pins: its driver alone, and with
10 fF more on the pin net); timing and power at every sensitizing state, the
largest over the states.  Tolerance, whichever is larger:
delay 5 % or 0.002, transition 5 % or 0.002, capacitance 5 %, energy 10 % or 0.0002, leakage 10 % or 1e-06 (ns, pF, pJ, nW).
Columns: the largest (Liberty - simulated) / simulated of each entry type; ngspice s: wall
time of the cell's two runs.

| cell | corner | figures | failed | delay | transition | capacitance | energy | leakage | ngspice s |
|---|---|---|---|---|---|---|---|---|---|
| uca12t_inv_1 | tt_025C_1v80 | 12 | 0 | -3.5 % | -2.4 % | -0.0 % | -2.2 % | -0.1 % | 15.1 |
| uca12t_inv_1 | ss_100C_1v60 | 12 | 0 | -2.9 % | +2.5 % | +0.0 % | -1.1 % | -0.0 % | 14.6 |
| uca12t_buf_2 | tt_025C_1v80 | 12 | 0 | -1.5 % | +1.0 % | -0.0 % | +0.4 % | -0.0 % | 15.7 |
| uca12t_buf_2 | ss_100C_1v60 | 12 | 0 | -1.3 % | +0.9 % | -0.0 % | +0.3 % | -0.0 % | 15.8 |
| uca12t_fa16_1 | tt_025C_1v80 | 66 | 0 | +2.6 % | +1.4 % | -1.1 % | +0.6 % | -0.0 % | 215.3 |
| uca12t_fa16_1 | ss_100C_1v60 | 66 | 0 | +1.3 % | +1.2 % | -1.1 % | +1.4 % | -0.0 % | 210.8 |
| uca12t_fa_1 | tt_025C_1v80 | 66 | 0 | -2.2 % | +0.6 % | -2.6 % | +5.9 % | -0.0 % | 57.5 |
| uca12t_fa_1 | ss_100C_1v60 | 66 | 0 | -2.5 % | -0.7 % | -2.2 % | +5.8 % | -0.0 % | 50.3 |

tt_025C_1v80: 304 s of ngspice in all.
ss_100C_1v60: 291 s of ngspice in all.

## Input driver claim: uca12t_fa16_1, tt_025C_1v80

Delay (the largest over the states), each pin driven by the driver fed by a 0.3 ns
ramp, every output at 0.00232 pF, against the Liberty at the measured pin
transition: within 10 % for uca12t_buf_2; uca12t_inv_1 is only
reported, its Liberty value extrapolated linearly past index_1 where its pin transition lies
beyond (as OpenSTA does).

| arc | uca12t_buf_2 pin transition ns | difference | uca12t_inv_1 pin transition ns | difference |
|---|---|---|---|---|
| COUT from A positive_unate cell_rise | 0.0416 | +1.5 % | 0.1135 | -4.4 % |
| COUT from A positive_unate cell_fall | 0.0317 | +0.3 % | 0.0687 | -0.9 % |
| COUT from B positive_unate cell_rise | 0.0412 | +0.9 % | 0.1098 | +3.4 % |
| COUT from B positive_unate cell_fall | 0.0316 | +0.4 % | 0.0688 | +1.5 % |
| COUT from CIN positive_unate cell_rise | 0.0431 | +5.8 % | 0.1140 | +9.3 % |
| COUT from CIN positive_unate cell_fall | 0.0357 | +3.8 % | 0.0828 | +6.6 % |
| SUM from A positive_unate cell_rise | 0.0446 | +0.6 % | 0.1202 | +2.0 % |
| SUM from A positive_unate cell_fall | 0.0316 | +0.6 % | 0.0687 | +2.2 % |
| SUM from A negative_unate cell_rise | 0.0317 | +0.4 % | 0.0687 | +1.5 % |
| SUM from A negative_unate cell_fall | 0.0447 | +1.5 % | 0.1206 | +4.8 % |
| SUM from B positive_unate cell_rise | 0.0370 | +0.5 % | 0.1039 | +1.3 % |
| SUM from B positive_unate cell_fall | 0.0315 | +0.5 % | 0.0688 | +1.9 % |
| SUM from B negative_unate cell_rise | 0.0316 | +0.3 % | 0.0688 | +1.3 % |
| SUM from B negative_unate cell_fall | 0.0370 | +1.3 % | 0.1042 | +4.2 % |
| SUM from CIN positive_unate cell_rise | 0.0396 | +6.6 % | 0.1058 | +11.8 % |
| SUM from CIN positive_unate cell_fall | 0.0343 | +3.5 % | 0.0800 | +5.7 % |
| SUM from CIN negative_unate cell_rise | 0.0357 | +0.9 % | 0.0828 | +1.5 % |
| SUM from CIN negative_unate cell_fall | 0.0431 | +2.8 % | 0.1140 | +8.8 % |

## Input driver claim: uca12t_fa16_1, ss_100C_1v60

Delay (the largest over the states), each pin driven by the driver fed by a 0.3 ns
ramp, every output at 0.00232 pF, against the Liberty at the measured pin
transition: within 10 % for uca12t_buf_2; uca12t_inv_1 is only
reported, its Liberty value extrapolated linearly past index_1 where its pin transition lies
beyond (as OpenSTA does).

| arc | uca12t_buf_2 pin transition ns | difference | uca12t_inv_1 pin transition ns | difference |
|---|---|---|---|---|
| COUT from A positive_unate cell_rise | 0.0518 | +0.7 % | 0.1197 | -5.6 % |
| COUT from A positive_unate cell_fall | 0.0399 | +0.2 % | 0.0796 | -1.5 % |
| COUT from B positive_unate cell_rise | 0.0508 | +0.4 % | 0.1158 | +3.2 % |
| COUT from B positive_unate cell_fall | 0.0394 | +0.2 % | 0.0790 | +1.2 % |
| COUT from CIN positive_unate cell_rise | 0.0535 | +3.1 % | 0.1234 | +12.3 % |
| COUT from CIN positive_unate cell_fall | 0.0442 | +3.7 % | 0.0900 | +7.9 % |
| SUM from A positive_unate cell_rise | 0.0558 | +0.4 % | 0.1294 | +1.4 % |
| SUM from A positive_unate cell_fall | 0.0399 | +0.3 % | 0.0795 | +1.7 % |
| SUM from A negative_unate cell_rise | 0.0399 | +0.2 % | 0.0796 | +1.1 % |
| SUM from A negative_unate cell_fall | 0.0559 | +0.8 % | 0.1297 | +2.6 % |
| SUM from B positive_unate cell_rise | 0.0459 | +0.4 % | 0.1132 | +1.6 % |
| SUM from B positive_unate cell_fall | 0.0394 | +0.3 % | 0.0788 | +1.5 % |
| SUM from B negative_unate cell_rise | 0.0394 | +0.2 % | 0.0790 | +1.0 % |
| SUM from B negative_unate cell_fall | 0.0459 | +0.9 % | 0.1133 | +3.6 % |
| SUM from CIN positive_unate cell_rise | 0.0495 | +3.4 % | 0.1160 | +13.5 % |
| SUM from CIN positive_unate cell_fall | 0.0423 | +3.6 % | 0.0864 | +7.3 % |
| SUM from CIN negative_unate cell_rise | 0.0442 | +0.8 % | 0.0900 | +0.8 % |
| SUM from CIN negative_unate cell_fall | 0.0535 | +1.4 % | 0.1234 | +7.3 % |

## Flip-flops and the tie cell

Decks from ucellaudit/signoff/benches/flop_check_*.sp (`ucellaudit.signoff.flop_check`); each
table at one point off its grid (the centre of the grid interval n // 2 .. n // 2 + 1 of each
index; clock-to-Q and Q's power at the logic cells' point).  Clock-to-Q and its transition: the
largest over the capture states; setup and hold: the smallest passing offset of the data pin's
50 % from CLK's (Q by 1.1 x the reference delay, within 10 % of its rail), the
largest over the side states, searched from the Liberty's value to a quarter of the gate's
tolerance; min_pulse_width: the same criterion per capture state, the largest; energies: CLK
edges that leave Q, data pin edges with CLK low, and a clock edge that switches Q (less C Vdd^2
when Q rises) against the CLK pin's rise_power plus Q's arc power; leakage: the supply current
per state of every input and Q, reached by clocking, after 100 us (Gear).
Tolerances as above; setup, hold and min pulse width as delays.

| cell | corner | figures | failed | clock-to-Q | transition | setup | hold | min pulse width | capacitance | energy | leakage | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uca12t_sdff_1 | tt_025C_1v80 | 73 | 0 | -0.7 % | +0.8 % | +0.6 % | +1.9 % | -1.8 % | +3.0 % | -3.0 % | +7.8 % | 363.9 |
| uca12t_sdff_1 | ss_100C_1v60 | 73 | 0 | -0.4 % | +0.7 % | +1.9 % | -3.0 % | -1.8 % | +2.9 % | -2.8 % | +0.7 % | 390.4 |
| uca12t_edff_1 | tt_025C_1v80 | 48 | 0 | -0.7 % | +0.8 % | +3.2 % | -4.2 % | -1.8 % | +4.3 % | -3.3 % | +8.6 % | 176.7 |
| uca12t_edff_1 | ss_100C_1v60 | 48 | 0 | -0.4 % | +0.8 % | +4.6 % | -4.2 % | -1.8 % | +4.1 % | -3.2 % | +0.4 % | 167.4 |
| uca12t_conb_1 | tt_025C_1v80 | 1 | 0 | - | - | - | - | - | - | - | -1.6e-09 nW (Liberty 0.0e+00) | 7.6 |
| uca12t_conb_1 | ss_100C_1v60 | 1 | 0 | - | - | - | - | - | - | - | 2.1e-09 nW (Liberty 0.0e+00) | 7.9 |

### Setup and hold margin tests

The data pin's edge a margin m (the gate's tolerance) on the passing side of the Liberty's
limit L must capture in every side state, and m on the failing side must not in one at least
(setup: L + m before CLK passes, L - m fails; hold: L + m after CLK passes, L - m fails).

| cell | corner | figure | Liberty ns | m ns | simulated ns | L + m passes | L - m fails |
|---|---|---|---|---|---|---|---|
| uca12t_sdff_1 | tt_025C_1v80 | D setup_rising rise_constraint | 0.24401 | 0.01220 | 0.24554 | yes | yes |
| uca12t_sdff_1 | tt_025C_1v80 | D setup_rising fall_constraint | 0.27796 | 0.01390 | 0.27969 | yes | yes |
| uca12t_sdff_1 | tt_025C_1v80 | D hold_rising rise_constraint | -0.20250 | 0.01013 | -0.20377 | yes | yes |
| uca12t_sdff_1 | tt_025C_1v80 | D hold_rising fall_constraint | -0.15933 | 0.00797 | -0.15834 | yes | yes |
| uca12t_sdff_1 | tt_025C_1v80 | SCD setup_rising rise_constraint | 0.24514 | 0.01226 | 0.24668 | yes | yes |
| uca12t_sdff_1 | tt_025C_1v80 | SCD setup_rising fall_constraint | 0.28051 | 0.01403 | 0.28227 | yes | yes |
| uca12t_sdff_1 | tt_025C_1v80 | SCD hold_rising rise_constraint | -0.20439 | 0.01022 | -0.20567 | yes | yes |
| uca12t_sdff_1 | tt_025C_1v80 | SCD hold_rising fall_constraint | -0.15942 | 0.00797 | -0.16041 | yes | yes |
| uca12t_sdff_1 | tt_025C_1v80 | SCE setup_rising rise_constraint | 0.22338 | 0.01117 | 0.22198 | yes | yes |
| uca12t_sdff_1 | tt_025C_1v80 | SCE setup_rising fall_constraint | 0.28788 | 0.01439 | 0.28609 | yes | yes |
| uca12t_sdff_1 | tt_025C_1v80 | SCE hold_rising rise_constraint | -0.09816 | 0.00491 | -0.09632 | yes | yes |
| uca12t_sdff_1 | tt_025C_1v80 | SCE hold_rising fall_constraint | -0.14344 | 0.00717 | -0.14255 | yes | yes |
| uca12t_sdff_1 | ss_100C_1v60 | D setup_rising rise_constraint | 0.37326 | 0.01866 | 0.37559 | yes | yes |
| uca12t_sdff_1 | ss_100C_1v60 | D setup_rising fall_constraint | 0.29129 | 0.01456 | 0.28947 | yes | yes |
| uca12t_sdff_1 | ss_100C_1v60 | D hold_rising rise_constraint | -0.29341 | 0.01467 | -0.29524 | yes | yes |
| uca12t_sdff_1 | ss_100C_1v60 | D hold_rising fall_constraint | -0.09397 | 0.00470 | -0.09691 | yes | yes |
| uca12t_sdff_1 | ss_100C_1v60 | SCD setup_rising rise_constraint | 0.37505 | 0.01875 | 0.37739 | yes | yes |
| uca12t_sdff_1 | ss_100C_1v60 | SCD setup_rising fall_constraint | 0.29345 | 0.01467 | 0.29529 | yes | yes |
| uca12t_sdff_1 | ss_100C_1v60 | SCD hold_rising rise_constraint | -0.29448 | 0.01472 | -0.29632 | yes | yes |
| uca12t_sdff_1 | ss_100C_1v60 | SCD hold_rising fall_constraint | -0.09443 | 0.00472 | -0.09738 | yes | yes |
| uca12t_sdff_1 | ss_100C_1v60 | SCE setup_rising rise_constraint | 0.35535 | 0.01777 | 0.34869 | yes | yes |
| uca12t_sdff_1 | ss_100C_1v60 | SCE setup_rising fall_constraint | 0.38423 | 0.01921 | 0.38663 | yes | yes |
| uca12t_sdff_1 | ss_100C_1v60 | SCE hold_rising rise_constraint | -0.14981 | 0.00749 | -0.14887 | yes | yes |
| uca12t_sdff_1 | ss_100C_1v60 | SCE hold_rising fall_constraint | -0.08319 | 0.00416 | -0.08475 | yes | yes |
| uca12t_edff_1 | tt_025C_1v80 | D setup_rising rise_constraint | 0.24771 | 0.01239 | 0.24926 | yes | yes |
| uca12t_edff_1 | tt_025C_1v80 | D setup_rising fall_constraint | 0.29651 | 0.01483 | 0.29836 | yes | yes |
| uca12t_edff_1 | tt_025C_1v80 | D hold_rising rise_constraint | -0.20827 | 0.01041 | -0.20957 | yes | yes |
| uca12t_edff_1 | tt_025C_1v80 | D hold_rising fall_constraint | -0.18309 | 0.00915 | -0.18423 | yes | yes |
| uca12t_edff_1 | tt_025C_1v80 | DE setup_rising rise_constraint | 0.23143 | 0.01157 | 0.22420 | yes | yes |
| uca12t_edff_1 | tt_025C_1v80 | DE setup_rising fall_constraint | 0.26998 | 0.01350 | 0.26829 | yes | yes |
| uca12t_edff_1 | tt_025C_1v80 | DE hold_rising rise_constraint | -0.18975 | 0.00949 | -0.19805 | yes | yes |
| uca12t_edff_1 | tt_025C_1v80 | DE hold_rising fall_constraint | -0.15372 | 0.00769 | -0.15276 | yes | yes |
| uca12t_edff_1 | ss_100C_1v60 | D setup_rising rise_constraint | 0.38136 | 0.01907 | 0.38375 | yes | yes |
| uca12t_edff_1 | ss_100C_1v60 | D setup_rising fall_constraint | 0.31643 | 0.01582 | 0.31445 | yes | yes |
| uca12t_edff_1 | ss_100C_1v60 | D hold_rising rise_constraint | -0.29769 | 0.01488 | -0.29955 | yes | yes |
| uca12t_edff_1 | ss_100C_1v60 | D hold_rising fall_constraint | -0.12426 | 0.00621 | -0.12814 | yes | yes |
| uca12t_edff_1 | ss_100C_1v60 | DE setup_rising rise_constraint | 0.36868 | 0.01843 | 0.35255 | yes | yes |
| uca12t_edff_1 | ss_100C_1v60 | DE setup_rising fall_constraint | 0.34289 | 0.01714 | 0.34504 | yes | yes |
| uca12t_edff_1 | ss_100C_1v60 | DE hold_rising rise_constraint | -0.30399 | 0.01520 | -0.31729 | yes | yes |
| uca12t_edff_1 | ss_100C_1v60 | DE hold_rising fall_constraint | -0.09637 | 0.00482 | -0.09698 | yes | yes |

## Failed figures

None.
