//! Resistor noise floor of int1

mod common;

use std::path::{Path, PathBuf};

use terac::primitives::Built;
use terac::tech::{ResWidth, res_xhigh_po_typical_ohm};

const BOLTZMANN: f64 = 1.380649e-23;

/// Least floor that still holds the body noise of the resistors, nV/sqrt(Hz)
const FLOOR_LEAST: f64 = 30.0;

/// Where the wrapper deck puts benches/body_ngspice.inc
#[derive(Clone, Copy, Debug, PartialEq)]
enum BodyNoise {
    Without,
    BeforeModels,
    AfterModels,
}

#[derive(Clone, Copy, Debug)]
enum Corner {
    Typical,
    SlowHot,
}

fn body_noise_include() -> PathBuf {
    let path = common::root().join("benches/body_ngspice.inc");
    assert!(path.is_file(), "{} is missing", path.display());
    path
}

/// Model lines of a corner, with its temperature and supply
fn models(corner: Corner) -> String {
    let lib = common::kit_models();
    match corner {
        Corner::Typical => format!(".lib {} tt\n.temp 27\n.param vdd=1.8\n", lib.display()),
        Corner::SlowHot => {
            // Take ss FETs and then the kit's high resistor and capacitor values, which
            // replace the nominal ones because ngspice keeps the last .param of a name
            let continuous = lib.parent().unwrap().join("continuous");
            format!(
                ".lib {} ss\n.include {}\n.include {}\n.temp 85\n.param vdd=1.62\n",
                lib.display(),
                continuous.join("parameters_res_high.spice").display(),
                continuous.join("parameters_cap_high.spice").display()
            )
        }
    }
}

/// A deck of a corner's models, the body noise where asked, the given cells and a body
fn deck(dir: &Path, corner: Corner, body_noise: BodyNoise, cells: &[Built], body: &str) -> String {
    let include = format!(".include {}\n", body_noise_include().display());
    let mut text = String::from("* TERAC noise test deck\n");
    if body_noise == BodyNoise::BeforeModels {
        text += &include;
    }
    text += &models(corner);
    if body_noise == BodyNoise::AfterModels {
        text += &include;
    }
    for c in cells {
        let path = dir.join(format!("{}.spice", c.netlist.name));
        std::fs::write(&path, c.netlist.to_spice()).unwrap();
        text += &format!(".include {}\n", path.display());
    }
    text + body
}

/// The noise floor bench without its title line
fn floor_bench() -> String {
    let text = std::fs::read_to_string(common::root().join("benches/noise_floor.sp"))
        .expect("benches/noise_floor.sp");
    text.lines().skip(1).map(|l| format!("{l}\n")).collect()
}

/// res_int1_strings and res_rcmin, in that order
fn floor_cells() -> Vec<Built> {
    let mut library = common::library();
    let mut take = |name: &str| {
        let at = library
            .iter()
            .position(|c| c.netlist.name == name)
            .unwrap_or_else(|| panic!("no cell {name}"));
        library.swap_remove(at)
    };
    vec![take("res_int1_strings"), take("res_rcmin")]
}

/// The one figure of a name in a log; a missing or repeated one fails
fn figure(log: &str, name: &str) -> f64 {
    let values = common::figures(log, name);
    assert_eq!(values.len(), 1, "{name} printed once, got {values:?}");
    values[0]
}

/// Whether a floor still holds the body noise of the resistors
fn holds_body_noise(vn: f64) -> bool {
    vn >= FLOOR_LEAST
}

/// Run the floor bench and return the floor in nV/sqrt(Hz)
fn floor(name: &str, corner: Corner, body_noise: BodyNoise, cells: &[Built]) -> f64 {
    let dir = common::scratch(name);
    let log = common::ngspice(&dir, &deck(&dir, corner, body_noise, cells, &floor_bench()));
    let vg = figure(&log, "vg_cm");
    let vn = figure(&log, "vn_10k");
    println!(
        "{name}: {corner:?}, body noise {body_noise:?}: vg_cm {vg:.4} V, vn_10k {vn:.2} nV/sqrt(Hz)"
    );
    assert!(
        (vg - 1.1).abs() < 0.01,
        "virtual ground at {vg} V, not 1.1 V"
    );
    vn
}

