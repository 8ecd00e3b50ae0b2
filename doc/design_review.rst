Design review
=============

The findings of the plan's design review, revisions 1 to 7, DR-1 to DR-36, one row each: the failing
case, how bad it is, the fix or why there is none, and the test or run that covers it now. A fix not
built yet names the pending row that holds it.

Severity: **high**, a cell or the block breaks a kit rule, its netlist or its function, in sign-off or
in silicon; **medium**, a figure is wrong, missing, unjudged or out of its row's reach; **low**, a
budget, a flow step, an order of work or a document.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - DR-1
     - At 11 tracks the VDDL island cannot keep NW.b1 (1.80 um) from the VDDH band and 0.90 um from
       the VSS edge.
     - high
     - 12 tracks; the island in y 0.90 to 2.62 um, NW.b1 (Euclidean) from every VDDH NWell (The row
       template: checks and changes, sections 4 and 5).
     - crates/cells/src/tests.rs; signoff/template_test.toml; signoff/deltarail.toml (drc, abutment,
       routed)
   * - DR-2
     - The 0.20 um VDDL track cannot hold a Via1, so VDDL is open in the block's LVS.
     - high
     - The track 0.26 um wide, no other Metal1 in y 0.53 to 1.15 um (The row template: checks and
       changes, section 1).
     - crates/cells/src/tests.rs (vddl_track_holds_a_via1); tests/test_block.py;
       signoff/deltarail.toml (routed)
   * - DR-3
     - ``make`` ran the study, which rewrote R in the schematic; layout, LEF and Liberty no longer
       matched it.
     - high
     - The study never writes the schematics; its variants are cells of their own, signed off apart,
       outside CI (The study: report, section 1).
     - crates/cells/src/tests.rs (a_schematic_size_moves_the_layout); tests/test_ratio_sweep.py;
       signoff/study.toml
   * - DR-4
     - internal_power held the load's CV^2: the arcs check fails, and OpenSTA counts the switching
       power twice.
     - medium
     - Liberty holds E_int, each supply's energy less the load's charge (Characterisation, sections 1
       and 2).
     - tests/test_char.py; tests/test_power.py; signoff/deltarail.toml (arcs)
   * - DR-5
     - An energy window that ends "within 1 % of leakage" never closes; every run hits its step limit.
     - medium
     - A fixed window and tail; both integrals agree within max(1 %, 0.01 fJ) (Characterisation,
       section 2).
     - tests/test_char.py
   * - DR-6
     - A ratioed shifter may not flip at 1.08 V, and a search that never flips prints VDDL_min = 0,
       which passes.
     - high
     - Bisection over [0.40, 1.32] V after a run at the top; no flip prints flips_at_top = 0 and no
       figure (The study: sizing the up-shifters, section 1).
     - benches/vddl_min.py; tests/test_vddl_min.py; signoff/deltarail.toml (spec)
   * - DR-7
     - No supply-off state is simulated; with VDDL off a shifter's output may sit mid-rail.
     - high
     - The supply-states bench: both up, VDDL off and VDDH off, printing I(VDDH), I(VDDL) and V(Y)
       (The study: report, section 5).
     - benches/supply_states.py, A on VDDH with ``--input-supply vdd`` for ls_hl_x1;
       tests/test_supply_states.py; signoff/deltarail.toml (supply_states_ls_hl_x1). iso_lo_x1 is on
       VDDH alone; its output held low while VDDL is off waits for the bank's bench
       (open:block:every)
   * - DR-8
     - Outputs that swing to VDDL never cross a trip point at VDDH/2.
     - medium
     - Half of the output's own supply, the input swept over its own (The study: report, section 4).
     - benches/trip_point.py; tests/test_trip_point.py
   * - DR-9
     - The budgets did not fit 60 minutes on 8 cores, and each fault rebuilt everything.
     - low
     - Budgets in CPU-minutes; per-stage, per-cell make targets, each fault on its narrowest build
       (Characterisation, section 5, for the run count).
     - Makefile; the [[fault]] builds in signoff/deltarail.toml
   * - DR-10
     - The ratio was chosen at ss, but a ratioed shifter's hardest case is slow NMOS with fast PMOS at
       3.6 V and -40 C.
     - high
     - A third locked corner, sf, with Liberty; R chosen per cell at every corner (The study: report,
       section 1).
     - signoff/deltarail.toml (sf); tests/test_sizing.py; tests/test_ratio_sweep.py
   * - DR-11
     - Island columns cut to the top leave the VDDH band between two islands untied.
     - high
     - A continuous VDDH NWell strip from H - e_nw to H + e_nw across every island column (The row
       template: checks and changes, section 4).
     - crates/cells/src/tests.rs (the_band_is_cut_over_the_island_column_and_kept_as_a_strip);
       signoff/deltarail.toml (routed)
   * - DR-12
     - A slow input trips ls_hl_x1 before the energy window opens; E_int goes negative.
     - medium
     - The window opens before the input ramp at every slew (Characterisation, section 2, rule 1).
     - tests/test_char.py
   * - DR-13
     - Static current taken off over the whole window bills the initial state to the edge, 66 fJ in
       ls_lh_cm_x1.
     - medium
     - Taken off by state, split at the input's 50 % point (Characterisation, section 2, rule 2).
     - tests/test_char.py
   * - DR-14
     - One vddl_min bench for four cells is void while any is undrawn, and fault 3 has nothing to
       turn.
     - medium
     - One bench a cell, joining with its cell; each fault names its own cell's row (The study:
       sizing the up-shifters, section 6).
     - benches/vddl_min.py; signoff/deltarail.toml (half_m2 fails vddl_min_ls_lh_cc_x1)
   * - DR-15
     - The grounds sampled the output late, and an R tuned on the x1 puts ls_lh_cc_x4 over its row.
     - medium
     - R chosen per cell on extracted variants with 20 mV to spare; ls_lh_cc_x4 swept on its own (The
       study: report, section 6).
     - tests/test_vddl_min.py; study/ratio_sweep.py; tests/test_ratio_sweep.py
   * - DR-16
     - In iso_lo_x1 with ISO = 1 an edge moves no output, its window never closes and the cell gets
       no Liberty.
     - medium
     - The window ends a tail after the input's 50 % point, its energy on the input pin under a
       ``when`` (Characterisation, section 2, rule 3).
     - tests/test_char.py (ideal_iso; iso_lo_x1's schematic with ISO = 1 against a deck of the
       test's own); char/cells.toml (iso_lo_x1); signoff/deltarail.toml (liberty, arcs)
   * - DR-17
     - A thick-oxide input inverter makes the up-shifters fall about four times slower than they
       rise.
     - medium
     - A thin-oxide input inverter in a ThickGateOx hole; sizing by every locked row (The row
       template: checks and changes, section 7).
     - benches/edges.py; tests/test_edges.py; signoff/deltarail.toml (delay rows;
       delay_typ_ls_lh_cc_x1 stays open)
   * - DR-18
     - N+ Activ from 0.31 um puts NMOS source Metal1 inside the VDDL keep-out (M1.b); close
       thin-oxide holes break TGO.f.
     - high
     - N+ Activ from 0.30 um; the input stage's thin devices share one hole (The row template: checks
       and changes, sections 2 and 7).
     - crates/cells/src/tests.rs (the_input_stage_shares_one_hole); signoff/deltarail.toml (drc);
       signoff/template_test.toml
   * - DR-19
     - No ls_lh_cr_x1 variant meets the 0.63 ns typ row with 10 % to spare, and the rule said nothing
       for that case.
     - medium
     - The typ row is a stretch row for cr; where none qualifies, the largest least margin, each
       shortfall a listed miss (The study: report, section 2).
     - tests/test_sizing.py; tests/test_ratio_sweep.py
   * - DR-20
     - No bench ramps VDDL with VDDH up, where a held latch draws up to 27 uA from VDDH.
     - medium
     - The supply-states bench ramps VDDL in 1 us in both input states, at a largest step of 0.1 ns;
       the ramp_CELL rows (The study: report, section 5). A 1 ns step read ls_lh_cc_x1's charge at sf
       as 6.87 pC and hid 7.01 pC, over the row; m1 went from 0.75 to 0.76 um (The study: report,
       section 9).
     - benches/supply_states.py; tests/test_supply_states.py; tests/test_ramp_step.py (the step
       halved, and ramp_ls_lh_cc_x1 at every corner)
   * - DR-21
     - The budget table added up to 95 of the 100 CPU-minutes before installs.
     - low
     - The budgets split again, 88 CPU-minutes in all (Architecture, section 6).
     - .ci/run prints each run's wall time and its children's CPU time; no test holds the budget
   * - DR-22
     - With VDDL off the bench solved an unseeded point; a latch without keepers held high draws
       96 uA from VDDH at sf.
     - high
     - Each state reached from a held output, then a seeded DC point; a keeper pair in every latch
       up-shifter (The row template: checks and changes, section 8).
     - benches/supply_states.py; tests/test_supply_states.py;
       tests/cases/supply_states/latch_no_keepers.spice; signoff/deltarail.toml (no_keepers)
   * - DR-23
     - The down-shifter's 50 ps input edge couples 1.5 to 1.7 V onto its thin gates, so a stress row
       over edges and its delay rows cannot both be met.
     - medium
     - The gating row judges settled states; the edges' peak is a stretch row for ls_hl_x1 (The
       study: report, section 8).
     - benches/stress.py; tests/test_stress.py; study/hl_probe.py; signoff/deltarail.toml
       (stress_ls_hl_x1; stress_peak_ls_hl_x1, a stretch row that ls_hl_x1 misses)
   * - DR-24
     - No x4 stage meets 800 fJ, and the sizing rule did not weigh energy at every corner.
     - medium
     - ls_lh_cc_x4 held to the kit LevelUp's energy, its output tapered; the rule weighs energy at
       every corner, the VDDL-off current and the ramp (The study: report, section 6).
     - study/ratio_sweep.py; tests/test_ratio_sweep.py; signoff/deltarail.toml (energy rows)
   * - DR-25
     - Cells listed two steps before the block places them fail routed in between.
     - low
     - Each change that lists a cell places it in the bank (The shifter bank, section 1).
     - block/shifter_bank.v; signoff/deltarail.toml (routed)
   * - DR-26
     - The current-mirror row read I(VDDH) in the input state that does not conduct, and would pass.
     - medium
     - The row reads the worse input state, ``leak_worst_w``; the bench prints both (The study:
       report, section 7).
     - benches/supply_states.py; tests/test_supply_states.py
   * - DR-27
     - Two Liberty families with the same cell names: OpenSTA times every instance with the last
       library read.
     - medium
     - Every family named apart; activity set again after each edit; a zero power total is an error
       (Architecture, section 5.9).
     - none yet: not built (open:study:greedy)
   * - DR-28
     - The greedy checked slack only; a move that adds a shifter can double the power.
     - medium
     - The paper's rule and a saving rule side by side; r_CE over 1 printed as such (Architecture,
       section 5.9).
     - none yet: not built (open:study:greedy)
   * - DR-29
     - Assigned at typ only, a path that meets r_CD at typ runs at 1.39 D_c at slow; VDDL arcs timed
       from a 1.2 V input.
     - high
     - A move stands only if typ and slow hold; high-to-low arcs from a 0-to-VDDH input; the block
       timed at both (Architecture, section 5.9).
     - none yet: not built (open:study:greedy)
   * - DR-30
     - OpenROAD's power-domain floorplan deletes the rows next to a domain and refuses -gap 0.
     - low
     - Rows floorplanned without domains, regions on the row pairs, a test counting rows
       (Architecture, section 5.9).
     - none yet: not built (open:study:greedy)
   * - DR-31
     - The low option, thick cells on 1.2 V, is one the users would not build: the kit's thin cells
       are faster and smaller.
     - medium
     - The user-facing setting moves cells into the thin core; thick on VDDL stays as the paper's
       column (Architecture, section 5.9).
     - none yet: not built (open:study:greedy)
   * - DR-32
     - The bank's VDDL-off current read in a 10 us hold: a keeperless latch reads 0.11 pA there and
       48.9 uA at its DC point.
     - high
     - The figure from a DC point of the whole bank seeded from the hold's end, and a keeperless
       [[fault]] (The shifter bank, section 4).
     - block/sequence.py; tests/test_sequence.py; signoff/deltarail.toml (bank_no_keepers)
   * - DR-33
     - OpenROAD 26Q2's read_upf refuses the supply commands and accepts elements that do not exist,
       so nothing would check a UPF.
     - low
     - No UPF is written; the power intent lives in the Liberty pg_pins, the flow's global
       connections and the sequence bench (Architecture, section 5.6).
     - docs/block.md, section 5 (the reason as the plan records it; the read_upf probes were not rerun here)
   * - DR-34
     - The sequence bench judged its own figures against its own limits, outside signoff.
     - medium
     - A command bench with four locked rows and two [[fault]] entries; signoff takes no bench whose
       cell is the bank, so the rows stand under a 'tool:' pending row and ``make sequence-bank``
       judges them in CI (The shifter bank, section 4).
     - block/sequence.py; tests/test_sequence.py; Makefile (sequence-bank); signoff/deltarail.toml
       (bank_iso_bypassed, bank_no_keepers); pending rows deltarail:spec:bank_iso, bank_vddl_off,
       bank_follows, bank_stress
   * - DR-35
     - A partial bank over a 14 us sequence took about 3 CPU-minutes a corner; the full bank would
       take the whole budget margin.
     - low
     - 4 CPU-minutes for every corner, one edge pair an input a phase, a 2 us hold, a step of at most
       1 ns (The shifter bank, section 4).
     - block/sequence.py (the judge prints each corner's CPU time against the budget)
   * - DR-36
     - At a fixed m1 a narrower output NMOS trades ls_lh_cc_x1's energy for fall delay, so the sizing
       rule keeps 1.08 um.
     - medium
     - The ratio sweep varies the output NMOS jointly with m1's length (The study: report).
     - study/ratio_sweep.py; tests/test_ratio_sweep.py
