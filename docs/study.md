# The study: sizing the up-shifters

We size the two central up-shifters on their schematics first, so that they can be drawn, and leave
the choice on extracted netlists to the ratio sweep (Architecture, section 5.5).

| cell | circuit | R |
|---|---|---|
| ls_lh_cc_x1 | input inverter on VDDL; pull-downs m2 (gate A) and m4 (gate A_N); cross-fed pull-ups m1 and m3; output inverter on VDDH from Q_N, so Y = A | 10 |
| ls_lh_cr_x1 | as ls_lh_cc_x1, with m1 in series with m5 (gate A) and m3 with m6 (gate A_N) | 7 |

Both use sg13_hv devices only. The pull-ups (m1, m3, m5, m6) are 0.30/0.45 um; m2 and m4 are
R x 0.30 um wide at L = 0.45 um, in fingers of at most 1.08 um, the widest NMOS finger that the row
holds with one contact above the VDDL band. Ports: A, Y, VDDH, VDDL, VSS.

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
`--header` and `--netlist` otherwise. As a check of both harnesses, `signoff sim CONFIG
vddl_min_CELL --schematic`, on a configuration written for the purpose under build/ that listed both
cells with such benches, printed the same VDDL_min as the sizing run below at every corner for the
chosen R of both cells (2026-12-19).

## 2 Sizing run

`make study` (`study/size_shifters.py`) writes a variant of each schematic for R = 4 to 12, with m2
and m4 resized and refingered, and runs the bench on each at the three locked corners, with the
kit's mos_tt, mos_ss and mos_sf models. Results: `study/results/sizing.csv` (every variant) and
`study/results/sizing_choice.csv` (the choice). Run of 2026-12-19, 60 searches on 8 workers.

Rule: the least R whose worst corner meets the cell's locked row with 20 mV to spare sets the number
of m2 fingers; we take the largest R at that number of fingers, since a wider finger costs no area,
and the margin it buys covers what extraction adds.

VDDL_min in V, from that run (sf is the worst corner at every R):

| cell | R | m2 fingers | typ | slow | sf | row |
|---|---|---|---|---|---|---|
| ls_lh_cc_x1 | 8 | 3 | 0.8753 | 0.8708 | 0.9454 | 0.95 |
| ls_lh_cc_x1 | 9 (least) | 3 | 0.8582 | 0.8546 | 0.9256 | |
| ls_lh_cc_x1 | **10 (chosen)** | 3 | 0.8438 | 0.8402 | 0.9094 | |
| ls_lh_cc_x1 | 11 | 4 | 0.8313 | 0.8277 | 0.8968 | |
| ls_lh_cr_x1 | 5 | 2 | 0.8304 | 0.8241 | 0.9004 | 0.90 |
| ls_lh_cr_x1 | 6 (least) | 2 | 0.8079 | 0.8034 | 0.8753 | |
| ls_lh_cr_x1 | **7 (chosen)** | 2 | 0.7908 | 0.7872 | 0.8555 | |
| ls_lh_cr_x1 | 8 | 3 | 0.7782 | 0.7738 | 0.8429 | |

At the chosen R the spare at sf is 40.6 mV for ls_lh_cc_x1 and 44.5 mV for ls_lh_cr_x1, each 20 mV
plus about 20 mV for extraction.

The input inverter is thick oxide (0.40/0.45 um NMOS, 0.40/0.40 um PMOS in the VDDL island). A
thin-oxide inverter (sg13_lv, L = 0.13 um) lowers VDDL_min at sf by 3.6 mV in both cells, in the same
run; we keep thick oxide, which needs no ThickGateOx hole in the island and fits its 0.48 um limit on
a thick PMOS.

## 3 Rules the study keeps

These bind the ratio sweep and the benches when they are built, besides the plan's own.

1. R is chosen at sf (mos_sf, VDDH 3.6 V, VDDL 1.08 V, -40 C) for each cell apart: the least R whose
   VDDL_min on the extracted netlist meets the cell's locked row with 20 mV to spare (Design review,
   revision 3: DR-10 and DR-15). ls_lh_cc_x4 is swept on its own variants, since its output stage
   loads the latch.
2. The schematics' R changes only by hand, after the sweep; `tests/test_sizing.py` holds each
   schematic to the R in `study/results/sizing_choice.csv`.
3. One bench a cell, `vddl_min_CELL`, printing `vddl_min`; each joins the sign-off configuration in
   the change that lists its cell, and fault 3 points at its own cell's row (DR-14).