/// Typical value of one device of a cell, the sum of its units
fn device_ohm(cell: &Built, device: &str) -> f64 {
    let units: Vec<f64> = cell
        .netlist
        .devices
        .iter()
        .filter(|d| d.nodes.iter().any(|n| n.starts_with(&format!("{device}_"))))
        .map(|d| {
            let width = ResWidth::ALL
                .into_iter()
                .find(|w| w.model() == d.model)
                .unwrap_or_else(|| panic!("no width for {}", d.model));
            let length = d
                .params
                .iter()
                .find(|(k, _)| k == "l")
                .and_then(|(_, v)| v.parse::<f64>().ok())
                .unwrap_or_else(|| panic!("no length on {}", d.name));
            res_xhigh_po_typical_ohm(width, length)
        })
        .collect();
    assert!(
        !units.is_empty(),
        "no units of {device} in {}",
        cell.netlist.name
    );
    units.iter().sum()
}

#[test]
fn include_restores_the_body_noise_of_a_strip_and_keeps_its_value() {
    let dir = common::scratch("noise_strip");
    let body = "\
* Four units of 1.41 x 3.35 um in series
X1 four four_1 0 sky130_fd_pr__res_xhigh_po_1p41 l=3.35
X2 four_1 four_2 0 sky130_fd_pr__res_xhigh_po_1p41 l=3.35
X3 four_2 four_3 0 sky130_fd_pr__res_xhigh_po_1p41 l=3.35
X4 four_3 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Ifour 0 four dc 1u ac 1

* One unit of 1.41 x 13.51 um
X5 long 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=13.51
Ilong 0 long dc 1u ac 1

.control
set numdgt=12
op
let four_ohm = v(four) / 1u
let long_ohm = v(long) / 1u
print four_ohm
print long_ohm

* Open-circuit noise density in nV/sqrt(Hz)
noise v(four) Ifour lin 1 10k 10k
let vn = 1e9 * onoise_spectrum
echo \"four_vn = $&vn\"
noise v(long) Ilong lin 1 10k 10k
let vn = 1e9 * onoise_spectrum
echo \"long_vn = $&vn\"
.endc
.end
";
    let mut runs = Vec::new();
    for body_noise in [
        BodyNoise::Without,
        BodyNoise::BeforeModels,
        BodyNoise::AfterModels,
    ] {
        let run = dir.join(format!("{body_noise:?}"));
        std::fs::create_dir_all(&run).unwrap();
        let log = common::ngspice(&run, &deck(&run, Corner::Typical, body_noise, &[], body));
        runs.push((body_noise, log));
    }

    let thermal = |ohm: f64| 1e9 * (4.0 * BOLTZMANN * 300.15 * ohm).sqrt();
    let (_, without) = &runs[0];
    for (body_noise, log) in &runs {
        for strip in ["four", "long"] {
            let ohm = figure(log, &format!("{strip}_ohm"));
            let vn = figure(log, &format!("{strip}_vn"));
            let change = figure(without, &format!("{strip}_ohm")) / ohm - 1.0;
            println!(
                "{strip} strip, body noise {body_noise:?}: {ohm:.3} ohm ({change:+.1e} against none), \
                 {vn:.3} nV/sqrt(Hz), 4kTR {:.3} nV/sqrt(Hz)",
                thermal(ohm)
            );

            // Check the value is untouched and the noise is the strip's or only its heads'
            assert!(
                change.abs() < 1e-6,
                "the include changed the {strip} strip by {change:e}"
            );
            let error = vn / thermal(ohm) - 1.0;
            if *body_noise == BodyNoise::BeforeModels {
                assert!(
                    error.abs() < 1e-3,
                    "{strip} strip {:+.3} % off 4kTR",
                    100.0 * error
                );
            } else {
                assert!(vn < 0.2 * thermal(ohm), "{strip} strip holds body noise");
            }
        }
    }
}

