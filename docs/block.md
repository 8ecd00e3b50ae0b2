# The shifter bank: the central cells in a routed block

We place and route the central cells in one block, `shifter_bank`, so that the row template is
judged where it counts: cells abutting in both row orientations, taps at the latch-up distance, and
VDDL carried as a net of its own from a block pin to every shifter. signoff's routed check runs the
kit's DRC decks and LVS on the block's GDS.

## 1 Netlist

`block/shifter_bank.v`, structural, written by hand: eight ls_lh_cc_x1, eight ls_lh_cr_x1 and four
ls_lh_cc_x4, each driving one hv_inv_x1; four ls_lh_cm_x1, each into an iso_lo_x1 under the one ISO
input; four ls_hl_x1 from VDDH inputs to VDDL outputs; four hv_buf_x2 on VDDH inputs, and one
hv_tie. The flow adds hv_tap and hv_fill, so the block holds every row cell drawn so far.

| port | direction | domain | drives or is driven by |
|---|---|---|---|
| a_cc[7:0] | input | VDDL | A of ls_lh_cc_x1 cc0..cc7 |
| a_cr[7:0] | input | VDDL | A of ls_lh_cr_x1 cr0..cr7 |
| y_cc[7:0] | output | VDDH | Y of hv_inv_x1 cc0_out..cc7_out, so y_cc = !a_cc |
| y_cr[7:0] | output | VDDH | Y of hv_inv_x1 cr0_out..cr7_out |
| a_x4[3:0] | input | VDDL | A of ls_lh_cc_x4 x40..x43 |
| a_cm[3:0] | input | VDDL | A of ls_lh_cm_x1 cm0..cm3 |
| y_x4[3:0] | output | VDDH | Y of hv_inv_x1 x40_out..x43_out |
| y_cm[3:0] | output | VDDH | Y of iso_lo_x1 cm0_iso..cm3_iso, so y_cm = a_cm & !iso |
| iso | input | VDDH | ISO of iso_lo_x1 cm0_iso..cm3_iso |
| a_hl[3:0] | input | VDDH | A of ls_hl_x1 hl0..hl3 |
| y_hl[3:0] | output | VDDL | Y of ls_hl_x1 hl0..hl3 |
| a_buf[3:0] | input | VDDH | A of hv_buf_x2 buf0..buf3 |
| y_buf[3:0] | output | VDDH | Y of hv_buf_x2 buf0..buf3 |
| y_hi, y_lo | output | VDDH | HI and LO of hv_tie tie0 |
| VDDH, VDDL, VSS | supply | | block pins on Metal2 |

## 2 Flow

`make block` runs `block/flow.tcl` in OpenROAD, then `block/def_to_gds.py` in klayout.db. The flow
reads the kit's technology LEF, `lef/deltarail_site.lef`, the committed LEF of each cell and the
cells' typ Liberty, and the template's numbers, LU.a, LU.b, V1.a and V1.b from the rule table.

- **Floorplan.** Rows of hvsite, alternating R0 and MX, enough for a square core at 70 %
  utilisation. One row height of margin top and bottom, 12 sites left and right. Tracks follow the
  cells: Metal1 and Metal3 at y = 0.42 k, Metal2 and Metal4 at x = core + 0.24 + 0.48 j.
- **Taps.** `tapcell` with hv_tap at d = 18 um, LU less the tap's width. tapcell staggers the
  rows by d; a row that ends before d would get no tap, so the core is at least d plus one tap
  wide, and the flow stops if any row holds none.
- **Power grid**, drawn with odb as special wires:
  - VDDH and VSS on Metal1 rails, 0.44 um, over the cells' own rails;
  - VDDL on a 0.26 um Metal1 rail over each row's VDDL track: y + 0.84 um in an R0 row, y + 4.20 um
    in an MX row. In a shifter it lies on the cell's VDDL pin strip; every other cell keeps that
    band free of Metal1;
  - three Metal2 straps, 0.62 um, in each side margin (VDDL 1.20 um from the core, VDDH 2.40 um,
    VSS 3.60 um), each landing on its own net's rails with two Via1 cuts;
  - block pins VDDH, VDDL and VSS on the top ends of the right-hand straps.
