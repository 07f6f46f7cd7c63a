# Library figures

The figures below come from one run of `signoff run signoff/library.toml` (signoff 1.6c) on the tree of commit 4b10d63, on 2026-12-19. That run ended with SIGNOFF PASS in 6 s of wall time on eight cores. The ratios were simulated by the `arrays` bench on the netlists that Magic extracted with wiring resistance and capacitance (`parasitics = "rc"`). The sections on the MOS cells, on the compiled arrays, on the least body length and on the limits of the generators report other runs, which they name.

## Resistor and MiM ratios

Each figure is the measured ratio of a device to the cell's reference device, over the ratio asked for, less one. A resistor is measured at a test current of 2 µA (1 V across each 500 kΩ device of res_rcmin). A MiM device is measured in its own copy of the cell, with 1 V AC at 125 kHz on its top plate and the current read out of its bottom plate, while the other device's plates and the dummies are at ground. The `ratio` row allows ±0.5 % at every corner.

| Cell | Device against reference | Ratio asked | tt (%) | ss_hot (%) | ff_cold (%) |
|---|---|---|---|---|---|
| res_ab_5k | b against a | 1 | −0.010 | −0.0088 | −0.012 |
| res_int1_strings | rcm against rin | 1.25 | −0.049 | −0.043 | −0.058 |
| res_int1_strings | rfb against rin | 8 | −0.085 | −0.076 | −0.098 |
| res_pair_0p35 | b against a | 1 | +0.0008 | +0.0007 | +0.0009 |
| res_pair_0p69 | b against a | 1 | −0.0016 | −0.0014 | −0.0018 |
| res_pair_2p85 | b against a | 1 | −0.015 | −0.013 | −0.017 |
| res_pair_5p73 | b against a | 1 | −0.028 | −0.024 | −0.032 |
| res_rcmin | b against a | 1 | +0.00005 | +0.00004 | +0.00005 |
| res_least_0p35 | b against a | 1 | +0.0031 | +0.0028 | +0.0037 |
| res_least_5p73 | b against a | 1 | −0.094 | −0.084 | −0.110 |
| cap_pair_2 | b against a | 1 | −4·10⁻¹¹ | −5·10⁻¹¹ | −3·10⁻¹¹ |
| cap_pair_16 | b against a | 1 | −1·10⁻¹⁰ | −2·10⁻¹⁰ | −3·10⁻¹¹ |

res_ab_5k was interdigitated ABABABAB until this run, which put each device's centre half a pitch off the array's centre; it is now ABBAABBA, and its figures went from +0.0095 %, +0.0084 % and +0.0111 % (run on commit c3f51d3) to those above.

The two MiM devices of a cell read equal to the rounding of ngspice. Their units form a checkerboard, so device b is the mirror image of device a about the vertical centre line, and the generator draws b's units, stubs and channel tracks as the mirror image of a's. What differs between the two is only where each device's trunks lie: a's trunks are nearer the array. A trunk meets only wiring of the same plate of the other device (top-plate trunks cross top-plate tracks, bottom-plate trunks cross bottom-plate tracks), and the bench reads only the capacitance between one device's two plates, so that difference does not reach the figure.
The rfb and rcm errors come mostly from the wiring. A string adds one jumper per unit, but the rin jumpers span the whole array while most rfb jumpers join neighbours. The kit's substrate voltage coefficient adds about −0.007 % to rfb against rin, because the upper units of the longer string sit at a higher voltage.

The worst figure of the library is res_least_5p73 at ff_cold. Its units are the shortest and widest that the generator accepts, about 212 Ω each, so the wiring weighs most there. In the ABBA order the jumper of a spans three pitches (18.6 µm between its via landings) and that of b one pitch (6.2 µm). The extra 12.4 µm of 2.86 µm wide met2 is 4.3 squares, or about 0.54 Ω at 0.125 Ω/sq. The jumper of b lies on the outer track, so its two met1 reaches are 3.07 µm longer, about 0.13 Ω. The net 0.41 Ω against 424 Ω gives −0.097 % by hand, against −0.094 % simulated at tt.

## Device values and areas

### Resistor arrays

