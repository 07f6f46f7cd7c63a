# DRC, LVS, extraction and LEF of the strip array limit cases, for `make sweep`.
# This is a study of the generator's range, run with --only; it is not a sign-off, so it
# carries no specification, no corner and no bench.
kind = "cells"
kit = "sky130"
name = "strip_limits"

[library]
cells = [
  "lim_0p35_least", "lim_0p69_least", "lim_1p41_least", "lim_2p85_least", "lim_5p73_least",
  "lim_0p35_single", "lim_0p69_single", "lim_1p41_single", "lim_2p85_single", "lim_5p73_single",
  "lim_0p35_nwell", "lim_0p69_nwell", "lim_1p41_nwell", "lim_2p85_nwell", "lim_5p73_nwell",
  "lim_0p35_string", "lim_0p35_tracks", "lim_0p35_long",
  "lim_5p73_string", "lim_5p73_tracks", "lim_5p73_long",
]
layout = "build/sweep/gds/{cell}.gds"
schematic = "build/sweep/spice/{cell}.spice"
lef = ["build/sweep/lef/{cell}.lef"]
row = false
parasitics = "rc"
