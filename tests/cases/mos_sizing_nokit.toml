# Bad input: a sizing key that names no device of the sizes file
sizes = "../../sizing/sizes.toml"

[[cross_quad]]
name = "mos_case"
sizing = "ota.nokit"
