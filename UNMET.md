# Figures not yet met

| what | target | measured | issue |
|---|---|---|---|
| width of the mirror adder uca12t_fa_1 | <= 15 sites (28.15 um2, under the OSU 12-track addf_1's 31.26 um2) | 16 sites (30.03 um2): every series node needs a contact, a bare one leaves no room for a gate contact beside its two gates | 5 |
| energy per operation of the hybrid adder plus its last input buffers, beside fa_1 (paper's bench, extracted) | <= 0.9x at tt and ss | 0.95x (63.7 / 67.3 fJ) at tt, 0.96x (50.5 / 52.7 fJ) at ss: the inputs charge SUM and COUT through the gates, and X and XN carry about 3 fF of wiring each in 10 sites | 5 |
| worst delay of the hybrid adder from the last input buffer's input, beside fa_1 (paper's bench, extracted) | <= 0.65x at tt and ss | 0.68x (467 / 692 ps) at tt, 0.60x at ss: B falling with A = 0 raises BN, then X through Mp2, then XN falls before SUM follows CIN | 5 |
| STA on the kit's ss_100C_1v60 Liberty against the bench's fa_1 (combined vs binned ss models) | every bench figure within 20 % of STA on its Liberty (ours: met at both corners; the kit's fa_1 at tt: met) | kit fa_1 at ss: +20.7 % on CIN falling -> COUT falling, pin to pin (bench 640 ps): the kit's ss Liberty follows the original binned models (ss/tt 2.18), the bench the combined ones (1.66) | 5 |
| time of the whole audit of sky130_fd_sc_hd (446 cells: reading GDS, LEF, tech LEF, tt Liberty, SPICE, Verilog, then every check) against Magic full DRC of the same cells, one core | <= 0.05x | 1.28x (farm-bench, 3 pairs pinned to one core: median 16.8 s / 13.1 s); 1.34x (17.2 s / 12.9 s) in the kit-audit run of reports/sky130_fd_sc_hd.md after pin_access began judging a met1 lead out of each point (issue 7), the machine shared with a CI run: reading the views takes about 9 s (liberty-parser alone 5 to 6 s on the 13 MB Liberty), the checks the rest, about half of that tracing labelled nets through the conductor stack | 6 |
| width of the flip-flops uca12t_sdff_1 and uca12t_edff_1 | area no larger than the kit's sdfxtp_1 (26.28 um2) and edfxtp_1 (30.03 um2): sdff <= 14 sites, edff <= 16 sites | 19 sites (35.66 um2) each: 34 devices make 17 gate columns in each diffusion row, and six nets end an odd number of devices per row, so three strips; a bare series node puts two gates 0.36 um apart, whose pads then collide unless both neighbours are split columns, so only two are bare; 14 sites hold about 11 gates a row | 7 |
| width of the tie cell uca12t_conb_1 | area no larger than the kit's conb_1 (3.75 um2, 2 of our sites) | 3 sites (5.63 um2): a device with both sides contacted is 0.68 um of diffusion across its gate, 0.95 um with half of difftap.3 to each edge, against 0.92 um for 2 sites | 7 |
