# Bad input: an entry that gives both its sizing and a finger count
sizes = "../../sizing/sizes.toml"

[[cross_quad]]
name = "mos_case"
sizing = "ota.input_pair"
fingers = 4
