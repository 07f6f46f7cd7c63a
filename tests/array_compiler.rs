//! Array compiler: compiled cells, coverage and second simulations

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use terac::array::spread::{Includes, View};
use terac::array::{self, Compiled};
use terac::sim;
use terac::tech::corner::{self, Corner};

const TOLERANCE: f64 = 0.12;

fn includes() -> &'static Includes {
    static INCLUDES: OnceLock<Includes> = OnceLock::new();
    INCLUDES.get_or_init(|| array::includes().expect("the body includes come from the kit"))
}

fn description(name: &str) -> PathBuf {
    common::root().join("arrays").join(format!("{name}.toml"))
}

/// Compile a description in a run folder of the calling test's own
fn compile(tag: &str, name: &str) -> Compiled {
    let run = common::scratch(&format!("array_{tag}_{name}"));
    array::compile(&description(name), includes(), &run).unwrap_or_else(|e| panic!("{name}: {e}"))
}

fn c1() -> &'static Compiled {
    static C1: OnceLock<Compiled> = OnceLock::new();
    C1.get_or_init(|| compile("shared", "c1_trim"))
}

/// Every description of the arrays folder but the library's
fn compiled_names() -> Vec<String> {
    let folder = common::root().join("arrays");
    array::descriptions(&folder, &folder.join("library.toml"))
        .expect("the arrays folder reads")
        .iter()
        .map(|p| p.file_stem().unwrap().to_string_lossy().to_string())
        .collect()
}

#[test]
fn every_compiled_placement_is_common_centroid_and_a_moved_unit_is_not() {
    let names = compiled_names();
    assert!(names.len() >= 7, "compiled descriptions: {names:?}");
    for name in names {
        let compiled = compile("placement", &name);
        let p = &compiled.placement;
        println!("{name}: {} x {} units", p.cols, p.rows);
        p.check_common_centroid().unwrap_or_else(|e| panic!("{name}: {e}"));

        // Swap the first unit of device 0 with the last unit of another device
        let mut cells: Vec<Option<usize>> = (0..p.rows)
            .flat_map(|r| (0..p.cols).map(move |c| (c, r)))
            .map(|(c, r)| p.at(c, r))
            .collect();
        let first = cells.iter().position(|&d| d == Some(0)).unwrap();
        let last = cells.iter().rposition(|&d| d.is_some_and(|d| d != 0)).unwrap();
        cells.swap(first, last);
        let moved = terac::primitives::placement::Placement::new(p.cols, p.rows, cells).unwrap();
        assert!(moved.check_common_centroid().is_err(), "{name}: a moved unit passed");
    }
}

#[test]
fn ratio_one_eight_and_a_quarter_compiles_to_four_thirty_two_and_five_units() {
    let path = common::root().join("tests/cases/array/ratio_of_one_eight_and_a_quarter.toml");
    let compiled = array::compile(&path, includes(), &common::scratch("array_ratio")).unwrap();
    let counts = compiled.placement.counts();
    println!("units {counts:?}");
    assert_eq!(counts, vec![4, 32, 5]);
}

/// The coverage table's header and rows, each row's fields by column name
struct Table {
    margin: f64,
    form: String,
    levels: Vec<f64>,
    rows: Vec<std::collections::BTreeMap<String, String>>,
}

impl Table {
    fn number(row: &std::collections::BTreeMap<String, String>, column: &str) -> f64 {
        row.get(column)
            .unwrap_or_else(|| panic!("no column {column}"))
            .parse()
            .unwrap_or_else(|_| panic!("column {column} is not a number: {row:?}"))
    }
}

fn read_table(text: &str) -> Table {
    let header = text.lines().nth(1).expect("a header line");
    let field = |key: &str| -> String {
        header
            .split("; ")
            .find_map(|p| p.trim_start_matches("# ").strip_prefix(key))
            .unwrap_or_else(|| panic!("no {key} in {header}"))
            .trim()
            .to_string()
    };
    let margin = field("margin ").split_whitespace().next().unwrap().parse().unwrap();
    let levels = field("levels ").split_whitespace().map(|v| v.parse().unwrap()).collect();
    let columns: Vec<String> = text.lines().nth(2).expect("a column line").split('\t').map(str::to_string).collect();
    let rows = text
        .lines()
        .skip(3)
        .map(|l| {
            let fields: Vec<&str> = l.split('\t').collect();
            assert_eq!(fields.len(), columns.len(), "a row of {} fields: {l}", columns.len());
            columns.iter().cloned().zip(fields.iter().map(|f| f.to_string())).collect()
        })
        .collect();
    Table {
        margin,
        form: field("form "),
        levels,
        rows,
    }
}

