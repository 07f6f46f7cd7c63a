# Bad input: an entry that gives both its sizing and a finger width
sizes = "../../sizing/sizes.toml"

[[transmission_gate]]
name = "tg_case"
sizing = "TRIM"
w = 5.0