#[test]
fn floor_at_tt_is_the_resistor_floor() {
    let cells = floor_cells();
    let vn = floor(
        "noise_floor_tt",
        Corner::Typical,
        BodyNoise::BeforeModels,
        &cells,
    );

    // Floor by hand from 4kTR at 27 C with the typical values of the cells' devices
    let (strings, rcmin) = (&cells[0], &cells[1]);
    let rin = device_ohm(strings, "rin");
    let rcm = device_ohm(strings, "rcm");
    let rfb = device_ohm(strings, "rfb");
    let between = device_ohm(rcmin, "a") + device_ohm(rcmin, "b");
    let parts = [
        ("RIN", 2.0 * rin),
        ("RCMout", 2.0 * rin * rin / rcm),
        ("RFB", 2.0 * rin * rin / rfb),
        ("RCMin", 4.0 * rin * rin / between),
    ];
    let density = |ohm: f64| 1e9 * (4.0 * BOLTZMANN * 300.15 * ohm).sqrt();
    println!(
        "devices: RIN {rin:.0}, RCMout {rcm:.0}, RFB {rfb:.0}, RCMin {between:.0} ohm between sp and sn"
    );
    for (name, ohm) in parts {
        println!("  {name}: {:.2} nV/sqrt(Hz)", density(ohm));
    }
    let hand = density(parts.iter().map(|(_, ohm)| ohm).sum());
    println!(
        "tt floor: ngspice {vn:.2}, hand {hand:.2} nV/sqrt(Hz), {:+.3} %",
        100.0 * (vn / hand - 1.0)
    );

    assert!(
        (vn / 36.1 - 1.0).abs() < 0.05,
        "floor {vn} nV/sqrt(Hz), not 36.1 +-5 %"
    );
    assert!(
        (vn / hand - 1.0).abs() < 0.01,
        "floor {vn} against {hand} by hand"
    );
    assert!(
        holds_body_noise(vn),
        "floor {vn} below {FLOOR_LEAST} nV/sqrt(Hz)"
    );
}

#[test]
fn floor_check_fails_without_the_body_noise() {
    let vn = floor(
        "noise_floor_tt_without",
        Corner::Typical,
        BodyNoise::Without,
        &floor_cells(),
    );
    println!(
        "floor check on {vn:.2} nV/sqrt(Hz): {}",
        holds_body_noise(vn)
    );
    assert!(
        !holds_body_noise(vn),
        "the floor check passed a bench without body noise"
    );
    assert!(
        vn > 3.0 && vn < 9.0,
        "heads alone should read about 6 nV/sqrt(Hz)"
    );
}

#[test]
fn floor_at_ss_hot_is_near_42() {
    let vn = floor(
        "noise_floor_ss_hot",
        Corner::SlowHot,
        BodyNoise::BeforeModels,
        &floor_cells(),
    );
    println!("ss_hot floor: {vn:.2} nV/sqrt(Hz) against 42.2");
    assert!(
        (vn / 42.2 - 1.0).abs() < 0.05,
        "floor {vn} nV/sqrt(Hz), not 42.2 +-5 %"
    );
    assert!(
        holds_body_noise(vn),
        "floor {vn} below {FLOOR_LEAST} nV/sqrt(Hz)"
    );
}

#[test]
fn a_missing_or_unparsed_floor_fails() {
    for log in [
        "",
        "vn_10k = \n",
        "vn_10k = nan nV\n",
        "vn_10k = 36\nvn_10k = 36\n",
    ] {
        let read = std::panic::catch_unwind(|| figure(log, "vn_10k"));
        println!(
            "{log:?}: {}",
            if read.is_err() { "fails" } else { "passes" }
        );
        assert!(read.is_err(), "{log:?} was read as a floor");
    }
}
