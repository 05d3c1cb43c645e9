# ucellaudit

```sh
make audit    # set-up, rebuild the uca12t library into build/, sign it off, audit it, print the tables
make test     # set-up, then the test suite in stages (what .ci/run runs)
```

Both commands create `.venv` on first use, with the pinned packages of `requirements.txt` and the
`ucellaudit` command (`.venv/bin/ucellaudit build|signoff|audit|views|fa-bench|rca4|liberty-check`;
`make reports` regenerates the reports in `reports/`, `make views` the committed views). They
need the tools on PATH (magic, netgen, ngspice, klayout, openroad, sta, iverilog) and the
sky130A kit under `$PDK_ROOT`. On any other kit the CLI prints one line starting `nokit:` and
exits non-zero. `.ci/run` installs the missing ones that Debian packages (all but magic, openroad
and sta), then runs `make test`.

`make test` runs the stages of `tests/stages.py` one after the other, each only when the ones
before it passed: `pytest -m central` (the adders, their driver `uca12t_buf_2` and their block),
`pytest -m sequential` (the flip-flops `uca12t_sdff_1`, `uca12t_edff_1` and their Liberty arcs),
`pytest -m rest`. One stage, file or
test runs the same way, e.g. `.venv/bin/python -m pytest -m central tests/test_function.py`.

## The audit

```sh
.venv/bin/ucellaudit audit                                   # our library: build/gds, library/ views, template uca12t
.venv/bin/ucellaudit audit --template sky130_fd_sc_hd        # the kit's library: its GDS, LEF, tt Liberty, SPICE, Verilog
.venv/bin/ucellaudit audit --gds G --lef L [--tech-lef T] [--lib LIB ...] [--spice S] [--verilog V] \
    [--def PLACED.def] [--template NAME|FILE] [--report MD] [--junit XML] [--lyrdb FILE]
```

Each check is one module of `ucellaudit/checks/` and returns findings (cell, check, where, what,
rule). The audit prints them with a count per check, and can write them as Markdown, as JUnit XML
(one testcase per cell and check) and as a KLayout marker database. In the database each geometric
finding is a box on its cell, so it opens over the GDS. The exit status is 0 when clean, 1 on
findings, and 2 on bad input (one line naming the file). A damaged cell gives findings, and the run
goes on for every other cell.

