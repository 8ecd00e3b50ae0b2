# The row template: checks and changes

Every deltarail cell is drawn on one row template (Architecture, section 4). Its numbers live in
[template] of the rule table and nowhere else; the edges derived from them are computed by
`crates/cells/src/template.rs` from the kit's rule values. This note records what was checked, what
changed against the plan, and why.

## 1 The template's edges

Lengths in um, y measured from the VSS edge of a cell of height H = 5.04 um.

| edge | value | set by |
|---|---|---|
| VSS rail, Metal1 | y -0.22 to 0.22 | template.rail_width 0.44 |
| VDDH rail, Metal1 | y 4.82 to 5.26 | template.rail_width 0.44 |
| VDDL track, Metal1 | y 0.71 to 0.97 | track 2, template.vddl_width 0.26 >= V1.a + 2 V1.c = 0.21 (DR-2) |
| VDDL band, no other Metal1 | y 0.53 to 1.15 | the track widened by M1.b (0.18) on each side |
| N+ Activ | y >= 0.30 | template.nactiv_vss (section 2) |
| N+ Activ | y <= 2.06 | NW.d1 (0.62) below the NWell band |
| NMOS finger | 1.08 to 1.76 wide, or 0.30 to 0.98 wide from y = 1.08 | source contact below the VDDL band, drain contact above it (Cnt.c, Cnt.a); NW.d1. Narrower: the channel above the band, each source stepped across it (section 10), down to the kit's least sg13_hv_nmos width |
| NWell band | y 2.68 to 5.66 (2.98 tall), x -0.24 to w + 0.24 | template.nwell_y0, e_nw 0.62, nwell_side (section 5) |
| P+ Activ in the band | y >= 3.30, x from 0.38 to w - 0.38 | NW.c1 (0.62) inside the band, also at a row's end |
| pSD band | y 2.90 to 4.64, x 0 to w | template.psd_y0 (pSD.i1 below the lowest P+ Activ), psd_y1 |
| PMOS gate | y <= 4.24, so a PMOS finger is at most 0.94 wide | pSD.i1 (0.40) inside the pSD band |
| ThickGateOx | x -0.27 to w + 0.27, y -0.27 to 5.31 | template.tgo_overhang = TGO.a |
| hv_tap substrate tie pSD | y 0.155 to 0.515 | pSD.b / 2 from the VSS edge: two facing ties keep pSD.b (0.31); the other row's NMOS gates at -0.30 keep pSD.j1 (0.40) |
| hv_tap substrate tie P+ Activ | y 0.185 to 0.485, contacts y 0.255 to 0.415 | pSD.c1, Cnt.c; its Metal1 ends below the VDDL band |
| hv_tap NWell tie N+ Activ | y 4.67 to 5.04 | pSD.d1 (0.03) above the pSD band; it reaches the VDDH edge, so that the ties of two facing taps merge instead of standing 0.10 apart (Act.b 0.21) |
| e_nw | 0.62 | NW.e1 (0.62) above that tie, which reaches the VDDH edge |

Signal pins are vertical Metal1 strips on Metal2 tracks (x = 0.24 + 0.48 j), each wide enough for a
Via1 with V1.c on both sides (0.21 um) and covering at least two Metal1 tracks of k = 3..10.
`crates/cells/src/conform.rs` checks these template rules in every generated cell: the generator
refuses a cell that breaks one, and `cargo test` holds each rule with a case one grid step past it.

## 2 Change: N+ Activ from 0.30 um, not 0.31 um

Architecture, section 4.1 puts N+ Activ at least 0.31 um from the VSS edge. With that edge an NMOS
source contact cannot reach the VSS rail: the contact sits Cnt.c (0.07) inside Activ, so from
y = 0.38 to 0.54, and its Metal1 (M1.c 0.00) ends at y = 0.54, 0.17 um below the VDDL track (M1.b
0.18). No Metal1 may cross the VDDL band, so every NMOS source would need a Metal2 strap over the
band. At 0.30 um the contact runs y 0.37 to 0.53 and its Metal1 keeps exactly M1.b from the track.

What the 0.31 um guarded still holds at 0.30 um:
- NW.d1 across the shared VSS edge: a VDDL island of the facing row starts 0.90 um beyond the edge
  (Architecture, section 4.2), 1.20 um from this row's N+ Activ, against 0.62 um.
