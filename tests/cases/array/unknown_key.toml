name = "unknown_key"
kind = "mim"
unit = { w = 10.0, l = 10.0 }
ratio = [1, 1]
nominal = 1e-12
colour = "blue"
