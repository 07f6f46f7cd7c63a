# A common-centroid description that the channel router refuses: 22 devices of two units on a
# 2 x 22 grid, so that the channel between the two columns needs a track for all 44 units.

[[mim_array]]
name = "cap_too_wide"
unit = { w = 10.0, l = 10.0 }
cols = 2
rows = 22
devices = [
  { name = "d0", key = "A", units = 2 },
  { name = "d1", key = "B", units = 2 },
  { name = "d2", key = "C", units = 2 },
  { name = "d3", key = "D", units = 2 },
  { name = "d4", key = "E", units = 2 },
  { name = "d5", key = "F", units = 2 },
  { name = "d6", key = "G", units = 2 },
  { name = "d7", key = "H", units = 2 },
  { name = "d8", key = "I", units = 2 },
  { name = "d9", key = "J", units = 2 },
  { name = "d10", key = "K", units = 2 },
  { name = "d11", key = "L", units = 2 },
  { name = "d12", key = "M", units = 2 },
  { name = "d13", key = "N", units = 2 },
  { name = "d14", key = "O", units = 2 },
  { name = "d15", key = "P", units = 2 },
  { name = "d16", key = "Q", units = 2 },
  { name = "d17", key = "R", units = 2 },
  { name = "d18", key = "S", units = 2 },
  { name = "d19", key = "T", units = 2 },
  { name = "d20", key = "U", units = 2 },
  { name = "d21", key = "V", units = 2 },
]
