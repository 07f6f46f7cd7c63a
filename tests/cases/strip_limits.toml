# Limits of the strip array generator, for `make sweep`.
# Every case sits at an extreme that `terac build` accepts, and each must pass the kit's DRC,
# LVS, extraction and the LEF check. Lengths are in um.

# Least body length at every width
[[strip_array]]
name = "lim_0p35_least"
width = 0.35
unit_length = 0.51
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

[[strip_array]]
name = "lim_0p69_least"
width = 0.69
unit_length = 0.51
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

[[strip_array]]
name = "lim_1p41_least"
width = 1.41
unit_length = 0.51
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

[[strip_array]]
name = "lim_2p85_least"
width = 2.85
unit_length = 0.51
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

[[strip_array]]
name = "lim_5p73_least"
width = 5.73
unit_length = 0.51
pattern = "ABBA"
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

# One device of a single unit at the least length, at every width
[[strip_array]]
name = "lim_0p35_single"
width = 0.35
unit_length = 0.51
pattern = "A"
devices = [
  { name = "a", key = "A", units = 1 },
]

[[strip_array]]
name = "lim_0p69_single"
width = 0.69
unit_length = 0.51
pattern = "A"
devices = [
  { name = "a", key = "A", units = 1 },
]

[[strip_array]]
name = "lim_1p41_single"
width = 1.41
unit_length = 0.51
pattern = "A"
devices = [
  { name = "a", key = "A", units = 1 },
]

[[strip_array]]
name = "lim_2p85_single"
width = 2.85
unit_length = 0.51
pattern = "A"
devices = [
  { name = "a", key = "A", units = 1 },
]

[[strip_array]]
name = "lim_5p73_single"
width = 5.73
unit_length = 0.51
pattern = "A"
devices = [
  { name = "a", key = "A", units = 1 },
]

# The n-well ring at the least length, at every width
[[strip_array]]
name = "lim_0p35_nwell"
width = 0.35
unit_length = 0.51
pattern = "ABBA"
nwell_ring = true
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

[[strip_array]]
name = "lim_0p69_nwell"
width = 0.69
unit_length = 0.51
pattern = "ABBA"
nwell_ring = true
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

[[strip_array]]
name = "lim_1p41_nwell"
width = 1.41
unit_length = 0.51
pattern = "ABBA"
nwell_ring = true
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

[[strip_array]]
name = "lim_2p85_nwell"
width = 2.85
unit_length = 0.51
pattern = "ABBA"
nwell_ring = true
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

[[strip_array]]
name = "lim_5p73_nwell"
width = 5.73
unit_length = 0.51
pattern = "ABBA"
nwell_ring = true
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]

# A string of 256 units at the least length, 0.35 um wide
[[strip_array]]
name = "lim_0p35_string"
width = 0.35
unit_length = 0.51
pattern = "AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA"
nwell_ring = true
devices = [
  { name = "a", key = "A", units = 256 },
]

# 26 interleaved devices of three units, which need 26 jumper tracks on each side, 0.35 um wide
[[strip_array]]
name = "lim_0p35_tracks"
width = 0.35
unit_length = 0.51
pattern = "ABCDEFGHIJKLMNOPQRSTUVWXYZ ABCDEFGHIJKLMNOPQRSTUVWXYZ ABCDEFGHIJKLMNOPQRSTUVWXYZ"
nwell_ring = true
devices = [
  { name = "a", key = "A", units = 3 },
  { name = "b", key = "B", units = 3 },
  { name = "c", key = "C", units = 3 },
  { name = "d", key = "D", units = 3 },
  { name = "e", key = "E", units = 3 },
  { name = "f", key = "F", units = 3 },
  { name = "g", key = "G", units = 3 },
  { name = "h", key = "H", units = 3 },
  { name = "i", key = "I", units = 3 },
  { name = "j", key = "J", units = 3 },
  { name = "k", key = "K", units = 3 },
  { name = "l", key = "L", units = 3 },
  { name = "m", key = "M", units = 3 },
  { name = "n", key = "N", units = 3 },
  { name = "o", key = "O", units = 3 },
  { name = "p", key = "P", units = 3 },
  { name = "q", key = "Q", units = 3 },
  { name = "r", key = "R", units = 3 },
  { name = "s", key = "S", units = 3 },
  { name = "t", key = "T", units = 3 },
  { name = "u", key = "U", units = 3 },
  { name = "v", key = "V", units = 3 },
  { name = "w", key = "W", units = 3 },
  { name = "x", key = "X", units = 3 },
  { name = "y", key = "Y", units = 3 },
  { name = "z", key = "Z", units = 3 },
]

# Single units of 1000 um, 0.35 um wide
[[strip_array]]
name = "lim_0p35_long"
width = 0.35
unit_length = 1000.0
pattern = "AB"
nwell_ring = true
devices = [
  { name = "a", key = "A", units = 1 },
  { name = "b", key = "B", units = 1 },
]

# A string of 256 units at the least length, 5.73 um wide
[[strip_array]]
name = "lim_5p73_string"
width = 5.73
unit_length = 0.51
pattern = "AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA"
nwell_ring = true
devices = [
  { name = "a", key = "A", units = 256 },
]

# 26 interleaved devices of three units, which need 26 jumper tracks on each side, 5.73 um wide
[[strip_array]]
name = "lim_5p73_tracks"
width = 5.73
unit_length = 0.51
pattern = "ABCDEFGHIJKLMNOPQRSTUVWXYZ ABCDEFGHIJKLMNOPQRSTUVWXYZ ABCDEFGHIJKLMNOPQRSTUVWXYZ"
nwell_ring = true
devices = [
  { name = "a", key = "A", units = 3 },
  { name = "b", key = "B", units = 3 },
  { name = "c", key = "C", units = 3 },
  { name = "d", key = "D", units = 3 },
  { name = "e", key = "E", units = 3 },
  { name = "f", key = "F", units = 3 },
  { name = "g", key = "G", units = 3 },
  { name = "h", key = "H", units = 3 },
  { name = "i", key = "I", units = 3 },
  { name = "j", key = "J", units = 3 },
  { name = "k", key = "K", units = 3 },
  { name = "l", key = "L", units = 3 },
  { name = "m", key = "M", units = 3 },
  { name = "n", key = "N", units = 3 },
  { name = "o", key = "O", units = 3 },
  { name = "p", key = "P", units = 3 },
  { name = "q", key = "Q", units = 3 },
  { name = "r", key = "R", units = 3 },
  { name = "s", key = "S", units = 3 },
  { name = "t", key = "T", units = 3 },
  { name = "u", key = "U", units = 3 },
  { name = "v", key = "V", units = 3 },
  { name = "w", key = "W", units = 3 },
  { name = "x", key = "X", units = 3 },
  { name = "y", key = "Y", units = 3 },
  { name = "z", key = "Z", units = 3 },
]

# Single units of 1000 um, 5.73 um wide
[[strip_array]]
name = "lim_5p73_long"
width = 5.73
unit_length = 1000.0
pattern = "AB"
nwell_ring = true
devices = [
  { name = "a", key = "A", units = 1 },
  { name = "b", key = "B", units = 1 },
]
