# A transistor at the least length of nfet_01v8, which must build
[[transistor]]
name = "mos_case"
flavour = "nfet_01v8"
w = 1.0
l = 0.15
fingers = 2
