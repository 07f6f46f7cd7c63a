# Bad input: an area given to a MiM unit beside its sides
[[mim_array]]
name = "cap_case"
unit = { w = 10.0, l = 10.0, area = 100.0 }
cols = 2
rows = 2
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]
