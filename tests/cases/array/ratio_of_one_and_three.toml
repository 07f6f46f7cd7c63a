# A trimmed MiM array whose second side has three times the units of the first, over the MiM
# spread alone: each side's extracted excess is its own coupling over its own units
name = "cap_trim_one_three"
kind = "mim"
unit = { w = 10.0, l = 10.0 }
ratio = [1, 3]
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
