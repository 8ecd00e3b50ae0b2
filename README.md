# deltarail

A two-supply standard-cell library for IHP SG13G2: cells that take a 1.2 V core signal (VDDL) to
3.3 V thick-oxide logic (VDDH) and back, on one row template, with the study that sizes and compares
their level shifters. Layouts are drawn by the project's own generators (Rust), checked by the kit's
DRC and LVS decks, extracted, characterised per supply, and placed and routed in a block.

The plan is *deltarail: a two-supply cell library for IHP SG13G2, and the study behind it* (the
architecture, revision 7); its design review's findings stand in [the design review table](doc/design_review.rst).

## 1 Commands

| command | does |
|---|---|
| `make` | the main job: checks the rule table against the kit, draws every cell (GDS under `build/gds/`, LEF under `build/lef/`), extracts each cell (`build/extracted/`), characterises every cell at the three locked corners (Liberty under `build/lib/`, run count in `build/char.log`), places and routes the shifter bank (`build/block/`) |
| `make sequence-bank` | the shifter bank through its power sequence at the three locked corners in parallel (`block/sequence.py`, runs under `build/sequence/`), then each figure judged against the bank's rows in the lock; reads `build/extracted/` |
| `make test` | the tests: `cargo test`, pytest, the main job, the row template's check (`make template-test`), the narrow NMOS finger's check (`make narrow-test`), the bank's power sequence (`make sequence-bank`), then `signoff run signoff/deltarail.toml` whole, and prints `signoff/pending` whole. CI (`.ci/run`) runs this |

