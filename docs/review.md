# Review table

The design review of the plan recorded nine findings on revision 1, DR-1 to DR-9, fixed in revision 2,
seven on revision 2, DR-10 to DR-16, fixed in revision 3, five on revision 4, DR-17 to DR-21, and five on revision 5, DR-22 to DR-26. This table names, for each, the test or
run of this project that covers it now, or the step that will. "Now" means it was run in this
revision; nothing else is claimed.

| id | finding, in short | covered now by | still to come |
|---|---|---|---|
| DR-1 | the VDDL island does not fit at 11 tracks; islands must keep NW.b1 (1.80 um) from every VDDH NWell and 0.90 um from the VSS edge | the template's numbers (12 tracks, e_nw = 0.62 um, the band from y = 2.68 um after the change in The row template: checks and changes, section 5) are in the rule table's [template]; the island test cells island_lv_test (thin PMOS in a ThickGateOx hole) and island_hv_test pass drc and abutment beside hv_inv_x1, hv_tap and hv_fill (`make template-test`, i.e. `signoff run signoff/template_test.toml --only drc,abutment`); ls_lh_cc_x1 and ls_lh_cr_x1, each with its island, pass drc and abutment with the template cells (`signoff run signoff/deltarail.toml`); `cargo test` holds the island's limits (y 0.90 to 2.62 um, NW.b1 from every VDDH NWell) one grid step past each; in the shifter bank six pairs of shifters face each other across a shared VSS rail, and the block passes the kit's DRC decks (`make block`, then `signoff run signoff/deltarail.toml`, routed) | islands of the cells still to draw, in the block of every row cell |
| DR-2 | a 0.20 um VDDL track cannot hold a Via1, so the block's VDDL straps cannot land | `cargo test`: `vddl_track_holds_a_via1` (the track, 0.26 um, is at least V1.a + 2 V1.c read from the rule table) and `every_cell_is_drawn_and_keeps_the_template` (no other Metal1 in y 0.53 to 1.15 um in any cell, with a case one grid step inside the band that fails); the shifter bank (`make block`, The shifter bank) carries VDDL as a net of its own: a 0.26 um Metal1 rail on each row's VDDL track, Metal2 straps landing on it with two Via1 cuts, a VDDL block pin; signoff's routed check passes it with no DRC violation and 208 devices matching in LVS (`signoff run signoff/deltarail.toml`); `tests/test_block.py` holds the rail on the track in an R0 and an MX row and each rail's Via1 cuts under the straps | the block of every row cell |
| DR-3 | `make` ran the study, which wrote the chosen R into the schematic | the generators only read cells/; `make` has no study stage; `cargo test`: `a_schematic_size_moves_the_layout` (a size set on the command line moves the layout without touching the schematic); `make study` runs outside CI, writes its variants under build/study/ and its results under study/results/, never cells/; `tests/test_ratio_sweep.py`: each schematic's sizes equal the choice on drawn, extracted variants, and that choice follows from the committed sweep; the ratio sweep draws its variants with `drcells --set --as` under build/study/ratio/ and signs them off through signoff/study.toml (The study: report) | |
| DR-4 | internal_power held the load's CV^2 | `char/characterise.py` writes E_int per related_pg_pin, less C_L x V^2 from the output's supply on a rising output (Characterisation, sections 1 and 2); `tests/test_char.py`: an ideal gate whose VDDH energy on a rising Y is C_L x VDDH^2 and whose VDDL energy is its internal C x VDDL^2, within 0.2 %, with E_int from VDDH near 0; signoff's arcs check passes every cell's energy item at the three corners (`signoff run signoff/deltarail.toml`) | |
| DR-5 | an energy window that ends "within 1 % of leakage" never closes | a fixed window per cell and edge, from 0.2 ns before the ramp to a tail after the output's 50 % point; both integrals, ngspice's and numpy's, must agree within max(1 %, 0.01 fJ) or the run fails (Characterisation, section 2); `tests/test_char.py`: doubling the tail on ls_lh_cc_x1 moves its energies by 0.0003 %, a pair of integrals 2 % apart fails, `agree` just inside and past both limits | |
| DR-6 | a ratioed shifter may not flip at 1.08 V; a default VDDL_min of 0 passes | `benches/vddl_min.py`: bisection over [0.40, 1.32] V after a test at 1.32 V; a cell that does not flip there prints `flips_at_top = 0` and no vddl_min; `tests/test_vddl_min.py`: a search whose edge lies past the top, and an ls_lh_cc_x1 variant at R = 1 at sf, both give no number; the benches `vddl_min_ls_lh_cc_x1` and `vddl_min_ls_lh_cr_x1` run in signoff on the extracted netlists and their rows pass (`signoff run signoff/deltarail.toml`, spec) | the vddl_min benches of ls_lh_cc_x4 and ls_lh_cm_x1, with their cells |
| DR-7 | no supply-off state is simulated | `benches/supply_states.py`, a [[bench]] of each up-shifter: both supplies up in each input state, VDDL off and VDDH off, each reached by a transient from a held output and solved from a seeded point, printing I(VDDH), I(VDDL) and V(Y); `tests/test_supply_states.py` holds the worse state in both orders on an ideal latch; the rows leakage_CELL and vddl_off_CELL gate both up-shifters (The study: report, section 5) | the states of ls_lh_cm_x1 and ls_hl_x1, with their cells |
| DR-8 | a trip point at VDDH/2 is never crossed by outputs on VDDL | `benches/trip_point.py` sweeps A over its own supply, up and down, against half of Y's own supply (`--input-supply`, `--output-supply`); a sweep that never crosses prints no number; `tests/test_trip_point.py` holds it to separate operating points 5 mV either side and to an ideal latch's thresholds; the rival table runs it on sg13g2_inv_1 and the LevelDown, whose outputs swing to VDDL (The study: report, section 4) | |
| DR-9 | the budgets did not fit; each fault rebuilt everything | per-stage targets `make gds`, `make lef`, `make extract` take CELL=NAME; of the five [[fault]] entries, four build only ls_lh_cc_x1 (`make gds [lef] CELL=ls_lh_cc_x1`) and vddl_rail_unflipped only the block (`make block`, about 2 s); characterisation is 243 runs for three cells at three corners, 7.4 CPU-minutes on 8 cores (`char/characterise.py`, 2026-12-20), its run count in `build/char.log`; CI's wall and CPU time for this revision are in the closing note of the change that made it | `make lib` for one cell |
| DR-10 | R chosen at ss; a ratioed shifter's hardest case is slow NMOS, fast PMOS at VDDH 3.6 V, -40 C | the sf corner is in the configuration (`signoff run signoff/deltarail.toml` passes its lock check with it); `make study` sized both central shifters' schematics at typ, slow and sf by every locked row, and sf set VDDL_min in all 192 variants it measured (The study, section 3); `tests/test_sizing.py` holds each schematic to that choice; the ratio sweep chose R on drawn, extracted variants, where sf set VDDL_min again (The study: report, section 1); the vddl_min rows of ls_lh_cc_x1 and ls_lh_cr_x1 pass at all three corners on the extracted netlists (The study, section 4); both cells have Liberty at sf | |
| DR-11 | island columns cut to the top leave the band between two islands with no tie | ls_lh_cc_x1, ls_lh_cr_x1 and both island test cells keep the VDDH NWell strip from H - e_nw to H + e_nw across their island column (`cargo test`: `the_band_is_cut_over_the_island_column_and_kept_as_a_strip`) and pass drc and abutment beside hv_tap (`signoff run signoff/deltarail.toml`; `make template-test`); signoff's routed check labels only the block's pins, so in the shifter bank each VDDH band is tied by hv_tap alone, and every transistor's body matches in its LVS (`signoff run signoff/deltarail.toml`, routed) | |
| DR-12 | the energy window opened after a slow input had already switched the output | the window opens 0.2 ns before the input ramp starts at every slew (Characterisation, section 2, rule 1); `tests/test_char.py`: opening it 0.6 ns early at the slowest slew moves ls_lh_cc_x1's energies by 0.0001 % | |
| DR-13 | static current subtracted over the whole window billed the initial state to the edge | `characterise.edge_energy` subtracts the initial state's current up to the input's 50 % point and the final state's after it (Characterisation, section 2, rule 2); `tests/test_char.py`: an ideal gate that leaks 1.44 uW only while A is high, whose edge energies fail by about 30 % if the states are swapped; ls_lh_cm_x1, which draws 50.95 uA from VDDH with A low at typ, is characterised that way on its extracted netlist, and its Liberty holds that state's leakage_power as it is, 168 uW (Characterisation, section 5) |  |
| DR-14 | one vddl_min bench for four cells is void while any of them is undrawn | the rows are one bench a cell in the configuration's locked part; `vddl_min_ls_lh_cc_x1` and `vddl_min_ls_lh_cr_x1` joined the configuration with their cells and pass; the benches of ls_lh_cc_x4 and ls_lh_cm_x1 joined with their cells and pass; `benches/vddl_min.py` takes the cell by name; fault 3, the [[fault]] half_m2, fails the row vddl_min_ls_lh_cc_x1 alone, at 1.0738 V at sf (`signoff run signoff/deltarail.toml --only faults`, 2026-12-20) | |
| DR-15 | grounds sampled the output late; R tuned on x1 alone would fail x4 | `benches/vddl_min.py` samples Y 20 ns after each input's 50 % point, with 10 bisection steps after a test at 1.32 V; `tests/test_vddl_min.py`: a search that lands within one step above a known edge, a cell that does not flip at the top printing no number, and two more runs 2 mV either side of a measured VDDL_min; on the extracted netlists of ls_lh_cc_x1 and ls_lh_cr_x1 VDDL_min at sf moved by 0.0 and +4.5 mV from the schematics (The study, section 4); ls_lh_cc_x4 is swept on its own 26 drawn, extracted variants (`python3 study/ratio_sweep.py --cells ls_lh_cc_x4`, 2026-12-20), which take R = 15 against ls_lh_cc_x1's 14 and a 0.45 um m3 against its 0.80 um, at 0.9463 V at sf (The study: report, section 6) | |
| DR-16 | an edge that moves no output never closes its window; iso_lo_x1 gets no Liberty | the rule is in the characterisation note, rule 3 | the characteriser, with a test on iso_lo_x1 with ISO = 1 |
| DR-17 | a thick-oxide input inverter makes the up-shifters fall about four times slower than they rise, and sizing looked at VDDL_min alone | both schematics take a thin-oxide inverter (sg13_lv_nmos 0.50 um, sg13_lv_pmos 1.00 um, L = 0.13 um) in one ThickGateOx hole (The row template: checks and changes, section 7); `benches/edges.py` measures both edges, and the rows delay_ls_lh_cc_x1, delay_typ_ls_lh_cc_x1 and delay_ls_lh_cr_x1 pass on the extracted netlists at every corner (The study, section 4); the sizing run judges each variant by every locked row, and keeps the thick inverter as a reference variant (The study, section 3) | the delay rows of ls_lh_cc_x4 and ls_lh_cm_x1, with their cells |
| DR-18 | N+ Activ from 0.31 um puts NMOS source Metal1 inside the VDDL keep-out; two thin-oxide holes close together leave ThickGateOx under TGO.f | N+ Activ from 0.30 um was already in the template; the input stage's two thin devices share one hole that starts TGO.f inside the cell's oxide edge, so mirrored neighbours keep 1.18 um of oxide between their holes; `cargo test`: `the_input_stage_shares_one_hole`; drc and abutment pass on both shifters and on island_lv_test, which now holds the whole input stage (`signoff run signoff/deltarail.toml`, `make template-test`) | |
| DR-19 | the 0.63 ns bound at typ with a 10 % spare may have no qualifying ls_lh_cr_x1 variant, and the rule said nothing for that case | the typ row gates ls_lh_cc_x1 and is a stretch row for ls_lh_cr_x1 (the lock); `study/size_shifters.py` takes the largest least margin where no variant qualifies and marks the choice `qualifies = no`; `tests/test_sizing.py` holds that case with unequal margins in both orders; the two sides of the latch are sized apart (m1 and m3, m5 and m6) | the study on extracted variants |
| DR-20 | no bench ramps VDDL with VDDH up, where a held latch draws contention current | `benches/supply_states.py` ramps VDDL in 1 us with VDDH up from each VDDL-off equilibrium, A held low and A tied to VDDL, and prints the peak current and the charge from VDDH, that charge integrated twice; the row ramp_CELL gates it (DR-22) | |
| DR-21 | the budget table added up to 95 of 100 CPU-minutes before installs | the budgets are the plan's; CI's wall and CPU time for this revision are in the closing note of the change that made it | characterisation inside its 35 CPU-minutes |
| DR-22 | the supply-states bench solved an unseeded point with VDDL off; the latch without keepers lets its low node leak up and draws 96 uA at sf | `benches/supply_states.py` reaches each state by a transient from a held output and solves the DC point seeded from its end, failing where ngspice drops a seed or a hold ends unsettled; `tests/test_supply_states.py`: the latch without keepers (`tests/cases/supply_states/latch_no_keepers.spice`) draws at least 10 uA with VDDL off at sf; both shifters carry the keeper pair (The row template: checks and changes, section 8), and vddl_off_ls_lh_cc_x1, vddl_off_ls_lh_cr_x1 and vddl_off_ls_lh_cc_x4 pass at 0.70, 0.61 and 1.39 pA at typ, and vddl_off_ls_lh_cm_x1, which has no latch, at 0.73 pA; the [[fault]] no_keepers fails vddl_off_ls_lh_cc_x1 | the ramp row of ls_lh_cc_x1: 7.17 pC at sf against 7.0 pC, a listed shortfall (The study: report, section 2); ls_lh_cm_x1 loses a held Y high with VDDL off, a listed miss (The study: report, section 7) |
| DR-23 | a stress row over the down-shifter's input edges cannot be met with its delay rows | `benches/stress.py` prints `thin_oxide_v` over the settled states and the ramp, and `thin_oxide_peak_v` over the edges; `tests/test_stress.py` checks a thin gate tied to VDDH at 3.3 V by hand, cases either side of 1.32 V and the greatest in both orders; stress_ls_lh_cc_x1, stress_ls_lh_cr_x1, stress_ls_lh_cc_x4 and stress_ls_lh_cm_x1 pass at VDDL (1.20 V at typ); the rival table reports the kit's sg13g2_inv_1 with its input from VDDH at 3.30 V (The study: report, section 4) | ls_hl_x1, its stretch row and the thin-input fault, with the cell |
| DR-24 | no x4 stage meets 800 fJ; the sizing rule did not weigh energy at every corner | `study/ratio_sweep.py` weighs VDDL_min, the worst edge, energy at every corner, the VDDL-off current and the ramp charge (`tests/test_ratio_sweep.py`: each just past its spare, in both orders); ls_lh_cc_x4 has a four-finger stage behind a small inverter on Q and is held to the kit's own energy: 756.11 / 614.96 / 1015.81 fJ a cycle at typ / slow / sf against 780 and 1600 fJ (`signoff run signoff/deltarail.toml`, 2026-12-20; The study: report, section 6) |  |
| DR-25 | cells listed two steps before the block that places them fail routed | ls_lh_cc_x4 and ls_lh_cm_x1 join [library].cells and the shifter bank in one change, and routed passes (The shifter bank) | each later cell joins the block in the change that lists it |
| DR-26 | the current-mirror row read the state that does not conduct | `leak_worst_w` is the worse of both input states (`tests/test_supply_states.py`, in both orders); ls_lh_cm_x1 conducts with A low, and the stretch row static_ls_lh_cm_x1 reads 168.1 / 65.3 / 146.7 uW at typ / slow / sf, over its 30 uW (`signoff run signoff/deltarail.toml`, 2026-12-20); `tests/test_supply_states.py` compares its static current at the seeded DC point with the held transient's settled tail; the conducting state and why are in The study: report, section 7 |  |