| check | what it holds each cell to |
|---|---|
| size | LEF SIZE: whole sites, the rows of its SITE, equal to the areaid.standardc boundary |
| rails | met1 rails at the template width on every row edge, edge to edge, in GDS and LEF |
| pin_cover | each LEF pin RECT lies on the drawn metal of its net (labels followed through the conductor stack) |
| wells | nwell and nsdm/psdm edges at both sides at the template heights (or equal across the library) |
| abutment | no shape nearer the boundary than half its kit spacing rule (difftap.3, poly.2, li.3, m1.2, ...) |
| grid | vertices on the manufacturing grid (GDS, LEF); each signal pin covers a vertical track of its layer |
| pin_access | on-grid access points (li1 x met1 track crossings taking an mcon, its met1 pad and a met1 lead out of it, as OpenROAD's pin access judges them) per signal pin, at least the template's minimum |
| taps | tap cells tie nwell to VPWR and the substrate to VGND; with `--def`, every diffusion within the latch-up reach |
| lef_lint | one PORT per pin, USE and DIRECTION, CLASS of fill and tap cells, SITE and SYMMETRY, OBS over non-pin metal |
| views | LEF, Liberty, SPICE and Verilog agree on pins, directions and area; arcs cover each function; tables rise with load |

A template holds the row numbers the checks compare against. `uca12t` is built from the rule
table. `sky130_fd_sc_hd` takes its numbers from the kit's tech LEF and the ORFS `make_tracks.tcl`,
and the rest from `ucellaudit/tech/templates/sky130_fd_sc_hd.toml`, which names the source of each
number. A TOML file of your own can start from either (`base = "uca12t"`). `reports/sky130_fd_sc_hd.md`
shows what the audit finds on the kit's library, and how long the audit takes against Magic's full
DRC of the same cells (`ucellaudit kit-audit`).

## What it is

ucellaudit builds and audits **uca12t**, a 12-track SKY130 standard-cell library drawn from
our own klayout.db PCells, and audits a library cell by cell before any block is built.

| template | value | where |
|---|---|---|
| row | 4.08 um = 12 x 0.34 um tracks | `ucellaudit/tech/sky130_12t.py` |
| site | `uca12t_site`, 0.46 x 4.08 um | same |
| rails | met1 0.48 um centred on y = 0 (VGND) and y = 4.08 (VPWR), li1 under them, one mcon per site | same |
| pins | li1, on vertical tracks x = 0.23 + 0.46 k | same |
| wells | nwell from y = 1.78; nsdm below, psdm above (at both cell sides in every cell) | same |
| gate contacts | main row y = 1.585 (licon.9 from psdm); low row 1.045 for cells whose nfets stay under 0.77 | same |
| raised pfets | pfets from 3.125, their gates contacted in rows 2.265 / 2.805 over a li1 channel; nsdm raised to 3.0 inside the cell, 0.38 from its sides | same |
| taps | separate `uca12t_tap_1`; largest tap pitch derived from LU.2/LU.3 (`tap_pitch_max()`) | same |

Every number of the template lives in that one rule table.

| cell | what | sites | nearest sky130_fd_sc_hd cell (sites) |
|---|---|---|---|
| `uca12t_inv_1` | inverter | 3 | inv_1 (3) |
| `uca12t_buf_2` | buffer, two-finger output; the hybrid adder's input driver | 5 | buf_2 (4) |
| `uca12t_fa16_1` | 16-transistor hybrid full adder (shared/references/hybrid_fa16_180nm.txt) | 10 | fa_1 (16) |
| `uca12t_fa_1` | 28-transistor mirror full adder | 16 | fa_1 (16) |
| `uca12t_sdff_1` | mux-scan D flip-flop (Q = SCD when SCE else D), positive edge | 19 | sdfxtp_1 (21) |
| `uca12t_edff_1` | enable D flip-flop (Q holds while DE = 0), positive edge | 19 | edfxtp_1 (24) |
| `uca12t_conb_1` | tie cell, HI = 1 and LO = 0, each through a device | 3 | conb_1 (3) |
| `uca12t_tap_1`, `uca12t_fill_1` | well tap, filler | 1 | tapvpwrvgnd_1, fill_1 (1) |

At 4.08 um rows the hybrid takes 18.77 um2 against fa_1's 20.02 um2. The adders are placed by hand
(diffusion strips, gate contacts) and wired by a small maze router (`ucellaudit/pcells/router.py`,
li1 and met1, negotiated congestion). Their pins are li1 on a routing track plus the met1 of their
own net. Each hybrid pin's own via stands on an on-grid access point (a li1 x met1 track crossing), so
the audit's pin_access check finds one per pin.

The flip-flops are transmission-gate master-slave flops with clocked feedback (34 devices: two clock
phases from CLK, a select inverter and a mux-inverter, master, slave, an output inverter), drawn by
`ucellaudit/cells/flop.py` in three diffusion strips of the raised-pfet frame and wired by the same
router; the mux-scan and the enable flop differ only in the mux's inputs (the enable flop takes its
own slave node, not its Q pin). Both take 35.66 um2 at 19 sites, more than the kit's sdfxtp_1 (26.28)
and edfxtp_1 (30.03): `UNMET.md`. The tie cell is a cross-coupled pair, 3 sites (5.63 um2 against
3.75). Their Liberty (`ucellaudit/liberty/sequential*.py`, `tie.py`) holds the ff group (and the scan
flop's test_cell with its signal_type pins), CLK->Q tables, setup and hold (rise and fall, 5 x 5 in
data and clock transition: the clock-to-Q push-out by 10 %, found by search to 0.5 ps),
min_pulse_width high and low, the capacitance and power of every input, Q's arc power and the
leakage of every state; its header defines each entry. `ucellaudit liberty-check` simulates every
entry again with benches of its own (`ucellaudit/signoff/flop_check.py`) at a point off each grid.

## Layout of the repository

| folder | what |
|---|---|
| `ucellaudit/tech/` | the rule table (template numbers, kit layers, corners); audit templates (`template.py`, `templates/`) |
| `ucellaudit/pcells/` | PCells: fingered nfet_01v8/pfet_01v8, diffusion strips, poly contact, rails, taps; the cell router |
| `ucellaudit/cells/` | one module per cell, their placement helpers, and the library build |
| `ucellaudit/lef/`, `liberty/`, `verilog/` | view writers and readers (LEF, a small DEF reader, Liberty, Verilog ports) |
| `ucellaudit/checks/` | audit checks, one module each; the library view; the outputs (table, Markdown, JUnit, lyrdb) |
| `ucellaudit/drivers/` | one driver per tool (Magic, KLayout, netgen, ngspice, OpenROAD, OpenSTA) |
| `ucellaudit/signoff/` | test layouts, cell sign-off, kit XOR, the routed block |
| `library/` | committed views: LEF, Liberty (tt, ss), Verilog, hand-written SPICE |
| `blocks/` | routed test blocks and the OpenROAD platform folder |
| `tests/` | pytest suite; `tests/cases/` inputs we write (damages are made by code) |

Generated output (GDS, extraction, routed results, logs) goes to `build/` and is never committed.
Figures not yet met are listed in `UNMET.md`.
