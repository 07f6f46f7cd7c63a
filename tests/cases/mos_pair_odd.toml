# Bad input: a matched pair of an odd finger count
[[matched_pair]]
name = "mos_case"
flavour = "nfet_01v8"
w = 1.0
l = 0.15
fingers = 3
