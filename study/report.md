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

## 4 The rivals

`study/rivals.py` puts our two up-shifters and three kit cells on one bench: the characteriser's
transient (`characterise.point`) at a slew of 0.06 ns, a straight ramp of 0.1 ns whose 20 to 80 % time
is 60 ps, with 10 fF on Y, and its operating points with A low and high (`characterise.static`).
- Each delay runs from A's 50 % to Y's 50 %, by Y's edge; for sg13g2_inv_1, Y rises as A falls.
- E_L and E_H are the charge each supply gives over an edge's window, from 0.2 ns before the input's
  ramp to 3 ns after Y's 50 % point, times its voltage, less the static current of the state before
  and after the input's 50 % point (`characterise.edge_energy`). ngspice and numpy integrate each one;
  they agree within 1 % or 0.01 fJ, or the entry fails.
- E includes the load's charge: C_L VDDH^2 is 108.9 fJ of E_H on each rising edge at typ, 90.0 at
  slow and 129.6 at sf. A negative E_L on the rising edge is charge that A pushes back into VDDL
  through the input inverter's gates.
- Leakage is each supply's static current with A at 0 and at its rail.
- The trip point is benches/trip_point.py on the same netlist: A swept over its own supply in 1 mV
  steps, up from 0 and down from its rail, against half of Y's supply.
- Every run has one ngspice thread and its own folder under `build/study/rivals/`.

Each entry's netlist and ports; the kit cells are read from the kit's own files at run time, each in
a wrapper subckt onto the bench's ports:

| entry | netlist | kit port on bench port | A swings to | Y swings to | models besides MOS |
|---|---|---|---|---|---|
| ls_lh_cc_x1, ls_lh_cr_x1 | `build/extracted/CELL.spice` | A, Y, VDDH, VDDL, VSS | VDDL | VDDH | |
| sg13g2_LevelUp | `libs.ref/sg13g2_io/spice/sg13g2_io.spi` | vdd VDDL, iovdd VDDH, vss VSS, i A, o Y | VDDL | VDDH | |
| sg13g2_LevelDown | the same | vdd VDDL, iovdd VDDH, vss and iovss VSS, pad A, core Y | VDDH | VDDL | cornerRES.lib res_typ / res_wcs / res_wcs, cornerDIO.lib dio_tt / dio_ss / dio_ss |
| sg13g2_inv_1 | `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` | Y Y, A A, VDD VDDL, VSS VSS | VDDL | VDDL | |

- The MOS sections are the corner's, mos_tt, mos_ss and mos_sf. The kit has no sf section for its
  resistors and diodes; at slow and sf we take the worst-case resistor (res_wcs, rppd 286 ohm/sq) and
  the slow diodes (dio_ss).
- The LevelDown's rppd has its body on `sub!`, the substrate in the kit's sense. ngspice keeps it
  inside sg13g2_SecondaryProtection, floating, and the operating point does not converge; the wrapper
  makes it global and ties it to VSS.
- sg13g2_inv_1 has one supply, so its runs have no VDDH source: its E_H and VDDH leakage are empty
  (-) by construction, and the CSV leaves them blank.
- Areas come from LEF SIZE: `lef/CELL.lef` for ours, the kit's `sg13g2_stdcell.lef` for sg13g2_inv_1.
  The kit's `sg13g2_io.lef` (and `sg13g2_io_notracks.lef`) holds only the pads, fillers and corner, so
  the LevelUp's and LevelDown's areas are not in the kit's LEF.

Run of 2026-12-20, `python3 study/rivals.py`: 60 runs (a transient, two operating points and a trip
point sweep for each entry and corner), 480 s on the wall on 8 workers; it exits with 2 for the three
LevelDown rows. Results: `study/results/rivals.csv`. Delays in ns, energies in fJ by Y's edge,
leakage in pA as VDDH / VDDL, area in um2:

| entry | corner | rise | fall | E_L rise | E_H rise | E_L fall | E_H fall | leakage A = 0 | leakage A = 1 | trip up / down | area |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ls_lh_cc_x1 | typ | 0.2507 | 0.4021 | -0.37 | 213.04 | 14.28 | 130.11 | 0.62 / 23.09 | 0.60 / 41.14 | 0.6605 / 0.6085 | 53.2224 |
| ls_lh_cc_x1 | slow | 0.5020 | 0.7063 | -0.16 | 188.41 | 11.09 | 110.93 | 57.59 / 72.79 | 46.30 / 389.77 | 0.6115 / 0.5445 | 53.2224 |
| ls_lh_cc_x1 | sf | 0.3928 | 0.4398 | -0.36 | 320.95 | 11.45 | 185.48 | 0.15 / 11.21 | 0.05 / 3.80 | 0.6595 / 0.5745 | 53.2224 |
| ls_lh_cr_x1 | typ | 0.2612 | 0.5848 | -0.33 | 215.78 | 14.10 | 146.38 | 0.55 / 23.09 | 0.53 / 41.14 | 0.6525 / 0.6125 | 60.4800 |
| ls_lh_cr_x1 | slow | 0.5052 | 1.0100 | -0.12 | 186.78 | 11.03 | 119.32 | 52.81 / 72.79 | 41.52 / 389.77 | 0.6015 / 0.5495 | 60.4800 |
| ls_lh_cr_x1 | sf | 0.4009 | 0.5389 | -0.30 | 323.50 | 11.30 | 188.67 | 0.15 / 11.21 | 0.05 / 3.80 | 0.6535 / 0.5785 | 60.4800 |
| ls_lh_cm_x1 | | not built | | | | | | | | | |
| ls_hl_x1 | | not built | | | | | | | | | |
| sg13g2_LevelUp | typ | 0.5531 | 0.6371 | -5.78 | 442.85 | 24.47 | 334.22 | 1.19 / 169.67 | 0.58 / 154.28 | 0.6535 / 0.5815 | not in the kit's LEF |
| sg13g2_LevelUp | slow | 1.3363 | 1.2580 | -4.02 | 436.82 | 18.97 | 281.12 | 91.76 / 713.13 | 41.23 / 1761.26 | 0.6015 / 0.5135 | not in the kit's LEF |
| sg13g2_LevelUp | sf | 1.4720 | 1.4496 | -5.13 | 928.98 | 19.93 | 668.48 | 1.46 / 67.79 | 0.12 / 11.67 | 0.6335 / 0.5515 | not in the kit's LEF |
| sg13g2_LevelDown | typ | fails | | | | | | 9.90 / 250.65 | 0.00 / 169.91 | 0.5886 / 0.5886 | not in the kit's LEF |
| sg13g2_LevelDown | slow | fails | | | | | | 9.05 / 1791.73 | 0.00 / 726.03 | 0.5605 / 0.5605 | not in the kit's LEF |
| sg13g2_LevelDown | sf | fails | | | | | | 10.80 / 30.40 | 0.00 / 68.20 | 0.5585 / 0.5585 | not in the kit's LEF |
| sg13g2_inv_1 | typ | 0.0628 | 0.0572 | 18.81 | - | -1.09 | - | - / 33.88 | - / 45.08 | 0.6059 / 0.6059 | 5.4432 |
| sg13g2_inv_1 | slow | 0.0852 | 0.0780 | 15.20 | - | -0.68 | - | - / 123.11 | - / 435.89 | 0.5453 / 0.5453 | 5.4432 |
| sg13g2_inv_1 | sf | 0.0666 | 0.0732 | 15.35 | - | -0.91 | - | - / 14.75 | - / 4.06 | 0.5806 / 0.5806 | 5.4432 |

The LevelDown's operating points solve, but ngspice 45 stops each of its transients with "Timestep too
small": at 1.17 ns (typ) and 1.24 ns (slow), on A's rise, with trouble at VDDL's source, and at
13.84 ns (sf), on A's fall, with trouble at the internal node of the dantenna diode in
sg13g2_SecondaryProtection. The typ and slow runs grind for 6.7 and 8.9 minutes before they stop;
every other run takes seconds. By hand, on copies of the deck, the LevelDown's two inverters alone
run cleanly; adding the dantenna on the pad stops them, adding the dpantenna does not. The dantenna's
area diode has a transit time of 700 ns. We report no LevelDown delay or energy from those runs.

r_SE = VDDL^2 / VDDH^2 against the measured E_L / E_H of each up-shifter, both edges summed:

| corner | VDDL / VDDH (V) | r_SE | ls_lh_cc_x1 | ls_lh_cr_x1 | sg13g2_LevelUp |
|---|---|---|---|---|---|
| typ | 1.2 / 3.3 | 0.1322 | 0.0405 | 0.0380 | 0.0241 |
| slow | 1.08 / 3.0 | 0.1296 | 0.0365 | 0.0356 | 0.0208 |
| sf | 1.08 / 3.6 | 0.0900 | 0.0219 | 0.0215 | 0.0093 |

What the table shows:
- r_SE is what E_L / E_H would be if both rails switched the same capacitance and nothing fought.
  The measured ratios lie well below it: at typ VDDH gives 3.3 times its share in ls_lh_cc_x1, 3.5
  in ls_lh_cr_x1 and 5.5 in the LevelUp. Part of that is the VDDH side's larger capacitance, the
  10 fF load first, which hardly moves between corners. What moves is contention: at sf,
  where a slow NMOS pull-down must overpower a fast PMOS pull-up, the factors rise to 4.1, 4.2 and
  9.7. The LevelUp, whose pull-downs are only R = 6.3 times its pull-ups (1.9 against 0.3 um at
  L = 0.45 um), loses most: its VDDH gives 1597 fJ a cycle at sf against 506 fJ in ls_lh_cc_x1.