- Act.b between the N+ Activ of two facing rows: 0.60 um against 0.21 um.
- pSD.d and pSD.j1 against hv_tap's substrate-tie pSD in the facing row, which starts 0.155 um
  beyond the edge: 0.455 um against 0.18 and 0.40 um.

Run: `signoff run signoff/deltarail.toml` (drc, abutment) passes for hv_fill, hv_tap and
hv_inv_x1 with this edge (section 3).

## 3 Checks run

| check | cells | result | run |
|---|---|---|---|
| drc: the kit's KLayout deck, main and maximal, each cell between hv_taps | hv_fill, hv_tap, hv_inv_x1, ls_lh_cc_x1, ls_lh_cr_x1 | no violation | `signoff run signoff/deltarail.toml` (drc) |
| abutment: every pair and flip of the row cells, in rows that share rails | the same five | no violation | the same run (abutment) |
| drc and abutment of the template's check (Architecture, section 4.3) | island_lv_test (the thin-oxide input stage of section 7: sg13_lv_pmos 1.00 um in the island, sg13_lv_nmos 0.50 um beside it, one ThickGateOx hole), island_hv_test (sg13_hv_pmos, W = 0.30 um), hv_inv_x1, hv_tap, hv_fill | no violation; 55 side-by-side junctions in 12 rows | `make template-test`, i.e. `signoff run signoff/template_test.toml --only drc,abutment` |

The island test cells are drawn by the same island code as the shifters, from schematics of their
own under `tests/cases/island/`; their GDS and LEF go to `build/island_test/`. Both runs are part of
`make test`, so CI runs them.

## 4 The VDDL island

Every cell with a VDDL island (Architecture, section 4.2) is drawn by `crates/cells/src/island.rs`:
- the island's NWell starts at y = 0.90 um (NW.b1 / 2) and must end by y = 2.62 um (H - e_nw -
  NW.b1); the generator refuses a PMOS that does not fit, and `cargo test` holds both limits one grid
  step past them (a thick PMOS up to W = 0.48 um, a thin one up to 1.10 um);
- inside it, from the left: the NWell tie (0.30 x 0.41 um, Act.d), pSD.d1, then the PMOS with its
  source on VDDL, pSD enclosing its Activ (pSD.c) and gate (pSD.i1 or pSD.i); NW.c1 or NW.c and NW.e1
  or NW.e as the oxide requires;
- one VDDL Metal1 strap joins the VDDL track to the tie and the source; it is the only Metal1 other
  than the track in the VDDL band, and is part of the VDDL pin;
- a thin-oxide PMOS gets a ThickGateOx hole around tie and PMOS (TGO.b in x, TGO.d in y);
- the VDDH band is cut over the island column, NW.b1 either side of the island, from the band's lower
  edge up to H - e_nw only; a continuous VDDH NWell strip from H - e_nw to H + e_nw stays across the
  column, so that the band between two islands of a bank still reaches an hv_tap along the row
  (the design review table, DR-11); at the cell's left edge the band keeps 0.62 um
  (NW.a) with its overhang;
- NMOS devices sit in the column's margins, NW.d1 from the island.

`conform.rs` checks every generated cell's islands: y from 0.90 to 2.62 um, and NW.b1 (Euclidean)
from the cell's own band pieces and from a neighbour's band overhanging either side edge by 0.24 um.
`cargo test` holds each with a case one grid step past it.

## 5 Change: the NWell band 2.98 um tall, not 3.35 um

The kit's deck makes nBuLay from every NWell wider than 2.99 um (NWell sized by -1.495 um, then by
+0.495 um) and checks NBL.b (1.50 um, space or notch) on it. With the band from y = 2.31 um (3.35 um
tall), each band alone made nBuLay. Where two facing rows had island columns whose ends left their
bands overlapping over less than 3 um, the band of each row made a piece of its own, and the two pieces
stood diagonally 0.80 um apart: `signoff run signoff/deltarail.toml` (abutment) failed NBL.b six times,
first in ls_lh_cc_x1 facing ls_lh_cr_x1.

With the band 2.98 um tall, no band makes nBuLay alone; nBuLay forms only where both facing rows have
their band over 2.99 um or more, and pieces are parted by a whole island column (5.47 um for the
thin-oxide test island, 6.43 um for the shifters) plus 1.0 um on each side. The band's lower edge moved from y = 2.31 to 2.68 um, and with it:
- P+ Activ starts at y = 3.30 um, so a PMOS finger is at most 0.94 um wide; hv_inv_x1's PMOS and the
  shifters' output PMOS are 0.94 um wide (they were 1.31 um);
