# Bad input: a width that is not a res_xhigh_po width
[[strip_array]]
name = "res_case"
width = 1.0
unit_length = 3.35
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]
