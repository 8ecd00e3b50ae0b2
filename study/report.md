# The study: report

We compare the central up-shifters on their drawn, extracted netlists. The schematic sizing that came
first is in The study: sizing the up-shifters; this report holds what the drawn variants show, and
the sizes that the cells now have came from section 1.

## 1 The ratio sweep

`study/ratio_sweep.py` (part of `make study`) draws each cell at R = 4 to 16, m2 = m4 = R times the
pull-up width (both at L = 0.45 um), in the fewest fingers, one to three, that the row's window of
1.08 to 1.76 um takes on the 5 nm grid. It does so at pull-ups m1 = m3 of 0.30 and 0.40 um and, in
ls_lh_cr_x1, with m5 at 0.30, 0.45 and 0.60 um (m6 at 0.30 um); each cell's own schematic is one more
variant. Each variant gets a name of its own (`drcells --as`), is signed off with
`signoff run signoff/study.toml --only drc,lvs,pex`, extracted with `signoff extract`, and measured by
the vddl_min and edges benches at the three corners. Results: `study/results/ratio_sweep.csv` and
`study/results/ratio_choice.csv`; plot: `python3 study/plot_sweep.py`, written to
`build/study/ratio_sweep.png`.

Run of 2026-12-20: 106 variants, 82 drawn, signed off and measured at 246 points, 568 s on the wall
and 4244 s of CPU on 8 workers. Every drawn variant passed drc, lvs and pex. The 24 not drawn are the
widths that no finger count fits, for example R = 6 and 7 at 0.30 um pull-ups (1.80 and 2.10 um).

The line through R at 0.30 um pull-ups (m5 0.45 um in ls_lh_cr_x1). VDDL_min in V; worst edge in ns
at typ / slow / sf; energy of one cycle at typ in fJ; area in um2:

| cell | R | m2 = m4 (um) | fingers | typ | slow | sf | worst edge | E_H | E_L | area |
|---|---|---|---|---|---|---|---|---|---|---|
| ls_lh_cc_x1 | 4 | 1.20 | 1 | 1.0011 | 0.9894 | 1.0864 | 0.7859 / 2.5949 / no edge | 479.46 | 7.58 | 53.2224 |
| ls_lh_cc_x1 | **5** | 1.50 | 1 | 0.9507 | 0.9427 | 1.0289 | 0.5435 / 1.4930 / 3.3082 | 417.61 | 8.61 | 53.2224 |
| ls_lh_cc_x1 | 8 | 2.40 | 2 | 0.8690 | 0.8627 | 0.9382 | 0.4004 / 0.7659 / 0.6300 | 355.45 | 11.28 | 53.2224 |
| ls_lh_cc_x1 | 9 | 2.70 | 2 | 0.8501 | 0.8447 | 0.9184 | 0.3949 / 0.7287 / 0.5075 | 349.67 | 12.19 | 53.2224 |
| ls_lh_cc_x1 | 10 | 3.00 | 2 | 0.8339 | 0.8295 | 0.9013 | 0.3960 / 0.7145 / 0.4620 | 348.69 | 13.20 | 53.2224 |
| ls_lh_cc_x1 | 11 | 3.30 | 2 | 0.8205 | 0.8169 | 0.8870 | 0.3942 / 0.6999 / 0.4310 | 345.58 | 14.09 | 53.2224 |
| ls_lh_cc_x1 | 12 | 3.60 | 3 | 0.8124 | 0.8079 | 0.8789 | 0.4264 / 0.7575 / 0.4555 | 372.48 | 15.10 | 60.4800 |
| ls_lh_cc_x1 | 14 | 4.20 | 3 | 0.7926 | 0.7881 | 0.8573 | 0.4287 / 0.7498 / 0.4303 | 371.55 | 16.93 | 60.4800 |
| ls_lh_cc_x1 | 16 | 4.80 | 3 | 0.7764 | 0.7720 | 0.8411 | 0.4372 / 0.7582 / 0.4238 | 375.82 | 18.92 | 60.4800 |
| ls_lh_cr_x1 | 4 | 1.20 | 1 | 0.8825 | 0.8789 | 0.9525 | 0.6253 / 1.2946 / 1.4276 | 401.91 | 9.26 | 60.4800 |
| ls_lh_cr_x1 | **5** | 1.50 | 1 | 0.8465 | 0.8447 | 0.9139 | 0.6020 / 1.0993 / 0.9265 | 383.77 | 10.08 | 60.4800 |
| ls_lh_cr_x1 | 8 | 2.40 | 2 | 0.7863 | 0.7827 | 0.8519 | 0.5753 / 1.0061 / 0.5424 | 363.43 | 13.15 | 60.4800 |
| ls_lh_cr_x1 | 9 | 2.70 | 2 | 0.7729 | 0.7693 | 0.8375 | 0.5749 / 1.0006 / 0.5275 | 362.88 | 13.99 | 60.4800 |
| ls_lh_cr_x1 | 10 | 3.00 | 2 | 0.7612 | 0.7576 | 0.8250 | 0.5794 / 1.0051 / 0.5223 | 365.16 | 14.87 | 60.4800 |
| ls_lh_cr_x1 | 11 | 3.30 | 2 | 0.7504 | 0.7477 | 0.8142 | 0.5818 / 1.0067 / 0.5178 | 366.18 | 15.73 | 60.4800 |
| ls_lh_cr_x1 | 12 | 3.60 | 3 | 0.7450 | 0.7414 | 0.8097 | 0.6226 / 1.0789 / 0.5488 | 390.77 | 17.04 | 65.3184 |
| ls_lh_cr_x1 | 14 | 4.20 | 3 | 0.7297 | 0.7252 | 0.7935 | 0.6277 / 1.0848 / 0.5452 | 392.57 | 18.75 | 65.3184 |
| ls_lh_cr_x1 | 16 | 4.80 | 3 | 0.7171 | 0.7136 | 0.7818 | 0.6403 / 1.1052 / 0.5513 | 398.78 | 20.51 | 65.3184 |

