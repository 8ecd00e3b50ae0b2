# The study: sizing the up-shifters

We size the two central up-shifters by every locked row at once, at the three corners: first on
their schematics, over a wide grid, then on drawn, extracted variants, which set the sizes (The
study: report, section 1). The extracted sweep was rerun after each cell took its keeper pair; the
schematic run below came before the keepers and was not rerun.

| cell | circuit | sizes (W/L, um) | R, m2 side / m4 side |
|---|---|---|---|
| ls_lh_cc_x1 | thin-oxide input inverter on VDDL; pull-downs m2 (gate A) and m4 (gate A_N); cross-fed pull-ups m1 and m3; keepers k1 on Q_N (gate Q) and k2 on Q (gate Q_N); output inverter on VDDH from Q_N, so Y = A | in_n 0.50/0.13, in_p 1.00/0.13; m2, m4 5.10/0.45 in three fingers; m1 0.30/0.76, m3 0.30/0.45; k1, k2 0.30/0.45; out_n 0.65/0.45, out_p 0.30/0.40 | 28.7 / 17 (17 over a 0.45 um pull-up) |
| ls_lh_cr_x1 | as ls_lh_cc_x1, with m1 in series with m5 (gate A) and m3 with m6 (gate A_N) | input inverter and keepers as cc; m2, m4 3.30/0.45 in two fingers; m1, m3, m5, m6 0.30/0.45; out_n 0.65/0.45, out_p 0.30/0.40 | 11 / 11 |
| ls_lh_cc_x4 | ls_lh_cc_x1's latch and keepers; a small inverter on Q, then a four-finger inverter, so Y = A | input inverter and keepers as cc; m2, m4 5.10/0.45 in three fingers; m1 0.30/0.85, m3 0.30/0.45; mid_n 0.80/0.45, mid_p 0.94/0.40; out_n 3.20/0.45 and out_p 3.76/0.40 in four fingers | 32.1 / 17 |
| ls_lh_cm_x1 | thin-oxide input inverter; m3 (gate A_N) draws through the diode m1, mirrored by m2 onto O; m4 (gate A) pulls O down; output inverter from O | input inverter as cc; m1, m2 0.30/0.45; m3, m4 1.08/0.45; out_n 1.08/0.45, out_p 0.40/0.40 | none |

in_n and in_p are sg13_lv devices in one ThickGateOx hole (The row template: checks and changes,
section 7); every other device is sg13_hv. The keepers stand in the PWell above the VDDL island
(section 8 of the same note). Ports: A, Y, VDDH, VDDL, VSS.

## 1 VDDL_min

`benches/vddl_min.py` measures VDDL_min by the definition of Architecture, section 2, on any netlist
of a cell with those ports:
- A stays low for 20 ns, rises to VDDL in 0.1 ns, and falls 25 ns after reaching it; Y carries 10 fF;
- a run passes when Y is below 10 % of VDDH just before the rise, above 90 % of VDDH 20 ns after the
  rise's 50 % point, and below 10 % of VDDH 20 ns after the fall's 50 % point;
- a run at 1.32 V comes first; where it fails, the bench prints `flips_at_top = 0` and no `vddl_min`
  line, so a row on vddl_min fails; otherwise 10 bisection steps over [0.40, 1.32] V follow and the
  least passing VDDL is printed (0.9 mV resolution);
- a run that ngspice ends with an error, or whose four measures are not one number each, stops the
  bench with a non-zero exit and the ngspice line that caused it.

It reads signoff's header and netlist from `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` when signoff runs
it as a bench command, and takes `--header` and `--netlist` otherwise.

## 2 Edges

`benches/edges.py` measures the delay rows' figure, one run a corner:
- A is low for 5 ns, ramps to VDDL in 50 ps, stays high 10 ns and ramps back in 50 ps; Y carries
  10 fF; the time step is at most 2 ps;
- each delay runs from A's 50 % of VDDL to Y's 50 % of VDDH in the same sense;
- an edge counts only where Y sat on the right rail before it (under 10 % of VDDH before the rise,
  over 90 % before the fall) and crosses within 10 ns; one that does not prints no figure, and
  then no `worst_edge_ns` either, so the row fails;
