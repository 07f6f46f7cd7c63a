# Bad input: an n-well ring asked of a MiM array, which has none
[[mim_array]]
name = "cap_case"
unit = { w = 10.0, l = 10.0 }
cols = 2
rows = 2
nwell_ring = true
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]
