# Bad input: two strip arrays of the same name, the second of which would overwrite the first
[[strip_array]]
name = "res_case"
width = 1.41
unit_length = 3.35
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

[[strip_array]]
name = "res_case"
width = 0.35
unit_length = 2.0
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]