- N+ Activ may reach y = 2.06 um, so an NMOS finger may be 1.76 um wide (it was 1.39 um);
- the pSD band starts at y = 2.90 um, pSD.i1 below the lowest P+ Activ.

Every cell was regenerated, and the runs of section 3 were made after the change.

## 6 The band's VDDH label

No logic cell ties its band (the row's hv_tap does). signoff's lvs names an untied well after the supply
that all bodies of one transistor model share; in a shifter the sg13_hv_pmos bodies lie on two supplies
(VDDH in the band, VDDL in the island, which is tied inside the cell), so the band stayed an unnamed
net and lvs failed. Every cell now carries a VDDH label on NWell.pin over its band, at (w / 2, H); the
island is tied and named by its own tie. With the label, lvs compares each PMOS body with the
schematic: `signoff run signoff/deltarail.toml` (lvs) passes all five cells.

## 7 The thin-oxide input stage

The up-shifters' input inverter is thin oxide (sg13_lv_nmos and sg13_lv_pmos). in_p sits in the
VDDL island as before; in_n sits in the island column's left margin. Both lie in one ThickGateOx
hole, drawn by `input` in `crates/cells/src/stages.rs`. Three things set its shape; none needed a
[template] number to change.

- A thin NMOS cannot take its source contact below the VDDL band. The facing row's ThickGateOx
  reaches 0.27 um (TGO.a) across the shared VSS edge, so thin Activ must start at least 0.54 um
  from that edge (TGO.b), and the band starts at 0.53 um. in_n therefore stands above the band,
  N+ Activ from y = 1.08 um, and its source reaches the VSS rail on a GatPoly jumper that passes
  under the VDDL track, with a contact above the band and one below it.
- The hole starts TGO.f (0.86 um) inside the cell's ThickGateOx edge, at x = 0.59 um, so that the
  oxide left of it is wide enough alone; a neighbour mirrored against the same edge then keeps
  1.18 um of ThickGateOx between the two holes. in_n's Activ starts TGO.b further in, at 0.86 um.
- The hole's bottom lies TGO.d below in_n's gate, at y = 0.74 um: 1.48 um of oxide lie between it
  and the hole of a facing row.

in_n may be 0.41 to 0.98 um wide: below that A's gate contact above in_n comes closer than Gat.b
to the jumper, above it in_n's Activ passes the row's N+ edge (y = 2.06 um). `cargo test` holds
both limits one grid step past each, and that both thin devices lie TGO.b inside the one hole.

island_lv_test is now this input stage alone (in_n 0.50 um, in_p 1.00 um), so the template's check
covers the hole, the jumper and in_n. `make template-test` passes drc and abutment with it beside
island_hv_test, hv_inv_x1, hv_tap and hv_fill, and `signoff run signoff/deltarail.toml` passes drc,
abutment, lvs, pex and lef for both shifters drawn this way (runs of 2026-12-20).

## 8 The keeper pair

Both up-shifters carry two sg13_hv_nmos keepers, k1 on Q_N and k2 on Q, each gated by the other
node. They share one Activ, drawn by `keepers` in `crates/cells/src/up_shifters.rs`, in the PWell that
NW.b1 leaves between the VDDL island and the band strip above it. No [template] number changed.

- The Activ lies at the top of the N+ window there: its top NW.d1 under the strip (y = 3.80 um),
  its bottom at least NW.d1 over the island. Left to right: the drain on the node that arrives on
  Metal1 above, the gate on the node that arrives on GatPoly below, the shared VSS column, the other
  gate, the other drain.
- The pSD band is notched from its lower edge to 0.40 um (pSD.j1) over the Activ, 0.18 um (pSD.d)
  beyond its ends. The band keeps its edges at the cell's sides, so abutment does not see the notch.
- VSS reaches the shared column on Metal1 from in_n's source, up a 0.18 um strip between the A pin
  and in_n's drain and along under the keepers; no Metal1 crosses the VDDL band.
- ls_lh_cc_x1 takes the keepers inside its island column: Q_N comes over on the GatPoly that feeds
  the output gates, Q on Metal1 from its column. In ls_lh_cr_x1, A's GatPoly rises over the island
  to m5, so the keepers stand right of it and the island column widens by what they need past it;
  Q comes on GatPoly from m1's gate and Q_N on Metal1.

The widest keeper is 0.66 um, where the Activ comes within NW.d1 of the island, or less where the
GatPoly under it rises with the pull-downs' fingers. `cargo test` holds both limits one grid step
past each, refuses keepers of two widths, and refuses a schematic without them. drc, abutment, lvs,
pex and lef pass for both shifters with keepers (`signoff run signoff/deltarail.toml`, run of
2026-12-20).

## 9 The shared latch, longer pull-ups and the x4 stage

ls_lh_cc_x1, ls_lh_cc_x4 and ls_lh_cm_x1 draw one latch, `latch()` in `crates/cells/src/up_shifters.rs`:
m4 and m2 on one Activ, m3 and m1 above with their drains over the pull-downs' inner drains. No
[template] number changed.

- Pull-ups longer than the pull-downs move m2, and all right of it, right by the difference of the
  lengths, so that m1's drain still stands over m2's; the shared VSS source grows into bare
  diffusion, filled with Activ. Shorter pull-ups move m1 instead. ls_lh_cc_x1 with m1 0.85 um and
  m3 0.80 um long is two sites wider, 12.96 um.
- ls_lh_cr_x1's PMOS chain already stands NW.c1 inside the band's edge, so there m1 or m5 longer
  than the pull-downs moves m2, m4 and all right of them right by the difference, and m6's gate stays
  over m4's first. It stays 12.48 um wide up to m1 at 0.90 um, where a 0.50 um Xout_n ends 10 nm past
  the site and takes one more (12.96 um), as m3 at 0.90 um does. drc, lvs, abutment and lef pass 18
  such variants, m1 0.40 to 0.90 um (`signoff run` on throw-away `drcells gds --as` variants, 2026-12-21).
- In ls_lh_cm_x1 the left PMOS is the diode: its gate contact sits on its own gate, over D's strip,
  and a GatPoly bridge under both PMOS carries D on to m2's gate. It has no keepers and no pSD notch.
- ls_lh_cc_x4's output is a stage of its own in `crates/cells/src/stages.rs`: the small inverter on Q,
  then four NMOS fingers under four PMOS fingers on shared gates, sharing VDDH and VSS columns with
  the small inverter. NMOS and PMOS pitches differ by 50 nm a finger (0.45 against 0.40 um gates), so
  the PMOS row is shifted to keep every gate pair overlapping by 0.30 um or more.
- hv_buf_x2 draws the same buffer stage, `buffer` in `crates/cells/src/stages.rs`, with two fingers,
  on VDDH alone: no VDDL island and no ThickGateOx hole, 3.84 um wide.
- hv_tie stands its NMOS source first and its PMOS drain first, so that HI (the PMOS drain and the
  NMOS gate's contact) and LO (the NMOS drain and the PMOS gate's contact) never cross; no GatPoly
  joins the two gates. It is 1.92 um wide, and its LEF class is CORE, since the writer has no tie class.

drc, abutment, lvs, pex and lef pass for all four (`signoff run signoff/deltarail.toml`, 2026-12-20).
`cargo test` draws each at the lengths and widths its sweep varies, holds each to its area goal, and
refuses what the stages cannot draw: a finger count the x4 stage does not pair, a cm diode whose gate
is not its drain, keepers in a cm schematic.

## 10 The narrow NMOS finger

An NMOS finger narrower than 1.08 um cannot hold a contact on each side of the VDDL band in one
rectangle of Activ. We draw it with its channel above the band and step each source across the band
to its contacts. `nmos_channel` in `crates/cells/src/stages.rs` picks the form; `mos::place_columns`
draws it.

- The channel's N+ Activ runs from y = 1.08 um (Cnt.c under the band's upper edge) up to 1.08 + W,
  at most to the row's N+ edge at 2.06 um. Drain contacts stay in the channel, from y = 1.15 um.
