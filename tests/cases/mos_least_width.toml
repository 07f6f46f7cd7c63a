# A transistor at the least finger width, which must build
[[transistor]]
name = "mos_case"
flavour = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 2
