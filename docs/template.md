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
| N+ Activ | y <= 1.69 | NW.d1 (0.62) below the NWell band |
| NWell band | y 2.31 to 5.66, x -0.24 to w + 0.24 | template.nwell_y0, e_nw 0.62, nwell_side |
| P+ Activ in the band | y >= 2.93, x from 0.38 to w - 0.38 | NW.c1 (0.62) inside the band, also at a row's end |
| pSD band | y 2.53 to 4.64, x 0 to w | template.psd_y0, psd_y1 |
| PMOS gate | y <= 4.24 | pSD.i1 (0.40) inside the pSD band |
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
| drc: the kit's KLayout deck, main and maximal, each cell between hv_taps | hv_fill, hv_tap, hv_inv_x1 | no violation | `signoff run signoff/deltarail.toml` (drc) |
| abutment: every pair and flip of the row cells, in rows that share rails | hv_fill, hv_tap, hv_inv_x1 | no violation | the same run (abutment) |

Not yet run: the check of Architecture, section 4.3 beside VDDL islands of both kinds (thin and thick
PMOS). It needs the island test cells, which are drawn with the level shifters.

## 4 Rules for the VDDL island, from the second review

These bind every cell with a VDDL island (Architecture, section 4.2) when it is drawn:
- the VDDH NWell band is cut over the island column from y = 2.31 um up to H - e_nw only; a
  continuous VDDH NWell strip from y = H - e_nw to H + e_nw stays across the column, so that the
  band between two islands of a bank still reaches an hv_tap along the row (Design review: cases of
  the second review, case 2). The island's top, at most H - e_nw - 1.80 um, keeps NW.b1 from it.
