# Bad input: a sizing key in a description that names no sizes file
[[transmission_gate]]
name = "tg_case"
sizing = "TRIM"