#[test]
fn c1_trim_covers_the_union_with_its_printed_margin() {
    let compiled = c1();
    let trim = compiled.trim.as_ref().unwrap();
    let table = read_table(compiled.coverage.as_ref().unwrap());
    println!("{}", compiled.coverage.as_ref().unwrap());
    assert_eq!(table.form, "thermometer");
    assert!((table.margin - trim.margin()).abs() < 1e-4);
    assert!(trim.margin() >= 0.005, "margin {:.4}", trim.margin());

    // Seven corners, both views, both netlists; every picked error within the tolerance less the margin
    assert_eq!(table.rows.len(), 7 * 2 * 2);
    let worst = table
        .rows
        .iter()
        .map(|r| Table::number(r, "error").abs())
        .fold(0.0, f64::max);
    println!("worst picked error {worst:.4}, margin {:.4}", table.margin);
    assert!(worst <= TOLERANCE - table.margin + 1e-4);

    // The levels come out near equal-ratio levels about 0.69, 0.85, 1.06 and 1.32
    for (level, near) in trim.design.levels.iter().zip([0.69, 0.85, 1.06, 1.32]) {
        assert!((level - near).abs() < 0.04, "level {level} against {near}");
    }
}

#[test]
fn every_coverage_row_gives_the_values_of_its_levels_and_the_code_picked() {
    for name in compiled_names() {
        let compiled = compile("coverage", &name);
        let (Some(trim), Some(text)) = (compiled.trim.as_ref(), compiled.coverage.as_ref()) else {
            println!("{name}: untrimmed, no coverage");
            continue;
        };
        let table = read_table(text);
        assert_eq!(table.rows.len(), trim.points.len(), "{name}: a row for every point");
        for (level, printed) in trim.design.levels.iter().zip(&table.levels) {
            assert!((level - printed).abs() < 1e-4, "{name}: level {level} printed {printed}");
        }

        // Every row names its point and overhead, and its codes are the point's values
        let desc = array::read(&description(&name)).unwrap();
        let named = match desc.trim.as_ref().unwrap().overhead {
            array::OverheadEntry::Range(_) => vec!["least", "greatest"],
            array::OverheadEntry::File(_) => vec!["table"],
        };
        for (row, point) in table.rows.iter().zip(&trim.points) {
            assert_eq!(row["corner"], point.corner);
            assert_eq!(row["view"], point.view);
            assert_eq!(row["netlist"], point.netlist);
            assert_eq!(row["overhead"], point.overhead_name);
            assert!(named.contains(&row["overhead"].as_str()), "{name}: overhead {}", row["overhead"]);
            let values = point.values(&trim.design.levels);
            let printed: Vec<f64> = (0..4).map(|k| Table::number(row, &format!("code{k}"))).collect();
            for k in 0..4 {
                assert!((values[k] - printed[k]).abs() < 1e-5, "{name}: code{k} prints {} for {}", printed[k], values[k]);
            }

            // The code column is the code nearest one, and the error its distance
            let nearest = (0..4).min_by(|&a, &b| (printed[a] - 1.0).abs().total_cmp(&(printed[b] - 1.0).abs())).unwrap();
            let code = Table::number(row, "code") as usize;
            assert_eq!(code, nearest, "{name}: code {code} printed where {nearest} is nearest: {row:?}");
            assert!((Table::number(row, "error") - (printed[code] - 1.0)).abs() < 1e-5, "{name}: error of {row:?}");
        }
        for overhead in &named {
            let count = table.rows.iter().filter(|r| r["overhead"] == *overhead).count();
            println!("{name}: {count} rows with the {overhead} overhead");
            assert_eq!(count * named.len(), table.rows.len(), "{name}: every point with each overhead");
        }
    }
}

