# Bad input: a strip array and a MiM array of the same name, the second of which would overwrite the first
[[strip_array]]
name = "cell_case"
width = 1.41
unit_length = 3.35
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

[[mim_array]]
name = "cell_case"
unit = { w = 10.0, l = 10.0 }
cols = 2
rows = 2
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]
