# Bad input: a finger width one grid step below the least width
[[transistor]]
name = "mos_case"
flavour = "nfet_01v8"
w = 0.415
l = 0.15
fingers = 2
