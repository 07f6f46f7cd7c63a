# Bad input: a unit length just below the least body length
[[strip_array]]
name = "res_case"
width = 1.41
unit_length = 0.505
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]