- **Signal pins** on Metal3, inputs on the left edge and outputs on the right.
- **Placement**: global, detailed, `optimize_mirroring`, then hv_fill in every gap.
- **Routing**: global and detailed, signals on Metal2 to Metal4. The flow stops if the router
  leaves a violation.
- **Views**: `build/block/shifter_bank.def` and `.odb`, then `shifter_bank.gds`: the DEF read by
  KLayout with the cells' LEF for placement and each cell's own GDS from `build/gds/` for its
  layout. The converter stops on a placed cell that has no GDS or no LEF.

A netlist that names a cell with no LEF stops the flow at `link_design`, with OpenROAD's
ORD-2013 naming the instance and the cell.

## 3 Results

From `make block` (the flow's own summary line in `build/block/flow.log`) and `signoff run
signoff/deltarail.toml` (routed):

| figure | value |
|---|---|
| core | 54.72 x 55.44 um = 3033.677 um2, 11 rows |
| die | 66.24 x 65.52 um |
| cells and taps | 2218.406 um2: 61 cells and 15 hv_tap |
| utilisation | 73.1 % |
| routed_instances | 409, hv_fill included |
| routed drc (kit's main and maximal decks) | no violation |
| routed lvs | 354 devices match, VDDL a net of its own |

The [[fault]] vddl_rail_unflipped draws each MX row's VDDL rail as if the row were R0; routed's lvs
catches it, with VDDH and VDDL shorted (`signoff run signoff/deltarail.toml --only faults`).

The area and utilisation agree with a hand sum: 8 x 62.8992 (ls_lh_cc_x1) + 8 x 62.8992 (ls_lh_cr_x1)
+ 4 x 79.8336 (ls_lh_cc_x4) + 4 x 53.2224 (ls_lh_cm_x1) + 4 x 53.2224 (ls_hl_x1) + 20 x 9.6768
(hv_inv_x1) + 4 x 19.3536 (hv_buf_x2) + 4 x 19.3536 (iso_lo_x1) + 9.6768 (hv_tie) + 15 x 7.2576
(hv_tap) = 2218.406 um2, over 54.72 x 55.44 um.
These figures are from `make block` and `signoff run signoff/deltarail.toml` inside `.ci/run` on a
clean clone of this revision, 2026-12-21. LVS
counts 10 devices in each ls_lh_cc_x1, 12 in each ls_lh_cr_x1 and ls_lh_cc_x4, 8 in each ls_lh_cm_x1,
4 in each ls_hl_x1 (in_p's four fingers count as one device), 2 in each of the 20 hv_inv_x1, 4 in each
hv_buf_x2, 6 in each iso_lo_x1 and 2 in hv_tie: 354.

`make picture` writes `build/block/shifter_bank.png` from the block's GDS through KLayout's layout
view, with the kit's layer properties.

## 4 Not checked here

- Timing, antennas and metal density: signoff's routed check leaves them out. The flow reads the
  cells' typ Liberty, but no SDC is set and no timing is reported.
- IR drop is not computed. The straps stand only in the margins; a wider block would want straps
  across its core.
- Placement is not timing-driven.
- The block holds every row cell, but not yet as the specification's bank, and the bank's
  power-sequence bench is not written (open:block:every).
- No UPF is written. The plan records (Architecture, section 5.6) that OpenROAD 26Q2's read_upf
  refuses create_supply_port, create_supply_net and set_domain_supply_net, and accepts a domain
  element, an isolation signal and an interface cell that do not exist without a message, so a UPF
  file here would be checked by nothing. We have not rerun those probes. The power intent lives in
  the Liberty pg_pins and the flow's global connections (`block/flow.tcl`); the bank's power-sequence
  bench is not written yet.