- it prints `rise_ns`, `fall_ns`, `worst_edge_ns` (the greater), and `vddh_energy_fj` and
  `vddl_energy_fj`, the energy each supply gives over the whole cycle; the sizing rule breaks ties on
  the first, and no row gates either.

`tests/test_edges.py` checks it against a closed form: an ideal cell of two switches, 20 kohm up
and 45 kohm down, gives 0.1396 and 0.3129 ns against R C ln 2 = 0.1386 and 0.3119 ns, and
108.76 fJ from VDDH against C VDDH^2 = 108.90 fJ at typ; swapping the two resistors swaps the
printed edges. A second ideal cell that charges 10 fF from VDDL gives C VDDL^2 within 3 %.

For a down-shifter, `--input-supply vdd` swings A to VDDH and times each edge from A's 50 % of VDDH
to Y's 50 % of VDDL, with Y's rails judged against VDDL. An ideal down-shifter of two switches, 30
kohm up to VDDL and 12 kohm down, gives 0.2075 and 0.0827 ns against R C ln 2 = 0.2079 and 0.0832 ns,
and 14.40 fJ from VDDL (`tests/test_edges.py`); the up-shifter's deck is unchanged, line for line.

## 3 Sizing run

`make study` (`study/size_shifters.py`) sweeps each cell's latch, keeping m2 = m4 in two fingers so
that they share one Activ, and leaving the two sides of the latch free, since the side that pulls
Q_N up (m1, with m5 in ls_lh_cr_x1) sets the falling edge:

| cell | m2 = m4 (um) | m1 | m3 | m5 | m6 | variants |
|---|---|---|---|---|---|---|
| ls_lh_cc_x1 | 2.20, 2.40, 2.70, 3.00, 3.30, 3.50 | 0.30 to 0.60 | 0.30, 0.40 | | | 48 |
| ls_lh_cr_x1 | the same | 0.30, 0.45 | 0.30 | 0.30 to 0.80 | 0.30 to 0.60 | 144 |

Each variant is first drawn by `drcells lef`; its area is the LEF's, and one the generator refuses
is reported as not drawn and never measured. Then both benches run on its schematic at typ, slow
and sf with the kit's models.

Rule (Architecture, section 5.5): a variant qualifies when VDDL_min meets the cell's row with 20 mV
to spare and the worst edge meets every gating delay row with 10 % to spare, at every corner; of
those, the least area, then the least VDDH energy per cycle at typ. Where none qualifies, the
largest least margin, each margin taken as a share of its row's limit. ls_lh_cr_x1's typ row is a
stretch row and does not gate.

Run of 2026-12-20 on the schematics as committed: 576 measured points on 8 workers, 972 s on the
wall and 7376 s of CPU. Two ls_lh_cc_x1 variants (m2 3.50 um with m1 0.60 um) cannot be drawn:
m1's gate contact has no room. Results: `study/results/sizing.csv`, `study/results/sizing_choice.csv`.

| cell | qualify | chosen | least margin, set by |
|---|---|---|---|
| ls_lh_cc_x1 | 10 of 46 | m2 3.00, m1 0.30, m3 0.30 | 3.0 %, VDDL_min at sf |
| ls_lh_cr_x1 | 126 of 144 | m2 2.20, m1 0.30, m3 0.30, m5 0.45, m6 0.30 | 2.4 %, VDDL_min at sf |

Every 2-finger variant of a cell draws the same area (53.22 um2 and 60.48 um2), so the VDDH energy
decides, and it varies little: among the qualifying ls_lh_cc_x1 variants, R = 9, 10 and 11 draw
344.20, 344.02 and 345.25 fJ a cycle. sf sets VDDL_min in all 192 measured variants; slow sets the
worst edge in 168 and sf in 24.

The chosen variants on their schematics, from that run (VDDL_min in V, edges rise/fall in ns):

