# The shifter bank: the central cells in a routed block

We place and route the central cells in one block, `shifter_bank`, so that the row template is
judged where it counts: cells abutting in both row orientations, taps at the latch-up distance, and
VDDL carried as a net of its own from a block pin to every shifter. signoff's routed check runs the
kit's DRC decks and LVS on the block's GDS.

## 1 Netlist

`block/shifter_bank.v`, structural, written by hand, is the bank a chip would put between its 1.2 V
core and its 3.3 V logic:
- eight up channels, two of each up-shifter (ls_lh_cc_x1, ls_lh_cr_x1, ls_lh_cc_x4, ls_lh_cm_x1), each
  into an iso_lo_x1 under the one buffered ISO net; the even channels then drive an hv_buf_x2, the
  odd ones their output straight;
- three down channels of ls_hl_x1, from VDDH inputs to VDDL outputs; the spare one has its input held
  low by hv_tie;
- ISO buffered by two hv_inv_x1.

The flow adds hv_tap and hv_fill, so the block holds every row cell.

| port | direction | domain | drives or is driven by |
|---|---|---|---|
| a_up[7:0] | input | VDDL | A of up0..up7: ls_lh_cc_x1 (0, 1), ls_lh_cr_x1 (2, 3), ls_lh_cc_x4 (4, 5), ls_lh_cm_x1 (6, 7) |
| y_up[7:0] | output | VDDH | a_up & !iso: Y of hv_buf_x2 up0_out, up2_out, up4_out, up6_out and of iso_lo_x1 up1_iso, up3_iso, up5_iso, up7_iso |
| iso | input | VDDH | A of hv_inv_x1 iso_in; iso_out drives ISO of every iso_lo_x1 |
| a_dn[1:0] | input | VDDH | A of ls_hl_x1 dn0, dn1 |
| y_dn[2:0] | output | VDDL | Y of ls_hl_x1 dn0, dn1 and dn_spare, whose A is hv_tie's LO |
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
| core | 38.40 x 35.28 um = 1354.752 um2, 7 rows |
| die | 49.92 x 45.36 um |
| cells and taps | 1003.968 um2: 26 cells and 9 hv_tap |
| utilisation | 74.1 % |
| routed_instances | 180, hv_fill included |
| routed drc (kit's main and maximal decks) | no violation |
| routed lvs | 166 devices match, VDDL a net of its own |

The [[fault]] vddl_rail_unflipped draws each MX row's VDDL rail as if the row were R0; routed's lvs
catches it, with VDDH and VDDL shorted (`signoff run signoff/deltarail.toml --only faults`).

The area and utilisation agree with a hand sum: 2 x 62.8992 (ls_lh_cc_x1) + 2 x 62.8992 (ls_lh_cr_x1)
+ 2 x 79.8336 (ls_lh_cc_x4) + 2 x 53.2224 (ls_lh_cm_x1) + 3 x 53.2224 (ls_hl_x1) + 2 x 9.6768
(hv_inv_x1) + 4 x 19.3536 (hv_buf_x2) + 8 x 19.3536 (iso_lo_x1) + 9.6768 (hv_tie) + 9 x 7.2576
(hv_tap) = 1003.968 um2, over 38.40 x 35.28 um. These figures are from `make block` and `signoff
run signoff/deltarail.toml --only routed` on this revision, 2026-12-21. LVS counts 10 devices in each
ls_lh_cc_x1, 12 in each ls_lh_cr_x1 and ls_lh_cc_x4, 8 in each ls_lh_cm_x1, 4 in each ls_hl_x1 (in_p's
four fingers count as one device), 2 in each hv_inv_x1, 4 in each hv_buf_x2, 6 in each iso_lo_x1 and
2 in hv_tie: 166.

`make picture` writes `build/block/shifter_bank.png` from the block's GDS through KLayout's layout
view, with the kit's layer properties.

## 4 Power sequence

`block/sequence.py` takes the bank through the sequence a chip runs, as one transient on the cells'
extracted netlists (`build/extracted/CELL.spice`, one include a cell); the routed wires are not in
the deck. It reads the bank's Verilog bit by bit and each cell's pins and supplies from
`char/cells.toml`. VDDH, VDDL and VSS reach every cell through its supply ports, and each output
carries 10 fF.

| phase | starts (ns) | what moves |
|---|---|---|
| both_up | 0 | both supplies up, ISO low; each input toggles at 5 ns and back at 20 ns |
| isolated | 35 | ISO rises |
| vddl_off | 50 | VDDL falls to 0 V in 1 us and is held 2 us; the VDDH inputs toggle at 1550 ns and back at 2050 ns |
| vddl_up | 3050 | VDDL rises in 1 us, the VDDL inputs on the inverse of their held pattern |
| released | 4065 | ISO falls; each input toggles at 4080 ns and back at 4095 ns; the run stops at 4110 ns |

Edges take 50 ps, each input to its own supply, and a high VDDL input rides VDDL's ramps. Each
supply's data inputs alternate 1, 0, ... from the first bit, so each pair of up-shifters goes into
the hold with one output of each level and comes back through the ramp against it. The step is at
most 1 ns (`MAX_STEP`), so the run takes at least 4110 steps; ngspice adds its own at edges and flips
(4331 to 4340 points).

- `iso_out_frac`: the isolated output furthest from VSS, signed, over VDDH, from 10 ns after ISO
  rises to ISO's fall. An output counts as isolated when it leaves on VDDH from a VDDL input, found by
  tracing its channel, so a channel wired around its iso_lo_x1 still counts.
- `vddl_off_na_per_shifter`: the magnitude of I(VDDH) at a DC point of the whole bank with VDDL at
  0 V and each input at its level at the hold's end, every node seeded from the hold's end with
  `.nodeset`, over the up-shifters, in nA. A seed that ngspice drops, or gmin or source stepping,
  fails the run.
- `follows`: 1 when every output stands within 10 % of its own supply of its channel's input level
  from 10 ns after each edge (ISO's fall and both input edges) to the next; a tied channel follows its
  tie.
- `thin_oxide_v`: the greatest gate-to-drain, source or body voltage of any sg13_lv device at the end
  of each phase and at the DC point. Each of their nodes must move under 10 mV over the last 5 ns of a
  phase.

`make sequence-bank` runs the three locked corners in parallel under `build/sequence/CORNER`, then
`block/sequence.py --judge build/sequence` sets each figure beside its row in the lock and exits
non-zero if one fails or is missing. signoff takes no [[bench]] whose cell is the bank: with `cell =
"shifter_bank"` it stops with "shifter_bank is not in library.cells and has no [[cell]] entry". So
the four rows stand in signoff/pending under a 'tool:' reason, `make test` runs `make sequence-bank`
before signoff, and the two [[fault]] entries of the bank, bank_iso_bypassed and bank_no_keepers,
run it as their command and must print `failed: bank_iso` and `failed: bank_vddl_off`. On the
extracted netlists of this revision (`make sequence-bank`, 2026-12-21):

| corner | iso_out_frac | vddl_off_na_per_shifter | follows | thin_oxide_v (V) | CPU (s) |
|---|---|---|---|---|---|
| typ | 0.0039 | 1.340e-03 | 1 | 1.2001 | 19.8 |
| slow | 0.0040 | 1.310e-01 | 1 | 1.0801 | 19.1 |
| sf | 0.0046 | 3.608e-04 | 1 | 1.0802 | 21.2 |

Every row passes, and the three corners take 60.1 CPU-seconds of the bench's 240. The isolated
outputs move most where a latch flips on the VDDL ramp. Rerun by hand with `MAX_STEP` at 0.25 ns,
that glitch reads -0.0107 at typ and -0.0097 at sf, and the other figures move by under 0.2 %: the
1 ns step misreads the glitch in sign and size, and the glitch itself stays within a ninth of its
bound. The thin-oxide figure is VDDL itself, on the input inverters' gates.

The plan's two faults: with ls_lh_cc_x1 rebuilt without its keeper pair (the fault bank_no_keepers in
signoff's faults check), the bank reads 3741.6 nA per up-shifter at sf; with up1 wired around its
iso_lo_x1 in a copy of the Verilog (by hand, the fault bank_iso_bypassed's patch), `iso_out_frac`
reads 1.0016 at typ.

The VDDL-off current is not all the up-shifters'. At typ the bank draws 10.72 pA, and the
supply-states bench's `vddl_off_y0_i_vddh` and `vddl_off_y1_i_vddh`, summed over the state each
up-shifter holds, give 6.96 pA; `tests/test_sequence.py` checks the two within a factor of 2 at typ.
Rerun by hand with the up-shifters on a VDDH source of their own, the DC point gives them 6.96 pA at
typ and 1.06 pA at sf, as their own benches do; the rest is the VDDH cells' leakage, which at sf
outweighs theirs (the bank draws 2.89 pA), so the factor of 2 would not hold there.

## 5 Not checked here

- Timing, antennas and metal density: signoff's routed check leaves them out. The flow reads the
  cells' typ Liberty, but no SDC is set and no timing is reported.
- IR drop is not computed. The straps stand only in the margins; a wider block would want straps
  across its core.
- Placement is not timing-driven.
- No UPF is written. The plan records (Architecture, section 5.6) that OpenROAD 26Q2's read_upf
  refuses create_supply_port, create_supply_net and set_domain_supply_net, and accepts a domain
  element, an isolation signal and an interface cell that do not exist without a message, so a UPF
  file here would be checked by nothing. We have not rerun those probes. The power intent lives in
  the Liberty pg_pins, the flow's global connections (`block/flow.tcl`) and the power-sequence bench
  of section 4.