Per stage, for working loops: `make rules` (rewrite the rule table's kit sections from the kit),
`make gds CELL=hv_inv_x1`, `make lef`, `make extract CELL=hv_inv_x1`, `make lib` (all cells, all
corners), `make views` (copy the rebuilt LEF and Liberty over the committed `lef/` and `lib/`, and
write the Verilog views' specify blocks from the typ Liberty), `make block` (the shifter bank: DEF,
ODB and GDS under `build/block/`), `make template-test` (the island test cells beside the template
cells through drc and abutment; part of `make test`), `make narrow-test` (the narrow NMOS finger's
test cells beside every row cell kind through drc, abutment and lvs; part of `make test`).

`make study` sizes the up-shifters' schematics by every locked row at every locked corner, then
sweeps drawn, extracted variants against R, sweeps the current mirror's widths on schematics, and
plots them; not in CI, its results are committed under `study/results/`. Its ratio sweep alone took
69 minutes and 6.7 CPU-hours on 7 workers for ls_lh_cc_x1 and ls_lh_cr_x1, and 12 minutes more for
ls_lh_cc_x4 (runs of 2026-12-20); its joint grid over the output NMOS and m1's length,
`study/ratio_sweep.py --grid joint`, 51 minutes and 5.7 CPU-hours more (run of 2026-12-21; The study:
report, section 1).

To see the routed block, run `make picture`: it builds the block and writes
`build/block/shifter_bank.png` through KLayout with the kit's layer colours.

## 2 Tools it needs

- `signoff`, the machine's sign-off command. It is the project's sign-off: **only a last line
  `SIGNOFF PASS` is signed off**. `SIGNOFF OPEN` means that everything that fails is listed in
  `signoff/pending`, the one list of what is not met; no release while it holds a row.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (rule values, layer table, DRC deck, models).
- OpenROAD, which places and routes the block, and OpenSTA (`sta`), which the tests run for
  `report_power` on the Liberty.
- Rust (cargo), Python 3.11 with klayout.db and pytest (`$PYTHON_EXE`), Magic, Netgen, KLayout and
  ngspice as signoff runs them. `.ci/run` installs what is missing from Debian's packages, PyPI and
  crates.io.

## 3 Layout of the repository

| path | holds |
|---|---|
| `tech/sg13g2.toml` | the one rule table: `[layers]` and `[rules]` written by `tech/import_kit.py` from the kit; `[template]`, the row template, the project's own |
| `crates/geom` | geometry in integer nm on the 5 nm grid, the rule-table loader, GDS through gds21, the shape dump |
| `crates/cells` | the row template, the MOS placer, the VDDL island, one generator per cell in a file per cell family (`template_cells.rs`, `up_shifters.rs`) with the shared stages in `stages.rs`, LEF writer, the template's own checks |
| `crates/cli` | the binary `drcells`: `drcells list`, `drcells gds|lef|shapes [CELL...] --out DIR [--set DEV.w=...|DEV.l=...|DEV.ng=...] [--as NAME]`, the last drawing a study variant under a name of its own |
| `tech/shapes_to_gds.py` | the klayout.db fallback writer: GDS from `drcells shapes`; a test XORs it against gds21's |
| `cells/CELL.spice`, `cells/CELL.v` | schematics written by hand (device sizes are read from here), Verilog functions |
| `block/` | the shifter bank: its netlist, the OpenROAD flow (`flow.tcl`), the GDS writer (`def_to_gds.py`), the picture (`picture.py`), the power-sequence bench and its judge (`sequence.py`) |
| `benches/` | ngspice benches: `vddl_min.py`, the least VDDL at which an up-shifter flips both ways; `edges.py`, the delay of both edges and each supply's energy, A on VDDL or, with `--input-supply vdd`, on VDDH; `trip_point.py`, the DC trip point up and down; `supply_states.py`, leakage, the VDDL-off current and the VDDL ramp, each state reached by a transient from a held output, A on VDDL or, with `--input-supply vdd`, on VDDH; `stress.py`, the greatest voltage across any thin-oxide gate in those states and on the input edges |
| `tests/cases/island/` | schematics of the row template's island test cells, island_lv_test and island_hv_test |
| `tests/cases/block/` | a two-cell netlist for the flow's tests |
| `tests/faults/` | the faults planted by signoff's faults check, each a patch whose first lines say it is a deliberate test bug |
| `study/` | the study's scripts (`size_shifters.py`, `ratio_sweep.py`, `plot_sweep.py`, `mirror_sweep.py`, `hl_probe.py`, `rivals.py`), their results `study/results/*.csv`, and the report, `study/report.md` |
| `char/` | the characteriser: `cells.toml` (pins, functions, supplies), `characterise.py`, `spice.py` (decks and the two integrals), `liberty.py` (the writer), `specify.py` (Verilog delays from Liberty) |
| `lib/` | Liberty at each locked corner, written by `char/characterise.py`, committed |
| `lef/` | LEF abstracts and the site `hvsite`, generated by `drcells lef`, committed |
| `signoff/` | the sign-off configuration, the row template's check (`template_test.toml`), the narrow finger's check (`narrow_test.toml`), the locked limits file (a copy of the lock), the pending list |
| `tools/check_pending.py` | the project's check of the pending list against the configuration |
| `docs/` | the row template's checks and changes, the shifter bank, rules for the characteriser, the study's sizing |
| `doc/design_review.rst` | the design review table: each finding of the plan's review, its severity, fix and covering test |

## 4 The cells so far

| cell | function | size (um) | area (um2) |
|---|---|---|---|
| hv_inv_x1 | Y = !A on VDDH, sg13_hv_nmos W/L 1.08/0.45, sg13_hv_pmos 0.94/0.40 | 1.92 x 5.04 | 9.6768 |
| hv_buf_x2 | Y = A on VDDH: a small inverter, then two fingers of each device | 3.84 x 5.04 | 19.354 |
| hv_tie | HI = 1 and LO = 0 on VDDH, each device's gate on the other's drain | 1.92 x 5.04 | 9.6768 |
| iso_lo_x1 | Y = A & !ISO on VDDH, holding Y low while ISO is high: an inverter on A, then a NOR of A_N and ISO | 3.84 x 5.04 | 19.354 |
| hv_tap | VSS substrate tie and VDDH NWell tie | 1.44 x 5.04 | 7.2576 |
| hv_fill | wells, implant, oxide and rails | 0.48 x 5.04 | 2.4192 |
| ls_lh_cc_x1 | Y = A, A on VDDL, Y on VDDH: the six-transistor translator, R = 17 with m1 0.76 um long, with a keeper pair, a thin-oxide input inverter and an output inverter whose 0.65 um NMOS steps across the VDDL band | 12.48 x 5.04 | 62.899 |
| ls_lh_cr_x1 | as ls_lh_cc_x1, each pull-up in series with a PMOS gated as its branch's pull-down; R = 11 | 12.48 x 5.04 | 62.899 |
| ls_lh_cc_x4 | as ls_lh_cc_x1 with a tapered output, a small inverter on Q then a four-finger one, their NMOS fingers 0.80 um; R = 17 with m1 0.85 um long | 15.84 x 5.04 | 79.834 |
| ls_lh_cm_x1 | Y = A through a current mirror: it draws a steady current from VDDH while A is low | 10.56 x 5.04 | 53.222 |
| ls_hl_x1 | Y = A, A on VDDH, Y on VDDL: a thick-oxide inverter on VDDL, its four PMOS fingers in the VDDL island, then a thin-oxide inverter | 10.56 x 5.04 | 53.222 |

Areas are signoff's `CELL.area_um2` figures from `signoff run signoff/deltarail.toml`. The up-shifters
take VDDL on a full-width Metal1 pin strip on the VDDL track and hold their input PMOS in a VDDL
island and their thin-oxide input NMOS beside it, both in one ThickGateOx hole; the latch cells
hold their keeper pair in the PWell above the island (The row template: checks and changes, sections 4, 7 and 8). Their
schematics are sized by every locked row at the typ, slow and sf corners on drawn, extracted variants
(The study: report, sections 1, 2, 9 and 10), mismatch at sf included. NMOS fingers under 1.08 um
keep their channel above the VDDL band and step their source across it (The row template: checks and
changes, section 10). ls_lh_cm_x1 conducts by design
with A low (The study: report, section 6). ls_hl_x1 takes A only on thick gates; its topology was
chosen on schematics by the thin gates' voltage and the worst edge together (The study: report,
section 8). All eleven row cells are placed
and routed in the shifter bank, with VDDL as a net of its own (The shifter bank), and have Liberty
with both supplies at the three locked corners and Verilog views (Characterisation).
