# TERAC

TERAC (Trimmed Element Resistor and Capacitor array compiler) tiles SKY130 primitives into matched, trimmable resistor and capacitor arrays. It is a Rust library and command-line tool. For every cell it writes a SPICE netlist, a GDS layout and a LEF abstract from one device list, so a unit that is drawn is also netlisted. The arrays serve int1, the first chopped active-RC integrator of a fully differential third-order CIFF loop filter for a Class-D audio driver.

## Commands

Two commands set up and check a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds every layout, netlist and LEF from source (`terac build`) and runs `signoff run` on every sign-off configuration |
| `make test` | runs the Rust tests, including the ngspice tests of the device values, the arrays bench, the chopper phases, the resistor noise floor and the sizing, the common-centroid test of every array in the library and the comparison of every MOS cell's layout with its netlist |

`make build` writes only the views, into `build/gds/`, `build/spice/` and `build/lef/`. `make sweep` builds the limit cases of the strip array generator (`tests/cases/strip_limits.toml`) and of the MOS generators (`tests/cases/mos_limits.toml`) into `build/sweep/` and runs the kit's DRC, LVS, extraction and the LEF check on them (`signoff run --only drc,lvs,pex,lef`, which ends in SIGNOFF PARTIAL because it is a study, not a sign-off). It took 3 min 31 s on two cores in the run that `doc/library.md` reports, and it is not part of `.ci/run`, so run it whenever a generator changes. `.ci/run` installs what the machine lacks, runs `make build`, `make test` and `signoff run signoff/library.toml`, and prints the open items of `signoff/pending`.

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
- Every unit, dummies included, is a capm over its own met3 plate, 0.6 µm larger on each side, with a via3 array up to a met4 plate over the capm and a column of via2 cuts down to a met2 bar in one margin. A dummy also ties its met4 plate to its met3 plate with a row of via3 cuts.
- Between columns runs a channel of four tracks: two met4 tracks for top plates and two met2 tracks for bottom plates. A unit of device a takes its top plate out to the right and its bottom plate out to the left; a unit of device b is the mirror image. In a checkerboard, b's units and wiring are then the mirror image of a's about the vertical centre line. The generator refuses a placement that would put two devices on one track.
- Top-plate tracks run up to one met3 trunk per device above the array, and bottom-plate tracks down to one met1 trunk per device below it. Each trunk has its pin at the left end for a and at the right end for b.
- The dummies are joined by met2 along the top row and met4 along the bottom row and both side columns, and each dummy of the side columns is tied to the p-tap guard ring with met2 and a via.

The sign-off extracts wiring resistance as well as capacitance (`parasitics = "rc"`), so the `ratio` row sees the wiring of each device. `doc/library.md` gives the figures of the last sign-off run.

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
| chin, chfb, chvg, cha, chb | chopper quads of int1 | nfet_01v8_lvt, pfet_01v8_lvt | 5 × 0.15, 5 × 0.35 | as the switch table of `doc/sizing.md` | |

The netlist gives each device once, with `mult` and `m` equal to its finger count, and the dummies as devices of their own. LVS merges the fingers of each device to that size. The layout of a MOS cell is as follows:

- Every device is a row of fingers on one diffusion. Neighbouring fingers share their source or drain, and every source and drain column carries a column of licons, an li1 strap, mcons and a met1 stripe down to a met2 bus of its net below the row.
- Gates of one net that stand side by side are joined by a poly bar above the diffusion, contacted to li1 and met1, and taken up to a met2 gate bus. The gate contacts keep 0.28 µm from the diffusion.
- A dummy finger stands at each end of every row. Its gate is contacted below the diffusion onto an li1 rail that runs into the guard ring, so it is held off at the body, and its outer column is shorted to the column beside it. Where two fingers of a pair without a common source would share a column of two nets, an isolating dummy stands between them.
- A transistor or a pair has its ports on its met2 buses. A quad's rows are joined by met3 trunks over the middle of the array, which carry the ports, and a tap stripe runs between every two rows into the ring, so that no diffusion lies far from a tap.
- Each row set sits in its own guard ring: a p-tap ring for n devices, an n-tap ring in an n-well for p devices.
- In a chopper quad each gate is an nfet row in a p-tap ring beside a pfet row in an n-tap ring. Gate ax is drawn in the upper left, and ay, by and bx are its mirror images about the two centre lines, so all four paths see the same wiring. The a and b trunks meet on the vertical centre line with their pins there, x and y run down the sides with their pins on the horizontal centre line, and the four phase lines cross the middle on met4. The four n-wells meet in the middle.



## Sizing

`terac size` (or `make size`) sizes the two-stage Miller OTA of int1 and its chopper and trim switches, checks the budgets of the integrator at every corner of `signoff/int1.limits.toml`, and writes three kinds of file:

| File | Contents |
|---|---|
| `doc/sizing.md` | the sizing report: budgets with their verdicts, devices, headroom, noise at every corner, current, loop and time constant, switches, and the second simulations |
| `sizing/sizes.toml` | the device sizes that the OTA and switch generators read |
| `sizing/ota.spice`, `sizing/switches.spice` | the sized OTA and the transmission gates as subcircuits, for the benches |

All four are generated and say so. The test `sizing_report_is_current` fails when a committed copy differs from what `terac size` writes. Commit a new copy only when a change of the tables, the corners or the design values explains every change in it, because a fault in the sizing code would otherwise become the new expected output.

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

The kit's res_xhigh_po body makes no thermal noise in ngspice, because the kit writes it as a voltage-dependent resistor. `benches/body_noise.inc` restores it: it redefines the five width subcircuits of the kit so that each adds, across its terminals, a resistor that carries the body's thermal noise and a noiseless source that cancels its conductance. ngspice keeps the first definition of a subcircuit, so a deck must include this file before the kit's `.lib` line, or it has no effect. The test `noise_floor` holds the floor at 36.1 nV/√Hz ±5 % at tt and fails a bench that reads below 30 nV/√Hz.

## Dependencies

The crate uses gds21 and lef21 3.0.0-pre.2 (the versions that crates.io serves), serde and toml for the descriptions, clap for the command line and thiserror for errors. lef21 3.0.0-pre.2 ends the `MACRO` line with a semicolon, which LEF does not allow and which lef21's own reader refuses, so the LEF writer removes that semicolon.

## Layout of the repository

| Folder | Contents |
|---|---|
| `src/tech/` | SKY130 layers, the 5 nm grid, the res_xhigh_po widths, the MOS flavours with the kit's model bins (`mos_bins.tsv`, written by `mos_bins.sh`) and the design rules the generators respect |
| `src/layout/` | shapes, cells, and the GDS and LEF writers |
| `src/netlist/` | the SPICE netlister |
| `src/primitives/` | the resistor strip array, the MiM unit array, the MOS finger rows with the transistor, matched pair and cross-coupled quad (`mos.rs`), the chopper quad, the placement module and the guard ring |
| `src/sizing/` | in layers, each module using only those before it: the design values and corners (`design`), the device table reader (`table`), the loop model (`circuit`), the switch sizing, the noise budget, the OTA sizing, the whole-block budgets (`budget`), the second simulations (`bench`) and the report |
| `sizing/` | the sizes and sized netlists that `terac size` writes, and in `sizing/gmid/` the device table decks and their tables |
| `arrays/` | cell descriptions |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configurations, the locked limits copies and the pending list |
| `doc/` | the design review table, the library figures, the sizing report and the int1 description |
| `tests/` | Rust tests, `tests/cases/` (inputs the project writes, `tests/cases/sizing/` the table reader's samples) |
