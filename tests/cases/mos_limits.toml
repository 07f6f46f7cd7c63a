# MOS cells at the limits the generators accept, for `make sweep`.
# Lengths are in um: the least width of every flavour at its least length, one finger, the
# longest length that a model bin serves, and the least pair, quad and chopper quad.

[[transistor]]
name = "lim_nfet_least"
flavour = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1

[[transistor]]
name = "lim_pfet_least"
flavour = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 1

[[transistor]]
name = "lim_nfet_lvt_least"
flavour = "nfet_01v8_lvt"
w = 0.42
l = 0.15
fingers = 2

[[transistor]]
name = "lim_pfet_lvt_least"
flavour = "pfet_01v8_lvt"
w = 0.42
l = 0.35
fingers = 2

[[transistor]]
name = "lim_nfet_longest"
flavour = "nfet_01v8"
w = 0.42
l = 20.195
fingers = 1

[[matched_pair]]
name = "lim_pair_least"
flavour = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 2
common_source = true

[[matched_pair]]
name = "lim_pair_sources_least"
flavour = "pfet_01v8_lvt"
w = 0.42
l = 0.35
fingers = 2

[[cross_quad]]
name = "lim_quad_least"
flavour = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 4

[[chopper_quad]]
name = "lim_chopper_least"
w = 0.42
ln = 0.15
lp = 0.35
n_fingers = 1
p_fingers = 1
