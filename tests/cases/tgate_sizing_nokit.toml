# Bad input: a sizing key that names no switch of the sizes file
sizes = "../../sizing/sizes.toml"

[[transmission_gate]]
name = "tg_case"
sizing = "NOKIT"
