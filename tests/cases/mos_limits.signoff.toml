# DRC, LVS, extraction and LEF of the MOS cells at the generators' limits, for `make sweep`.
# This is a study of the generators' range, run with --only; it is not a sign-off, so it
# carries no specification, no corner and no bench.
kind = "cells"
kit = "sky130"
name = "mos_limits"

[library]
cells = [
  "lim_nfet_least", "lim_pfet_least", "lim_nfet_lvt_least", "lim_pfet_lvt_least", "lim_nfet_longest",
  "lim_pair_least", "lim_pair_sources_least", "lim_quad_least", "lim_chopper_least",
]
layout = "build/sweep/gds/{cell}.gds"
schematic = "build/sweep/spice/{cell}.spice"
lef = ["build/sweep/lef/{cell}.lef"]
row = false
parasitics = "rc"