- Each source column keeps its contact below the band (y 0.37 to 0.53 um, as in the wide form), in a
  rectangle of Activ of its own from y = 0.30 um up to the channel, Cnt.c around the contact column.
- That step faces the gate's lower end cap (y 0.90 um), so a stepped column stands Cnt.c + Gat.d =
  0.14 um from its gates instead of Cnt.f = 0.11 um. The PMOS over it takes the same spacing, so gate
  still stands over gate.
- The kit's deck allows it: Gat.d (0.07 um, Euclidean) holds between gate and step, Act.c pairs only
  enclosing edges, and the gate over Activ stays a rectangle (Gat.f).
- A narrow finger beside a column whose contacts a neighbour holds (the buffer's shared source, a
  shifter's output on an even m2's last source) stands apart too: the neighbour's Activ ends Cnt.c
  past the contacts, Gat.d before the narrow gate. Where the narrow channel rises above the
  neighbour's Activ, it ends Gat.d past the neighbour's gate (`step_chain`).

| finger W, um | form |
|---|---|
| under 0.30 | refused: under the kit's least sg13_hv_nmos width |
| 0.30 to 0.98 | channel above the band, sources stepped |
| over 0.98, under 1.08 | refused, naming the device and both windows |
| 1.08 to 1.76 | one rectangle across the band |

