# Bad input: a width given to one device of a strip array
[[strip_array]]
name = "res_case"
width = 1.41
unit_length = 3.35
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2, width = 0.69 },
]
