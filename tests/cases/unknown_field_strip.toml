# Bad input: the n-well ring key misspelled in a strip array, whose ring would be left out
[[strip_array]]
name = "res_case"
width = 1.41
unit_length = 3.35
pattern = "ABBA"
nwell_rng = true
devices = [
  { name = "a", key = "A", units = 2 },
  { name = "b", key = "B", units = 2 },
]
