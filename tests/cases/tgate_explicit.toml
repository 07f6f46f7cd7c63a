# A transmission gate of explicit sizes, which must build
[[transmission_gate]]
name = "tg_case"
w = 1.0
ln = 0.15
lp = 0.35
n_fingers = 2
p_fingers = 3
