# Bad input: a misspelled table at the top of the description, whose MiM array would be dropped
[[strip_array]]
name = "res_case"
width = 1.41
unit_length = 3.35
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

[[mim_arrays]]
name = "cap_case"
unit = { w = 10.0, l = 10.0 }
cols = 2
rows = 2
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]
