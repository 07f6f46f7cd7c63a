# Bad input: a key that the transmission gate does not know
[[transmission_gate]]
name = "tg_case"
w = 1.0
ln = 0.15
lp = 0.35
n_fingers = 1
p_fingers = 1
nf = 2