| Cell | Reference device | tt (Ω) | ss_hot (Ω) | ff_cold (Ω) | Area (µm²) | Wiring capacitance (fF) |
|---|---|---|---|---|---|---|
| res_ab_5k | a | 5072 | 5766 | 4321 | 272.7 | 16.4 |
| res_int1_strings | rin | 20057 | 22998 | 17060 | 1404.2 | 90.8 |
| res_pair_0p35 | | | | | 96.1 | 4.9 |
| res_pair_0p69 | | | | | 119.6 | 5.7 |
| res_pair_2p85 | | | | | 307.3 | 12.6 |
| res_pair_5p73 | | | | | 651.7 | 25.2 |
| res_rcmin | | | | | 543.7 | 49.4 |
| res_least_0p35 | | | | | 83.7 | 5.0 |
| res_least_5p73 | | | | | 807.1 | 58.5 |

The values include the wiring. On the schematic at tt, the test `string_values_equal_unit_count_times_the_hand_unit_value` in `tests/simulation.rs` read 19987.5 Ω for rin, against 19988.1 Ω from the kit's typical expression (four units of 4997.0 Ω, each 3.35 µm long at 1.41 µm). That test holds rin, rcm and rfb within 0.2 % of the expression, so about 70 Ω of the extracted rin is wiring.

### MiM arrays

| Cell | Reference device | Units per device | tt (fF) | ss_hot (fF) | ff_cold (fF) | Area (µm²) | Wiring capacitance (fF) |
|---|---|---|---|---|---|---|---|
| cap_pair_2 | a | 2 | 432.5 | 488.6 | 380.4 | 4189.7 | 112.4 |
| cap_pair_16 | a | 16 | 3462.6 | 3910.8 | 3045.3 | 14585.2 | 713.3 |

Both cells use 10 µm × 10 µm units on a pitch of 14.8 µm in x and y, with a full ring of dummy units (12 in cap_pair_2, 28 in cap_pair_16) and the p-tap guard ring around all.

On the schematic at tt, the test `mim_values_equal_unit_count_times_the_hand_unit_value` in `tests/simulation.rs` read 412.090 fF for a of cap_pair_2 and 3296.720 fF for a of cap_pair_16, equal to 2 and 16 times the kit's typical expression (2.0 fF/µm² over 10.15 µm × 10.15 µm, 206.045 fF). The table above is from the run on commit 4b10d63, when every unit carried a met4 plate over its whole capm. Those values were 4.96 % and 5.03 % above the schematic at tt, about 10 fF per unit, because Magic keeps capm on a plane of its own and charges the met4 plate against the met3 plate straight through it (84.03 aF/µm² of overlap and 70.52 aF/µm of fringe in the kit's tech file). In silicon the capm top plate lies between the two and is the same net as the met4, so that capacitance is not there.

The generator now draws met4 over the capm only as a strap 0.405 µm wide over one column of via3 cuts. Each device was measured at tt with 1 V AC at 125 kHz on its top plate and the current read out of its bottom plate, all other ports at ground, on the schematic and on the netlist of `signoff extract`, with an AC deck written for the study outside the repository (the earlier values on the tree of commit 034e470, the strap on commit ca04b8d):

| Cell, device | Units | Schematic (fF) | Extracted, full met4 plate (fF) | Extracted, met4 strap (fF) | Excess, plate | Excess, strap |
|---|---|---|---|---|---|---|
| cap_pair_2, a and b | 2 | 412.090 | 432.526 | 415.649 | 4.96 % | 0.86 % |
| cap_pair_16, a and b | 16 | 3296.720 | 3462.560 | 3327.569 | 5.03 % | 0.94 % |

From the drawn geometry, the strap gives 4.35 µm² of met4 over the device's own met3 and 21.5 µm of met4 edge with met3 beyond it per unit, which with Magic's coefficients is 1.88 fF per unit, 0.91 % of the unit. The array compiler takes that prediction for the extracted points of its trim (section Compiled arrays). The strap's 24 via3 cuts per unit have about 0.19 Ω in parallel in Magic's extraction (4.5 Ω per cut), and the extracted path from the top-plate pin to each unit of cap_pair_2 reads 6.71 Ω and 6.02 Ω.

## MOS cells

The figures of this section come from the run of `signoff run signoff/library.toml` (signoff 1.6c) that `.ci/run` made on a clean clone of commit 4c25eb8, on 2026-12-20, pinned to two cores. It ended with SIGNOFF PASS, with all 24 cells through DRC, LVS, extraction with wiring resistance and capacitance, the LEF check and the arrays bench at tt, ss_hot and ff_cold.

### Ratios

