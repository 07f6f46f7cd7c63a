# Bad input: a transmission gate of no pfet finger
[[transmission_gate]]
name = "tg_case"
w = 1.0
ln = 0.15
lp = 0.35
n_fingers = 2
p_fingers = 0
