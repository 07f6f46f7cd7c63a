# Bad input: a length that no model bin serves
[[transistor]]
name = "mos_case"
flavour = "nfet_01v8"
w = 1.0
l = 20.2
fingers = 2
