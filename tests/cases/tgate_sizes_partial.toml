# Bad input: explicit sizes without the pfet fingers
[[transmission_gate]]
name = "tg_case"
w = 1.0
ln = 0.15
lp = 0.35
n_fingers = 1
