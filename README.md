# TERAC

TERAC (Trimmed Element Resistor and Capacitor array compiler) tiles SKY130 primitives into matched, trimmable resistor and capacitor arrays. It is a Rust library and command-line tool. For every cell it writes a SPICE netlist, a GDS layout and a LEF abstract from one device list, so a unit that is drawn is also netlisted. The arrays serve int1, the first chopped active-RC integrator of a fully differential third-order CIFF loop filter for a Class-D audio driver.

## Commands

Two commands set up and check a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds every layout, netlist and LEF from source (`terac build`) and runs `signoff run` on every sign-off configuration |
| `make test` | runs the Rust tests, including the ngspice tests of the device values and of the arrays bench |

`make build` writes only the views, into `build/gds/`, `build/spice/` and `build/lef/`. `make sweep` builds the limit cases of the strip array generator in `tests/cases/strip_limits.toml` into `build/sweep/` and runs the kit's DRC, LVS, extraction and the LEF check on them (`signoff run --only drc,lvs,pex,lef`, which ends in SIGNOFF PARTIAL because it is a study, not a sign-off). It took 3 min 48 s on two cores in the run that `doc/library.md` reports, and it is not part of `.ci/run`, so run it whenever the strip generator changes. `.ci/run` installs what the machine lacks, runs `make build`, `make test` and `signoff run signoff/library.toml`, and prints the open items of `signoff/pending`.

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
pattern = "ABABABAB"
devices = [
  { name = "a", key = "A", units = 4 },
  { name = "b", key = "B", units = 4 },
]
```

`terac build` refuses a width that is not one of the kit's widths, a device with no units, a length off the 5 nm grid or below the least body length of 0.51 µm, a pattern key that names no device and a pattern whose unit counts disagree with the devices. It builds every cell in memory first and writes no view when any cell fails. `terac build --cells FILE --out DIR` builds another description into another folder.

The least body length is set by Magic's DRC deck. Magic counts 0.08 µm of poly at each end of the body as part of the head and then applies P+poly.1a, which asks for at least 0.35 µm of body. A 0.5 µm body therefore fails at every width, while 0.51 µm passes in both Magic and KLayout. The kit's own Magic generator defaults to 0.5 µm, so that default is no guide.

| Cell | Width (µm) | Devices (units) | Unit |
|---|---|---|---|
| res_ab_5k | 1.41 | a (4), b (4), interdigitated ABAB | 1.25 kΩ |
| res_int1_strings | 1.41 | rin (4), rcm (5), rfb (32) | 5 kΩ |
| res_pair_0p35, _0p69, _2p85, _5p73 | 0.35 to 5.73 | a (2), b (2), common centroid ABBA | 2 µm long |
| res_rcmin | 0.35 | a (10), b (10), common centroid ABBA | 50 kΩ, in an n-well ring as well |
| res_least_0p35, res_least_5p73 | 0.35, 5.73 | a (2), b (2), common centroid ABBA | 0.51 µm long (the least), res_least_5p73 in an n-well ring as well |

Each device is a series string of equal units. Its ends are the ports `NAME_p` and `NAME_n`, and the port `sub` is the guard ring, the substrate and the two end dummies. With `nwell_ring = true` an n-tap ring in an n-well surrounds the p-tap ring, and its port `vnw` goes to the supply. The layout of a strip array is as follows:

- The units stand side by side at one pitch, with one dummy strip at each end. Both heads of a dummy are tied to the guard ring, and the dummies are netlisted as shorted devices.
- Every unit head carries the same stack of li1, an mcon array and a met1 pad, so every end of a unit adds the same wiring. Ports are labelled on the met1 pad of their head.
- Units of one device are joined by met2 tracks outside the heads, packed per side. The tracks widen with the strip, so a long jumper adds little more resistance than a short one.
- A closed p-tap ring of tap, li1 and met1 surrounds the array. The outer n-tap ring, where there is one, is drawn the same way in its own ring of n-well.

The sign-off extracts wiring resistance as well as capacitance (`parasitics = "rc"`), so the `ratio` row sees the wiring of each device. `doc/library.md` gives the figures of the last sign-off run.

## Dependencies

The crate uses gds21 and lef21 3.0.0-pre.2 (the versions that crates.io serves), serde and toml for the descriptions, clap for the command line and thiserror for errors. lef21 3.0.0-pre.2 ends the `MACRO` line with a semicolon, which LEF does not allow and which lef21's own reader refuses, so the LEF writer removes that semicolon.

## Layout of the repository

| Folder | Contents |
|---|---|
| `src/tech/` | SKY130 layers, the 5 nm grid, the res_xhigh_po widths and the design rules the generators respect |
| `src/layout/` | shapes, cells, and the GDS and LEF writers |
| `src/netlist/` | the SPICE netlister |
| `src/primitives/` | the resistor strip array and the guard ring |
| `arrays/` | cell descriptions |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configurations, the locked limits copies and the pending list |
| `doc/` | the design review table, the library figures and the int1 description |
| `tests/` | Rust tests, `tests/cases/` (inputs the project writes) |