#[test]
fn c1_trim_without_its_code_three_segment_misses_at_the_ff_corners() {
    let trim = c1().trim.as_ref().unwrap();
    let mut levels = trim.design.levels;
    levels[3] = levels[2];
    let misses = array::misses(&trim.points, &levels, TOLERANCE);
    for (p, code, error) in &misses {
        println!("miss at {} ({}, {}): code {code}, {:+.1} %", p.corner, p.view, p.netlist, error * 100.0);
    }
    for corner in ["ff_cold", "ff_hot"] {
        assert!(
            misses.iter().any(|(p, _, e)| p.corner == corner && *e < -TOLERANCE),
            "no miss beyond -12 % at {corner}"
        );
    }
    assert!(array::misses(&trim.points, &trim.design.levels, TOLERANCE).is_empty());
}

/// Control levels of the c1_trim segments at a code, thermometer form
fn controls(code: usize) -> String {
    (1..=3)
        .map(|j| if j <= code { "ph 0" } else { "0 ph" })
        .collect::<Vec<_>>()
        .join(" ")
}

/// The time constant of one code in an integrator with an ideal OTA: rin_pair's a string
/// from the input to the virtual ground, C1's p side from the virtual ground to the output,
/// the plates of the segments left out held at the virtual ground's level
fn tau_deck(corner: &Corner, view: View, netlists: &str, code: usize) -> String {
    let mut deck = format!(
        "TERAC time constant of code {code} at {} in the {} view\n",
        corner.name,
        view.name()
    );
    deck += includes().text(view);
    deck += "\n";
    deck += &sim::header(corner).unwrap();
    deck += netlists;
    deck += &format!(
        "Vin in 0 dc 1.1 ac 1\nVref ref 0 1.1\nVph ph 0 {{vdd}}\n\
         Xr in vg rb rb 0 rin_pair\n\
         Xc vg out 0 0 ref {} 0 ph c1_trim\n\
         E out 0 ref vg 1e6\n\
         .control\nac lin 1 100k 100k\n\
         let t = 1e9 / (2 * pi * 100k * mag(v(out) / v(in)))\necho \"tau_ns = $&t\"\n.endc\n.end\n",
        controls(code)
    );
    deck
}

fn corners() -> Vec<Corner> {
    corner::read(&common::root().join("signoff/int1.limits.toml")).unwrap()
}

/// The time constant of every code, each code in its own run folder, the four on their own threads
fn taus(dir: &Path, corner: &Corner, view: View, netlists: &str) -> [f64; 4] {
    let over = sim::defined(includes().ngspice.as_str());
    std::thread::scope(|scope| {
        let runs: Vec<_> = (0..4)
            .map(|code| {
                let deck = tau_deck(corner, view, netlists, code);
                let folder = dir.join(format!("code{code}"));
                let over = &over;
                scope.spawn(move || {
                    let log = sim::ngspice_over(&folder, &deck, over).unwrap_or_else(|e| panic!("{e}"));
                    sim::figure(&log, "tau_ns").unwrap()
                })
            })
            .collect();
        let values: Vec<f64> = runs.into_iter().map(|r| r.join().expect("a run")).collect();
        [values[0], values[1], values[2], values[3]]
    })
}

#[test]
fn the_time_constant_of_every_code_agrees_with_the_coverage_table() {
    let compiled = c1();
    let trim = compiled.trim.as_ref().unwrap();
    let rin = compile("tau", "rin_pair");
    let netlists = format!("{}{}", rin.built.netlist.to_spice(), compiled.built.netlist.to_spice());
    let run = common::scratch("array_tau");
    let all = corners();
    for name in ["ff_hot", "tt", "ss_cold"] {
        let corner = all.iter().find(|c| c.name == name).unwrap();
        for view in View::ALL {
            let measured = taus(&run.join(format!("{name}_{}", view.name())), corner, view, &netlists);
            let point = trim
                .points
                .iter()
                .find(|p| p.corner == name && p.view == view.name() && p.netlist == "schematic")
                .unwrap();
            for (k, tau) in measured.iter().enumerate() {
                let predicted = point.factor * trim.design.levels[k];
                let simulated = tau / 400.0;
                let error = simulated / predicted - 1.0;
                println!(
                    "{name} {} code {k}: simulated {simulated:.4}, coverage table {predicted:.4} ({:+.2} %)",
                    view.name(),
                    error * 100.0
                );
                assert!(error.abs() <= 0.02);
            }
        }
    }
}

