# Bad input: a transistor of no fingers
[[transistor]]
name = "mos_case"
flavour = "nfet_01v8"
w = 1.0
l = 0.15
fingers = 0