The least width comes from the kit: `tech/import_kit.py` writes a [devices] section of the rule
table with the least width and length of the four MOS models, read from the PCells' technology
parameters (sg13g2_tech.json; nmosHV_minW for sg13_hv_nmos). At 0.30 um the drain column holds one
contact (Cnt.a + 2 Cnt.c). `mos::place_columns` refuses any finger under its model's least width.

The narrow form is drawn by `inverter` (hv_inv_x1 and the output stage of ls_lh_cc_x1, ls_lh_cr_x1
and ls_lh_cm_x1), by `buffer` for the small NMOS (ls_lh_cc_x4, hv_buf_x2) and by `fingers`, one or
several fingers (the output of ls_lh_cc_x4 and hv_buf_x2). The pull-downs, keepers and hv_tie keep
the one-rectangle form only. Every cell drawn before keeps its `drcells shapes` output byte for byte.

The runs found two faults in the buffer stage, both fixed:
- hv_buf_x2's A contact sits lower where its pad would leave a notch under Gat.b below the small
  PMOS's gate;
- the middle net's GatPoly, drawn down from its pad to the fingers' bar, crossed a small NMOS whose
  Activ rises above the fingers' and made a transistor there (Gat.b1, lvs). Now only the part over
  the first finger's gate goes down, and always, so that no notch stays between pad and gate (Gat.b).
  The same fault stood for a wide small NMOS wider than the fingers, which no cell draws.

Test cells, drawn from schematics of their own under `tests/cases/narrow/` by the hv_inv_x1 and
hv_buf_x2 generators; their GDS and LEF go to `build/narrow_test/`:

| cell | narrow NMOS |
|---|---|
| narrow_inv_least | Xmn one finger of 0.30 um |
| narrow_inv_mid | Xmn one finger of 0.65 um |
| narrow_buf_two | Xmid_n 0.30 um, Xout_n two fingers of 0.98 um |

| run | cells | result |
|---|---|---|
| `make narrow-test`, i.e. `signoff run signoff/narrow_test.toml --only drc,abutment,lvs` | the three test cells beside hv_inv_x1, hv_tap, hv_fill, hv_buf_x2, ls_lh_cc_x1, ls_lh_cr_x1, ls_lh_cc_x4, ls_lh_cm_x1 | drc and lvs pass every cell; abutment finds no violation on 253 side-by-side junctions in 20 rows |
| drc and lvs on a throw-away configuration of `drcells gds --set` variants (build/narrow_variants) | 44 variants: Xout_n of 0.30, 0.50, 0.65, 0.80 and 0.98 um in ls_lh_cc_x1, ls_lh_cr_x1 and ls_lh_cm_x1; in ls_lh_cc_x4 Xmid_n at the same five, four Xout_n fingers of 0.30, 0.65 and 0.98 um, alone and with Xmid_n as narrow; hv_buf_x2 and hv_inv_x1 at 0.30, 0.65 and 0.98 um; an output of 0.30, 0.65 and 0.98 um on a two-finger m2's last source column in ls_lh_cc_x1 and ls_lh_cm_x1; a wide Xmid_n wider than the fingers (1.30 and 1.76 um in ls_lh_cc_x4, 1.76 um in hv_buf_x2) | all pass |
| `pytest tests/test_narrow.py` | narrow_inv_least, narrow_inv_mid, extracted by `signoff extract signoff/narrow_test.toml` | the extracted sg13_hv_nmos has the schematic's w and l |

`make narrow-test` is part of `make test`. `cargo test` refuses a finger one grid step under the
kit's least width and one on either side of the gap between the forms, draws each form's ends, and
holds each step Gat.d from every gate with its contacts Cnt.c inside, gate over gate in every narrow
stage (runs of 2026-12-21).
