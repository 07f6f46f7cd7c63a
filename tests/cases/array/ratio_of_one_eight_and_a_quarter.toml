# The ratio 1 : 8 : 1.25 from its least whole counts, 4, 32 and 5 units
name = "ratio_of_one_eight_and_a_quarter"
kind = "res"
unit = { width = 1.41, length = 0.815 }
ratio = [1, 8, 1.25]
nominal_units = 4
