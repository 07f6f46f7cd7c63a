name = "margin_past_tolerance"
kind = "mim"
unit = { w = 10.0, l = 10.0 }
ratio = [1, 1]
nominal = 2e-12

[trim]
bits = 2
tolerance = 0.12
margin = 0.12
spread = "cap"
corners = "../../../signoff/library.limits.toml"
overhead = [1.0, 1.0]
switch = "TRIM"
sizes = "../../../sizing/sizes.toml"
