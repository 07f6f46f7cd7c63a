# Bad input: a finger width off the 5 nm grid
[[transistor]]
name = "mos_case"
flavour = "nfet_01v8"
w = 1.002
l = 0.15
fingers = 2
