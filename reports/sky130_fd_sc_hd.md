# Audit of sky130_fd_sc_hd

- gds: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`
- lef: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`
- tech_lef: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`
- liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`
- spice: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`
- verilog: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v`

## Template

| field | value | source |
|---|---|---|
| site | unithd 0.46 x 2.72; unithddbl 2 rows | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef: SITE unithd SIZE (multi-row: unithddbl) |
| grid | 0.005 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef: MANUFACTURINGGRID |
| rail_width | 0.48 | ORFS platforms/sky130hd/pdn.tcl: add_pdn_stripe -layer {met1} -width {0.48} -followpins |
| nwell_bottom | equal | no document fixes it: held equal across the library (the kit's cells draw it at 1.305) |
| nwell_overhang | equal | no document fixes it: held equal across the library (the kit's cells draw it to 2.91) |
| nsdm_top | equal | no document fixes it: held equal across the library (the kit's cells draw it to 1.015) |
| psdm_bottom | free | no rule fixes it: the kit's cells start psdm 1.355 to 1.715 at their sides, above the nsdm line |
| latchup_reach | 15.0 | SkyWater DRM LU.2 / LU.3, as Magic's sky130A.tech checks them ('N-diff distance to P-tap must be < 15.0um') |
| min_access_points | 1 | OpenROAD's detailed router needs one access point per pin (DRT-0073 without); the kit asks no more |
| tracks | li1 x 0.23+0.46k, y 0.17+0.34k; met1 x 0.17+0.34k, y 0.17+0.34k; met2 x 0.23+0.46k, y 0.23+0.46k; met3 x 0.34+0.68k, y 0.34+0.68k; met4 x 0.46+0.92k, y 0.46+0.92k; met5 x 1.7+3.4k, y 1.7+3.4k | $FLOW_HOME/platforms/sky130hd/make_tracks.tcl |

## Findings per check

| check | findings | cells |
|---|---|---|
| size | 12 | 12 |
| rails | 2 | 1 |
| pin_cover | 1 | 1 |
| wells | 0 | 0 |
| abutment | 0 | 0 |
| grid | 147 | 87 |
| pin_access | 14 | 14 |
| taps | 12 | 10 |
| lef_lint | 20 | 14 |
| views | 8 | 7 |

## size (5 of 12 findings)

| cell | check | where | what | rule |
|---|---|---|---|---|
| sky130_ef_sc_hd__decap_12 | size | GDS cell | no MACRO sky130_ef_sc_hd__decap_12 in the LEF | SIZE = areaid.standardc boundary at the origin |
| sky130_ef_sc_hd__decap_20_12 | size | GDS cell | no MACRO sky130_ef_sc_hd__decap_20_12 in the LEF | SIZE = areaid.standardc boundary at the origin |
| sky130_ef_sc_hd__decap_40_12 | size | GDS cell | no MACRO sky130_ef_sc_hd__decap_40_12 in the LEF | SIZE = areaid.standardc boundary at the origin |
| sky130_ef_sc_hd__decap_60_12 | size | GDS cell | no MACRO sky130_ef_sc_hd__decap_60_12 in the LEF | SIZE = areaid.standardc boundary at the origin |
| sky130_ef_sc_hd__decap_80_12 | size | GDS cell | no MACRO sky130_ef_sc_hd__decap_80_12 in the LEF | SIZE = areaid.standardc boundary at the origin |

## rails

| cell | check | where | what | rule |
|---|---|---|---|---|
| sky130_fd_sc_hd__probec_p_8 | rails | LEF rail y=0.000 | no met1 GROUND pin | met1 rail 0.480 wide centred on every row edge (y = k x 2.720), edge to edge |
| sky130_fd_sc_hd__probec_p_8 | rails | LEF rail y=2.720 | no met1 POWER pin | met1 rail 0.480 wide centred on every row edge (y = k x 2.720), edge to edge |

## pin_cover

| cell | check | where | what | rule |
|---|---|---|---|---|
| sky130_fd_sc_hd__a31oi_2 | pin_cover | PIN A1 li1 RECT 2.905,0.995 .. 3.075,1.325 | 2.905,0.995 .. 3.075,1.325 lies off the drawn li1 of net A1 | LEF pin RECT on the drawn li1 of the net its labels (li1.label 67/5 or another layer's) name |

## grid (5 of 147 findings)

| cell | check | where | what | rule |
|---|---|---|---|---|
| sky130_fd_sc_hd__a2111oi_1 | grid | GDS pwell.pin | 4 vertices off the grid, first at 1.9750,-0.0670 | every vertex on the 0.005 um manufacturing grid (x.1b) |
| sky130_fd_sc_hd__a211o_2 | grid | PIN B1 2.620,1.045 .. 3.070,1.275 | no li1 shape covers a vertical track of its layer | a signal pin has a shape covering a vertical track of its layer: a minimum-width wire centred on the track fits inside the shape over at least its width; tracks li1 x = 0.230 + k x 0.460 (0.170 wire, li.1), met1 x = 0.170 + k x 0.340 (0.140 wire, m1.1), met2 x = 0.230 + k x 0.460 (0.140 wire, m2.1), met3 x = 0.340 + k x 0.680 (0.300 wire, m3.1), met4 x = 0.460 + k x 0.920 (0.300 wire, m4.1), met5 x = 1.700 + k x 3.400 (1.600 wire, m5.1) |
| sky130_fd_sc_hd__a21bo_2 | grid | PIN B1_N 1.070,0.995 .. 1.525,1.325 | no li1 shape covers a vertical track of its layer | a signal pin has a shape covering a vertical track of its layer: a minimum-width wire centred on the track fits inside the shape over at least its width; tracks li1 x = 0.230 + k x 0.460 (0.170 wire, li.1), met1 x = 0.170 + k x 0.340 (0.140 wire, m1.1), met2 x = 0.230 + k x 0.460 (0.140 wire, m2.1), met3 x = 0.340 + k x 0.680 (0.300 wire, m3.1), met4 x = 0.460 + k x 0.920 (0.300 wire, m4.1), met5 x = 1.700 + k x 3.400 (1.600 wire, m5.1) |
| sky130_fd_sc_hd__a221o_1 | grid | PIN A2 2.470,1.075 .. 2.835,1.275 | no li1 shape covers a vertical track of its layer | a signal pin has a shape covering a vertical track of its layer: a minimum-width wire centred on the track fits inside the shape over at least its width; tracks li1 x = 0.230 + k x 0.460 (0.170 wire, li.1), met1 x = 0.170 + k x 0.340 (0.140 wire, m1.1), met2 x = 0.230 + k x 0.460 (0.140 wire, m2.1), met3 x = 0.340 + k x 0.680 (0.300 wire, m3.1), met4 x = 0.460 + k x 0.920 (0.300 wire, m4.1), met5 x = 1.700 + k x 3.400 (1.600 wire, m5.1) |
| sky130_fd_sc_hd__a221o_1 | grid | PIN B2 0.610,1.075 .. 1.055,1.275 | no li1 shape covers a vertical track of its layer | a signal pin has a shape covering a vertical track of its layer: a minimum-width wire centred on the track fits inside the shape over at least its width; tracks li1 x = 0.230 + k x 0.460 (0.170 wire, li.1), met1 x = 0.170 + k x 0.340 (0.140 wire, m1.1), met2 x = 0.230 + k x 0.460 (0.140 wire, m2.1), met3 x = 0.340 + k x 0.680 (0.300 wire, m3.1), met4 x = 0.460 + k x 0.920 (0.300 wire, m4.1), met5 x = 1.700 + k x 3.400 (1.600 wire, m5.1) |

## pin_access (5 of 14 findings)

| cell | check | where | what | rule |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21bo_4 | pin_access | PIN A2 li1 4.025,1.010 .. 5.700,1.765 | 0 on-grid access point(s) (none), the template asks 1 | a signal pin has >= 1 on-grid access point(s): li1 x met1 track crossings where a 0.17 mcon fits in the li1 pin (ct.4 0.00), keeps ct.2 0.19 from other mcons, and its met1 pad (0.03 / 0.06, m1.4 / m1.5, either way) keeps m1.2 0.14 from other nets' met1 and half of it from the side edges, and so does a 0.14 met1 wire from it, 3 widths long in one of four directions |
| sky130_fd_sc_hd__a21boi_2 | pin_access | PIN A2 li1 2.095,1.035 .. 3.795,1.675 | 0 on-grid access point(s) (none), the template asks 1 | a signal pin has >= 1 on-grid access point(s): li1 x met1 track crossings where a 0.17 mcon fits in the li1 pin (ct.4 0.00), keeps ct.2 0.19 from other mcons, and its met1 pad (0.03 / 0.06, m1.4 / m1.5, either way) keeps m1.2 0.14 from other nets' met1 and half of it from the side edges, and so does a 0.14 met1 wire from it, 3 widths long in one of four directions |
| sky130_fd_sc_hd__a311o_4 | pin_access | PIN X li1 2.195,0.295 .. 3.885,1.715 | 0 on-grid access point(s) (none), the template asks 1 | a signal pin has >= 1 on-grid access point(s): li1 x met1 track crossings where a 0.17 mcon fits in the li1 pin (ct.4 0.00), keeps ct.2 0.19 from other mcons, and its met1 pad (0.03 / 0.06, m1.4 / m1.5, either way) keeps m1.2 0.14 from other nets' met1 and half of it from the side edges, and so does a 0.14 met1 wire from it, 3 widths long in one of four directions |
| sky130_fd_sc_hd__a41o_4 | pin_access | PIN X li1 0.150,0.255 .. 1.605,2.465 | 0 on-grid access point(s) (none), the template asks 1 | a signal pin has >= 1 on-grid access point(s): li1 x met1 track crossings where a 0.17 mcon fits in the li1 pin (ct.4 0.00), keeps ct.2 0.19 from other mcons, and its met1 pad (0.03 / 0.06, m1.4 / m1.5, either way) keeps m1.2 0.14 from other nets' met1 and half of it from the side edges, and so does a 0.14 met1 wire from it, 3 widths long in one of four directions |
| sky130_fd_sc_hd__fa_2 | pin_access | PIN CIN li1 2.125,0.965 .. 5.920,1.955 | 0 on-grid access point(s) (none), the template asks 1 | a signal pin has >= 1 on-grid access point(s): li1 x met1 track crossings where a 0.17 mcon fits in the li1 pin (ct.4 0.00), keeps ct.2 0.19 from other mcons, and its met1 pad (0.03 / 0.06, m1.4 / m1.5, either way) keeps m1.2 0.14 from other nets' met1 and half of it from the side edges, and so does a 0.14 met1 wire from it, 3 widths long in one of four directions |

## taps (5 of 12 findings)

| cell | check | where | what | rule |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | taps | n tap 0.145,3.040 .. 6.095,3.915 | no n tap connects to VPWR's met1 (its taps are on VPB, VPWRIN) | CORE WELLTAP ties nwell to the POWER rail: tap inside nwell -> licon1 -> li1 -> mcon -> the rail's met1 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | taps | n tap 0.145,3.040 .. 6.295,3.915 | no n tap connects to VPWR's met1 (its taps are on VPB, VPWRIN) | CORE WELLTAP ties nwell to the POWER rail: tap inside nwell -> licon1 -> li1 -> mcon -> the rail's met1 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | taps | n tap 0.145,3.040 .. 7.215,3.915 | no n tap connects to VPWR's met1 (its taps are on VPB, VPWRIN) | CORE WELLTAP ties nwell to the POWER rail: tap inside nwell -> licon1 -> li1 -> mcon -> the rail's met1 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | taps | n tap 0.145,3.040 .. 6.095,3.915 | no n tap connects to VPWR's met1 (its taps are on LOWLVPWR, VPB) | CORE WELLTAP ties nwell to the POWER rail: tap inside nwell -> licon1 -> li1 -> mcon -> the rail's met1 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | taps | n tap 0.145,3.040 .. 6.295,3.915 | no n tap connects to VPWR's met1 (its taps are on LOWLVPWR, VPB) | CORE WELLTAP ties nwell to the POWER rail: tap inside nwell -> licon1 -> li1 -> mcon -> the rail's met1 |

## lef_lint (5 of 20 findings)

| cell | check | where | what | rule |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_decapkapwr_12 | lef_lint | CLASS | CLASS CORE: no signal pins, no contacted tap, devices: expected CORE SPACER | CLASS from the layout: no signal pins and contacted tap, no devices -> CORE WELLTAP; no signal pins otherwise (fill, decap) -> CORE SPACER; signal pins -> CORE [subclass], not SPACER; WELLTAP contacts tap diffusion |
| sky130_fd_sc_hd__lpflow_decapkapwr_3 | lef_lint | CLASS | CLASS CORE: no signal pins, no contacted tap, devices: expected CORE SPACER | CLASS from the layout: no signal pins and contacted tap, no devices -> CORE WELLTAP; no signal pins otherwise (fill, decap) -> CORE SPACER; signal pins -> CORE [subclass], not SPACER; WELLTAP contacts tap diffusion |
| sky130_fd_sc_hd__lpflow_decapkapwr_4 | lef_lint | CLASS | CLASS CORE: no signal pins, no contacted tap, devices: expected CORE SPACER | CLASS from the layout: no signal pins and contacted tap, no devices -> CORE WELLTAP; no signal pins otherwise (fill, decap) -> CORE SPACER; signal pins -> CORE [subclass], not SPACER; WELLTAP contacts tap diffusion |
| sky130_fd_sc_hd__lpflow_decapkapwr_6 | lef_lint | CLASS | CLASS CORE: no signal pins, no contacted tap, devices: expected CORE SPACER | CLASS from the layout: no signal pins and contacted tap, no devices -> CORE WELLTAP; no signal pins otherwise (fill, decap) -> CORE SPACER; signal pins -> CORE [subclass], not SPACER; WELLTAP contacts tap diffusion |
| sky130_fd_sc_hd__lpflow_decapkapwr_8 | lef_lint | CLASS | CLASS CORE: no signal pins, no contacted tap, devices: expected CORE SPACER | CLASS from the layout: no signal pins and contacted tap, no devices -> CORE WELLTAP; no signal pins otherwise (fill, decap) -> CORE SPACER; signal pins -> CORE [subclass], not SPACER; WELLTAP contacts tap diffusion |

## views (5 of 8 findings)

| cell | check | where | what | rule |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfsbp_2 | views | sky130_fd_sc_hd__tt_025C_1v80.lib area | area 30.015200000, LEF SIZE 11.04 x 2.72 = 30.0288 | Liberty area = LEF SIZE width x height, to half a unit of the last digit the Liberty prints |
| sky130_fd_sc_hd__fah_1 | views | sky130_fd_sc_hd__tt_025C_1v80.lib pin SUM timing from CI positive_unate fall_transition | 2 fall(s) along the load, first at index_1 1.5: 0.0893717 at 0.0005 pF, 0.0880352 at 0.00130921 pF | NLDM delay and transition tables do not fall as the load grows |
| sky130_fd_sc_hd__tapvgnd2_1 | views | Verilog module ports | VNB is not among the LEF pins | LEF pins = Liberty pins and pg_pins = SPICE subckt ports = Verilog ports |
| sky130_fd_sc_hd__tapvgnd_1 | views | Verilog module ports | VNB is not among the LEF pins | LEF pins = Liberty pins and pg_pins = SPICE subckt ports = Verilog ports |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | views | Verilog module ports | VNB is not among the LEF pins | LEF pins = Liberty pins and pg_pins = SPICE subckt ports = Verilog ports |

## Speed

One run of `ucellaudit kit-audit`: wall-clock seconds of the whole audit (reading every view and running every check over every cell) and of Magic's full DRC of the same cells, each alone and flattened, in one Magic session (reading the GDS included).

| run | cells | seconds |
|---|---|---|
| audit | 446 | 17.2 |
| Magic full DRC | 446 | 12.9 |

Audit / DRC: 1.34 (goal <= 0.05: not met, see UNMET.md).

## Hand checks

One example of each kind of finding, looked at in the kit's own files. Each one is the kit's, and no
template field allows it.

- **size, GDS cell with no MACRO (9).** `sky130_ef_sc_hd__decap_12` and the other 8 `sky130_ef_sc_hd__*`
  cells are in the GDS. Their macros are in `sky130_ef_sc_hd.lef`, which this audit is not given.
- **size, height off its SITE (3).** `lpflow_lsbuf_lh_hl_isowell_tap_4` and `lpflow_lsbuf_lh_isowell_4`
  have `SIZE 7.360 BY 5.440` on `SITE unithd` (2.72 tall). Their sibling `lpflow_lsbuf_lh_hl_isowell_tap_1`
  uses `unithddbl`.
- **rails, no met1 rail pin (2).** `probec_p_8`: VGND and VPWR are PORTs on met3, met4 and met5 only.
  The LEF gives the met1 rails no pin.
- **pin_cover (1).** `a31oi_2` PIN A1 has a second RECT at 2.905,0.995 .. 3.075,1.325. That li1 is an
  island on the poly contact (licon 2.905,1.075 .. 3.075,1.245) of the gate poly 2.015 .. 3.195. It reaches
  A1's labelled li1 (labels at 2.075/2.555, 1.19/1.53) only through poly, with no mcon on it. A router
  landing there would drive the gate through poly.
- **grid, pin on no track (146).** `a211o_2` PIN B1 is one li1 RECT at 2.620 .. 3.070. A 0.17 wire on the
  li1 tracks at x = 2.53 or 2.99 spans 2.445 .. 2.615 or 2.905 .. 3.075. Each stands 5 nm past the pin.
- **grid, off-grid vertices (1).** `a2111oi_1` has a pwell.pin (122/16) box at 1.975,-0.067 .. 2.145,0.103.
  Its y values are not multiples of 5 nm.
- **pin_access, no on-grid access point (14).** `a21bo_4` PIN A2 (five RECTs) covers the tracks at 4.37
  and 4.83 only with its 0.17-tall bar at y 1.595 .. 1.765. An mcon there would sit on no met1 track
  (1.53, 1.87). At x = 5.29 the bar 5.22 .. 5.39 misses the mcon by 15 nm.
- **taps, tap cell not tied to its rails (12).** `tap_1`: its n tap 0.145,1.525 .. 0.315,2.400 lies in
  nwell, and its licons land on li1 0.085,1.470 .. 0.375,2.455, labelled VPB. The VPWR rail's li1 (y 2.635
  .. 2.805) stands 0.18 above it, with no mcon or met1 between them. The p tap likewise reaches VNB only.
  `tapvgnd_1`, `tapvgnd2_1`, `tap_2` and the six `lpflow_*isowell_tap_*` cells tie their taps to bias
  pins (VPB, VNB, VPWRIN, LOWLVPWR). Only `tapvpwrvgnd_1`, the tap cell ORFS places, ties to VPWR/VGND.
- **lef_lint, CLASS (5).** `lpflow_decapkapwr_3` is `CLASS CORE` with no signal pins. Its GDS has gates
  (poly over diff) at 0.395,0.235 .. 0.985,0.785 and 0.395,1.615 .. 0.985,2.485, and no tap, so it is a
  decap. Plain `decap_3` is `CORE SPACER`.
- **lef_lint, two PORTs on a pin (11).** `lpflow_lsbuf_lh_hl_isowell_tap_1` PIN VGND has one PORT for the
  met1 rail at y 5.20 .. 5.68 and another for the rail at -0.24 .. 0.24, each with its pwell.
- **lef_lint, drawn metal under neither pin nor OBS (4).** `probe_p_8` draws met5 1.25,0.56 .. 4.27,2.16.
  PIN X's met5 RECTs stop at y 1.945 and start again at 1.950, and no OBS covers the 5 nm strip between.
- **views, Verilog ports (4, in 3 cells).** `tapvpwrvgnd_1`: `sky130_fd_sc_hd.v` declares VPWR VGND VPB VNB, while the
  LEF and `.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR` have only the rails.
- **views, area (1).** `dfsbp_2`: the Liberty `area : 30.015200000`, against LEF `SIZE 11.040 BY 2.720` =
  30.0288. It matches a width of 11.035.
- **views, table falling with load (3).** `xnor3_1` X from A, positive_unate `fall_transition`, row
  index_1 = 1.5: 0.0957121 at 0.5 fF, then 0.0955556 at 1.31 fF.

The wells and abutment checks find nothing on the kit's cells. They sit exactly at the limits:
- **tapvpwrvgnd_1.** li1 edge at x = 0.085 (half of li.3). nsdm starts at 1.395 = 1.015 + nsd.2, and psdm
  stops at 0.975 = 1.355 - psd.2.
- **inv_1.** Poly reaches y = 0.105 and 2.615, half of poly.2 from each row edge.
- **decap_12.** Diffusion is 0.135 from both sides.
- **Double-height cell.** `lpflow_lsbuf_lh_isowell_4` has nwell 1.305 .. 4.135 at both edges: 1.305 in row 0,
  and 5.44 - 4.135 = 1.305 in the mirrored row 1.
- **Values the cells agree on.** With the template's EQUAL and FREE heights: nwell bottom 1.305 in all 446
  cells, nsdm top 1.015 in all 435 non-tap cells, psdm bottom 1.355 .. 1.715.
