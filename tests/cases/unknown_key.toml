# Bad input: a pattern key that names no device
[[strip_array]]
name = "res_case"
width = 1.41
unit_length = 3.35
pattern = "ABXA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]
