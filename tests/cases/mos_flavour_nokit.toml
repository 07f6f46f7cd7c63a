# Bad input: a flavour that the kit does not have
[[transistor]]
name = "mos_case"
flavour = "nokit"
w = 1.0
l = 0.15
fingers = 2
