# Bad input: a good cell followed by a cell with no units, so no view may be written
[[strip_array]]
name = "res_good"
width = 1.41
unit_length = 3.35
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

[[strip_array]]
name = "res_bad"
width = 1.41
unit_length = 3.35
pattern = "B"
devices = [
  { name = "a", key = "A", units = 0 },
  { name = "b", key = "B", units = 1 },
]