| cell | VDDL_min typ / slow / sf | typ | slow | sf | VDDH energy at typ |
|---|---|---|---|---|---|
| ls_lh_cc_x1 | 0.8348 / 0.8304 / 0.9013 | 0.254 / 0.393 | 0.534 / 0.703 | 0.432 / 0.458 | 344.02 fJ |
| ls_lh_cr_x1 | 0.7890 / 0.7827 / 0.8582 | 0.272 / 0.476 | 0.550 / 0.818 | 0.436 / 0.446 | 311.82 fJ |

In ls_lh_cr_x1 a wider m5 trades VDDL_min for the falling edge: at m2 2.20 um, m5 from 0.30 to
0.80 um moves the typ fall from 0.522 to 0.432 ns and VDDL_min at sf from 0.845 to 0.885 V.

This run's choice is a first pass on schematics, without keepers and by the rule as it then stood
(VDDL_min and the worst edge only). The sweep of drawn, extracted variants first chose R = 11 for
ls_lh_cc_x1 and R = 9 for ls_lh_cr_x1; rerun with keepers, it chose R = 16 and R = 10, and with
longer pull-ups in ls_lh_cc_x1, R = 14 with m1 0.85 um and m3 0.80 um long; with the output NMOS
swept jointly with m1's length, R = 17 with m1 0.75 um and a 0.65 um output NMOS for ls_lh_cc_x1 and
R = 11 with a 0.65 um output NMOS for ls_lh_cr_x1, and with the VDDL ramp at a 0.1 ns step, m1
0.76 um in ls_lh_cc_x1 (The study: report, sections 1 and 2), which the
schematics now hold. This schematic grid does not vary lengths or the output NMOS, and the
committed sizing tables predate the keepers. Its m2 widths 4.20, 4.80 and 5.10 um were added as the
extracted sweep chose them, so that the grid holds each schematic's own point; the tables were not
rerun with them.

## 4 On the extracted netlists

`signoff run signoff/deltarail.toml` runs `vddl_min_CELL`, `edges_CELL`, `supply_states_CELL` and
`stress_CELL` on the netlists that `signoff extract` writes from the drawn cells (capacitance only).
From `signoff run signoff/deltarail.toml` inside `.ci/run` on a clean clone of this revision,
2026-12-21, at the sizes of the table at the top; each figure at typ / slow / sf:

| row's figure | ls_lh_cc_x1 | ls_lh_cr_x1 | ls_lh_cc_x4 | ls_lh_cm_x1 | bound |
|---|---|---|---|---|---|
| VDDL_min (V) | 0.8537 / 0.8438 / 0.9238 | 0.8070 / 0.7926 / 0.8825 | 0.8555 / 0.8456 / 0.9256 | 0.6066 / 0.6048 / 0.6740 | 0.95 (0.90 for cr) |
| worst edge (ns) | 0.6125 / 1.0734 / 0.5568 | 0.6527 / 1.1381 / 0.5821 | 0.5283 / 0.8782 / 0.4540 | 0.4576 / 0.8520 / 0.5170 | 1.32; 0.63 at typ (a stretch row for cr) |
| VDDH energy of one cycle (fJ) | 388.42 / 323.80 / 492.00 | 346.81 / 285.95 / 443.43 | 680.53 / 554.18 / 890.13 | no row | 800, 390 at typ; 1600, 780 at typ for x4 |
| leakage, worst input state (pW) | 51.90 / 596.71 / 12.43 | 51.33 / 563.86 / 12.41 | 53.36 / 724.86 / 13.81 | 168.1 / 65.3 / 146.7 uW, the stretch row static | 1000; 100 at typ; 30 uW for cm |
| I(VDDH) with VDDL off (pA) | 0.86 / 67.98 / 0.09 | 0.64 / 52.88 / 0.08 | 1.43 / 145.77 / 0.47 | 0.73 / 47.05 / 0.07 | 1000 |
| VDDL ramp charge from VDDH (pC) | 3.90 / 2.40 / 6.91 | 3.48 / 2.05 / 6.13 | 3.19 / 1.99 / 5.59 | no row | 7.0 |
| greatest thin-oxide voltage (V) | 1.20 / 1.08 / 1.08 | 1.20 / 1.08 / 1.08 | 1.20 / 1.08 / 1.08 | 1.20 / 1.08 / 1.08 | 1.32 |