#[test]
fn the_extracted_c1_trim_and_rin_pair_agree_with_the_coverage_tables_extracted_column() {
    let compiled = c1();
    let trim = compiled.trim.as_ref().unwrap();
    let rin = compile("extracted", "rin_pair");
    let run = common::scratch("array_extracted");
    let views = run.join("views");
    array::write(compiled, &views).unwrap();
    array::write(&rin, &views).unwrap();
    let extracted = common::extract("c1_trim", &views);
    let rin_extracted = common::extract("rin_pair", &views);
    let corner = corners().into_iter().find(|c| c.name == "tt").unwrap();
    let schematic = taus(
        &run.join("schematic"),
        &corner,
        View::Ngspice,
        &format!("{}{}", rin.built.netlist.to_spice(), compiled.built.netlist.to_spice()),
    );
    let layout = taus(&run.join("extracted"), &corner, View::Ngspice, &format!("{rin_extracted}{extracted}"));
    let point = |netlist: &str| {
        trim.points
            .iter()
            .find(|p| p.corner == "tt" && p.view == "ngspice" && p.netlist == netlist)
            .unwrap()
            .values(&trim.design.levels)
    };
    let (sch, ext) = (point("schematic"), point("extracted"));
    let mut misses = Vec::new();
    for k in 0..4 {
        let simulated = layout[k] / schematic[k] - 1.0;
        let predicted = ext[k] / sch[k] - 1.0;
        let off = (predicted - simulated) / simulated;
        println!(
            "code {k}: extracted over schematic {:+.3} % simulated, {:+.3} % in the coverage table ({:+.1} % of the excess)",
            simulated * 100.0,
            predicted * 100.0,
            off * 100.0
        );
        if off.abs() > 0.2 || off.is_nan() {
            misses.push(format!("code {k}: {:+.1} % of the excess", off * 100.0));
        }
    }
    assert!(misses.is_empty(), "predicted excess off by more than 20 % of the extraction's: {misses:?}");
}

/// Run terac array on a case and return (success, stderr, files written)
fn array_command(case: &Path, out: &Path) -> (bool, String, usize) {
    let output = Command::new(env!("CARGO_BIN_EXE_terac"))
        .arg("array")
        .arg(case)
        .arg("--out")
        .arg(out)
        .current_dir(common::root())
        .output()
        .expect("terac runs");
    let written = ["gds", "spice", "lef"]
        .iter()
        .filter_map(|d| std::fs::read_dir(out.join(d)).ok())
        .map(|e| e.count())
        .sum();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned(), written)
}

#[test]
fn a_missing_garbled_or_refused_description_fails_and_writes_no_view() {
    let cases = common::root().join("tests/cases/array");
    let expected = [
        ("missing.toml", "No such file"),
        ("garbled.toml", "garbled.toml"),
        ("unknown_key.toml", "unknown field `colour`"),
        ("bits_three.toml", "2-bit trims only"),
        ("rc_without_resistor.toml", "\"rc\" with its resistor"),
        ("margin_past_tolerance.toml", "the margin between 0 and the tolerance"),
        ("unit_of_a_resistor.toml", "a MiM unit gives w and l"),
        ("switch_nokit.toml", "switch = \"NOKIT\" names no switch"),
        ("untrimmed_without_units.toml", "gives nominal_units"),
        ("ratio_past_budget.toml", "needs 41 units, more than the budget of 40"),
        ("spread_past_reach.toml", "the spread asked is"),
    ];
    for (case, says) in expected {
        let out = common::scratch(&format!("array_bad_{case}"));
        let (ok, stderr, written) = array_command(&cases.join(case), &out);
        println!("{case}: {}", stderr.trim());
        assert!(!ok, "{case} passed");
        assert!(stderr.contains(says), "{case}: {stderr}");
        assert_eq!(written, 0, "{case} wrote views");
    }
}

#[test]
fn a_compiled_mim_cell_without_its_hold_pin_is_refused() {
    let compiled = compile("hold", "cap_trim_small");
    let built = &compiled.built;
    terac::layout::lef::check_ports(&built.layout, &built.netlist.ports).expect("the compiled cell's ports are drawn");
    let mut layout = built.layout.clone();
    layout.pins.retain(|p| p.net != "hold");
    let refused = terac::layout::lef::check_ports(&layout, &built.netlist.ports).expect_err("a cell without its hold pin");
    println!("{refused}");
    assert!(refused.to_string().contains("port hold is not both drawn and netlisted"));
}
