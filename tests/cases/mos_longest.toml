# A transistor one grid step short of the longest model bin, which must build
[[transistor]]
name = "mos_case"
flavour = "nfet_01v8"
w = 1.0
l = 20.195
fingers = 1
