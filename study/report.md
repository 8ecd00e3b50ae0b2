# The study: report

We compare the central up-shifters on their drawn, extracted netlists. Both now carry a keeper pair,
two sg13_hv_nmos that pull Q and Q_N down, each gated by the other node, so that the latch holds its
state with VDDL off (The row template: checks and changes, section 8). The schematic sizing that came
first, without keepers, is in The study: sizing the up-shifters; the sizes the cells now have came
from section 1.

## 1 The ratio sweep

`study/ratio_sweep.py` (part of `make study`) draws each cell at R = 10 to 16, m2 = m4 = R times the
pull-up width over a pull-up 0.45 um long, in the fewest fingers, one to three, that the row's window
of 1.08 to 1.76 um takes on the 5 nm grid. Pull-ups m1 = m3 are 0.30 um wide; the keepers 0.30 or
0.50 um; the output PMOS 0.94 um (hv_inv_x1's), 0.40 or 0.30 um; in ls_lh_cr_x1, m5 0.30, 0.45 or
0.60 um (m6 at 0.30 um). In ls_lh_cc_x1 the pull-ups may also be longer, at R = 14 to 16 with 0.30 um
keepers and the 0.40 or 0.30 um output PMOS: (m1, m3) = (0.75, 0.80), (0.80, 0.65), (0.80, 0.80),
(0.85, 0.80) and (0.90, 0.80) um. Each cell's own schematic is one more variant. Each variant gets a
name of its own (`drcells --as`), is signed off with `signoff run signoff/study.toml --only
drc,lvs,pex`, extracted with `signoff extract`, and measured at the three corners by the vddl_min,
edges and supply-states benches. Results: `study/results/ratio_sweep.csv` and
`study/results/ratio_choice.csv`; plot: `python3 study/plot_sweep.py`, written to
`build/study/ratio_sweep.png`. `--cells` sweeps some cells again and keeps the others' rows.

We start at R = 10: with keepers a flip needs m2 to beat m1 outright, since k2 holds Q low against
m3 until Q_N has fallen most of the way, and the cells as they stood before the keepers (R = 11 and
9) already needed 0.9858 V and 0.9355 V at sf. Wider pull-ups only draw more charge on the ramp.

Run of 2026-12-20 (`python3 study/ratio_sweep.py --jobs 7`, before ls_lh_cc_x4 joined the sweep):
200 variants, every one drawn and signed off (drc, lvs and pex passing), 198 measured at 594 points,
69 min on the wall and 24014 s of CPU (23262 s user, 753 s system), sharing the machine with other
runs. The supply-states bench cannot finish two ls_lh_cr_x1 variants, R = 14 and 16 with 0.60 um m5
and the 0.30 um output PMOS: at sf the ramp from Y high with A low stops with "Timestep too small" on
S1, though their schematics run. The sweep lists both as not measured, and so does signoff/pending.

The joint grid (`python3 study/ratio_sweep.py --grid joint --jobs 7`, run of 2026-12-21). The row now
draws NMOS fingers down to the kit's least sg13_hv_nmos width, 0.30 um (The row template: checks and
changes, section 10), so the sweep adds the output NMOS's width, 0.30, 0.50, 0.65, 0.80 and 1.08 um,
jointly with m1's length; in ls_lh_cc_x4 the small inverter's NMOS takes those widths, and the
four-finger NMOS 4.32 or 3.20 um. Keepers 0.30 um, output PMOS 0.30 um (3.76 um in the x4), m5 0.30 um:

| cell | R | m1 / m3, um | NMOS widths |
|---|---|---|---|
| ls_lh_cc_x1 | 16, 17 | 0.70, 0.75, 0.80, 0.85, 0.90 / 0.45 | all five |
| ls_lh_cc_x1 | 16, 17 | 0.80, 0.85 / 0.55 | 0.50, 0.65 |
| ls_lh_cc_x1 | 14 | 0.85 / 0.80 (the earlier choice) | all five |
| ls_lh_cr_x1 | 11 to 14 | 0.45 / 0.45 | all five |
| ls_lh_cr_x1 | 12, 13 | 0.60, 0.75, 0.90 / 0.45 | 0.50, 0.65 |
| ls_lh_cc_x4 | 15 to 17 | 0.70, 0.85 / 0.45 | small NMOS all five, x4 stage 4.32 |
| ls_lh_cc_x4 | 16, 17 | 0.85 / 0.45 | small NMOS 0.50, 0.80, x4 stage 3.20 |

A schematic probe of ls_lh_cc_x1 (by hand, not kept) put the ramp row's knee against the typ delay
row at R = 16 to 17 with m3 at 0.45 um, which set the grid; R = 17 is the most that three fingers of
at most 1.76 um give. Each variant is also judged under mismatch at sf (section 10). The first run
drew 120 of 124 variants: the ls_lh_cr_x1 generator could not yet draw a pull-up longer than the
pull-downs. It took 51 min on the wall and 340.6 CPU-minutes (330.1 user, 10.4 system) on 7 workers,
signing off and measuring 120 variants at 360 points. With the generator drawing longer pull-ups in
ls_lh_cr_x1 (The row template: checks and changes, section 9), `--grid joint --cells ls_lh_cr_x1`
measured its 33 variants in 14 min and 90.1 CPU-minutes; the 423 rows of ls_lh_cr_x1 that both runs
measured agree byte for byte, and so do the 30 rows of earlier variants that the joint grid measured
again. The joint grid keeps every earlier row of the table.

The supply-states bench ramps VDDL at a largest step of 0.1 ns (section 5). `python3
study/ratio_sweep.py --grid joint --cells ls_lh_cc_x1 --jobs 6` (run of 2026-12-21, 30 min on the
wall, 158.8 CPU-minutes) measured ls_lh_cc_x1's joint grid again at that step, with a block of m1 at
0.76, 0.77 and 0.78 um at R = 17 and the 0.65 um NMOS: 67 variants, all signed off and measured.
Against the run before, only the ramp charges moved, up by 0.1 to 4.4 % (median 2.2 % at typ, 0.5 %
at slow, 1.9 % at sf); every other figure is the same digit for digit. The rest of the table, every
earlier grid of ls_lh_cc_x1 but R = 14 with m1 / m3 at 0.85 / 0.80 um and the 0.30 um output PMOS,
and ls_lh_cr_x1 and ls_lh_cc_x4 whole, keeps ramp charges from a largest step of 1 ns, which reads
them that much low; so do the ramp columns of the tables below and of section 6, but for that one
row.

ls_lh_cc_x1 at 0.30 um keepers, by R, pull-up lengths (m1 / m3) and output PMOS. VDDL_min in V, worst
edge in ns, VDDH energy of one cycle in fJ and ramp charge in pC, each at typ / slow / sf; area in
um2:

| R | m1 / m3 | out_p | VDDL_min | worst edge | E_H | ramp | area |
|---|---|---|---|---|---|---|---|
| 16 | 0.45 / 0.45 | 0.40 | 0.8528 / 0.8438 / 0.9229 | 0.4442 / 0.7758 / 0.4427 | 391.0 / 328.3 / 526.0 | 7.05 / 4.36 / 11.68 | 60.4800 |
| 16 | 0.45 / 0.45 | 0.30 | the same | 0.4389 / 0.7676 / 0.4386 | 386.5 / 324.5 / 518.1 | 6.80 / 4.29 / 11.75 | 60.4800 |
| 14 | 0.45 / 0.45 | 0.30 | 0.8735 / 0.8636 / 0.9454 | 0.4355 / 0.7701 / 0.4660 | 381.9 / 323.3 / 534.5 | 7.20 / 4.47 / 12.25 | 60.4800 |
| 14 | 0.75 / 0.80 | 0.30 | 0.8196 / 0.8070 / 0.8968 | 0.5864 / 1.0306 / 0.5194 | 394.6 / 326.2 / 506.9 | 4.59 / 2.78 / 8.25 | 62.8992 |
| 14 | 0.80 / 0.65 | 0.30 | 0.8375 / 0.8241 / 0.9157 | 0.6022 / 1.0633 / 0.5436 | 396.9 / 328.4 / 512.2 | 4.14 / 2.53 / 7.27 | 62.8992 |
| 14 | 0.80 / 0.80 | 0.30 | 0.8115 / 0.7989 / 0.8888 | 0.6119 / 1.0753 / 0.5372 | 397.9 / 328.4 / 508.1 | 4.28 / 2.59 / 7.68 | 65.3184 |
| **14** | 0.85 / 0.80 | 0.30 | 0.8124 / 0.7998 / 0.8896 | 0.6362 / 1.1176 / 0.5542 | 400.4 / 330.0 / 508.8 | 4.02 / 2.44 / 7.18 | 65.3184 |
| 14 | 0.85 / 0.80 | 0.40 | the same | 0.6465 / 1.1342 / 0.5618 | 407.3 / 335.8 / 518.7 | 4.12 / 2.51 / 7.37 | 65.3184 |
| 14 | 0.90 / 0.80 | 0.30 | 0.8133 / 0.8007 / 0.8905 | 0.6611 / 1.1608 / 0.5717 | 403.5 / 332.1 / 510.5 | 3.76 / 2.29 / 6.71 | 65.3184 |
| 16 | 0.80 / 0.65 | 0.30 | 0.8187 / 0.8070 / 0.8959 | 0.6088 / 1.0692 / 0.5350 | 403.1 / 332.3 / 508.7 | 3.97 / 2.43 / 7.09 | 62.8992 |
| 16 | 0.85 / 0.80 | 0.30 | 0.7962 / 0.7827 / 0.8717 | 0.6436 / 1.1260 / 0.5497 | 406.9 / 334.3 / 507.1 | 3.84 / 2.35 / 6.83 | 65.3184 |

ls_lh_cr_x1 at 0.30 um keepers, m5 0.30 um where not named:

| R | out_p | VDDL_min | worst edge | E_H | ramp | area |
|---|---|---|---|---|---|---|
| **10** | 0.30 | 0.8196 / 0.8043 / 0.8950 | 0.6251 / 1.1048 / 0.5688 | 367.4 / 303.4 / 482.3 | 3.56 / 2.09 / 6.31 | 62.8992 |
| 10 | 0.40 | the same | 0.6351 / 1.1212 / 0.5762 | 373.9 / 309.0 / 492.6 | 3.69 / 2.17 / 6.52 | 62.8992 |
| 10 | 0.94 | the same | 0.6897 / 1.2097 / 0.6166 | 409.6 / 339.2 / 547.3 | 4.39 / 2.62 / 7.68 | 62.8992 |
| 11 | 0.30 | 0.8070 / 0.7926 / 0.8825 | 0.6256 / 1.1002 / 0.5563 | 368.9 / 303.8 / 476.1 | 3.48 / 2.05 / 6.13 | 62.8992 |
| 12 | 0.30 | 0.7998 / 0.7836 / 0.8753 | 0.6613 / 1.1670 / 0.5861 | 391.1 / 322.3 / 501.6 | 3.46 / 2.05 / 6.06 | 65.3184 |
| 16 | 0.40 | 0.7675 / 0.7522 / 0.8411 | 0.6826 / 1.1931 / 0.5783 | 407.3 / 334.5 / 506.5 | 3.34 / 2.01 / 5.61 | 65.3184 |

Every VDDL-off current is under 0.1 nA; each variant's CSV line holds its leakage too.

What the sweep shows:
- The keepers cost VDDL_min about 0.10 V at sf: without them the drawn ls_lh_cc_x1 at R = 11 needed
  0.8870 V, with them 0.9858 V.
- The ramp charge is contention: from Y low, m1 fights m2 from where m2 starts to conduct until it
  wins outright, and k2 keeps m3 from ending that early. The current through m2 rises steeply with
  VDDL, so the charge grows faster than m1's current and falls only slowly with m2's width: at
  0.45 um pull-ups no ls_lh_cc_x1 variant comes under 11.68 pC at sf, while m1 at 0.85 to 0.90 um
  brings it to 7.18 to 6.71 pC.
- m1 alone pulls Q_N up on Y's falling edge, against Q_N's own load, so every 0.05 um on m1 costs
  about 0.025 ns of worst edge at typ and 2 to 3 fJ a cycle: at R = 14 the typ delay row needs m1
  under about 0.84 um and the ramp row over about 0.87 um, and the energy row is over 390 fJ from
  m1 = 0.75 um on. No variant meets the three together.
- A longer m3 buys VDDL_min spare (0.8888 V at sf with m3 at 0.80 um against 0.9157 V at 0.65 um)
  and cuts the fight on the rising edge.
- Longer pull-ups cost one to two sites: 62.90 um2 at m1 + m3 up to 1.55 um, 65.32 um2 beyond.
- A narrower output PMOS loads Q_N less and conducts less while Q_N rises slowly on Y's falling
  edge: 0.40 um draws 24 to 38 fJ less per cycle at typ than hv_inv_x1's 0.94 um, and 0.30 um 4.5 to
  7.3 fJ less again, with a faster worst edge and no cost to VDDL_min.
- 0.50 um keepers raise VDDL_min at sf by 6 to 11 mV, and the energy and the ramp charge with it.

## 2 The choice

By the sizing rule (The study: sizing the up-shifters, section 6) over every measured variant of the
table, `study/results/ratio_choice.csv`, with one addition: where any variant of a cell flips in all
24 mismatch samples at sf (section 10), only those are weighed. Each chosen variant flips in all 24.

