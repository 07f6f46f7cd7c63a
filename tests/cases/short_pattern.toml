# Bad input: a pattern that places fewer units than the device has
[[strip_array]]
name = "res_case"
width = 1.41
unit_length = 3.35
pattern = "ABB"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]
