# Bad input: a unit length off the 5 nm grid
[[strip_array]]
name = "res_case"
width = 1.41
unit_length = 3.352
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]