| cell | chosen | R | least margin, set by | E_H at typ | area |
|---|---|---|---|---|---|
| ls_lh_cc_x1 | m2 = m4 5.10 um in 3 fingers, m1 0.76 and m3 0.45 um long, output NMOS 0.65 um, out_p 0.30 um | 17 | -9.6 %, energy at typ against its spare | 388.42 fJ | 62.8992 um2 |
| ls_lh_cr_x1 | m2 = m4 3.30 um in 2 fingers, every pull-up and series device 0.30/0.45 um, output NMOS 0.65 um | 11 | -0.3 %, VDDL_min at sf against its spare | 346.81 fJ | 62.8992 um2 |
| ls_lh_cc_x4 | m2 = m4 5.10 um in 3 fingers, m1 0.85 um long, small NMOS 0.80 um, x4 stage 4 x 0.80 um | 17 | +0.5 %, VDDL_min at sf | 680.53 fJ | 79.8336 um2 |

Every cell keeps its keepers (0.30/0.45 um), pull-up widths (0.30 um) and input inverter. The
schematics took these sizes; the layout, LEF, Liberty and Verilog followed. ls_lh_cc_x4 meets every
spare. ls_lh_cc_x1 and ls_lh_cr_x1 meet every row, and the spares they miss are listed:

| cell | figure against its spare | value | row's bound | with spare |
|---|---|---|---|---|
| ls_lh_cc_x1 | energy at typ | 388.42 fJ | 390 fJ, met | 351 fJ, not met |
| ls_lh_cc_x1 | ramp charge at sf | 6.91 pC | 7.0 pC, met | 6.3 pC, not met |
| ls_lh_cc_x1 | worst edge at typ | 0.6125 ns | 0.63 ns, met | 0.567 ns, not met |
| ls_lh_cc_x1 | VDDL_min at sf | 0.9238 V | 0.95 V, met | 0.93 V, met |
| ls_lh_cr_x1 | VDDL_min at sf | 0.8825 V | 0.90 V, met | 0.88 V, not met |
| ls_lh_cr_x1 | ramp charge at sf | 6.13 pC | 7.0 pC, met | 6.3 pC, met |
| ls_lh_cr_x1 | energy at typ | 346.81 fJ | 390 fJ, met | 351 fJ, met |

ls_lh_cr_x1's ramp charge is its extracted cell's at the 0.1 ns step, from the signoff run of The
study: sizing the up-shifters, section 4; its row in the sweep keeps the 1 ns figure.

ls_lh_cr_x1's worst edge at typ, 0.6527 ns, misses its stretch row of 0.63 ns; the earlier choice,
R = 10 with the 1.08 um NMOS, met it at 0.6251 ns but missed three spares. What moved the choices:
- At a fixed m1 a narrower output NMOS only trades energy for the falling edge, as the plan's review
  found: ls_lh_cc_x1 at the earlier sizes (R = 14, m1 0.85 / m3 0.80 um) goes from 400.39 fJ and
  0.6362 ns at 1.08 um to 383.92 fJ and 0.6502 ns at 0.80 um and 360.78 fJ and 0.7478 ns at 0.30 um,
  while the ramp charge stays at 7.15 to 7.18 pC.
- The saved energy pays for a wider m2. At R = 17, m2 wins sooner on the ramp, so m1 may be shorter
  for the same charge, and a shorter m1 gives back the falling edge. m3 at the least length costs
  VDDL_min at sf (0.9238 V against 0.8896 V), which the wider m2 leaves inside its spare; it also
  frees a site, 62.90 against 65.32 um2.
- In ls_lh_cc_x4 Y rises as Y_N falls through the small NMOS: at R = 16 with m1 0.85 um, 0.30 um
  slows the worst edge at typ to 0.6941 ns, and 0.80 um keeps 0.5543 ns and draws 13 fJ less than
  1.08 um. The x4 stage at four 0.80 um fingers loads Y_N less: 679.50 against 743.35 fJ, and
  0.5283 ns. R = 17 brings VDDL_min at sf to 0.9256 V, inside its spare.

## 3 The sweep against the schematics

`tests/test_ratio_sweep.py` simulates ls_lh_cc_x1's schematic, which holds the chosen sizes, at sf
and holds its VDDL_min within 10 mV of the extracted variant's in the committed sweep. Before the
keepers, extraction moved VDDL_min at sf by 0.0 to 4.5 mV (The study: sizing the up-shifters,
section 4).

## 4 The rivals

`study/rivals.py` puts our four up-shifters, the down-shifter and three kit cells on one bench: the characteriser's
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
| ls_lh_cc_x1, ls_lh_cr_x1, ls_lh_cc_x4, ls_lh_cm_x1 | `build/extracted/CELL.spice` | A, Y, VDDH, VDDL, VSS | VDDL | VDDH | |
| ls_hl_x1 | `build/extracted/ls_hl_x1.spice` | A, Y, VDDH, VDDL, VSS | VDDH | VDDL | |
| sg13g2_LevelUp | `libs.ref/sg13g2_io/spice/sg13g2_io.spi` | vdd VDDL, iovdd VDDH, vss VSS, i A, o Y | VDDL | VDDH | |
| sg13g2_LevelDown | the same | vdd VDDL, iovdd VDDH, vss and iovss VSS, pad A, core Y | VDDH | VDDL | cornerRES.lib res_typ / res_wcs / res_wcs, cornerDIO.lib dio_tt / dio_ss / dio_ss |
| sg13g2_inv_1 | `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` | Y Y, A A, VDD VDDL, VSS VSS | VDDL | VDDL | |
| sg13g2_inv_1 (A from VDDH) | the same | as above | VDDH | VDDL | |
| two sg13g2_inv_1 (A from VDDH) | the same, two copies, the first's Y on the second's A | as above | VDDH | VDDL | |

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

Run of 2026-12-21, `python3 study/rivals.py --jobs 3`, on the cells of the sweep's choice (section
2) and ls_hl_x1 as drawn (section 8): 150 runs (a transient, two operating points, a trip point sweep
and the stress bench for each entry and corner), 1114 s on the wall on 3 workers, sharing the machine
with signoff, most of it the LevelDown's transients grinding before they stop; it exits with 2 for
the three LevelDown rows. Against the run before, ls_lh_cc_x1's rows moved with m1 at 0.76 um, and
ls_hl_x1's by at most 0.01 fJ and 0.1 ps, now at its characterisation step of 1 ps; every other row
is the same digit for digit. Results: `study/results/rivals.csv`. Delays in ns, energies in fJ by
Y's edge, leakage in pA as VDDH / VDDL, trip points and thin-oxide voltages in V, area in um2:

