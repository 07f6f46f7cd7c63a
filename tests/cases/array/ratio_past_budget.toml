name = "ratio_past_budget"
kind = "res"
unit = { width = 1.41, length = 3.35 }
ratio = [1, 8, 1.25]
nominal_units = 4
budget = 40
