# Review table

The design review of the plan (revision 1) recorded nine findings, DR-1 to DR-9, each fixed in the
plan's revision 2. This table names, for each, the test or run of this project that covers it now,
or the step that will. "Now" means it was run in this revision; nothing else is claimed.

| id | finding, in short | covered now by | still to come |
|---|---|---|---|
| DR-1 | the VDDL island does not fit at 11 tracks; islands must keep NW.b1 (1.80 um) from every VDDH NWell and 0.90 um from the VSS edge | the template's numbers (12 tracks, the band from y = 2.31 um, e_nw = 0.62 um) are in the rule table's [template], and hv_fill, hv_tap and hv_inv_x1 pass drc and abutment on them (`signoff run signoff/deltarail.toml`) | the island test cells island_lv_test and island_hv_test through drc and abutment with the template cells (signoff/template_test.toml), with the level shifters |
| DR-2 | a 0.20 um VDDL track cannot hold a Via1, so the block's VDDL straps cannot land | `cargo test`: `vddl_track_holds_a_via1` (the track, 0.26 um, is at least V1.a + 2 V1.c read from the rule table) and `every_cell_is_drawn_and_keeps_the_template` (no other Metal1 in y 0.53 to 1.15 um in any cell, with a case one grid step inside the band that fails) | the routed block with VDDL as its own net, clean in DRC and LVS |
| DR-3 | `make` ran the study, which wrote the chosen R into the schematic | the generators only read cells/; `make` has no study stage; `cargo test`: `a_schematic_size_moves_the_layout` (a size set on the command line moves the layout without touching the schematic) | `make study` outside CI, its variants under build/study/, and the test that the schematic's R equals the study's choice |
| DR-4 | internal_power held the load's CV^2 | nothing yet: no Liberty | characterisation: E_int in Liberty, a hand-calculated case |
| DR-5 | an energy window that ends "within 1 % of leakage" never closes | nothing yet | characterisation: a fixed window per arc, the tail-doubling test, ngspice and numpy integrals compared |
| DR-6 | a ratioed shifter may not flip at 1.08 V; a default VDDL_min of 0 passes | nothing yet | the study: VDDL_min bisection after a test at 1.32 V, flips_at_top, a unit test that never brackets |
| DR-7 | no supply-off state is simulated | nothing yet | the shifters' benches in all three supply states |
| DR-8 | a trip point at VDDH/2 is never crossed by outputs on VDDL | nothing yet | the trip-point bench at half the output's own supply |
| DR-9 | the budgets did not fit; each fault rebuilt everything | per-stage targets `make gds`, `make lef`, `make extract` take CELL=NAME; CI's wall and CPU time for this revision are in the closing note of the issue that added it | characterisation inside 30 CPU-minutes with its run count logged; each fault on its narrowest build |
