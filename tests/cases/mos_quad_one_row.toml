# Bad input: a cross quad of one ABBA group, which cannot make two rows
[[cross_quad]]
name = "mos_case"
flavour = "nfet_01v8"
w = 1.0
l = 0.15
fingers = 2
