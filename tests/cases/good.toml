# A good description at the least unit length, which must build
[[strip_array]]
name = "res_case"
width = 1.41
unit_length = 0.51
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]