| entry | corner | rise | fall | E_L rise | E_H rise | E_L fall | E_H fall | leakage A = 0 | leakage A = 1 | trip up / down | thin oxide, settled / edges | area |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ls_lh_cc_x1 | typ | 0.3683 | 0.6247 | -0.38 | 214.87 | 20.49 | 173.06 | 0.86 / 23.09 | 0.77 / 41.14 | 0.7835 / 0.6075 | 1.2000 / 1.2000 | 62.8992 |
| ls_lh_cc_x1 | slow | 0.6281 | 1.0860 | -0.18 | 177.92 | 15.84 | 145.48 | 67.98 / 72.79 | 58.59 / 389.77 | 0.7715 / 0.5425 | 1.0800 / 1.0800 | 62.8992 |
| ls_lh_cc_x1 | sf | 0.3638 | 0.5706 | -0.39 | 267.58 | 16.39 | 224.05 | 0.09 / 11.21 | 0.06 / 3.80 | 0.8585 / 0.5715 | 1.0800 / 1.0800 | 62.8992 |
| ls_lh_cr_x1 | typ | 0.3927 | 0.6653 | -0.40 | 215.99 | 17.12 | 130.65 | 0.64 / 23.09 | 0.60 / 41.14 | 0.8065 / 0.6105 | 1.2000 / 1.2049 | 62.8992 |
| ls_lh_cr_x1 | slow | 0.6884 | 1.1512 | -0.18 | 179.17 | 13.38 | 106.65 | 52.88 / 72.79 | 47.64 / 389.77 | 0.7905 / 0.5465 | 1.0800 / 1.0825 | 62.8992 |
| ls_lh_cr_x1 | sf | 0.4198 | 0.5959 | -0.37 | 276.08 | 13.81 | 167.20 | 0.08 / 11.21 | 0.05 / 3.80 | 0.8815 / 0.5735 | 1.0800 / 1.0814 | 62.8992 |
| ls_lh_cc_x4 | typ | 0.5436 | 0.3448 | -0.30 | 363.10 | 20.40 | 317.29 | 1.43 / 23.09 | 1.21 / 41.14 | 0.7715 / 0.6075 | 1.2000 / 1.2000 | 79.8336 |
| ls_lh_cc_x4 | slow | 0.8940 | 0.6079 | -0.11 | 292.37 | 15.78 | 261.54 | 145.78 / 72.79 | 101.30 / 389.77 | 0.7595 / 0.5425 | 1.0800 / 1.0800 | 79.8336 |
| ls_lh_cc_x4 | sf | 0.4709 | 0.4212 | -0.30 | 447.32 | 16.30 | 442.52 | 0.47 / 11.21 | 0.17 / 3.80 | 0.8465 / 0.5705 | 1.0800 / 1.0800 | 79.8336 |
| ls_lh_cm_x1 | typ | 0.4700 | 0.3567 | -0.42 | 168.73 | 6.99 | 39.04 | 50.95 uA / 23.09 | 0.59 / 41.14 | 0.6235 / 0.6235 | 1.2000 / 1.2001 | 53.2224 |
| ls_lh_cm_x1 | slow | 0.8655 | 0.6680 | -0.19 | 136.46 | 5.43 | 34.42 | 21.77 uA / 72.79 | 40.19 / 389.77 | 0.5625 / 0.5625 | 1.0800 / 1.0801 | 53.2224 |
| ls_lh_cm_x1 | sf | 0.5316 | 0.3977 | -0.37 | 204.49 | 5.41 | 56.99 | 40.76 uA / 11.21 | 0.05 / 3.80 | 0.5915 / 0.5915 | 1.0800 / 1.0801 | 53.2224 |
| ls_hl_x1 | typ | 0.0919 | 0.2456 | 12.46 | -0.06 | 15.97 | 0.06 | 0.00 / 70.47 | 0.00 / 37.03 | 0.6232 / 0.6232 | 1.2000 / 1.5894 | 53.2224 |
| ls_hl_x1 | slow | 0.1396 | 0.4005 | 10.35 | -0.05 | 12.93 | 0.05 | 0.00 / 398.41 | 0.00 / 185.90 | 0.5904 / 0.5904 | 1.0800 / 1.4825 | 53.2224 |
| ls_hl_x1 | sf | 0.0858 | 0.3050 | 8.34 | -0.10 | 14.69 | 0.11 | 0.00 / 9.00 | 0.00 / 11.36 | 0.5928 / 0.5928 | 1.0800 / 1.4508 | 53.2224 |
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
| two sg13g2_inv_1 (A from VDDH) | typ | 0.0366 | 0.1015 | 15.49 | - | 11.45 | - | - / 100.16 | - / 6734.88 | 0.6056 / 0.6056 | 3.3000 / 3.3000 | 10.8864 |
| two sg13g2_inv_1 (A from VDDH) | slow | 0.0667 | 0.1387 | 12.74 | - | 9.16 | - | - / 563.27 | - / 8325.13 | 0.5450 / 0.5450 | 3.0000 / 3.0000 | 10.8864 |
| two sg13g2_inv_1 (A from VDDH) | sf | 0.0367 | 0.1198 | 11.85 | - | 10.28 | - | - / 22.94 | - / 6144.15 | 0.5784 / 0.5784 | 3.6000 / 3.6000 | 10.8864 |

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

| corner | VDDL / VDDH (V) | r_SE | ls_lh_cc_x1 | ls_lh_cr_x1 | ls_lh_cc_x4 | ls_lh_cm_x1 | sg13g2_LevelUp |
|---|---|---|---|---|---|---|---|
| typ | 1.2 / 3.3 | 0.1322 | 0.0518 | 0.0483 | 0.0295 | 0.0316 | 0.0241 |
| slow | 1.08 / 3.0 | 0.1296 | 0.0484 | 0.0462 | 0.0283 | 0.0306 | 0.0208 |
| sf | 1.08 / 3.6 | 0.0900 | 0.0325 | 0.0303 | 0.0180 | 0.0193 | 0.0093 |

What the table shows:
- r_SE is what E_L / E_H would be if both rails switched the same capacitance and nothing fought.
  The measured ratios lie below it: at typ VDDH gives 2.6 times its share in ls_lh_cc_x1, 2.7 in
  ls_lh_cr_x1 and 5.5 in the LevelUp. Part of that is the VDDH side's larger capacitance, the 10 fF
  load first, which hardly moves between corners. What moves is contention: at sf the factors rise to
  2.8, 3.0 and 9.7. The LevelUp, whose pull-downs are only R = 6.3 times its pull-ups (1.9 against
  0.3 um at L = 0.45 um), loses most: its VDDH gives 1597 fJ a cycle at sf against 492 fJ in
  ls_lh_cc_x1. ls_lh_cc_x4's ratio comes near the LevelUp's at typ, from its own x4 stage's charge,
  not from contention: 680 fJ a cycle at typ against the LevelUp's 777.
- ls_lh_cm_x1's edges draw the least from VDDH, 208 fJ a cycle at typ with its static current
  billed to the states; it draws 50.95 uA from VDDH with A low, where the latches leak under 2 pA.
- ls_lh_cc_x1 rises 1.5 times as fast as the LevelUp at typ and falls 1.9 % faster (0.6247 against
  0.6371 ns); at sf it is 4.0 and 2.5 times as fast. The LevelUp's worst edges, 0.6371 ns at typ and
  1.3363 ns at slow, are within 1.3 % of the 0.63 and 1.32 ns that the delay rows take from it.