What the sweep shows:
- The paper's R = 5 (bold) does not carry over to SG13G2 at these pull-ups. ls_lh_cc_x1 needs
  1.0289 V at sf against its 0.95 V row and falls in 3.3 ns there. ls_lh_cr_x1 needs 0.9139 V against
  0.90 V.
- The least R that meets the VDDL_min row with 20 mV to spare at every corner is 8 for ls_lh_cc_x1
  and 6 for ls_lh_cr_x1, both with 0.40 um pull-ups: the series PMOS spend less contention.
- sf sets VDDL_min at every R. Below R = 8 ls_lh_cc_x1 slows sharply at sf and slow, where a weak m2
  barely overpowers a fast pull-up; at R = 4 it does not fall within 10 ns at sf.
- A third finger costs ls_lh_cc_x1 three sites (7.26 um2) and ls_lh_cr_x1 two (4.84 um2), and slows
  both edges by its drains' capacitance, so R above 11 buys VDDL_min margin with area, energy and
  delay.
- E_L rises with R, from the larger m2 and m4 gates that A and A_N drive; over all measured variants
  it is 1.6 to 5.4 % of E_H.

## 2 The choice

By the sizing rule (The study: sizing the up-shifters, section 3) over the 82 measured variants,
`study/results/ratio_choice.csv`:

| cell | chosen | R | least margin, set by | E_H at typ | qualify |
|---|---|---|---|---|---|
| ls_lh_cc_x1 | m2 = m4 3.30 um in 2 fingers, m1 = m3 0.30 um | 11 | 4.5 %, VDDL_min at sf | 345.58 fJ | 15 of 21 |
| ls_lh_cr_x1 | m2 = m4 2.70 um in 2 fingers, m1 = m3 0.30 um, m5 0.45 um | 9 | 4.7 %, VDDL_min at sf | 362.88 fJ | 46 of 61 |

Every qualifying two-finger variant of a cell draws the same area, so the VDDH energy decides, by
small steps: for ls_lh_cc_x1, R = 11 draws 345.58 fJ against 348.69 fJ at R = 10, the schematic
run's choice. The two choices differ from the schematic run's (R = 10 and 7.33), so we changed the
schematics to them, and the layouts, LEF and Liberty followed.

## 3 The sweep against the schematics

The variant of ls_lh_cc_x1 at R = 10 with 0.30 um pull-ups has the sizes that the schematic run
measured as m2w300_m1w030_m3w030; extracted, its VDDL_min at sf is 0.9013 V, as on the schematic.
`tests/test_ratio_sweep.py` holds that point to within 10 mV, the most extraction moved VDDL_min at
sf in either cell (The study: sizing the up-shifters, section 4).
