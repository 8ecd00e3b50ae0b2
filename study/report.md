# The study: report

We compare the central up-shifters on their drawn, extracted netlists. Both now carry a keeper pair,
two sg13_hv_nmos that pull Q and Q_N down, each gated by the other node, so that the latch holds its
state with VDDL off (The row template: checks and changes, section 8). The schematic sizing that came
first, without keepers, is in The study: sizing the up-shifters; the sizes the cells now have came
from section 1.

## 1 The ratio sweep

`study/ratio_sweep.py` (part of `make study`) draws each cell at R = 10 to 16, m2 = m4 = R times the
pull-up width (both at L = 0.45 um), in the fewest fingers, one to three, that the row's window of
1.08 to 1.76 um takes on the 5 nm grid. Pull-ups m1 = m3 are 0.30 um; the keepers 0.30 or 0.50 um;
the output PMOS 0.94 um (hv_inv_x1's), 0.40 or 0.30 um; in ls_lh_cr_x1, m5 0.30, 0.45 or 0.60 um
(m6 at 0.30 um). Each cell's own schematic is one more variant. Each variant gets a name of its own
(`drcells --as`), is signed off with `signoff run signoff/study.toml --only drc,lvs,pex`, extracted
with `signoff extract`, and measured at the three corners by the vddl_min, edges and supply-states
benches. Results: `study/results/ratio_sweep.csv` and `study/results/ratio_choice.csv`; plot:
`python3 study/plot_sweep.py`, written to `build/study/ratio_sweep.png`.

We start at R = 10: with keepers a flip needs m2 to beat m1 outright, since k2 holds Q low against
m3 until Q_N has fallen most of the way, and the cells as they stood (R = 11 and 9) already needed
0.9858 V and 0.9355 V at sf. Wider pull-ups only draw more charge on the ramp.

Run of 2026-12-20: 170 variants, every one drawn and signed off (drc, lvs and pex passing), 168
measured at 504 points, 4010 s on the wall and 24179 s of CPU (23434 s user, 745 s system) on 7
workers, sharing the machine with a CI run for its first 11 minutes. The supply-states bench cannot
finish two ls_lh_cr_x1 variants, R = 14 and 16 with 0.60 um m5 and the 0.30 um output PMOS: at sf
the ramp from Y high with A low stops with "Timestep too small" on S1, though their schematics run.
The sweep lists both as not measured, and so does signoff/pending. A first run of the same day
without the 0.30 um output PMOS (114 variants) chose the same ls_lh_cc_x1 and ls_lh_cr_x1 with the
0.40 um output PMOS; the figures below are the second run's.

The line through R at 0.30 um keepers (m5 0.30 um in ls_lh_cr_x1), with some of the output PMOS. VDDL_min
in V, worst edge in ns, VDDH energy of one cycle in fJ and ramp charge in pC, each at
typ / slow / sf; area in um2:

| cell | R | out_p | VDDL_min | worst edge | E_H | ramp | area |
|---|---|---|---|---|---|---|---|
| ls_lh_cc_x1 | 10 | 0.94 | 0.9292 / 0.9184 / 1.0055 | 0.4495 / 0.8188 / 0.5563 | 393.0 / 345.1 / 695.6 | 8.65 / 5.43 / 15.13 | 53.2224 |
| ls_lh_cc_x1 | 10 | 0.40 | the same | 0.4225 / 0.7763 / 0.6119 | 366.5 / 320.2 / 624.7 | 8.33 / 5.03 / 14.30 | 53.2224 |
| ls_lh_cc_x1 | 11 | 0.94 | 0.9112 / 0.9013 / 0.9858 | 0.4436 / 0.7939 / 0.5048 | 388.3 / 336.1 / 627.0 | 8.31 / 5.25 / 14.72 | 53.2224 |
| ls_lh_cc_x1 | 12 | 0.40 | 0.8995 / 0.8888 / 0.9741 | 0.4436 / 0.7983 / 0.5061 | 386.9 / 332.3 / 587.1 | 7.85 / 4.79 / 13.49 | 60.4800 |
| ls_lh_cc_x1 | 14 | 0.40 | 0.8735 / 0.8636 / 0.9454 | 0.4407 / 0.7782 / 0.4578 | 386.4 / 327.4 / 543.4 | 7.39 / 4.54 / 12.38 | 60.4800 |
| ls_lh_cc_x1 | 16 | 0.94 | 0.8528 / 0.8438 / 0.9229 | 0.4726 / 0.8204 / 0.4651 | 415.4 / 349.2 / 567.0 | 7.31 / 4.70 / 12.39 | 60.4800 |
| ls_lh_cc_x1 | **16** | 0.40 | the same | 0.4442 / 0.7758 / 0.4427 | 391.0 / 328.3 / 526.0 | 7.05 / 4.36 / 11.68 | 60.4800 |
| ls_lh_cc_x1 | 16 | 0.30 | the same | 0.4389 / 0.7676 / 0.4386 | 386.5 / 324.5 / 518.1 | 6.80 / 4.29 / 11.75 | 60.4800 |
| ls_lh_cr_x1 | 9, m5 0.45 | 0.94 | 0.8591 / 0.8465 / 0.9355 | 0.6278 / 1.1016 / 0.5968 | 404.7 / 339.1 / 574.7 | 5.39 / 3.26 / 9.44 | 62.8992 |
| ls_lh_cr_x1 | **10** | 0.30 | 0.8196 / 0.8043 / 0.8950 | 0.6251 / 1.1048 / 0.5688 | 367.4 / 303.4 / 482.3 | 3.56 / 2.09 / 6.31 | 62.8992 |
| ls_lh_cr_x1 | 10 | 0.40 | the same | 0.6351 / 1.1212 / 0.5762 | 373.9 / 309.0 / 492.6 | 3.69 / 2.17 / 6.52 | 62.8992 |
| ls_lh_cr_x1 | 10 | 0.94 | the same | 0.6897 / 1.2097 / 0.6166 | 409.6 / 339.2 / 547.3 | 4.39 / 2.62 / 7.68 | 62.8992 |
| ls_lh_cr_x1 | 11 | 0.30 | 0.8070 / 0.7926 / 0.8825 | 0.6256 / 1.1002 / 0.5563 | 368.9 / 303.8 / 476.1 | 3.48 / 2.05 / 6.13 | 62.8992 |
| ls_lh_cr_x1 | 12 | 0.30 | 0.7998 / 0.7836 / 0.8753 | 0.6613 / 1.1670 / 0.5861 | 391.1 / 322.3 / 501.6 | 3.46 / 2.05 / 6.06 | 65.3184 |
| ls_lh_cr_x1 | 16 | 0.40 | 0.7675 / 0.7522 / 0.8411 | 0.6826 / 1.1931 / 0.5783 | 407.3 / 334.5 / 506.5 | 3.34 / 2.01 / 5.61 | 65.3184 |

The lines at R = 11 for ls_lh_cc_x1 and R = 9 for ls_lh_cr_x1 are each cell's schematic as it stood
before this sweep, keepers included. Every VDDL-off current is under 0.1 nA; each variant's CSV line
holds its leakage too.

What the sweep shows:
- The keepers cost VDDL_min about 0.10 V at sf: without them the same drawn ls_lh_cc_x1 at R = 11
  needed 0.8870 V, with them 0.9858 V. ls_lh_cc_x1 meets its 0.95 V row from R = 14 and with 20 mV to
  spare only at R = 16; ls_lh_cr_x1 meets 0.90 V from R = 10 and with the spare from R = 12.
- The ramp charge is contention: from Y low, m1 fights m2 from where m2 starts to conduct until it
  wins outright, and k2 keeps m3 from ending that early. No ls_lh_cc_x1 variant comes under 7.0 pC
  at sf; its least is 11.68 pC. ls_lh_cr_x1's series m5 weakens that fight: with 0.30 um m5 and keepers and
  the 0.40 um output PMOS it stays under 7.0 pC at every R.
- 0.50 um keepers raise VDDL_min at sf by 6 to 11 mV, and the energy and the ramp charge with it.
- The 0.40 um output PMOS loads Q_N less and conducts less while Q_N rises slowly on Y's falling
  edge: 24 to 39 fJ less per cycle at typ than hv_inv_x1's 0.94 um, and a faster worst edge, at no
  cost to VDDL_min. Going on to 0.30 um saves 4.5 to 7.2 fJ more; in ls_lh_cc_x1 it draws a little
  more ramp charge at sf (11.75 against 11.68 pC at R = 16), so the rule keeps 0.40 um there.
- A third finger costs ls_lh_cc_x1 three sites and ls_lh_cr_x1 one, and 20 to 25 fJ of drain
  charge per cycle at typ.

## 2 The choice

By the sizing rule (The study: sizing the up-shifters, section 6) over the 168 measured variants,
`study/results/ratio_choice.csv`. No variant of either cell meets every gating row with its spare,
so each takes the variant with the largest least margin:

| cell | chosen | R | least margin, set by | E_H at typ |
|---|---|---|---|---|
| ls_lh_cc_x1 | m2 = m4 4.80 um in 3 fingers, m1 = m3 0.30 um, keepers 0.30 um, out_p 0.40 um | 16 | -76.9 %, ramp at sf | 390.96 fJ |
| ls_lh_cr_x1 | m2 = m4 3.00 um in 2 fingers, m1 = m3 = m5 = m6 0.30 um, keepers 0.30 um, out_p 0.30 um | 10 | -4.2 %, energy at typ | 367.39 fJ |

We changed both schematics to these sizes; the layouts, LEF, Liberty and Verilog followed. Each
shortfall of the chosen variants, against the row and against its spare, is a listed miss:

| cell | row | figure | row's bound | with spare |
|---|---|---|---|---|
| ls_lh_cc_x1 | ramp_ls_lh_cc_x1 | 11.68 pC at sf, 7.05 pC at typ | 7.0 pC, not met | 6.3 pC |
| ls_lh_cc_x1 | energy_typ_ls_lh_cc_x1 | 390.96 fJ | 390 fJ, not met | 351 fJ |
| ls_lh_cc_x1 | vddl_min_ls_lh_cc_x1 | 0.9229 V at sf | met | 0.93 V, met |
| ls_lh_cr_x1 | energy_typ_ls_lh_cr_x1 | 367.39 fJ | met | 351 fJ, not met |
| ls_lh_cr_x1 | vddl_min_ls_lh_cr_x1 | 0.8950 V at sf | met | 0.88 V, not met |
| ls_lh_cr_x1 | delay_ls_lh_cr_x1 | 1.1048 ns at slow | met | 1.188 ns, met |
| ls_lh_cr_x1 | ramp_ls_lh_cr_x1 | 6.31 pC at sf | met | 6.3 pC, not met |

ls_lh_cr_x1's worst edge at typ, 0.6251 ns, meets its stretch row of 0.63 ns, without the spare. The two rows that
ls_lh_cc_x1 does not meet stay open in signoff/pending with these figures.

## 3 The sweep against the schematics

`tests/test_ratio_sweep.py` simulates ls_lh_cc_x1's schematic, which holds the chosen sizes, at sf
and holds its VDDL_min within 10 mV of the extracted variant's in the committed sweep. Before the
keepers, extraction moved VDDL_min at sf by 0.0 to 4.5 mV (The study: sizing the up-shifters,
section 4).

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

Run of 2026-12-20, `python3 study/rivals.py --jobs 3`, on the final cells: 90 runs (a transient, two
operating points, a trip point sweep and the stress bench for each entry and corner), 1465 s on the
wall on 3 workers, most of it the LevelDown's transients grinding before they stop; it exits with 2
for the three LevelDown rows. Results: `study/results/rivals.csv`. Delays in ns, energies in fJ by
Y's edge, leakage in pA as VDDH / VDDL, trip points and thin-oxide voltages in V, area in um2:

| entry | corner | rise | fall | E_L rise | E_H rise | E_L fall | E_H fall | leakage A = 0 | leakage A = 1 | trip up / down | thin oxide, settled / edges | area |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ls_lh_cc_x1 | typ | 0.3381 | 0.4565 | -0.30 | 232.63 | 19.53 | 157.86 | 0.81 / 23.09 | 0.83 / 41.14 | 0.8515 / 0.6075 | 1.2000 / 1.2000 | 60.4800 |
| ls_lh_cc_x1 | slow | 0.6052 | 0.7886 | -0.11 | 196.79 | 15.11 | 131.14 | 66.41 / 72.79 | 63.50 / 389.77 | 0.8425 / 0.5425 | 1.0800 / 1.0800 | 60.4800 |
| ls_lh_cc_x1 | sf | 0.3907 | 0.4565 | -0.31 | 314.71 | 15.61 | 210.92 | 0.10 / 11.21 | 0.06 / 3.80 | 0.9225 / 0.5715 | 1.0800 / 1.0800 | 60.4800 |
| ls_lh_cr_x1 | typ | 0.4287 | 0.6377 | -0.38 | 219.39 | 16.23 | 147.86 | 0.60 / 23.09 | 0.61 / 41.14 | 0.8185 / 0.6095 | 1.2000 / 1.2040 | 62.8992 |
| ls_lh_cr_x1 | slow | 0.7677 | 1.1179 | -0.16 | 183.48 | 12.70 | 119.77 | 50.48 / 72.79 | 48.42 / 389.77 | 0.8025 / 0.5455 | 1.0800 / 1.0819 | 62.8992 |
| ls_lh_cr_x1 | sf | 0.4890 | 0.5826 | -0.35 | 292.16 | 13.11 | 189.99 | 0.08 / 11.21 | 0.05 / 3.80 | 0.8945 / 0.5725 | 1.0800 / 1.0815 | 62.8992 |
| ls_lh_cm_x1 | | not built | | | | | | | | | | |
| ls_hl_x1 | | not built | | | | | | | | | | |
| sg13g2_LevelUp | typ | 0.5531 | 0.6371 | -5.78 | 442.85 | 24.47 | 334.22 | 1.19 / 169.67 | 0.58 / 154.28 | 0.6535 / 0.5815 | 1.2000 / 1.2000 | not in the kit's LEF |
| sg13g2_LevelUp | slow | 1.3363 | 1.2580 | -4.02 | 436.82 | 18.97 | 281.12 | 91.76 / 713.13 | 41.23 / 1761.26 | 0.6015 / 0.5135 | 1.0800 / 1.0800 | not in the kit's LEF |
| sg13g2_LevelUp | sf | 1.4720 | 1.4496 | -5.13 | 928.98 | 19.93 | 668.48 | 1.46 / 67.79 | 0.12 / 11.67 | 0.6335 / 0.5515 | 1.0800 / 1.0802 | not in the kit's LEF |
| sg13g2_LevelDown | typ | fails | | | | | | 9.90 / 250.65 | 0.00 / 169.91 | 0.5886 / 0.5886 | fails | not in the kit's LEF |
| sg13g2_LevelDown | slow | fails | | | | | | 9.05 / 1791.73 | 0.00 / 726.03 | 0.5605 / 0.5605 | fails | not in the kit's LEF |
| sg13g2_LevelDown | sf | fails | | | | | | 10.80 / 30.40 | 0.00 / 68.20 | 0.5585 / 0.5585 | fails | not in the kit's LEF |
| sg13g2_inv_1 | typ | 0.0628 | 0.0572 | 18.81 | - | -1.09 | - | - / 33.88 | - / 45.08 | 0.6059 / 0.6059 | 1.2000 / 1.2000 | 5.4432 |
| sg13g2_inv_1 | slow | 0.0852 | 0.0780 | 15.20 | - | -0.68 | - | - / 123.11 | - / 435.89 | 0.5453 / 0.5453 | 1.0800 / 1.0800 | 5.4432 |
| sg13g2_inv_1 | sf | 0.0666 | 0.0732 | 15.35 | - | -0.91 | - | - / 14.75 | - / 4.06 | 0.5806 / 0.5806 | 1.0800 / 1.0800 | 5.4432 |
| sg13g2_inv_1 (A from VDDH) | typ | 0.0790 | 0.0020 | 21.62 | - | -3.38 | - | - / 33.88 | - / 6701.00 | 0.6059 / 0.6059 | 3.3000 / 3.3000 | 5.4432 |
| sg13g2_inv_1 (A from VDDH) | slow | 0.1020 | 0.0103 | 17.54 | - | -2.52 | - | - / 123.11 | - / 8202.01 | 0.5453 / 0.5453 | 3.0000 / 3.0000 | 5.4432 |
| sg13g2_inv_1 (A from VDDH) | sf | 0.0833 | -0.0009 | 18.56 | - | -3.57 | - | - / 14.75 | - / 6129.40 | 0.5806 / 0.5806 | 3.6000 / 3.6000 | 5.4432 |

`benches/stress.py` reads the kit cells through a flat copy of the kit's own subckt lines, made at
run time, so that it sees their sg13_lv devices. The stress bench needs a transient even for its
settled states, so the LevelDown has no stress figure either.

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
| typ | 1.2 / 3.3 | 0.1322 | 0.0492 | 0.0432 | 0.0241 |
| slow | 1.08 / 3.0 | 0.1296 | 0.0457 | 0.0414 | 0.0208 |
| sf | 1.08 / 3.6 | 0.0900 | 0.0291 | 0.0265 | 0.0093 |

What the table shows:
- r_SE is what E_L / E_H would be if both rails switched the same capacitance and nothing fought.
  The measured ratios lie below it: at typ VDDH gives 2.7 times its share in ls_lh_cc_x1, 3.1 in
  ls_lh_cr_x1 and 5.5 in the LevelUp. Part of that is the VDDH side's larger capacitance, the 10 fF
  load first, which hardly moves between corners. What moves is contention: at sf the factors rise to
  3.1, 3.4 and 9.7. The LevelUp, whose pull-downs are only R = 6.3 times its pull-ups (1.9 against
  0.3 um at L = 0.45 um), loses most: its VDDH gives 1597 fJ a cycle at sf against 526 fJ in
  ls_lh_cc_x1.
- ls_lh_cc_x1 is 1.6 (rise) and 1.4 (fall) times as fast as the LevelUp at typ, and 3.8 and 3.2
  times at sf. The LevelUp's worst edges, 0.6371 ns at typ and 1.3363 ns at slow, are within 1.3 %
  of the 0.63 and 1.32 ns that the delay rows take from it.
- With keepers our latches trip up where m2 beats m1 outright, 0.8515 V (cc) and 0.8185 V (cr) at
  typ, against 0.6535 V for the LevelUp; they trip down near half of VDDL, so each holds about
  0.21 to 0.35 V of hysteresis at the input. sg13g2_inv_1 and the LevelDown's input inverter have
  none.
- Every thin gate of our cells, the LevelUp and sg13g2_inv_1 on VDDL sees at most VDDL, settled and
  on the edges within 5 mV. sg13g2_inv_1 with its input from VDDH, the paper's "no shifter" path for
  a 3.3 V signal into the core, puts the whole VDDH across its thin gates: 3.30 V at typ and 3.60 V
  at sf, against 1.32 V. It also leaks 6.7 nA from VDDL with A high at typ, 150 times the inverter
  driven from VDDL; we have not traced that current to a device. Its fall delay is timed from A's
  50 % of VDDH while it switches near half of VDDL, so that figure means little.
- The LevelUp's thin-oxide input NMOS is 5.5 times as wide as ours (2.75 against 0.50 um); with A
  low at typ it leaks 169.67 pA from VDDL against our 23.09 pA.

For context, not as pass marks: the paper measures 1.08 ns rise, 1.18 ns fall and 13.9 pA static
current in a 2 um process at 3 V and 5 V. At typ ours switch faster and leak more, in SG13G2 at
1.2 V and 3.3 V.

## 5 Supply states and oxide stress

Two benches run on the extracted netlists at the three corners, each a [[bench]] that the rows
leakage_CELL, vddl_off_CELL, ramp_CELL and stress_CELL read:
- `benches/supply_states.py` holds Y low (A low) and Y high (A high) with both supplies up, each
  latched by an input edge and held 500 ns; takes VDDL, or VDDH, to 0 V by a transient; and solves
  the DC point seeded from the transient's end, failing where ngspice drops the seed or a hold ends
  with a node still moving 10 mV over its last 20 ns. From each VDDL-off point it ramps VDDL back in
  1 us with VDDH up, A tied to VDDL and A held low, and integrates the charge from VDDH twice (ngspice
  and numpy, within 1 %). Each figure the rows read is the worse of the two held outputs.
- `benches/stress.py` takes every sg13_lv device of the netlist and prints the greatest voltage from
  its gate to its source, drain or body, settled in each supported state (both supplies up, VDDL off
  from each held output) and along the ramps, and apart from that over the edges bench's 50 ps input
  edges.

Supply states at typ (ls_lh_cc_x1 / ls_lh_cr_x1; currents drawn from each supply), from the signoff
run inside a clean-clone CI run of 2026-12-20 at the final sizes:

| state | I(VDDH) | I(VDDL) | V(Y) |
|---|---|---|---|
| both up, A low | 0.81 / 0.60 pA | 23.1 / 23.1 pA | 0 V |
| both up, A high | 0.83 / 0.61 pA | 41.1 / 41.1 pA | 3.3 V |
| VDDL off from Y low | 0.81 / 0.60 pA | 0 | 0 V |
| VDDL off from Y high | 0.83 / 0.61 pA | 0 | 3.3 V |
| VDDH off, A low / high | 0 | 23.1 / 41.1 pA | 0 V |
| VDDL ramp, A tied to VDDL: peak I(VDDH), charge | 112 / 75 uA, 7.05 / 3.56 pC | | |
| VDDL ramp, A low: peak I(VDDH), charge | 119 / 80 uA, 6.60 / 3.10 pC | | |

- With VDDL off, each cell keeps the output it held and draws only leakage from VDDH: the keepers hold
  the low node that the pull-downs no longer hold. Without them the same cells held high at sf let
  Q_N leak up until the output stage conducts, 96 uA (cc) and 98 uA (cr) from VDDH with Y at 2.93 and 2.89 V
  (the supply-states bench on the drawn cells as they were before the keepers, run by hand on
  2026-12-20). The unseeded bench of the previous revision read picoamps there.
- The ramp: from Y low, as VDDL rises with A on it, m2 turns on and fights m1 until it wins outright,
  and only then does the latch flip; from Y high nothing moves. At sf the peaks are 150 and 116 uA
  and the charges 11.68 and 6.31 pC. Before the keepers the worse start was Y high, whose leaked-up
  Q_N let the output stage conduct through the whole ramp: 54.6 and 55.9 pC at sf.
- With VDDH off the output cannot be driven; it is unsupported, and reported only.
- Every thin-oxide device sees at most VDDL in every supported state and along the ramps: 1.20 V at
  typ and 1.08 V at slow and sf, in both cells, set by the input inverter's NMOS. Over the input edges
  ls_lh_cr_x1's reaches 1.2040 V at typ, from gate to drain, for a moment.
