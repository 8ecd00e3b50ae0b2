# The study: report

We compare the central up-shifters on their drawn, extracted netlists. The schematic sizing that set
their sizes is in The study: sizing the up-shifters; this report holds what the drawn variants show.

## 1 The ratio sweep

`study/ratio_sweep.py` (part of `make study`) draws each cell at R = 4 to 16 under a name of its own
(`drcells --as`), signs the variants off with `signoff run signoff/study.toml --only drc,lvs,pex`,
extracts them with `signoff extract`, and runs the vddl_min and edges benches on each at the three
corners. Results: `study/results/ratio_sweep.csv`; plot: `python3 study/plot_sweep.py`, written to
`build/study/ratio_sweep.png`.

The generators draw m2 = m4 in two fingers only, 2.16 to 3.52 um, so R is reached three ways; every
other device keeps the cell's chosen size (in ls_lh_cr_x1, m5 0.45 and m6 0.30 um):
- R 4 to 7: m2 = m4 = 2.20 um, pull-ups m1 = m3 widened to 2.20 um / R;
- R 8 to 11: pull-ups 0.30/0.45 um, m2 = m4 = 0.30 um x R;
- R 12 to 16: m2 = m4 = 3.50 um, pull-ups lengthened. The generators refuse these: ls_lh_cc_x1's
  PMOS drains line up over the NMOS drains only at equal gate lengths, and ls_lh_cr_x1's m6 stands
  over m4's gate. They are reported as not drawn and never measured.

Run of 2026-12-20: 26 variants, 16 drawn, signed off and measured, 48 points, 126 s on the wall and
870 s of CPU on 8 workers. Every drawn variant passed drc, lvs and pex.

VDDL_min in V; worst edge in ns at typ / slow / sf; VDDH energy of one cycle at typ:

| cell | R | m2 = m4 (um) | pull-ups W/L (um) | typ | slow | sf | worst edge | E_H (fJ) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| ls_lh_cc_x1 | 4.00 | 2.20 | 0.550/0.450 | 0.9840 | 0.9759 | 1.0621 | 0.5154 / 1.7891 / 9.5081 | 504.36 | 53.2224 |
| ls_lh_cc_x1 | **5.00** | 2.20 | 0.440/0.450 | 0.9427 | 0.9364 | 1.0172 | 0.4224 / 1.1428 / 2.2558 | 425.38 | 53.2224 |
| ls_lh_cc_x1 | 6.03 | 2.20 | 0.365/0.450 | 0.9121 | 0.9058 | 0.9849 | 0.4054 / 0.9264 / 1.1211 | 387.45 | 53.2224 |
| ls_lh_cc_x1 | 6.98 | 2.20 | 0.315/0.450 | 0.8896 | 0.8834 | 0.9615 | 0.4057 / 0.8215 / 0.8180 | 367.19 | 53.2224 |
| ls_lh_cc_x1 | 8.00 | 2.40 | 0.300/0.450 | 0.8690 | 0.8627 | 0.9382 | 0.4004 / 0.7659 / 0.6300 | 355.45 | 53.2224 |
| ls_lh_cc_x1 | 9.00 | 2.70 | 0.300/0.450 | 0.8501 | 0.8447 | 0.9184 | 0.3949 / 0.7287 / 0.5075 | 349.67 | 53.2224 |
| ls_lh_cc_x1 | 10.00 | 3.00 | 0.300/0.450 | 0.8339 | 0.8295 | 0.9013 | 0.3960 / 0.7145 / 0.4620 | 348.69 | 53.2224 |
| ls_lh_cc_x1 | 11.00 | 3.30 | 0.300/0.450 | 0.8205 | 0.8169 | 0.8870 | 0.3942 / 0.6999 / 0.4310 | 345.58 | 53.2224 |
| ls_lh_cr_x1 | 4.00 | 2.20 | 0.550/0.450 | 0.8250 | 0.8214 | 0.8914 | 0.5197 / 0.9145 / 0.6146 | 375.02 | 60.4800 |
| ls_lh_cr_x1 | **5.00** | 2.20 | 0.440/0.450 | 0.8151 | 0.8124 | 0.8816 | 0.5351 / 0.9394 / 0.5774 | 369.43 | 60.4800 |
| ls_lh_cr_x1 | 6.03 | 2.20 | 0.365/0.450 | 0.8070 | 0.8034 | 0.8726 | 0.5530 / 0.9704 / 0.5505 | 366.45 | 60.4800 |
| ls_lh_cr_x1 | 6.98 | 2.20 | 0.315/0.450 | 0.7998 | 0.7962 | 0.8654 | 0.5707 / 1.0021 / 0.5564 | 365.12 | 60.4800 |
| ls_lh_cr_x1 | 8.00 | 2.40 | 0.300/0.450 | 0.7863 | 0.7827 | 0.8519 | 0.5753 / 1.0061 / 0.5424 | 363.43 | 60.4800 |
| ls_lh_cr_x1 | 9.00 | 2.70 | 0.300/0.450 | 0.7729 | 0.7693 | 0.8375 | 0.5749 / 1.0006 / 0.5275 | 362.88 | 60.4800 |
| ls_lh_cr_x1 | 10.00 | 3.00 | 0.300/0.450 | 0.7612 | 0.7576 | 0.8250 | 0.5794 / 1.0051 / 0.5223 | 365.16 | 60.4800 |
| ls_lh_cr_x1 | 11.00 | 3.30 | 0.300/0.450 | 0.7504 | 0.7477 | 0.8142 | 0.5818 / 1.0067 / 0.5178 | 366.18 | 60.4800 |

The paper's R = 5 (bold) does not carry over to SG13G2: ls_lh_cc_x1 needs 1.0172 V at sf, over its
0.95 V row, and ls_lh_cr_x1 meets its 0.90 V row, but with 18.4 mV where the sizing rule asks 20.
The least R meeting each row with 20 mV to spare at every corner is 9 for ls_lh_cc_x1 and 6.03 for
ls_lh_cr_x1 (the series pull-ups spend less contention). Below R = 6 ls_lh_cc_x1 slows sharply at
sf, where a weak m2 barely overpowers a fast pull-up: 9.5 ns at R = 4.

sf sets VDDL_min at every R; slow sets the worst edge of ls_lh_cr_x1 at every R, and of
ls_lh_cc_x1 from R = 7 up.

## 2 The sweep against the schematics

The R = 10 variant of ls_lh_cc_x1 has the cell's own sizes. Its figures equal those of the
configuration's own benches on the cell (The study: sizing the up-shifters, section 4), and its
VDDL_min at sf equals the sizing run's schematic figure, 0.9013 V; in ls_lh_cr_x1 extraction moved it
by 5.4 mV. `tests/test_ratio_sweep.py` holds one point to within 10 mV.

Taken over these extracted variants, the sizing rule would choose R = 11 for ls_lh_cc_x1 and R = 9
for ls_lh_cr_x1, where the schematics hold 10 and 7.33. Areas tie, so the VDDH energy decides, and
it differs by under 1 % between neighbours (348.69 against 345.58 fJ for cc). The sweep covers one
line through R at the other sizes as chosen, not the pull-up and series widths that the schematic
run also swept, so we have not moved the schematics on it. The disagreement stands as a miss on the
pending list (miss:study:extracted_choice) and as an expected failure in `tests/test_ratio_sweep.py`.
