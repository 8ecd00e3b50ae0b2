[grid]
slews_ns = [0.02, 0.06, 0.15, 0.40, 1.00]
loads_pf = [0.001, 0.004, 0.010, 0.025, 0.060]
# the point at which pin capacitance is taken, as indexes into the grid
capacitance_at = [2, 0]

[[cell]]
name = "hv_inv_x1"
supplies = ["VDDH"]
inputs = { A = "VDDH" }
outputs = { Y = { function = "!A", power = "VDDH" } }
tail_ns = 2.0

[[cell]]
name = "ls_lh_cc_x1"
supplies = ["VDDH", "VDDL"]
inputs = { A = "VDDL" }
outputs = { Y = { function = "A", power = "VDDH" } }
level_shifter = "LH"
tail_ns = 3.0

[[cell]]
name = "ls_lh_cr_x1"
supplies = ["VDDH", "VDDL"]
inputs = { A = "VDDL" }
outputs = { Y = { function = "A", power = "VDDH" } }
level_shifter = "LH"
tail_ns = 3.0

[[cell]]
name = "hv_tie"
supplies = ["VDDH"]
outputs = { HI = { function = "1", power = "VDDH" }, LO = { function = "0", power = "VDDH" } }
tie = "the HI and LO ties, no input"

[[cell]]
name = "hv_tap"
supplies = ["VDDH"]
no_logic = "a tap: the VSS substrate tie and the VDDH NWell tie, no signal pin"

[[cell]]
name = "hv_fill"
supplies = ["VDDH"]
no_logic = "a filler: wells, implants, oxide and rails, no device"