A pair or quad is biased in saturation at fixed voltages, and the figure is the drain current of b over that of a, less one. The n devices of pair_nfet_4 and quad_nfet_12 sit at 0.8 V gate and 1.0 V drain, the p devices at 1.6 V source and n-well, 0.8 V gate and 0.6 V drain, ota_load_pair at 0.35 V gate (1.25 V source-gate, its operating point in the sizing at tt), and ota_input_pair at its operating point in the sizing at tt (0.4 V source, 1.002 V gate, 1.2 V drain, substrate at 0 V). A chopper quad is measured in two copies, one in each phase, with 10 mV across each conducting gate at the common mode of its switch in the sizing (0.9 V for chop_small, chin and chfb, 1.1 V for chvg and cha, 0.525 V for chb) and the phase lines at the supply. The figure is the on-resistance of ay, by and bx against that of ax.

| Cell | Device against reference | tt (%) | ss_hot (%) | ff_cold (%) |
|---|---|---|---|---|
| pair_nfet_4 | b against a | −0.0029 | −0.0026 | −0.0031 |
| quad_nfet_12 | b against a | −0.00004 | −0.00003 | −0.00004 |
| pair_pfet_2 | b against a | −0.155 | −0.124 | −0.175 |
| ota_load_pair | b against a | −0.00001 | −0.00002 | −0.00001 |
| ota_input_pair | b against a | −0.00001 | −0.00001 | −0.00002 |
| chop_small | ay, by, bx against ax | −0.0008, −0.0005, +0.0003 | −0.0023, −0.0022, +0.0001 | +0.0001, +0.0010, +0.0009 |
| chin | ay, by, bx against ax | +0.0004, +0.0025, +0.0021 | +0.0001, +0.0001, −0.0000 | +0.0010, +0.0055, +0.0046 |
| chfb | ay, by, bx against ax | +0.0004, +0.0025, +0.0021 | +0.0001, +0.0004, +0.0002 | +0.0010, +0.0056, +0.0047 |
| chvg | ay, by, bx against ax | +0.0011, +0.0022, +0.0011 | +0.0008, +0.0018, +0.0010 | +0.014, +0.016, +0.0014 |
| cha | ay, by, bx against ax | +0.0007, +0.0018, +0.0011 | +0.0003, +0.0013, +0.0009 | +0.023, +0.025, +0.0015 |
| chb | ay, by, bx against ax | +0.074, +0.080, +0.0065 | +0.044, +0.048, +0.0039 | +0.111, +0.121, +0.0093 |

The worst figure is pair_pfet_2 at ff_cold, the one pair without a common source. Its source buses lie one above the other below the row, a_s nearer, so every source stripe of b runs one bus pitch (1.1 µm of 0.26 µm met1) further than those of a, and its fingers are short and narrow, so that wiring weighs most. The chopper gates are mirror images of one another and read equal to within 0.006 %, but for chb at every corner (up to +0.121 % at ff_cold) and chvg and cha at ff_cold (up to +0.025 %). These are the gates with the fewest fingers (one nfet finger in chvg and cha, one pfet finger in chb); what in the extraction differs between their mirror images was not traced.

A single transistor has no ratio. The bench prints its drain current and the change when drain and source are exchanged: +0.15 % for mos_nfet_3 and −0.95 % for mos_pfet_lvt_4 at tt (−0.81 % at ss_hot and −1.14 % at ff_cold). With an even finger count the sources take three columns and the nearer bus, the drains two columns and the farther bus, so the exchange moves the source resistance. These two figures are not under the `ratio` row.

### Device values and areas

| Cell | Figure | tt | ss_hot | ff_cold | Schematic at tt | Area (µm²) | Wiring capacitance (fF) |
|---|---|---|---|---|---|---|---|
| mos_nfet_3 | drain current (µA) | 37.2 | 30.4 | 46.3 | | 39.9 | 3.9 |
| mos_pfet_lvt_4 | drain current (µA) | 74.8 | 62.7 | 87.8 | | 54.3 | 13.7 |
| pair_nfet_4 | | | | | | 118.9 | 14.9 |
| pair_pfet_2 | | | | | | 73.4 | 20.6 |
| ota_load_pair | | | | | | 5235.8 | 1165.2 |
| quad_nfet_12 | | | | | | 398.9 | 66.5 |
| ota_input_pair | drain current of a (µA) | 100.66 | 186.6 | 30.2 | 101.20 | 83885.3 | 8015.8 |
| chop_small | on-resistance of ax (Ω) | 1518 | 5273 | 620 | 1440 | 2652.5 | 289.3 |
| chin | on-resistance of ax (Ω) | 9.72 | 31.89 | 5.43 | 7.55 | 10772.8 | 1985.9 |
| chfb | on-resistance of ax (Ω) | 12.02 | 33.87 | 6.73 | 9.70 | 11455.3 | 1921.1 |
| chvg | on-resistance of ax (Ω) | 72.6 | 86.5 | 53.6 | 64.7 | 5198.9 | 677.0 |
| cha | on-resistance of ax (Ω) | 137.3 | 165.5 | 93.5 | 123.6 | 3720.1 | 464.7 |
| chb | on-resistance of ax (Ω) | 95.5 | 158.6 | 65.7 | 73.6 | 3234.9 | 342.5 |