- ls_lh_cc_x1 is 2.2 (rise) and 1.6 (fall) times as fast as the LevelUp at typ, and 3.7 and 3.3
  times at sf. The LevelUp's worst edges, 0.6371 ns at typ and 1.3363 ns at slow, are within 1.3 %
  of the 0.63 and 1.32 ns that the delay rows take from it.
- ls_lh_cr_x1's series PMOS do not cut its VDDH energy on this bench: its fall is the slowest of our
  cells and its E_H on it the larger.
- The three latches flip near half of VDDL with 40 to 88 mV of hysteresis (the LevelUp 72 mV at
  typ); sg13g2_inv_1 and the LevelDown's input inverter have none.
- The LevelUp's thin-oxide input NMOS is 5.5 times as wide as ours (2.75 against 0.50 um); with A
  low at typ it leaks 169.67 pA from VDDL against our 23.09 pA.

For context, not as pass marks: the paper measures 1.08 ns rise, 1.18 ns fall and 13.9 pA static
current in a 2 um process at 3 V and 5 V. At typ ours switch faster and leak more, in SG13G2 at
1.2 V and 3.3 V.

## 5 Trip point, leakage and supply states

Two benches run on the extracted netlists, at the three corners:
- benches/trip_point.py sweeps A over VDDL in 1 mV steps, up from 0 and then down from VDDL, and
  prints where Y crosses VDDH/2 each way;
- benches/supply_states.py prints the current each supply delivers, and V(Y), at DC in each supply
  state. It also ramps VDDL from 0 to its value in 1 us with VDDH up, once with A held at 0 and once
  with A tied to VDDL, and prints the peak current and the charge drawn from VDDH. That charge is
  integrated twice, by ngspice and numpy, which must agree within 1 %.

Both are [[bench]] entries of the sign-off configuration with no row on their figures yet, so
`signoff run` leaves them out. The figures below are from
`signoff sim signoff/deltarail.toml BENCH` (2026-12-20).

Trip point in V, up / down, and the hysteresis between them:

| cell | typ | slow | sf |
|---|---|---|---|
| ls_lh_cc_x1 | 0.6605 / 0.6085 (52 mV) | 0.6115 / 0.5445 (67 mV) | 0.6595 / 0.5745 (85 mV) |
| ls_lh_cr_x1 | 0.6525 / 0.6125 (40 mV) | 0.6015 / 0.5495 (52 mV) | 0.6535 / 0.5785 (75 mV) |

Both cells flip near half of VDDL, and the latch's hold gives them 40 to 85 mV of hysteresis at the
input; ls_lh_cr_x1 has less, since its series pull-ups let the latch give way sooner.

Supply states at typ (ls_lh_cc_x1 / ls_lh_cr_x1; currents drawn from each supply):

| state | I(VDDH) | I(VDDL) | V(Y) |
|---|---|---|---|
| both up, A low | 0.62 / 0.55 pA | 23.1 / 23.1 pA | 0 V |
| both up, A high | 0.60 / 0.53 pA | 41.1 / 41.1 pA | 3.3 V |
| VDDL off, VDDH up, A low | 2.25 / 1.85 pA | 0 | 0 V |
| VDDH off, VDDL up, A low / high | 0 | 23.1 / 41.1 pA | 0 V |
| VDDL ramp in 1 us, A low: peak I(VDDH), charge | 84 / 107 nA, 3.5 / 5.1 fC | | |
| VDDL ramp in 1 us, A tied to VDDL: peak I(VDDH), charge | 78 / 78 uA, 2.12 / 2.06 pC | | |

- Leakage is tens of pA at typ, most of it gate and junction current of the thin input stage on
  VDDL. The worst state, all supplies summed, is A high at typ and slow (51 pW and 0.55 to 0.56 nW) and A
  low at sf (12.6 pW), the same in both cells.
- With VDDL off, both cells hold Y low and draw only leakage from VDDH, as the supported state asks.
  The latch can also hold Y high there: a DC point started from that state draws 8.2 pA from VDDH
  in ls_lh_cc_x1 at typ. The bench reports only the state that ngspice settles in.
- With VDDH off the output cannot be driven; it is unsupported, and reported only.
- The ramp with A tied to VDDL draws 78 uA at its peak from VDDH at typ, and 115 uA at sf. As VDDL
  crosses about 0.6 V, m2 only just overpowers m1, and Q_N passes mid-rail slowly while the output
  inverter conducts through. This is well above the 0.7 to 27 uA that the plan quotes from a
  reviewer's schematic run of the latch alone, and wants a limit once the rows for supply states are
  set. With A held low, the latch is never driven against itself, and the peak stays under 0.15 uA.
