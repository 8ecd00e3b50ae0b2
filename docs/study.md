# The study: sizing the up-shifters

We size the two central up-shifters on their schematics first, so that they can be drawn, and leave
the choice on extracted netlists to the ratio sweep (Architecture, section 5.5).

| cell | circuit | R |
|---|---|---|
| ls_lh_cc_x1 | input inverter on VDDL; pull-downs m2 (gate A) and m4 (gate A_N); cross-fed pull-ups m1 and m3; output inverter on VDDH from Q_N, so Y = A | 11 |
| ls_lh_cr_x1 | as ls_lh_cc_x1, with m1 in series with m5 (gate A) and m3 with m6 (gate A_N) | 11 |

Both use sg13_hv devices only. The pull-ups (m1, m3, m5, m6) are 0.30/0.45 um; m2 and m4 are
R x 0.30 um wide at L = 0.45 um. The input inverter is 1.08/0.45 um (NMOS) and 0.40/0.40 um (PMOS,
in the VDDL island), the output inverter 1.08/0.45 and 0.94/0.40 um, as hv_inv_x1. Ports: A, Y, VDDH,
VDDL, VSS.

The row draws an NMOS finger from 1.08 um (a source contact below the VDDL band and a drain contact
above it) to 1.76 um (NW.d1 under the VDDH band) wide; a PMOS finger at most 0.94 um (The row
template: checks and changes, sections 1 and 5). m2 widths that split into no whole number of such
fingers on the 5 nm grid cannot be drawn: R = 6 and 7 (1.80 and 2.10 um) fall between one finger and
two.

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
  bench with a non-zero exit.

It reads signoff's header and netlist from `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` when signoff runs
it as a bench command (`command = "python3 benches/vddl_min.py CELL"`, `cell = "CELL"`), and takes
`--header` and `--netlist` otherwise. Both cells' benches, `vddl_min_ls_lh_cc_x1` and
`vddl_min_ls_lh_cr_x1`, are in the sign-off configuration and run on the extracted netlists (section
3).

## 2 Sizing run

`make study` (`study/size_shifters.py`) writes a variant of each schematic for R = 4 to 12, with m2
and m4 resized and refingered, and runs the bench on each at the three locked corners, with the
kit's mos_tt, mos_ss and mos_sf models. Results: `study/results/sizing.csv` (every variant, with
whether the row can draw it) and `study/results/sizing_choice.csv` (the choice). Run of 2026-12-19,
60 searches on 8 workers, on the schematics as committed here.

Rule: the least R that the row can draw and whose worst corner meets the cell's locked row with 20 mV
to spare sets the number of m2 fingers; we take the largest such R at that number of fingers, since a
wider finger costs no area, and the margin it buys covers what extraction adds.

VDDL_min in V, from that run (sf is the worst corner at every R):

| cell | R | m2 fingers | drawn | typ | slow | sf | row |
|---|---|---|---|---|---|---|---|
| ls_lh_cc_x1 | 8 | 2 | yes | 0.8735 | 0.8699 | 0.9418 | 0.95 |
| ls_lh_cc_x1 | 9 (least) | 2 | yes | 0.8564 | 0.8537 | 0.9220 | |
| ls_lh_cc_x1 | 10 | 2 | yes | 0.8411 | 0.8393 | 0.9049 | |
| ls_lh_cc_x1 | **11 (chosen)** | 2 | yes | 0.8295 | 0.8286 | 0.8914 | |
| ls_lh_cc_x1 | 12 | 3 | yes | 0.8205 | 0.8187 | 0.8825 | |
| ls_lh_cr_x1 | 5 | 1 | yes | 0.8277 | 0.8250 | 0.8941 | 0.90 |
| ls_lh_cr_x1 | 6 | 2 | no | 0.8070 | 0.8025 | 0.8735 | |
| ls_lh_cr_x1 | 7 | 2 | no | 0.7899 | 0.7863 | 0.8546 | |
| ls_lh_cr_x1 | 8 (least) | 2 | yes | 0.7764 | 0.7738 | 0.8393 | |
| ls_lh_cr_x1 | **11 (chosen)** | 2 | yes | 0.7513 | 0.7495 | 0.8079 | |

Both cells take R = 11, m2 and m4 in two fingers of 1.65 um; at sf the spare is 58.6 mV for
ls_lh_cc_x1 and 92.1 mV for ls_lh_cr_x1. With the same pull-downs, the two cells differ only in the
series pull-ups, which the study compares.

The input inverter is thick oxide. A thin-oxide one (sg13_lv, L = 0.13 um) lowers VDDL_min at sf by
3.5 mV in ls_lh_cc_x1 and 7.2 mV in ls_lh_cr_x1 at R = 11, in the same run; we keep thick oxide, which
needs no ThickGateOx hole around either of its devices.

## 3 On the extracted netlists

`signoff run signoff/deltarail.toml` runs `vddl_min_ls_lh_cc_x1` and `vddl_min_ls_lh_cr_x1` on the
netlists that `signoff extract` writes from the drawn cells (capacitance only), at the three corners.
VDDL_min in V from `make test` (its signoff run, 2026-12-19), beside the schematic's at sf from the
sizing run:

| cell | typ | slow | sf | sf, schematic | row |
|---|---|---|---|---|---|
| ls_lh_cc_x1 | 0.8286 | 0.8277 | 0.8905 | 0.8914 | 0.95 |
| ls_lh_cr_x1 | 0.7549 | 0.7558 | 0.8097 | 0.8079 | 0.90 |

At sf extraction moved VDDL_min by -0.9 mV and +1.8 mV, far less than the 20 mV the sizing rule
allowed for it. These are the locked rows' figures: both rows pass.

## 4 Rules the study keeps

These bind the ratio sweep and the benches when they are built, besides the plan's own.

1. R is chosen at sf (mos_sf, VDDH 3.6 V, VDDL 1.08 V, -40 C) for each cell apart: the least R whose
   VDDL_min on the extracted netlist meets the cell's locked row with 20 mV to spare (Design review,
   revision 3: DR-10 and DR-15). ls_lh_cc_x4 is swept on its own variants, since its output stage
   loads the latch.
2. The schematics' R changes only by hand, after the sweep; `tests/test_sizing.py` holds each
   schematic to the R in `study/results/sizing_choice.csv`.
3. One bench a cell, `vddl_min_CELL`, printing `vddl_min`; each joins the sign-off configuration in
   the change that lists its cell, and fault 3 points at its own cell's row (DR-14).
