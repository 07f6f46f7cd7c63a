name = "untrimmed_without_units"
kind = "res"
unit = { width = 1.41, length = 3.35 }
ratio = [1, 1]
nominal = 20e3
