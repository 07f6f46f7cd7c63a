# TERAC

TERAC (Trimmed Element Resistor and Capacitor array compiler) tiles SKY130 primitives into matched, trimmable resistor and capacitor arrays. It is a Rust library and command-line tool. For every cell it writes a SPICE netlist, a GDS layout and a LEF abstract from one device list, so a unit that is drawn is also netlisted. The arrays serve int1, the first chopped active-RC integrator of a fully differential third-order CIFF loop filter for a Class-D audio driver.

## Commands

Two commands set up and check a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds every layout, netlist and LEF from source (`terac build`), runs the guard-ring and dummy-row check on them (`terac check`) and runs `signoff run` on every sign-off configuration |
| `make test` | runs the Rust tests, including the ngspice tests of the device values, the arrays bench, the chopper phases, the resistor noise floor and the sizing, the common-centroid test of every array in the library and of every compiled placement, the comparison of every MOS cell's layout with its netlist, the trim sizing, both views of the resistor body, and the compiler's second simulations (the time constant of every code of c1_trim and the resistance of every side and code of each trimmed resistor array against the coverage table, and the extraction by `signoff extract` of c1_trim with rin_pair, cap_trim_medium, res_trim_small, res_trim_medium and a 1 : 3 MiM array against the coverage table's extracted rows) |

`make build` writes only the views, into `build/gds/`, `build/spice/` and `build/lef/`. `make sweep` builds the limit cases of the strip array generator (`tests/cases/strip_limits.toml`) and of the MOS generators (`tests/cases/mos_limits.toml`) into `build/sweep/` and runs the kit's DRC, LVS, extraction and the LEF check on them (`signoff run --only drc,lvs,pex,lef`, which ends in SIGNOFF PARTIAL because it is a study, not a sign-off). It took 3 min 31 s on two cores in the run that Library figures reports, and it is not part of `.ci/run`, so run it whenever a generator changes. `make check` runs the guard-ring and dummy-row check on every built cell (Guard rings and dummies below). `.ci/run` installs what the machine lacks, runs `make build`, `make check`, `make test`, `signoff run signoff/library.toml`, `signoff run signoff/int1.toml` and the loop check of int1 (`terac loop`, whose failure stays a listed miss while `signoff/pending` names `miss:loop_phase_margin`), and prints the open items of `signoff/pending`.

## Tools

You need the following on the machine:

| Tool | Use |
|---|---|
| Rust (cargo) | builds `terac` |
| the SKY130 kit (`sky130A` under `$PDK_ROOT`) | device models for the benches and tests |
| ngspice | the tests and the benches |
| `signoff` | the project's sign-off command: it runs the kit's DRC and LVS with Magic, Netgen and KLayout, extracts parasitics and runs the project's benches on the extracted netlists |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. Any other verdict (OPEN, PARTIAL, FAIL or ERROR) is not. What is not met or not built yet is listed in `signoff/pending`, one row each.

## Library

The library is described in `arrays/library.toml`. Each `[[strip_array]]` entry gives a cell name, the res_xhigh_po width in µm (0.35, 0.69, 1.41, 2.85 or 5.73), the body length of one unit in µm, the devices with their unit counts, and a pattern of device keys that places the units from left to right.

```toml
[[strip_array]]
name = "res_ab_5k"
width = 1.41
unit_length = 0.815
pattern = "ABBAABBA"
devices = [
  { name = "a", key = "A", units = 4 },
  { name = "b", key = "B", units = 4 },
]
```

Each `[[mim_array]]` entry gives a cell name, the capm size of one cap_mim_m3_1 unit in µm, the columns and rows of units inside the dummy ring, and the devices with their unit counts, which must fill that grid.

```toml
[[mim_array]]
name = "cap_pair_16"
unit = { w = 10.0, l = 10.0 }
cols = 8
rows = 4
devices = [
  { name = "a", key = "A", units = 16 },
  { name = "b", key = "B", units = 16 },
]
```

`terac build` refuses a width that is not one of the kit's widths, a device with no units, a length off the 5 nm grid or below the least body length of 0.51 µm, a pattern key that names no device and a pattern whose unit counts disagree with the devices. For a MiM array it refuses a unit side below the least capm width of 1 µm or off the grid, unit counts that do not fill the grid, and counts that cannot be placed in common centroid (more devices with an odd count than the grid has centre positions). It also refuses a key that the description format does not know, at any level, and two cells of one name. It builds every cell in memory first and writes no view when any cell fails. `terac build --cells FILE --out DIR` builds another description into another folder.

The least body length is set by Magic's DRC deck. Magic counts 0.08 µm of poly at each end of the body as part of the head and then applies P+poly.1a, which asks for at least 0.35 µm of body. A 0.5 µm body therefore fails at every width, while 0.51 µm passes in both Magic and KLayout. The kit's own Magic generator defaults to 0.5 µm, so that default is no guide.

| Cell | Width (µm) | Devices (units) | Unit |
|---|---|---|---|
| res_ab_5k | 1.41 | a (4), b (4), common centroid ABBAABBA | 1.25 kΩ |
| res_int1_strings | 1.41 | rin (4), rcm (5), rfb (32) | 5 kΩ |
| res_pair_0p35, _0p69, _2p85, _5p73 | 0.35 to 5.73 | a (2), b (2), common centroid ABBA | 2 µm long |
| res_rcmin | 0.35 | a (10), b (10), common centroid ABBA | 50 kΩ, in an n-well ring as well |
| res_least_0p35, res_least_5p73 | 0.35, 5.73 | a (2), b (2), common centroid ABBA | 0.51 µm long (the least), res_least_5p73 in an n-well ring as well |

Each device is a series string of equal units. Its ends are the ports `NAME_p` and `NAME_n`, and the port `sub` is the guard ring, the substrate and the two end dummies. With `nwell_ring = true` an n-tap ring in an n-well surrounds the p-tap ring, and its port `vnw` goes to the supply. The layout of a strip array is as follows:

- The units stand side by side at one pitch, with one dummy strip at each end. Both heads of a dummy are tied to the guard ring, and the dummies are netlisted as shorted devices.
- Every unit head carries the same stack of li1, an mcon array and a met1 pad, so every end of a unit adds the same wiring. Ports are labelled on the met1 pad of their head.
- Units of one device are joined by met2 tracks outside the heads, packed per side. The tracks widen with the strip, so a long jumper adds little more resistance than a short one.
- A closed p-tap ring of tap, li1 and met1 surrounds the array. The outer n-tap ring, where there is one, is drawn the same way in its own ring of n-well.

The MiM cells:

| Cell | Unit (µm) | Devices (units) | Grid inside the dummy ring | Dummies |
|---|---|---|---|---|
| cap_pair_2 | 10 × 10 | a (2), b (2) | 2 × 2 | 12 |
| cap_pair_16 | 10 × 10 | a (16), b (16), a differential pair | 8 × 4 | 28 |

Each MiM device is a set of equal units in parallel, with the ports `NAME_top` (the capm top plate) and `NAME_bot` (the met3 bottom plate); `sub` is the guard ring, the substrate and the dummy units. The netlist names the top plate first. The layout of a MiM array is as follows:

- The placement comes from the placement module (`src/primitives/placement.rs`), a grid of device indices. It fills the lower half of the grid along a snake and turns it by 180 degrees for the upper half, so each device's units lie in pairs about the centre and each device's mean position is the centre in x and in y. Two devices of equal count form a checkerboard.
- Every unit, dummies included, is a capm over its own met3 plate, 0.6 µm larger on each side, with a column of via2 cuts down to a met2 bar in one margin. An active unit reaches its top plate through one column of via3 cuts under a met4 strap 0.405 µm wide along the capm edge that faces its channel, because Magic charges every µm² of met4 over the plate against the met3 below it, which silicon does not (see Library figures, section MiM arrays). A dummy keeps a met4 plate over the whole capm and ties it to its met3 plate with a row of via3 cuts.
- Between columns runs a channel with one track for each device and plate that its two columns feed into it: met4 tracks for top plates and met2 tracks for bottom plates. A unit of an even-numbered device takes its top plate out to the right and its bottom plate out to the left; a unit of an odd-numbered device is the mirror image. In a checkerboard of two devices the wiring of b is the mirror image of a's about the vertical centre line. A stub that would cross a nearer track of its group passes under it (top plates on met3, bottom plates on met1). Every channel takes the width of the widest, so the grid stays regular. The generator refuses a placement whose channel would need a gap wider than 40 µm, naming the channel and its devices.
- Top-plate tracks run up to one met3 trunk per device above the array, and bottom-plate tracks down to one met1 trunk per device below it. Each trunk has its pin at the left end for a and at the right end for b.
- The dummies are joined by met2 along the top row and met4 along the bottom row and both side columns, and each dummy of the side columns is tied to the p-tap guard ring with met2 and a via.

The sign-off extracts wiring resistance as well as capacitance (`parasitics = "rc"`), so the `ratio` row sees the wiring of each device. Library figures gives the figures of the last sign-off run.

### MOS cells

A MOS cell is described by the flavour of its devices (`nfet_01v8`, `pfet_01v8`, `nfet_01v8_lvt` or `pfet_01v8_lvt`), the finger width `w` and length `l` in µm and the number of fingers of each device. An entry can instead take its size from the sizes file that `terac size` writes, named by the description's top-level `sizes` key: `sizing = "ota.load"` takes a device of the OTA, and for a chopper quad `sizing = "CHIN"` takes a switch.

```toml
sizes = "../sizing/sizes.toml"

[[matched_pair]]
name = "ota_load_pair"
sizing = "ota.load"
common_source = true

[[chopper_quad]]
name = "chop_small"
w = 1.0
ln = 0.15
lp = 0.35
n_fingers = 2
p_fingers = 3
```

| Entry | Devices | Ports |
|---|---|---|
| `[[transistor]]` | one device of `fingers` fingers in one row, sources at both ends | `d`, `g`, `s` and the body |
| `[[matched_pair]]` | two devices of `fingers` fingers each, interleaved ABBA finger by finger in one row | `a_d`, `a_g`, `b_d`, `b_g`, then `s` with `common_source = true` or else `a_s` and `b_s`, and the body |
| `[[cross_quad]]` | two devices with a common source in rows of ABBA over BAAB, alternating, common-centroid about both axes | `a_d`, `a_g`, `b_d`, `b_g`, `s` and the body |
| `[[chopper_quad]]` | four transmission gates of an nfet_01v8_lvt and a pfet_01v8_lvt each: ax and by pass on phase 1, ay and bx on phase 2 | `a`, `b`, `x`, `y`, `p1`, `p1_b`, `p2`, `p2_b`, `sub` and `vnw` |
| `[[transmission_gate]]` | one gate of an nfet_01v8_lvt (gate `on`) beside a pfet_01v8_lvt (gate `on_b`), sizes as a chopper quad's | `a`, `b`, `on`, `on_b`, `sub` and `vnw`; a, on_b, on and b as met3 pins on the top edge |

The body is `sub` for n devices (the p-tap ring and the substrate) and `vnw` for p devices (the n-tap ring and its n-well). A pair and a quad need an even finger count, and a quad needs a count that splits into at least two rows of whole ABBA groups. `terac build` refuses an unknown flavour, a width below 0.42 µm, a length below 0.15 µm (0.35 µm for pfet_01v8_lvt), a size that no model bin of the kit serves, a size off the 5 nm grid, zero fingers, an odd finger count in a pair or quad, a `sizing` key that names no device or switch of the sizes file, and an entry that gives both `sizing` and a size. Each error names the parameter and what is allowed. The model bins are read from the kit by `make mos_bins`, which writes `src/tech/mos_bins.tsv`; a test fails when that table differs from what the kit gives.

| Cell | Kind | Flavour | W × L (µm) | Fingers | Layout |
|---|---|---|---|---|---|
| mos_nfet_3 | transistor | nfet_01v8 | 1 × 0.15 | 3 | one row |
| mos_pfet_lvt_4 | transistor | pfet_01v8_lvt | 1 × 0.35 | 4 | one row |
| pair_nfet_4 | matched pair, common source | nfet_01v8 | 2 × 0.5 | 4 each | ABBAABBA |
| pair_pfet_2 | matched pair, a source each | pfet_01v8 | 1 × 0.15 | 2 each | ABBA with an isolating dummy between a and b |
| ota_load_pair | matched pair, common source | pfet_01v8 | 5 × 4 | 42 each | ABBA × 21, the first-stage load of the OTA |
| quad_nfet_12 | cross-coupled quad | nfet_01v8 | 1 × 1 | 12 each | two rows of ABBA × 3 |
| ota_input_pair | cross-coupled quad | nfet_01v8 | 5 × 4 | 722 each | 19 rows of ABBA × 19, the input pair of the OTA |
| chop_small | chopper quad | nfet_01v8_lvt, pfet_01v8_lvt | 1 × 0.15, 1 × 0.35 | 2 n, 3 p per gate | |
| chin, chfb, chvg, cha, chb | chopper quads of int1 | nfet_01v8_lvt, pfet_01v8_lvt | 5 × 0.15, 5 × 0.35 | as the switch table of the sizing report | |
| tgate_trim | transmission gate, the TRIM switch | nfet_01v8_lvt, pfet_01v8_lvt | 5 × 0.15, 5 × 0.35 | 1 n, 9 p | the trim gate of the compiled arrays |

The netlist gives each device once, with `mult` and `m` equal to its finger count, and the dummies as devices of their own. LVS merges the fingers of each device to that size. The layout of a MOS cell is as follows:

- Every device is a row of fingers on one diffusion. Neighbouring fingers share their source or drain, and every source and drain column carries a column of licons, an li1 strap, mcons and a met1 stripe down to a met2 bus of its net below the row.
- Gates of one net that stand side by side are joined by a poly bar above the diffusion, contacted to li1 and met1, and taken up to a met2 gate bus. The gate contacts keep 0.28 µm from the diffusion.
- A dummy finger stands at each end of every row. Its gate is contacted below the diffusion onto an li1 rail that runs into the guard ring, so it is held off at the body, and its outer column is shorted to the column beside it. Where two fingers of a pair without a common source would share a column of two nets, an isolating dummy stands between them.
- A transistor or a pair has its ports on its met2 buses. A quad's rows are joined by met3 trunks over the middle of the array, which carry the ports, and a tap stripe runs between every two rows into the ring, so that no diffusion lies far from a tap.
- Each row set sits in its own guard ring: a p-tap ring for n devices, an n-tap ring in an n-well for p devices.
- In a chopper quad each gate is an nfet row in a p-tap ring beside a pfet row in an n-tap ring. Gate ax is drawn in the upper left, and ay, by and bx are its mirror images about the two centre lines, so all four paths see the same wiring. The a and b trunks meet on the vertical centre line with their pins there, x and y run down the sides with their pins on the horizontal centre line, and the four phase lines cross the middle on met4. The four n-wells meet in the middle.



## Compiled arrays

Every other description in `arrays/` is an array that the compiler sizes, places and trims. You give the unit, the ratio of the devices, the nominal value and a trim table; the compiler reads the kit's spread, sizes the segments, places the units in common centroid with their dummies and guard ring, adds a trim gate to every segment and writes the three views and a coverage table. This is C1 of int1:

```toml
name = "c1_trim"
kind = "mim"
unit = { w = 13.0, l = 13.0 }
ratio = [1, 1]
names = ["p", "n"]
nominal = 20e-12

[trim]
bits = 2
tolerance = 0.12
margin = 0.005
spread = "rc"
corners = "../signoff/int1.limits.toml"
overhead = "../sizing/overhead.toml"
resistor = { width = 1.41, length = 3.35, units = 4, value = 20e3 }
switch = "TRIM"
sizes = "../sizing/sizes.toml"
```

| Key | Meaning |
|---|---|
| `kind` | `mim` (cap_mim_m3_1 units, `unit = { w, l }` in µm) or `res` (res_xhigh_po units, `unit = { width, length }`) |
| `ratio`, `names` | the devices (for a trimmed array, the sides), each a whole multiple of the first; names default to a, b, c |
| `nominal` or `nominal_units` | the first device's value at nominal in F or Ω, or the units that give it; an array without `[trim]` takes `nominal_units` |
| `budget` | the most units the ratio may take (512 unless given) |
| `trim.spread` | `cap` or `res` for the element alone, `rc` for the R·C product with the partner element named by `resistor` (or `capacitor`) and its nominal value |
| `trim.corners` | the limits file whose corners the trim covers, each at its own process, R and C setting and temperature |
| `trim.overhead` | the block's own lengthening of the time constant: `[least, greatest]` at every corner and code, or a table per corner against the level as `terac size` writes it in `sizing/overhead.toml` |
| `trim.tolerance`, `trim.margin` | the window of every code and the least distance that the worst error must keep from it |
| `trim.switch`, `trim.sizes` | the switch of the sizes file that sizes the trim gates |
| `trim.common_mode` | for a resistor array, the voltage at which its gates work |

`terac array arrays/NAME.toml --out DIR` compiles one description, and `terac build` compiles every one in `arrays/` after the library cells. The compiler works in four steps:

1. It converts the ratio into whole unit counts (1 : 8 : 1.25 gives 4, 32 and 5 units) and refuses a ratio that the budget cannot meet.
2. It simulates one strip and one MiM unit at every corner in both views of the resistor body (as ngspice computes it, and with the model card's temperature coefficient), from the includes that `terac includes` (`make includes`) generates from the kit's model file into `benches/body_ngspice.inc` and `benches/body_card.inc`. Every corner, view and netlist (schematic, and extracted with the excess that the compiler predicts from the drawn wiring, see Extracted excess below) is a point to cover, times the overhead at each level. It then picks the levels: two binary-weighted segments (levels base, base + b0, base + b1, base + b0 + b1, at most about 2.41 times at ±12 %) where they cover the points with the margin, else three segments switched in by a thermometer decoding of the code (at most about 2.62 times). The worst error counts every point at the code that the search picks and every join between neighbouring codes, so the whole range between the corners is covered. It rounds the levels to even unit counts that fill a grid of aspect 1.5 or less and keeps the counts with the least worst error. A description that neither form covers is refused with the spread asked, the spread each form reaches and the margin reached.
3. It places the units of every side's base and segments in common centroid: on a grid inside a dummy ring for a MiM array, in one row between end dummies for a strip array.
4. It draws a row of trim gates (`tgate_trim`, an nfet_01v8_lvt beside a pfet_01v8_lvt) above the array, wires them through a channel of met3 tracks and met4 verticals, and writes the netlist, GDS, LEF and the coverage table `NAME.coverage.tsv` beside the netlist.

A MiM array's gates sit on the top-plate side, which is the virtual ground in int1: each segment's top plate reaches its side's `SIDE_top` port through one gate while the code takes the segment in, and the `hold` port through a second gate while it does not, so no plate floats. The bottom plates of a side are joined to `SIDE_bot`. A resistor array's sides are strings of the base and the segments from `SIDE_p` to `SIDE_n`, with a gate across every segment that shorts it while the code leaves it out. The controls are `segK` and `segK_b`, asserted when segment K is part of the level; the block that uses the array decodes the 2-bit code into them (code 1 takes segment 1, code 2 segments 1 and 2, code 3 all three in thermometer form; bit 0 and bit 1 in binary form). `sub` is the guard rings and `vnw` the gates' n-wells.

The coverage table gives, for every corner, view and netlist, the overhead that the row takes (`least` or `greatest` for a range, `table` for the overhead file), the element factor, the predicted time constant over nominal at each code (overhead and excess included), the code that the search picks and its error. The int1 benches read it, never a copy of its numbers. The first lines of the table of c1_trim, as `terac build` writes it:

```
# form thermometer; tolerance 0.12; margin 0.0057 against 0.0050 asked; levels 0.6917 0.8646 1.0721 1.3488; units base 40 segments 10 12 16
corner	view	netlist	overhead	factor	code0	code1	code2	code3	code	error
tt	ngspice	schematic	table	0.99938	0.72537	0.89913	1.10866	1.38822	1	-0.10087
tt	ngspice	extracted	table	0.99938	0.73269	0.90821	1.11985	1.40224	1	-0.09179
```

### Extracted excess

The extracted rows carry what `signoff extract` adds over the schematic, predicted from the drawn cell:

- A MiM array's top-plate met4 over its own bottom-plate met3, area and edges, times the met4-to-met3 coefficients of the kit's Magic tech file, taken for each side over that side's own units switched in at each code. The figure is the extra capacitance between a side's top and bottom plates; the capacitance from one side's top plate to the other side's bottom plate is not part of it.
- A resistor array's wiring at each code, solved as a network of each side's strings, heads, met2 jumpers, taps, channel tracks and closed trim gates. Met2, met3, met4 and every via are charged with the sheet and contact resistance of the Magic tech file over their drawn length and cut count. The heads are charged as Magic's extraction of the library's strip pairs gives them for each width (`tech::magic::strip_heads`: 10.57 Ω for a labelled head and 12.94 Ω for two heads joined by a jumper of no length at 1.41 µm), because Magic charges a joint less than two labelled heads and no sum of the tech file's figures gives both. A closed gate adds its diffusion contacts (185 Ω per n and 585 Ω per p cut, over the cuts of each column) in series with its nfet and its pfet, each at its simulated on-resistance.
- For an `rc` spread, the partner resistor's own wiring: a pair of strings of its units in common centroid, as rin_pair is built, with both ends labelled.

The test `strip_heads_agree_with_a_fresh_extraction` extracts the library's strip pairs again and holds the head figures within 2 %, and the tests of `tests/array_excess.rs` and `tests/array_compiler.rs` hold the predicted excess of res_trim_small, res_trim_medium, cap_trim_medium, a MiM array of ratio 1 : 3 and c1_trim with rin_pair to the extraction within 20 % of the excess at every code.

| Cell | Kind | Spread, corners | Sides × units at code 3 | Form | Levels | Excess at tt, code 0 and 3: predicted, extracted |
|---|---|---|---|---|---|---|
| c1_trim | MiM 13 × 13 µm, 20 pF nominal | R·C with RIN, int1 (7 corners) | 2 × 78 | thermometer | 0.692, 0.865, 1.072, 1.349 | +1.010 % and +1.010 %; +0.941 % and +0.960 % (with rin_pair) |
| cap_trim_small | MiM 6 × 6 µm, 0.8 pF | MiM, library (3 corners) | 2 × 12 | binary | 0.567, 0.756, 0.946, 1.135 | +1.562 % and +1.563 %; +1.562 % and +1.581 % (side a) |
| cap_trim_medium | MiM 10 × 10 µm, 8 pF | MiM, library | 2 × 44 | binary | 0.876, 0.979, 1.030, 1.133 | +0.914 % and +0.914 %; +0.887 % and +0.900 % |
| cap_trim_large | MiM 10 × 10 µm, 24 pF | MiM, library | 2 × 128 | binary | 0.893, 0.962, 1.030, 1.099 | +0.914 % and +0.914 %; +0.973 % and +0.963 % (side a) |
| res_trim_small | strips 1.41 × 0.815 µm, 16 kΩ | res_xhigh_po, library | 2 × 14 | binary | 0.626, 0.783, 0.939, 1.096 | +1.484 % and +1.311 %; +1.654 % and +1.330 % |
| res_trim_medium | strips 1.41 × 0.815 µm, 60 kΩ | res_xhigh_po, library | 2 × 54 | binary | 0.877, 0.960, 1.044, 1.127 | +1.190 % and +1.256 %; +1.231 % and +1.266 % |
| res_trim_large | strips 1.41 × 0.815 µm, 200 kΩ | res_xhigh_po, library | 2 × 180 | binary | 0.902, 0.977, 1.052, 1.127 | +1.142 % and +1.247 %; +1.161 % and +1.259 % (side a) |
| rin_pair | strips 1.41 × 3.35 µm, no trim | | 2 × 4 | | | +0.312 % as c1_trim's partner; +0.310 % (side a) |

The excess is the extracted netlist over the schematic, less one, at tt as ngspice computes the body. The extracted figures of c1_trim, cap_trim_medium, res_trim_small and res_trim_medium come from the tests `the_extracted_c1_trim_and_rin_pair_agree_with_the_coverage_tables_extracted_column`, `the_predicted_excess_of_cap_trim_medium_agrees_with_its_extraction` and `the_predicted_wiring_of_res_trim_small_and_medium_agrees_with_their_extraction` on the tree of commit a64b5ce (the mean of both sides). Those of cap_trim_small, cap_trim_large, res_trim_large and rin_pair come from the same kind of deck run by hand on `signoff extract`'s netlists of the same tree, side a only (Library figures, section Extracted excess).

The arrays bench of the library sign-off measures every compiled array side against side at code 0, and its post script `benches/compiled_arrays.sh` runs `benches/compiled_arrays.sp` for codes 1 to 3 on the same models and extracted cells, so that the bench's one operating point and one AC run do not also carry every code of every compiled array. Both decks hold the arrays at their common modes in int1 (1.1 V on a MiM array's top plates and hold port, 0.9 V on its bottom plates and on a resistor array's strings), where the gates conduct.

`terac array` refuses, and writes no view for, a missing or garbled description, an unknown key, a trim of other than 2 bits, an `rc` spread without its partner element, a margin outside 0 to the tolerance, a unit of the other kind, a switch that the sizes file lacks, an untrimmed array without `nominal_units`, a ratio past the budget and a spread that neither form covers. A resistor array's gates add their on-resistance to every segment that a code leaves out, and the compiler counts it at every corner from the gate's simulated on-resistance.

## Guard rings and dummies

Extraction and LVS see neither a missing guard ring nor a missing dummy. With the substrate tied elsewhere, both leave the extracted netlist as it was, yet the first opens the array to substrate noise and latch-up paths and the second gives the edge units another etch and a systematic ratio error. `terac check` reads the GDS of a cell (as `terac build` writes it, one flat cell) and checks what the layout holds, not what the description asks for:

```
terac check build/gds/c1_trim.gds build/gds/rin_pair.gds
make check
```

`make check` runs it on every file in `build/gds/`, and `.ci/run` runs `make check` after `make build`. Each array and MOS row must lie inside a closed guard ring of its own and carry its dummies:

| Array | Found in the layout as | Dummies |
|---|---|---|
| Strip array | res_xhigh_po bodies (poly.res) side by side | the first and last strip of the row, with both heads tied to the ring's net |
| MiM array | capm units on a grid | every place of the grid's outer rows and columns, holding a unit whose capm and met3 plates are both tied to the ring's net |
| MOS row | a diffusion crossed by poly fingers | the first and last finger of the row, with the gate tied to the ring's net |

A guard ring is the area where tap, li1 and met1 overlap. The check cuts the layout at every edge of that area and follows the space around each device; space that reaches the layout's edge, along an edge or through a single corner point, lies in no ring, so a gap of one 5 nm grid step in any of the three layers opens the ring. The ring that closes around a device must be contacted into one net, and it must not also enclose another closed ring, since an array that shares a ring with other rings has none of its own. Nets are traced through tap, poly (cut at every resistor body), li1, met1 to met4 and capm, joined by licon, mcon, via, via2 and via3, where a via3 over capm joins met4 to the top plate. Diffusion carries no net in the trace, so no source or drain joins another.

On a pass the check prints one line per cell with the arrays, rings and devices it found. On a miss it prints one line per miss with the cell, the array with its size and place, `guard ring missing` or `dummy row missing`, where, and why, and exits 1:

```
terac check: c1_trim: MiM array of 15 x 14 units at (7.700, 16.825) um: guard ring missing at (7.700, 16.825) um: no closed ring of tap, li1 and met1 encloses it
terac check: c1_trim: FAIL (1 miss)
```

A file that cannot be checked exits 2 with the reason: a missing file, a file that is not GDS, a GDS that is not one flat cell on the layers the generators draw, and a GDS with no resistor body, MiM unit or MOS device. The check does not tell a p-tap ring from an n-tap ring, so a p device in a p-tap ring passes it (DRC and LVS see that fault), and an array whose own ring is missing while one outer ring encloses it alone passes, because that outer ring is then its own.

The library sign-off plants two faults that only this check sees, each a patch in `tests/faults/` that signoff applies to a copy of the project before `make build`:

| Fault | What the patch changes | What the check says |
|---|---|---|
| `guard_ring_missing` | c1_trim's MiM array keeps its ring's li1, met1 and mcons but only one tap with one contact in the bottom side | `guard ring missing` on c1_trim |
| `dummy_row_missing` | rin_pair is drawn and netlisted without its left end dummy strip | `dummy row missing` on rin_pair |

DRC and LVS of both patched cells pass (`signoff run --only drc,lvs` on a copy of the project with each patch applied; Library figures, section Guard rings and dummies).

## The first integrator

`terac build` also writes int1, the first chopped integrator, at transistor level (`build/spice/int1.spice`, committed as `views/int1.spice`), with three copies that cut one loop each for the loop check (`int1_loop_diff`, `int1_loop_cm`, `int1_loop_reg`). Its user guide is doc/int1.md. `signoff run signoff/int1.toml` runs the trim, gain and supply benches on the schematic at the seven corners, and ends in SIGNOFF OPEN until the layout and the noise and chop benches exist. `terac loop` measures the phase margin of the differential, common-mode and CM regulator loops at every corner and view, at the code that the trim search picks there. Test `int1_power_up` powers int1 up without node values (`benches/int1_power_up.sp`, every source ramped from 0 V over 10 µs) at 1.62 V and −40 °C, with the library's extracted load pair at ss_cold, tt and ff and in the schematic at ss_cold, nominal and in ten mismatch samples, and holds the closed-loop DC gain within 5 % of RFB/RIN and the common-mode feedback's sensing device at 0.2 V of drain-source voltage or more. Run `benches/int1_nodeset.sh` after any change to int1, because every int1 bench but the power-up deck starts its operating point from the node values it writes, and `benches/int1_op.sh` for the operating-point table of the user guide.

## Sizing

`terac size` (or `make size`) sizes the two-stage Miller OTA of int1 and its chopper and trim switches, checks the budgets of the integrator at every corner of `signoff/int1.limits.toml`, and writes three kinds of file:

| File | Contents |
|---|---|
| `doc/sizing.md` | the sizing report: budgets with their verdicts, devices, headroom, noise at every corner, current, loop and time constant, switches, and the second simulations |
| `sizing/sizes.toml` | the device sizes that the OTA and switch generators read |
| `sizing/ota.spice`, `sizing/switches.spice` | the sized OTA and the transmission gates as subcircuits, for the benches |
| `sizing/overhead.toml` | the time-constant overhead of int1 at every corner against the level of C1, which the array compiler reads |

All five are generated and say so. The test `sizing_report_is_current` fails when a committed copy differs from what `terac size` writes. Commit a new copy only when a change of the tables, the corners or the design values explains every change in it, because a fault in the sizing code would otherwise become the new expected output.

The sizing reads device tables from `sizing/gmid/`, which `make gmid` writes with the ngspice decks beside them (gmid.sp, ron.sp, mismatch.sp and spread.sp, one run folder each under `build/gmid/`, one thread per run). They hold gm/ID, ID/W, gm·ro, fT, the gate capacitance, the saturation voltage and the input noise at 10 kHz of nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt at every corner of the specification, the conductance of the low-threshold switch devices, their mismatch from 200 Monte Carlo runs, and the kit's resistor and capacitor spread. The run that wrote the committed tables took 4 min 10 s as `make -j6 gmid` on an eight-core machine that was busy with other work; it wrote every table byte for byte as before but for the new header keys of `rc_spread.tsv`. Run it when the kit changes, then run `terac size` and commit both.

`terac size` refuses a faulty table before it sizes anything. It names the table and the line of the first fault it finds and writes nothing.

| Table | Refused when |
|---|---|
| every table | it does not end in a newline (its last line may be cut short), gives a header key twice, lacks a column, or has a cell that is not a number, a short row or an empty sweep |
| gm/ID (`nfet_01v8_tt.tsv` and the others) | its device, corner, process, supply or temperature is not that of its file name and corner, its fingers are not 5 µm wide, a gate voltage does not rise, or a current density, noise or gate capacitance is not positive |
| switch conduction (`ron_tt.tsv` and the others) | its corner, process, supply or temperature is not that of its corner, its fingers are not 5 µm wide, its lengths `ln` and `lp` differ from those of the table at tt, a channel voltage does not rise, a conductance is negative, or it has a single point |
| conductance mismatch (`ron_mismatch.tsv`) | it was not swept at tt with the kit's mismatch section (`tt_mm`) at the supply and temperature of tt, its fingers or lengths differ from those of the switch table at tt, it has fewer than two samples, or a mean or sigma is not positive |
| R and C spread (`rc_spread.tsv`) | a relative value is not positive, or its low, typical or high row is missing |

`terac size` runs its second simulations itself, each ngspice run on its own thread, and prints them in the report:

| Bench | What it compares |
|---|---|
| `benches/ota_sizing.sp` | operating point and 10 kHz input noise of the sized OTA at tt, with ideal bias, common-mode feedback and a DC servo, against the sizing's gm, currents and noise (within 10 %) |
| `benches/switch_ron.sp` | on-resistance of one gate of each switch over its common mode and swing at ss_cold, sf_hot and tt, against the sizing |
| a Monte Carlo deck written by the sizing | the on-resistance sigma of CHIN and CHFB from 100 mismatch samples at tt, against the sizing |
| `benches/noise_floor.sp` | the resistor floor of RIN, RFB, RCMout and RCMin with an ideal OTA at tt, against 8kT·RIN times the noise gain |

The kit's res_xhigh_po body makes no thermal noise in ngspice, because the kit writes it as a voltage-dependent resistor, and ngspice drops the temperature coefficient of its model card for the same reason. `make includes` (`terac includes`) generates one include per view from the kit's model files: `benches/body_ngspice.inc` restores the body's noise and `benches/body_card.inc` applies the card's tc1 and tc2 to the body as well. Each redefines the kit's five width subcircuits: the kit's device is kept whole, and in series with it stand a resistor of the nominal body, which carries its thermal noise (and in the card view the card's temperature coefficient), and a current-controlled source of minus the nominal body. ngspice keeps the first definition of a subcircuit, so a deck includes one view ahead of the kit's models. The project's ngspice runner allows each kit subcircuit to be hidden once and fails on a second redefinition, so a deck that loads both views fails. The test `noise_floor` holds the floor at 36.1 nV/√Hz ±5 % at tt and fails a bench that reads below 30 nV/√Hz, and `body_includes` holds each view against the card's expression and against 4kT/R.

## Dependencies

The crate uses gds21 and lef21 3.0.0-pre.2 (the versions that crates.io serves), serde and toml for the descriptions, clap for the command line and thiserror for errors. lef21 3.0.0-pre.2 ends the `MACRO` line with a semicolon, which LEF does not allow and which lef21's own reader refuses, so the LEF writer removes that semicolon.

## Layout of the repository

| Folder | Contents |
|---|---|
| `src/tech/` | SKY130 layers, the 5 nm grid, the res_xhigh_po widths, the MOS flavours with the kit's model bins (`mos_bins.tsv`, written by `mos_bins.sh`), the design rules the generators respect, the corners of a limits file, the body includes, and Magic's met4-to-met3 coupling, sheet and contact resistance and charges at the strips' heads |
| `src/array/` | the array compiler: the description reader, the spread runs, trim sizing, unit counts, the cell with its gates and channel, the extracted excess and the coverage table |
| `src/check/` | the guard-ring and dummy-row check on GDS: the net trace (`nets`), the rings and the space they enclose (`rings`), the devices and arrays (`arrays`) and the verdict (`mod.rs`) |
| `src/sim.rs` | the ngspice runner and the sign-off's model includes for a corner |
| `src/linear.rs` | dense linear systems, solved for the sizing's loop model and the compiler's wiring network |
| `src/layout/` | shapes, cells, and the GDS and LEF writers |
| `src/netlist/` | the SPICE netlister |
| `src/primitives/` | the resistor strip array, the MiM unit array, the MOS finger rows with the transistor, matched pair and cross-coupled quad (`mos.rs`), the chopper quad, the transmission gate (`tgate.rs`), the placement module and the guard ring |
| `src/sizing/` | in layers, each module using only those before it: the design values and corners (`design`), the device table reader (`table`), the loop model (`circuit`), the switch sizing, the noise budget, the OTA sizing, the whole-block budgets (`budget`), the second simulations (`bench`) and the report |
| `sizing/` | the sizes, sized netlists and time-constant overhead that `terac size` writes, and in `sizing/gmid/` the device table decks and their tables |
| `arrays/` | the library description and the compiled array descriptions |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configurations, the locked limits copies and the pending list |
| `doc/` | the design review table, the library figures, the sizing report and the int1 description |
| `tests/` | Rust tests, `tests/faults/` (the planted faults that the sign-off applies), `tests/cases/` (inputs the project writes, `tests/cases/sizing/` the table reader's samples) |