Every gating row of the four cells passes. ls_lh_cr_x1's worst edge at typ is over its stretch row
by 23 ps; ls_lh_cm_x1's static power is over its stretch row at every corner, by design (The study:
report, section 7). The spares the sizing rule could not meet are in The study: report, section 2.

## 5 Why the input inverter is thin oxide

Until this revision both cells had a thick-oxide input inverter (sg13_hv, 1.08/0.45 and 0.40/0.40
um). The first sizing run measured VDDL_min alone, found that a thin inverter lowered it at sf by
only 3.5 mV (cc) and 7.2 mV (cr) at R = 11, and kept thick oxide to spare the ThickGateOx holes.
That run never looked at the edges. At VDDL = 1.2 V the thick PMOS has a few hundred mV of gate
drive, so A_N rises late, m4 turns on late, and Y falls late. The sizing run keeps that inverter as
a reference variant of each cell at the cell's own sizes (R = 11 and R = 9); on its schematic it
falls in 1.535 ns (cc) and 1.501 ns (cr) at typ, and in 2.877 and 2.721 ns at slow, over both delay
rows, where the thin inverter at the same sizes falls in 0.397 and 0.488 ns at typ (`make study` of
2026-12-20).

## 6 Rules the study keeps

These bind the sweep of extracted variants and the benches, besides the plan's own.

1. Each cell is sized apart on its extracted variants by the rule of section 3, which on extracted
   variants also weighs energy at every corner, the VDDL-off current and the ramp charge, each with
   10 % to spare (DR-24); ls_lh_cc_x4 is swept on its own variants, since its output stage loads the
   latch (DR-10, DR-15, DR-17). Where no variant meets every spare, the largest least margin is
   taken among the variants that meet every row at its bound, and among all only where none does:
   a least margin set by one spare that no variant reaches would otherwise buy a variant that fails
   another row (The study: report, section 6).
2. The schematics change only by hand, after a sizing run; `tests/test_ratio_sweep.py` holds each
   schematic to `study/results/ratio_choice.csv` and that choice to `study/results/ratio_sweep.csv`,
   and `tests/test_sizing.py` holds the schematic run's choice to its own table.
3. One bench a cell and row, `vddl_min_CELL`, `edges_CELL`, `supply_states_CELL` and `stress_CELL`;
   each joins the sign-off configuration in the change that lists its cell, and each fault points at
   its own cell's row (DR-14).
4. A supply state is reached as a chip reaches it: a transient from a held output, then the DC point
   seeded from its end; a bench fails where ngspice drops the seed (DR-22).

## 7 Fault 3: m2 weakened

`tests/faults/half_m2.patch` cuts m2 of ls_lh_cc_x1 in the schematic from three fingers of 1.70 um to
one. Half of m2, 2.55 um, would need m2's fingers to differ from m4's, with which they share one
Activ, and two fingers keep two thirds; one finger is the nearest cut at or past half that the row
draws. The layout follows the schematic and lvs still matches. The [[fault]] half_m2 (build `make
gds CELL=ls_lh_cc_x1`) is caught by the row vddl_min_ls_lh_cc_x1: VDDL_min rises to 0.9489 / 0.9346
/ 1.0397 V at typ / slow / sf against 0.95 V (`signoff run signoff/deltarail.toml` inside `.ci/run`
on a clean clone of this revision, 2026-12-21, faults); the same cut on the schematic needs 1.0388 V
at sf (`benches/vddl_min.py` by hand, 2026-12-21).

## 8 The keepers' fault

`tests/faults/no_keepers.patch` takes the keeper pair out of ls_lh_cc_x1's schematic and generator
together, so lvs still matches. The [[fault]] no_keepers (build `make gds CELL=ls_lh_cc_x1`) is caught
by the row vddl_off_ls_lh_cc_x1: held high with VDDL off, Q_N leaks up and the output stage draws
30.15 uA from VDDH at sf against 1 nA (the same run). The patch takes the keepers out of the latch that
ls_lh_cc_x4 shares, but the fault rebuilds ls_lh_cc_x1 alone.
