# Bad input: a key that a MOS entry does not have
[[transistor]]
name = "mos_case"
flavour = "nfet_01v8"
w = 1.0
l = 0.15
fingers = 2
nf = 2
