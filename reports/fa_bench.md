# Full-adder bench: uca12t hybrid and mirror beside the kit's fa_1

Written by `python -m ucellaudit.signoff.fa_bench` (the paper's bench, shared/references/hybrid_fa16_180nm.txt section 3).

- Extraction: C-only Magic (ext2spice cthresh 0) of uca12t_fa16_1, uca12t_fa_1 and uca12t_buf_2 from the build GDS, and of sky130_fd_sc_hd__fa_1 from the kit GDS (its pfets are pfet_01v8_hvt); not RC, since Magic 8.3.629's extresist counts coupling C on pin nets twice (upstream issue 550).
- Bench, per adder, all in one ngspice run per corner: an ideal ramp (0.1 ns 20-80 %) and three chained uca12t_buf_2 on every input, the last on its own supply; two chained uca12t_buf_2 loading every output; the 56 ordered input changes, 5 ns each; largest time step 20 ps.
- Delays: input 50 % to the output's last 50 % crossing, over the 24 single-input changes.  Worst delay (goal): from the last buffer's input, both outputs.  CIN -> COUT (goal): pin to pin.
- Glitch: largest distance from its rail of an output that should not change in a window.  Energy per operation: integral of V * I over the 56 changes / 56 (whole bench: the adder, its last input buffers, its other buffers and ideal ramps).  Leakage: supply current x supply in a .op per input state, mean of the 8 states.  Area: LEF SIZE (ours library/lef, fa_1 the kit LEF).
- Goals, hybrid / kit fa_1 at each corner: energy (adder + last buffers) <= 0.9, worst delay <= 0.65, CIN -> COUT rise and fall each <= 0.35.
- STA: OpenSTA on library/lib/uca12t__<corner>.lib and the kit's sky130_fd_sc_hd__<corner>.lib (fa_1) with benches/fa_bench.v; every input buffer stage and every adder arc and edge against the bench's worst of the same arc and edges (adders pin to pin); tolerance 20 %.

## tt_025C_1v80

| figure | hybrid | mirror | kit | hybrid/kit | goal |
|---|---|---|---|---|---|
| worst delay to COUT, from last buffer input (ps) | 426 | 354 | 540 | 0.79 |  |
| worst delay to COUT, pin to pin (ps) | 326 | 243 | 431 | 0.76 |  |
| average delay to COUT, from last buffer input (ps) | 241 | 295 | 370 | 0.65 |  |
| average delay to COUT, pin to pin (ps) | 146 | 193 | 271 | 0.54 |  |
| worst delay to SUM, from last buffer input (ps) | 464 | 458 | 692 | 0.67 |  |
| worst delay to SUM, pin to pin (ps) | 364 | 346 | 583 | 0.62 |  |
| average delay to SUM, from last buffer input (ps) | 272 | 347 | 461 | 0.59 |  |
| average delay to SUM, pin to pin (ps) | 177 | 244 | 362 | 0.49 |  |
| worst delay, from last buffer input (ps) | 464 | 458 | 692 | 0.67 | <= 0.65: MISSED |
| CIN -> COUT rise, pin to pin (ps) | 28 | 159 | 152 | 0.18 | <= 0.35: met |
| CIN -> COUT rise, from last buffer input (ps) | 117 | 250 | 239 | 0.49 |  |
| CIN -> COUT fall, pin to pin (ps) | 32 | 219 | 368 | 0.09 | <= 0.35: met |
| CIN -> COUT fall, from last buffer input (ps) | 135 | 325 | 470 | 0.29 |  |
| largest glitch, all 56 changes (V) | 1.51 | 1.34 | 1.77 |  |  |
| largest glitch, single-input changes (V) | 1.43 | 0.01 | 0.01 |  |  |
| energy/op, adder supply (fJ) | 14.9 | 24.0 | 24.2 | 0.62 |  |
| energy/op, adder + last input buffers (fJ) | 63.8 | 70.7 | 67.3 | 0.95 | <= 0.9: MISSED |
| energy/op, whole bench (fJ) | 175.8 | 174.6 | 174.4 | 1.01 |  |
| leakage (nW) | 0.216 | 0.518 | 0.037 | 5.84 |  |
| area (um^2) | 18.77 | 30.03 | 20.02 | 0.94 |  |

56 changes; every output within 10 % of its rail at the end of every window: yes.  ngspice 163 s (one thread).

- hybrid: largest single-input glitch 1.43 V on COUT, A 0->1 (B 0, CIN 0).
- STA against the bench, input buffers (our Liberty): 54 arc edges, largest difference +49.0 % (hia2 A ^ -> X ^ (positive_unate)), 5 beyond tolerance.
- STA against the bench, hybrid adder (our Liberty): 18 arc edges, largest difference +31.5 % (hadder CIN v -> SUM v (positive_unate)), 2 beyond tolerance.
- STA against the bench, mirror adder (our Liberty): 18 arc edges, largest difference -2.6 % (madder B ^ -> SUM v (negative_unate)), 0 beyond tolerance.
- STA against the bench, kit adder (kit Liberty): 18 arc edges, largest difference -13.9 % (kadder CIN ^ -> SUM ^ (positive_unate)), 0 beyond tolerance.

## ss_100C_1v60

| figure | hybrid | mirror | kit | hybrid/kit | goal |
|---|---|---|---|---|---|
| worst delay to COUT, from last buffer input (ps) | 629 | 529 | 910 | 0.69 |  |
| worst delay to COUT, pin to pin (ps) | 482 | 364 | 749 | 0.64 |  |
| average delay to COUT, from last buffer input (ps) | 378 | 460 | 618 | 0.61 |  |
| average delay to COUT, pin to pin (ps) | 233 | 305 | 468 | 0.50 |  |
| worst delay to SUM, from last buffer input (ps) | 703 | 694 | 1179 | 0.60 |  |
| worst delay to SUM, pin to pin (ps) | 556 | 530 | 1019 | 0.55 |  |
| average delay to SUM, from last buffer input (ps) | 431 | 543 | 785 | 0.55 |  |
| average delay to SUM, pin to pin (ps) | 287 | 388 | 635 | 0.45 |  |
| worst delay, from last buffer input (ps) | 703 | 694 | 1179 | 0.60 | <= 0.65: met |
| CIN -> COUT rise, pin to pin (ps) | 54 | 266 | 259 | 0.21 | <= 0.35: met |
| CIN -> COUT rise, from last buffer input (ps) | 195 | 409 | 397 | 0.49 |  |
| CIN -> COUT fall, pin to pin (ps) | 55 | 330 | 640 | 0.09 | <= 0.35: met |
| CIN -> COUT fall, from last buffer input (ps) | 205 | 486 | 792 | 0.26 |  |
| largest glitch, all 56 changes (V) | 1.37 | 1.15 | 1.56 |  |  |
| largest glitch, single-input changes (V) | 1.33 | 0.01 | 0.01 |  |  |
| energy/op, adder supply (fJ) | 11.9 | 18.6 | 18.4 | 0.65 |  |
| energy/op, adder + last input buffers (fJ) | 50.6 | 55.7 | 52.7 | 0.96 | <= 0.9: MISSED |
| energy/op, whole bench (fJ) | 138.9 | 138.4 | 137.1 | 1.01 |  |
| leakage (nW) | 1.368 | 3.825 | 0.039 | 35.00 |  |
| area (um^2) | 18.77 | 30.03 | 20.02 | 0.94 |  |

56 changes; every output within 10 % of its rail at the end of every window: yes.  ngspice 148 s (one thread).

- hybrid: largest single-input glitch 1.33 V on COUT, A 0->1 (B 0, CIN 0).
- STA against the bench, input buffers (our Liberty): 54 arc edges, largest difference +44.2 % (hib2 A v -> X v (positive_unate)), 5 beyond tolerance.
- STA against the bench, hybrid adder (our Liberty): 18 arc edges, largest difference +25.7 % (hadder CIN v -> SUM v (positive_unate)), 3 beyond tolerance.
- STA against the bench, mirror adder (our Liberty): 18 arc edges, largest difference -3.4 % (madder B ^ -> SUM v (negative_unate)), 0 beyond tolerance.
- STA against the bench, kit adder (kit Liberty): 18 arc edges, largest difference +23.7 % (kadder A v -> SUM v (positive_unate)), 4 beyond tolerance.