The bias is fixed, so the currents follow the corner: the input pair carries 100 µA only at tt, where the sizing set it. Its extracted current is 0.7 % under the schematic's, and the schematic's is 1.2 % over the sizing's 100 µA (the test `input_pair_current_agrees_with_the_sizing` holds that within 10 %).

On the schematic the on-resistance that the arrays bench reads equals that of the sizing's switch bench (`chopper_on_resistance_agrees_with_the_sizing_bench`, within 0.01 % for chin, chfb, chvg and cha). The extracted gates read higher by their contacts and wiring: chin by 2.2 Ω (+29 %) at tt. That misses the 10 % agreement with the sizing's switch bench that the project asks of chin on the extracted netlist, and it stands as a miss in `signoff/pending`, out of reach by analysis:

- Magic's extraction gives every n diffusion contact 185 Ω and every p diffusion contact 585 Ω. chin's nfet has 490 and 476 contacts on its two terminals and its pfet 546 and 532, the most that 5 µm fingers hold at the contact pitch. Added to the devices of the schematic (9.35 Ω for the nfet and 39.19 Ω for the pfet at tt and 0.9 V, from ngspice), the contacts alone take the gate from 7.55 Ω to 8.13 Ω (+7.7 %), which leaves 0.17 Ω for all the metal.
- The metal adds about 1.6 Ω more. Extractions of chin alone, outside the sign-off, read 10.64 Ω with met2 buses 2 µm tall, 9.72 Ω with 4 µm (as built) and 9.41 Ω with 8 µm, and trunks of twice the width moved it by 0.06 Ω. The taller buses lengthen the met1 stripe of every column down to them, which takes back part of what they save.

At ss_cold, the corner that sized the gate, the wiring weighs less: chin extracted alone read 60.96 Ω at 0.875 V against 58.51 Ω on its schematic (+4.2 %), inside the 65 Ω of the switch table. The sizing leaves 10 % of each limit to the wiring, and that share held there.

The arrays bench solves the extracted netlists with KLU (`.options klu`). With ngspice's default solver the operating point of ota_input_pair alone, 170,000 resistors after extraction, took 180 s; with KLU it took 4.3 s and gave the same currents to seven digits.

## Compiled arrays

The compiled cells are described in `arrays/` and compiled by `terac build` (README, Compiled arrays). Their levels, forms and unit counts are those of the README's table, as `terac build` compiles them on the tree of commit d604e23 and again, unchanged, on that of commit a64b5ce, whose extracted rows carry the resistor wiring.

### Ratios

The figures come from the run of `signoff run signoff/library.toml` (signoff 1.6c) on the tree of commit d604e23, on 2026-12-20, pinned to two cores while the Rust tests ran on two others. It ended with SIGNOFF PASS after 9 min 47 s, with all 35 cells through DRC, LVS, extraction, the LEF check and the arrays bench at tt, ss_hot and ff_cold. Each figure is the second side against the first at one code, less one, in percent, on the netlists extracted with wiring resistance and capacitance; the worst of the four codes is given. The arrays bench measures code 0 and the deck `benches/compiled_arrays.sp`, which the bench's post script runs on the same models and extracted cells, measures codes 1 to 3. A MiM array works at its common modes in int1 (top plates at 1.1 V with 1 V AC at 125 kHz, bottom plates at 0.9 V), and a resistor array takes 2 µA into each string with its n ends at 0.9 V.

