Design review: cases of the second review
==========================================

Cases found by a second reading of the plan and the specification (nothing was simulated by the
review). Each case below was read against the plan, revision 2; "holds" means the plan, as written,
has the fault. Revision 3 of the plan takes up all four (findings DR-10 to DR-13). Each rule stands in
the reason of the ``open:`` row of the part it binds, on the pending list, until that part is built
and the case is run.

1. The ratio is chosen at the wrong corner
------------------------------------------

Holds. A cross-coupled shifter flips when its NMOS pull-down overpowers the PMOS pull-up, so the
hardest process case is slow NMOS with fast PMOS (the kit's ``mos_sf`` for sg13_hv devices), not
``ss``, which slows the pull-ups too. The locked corners (tt at 3.3 V; ss at 3.0 V and 125 C) ease
contention further. Rule, for the study: choose R at ``mos_sf``, VDDH 3.6 V, -40 C, and hold
VDDL_min <= 1.08 V there with a bench row of the project's own configuration.

This case now follows the locked rows: the specification holds the sf corner (``mos_sf``, VDDH 3.6 V,
VDDL 1.08 V, -40 C) and one ``vddl_min_CELL`` row a cell, at most 0.95 V (0.90 V for ls_lh_cr_x1) at
every corner, which is tighter than the 1.08 V above. The schematics are sized to them (The study:
sizing the up-shifters, section 2). Pending row: ``open:study:ratio_sweep``.

2. Island columns leave NWell pieces with no tie
------------------------------------------------

Holds. If the VDDH band is cut over every island column from y = 2.31 um to the top, the NWell
between two neighbouring islands (their cells' side remnants, merged) reaches no hv_tap when the
facing row is cut in the same columns; the PMOS bodies there float. Rule, for every cell with an
island: keep a continuous VDDH NWell strip from y = H - e_nw to H + e_nw across the island column;
the island's top limit, H - e_nw - 1.80 um, already keeps NW.b1 from it. The rule is in the row
template's note (The row template: checks and changes, section 4). ls_lh_cc_x1, ls_lh_cr_x1 and both
island test cells are drawn with the strip and pass drc and abutment beside hv_tap; no pending row
remains for this case.

3. The energy window can open after the output has switched
-----------------------------------------------------------

Holds. A window that opens 1 ns before the input's 50 % point starts after the ramp has begun; on a
slow input edge a gate whose trip point is low (ls_hl_x1's thick-oxide input stage on VDDL trips near
0.7 V of a 3.3 V ramp) has switched before the window opens, so the load's energy and the crowbar
current are lost, and E_int goes negative once the load's energy is subtracted. The two integrals
agree, since they share the window, and doubling the tail does not see it. Rule, for the
characteriser: open the window before the input ramp starts, at every slew; a test at the slowest
slew shows that an earlier opening moves the energy by less than 1 %. Pending rows:
``open:liberty:CORNER``, one a corner.

4. Static current before the edge is billed as switching energy
---------------------------------------------------------------

Holds. Subtracting the final state's static current over the whole window bills the initial state's
static current before the edge as switching energy (ls_lh_cm_x1, falling A: 20 uA x 3.3 V x 1 ns =
66 fJ too much) or subtracts current that did not flow (rising A: 66 fJ too little). Rule, for the
characteriser and the benches: subtract the initial state's static current up to the input's 50 %
point and the final state's after it. Pending rows: ``open:liberty:CORNER``, one a corner.

Findings on revision 4
----------------------

One reviewer read revision 4 after the central shifters were measured on their extracted netlists.
Each finding names what covers it now in this project, or the step that will.

- DR-17. The thick-oxide input inverter lets A_N rise late, so Y falls about four times slower than
  it rises; sizing saw VDDL_min alone. Covered now: a thin-oxide inverter in both cells; the
  ``edges_CELL`` benches and the delay rows pass on the extracted netlists; the sizing run judges
  every locked row (The study: sizing the up-shifters, sections 2 to 5).
- DR-18. NMOS source Metal1 in the VDDL keep-out; two thin-oxide holes close together leave
  ThickGateOx under TGO.f. Covered now: N+ Activ from 0.30 um; one hole for both thin devices, TGO.f
  inside the oxide edge (The row template: checks and changes, section 7); drc and abutment pass.
- DR-19. No ls_lh_cr_x1 variant may meet the typ bound with 10 % to spare, and the rule said nothing
  for that case. Covered now: the typ row is a stretch row for ls_lh_cr_x1; the sizing rule takes the
  largest least margin when nothing qualifies (``tests/test_sizing.py``).
- DR-20. No bench ramps VDDL with VDDH up, where a held latch draws contention current. Covered
  now: ``benches/supply_states.py`` ramps VDDL in 1 us in both input states and prints the peak
  current and charge from VDDH (The study: report, section 5); no row limits them yet.
- DR-21. The budget table added up to 95 of 100 CPU-minutes. Covered now: the plan's budgets; CI's
  time is in the closing note of each change.

Findings on revision 5
----------------------

One reviewer read revision 5, the lock and the benches, with short runs on the extracted cells. Each
finding names what covers it now in this project, or the step that will.

- DR-22. The supply-states bench solved an unseeded point with VDDL off, where both latch nodes sit
  high; held high, the latch without keepers lets Q_N leak up and its output stage draws 96 uA at
  sf. Covered now: ``benches/supply_states.py`` reaches every state by a transient from a held
  output and solves the DC point seeded from its end; the keeper pair in both up-shifters (The row
  template: checks and changes, section 8); the vddl_off rows pass; the fault no_keepers fails
  vddl_off_ls_lh_cc_x1. Open: ls_lh_cc_x1's ramp rows (The study: report, section 2).
- DR-23. A stress row over the down-shifter's input edges cannot be met together with its delay
  rows. Covered now: ``benches/stress.py`` prints the settled figure and the edges' peak apart, and
  the stress rows of both up-shifters pass. Waits for ls_hl_x1: its stretch row and the thin-input
  fault.
- DR-24. No x4 stage meets 800 fJ, and the sizing rule did not weigh energy at every corner.
  Covered now: the ratio sweep weighs energy at every corner, the VDDL-off current and the ramp
  charge (The study: report, section 2). Waits for ls_lh_cc_x4.
- DR-25. Cells listed before the block places them fail routed. Covered now: this change adds no
  cell, and the block places both redrawn shifters.
- DR-26. The current-mirror row read the state that does not conduct. Covered now: ``leak_worst_w``
  is the worse input state. Waits for ls_lh_cm_x1.
