name = "unit_of_a_resistor"
kind = "mim"
unit = { width = 1.41, length = 3.35 }
ratio = [1, 1]
nominal = 2e-12

[trim]
bits = 2
tolerance = 0.12
margin = 0.005
spread = "cap"
corners = "../../../signoff/library.limits.toml"
overhead = [1.0, 1.0]
switch = "TRIM"
sizes = "../../../sizing/sizes.toml"
