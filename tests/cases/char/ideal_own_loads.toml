[grid]
slews_ns = [0.06]
loads_pf = [0.002]
capacitance_at = [0, 0]

[[cell]]
name = "ideal_gate"
supplies = ["VDDH", "VDDL"]
inputs = { A = "VDDL" }
outputs = { Y = { function = "A", power = "VDDH" } }
tail_ns = 3.0
loads_pf = [0.008]
