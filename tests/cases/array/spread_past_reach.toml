# C1's R·C spread with a tolerance of ±10 %, which four levels cannot cover
name = "spread_past_reach"
kind = "mim"
unit = { w = 13.0, l = 13.0 }
ratio = [1, 1]
names = ["p", "n"]
nominal = 20e-12

[trim]
bits = 2
tolerance = 0.10
margin = 0.005
spread = "rc"
corners = "../../../signoff/int1.limits.toml"
overhead = "../../../sizing/overhead.toml"
resistor = { width = 1.41, length = 3.35, units = 4, value = 20e3 }
switch = "TRIM"
sizes = "../../../sizing/sizes.toml"
