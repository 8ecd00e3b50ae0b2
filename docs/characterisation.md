# Characterisation

`char/characterise.py` writes `lib/deltarail_hv_CORNER.lib` for every cell at the three locked corners,
from the netlists that `signoff extract` writes (`build/extracted/CELL.spice`) and with the same kit
models and corner headers that signoff's benches get. `make lib` runs it into `build/lib/`; `make
views` copies the result over the committed `lib/`, which [[rebuilt]] compares.

## 1 What each cell gets

`char/cells.toml` names each cell's supplies, its inputs with the supply each swings to, and its
outputs with function and supply; an isolation cell also names its enable (`isolation_enable`). Ports
and their order come from the extracted netlist.

A cell of several inputs is run input by input, the others held at each of their states. In one
state an input's edges move the output: that is its arc. In every other state they move nothing, and
their energy still counts (A under ISO = 1 in iso_lo_x1, ISO under A = 0). An input that moves the
output in more than one state (an XOR) would need a timing group per state, and the characteriser
stops on it rather than pick one.

| Liberty item | how it is measured |
|---|---|
| voltage_map, pg_pin | VDDH (the corner's vdd), VDDL (the corner's vddl), VSS; every supply a primary_power pg_pin |
| related_power_pin, related_ground_pin | the input's own supply (VDDL for A of an up-shifter), the output's supply; VSS |
| is_level_shifter, level_shifter_type, input_signal_level, level_shifter_data_pin | on the up-shifters: LH, A at VDDL; on ls_hl_x1: HL, A at VDDH |
| is_isolation_cell, isolation_cell_enable_pin | on iso_lo_x1: the cell, and ISO |
| timing | one group an input, for its arc; no `when` |
| cell_rise, cell_fall | 50 % of the input's swing to 50 % of the output's |
| rise_transition, fall_transition | 20 % to 80 % of the output's swing |
| internal_power of the output, per related_pin and related_pg_pin | E_int of each supply on each output edge of the input's arc: the energy of section 2, less C_L x V^2 from the output's supply on a rising output |
| internal_power of an input, per state and related_pg_pin | the energy of each supply on each edge of the input that moves no output, `when` naming the other inputs' state; a table over input slew only (`input_energy_template`, written only where a cell needs it), run at the cell's least load |
| pin capacitance | charge the input source delivers over each edge's window, over the swing, at slew 0.15 ns and 1 fF, in the state of the input's arc |
| leakage_power, per state and related_pg_pin | V x I of each supply at a DC operating point in each state of the inputs, `when` naming every input |
| a tie's pins and leakage | hv_tie has no input: one DC operating point a corner, which must hold HI within 1 % of VDDH and LO within 1 % of VSS or the cell is not written; each output gets its function, "1" or "0", and no arc; one leakage_power a supply, without `when` |
| cell_leakage_power | the state with the most leakage, all supplies summed |

The input is a straight ramp whose 20 % to 80 % time is the table's slew. The grid is five slews
(0.02 to 1.00 ns) by five loads (0.001 to 0.060 pF); one transient per grid point carries both edges,
the input rising at 1 ns and falling 12 ns after its ramp ends. A cell may name loads of its own in
`char/cells.toml`: ls_lh_cc_x4 takes 0.004, 0.012, 0.040, 0.100 and 0.240 pF, and its tables name
templates of their own, `delay_template_240ff` and `energy_template_240ff`.

The power tables' slew axis is `input_transition_time` and the delay tables' `input_net_transition`:
OpenSTA's `report_power` stops on a power table with the second. `tests/test_power.py` runs
`report_power` (OpenSTA) on one instance of every characterised cell at each corner, and checks
ls_lh_cc_x1's internal power at typ against its table entries at slew 0.15 ns and 10 fF times the
toggle rate, worked out by hand, within 5 %. OpenSTA adds the VDDH and VDDL entries as they stand and
bills the load's C x V^2 as switching power at the output's related_power_pin.

hv_tap and hv_fill have no signal pin: their Liberty cells hold area and pg_pins only, marked
dont_touch and dont_use, and signoff's logic and arcs notes say there is nothing to simulate.

## 2 Energy

Each edge has a window from 0.2 ns before the input ramp starts to a fixed tail after the output's
50 % point, or after the input's where the edge moves no output (`tail_ns` in `char/cells.toml`: 2 ns
for hv_inv_x1 and ls_hl_x1, 3 ns for the up-shifters, 4 ns for iso_lo_x1, whose Y rises through two PMOS in series).
Over it:
- the charge each supply delivers is integrated twice, by ngspice's `meas integ` and by numpy on
  the written vectors, and the run fails where the two energies differ by more than 1 % or 0.01 fJ,
  whichever is larger;
- static current is subtracted by state: the initial state's current up to the input's 50 % point,
  the final state's after it, each from that state's DC operating point;
- a window whose tail, doubled, would reach the next edge fails the run.

Rules the characteriser keeps, besides the plan's own:
1. The window opens before the input ramp starts, at every slew (DR-12).
2. Static current is subtracted by state (DR-13).
3. Where an edge moves no output (A under ISO = 1 in iso_lo_x1), the window ends a fixed tail after
   the input's 50 % point, and that energy is the input pin's internal_power with a `when` for the
   state that holds the output (DR-16). The output's 50 % point is not measured on such an edge;
   instead the run fails where the output leaves the half of its swing the function holds it in.
4. A cell may run at a finer step than the usual 2 ps (`step_ps`). iso_lo_x1 runs at 1 ps: its
   energies on fast edges are small differences between the charge its gates push into VDDH and draw
   back, and at 2 ps the two integrals part by 0.03 fJ on ISO rising in 0.02 ns into 10 fF, and by
   0.023 fJ on A rising in 0.02 ns under ISO = 1, against 0.003 fJ at 0.5 ps (characterise.py on the
   schematic at typ). ls_hl_x1 runs at 1 ps too: A's swing to VDDH pushes charge back into VDDL
   through its thick PMOS gates, and at 2 ps the two integrals of VDDL's energy on A's 0.02 ns rise
   into 1 fF part by 0.013 fJ (`make lib`, extracted cell, typ). At 0.5 ps the two cells' 273 runs
   took 37.8 CPU-minutes over the three corners, at 1 ps 21.0, with every pair of integrals within
   its bound at both (characterise.py on the two cells alone, 2026-12-21); we run them at 1 ps to keep
   CI within its budget.

The whole library now takes 762 runs. `make views` of 2026-12-21 (the 1 ps step, local, 8 cores,
nothing else running) spent 38.3 CPU-minutes (36m54s user, 1m22s system), extraction and Verilog
included, against the plan's budget of 35 for characterisation; the two cells at 1 ps took 21.0 of
them on their own. A clean-clone CI run of the revision that moved ls_lh_cc_x1's m1 to 0.76 um took
80.6 CPU-minutes in all against CI's 100 (75m35s user, 5m00s system, nothing else running). We have
not yet cut the characterisation back into its budget: at 1.5 ps ls_hl_x1's two integrals part by
0.0108 fJ at slow, over their bound, and ngspice's trtol=1 at 2 ps leaves them where they were.

## 3 What signoff sees differently

signoff's arcs check counts every source at a leakage state, the input's too. With A high, the thin
gates of an up-shifter's input stage draw gate current from the input driver, about 15 pW at typ in
ls_lh_cc_x1. That power belongs to the driving cell's supply, so our leakage_power leaves it out;
the two figures still lie within the check's factor of 1.35.

## 4 Failures

A run stops the whole characterisation, naming the cell, corner and cause, where:
- a cell's entry is wrong: an input on a supply the cell lacks, a function naming a pin the cell
  lacks or using other than ! & | and brackets, an input the function ignores or that moves the
  output in more than one state of the others, an isolation enable that is not an input;
- a cell's extracted netlist is missing, lacks its subcircuit, or lacks a port of an input, the
  output or a supply;
- ngspice prints an error or exits non-zero, or a measure is missing, doubled or not a number;
- the written vectors hold an unreadable line, or end before the run's stop time;
- the two integrals disagree, or a window runs into the next edge.
No figure is ever written as a zero in place of one that was not measured.

## 5 Results

From `lib/` as `make views` wrote it on 2026-12-21 for the sizes of the ratio sweep's choice (the run
of section 2); m1 at 0.76 um changed ls_lh_cc_x1's text alone, and every other cell's is the same
byte for byte. Each figure is the table entry at
slew 0.06 ns and 10 fF, or 12 fF for ls_lh_cc_x4, whose loads run from 4 to 240 fF. E_H and E_L are
the supply's whole energy over the window, less static current; on a rising Y the load's C_L x
VDDH^2 is in E_H, and Liberty's internal_power holds E_H less it. Y's rise is A's rise in the
up-shifters and hv_buf_x2, and A's fall in hv_inv_x1.

| cell | corner | rise (ns) | fall (ns) | E_H, Y rise (fJ) | E_H, Y fall (fJ) | E_L, Y rise (fJ) | E_L, Y fall (fJ) |
|---|---|---|---|---|---|---|---|
| ls_lh_cc_x1 | typ | 0.3684 | 0.6247 | 214.9 | 173.1 | -0.38 | 20.49 |
| ls_lh_cc_x1 | slow | 0.6281 | 1.0860 | 177.9 | 145.5 | -0.18 | 15.84 |
| ls_lh_cc_x1 | sf | 0.3638 | 0.5706 | 267.6 | 224.0 | -0.39 | 16.39 |
| ls_lh_cr_x1 | typ | 0.3927 | 0.6653 | 216.0 | 130.6 | -0.40 | 17.12 |
| ls_lh_cr_x1 | slow | 0.6884 | 1.1512 | 179.2 | 106.7 | -0.18 | 13.38 |
| ls_lh_cr_x1 | sf | 0.4198 | 0.5959 | 276.1 | 167.2 | -0.37 | 13.81 |
| ls_lh_cc_x4 | typ | 0.5481 | 0.3489 | 383.8 | 315.3 | -0.30 | 20.40 |
| ls_lh_cc_x4 | slow | 0.9012 | 0.6141 | 309.6 | 260.1 | -0.11 | 15.78 |
| ls_lh_cc_x4 | sf | 0.4743 | 0.4246 | 471.7 | 439.5 | -0.30 | 16.30 |
| ls_lh_cm_x1 | typ | 0.4700 | 0.3567 | 168.7 | 39.0 | -0.42 | 6.99 |
| ls_lh_cm_x1 | slow | 0.8655 | 0.6680 | 136.5 | 34.4 | -0.19 | 5.43 |
| ls_lh_cm_x1 | sf | 0.5316 | 0.3977 | 204.5 | 57.0 | -0.37 | 5.41 |
| hv_inv_x1 | typ | 0.1190 | 0.0573 | 144.3 | -6.1 | | |
| hv_inv_x1 | slow | 0.1767 | 0.0776 | 119.4 | -4.8 | | |
| hv_inv_x1 | sf | 0.0942 | 0.0534 | 172.7 | -7.2 | | |
| hv_buf_x2 | typ | 0.1177 | 0.1354 | 153.1 | 114.9 | | |
| hv_buf_x2 | slow | 0.1702 | 0.2001 | 125.9 | 91.0 | | |
| hv_buf_x2 | sf | 0.0990 | 0.1119 | 184.1 | 138.0 | | |

A negative energy is charge the input's edge pushes into a supply through gate capacitance: A
rising lifts the gate of a PMOS whose source sits on VDDH (hv_inv_x1) or on VDDL (the shifters'
in_p). ls_lh_cm_x1's edge energies are billed by state (section 2): its 51 uA with A low is static
current, subtracted up to the input's 50 % point on a falling A and after it on a rising A.

Leakage in pW, A low / A high:

| cell | corner | VDDH | VDDL |
|---|---|---|---|
| ls_lh_cc_x1 | typ | 2.83 / 2.53 | 27.71 / 49.36 |
| ls_lh_cc_x1 | slow | 203.94 / 175.76 | 78.61 / 420.95 |
| ls_lh_cc_x1 | sf | 0.32 / 0.21 | 12.10 / 4.10 |
| ls_lh_cr_x1 | typ | 2.12 / 1.97 | 27.71 / 49.36 |
| ls_lh_cr_x1 | slow | 158.64 / 142.91 | 78.61 / 420.95 |
| ls_lh_cr_x1 | sf | 0.30 / 0.19 | 12.10 / 4.10 |
| ls_lh_cc_x4 | typ | 4.72 / 3.99 | 27.71 / 49.36 |
| ls_lh_cc_x4 | slow | 437.32 / 303.91 | 78.61 / 420.95 |
| ls_lh_cc_x4 | sf | 1.70 / 0.62 | 12.10 / 4.10 |
| ls_lh_cm_x1 | typ | 168 120 000 / 1.94 | 27.71 / 49.36 |
| ls_lh_cm_x1 | slow | 65 305 800 / 120.58 | 78.61 / 420.95 |
| ls_lh_cm_x1 | sf | 146 746 000 / 0.19 | 12.10 / 4.10 |
| hv_inv_x1 | typ | 0.42 / 0.49 | |
| hv_inv_x1 | slow | 28.07 / 61.94 | |
| hv_inv_x1 | sf | 0.02 / 0.37 | |
| hv_buf_x2 | typ | 1.41 / 1.33 | |
| hv_buf_x2 | slow | 151.03 / 117.66 | |
| hv_buf_x2 | sf | 0.76 / 0.40 | |

hv_tie's leakage is -1.6e-5 pW at typ: both its devices are on with no drain bias, so what ngspice
reads is its own noise about zero, and we write it as read.

ls_lh_cm_x1's leakage_power with A low is its static power as it stands, 168 uW at typ: the cell
conducts by design in that state (The study: report, section 7), and its cell_leakage_power is that
state's.

The VDDH energy of one cycle at typ, 214.9 + 173.1 = 388.0 fJ for ls_lh_cc_x1, agrees with a second
simulation on the same netlist: the bench edges_ls_lh_cc_x1 prints 388.42 fJ with a 50 ps ramp
(`signoff run signoff/deltarail.toml` inside `.ci/run` on a clean clone of this revision,
2026-12-21). signoff's arcs check passes
every delay, slew, capacitance, leakage and energy item of the characterised cells at the three
corners (263 of 263, the same run).

The Liberty leakage comes from operating points with both supplies up and A held, where the driven
latch has one solution. The supply-states bench, which reaches each state by a transient from a held
output, agrees: ls_lh_cc_x1 with A low draws 0.8584 pA from VDDH at typ, 2.833 pW, the table's entry,
and ls_lh_cm_x1 50.946 uA, 168.12 uW (the same run).
