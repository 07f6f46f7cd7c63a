# MiM arrays of more than two devices, for the router tests and a DRC and LVS run.
# Lengths are in um.

# Three devices of 1, 4 and 4 units on a 3 x 3 grid, the single unit at the centre
[[mim_array]]
name = "cap_ratio_144"
unit = { w = 10.0, l = 10.0 }
cols = 3
rows = 3
devices = [
  { name = "a", key = "A", units = 1 },
  { name = "b", key = "B", units = 4 },
  { name = "c", key = "C", units = 4 },
]

# A C1-like array: two sides, each a base and three trim segments, on one 12 x 11 grid
[[mim_array]]
name = "cap_c1_like"
unit = { w = 10.0, l = 10.0 }
cols = 12
rows = 11
devices = [
  { name = "p_base", key = "P", units = 36 },
  { name = "p_trim1", key = "Q", units = 8 },
  { name = "p_trim2", key = "R", units = 10 },
  { name = "p_trim3", key = "S", units = 12 },
  { name = "n_base", key = "N", units = 36 },
  { name = "n_trim1", key = "O", units = 8 },
  { name = "n_trim2", key = "L", units = 10 },
  { name = "n_trim3", key = "M", units = 12 },
]

# The 1 : 4 : 4 array at the least capm width
[[mim_array]]
name = "cap_least_ratio_144"
unit = { w = 1.0, l = 1.0 }
cols = 3
rows = 3
devices = [
  { name = "a", key = "A", units = 1 },
  { name = "b", key = "B", units = 4 },
  { name = "c", key = "C", units = 4 },
]

# Eight devices on a 6 x 6 grid of small units, longer than wide
[[mim_array]]
name = "cap_least_eight"
unit = { w = 1.0, l = 1.5 }
cols = 6
rows = 6
devices = [
  { name = "p_base", key = "P", units = 8 },
  { name = "p_trim1", key = "Q", units = 2 },
  { name = "p_trim2", key = "R", units = 4 },
  { name = "p_trim3", key = "S", units = 4 },
  { name = "n_base", key = "N", units = 8 },
  { name = "n_trim1", key = "O", units = 2 },
  { name = "n_trim2", key = "L", units = 4 },
  { name = "n_trim3", key = "M", units = 4 },
]