- With keepers our latches trip up where m2 beats m1 outright, 0.7835 V (cc), 0.8065 V (cr) and
  0.7715 V (cc_x4) at typ, against 0.6535 V for the LevelUp; they trip down near half of VDDL, so each
  holds about 0.16 to 0.31 V of hysteresis at the input. ls_lh_cm_x1, sg13g2_inv_1 and the LevelDown's
  input inverter have none.
- Every thin gate of our up-shifters, the LevelUp and sg13g2_inv_1 on VDDL sees at most VDDL, settled
  and on the edges within 5 mV. sg13g2_inv_1 with its input from VDDH, the paper's "no shifter" path for
  a 3.3 V signal into the core, puts the whole VDDH across its thin gates: 3.30 V at typ and 3.60 V
  at sf, against 1.32 V. It also leaks 6.7 nA from VDDL with A high at typ, 150 times the inverter
  driven from VDDL; we have not traced that current to a device. Its fall delay is timed from A's
  50 % of VDDH while it switches near half of VDDL, so that figure means little.
- The LevelUp's thin-oxide input NMOS is 5.5 times as wide as ours (2.75 against 0.50 um); with A
  low at typ it leaks 169.67 pA from VDDL against our 23.09 pA.

The down path, A from VDDH into VDDL, at typ:
- ls_hl_x1 takes 0.0919 ns to rise and 0.2456 ns to fall: its thick PMOS, with VDDL of gate drive,
  sets the fall (section 8). Two sg13g2_inv_1 take 0.0366 and 0.1015 ns, but their first thin gate
  holds the whole VDDH, 3.30 V settled against 1.32 V, and leaks 6.73 nA from VDDL with A high.
- ls_hl_x1 keeps every thin gate at VDDL once settled; on A's edges its thin gates see 1.5894 V for a
  moment (the stretch row stress_peak_ls_hl_x1, missed). The LevelDown's stress bench stops with
  its transients.
- Leakage with A low and high, from VDDL: ls_hl_x1 70.47 and 37.03 pA, the LevelDown 250.65 and
  169.91 pA (and 9.90 pA from VDDH with A low). Trip points: 0.6232 V for ls_hl_x1, 0.5886 V for the
  LevelDown, each without hysteresis.
- VDDL gives ls_hl_x1 28.43 fJ a cycle against 26.94 fJ for the two inverters.
- ls_hl_x1 takes 53.2224 um2, the two inverters 10.8864 um2; the LevelDown is not in the kit's LEF.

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
  1 us with VDDH up, A tied to VDDL and A held low, at a largest step of 0.1 ns, and integrates the
  charge from VDDH twice (ngspice and numpy, within 1 %). The two integrals read the same samples, so
  `tests/test_ramp_step.py` halves the step on ls_lh_cc_x1 at sf and holds each charge within 0.2 %.
  Each figure the rows read is the worse of the two held outputs.
- `benches/stress.py` takes every sg13_lv device of the netlist and prints the greatest voltage from
  its gate to its source, drain or body, settled in each supported state (both supplies up, VDDL off
  from each held output) and along the ramps, and apart from that over the edges bench's 50 ps input
  edges.

Supply states at typ (ls_lh_cc_x1 / ls_lh_cr_x1 / ls_lh_cc_x4 / ls_lh_cm_x1; currents drawn from
each supply), from `signoff run signoff/deltarail.toml` inside `.ci/run` on a clean clone of this
revision, 2026-12-21:

| state | I(VDDH) | I(VDDL) | V(Y) |
|---|---|---|---|
| both up, A low | 0.86 / 0.64 / 1.43 pA / 50.95 uA | 23.1 pA, each | 0 V |
| both up, A high | 0.77 / 0.60 / 1.21 / 0.59 pA | 41.1 pA, each | 3.3 V |
| VDDL off from Y low | 0.86 / 0.64 / 1.43 / 0.72 pA | 0 | 0 V |
| VDDL off from Y high | 0.77 / 0.60 / 1.21 / 0.73 pA | 0 | 3.3 V; 0 V in ls_lh_cm_x1 |
| VDDH off, A low / high | 0 | 23.1 / 41.1 pA, each | 0 V |
| VDDL ramp, A tied to VDDL: peak I(VDDH), charge | 83 / 73 / 399 / 44 uA, 3.90 / 3.48 / 3.19 / 1.25 pC | | |
| VDDL ramp, A low: peak I(VDDH), charge | 92 / 75 / 421 / 51 uA, 6.91 / 3.03 / 8.72 / 15.32 pC | | |

- With VDDL off, each latch cell keeps the output it held and draws only leakage from VDDH: the keepers
  hold the low node that the pull-downs no longer hold. ls_lh_cm_x1 has no latch; its O settles high
  on leakage and Y goes low from either held output (section 7). Without them the same cells held high at sf let
  Q_N leak up until the output stage conducts, 96 uA (cc) and 98 uA (cr) from VDDH with Y at 2.93 and 2.89 V
  (the supply-states bench on the drawn cells as they were before the keepers, run by hand on
  2026-12-20). The unseeded bench of the previous revision read picoamps there.
- The ramp: from Y low, as VDDL rises with A on it, m2 turns on and fights m1 until it wins outright,
  and only then does the latch flip; from Y high nothing moves. At sf the peaks are 127 and 112 uA
  and the charges 6.91 and 6.13 pC in ls_lh_cc_x1 and ls_lh_cr_x1, and 554 uA and 5.59 pC in
  ls_lh_cc_x4, whose four-finger stage conducts while Q passes its threshold. With A held low,
  ls_lh_cm_x1 draws its static current as soon as A_N follows VDDL up: 15.32 pC over the 1 us ramp
  at typ. The ramp rows read the start with A tied to VDDL. Before the keepers the worse start was
  Y high, whose leaked-up Q_N let the output stage conduct through the whole ramp: 54.6 and 55.9 pC
  at sf.
- With VDDH off the output cannot be driven; it is unsupported, and reported only.
- Every thin-oxide device sees at most VDDL in every supported state and along the ramps: 1.20 V at
  typ and 1.08 V at slow and sf, in all four cells, set by the input inverter. Over the input edges
  ls_lh_cr_x1's reaches 1.2049 V at typ, from gate to drain, for a moment.

## 6 ls_lh_cc_x4

ls_lh_cc_x4 is ls_lh_cc_x1's latch with its keepers, then a small inverter on Q (1.08/0.45 and
0.94/0.40 um) and a four-finger inverter (4 x 1.08/0.45 and 4 x 0.94/0.40 um), so that the latch sees
one small gate. Y rises after Q, which m3 pulls up, so its slow edge is the rise, and m1 alone may be
longer: it cuts the ramp charge without slowing an output edge.

