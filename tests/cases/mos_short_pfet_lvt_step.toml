# Bad input: a length one grid step below the least length of pfet_01v8_lvt
[[transistor]]
name = "mos_case"
flavour = "pfet_01v8_lvt"
w = 1.0
l = 0.345
fingers = 2
