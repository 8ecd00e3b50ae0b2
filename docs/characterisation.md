# Characterisation: rules it must keep

The characteriser (Architecture, section 5.4) is not built yet. These rules bind it when it is,
besides the plan's own. Every cell gets Liberty at the three locked corners, typ, slow and sf, within
35 CPU-minutes for all cells (Architecture, section 6).

1. The energy window opens before the input ramp starts, at every input slew, not 1 ns before the
   input's 50 % point. A test at the slowest slew shows that an earlier opening moves E_L and E_H by
   less than 1 % (Design review: cases of the second review, case 3; DR-12).
2. Static current is subtracted by state: the initial state's static current up to the input's
   50 % point, the final state's after it (the same review, case 4; DR-13).
3. Where an edge moves no output (A under ISO = 1 in iso_lo_x1), the window ends a fixed tail after
   the input's 50 % point, and the energy of that edge is the input pin's internal_power, with a
   `when` for the state that holds the output (DR-16). A test on iso_lo_x1 with ISO = 1 shows it.
