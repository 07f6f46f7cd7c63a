# Library figures

The figures below come from one run of `signoff run signoff/library.toml` (signoff 1.6c) on the tree of commit 46eae7e, on 2026-12-19. That run ended with SIGNOFF PASS. The ratios were simulated by the `arrays` bench on the netlists that Magic extracted with wiring resistance and capacitance (`parasitics = "rc"`).

## Device ratios

Each figure is the measured ratio of a device to the cell's reference device, over the ratio asked for, less one, at a test current of 2 µA (1 V across each 500 kΩ device of res_rcmin). The `ratio` row allows ±0.5 % at every corner.

| Cell | Device against reference | Ratio asked | tt (%) | ss_hot (%) | ff_cold (%) |
|---|---|---|---|---|---|
| res_ab_5k | b against a | 1 | +0.0095 | +0.0084 | +0.0111 |
| res_int1_strings | rcm against rin | 1.25 | −0.049 | −0.043 | −0.058 |
| res_int1_strings | rfb against rin | 8 | −0.085 | −0.076 | −0.098 |
| res_pair_0p35 | b against a | 1 | +0.0008 | +0.0007 | +0.0009 |
| res_pair_0p69 | b against a | 1 | −0.0016 | −0.0014 | −0.0018 |
| res_pair_2p85 | b against a | 1 | −0.015 | −0.013 | −0.017 |
| res_pair_5p73 | b against a | 1 | −0.028 | −0.024 | −0.032 |
| res_rcmin | b against a | 1 | +0.00005 | +0.00004 | +0.00005 |

The rfb and rcm errors come mostly from the wiring. A string adds one jumper per unit, but the rin jumpers span the whole array while most rfb jumpers join neighbours. The kit's substrate voltage coefficient adds about −0.007 % to rfb against rin, because the upper units of the longer string sit at a higher voltage.

## Device values and areas

| Cell | Reference device | tt (Ω) | ss_hot (Ω) | ff_cold (Ω) | Area (µm²) | Wiring capacitance (fF) |
|---|---|---|---|---|---|---|
| res_ab_5k | a | 5071 | 5765 | 4321 | 272.7 | 16.8 |
| res_int1_strings | rin | 20057 | 22998 | 17060 | 1404.2 | 90.8 |
| res_pair_0p35 | | | | | 96.1 | 4.9 |
| res_pair_0p69 | | | | | 119.6 | 5.7 |
| res_pair_2p85 | | | | | 307.3 | 12.6 |
| res_pair_5p73 | | | | | 651.7 | 25.2 |
| res_rcmin | | | | | 543.7 | 49.4 |

The values include the wiring. On the schematic at tt, the test `string_values_equal_unit_count_times_the_hand_unit_value` in `tests/simulation.rs` read 19987.5 Ω for rin, against 19988.1 Ω from the kit's typical expression (four units of 4997.0 Ω, each 3.35 µm long at 1.41 µm). That test holds rin, rcm and rfb within 0.2 % of the expression, so about 70 Ω of the extracted rin is wiring.
