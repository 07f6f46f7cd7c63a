# Bad input: a length one grid step below the least length of nfet_01v8
[[transistor]]
name = "mos_case"
flavour = "nfet_01v8"
w = 1.0
l = 0.145
fingers = 2