`python3 study/ratio_sweep.py --cells ls_lh_cc_x4 --jobs 7` (run of 2026-12-20, 12 min on the wall,
4206 s of CPU, the other cells' rows kept) drew R = 12 to 16 with m1 0.45, 0.70, 0.85 and 1.00 um
long and m3 0.45 um, and m1 0.85 with m3 0.65 um: 26 variants, all signed off and measured. Lines at
R = 14 to 16, as in section 1 (typ / slow / sf):

| R | m1 / m3 | VDDL_min | rise | fall | E_H | ramp | area |
|---|---|---|---|---|---|---|---|
| 16 | 0.45 / 0.45 | 0.8528 / 0.8438 / 0.9229 | 0.520 / 0.877 / 0.470 | 0.344 / 0.622 / 0.428 | 744.8 / 604.1 / 983.8 | 6.63 / 4.11 / 11.08 | 77.4144 |
| 16 | 0.70 / 0.45 | 0.8609 / 0.8519 / 0.9319 | 0.526 / 0.879 / 0.459 | 0.348 / 0.632 / 0.440 | 748.7 / 607.1 / 990.7 | 4.06 / 2.51 / 7.18 | 79.8336 |
| 14 | 0.85 / 0.45 | 0.8861 / 0.8762 / 0.9588 | 0.530 / 0.886 / 0.467 | 0.360 / 0.673 / 0.493 | 753.0 / 614.3 / 1031.0 | 3.38 / 2.10 / 5.98 | 79.8336 |
| **15** | 0.85 / 0.45 | 0.8744 / 0.8654 / 0.9463 | 0.532 / 0.888 / 0.464 | 0.355 / 0.655 / 0.467 | 756.1 / 615.0 / 1015.8 | 3.31 / 2.06 / 5.73 | 79.8336 |
| 16 | 0.85 / 0.45 | 0.8645 / 0.8555 / 0.9355 | 0.532 / 0.886 / 0.459 | 0.350 / 0.637 / 0.445 | 756.4 / 613.8 / 1001.2 | 3.25 / 2.02 / 5.70 | 79.8336 |
| 16 | 1.00 / 0.45 | 0.8672 / 0.8573 / 0.9382 | 0.538 / 0.895 / 0.461 | 0.352 / 0.642 / 0.450 | 766.0 / 622.1 / 1014.3 | 2.70 / 1.70 / 4.64 | 79.8336 |
| 16 | 0.85 / 0.65 | 0.8205 / 0.8079 / 0.8968 | 0.657 / 1.113 / 0.536 | 0.342 / 0.610 / 0.411 | 768.5 / 617.7 / 984.2 | 3.38 / 2.10 / 5.95 | 79.8336 |

- As in ls_lh_cc_x1, the ramp charge at sf needs a long m1: 11.08 pC at 0.45 um, 5.70 pC at 0.85 um.
- A longer m3 slows the rise by 0.12 ns at typ, over the 0.63 ns row.
- The x4 stage's own charge holds the typ energy between 741 and 769 fJ in every variant, under the
  780 fJ row and over its 702 fJ spare, so every least margin is set by it.

The choice. No variant meets every spare. The largest least margin alone would take R = 14 with m1 at
0.85 um, whose VDDL_min of 0.9588 V at sf is over the 0.95 V row: its least margin, -6.5 % on energy,
beats the others' by 0.3 to 0.5 % while it fails a row by 9 mV. The rule now takes the largest least
margin among the variants that meet every row at its bound first, and among all only where none
does (`study/ratio_sweep.py`, `choose_from`; `tests/test_ratio_sweep.py` holds a case either side of
the bound, in both orders). It takes R = 15 with m1 at 0.85 um: m2 = m4 4.50 um in three fingers,
least margin -6.9 %, set by energy at typ, 756.11 fJ, and every row met. The same order leaves the
choices of ls_lh_cc_x1, which meets no row set, and ls_lh_cr_x1, which meets every row, as they were.
Its VDDL_min at sf is 3.7 mV under the row, short of the 20 mV spare, and it flipped in 18 of 24
mismatch samples at 0.95 V (section 10). The joint grid of section 1 replaced this choice with R = 17,
a 0.80 um small NMOS and a four-finger 0.80 um x4 NMOS, which meets every spare (section 2).

## 7 ls_lh_cm_x1

ls_lh_cm_x1 is a current-mirror shifter: the thin input inverter, then m3 (gate A_N) drawing a current
through the PMOS diode m1, mirrored by m2 onto O, which m4 (gate A) pulls down, and an output inverter
from O. A_N drives the diode side, so the cell conducts from VDDH while A is low and only leaks while
A is high. Its rows are VDDL_min, delay and delay_typ, vddl_off, stress and area; the stretch row
static_ls_lh_cm_x1 reads the worse input state's static power.

`python3 study/mirror_sweep.py --jobs 2` (run of 2026-12-20, 18 min on the wall, on the schematics,
sharing the machine with the ratio sweep) varies the diode m1 (0.30, 0.45 um), the mirror m2 (0.30,
0.45, 0.60, 0.90 um) and m3's length (0.45, 0.60, 0.80 um); `study/results/mirror_sweep.csv`. With the
diode at 0.30 um (typ / slow / sf):

| m2 | m3 length | I(VDDH), A low (uA) | worst edge (ns) | VDDL_min at sf (V) | I(VDDH) with VDDL off, worst corner |
|---|---|---|---|---|---|
| **0.30** | 0.45 | 50.9 / 21.8 / 40.8 | 0.437 / 0.805 / 0.489 | 0.672 | 0.047 nA |
| 0.60 | 0.45 | 50.9 / 21.8 / 40.8 | 0.502 / 0.943 / 0.561 | 0.674 | 0.036 nA |
| 0.90 | 0.45 | 50.9 / 21.8 / 40.8 | 0.582 / 1.109 / 0.646 | 0.677 | 0.034 nA |
| 0.30 | 0.60 | 38.4 / 16.3 / 29.6 | 0.432 / 0.797 / 0.484 | 0.672 | 11.1 uA |
| 0.30 | 0.80 | 29.4 / 12.7 / 22.5 | 0.474 / 0.902 / 0.543 | 0.672 | 15.3 uA |

- m3's width and length alone set the static current: it is m3's current at VDDL on its gate, and
  the mirror's widths do not move it.
- A wider mirror makes O fight m4 longer on the rising edge: the worst edge grows 0.145 ns at typ
  from 0.30 to 0.90 um.
- With VDDL off, m3 and m4 are both off and O is held by leakage alone. At m3 = 0.45 um m3 leaks
  enough to hold D below VDDH, m2 outleaks m4 and O settles high (Y low) from either held output, on
  picoamps. With m3 longer, D rises to VDDH, m2 and m4 leak alike, and O settles midway, where the
  output stage conducts 3.7 to 17.8 uA at typ (and 2 to 211 nA at slow in five of the twelve). So the VDDL-off row holds m3 at 0.45 um and the static
  current at 51 uA at typ (168 uW), over the 30 uW stretch row at every corner.
- The cell does not keep a held Y high with VDDL off: Y goes low. A keeper on O gated by Y would
  hold it, but the mirror, or m4, must then beat the keeper at VDDL_min: with 0.30/2.00 um keepers
  VDDL_min at sf rose to 0.96 to 1.08 V. A 0.30/4.00 um PMOS keeper with m4 at 1.76 um kept VDDL_min
  at 0.81 V, but from Y high with VDDL off O still drifted, and at sf the supply-states bench could not
  solve the seeded point (schematic probes by hand, 2026-12-20, not kept). We left the keeper out; the
  lost state is a listed miss.

We took the 1:1 mirror of 0.30 um devices with m3 at 1.08/0.45 um, the fastest worst edge among the
variants that meet the VDDL-off row. On the extracted cell (`signoff extract`, then the benches by
hand at the three corners, 2026-12-20): worst edge 0.458 / 0.852 / 0.517 ns, VDDL_min 0.607 / 0.605 /
0.674 V, VDDL-off current 0.73 / 47.0 / 0.07 pA.

## 8 The down-shifter's topology

ls_hl_x1 takes A on VDDH and drives Y on VDDL; its thin gates must not see more than 1.32 V.
`python3 study/hl_probe.py --jobs 6` (run of 2026-12-21, on schematics, kit models, 10 fF on Y) puts
each candidate through `benches/edges.py --input-supply vdd` and `benches/stress.py --input-supply
vdd` at the three corners; `study/results/hl_probe.csv`. The candidates:
- thick: an sg13_hv inverter on VDDL, its NMOS 0.65 or 1.08/0.45 um and its PMOS in the island in one
  to five fingers of 0.48/0.40 um, then a thin inverter, 0.50/1.00 um at 0.13 um (1.00/1.00 where
  marked skew, 1.00/2.00 where marked thin 2x);
- pass: an sg13_hv_nmos, its gate on VDDL, passing A to a node M that it cannot pull above VDDL less
  a threshold; a thin PMOS keeper gated from the next stage restores M to VDDL; two thin inverters,
  the first skewed low (1.00/0.30 um).

Figures typ / slow / sf; edges in ns, VDDL's energy per cycle in fJ, thin-oxide voltage in V:

| candidate | rise | fall | VDDL energy | settled | on the edges |
|---|---|---|---|---|---|
| thick, n 1.08, p 1 x 0.48 | 0.0666 / 0.1007 / 0.0649 | 0.6267 / 1.1082 / 0.7995 | 25.19 / 20.57 / 20.24 | 1.20 / 1.08 / 1.08 | 1.6799 / 1.5947 / 1.5301 |
| thick, n 1.08, p 2 x 0.48 | 0.0681 / 0.1026 / 0.0664 | 0.3751 / 0.6527 / 0.4753 | 25.61 / 20.96 / 20.79 | 1.20 / 1.08 / 1.08 | 1.7226 / 1.6360 / 1.5778 |
| thick, n 1.08, p 2 x 0.48, thin 2x | 0.0589 / 0.0882 / 0.0557 | 0.4928 / 0.8504 / 0.6272 | 33.51 / 27.24 / 26.61 | 1.20 / 1.08 / 1.08 | 1.5995 / 1.5077 / 1.4528 |
| thick, n 1.08, p 3 x 0.48 | 0.0700 / 0.1052 / 0.0681 | 0.2916 / 0.5057 / 0.3661 | 26.38 / 21.66 / 21.43 | 1.20 / 1.08 / 1.08 | 1.7428 / 1.6595 / 1.6012 |
| thick, n 1.08, p 4 x 0.48 | 0.0713 / 0.1070 / 0.0694 | 0.2395 / 0.4151 / 0.2989 | 26.91 / 22.12 / 21.88 | 1.20 / 1.08 / 1.08 | 1.7614 / 1.6892 / 1.6271 |
| thick, n 1.08, p 5 x 0.48 | 0.0730 / 0.1096 / 0.0710 | 0.2085 / 0.3644 / 0.2577 | 27.61 / 22.77 / 22.42 | 1.20 / 1.08 / 1.08 | 1.7641 / 1.7047 / 1.6320 |
| thick, n 0.65, p 4 x 0.48 | 0.0799 / 0.1202 / 0.0768 | 0.2242 / 0.3830 / 0.2796 | 26.20 / 21.43 / 21.29 | 1.20 / 1.08 / 1.08 | 1.7447 / 1.6662 / 1.6099 |
| thick, n 1.08, p 4 x 0.48, skew | 0.0769 / 0.1162 / 0.0750 | 0.2363 / 0.4094 / 0.2939 | 29.70 / 24.37 / 24.10 | 1.20 / 1.08 / 1.08 | 1.7251 / 1.6490 / 1.5868 |
| thick, n 0.65, p 3 x 0.48, skew | 0.0853 / 0.1290 / 0.0818 | 0.2719 / 0.4630 / 0.3411 | 28.30 / 23.09 / 22.92 | 1.20 / 1.08 / 1.08 | 1.6675 / 1.5720 / 1.5257 |
| thick, n 0.65, p 4 x 0.48, skew (chosen) | 0.0874 / 0.1319 / 0.0836 | 0.2212 / 0.3767 / 0.2749 | 28.91 / 23.58 / 23.44 | 1.20 / 1.08 / 1.08 | 1.7005 / 1.6152 / 1.5646 |
| pass 1.08 um, keeper 0.15/0.13 | 1.0408 / 3.2549 / no edge | 0.3359 / 1.0343 / no edge | 41.48 / 46.04 / - | 1.20 / 1.08 / - | 1.2344 / 1.1069 / - |
| pass 1.08 um, keeper 0.15/0.30 | 1.1497 / 3.3478 / no edge | 0.2460 / 0.4558 / no edge | 36.75 / 32.87 / - | 1.20 / 1.08 / - | 1.2342 / 1.1068 / - |
| pass 2.16 um, keeper 0.15/0.30 | 0.8549 / 2.3758 / no edge | 0.2034 / 0.3485 / no edge | 34.67 / 29.93 / - | 1.20 / 1.08 / - | 1.2727 / 1.1298 / - |

- Settled, every thin gate sees VDDL in every candidate, under the 1.32 V row.
- In the thick candidates the thick PMOS, with only VDDL of overdrive, sets the fall. On A's 50 ps
  edges A_N is kicked past its rails through the thick inverter's gate-to-drain capacitance, and the
  thin gates see 1.45 to 1.76 V for a moment. More PMOS fingers speed the fall and raise the kick; a
  heavier thin stage damps it and costs speed.
- The pass candidates keep the thin gates at 1.23 to 1.27 V on the edges, the only ones under the
  stretch row. They pay on the rise: M reaches a threshold under VDDL through the pass device alone
  and the keeper finishes it, 0.85 to 1.15 ns at typ. At sf (VDDL 1.08 V, slow NMOS at -40 C) M stays
  under the first inverter's threshold and Y never rises.
- A narrower thick NMOS (0.65 against 1.08 um) loads A_N less: the fall gets faster and the kick
  smaller, and the rise, which has margin, slows by about 10 ps. A skewed thin stage (1.00/1.00 um)
  trips earlier on A_N's slow rise and damps the kick further, for about 2.7 fJ more per cycle.

We took the thick inverter of a 0.65 um NMOS and four 0.48 um PMOS fingers, then the skewed thin
inverter. It has the fastest worst edge of the thick candidates but the five-finger one, the lowest
kick of those that meet the delay rows on the schematic with room for extraction (0.2212 ns at typ
against 0.30 ns, 0.3767 ns at slow against 0.50 ns), and no candidate that meets them stays under
1.32 V on the edges, so `stress_peak_ls_hl_x1` stays a stretch row that the cell misses.

The drawn cell, 10.56 x 5.04 um (53.222 um2): in_n in the island column's left margin, one VDDL
island holding in_p's four fingers, out_p in its ThickGateOx hole and the island's tie, out_n in the
right margin. On its extracted netlist, from `signoff run signoff/deltarail.toml` of 2026-12-21 (the
same figures as `benches/*.py ls_hl_x1 --input-supply vdd` by hand); typ / slow / sf:

| figure | ls_hl_x1 | row |
|---|---|---|
| rise (ns) | 0.0865 / 0.1317 / 0.0823 | |
| fall (ns) | 0.2345 / 0.3972 / 0.2961 | worst edge at most 0.50; 0.30 at typ |
| VDDL energy of one cycle (fJ) | 29.03 / 23.77 / 23.51 | no row |
| leakage, worst input state (pW) | 84.57 / 430.28 / 12.27 | at most 1000; 100 at typ |
| greatest thin-oxide voltage, settled (V) | 1.20 / 1.08 / 1.08 | at most 1.32 |
| greatest thin-oxide voltage, on A's edges (V) | 1.5894 / 1.4825 / 1.4508 | stretch row, at most 1.32: missed |
| trip point, up and down (V) | 0.6232 / 0.5904 / 0.5928 | no row |

Every gating row is met. The extraction adds 6 % to the schematic's fall at typ (0.2345 against
0.2212 ns) and lowers the kick (1.5894 against 1.7005 V): the drawn A_N carries 1.09 fF of wiring to
VDDL that the schematic lacks, which damps it. The leakage at typ is 15 % under its row; with A low, out_p's 1.00 um thin channel
and in_n leak from VDDL (70.47 pA in the rival table), with A high out_n and the thick PMOS fingers
(37.03 pA).

