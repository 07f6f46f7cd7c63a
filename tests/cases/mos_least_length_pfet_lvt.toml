# A transistor at the least length of pfet_01v8_lvt, which must build
[[transistor]]
name = "mos_case"
flavour = "pfet_01v8_lvt"
w = 1.0
l = 0.35
fingers = 2
