# Characterisation: rules it must keep

The characteriser (Architecture, section 5.4) is not built yet. These rules bind it when it is,
besides the plan's own.

1. The energy window opens before the input ramp starts, at every input slew, not 1 ns before the
   input's 50 % point. A test at the slowest slew shows that an earlier opening moves E_L and E_H by
   less than 1 % (Design review: cases of the second review, case 3).
2. Static current is subtracted by state: the initial state's static current up to the input's
   50 % point, the final state's after it (the same review, case 4).