## 9 ls_lh_cc_x1: the ramp against the typ delay

With the keepers, m1 alone sets the ramp charge (m2 fights it from Y low until the latch flips) and
pulls Q_N up on Y's falling edge, so the ramp row wants m1 long and the typ delay row wants it short.
At the chosen R = 17 and 0.65 um output NMOS, over m1's length (m3 0.45 um), from the joint grid of
section 1 at the 0.1 ns ramp step; `python3 study/plot_tradeoff.py` prints the table and draws
`study/tradeoff_ls_lh_cc_x1.png` with both bounds. Its last column names which of the two plotted
rows each length meets; the energy row is in the text below:

| m1 length, um | worst edge at typ, ns | ramp charge at sf, pC | energy at typ, fJ | rows met |
|---|---|---|---|---|
| 0.70 | 0.5833 | 7.56 | 383.38 | delay_typ |
| 0.75 | 0.6076 | 7.01 | 387.55 | delay_typ |
| 0.76 (chosen) | 0.6125 | 6.91 | 388.42 | delay_typ, ramp |
| 0.77 | 0.6174 | 6.81 | 389.30 | delay_typ, ramp |
| 0.78 | 0.6223 | 6.71 | 390.20 | delay_typ, ramp |
| 0.80 | 0.6321 | 6.52 | 392.03 | ramp |
| 0.85 | 0.6567 | 6.10 | 396.79 | ramp |
| 0.90 | 0.6817 | 5.73 | 401.93 | ramp |

