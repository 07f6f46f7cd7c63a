# Bad input: a device with no units
[[strip_array]]
name = "res_case"
width = 1.41
unit_length = 3.35
pattern = "BB"
devices = [
  { name = "a", key = "A", units = 0 },
  { name = "b", key = "B", units = 2 },
]