| Cell | Sides | tt (%) | ss_hot (%) | ff_cold (%) |
|---|---|---|---|---|
| c1_trim | n against p | +0.0058 | +0.0051 | +0.0066 |
| cap_trim_small | b against a | +0.344 | +0.300 | +0.397 |
| cap_trim_medium | b against a | −0.026 | −0.023 | −0.029 |
| cap_trim_large | b against a | −0.079 | −0.070 | −0.091 |
| res_trim_small | b against a | +0.0072 | +0.0059 | +0.0088 |
| res_trim_medium | b against a | −0.0068 | −0.0060 | −0.0080 |
| res_trim_large | b against a | −0.0016 | −0.0014 | −0.0019 |
| rin_pair (no trim) | b against a | −0.0025 | −0.0022 | −0.0030 |

cap_trim_small is the worst, at code 0 at every corner, and leaves the `ratio` row 0.10 points at ff_cold. Its units are 6 µm, about 76 fF each, so the wiring of its two sides, which is not a mirror image beyond two devices, weighs most there; its code 0 has six units per side. The other MiM arrays keep within 0.1 %. c1_trim read 13932 fF per side at code 0 and 27178 fF at code 3 at tt on the extracted netlist (15746.5 fF and 30716.6 fF at ss_hot, 12233 fF and 23865.3 fF at ff_cold). The library cell cap_ratio_144 (1 : 4 : 4 units on 3 × 3, the router's three-device case) read b against a at +0.148 %, +0.130 % and +0.169 % and c against a at +0.073 %, +0.064 % and +0.083 %. tgate_trim read 214.19 Ω at tt, 260.33 Ω at ss_hot and 135.71 Ω at ff_cold at 1.1 V.

The arrays bench takes about 130 s per corner and the compiled arrays' deck about 32 s, with the operating point and the AC run of the bench each solving the extracted ota_input_pair (170,000 resistors). With the compiled arrays the library sign-off took 9 min 47 s on two cores, past the eight minutes that the CI budget gives it (listed in `signoff/pending` as `miss:library_signoff_time`). An earlier version of the bench held the compiled arrays' gates at 0 V, and at ff_cold every operating point then fell into gmin stepping; that run took 14 min 34 s.

### Time constant against the coverage table

The test `the_time_constant_of_every_code_agrees_with_the_coverage_table` in `tests/array_compiler.rs` puts rin_pair's string a (four 5 kΩ units) and the p side of c1_trim around an ideal integrator (a VCVS of gain 10⁶ at 1.1 V, allowed in a bench) and reads τ from the gain at 100 kHz, at ff_hot, tt and ss_cold in both views of the body, on the schematic. Every code agreed with the factor times the level of the coverage table (the overhead, which the ideal OTA does not have, left out) within 0.07 %, against the 2 % that the test allows:

| Corner | View | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|---|
| ff_hot | ngspice | 0.5145 (−0.06 %) | 0.6431 (−0.06 %) | 0.7975 (−0.06 %) | 1.0033 (−0.06 %) |
| ff_hot | card | 0.4496 (−0.07 %) | 0.5620 (−0.06 %) | 0.6968 (−0.07 %) | 0.8767 (−0.06 %) |
| tt | ngspice | 0.6909 (−0.06 %) | 0.8636 (−0.06 %) | 1.0709 (−0.06 %) | 1.3472 (−0.06 %) |
| tt | card | 0.6876 (−0.06 %) | 0.8594 (−0.06 %) | 1.0657 (−0.06 %) | 1.3407 (−0.06 %) |
| ss_cold | ngspice | 0.8976 (−0.06 %) | 1.1220 (−0.06 %) | 1.3912 (−0.06 %) | 1.7502 (−0.06 %) |
| ss_cold | card | 1.0565 (−0.05 %) | 1.3206 (−0.05 %) | 1.6376 (−0.05 %) | 2.0602 (−0.05 %) |

The values are τ over 400 ns. The test `the_extracted_c1_trim_and_rin_pair_agree_with_the_coverage_tables_extracted_column` runs the same bench at tt in the ngspice view on c1_trim and rin_pair as `signoff extract` gives them (Extracted excess, below). Before the hold gates, a segment that a code left out floated behind its open gate and coupled to its side through the channel's wiring, and the bench then read up to +1.19 % at code 1 on c1_trim alone.

### Extracted excess

The coverage table's extracted rows carry the excess that the compiler predicts from the drawn cell (README, Extracted excess). Until commit 48e26d9 a resistor array's extracted rows equalled its schematic rows, c1_trim's left out the wiring of its partner RIN, and a MiM array divided every side's coupling by the first side's units, so a side with more units had its excess multiplied (design review, rows 28 and 29).

Each figure below is the extracted netlist over the schematic, less one, at tt in the ngspice view of the body, on the tree of commit a64b5ce. The tests drive each side in turn: a resistor side takes 1 µA into its p port with its n port at 0.9 V, a MiM side takes 1 V AC at 125 kHz on its bottom plate (0.9 V) with its top plate held at 1.1 V and the other side's plates held, and c1_trim's p side sits with rin_pair's string a around an ideal integrator. The figures of res_trim_small, res_trim_medium, cap_trim_medium, the 1 : 3 case and c1_trim are the mean of both sides as the tests printed them; those of res_trim_large, cap_trim_small, cap_trim_large and rin_pair come from the same decks run by hand on their extraction, side a only.

| Cell | Predicted, codes 0 to 3 (%) | Extracted, codes 0 to 3 (%) | Off, in parts of the excess |
|---|---|---|---|
| res_trim_small | +1.484, +1.431, +1.352, +1.311 | +1.654, +1.513, +1.423, +1.330 | −10.3 % to −1.5 % |
| res_trim_medium | +1.190, +1.227, +1.223, +1.256 | +1.231, +1.252, +1.246, +1.266 | −3.3 % to −0.8 % |
| res_trim_large | +1.142, +1.204, +1.195, +1.247 | +1.161, +1.219, +1.210, +1.259 | −1.6 % to −1.0 % |
| cap_trim_small | +1.562, +1.563, +1.563, +1.563 | +1.562, +1.572, +1.577, +1.581 | −1.1 % to 0 % |
| cap_trim_medium | +0.914 at every code | +0.887, +0.911, +0.879, +0.900 | +0.3 % to +3.9 % |
| cap_trim_large | +0.914 at every code | +0.973, +0.966, +0.968, +0.963 | −6.1 % to −5.1 % |
| ratio 1 : 3 (`tests/cases/array/ratio_of_one_and_three.toml`) | +0.914 at every code | +0.861, +0.869, +0.901, +0.899 | +1.4 % to +6.1 % |
| c1_trim with rin_pair | +1.010 at every code | +0.941, +0.966, +0.956, +0.960 | +4.5 % to +7.3 % |
| rin_pair, as c1_trim's partner | +0.312 | +0.310 | +0.6 % |

The tests allow 20 % of the excess. With every side's coupling divided by the first side's units, the 1 : 3 case predicted +1.83 % at every code.

The resistor figure is mostly heads. At 1.41 µm Magic's extraction charges 10.57 Ω from a port label on a head's pad to the body, and 12.94 Ω for two heads joined by a met2 jumper of no length, less than two labelled heads, and no sum of the tech file's sheet and contact figures gives both. The compiler therefore takes both head figures from `signoff extract` of the library's strip pairs at each width, and `strip_heads_agree_with_a_fresh_extraction` holds them there within 2 %:

| Width (µm) | Labelled head (Ω) | Joint of no length (Ω) | Cell |
|---|---|---|---|
| 0.35 | 16.571 | 43.604 | res_pair_0p35 |
| 0.69 | 21.574 | 28.478 | res_pair_0p69 |
| 1.41 | 10.574 | 12.935 | res_ab_5k |
| 2.85 | 5.236 | 6.227 | res_pair_2p85 |
| 5.73 | 2.605 | 3.120 | res_pair_5p73 |

The rest of the resistor wiring (met2 jumpers, taps, channel tracks and the gates' diffusion contacts) is charged from the tech file. The prediction is lowest where the gates carry most of the current, at code 0 of res_trim_small (−10 % of the excess): it gives a closed trim gate 11 Ω for its contacts at tt, where the extracted tgate_trim reads 17.6 Ω over its schematic at 0.9 V, the rest being its li1 and metal. Nothing in the prediction is fitted to the compiled arrays themselves.

The MiM figure is the capacitance between one side's top and bottom plates. Each top plate also couples to the other side's bottom plate: 0.40 % to 0.52 % of the side in cap_trim_small, 0.26 % to 0.30 % in cap_trim_medium, 0.32 % to 0.37 % in cap_trim_large and 0.08 % to 0.12 % in c1_trim at tt (side a, from the same runs). In int1 the two bottom plates move in opposite senses, so that coupling takes away from C1; the compiler does not predict it.


### The two views of the body

`benches/body_ngspice.inc` and `benches/body_card.inc` differ only in the temperature coefficient of the nominal body. The test `body_includes` read one strip of 1.41 µm × 13.6 µm (about 20 kΩ) in both views:

| Resistor corner | Card view, R(85 °C)/R(27 °C) | Card view, R(−40 °C)/R(27 °C) | ngspice view, R(85 °C)/R(27 °C) | ngspice view, R(−40 °C)/R(27 °C) |
|---|---|---|---|---|
| typical | 0.866213 | 1.176377 | 0.999515 | 0.999824 |
| high | 0.857477 | 1.186495 | 0.999526 | 0.999828 |
| low | 0.874945 | 1.166258 | 0.999501 | 0.999819 |

The card view agrees with the card's expression (heads and body each with their own tc1 and tc2 about 25 °C) within 0.0002 %, and the ngspice view moves by less than 0.05 %, all of it in the heads. Its noise agrees with 4kT/R within 0.003 % in both views at 27 °C and 85 °C (18.27 nV/√Hz at 27 °C as ngspice computes the body, 18.53 nV/√Hz at 85 °C in the card view, where the strip is 17.36 kΩ). Over the seven corners of int1, R·C of RIN and a 13 µm unit spans 0.742 (ff_hot) to 1.304 (ss_cold) as ngspice computes the body and 0.648 (ff_hot) to 1.535 (ss_cold) with the card's coefficient, from the coverage table of c1_trim. TERAC architecture (section Devices) gives 0.649 and 1.551 for a 20 kΩ strip, whose heads weigh less.

## Guard rings and dummies

`make check` (`terac check` on every file of `build/gds/`) on the tree of commit 5aa844e passed every cell of the library sign-off. The table gives what it found in each layout. The devices are counted with their dummies, and the test `every_library_cell_and_compiled_array_passes` in `tests/layout_check.rs` holds each count to the cell's netlist (one instance per strip and per MiM unit, and the multiplier of each MOS instance).

| Cell | Arrays and MOS rows | Closed rings | Resistor bodies | MiM units | MOS fingers |
|---|---|---|---|---|---|
| c1_trim | 25 | 25 | 0 | 210 | 168 |
| cap_pair_16 | 1 | 1 | 0 | 60 | 0 |
| cap_pair_2 | 1 | 1 | 0 | 16 | 0 |
| cap_ratio_144 | 1 | 1 | 0 | 25 | 0 |
| cap_trim_large | 17 | 17 | 0 | 324 | 112 |
| cap_trim_medium | 17 | 17 | 0 | 130 | 112 |
| cap_trim_small | 17 | 17 | 0 | 48 | 112 |
| cha | 8 | 8 | 0 | 0 | 76 |
| chb | 8 | 8 | 0 | 0 | 32 |
| chfb | 8 | 8 | 0 | 0 | 536 |
| chin | 8 | 8 | 0 | 0 | 592 |
| chop_small | 8 | 8 | 0 | 0 | 36 |
| chvg | 8 | 8 | 0 | 0 | 128 |
| mos_nfet_3 | 1 | 1 | 0 | 0 | 5 |
| mos_pfet_lvt_4 | 1 | 1 | 0 | 0 | 6 |
| ota_input_pair | 19 | 1 | 0 | 0 | 1482 |
| ota_load_pair | 1 | 1 | 0 | 0 | 86 |
| pair_nfet_4 | 1 | 1 | 0 | 0 | 10 |
| pair_pfet_2 | 1 | 1 | 0 | 0 | 8 |
| quad_nfet_12 | 2 | 1 | 0 | 0 | 28 |
| res_ab_5k | 1 | 1 | 10 | 0 | 0 |
| res_int1_strings | 1 | 1 | 43 | 0 | 0 |
| res_least_0p35 | 1 | 1 | 6 | 0 | 0 |
| res_least_5p73 | 1 | 2 | 6 | 0 | 0 |
| res_pair_0p35 | 1 | 1 | 6 | 0 | 0 |
| res_pair_0p69 | 1 | 1 | 6 | 0 | 0 |
| res_pair_2p85 | 1 | 1 | 6 | 0 | 0 |
| res_pair_5p73 | 1 | 1 | 6 | 0 | 0 |
| res_rcmin | 1 | 2 | 22 | 0 | 0 |
| res_trim_large | 9 | 9 | 362 | 0 | 56 |
| res_trim_medium | 9 | 9 | 110 | 0 | 56 |
| res_trim_small | 9 | 9 | 30 | 0 | 56 |
| rin_pair | 1 | 1 | 10 | 0 | 0 |
| tgate_trim | 2 | 2 | 0 | 0 | 14 |

A compiled array holds its own array and two MOS rows per trim gate, an nfet row in a p-tap ring and a pfet row in an n-tap ring, each in a ring of its own. ota_input_pair and quad_nfet_12 hold all their rows in one ring, because the tap stripes between the rows carry tap and li1 but no met1, so they add no ring material. res_least_5p73 and res_rcmin have the n-well ring around the p-tap ring, which closes a second time around the strips. The check of all 34 files took 3.2 s and 3.9 s of wall time in two runs on the same tree.

The two planted faults were built on copies of the same tree, each with its patch from `tests/faults/` applied and `make build` run. On them `terac check` printed `guard ring missing` for c1_trim (its 15 × 14 MiM array enclosed by no closed ring) and `dummy row missing` for rin_pair (its first strip of nine not tied to the ring), while `signoff run --only drc,lvs` passed both patched cells.

## Least body length

The strip generator accepts a body of 0.51 µm or longer. Magic's deck counts 0.08 µm of poly at each end of the body as part of the head (the contact surround that it grows from each head toward the body) and then applies P+poly.1a, which asks for at least 0.35 µm of body. A body of L is therefore checked as L − 0.16 µm, so 0.5 µm and 0.505 µm fail and 0.51 µm passes. KLayout's deck passed every length from 0.5 µm up. The rule is written as `RES_BODY_MIN + 2 * MAGIC_HEAD_GROWTH` in the generator's rules, and `terac build` refuses a shorter body with an error that names 0.51 µm.

The limit was found with a DRC run (`signoff run --only drc`) of an ABBA pair at every width and every length from 0.500 µm to 0.555 µm in 5 nm steps, 60 cells in all, built by the generator of commit 3f0e845 (which still accepted 0.5 µm) from a description outside the repository. All ten cells at 0.500 µm and 0.505 µm failed P+poly.1a in Magic, six strips each. Every cell from 0.510 µm up passed.

res_least_0p35 and res_least_5p73 hold the least length at the narrowest and the widest width in the library, so every library sign-off proves it again.

## Limits of the generators

`make sweep` builds the 21 cases of `tests/cases/strip_limits.toml` and the 9 cases of `tests/cases/mos_limits.toml` and runs DRC, LVS, extraction and the LEF check on them. The run on the tree of commit 2b05ae8, pinned to two cores, took 3 min 31 s and ended in SIGNOFF PARTIAL (a study with `--only`) for both sets with every item passed: drc 21 of 21, lvs 42 of 42, pex 21 of 21 and lef 63 of 63 for the strips, and drc 9 of 9, lvs 18 of 18, pex 9 of 9 and lef 27 of 27 for the MOS cells.

The MOS cases hold every flavour at the least width of 0.42 µm and its least length (one or two fingers), an nfet_01v8 at the longest length that a model bin serves (20.195 µm), the least matched pair with and without a common source, the least cross-coupled quad (two rows of one ABBA group) and the least chopper quad (one finger of each device per gate). The first run of these cases, on the generator of commit 4c25eb8, failed on the least quad: its rows were narrower than the five trunks that join them, so the trunks' via2 cuts landed beside the buses, and LVS found the rows apart. The generator now draws a bus on under any trunk that reaches past it, and puts the trunks inside the ring.

| Case | Widths (µm) | What it holds | Largest area (µm²) |
|---|---|---|---|
| least | all five | two devices of two units at 0.51 µm | 591.2 |
| single | all five | one device of one unit at 0.51 µm | 187.4 |
| nwell | all five | the n-well ring around two devices at 0.51 µm | 807.2 |
| string | 0.35, 5.73 | one device of 256 units at 0.51 µm, n-well ring | 29159 |
| tracks | 0.35, 5.73 | 26 interleaved devices of three units, 26 met2 tracks on each side, n-well ring | 86343 |
| long | 0.35, 5.73 | two single units of 1000 µm, n-well ring | 32252 |

No case failed, so nothing beyond the least length was changed in the generator. The generator has no upper bound on length, unit count or device count, and none was added, because no rule of the kit sets one. The cases sample those ranges and do not cover them in full.