![ramp charge at sf against the worst edge at typ](tradeoff_ls_lh_cc_x1.png)

Each 10 nm on m1 costs about 5 ps at typ, 0.1 pC at sf and 0.9 fJ at typ. At R = 14 with the
1.08 um NMOS the line lay outside both bounds (0.6362 ns with 7.18 pC at m1 0.85 um). At R = 17 with
the 0.65 um NMOS the ramp row wants m1 over about 0.751 um and the delay row under about 0.796 um;
the energy row, at 390 fJ, ends the window near 0.778 um, and 0.78 um is over it. Of 0.76 and 0.77 um
the rule takes 0.76 um, the larger least margin (section 2): 2.8 % under the delay bound, 1.3 % under
the ramp's and 0.4 % under the energy row. It misses the three spares above (section 2), which no
variant meets together.

## 10 Mismatch at sf

`benches/mismatch.py` judges a cell under the kit's mismatch models: the corner's MOS sections
become their `_mismatch` sections (w, l, delvto and factuo drawn per instance), each seed is fixed by
`.option seed=N` in its deck, and A rises, falls and rises again from VDDL with 10 fF on Y. A sample
flips when Y settles within 10 % of its rail within 10 ns of each edge's 50 % point. The case
(`tests/test_mismatch_case.py`, in CI): each up-shifter at sf (-40 C, VDDH 3.6 V) at its vddl_min
row's bound, seeds 1 to 24, every sample judged; it passes when all 24 flip.

On the cells as they stood before this resizing (`$PYTHON_EXE -m pytest tests/test_mismatch_case.py`
on their extracted netlists, 2026-12-21):

| cell | VDDL, V | flips | samples that hold one state | nominal VDDL_min at sf, V |
|---|---|---|---|---|
| ls_lh_cc_x1 | 0.95 | 24 of 24 | | 0.8896 |
| ls_lh_cr_x1 | 0.90 | 19 of 24 | seeds 5, 8, 9, 11, 22 | 0.8950 |
| ls_lh_cc_x4 | 0.95 | 18 of 24 | seeds 3, 6, 7, 9, 14, 18 | 0.9463 |
| ls_lh_cm_x1 | 0.95 | 24 of 24 | | 0.6740 |

Both failing cells had missed the sizing rule's 20 mV VDDL_min spare. In a failing sample the latch
holds one state whatever A does; no sample was borderline (every reading of a flipping sample lay
within 2 % of its rail). The ratio sweep now runs the same 24 samples on every variant at its bound
(column `mismatch_flips`), and the choice weighs only variants that flip in all of them. The chosen
variants of section 2 flip in 24 of 24, with nominal VDDL_min at sf of 0.9238 V (cc_x1), 0.8825 V
(cr_x1) and 0.9256 V (cc_x4). Fifteen variants of the joint grid fail it: ls_lh_cc_x4 at R = 15 (18 to
23 flips) and at R = 16 with m1 0.85 um and the 1.08 um small NMOS (23), ls_lh_cc_x1 at R = 16 with m1 0.85 um
(23), and the two earlier schematics, whose counts in the sweep, 19 (cr_x1) and 18 (cc_x4), equal
the case's above.
The bench's step is 100 ps: only Y at the four readings counts, and 5, 10, 50 and 200 ps gave the
same verdict on every sample of the case.
