# Bad input: a chopper quad of no nfet fingers
[[chopper_quad]]
name = "mos_case"
w = 1.0
ln = 0.15
lp = 0.35
n_fingers = 0
p_fingers = 2
