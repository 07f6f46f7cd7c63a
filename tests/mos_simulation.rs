//! MOS cells in ngspice

mod common;

use std::path::Path;
use std::sync::OnceLock;

use terac::sizing::bench::figure;

/// Agreement of a figure of the library's cells with the sizing
const AGREEMENT: f64 = 0.10;

/// Levels of a and b in the two operating points of the phase bench, and of the loads
const LEVELS: [(f64, f64); 2] = [(0.8, 1.0), (1.0, 0.8)];
const LOAD_LEVEL: f64 = 0.9;

/// Furthest an output may sit from the input it follows, as a share of the step between a and b
const FOLLOW_SHARE: f64 = 0.01;

/// Least step between a and b that tells them apart
const LEAST_STEP: f64 = 0.05;

/// A deck of the kit's tt models at 27 C and 1.8 V, the given netlists and the body of a bench
fn deck(dir: &Path, netlists: &[(String, String)], body: &str) -> String {
    common::tt_deck(dir, netlists, body)
}

/// Run one deck and refuse a log that names an error or a missing model bin
fn run(dir: &Path, deck: &str) -> String {
    let log = common::ngspice(dir, deck);
    if let Some(line) = log
        .lines()
        .find(|l| l.contains("Error") || l.contains("could not find a valid modelname"))
    {
        panic!("ngspice in {}: {}", dir.display(), line.trim());
    }
    log
}

/// A bench file without its title line
fn bench(name: &str) -> String {
    common::bench_body(name)
}

/// The log of the arrays bench on the library and the compiled arrays, run once for every test
fn arrays_log() -> &'static str {
    static LOG: OnceLock<String> = OnceLock::new();
    LOG.get_or_init(|| {
        let dir = common::scratch("mos_arrays_bench");
        let body = bench("arrays.sp");
        run(&dir, &deck(&dir, &common::netlists(&common::bench_cells()), &body))
    })
}

/// The log of the sizing's switch bench on the sized gates, run once for every test
fn switch_log() -> &'static str {
    static LOG: OnceLock<String> = OnceLock::new();
    LOG.get_or_init(|| {
        let dir = common::scratch("mos_switch_bench");
        let path = common::root().join("sizing/switches.spice");
        let gates =
            std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let netlists = [("switches".to_string(), gates)];
        run(&dir, &deck(&dir, &netlists, &bench("switch_ron.sp")))
    })
}

/// The sizes file of the sizing
fn sizes() -> toml::Table {
    let path = common::root().join("sizing/sizes.toml");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    text.parse::<toml::Table>()
        .unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

/// The one figure of a name in a log; a missing, repeated or unparsed figure is an error
fn one_figure(log: &str, name: &str) -> Result<f64, String> {
    figure(log, name).map_err(|e| e.to_string())
}

/// The relative difference of a figure from its reference, refused past the agreement
fn agree(what: &str, figure: f64, reference: f64) -> Result<f64, String> {
    common::agree(what, figure, reference, AGREEMENT)
}

/// The input that an output follows
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Source {
    A,
    B,
    Neither,
}

/// Which input an output follows over operating points of (a, b, output) levels: the input it
/// sits within FOLLOW_SHARE of the step from in every point
fn follows(points: &[(f64, f64, f64)]) -> Result<Source, String> {
    if points.is_empty() {
        return Err("no operating point to judge".into());
    }
    let mut near_a = true;
    let mut near_b = true;
    for &(a, b, out) in points {
        if !(a.is_finite() && b.is_finite() && out.is_finite()) {
            return Err(format!(
                "levels a {a}, b {b}, output {out} are not all values"
            ));
        }
        let step = (a - b).abs();
        if step < LEAST_STEP {
            return Err(format!(
                "a {a} V and b {b} V are closer than {LEAST_STEP} V to tell apart"
            ));
        }
        near_a &= (out - a).abs() <= FOLLOW_SHARE * step;
        near_b &= (out - b).abs() <= FOLLOW_SHARE * step;
    }
    Ok(match (near_a, near_b) {
        (true, false) => Source::A,
        (false, true) => Source::B,
        _ => Source::Neither,
    })
}

/// Phase levels of a quad: p1, p1_b, p2, p2_b
#[derive(Debug, Clone, Copy)]
enum Phase {
    One,
    Two,
    Off,
}

impl Phase {
    fn levels(self) -> [&'static str; 4] {
        match self {
            Phase::One => ["{vdd}", "0", "0", "{vdd}"],
            Phase::Two => ["0", "{vdd}", "{vdd}", "0"],
            Phase::Off => ["0", "{vdd}", "0", "{vdd}"],
        }
    }
}

/// Control lines that print the levels of a, b, x and y at one operating point
const LEVEL_PRINT: &str = "\
foreach port a b x y
  let level = v($port)
  echo \"level_$port = $&level\"
end
";

/// The inputs that x and y follow in one phase, from a and b at two levels each way round and
/// the outputs loaded by 1 MOhm to the middle level
fn mapping(run_name: &str, netlist: (String, String), phase: Phase) -> (Source, Source) {
    let dir = common::scratch(run_name);
    let [p1, p1_b, p2, p2_b] = phase.levels();
    let (a0, b0) = LEVELS[0];
    let (a1, b1) = LEVELS[1];
    let body = format!(
        "\
Va a 0 {a0}
Vb b 0 {b0}
Vp1 p1 0 {p1}
Vp1_b p1_b 0 {p1_b}
Vp2 p2 0 {p2}
Vp2_b p2_b 0 {p2_b}
Vnw vnw 0 {{vdd}}
Vload load 0 {LOAD_LEVEL}
Xq a b x y p1 p1_b p2 p2_b 0 vnw {name}
Rx x load 1meg
Ry y load 1meg
.control
op
{print}alter va dc = {a1}
alter vb dc = {b1}
op
{print}.endc
.end
",
        name = netlist.0,
        print = LEVEL_PRINT,
    );
    let log = run(&dir, &deck(&dir, &[netlist], &body));

    // Pair the levels of each operating point
    let level = |port: &str| {
        let values = common::figures(&log, &format!("level_{port}"));
        assert_eq!(values.len(), LEVELS.len(), "level_{port} printed per point");
        values
    };
    let (a, b, x, y) = (level("a"), level("b"), level("x"), level("y"));
    let judge = |out: &[f64]| {
        let points: Vec<(f64, f64, f64)> =
            (0..LEVELS.len()).map(|i| (a[i], b[i], out[i])).collect();
        follows(&points).unwrap_or_else(|e| panic!("{run_name}: {e}"))
    };
    let found = (judge(&x), judge(&y));
    println!("{run_name}: a {a:?}, b {b:?}, x {x:?}, y {y:?}: x, y follow {found:?}");
    found
}

/// The netlist of a library cell
fn netlist(name: &str) -> (String, String) {
    let cell = common::cell(name);
    (cell.netlist.name.clone(), cell.netlist.to_spice())
}

/// A copy of a quad's netlist with phase 1 and phase 2 exchanged on its .subckt line
fn phases_exchanged(name: &str) -> (String, String) {
    let (_, spice) = netlist(name);
    let copy = format!("{name}_exchanged");
    let mut found = false;
    let text: String = spice
        .lines()
        .map(|line| {
            let mut words: Vec<&str> = line.split_whitespace().collect();
            if words.first() == Some(&".subckt") {
                found = true;
                assert_eq!(words[1], name);
                words[1] = &copy;
                for word in words.iter_mut().skip(2) {
                    *word = match *word {
                        "p1" => "p2",
                        "p1_b" => "p2_b",
                        "p2" => "p1",
                        "p2_b" => "p1_b",
                        other => other,
                    };
                }
                return words.join(" ") + "\n";
            }
            if words.first() == Some(&".ends") {
                return format!(".ends {copy}\n");
            }
            format!("{line}\n")
        })
        .collect();
    assert!(found, "{name} has no .subckt line");
    (copy, text)
}

#[test]
fn judge_of_following_picks_the_near_input_in_every_point() {
    let twice = |xa: f64, xb: f64| [(0.8, 1.0, xa), (1.0, 0.8, xb)];
    let cases = [
        ("on a", twice(0.8, 1.0), Source::A),
        ("on b", twice(1.0, 0.8), Source::B),
        ("just inside a", twice(0.8019, 0.9981), Source::A),
        ("just past a above", twice(0.8021, 1.0), Source::Neither),
        ("just past a below", twice(0.8, 0.9979), Source::Neither),
        ("just inside b", twice(0.9981, 0.8019), Source::B),
        ("just past b", twice(0.9979, 0.8), Source::Neither),
        ("middle", twice(0.9, 0.9), Source::Neither),
        ("a then b", twice(0.8, 0.8), Source::Neither),
        ("b then a", twice(1.0, 1.0), Source::Neither),
    ];
    for (name, points, expect) in cases {
        let found = follows(&points).unwrap();
        println!("{name}: {points:?} follows {found:?}");
        assert_eq!(found, expect, "{name}");
    }
}

#[test]
fn judge_of_following_refuses_what_it_cannot_judge() {
    let cases: [(&str, Vec<(f64, f64, f64)>); 4] = [
        ("no point", vec![]),
        ("a level that is no value", vec![(0.8, 1.0, f64::NAN)]),
        ("inputs too close", vec![(0.8, 0.8499, 0.8)]),
        ("inputs equal", vec![(0.8, 1.0, 0.8), (0.9, 0.9, 0.9)]),
    ];
    for (name, points) in cases {
        let refused = follows(&points);
        println!("{name}: {refused:?}");
        assert!(refused.is_err(), "{name} must be refused");
    }
}

#[test]
fn agreement_refuses_a_figure_just_past_ten_percent_either_way() {
    common::agreement_cases(
        AGREEMENT,
        &[
            (109.9, 100.0, true),
            (90.1, 100.0, true),
            (110.1, 100.0, false),
            (89.9, 100.0, false),
            (100.0, 95.0, true),
            (95.0, 100.0, true),
            (100.0, 89.0, false),
            (89.0, 100.0, false),
        ],
        &[(f64::NAN, 100.0), (100.0, 0.0), (0.0, 100.0), (100.0, -1.0)],
    );
}

#[test]
fn figures_missing_repeated_or_garbled_are_refused() {
    let cases = [
        ("missing", "other = 1\n"),
        ("repeated", "chin_ron_ohm = 7.5\nchin_ron_ohm = 7.6\n"),
        ("garbled", "chin_ron_ohm = 7,5\n"),
        ("not a number", "chin_ron_ohm = nan\n"),
    ];
    assert_eq!(one_figure("chin_ron_ohm = 7.5\n", "chin_ron_ohm"), Ok(7.5));
    for (name, log) in cases {
        let refused = one_figure(log, "chin_ron_ohm");
        println!("{name}: {refused:?}");
        assert!(refused.is_err(), "{name} must be refused");
    }
}

#[test]
fn chopper_quads_pass_straight_on_phase_one_and_crossed_on_phase_two() {
    for name in ["chop_small", "chin"] {
        let one = mapping(&format!("mos_phase_one_{name}"), netlist(name), Phase::One);
        assert_eq!(one, (Source::A, Source::B), "{name} on phase 1");
        let two = mapping(&format!("mos_phase_two_{name}"), netlist(name), Phase::Two);
        assert_eq!(two, (Source::B, Source::A), "{name} on phase 2");
    }
}

#[test]
fn chopper_quads_with_phases_exchanged_are_caught() {
    for name in ["chop_small", "chin"] {
        let exchanged = phases_exchanged(name);
        let found = mapping(&format!("mos_exchanged_{name}"), exchanged, Phase::One);
        assert_eq!(
            found,
            (Source::B, Source::A),
            "{name} exchanged, on phase 1"
        );
        assert_ne!(found, (Source::A, Source::B), "the judge must catch it");
    }
}

#[test]
fn chopper_quads_with_both_phases_off_follow_neither_input() {
    for name in ["chop_small", "chin"] {
        let found = mapping(&format!("mos_phases_off_{name}"), netlist(name), Phase::Off);
        assert_eq!(found, (Source::Neither, Source::Neither), "{name} off");
    }
}

#[test]
fn chopper_on_resistance_agrees_with_the_sizing_bench() {
    let arrays = arrays_log();
    let switches = switch_log();
    let sweep = common::figures(switches, "vch");
    assert!(!sweep.is_empty(), "the switch bench printed no vch");

    // Find each switch's common mode in the sizes file
    let sizes = sizes();
    let entries = sizes
        .get("switch")
        .and_then(|s| s.as_array())
        .expect("sizes.toml has [[switch]] entries");
    let mut failures = Vec::new();
    for name in ["CHIN", "CHFB", "CHVG", "CHA"] {
        let cm = entries
            .iter()
            .find(|e| e.get("name").and_then(|n| n.as_str()) == Some(name))
            .and_then(|e| e.get("common_mode"))
            .and_then(|c| c.as_float())
            .unwrap_or_else(|| panic!("sizes.toml gives no common_mode of {name}"));

        // Read the switch bench at the common mode
        let lower = name.to_lowercase();
        let ron = common::figures(switches, &format!("ron_{lower}"));
        assert_eq!(ron.len(), sweep.len(), "ron_{lower} for every vch");
        let at: Vec<usize> = (0..sweep.len())
            .filter(|&i| (sweep[i] - cm).abs() < 1e-6)
            .collect();
        assert_eq!(at.len(), 1, "the sweep holds {cm} V once: {sweep:?}");
        let sized = ron[at[0]];

        // Read the arrays bench
        let built =
            one_figure(arrays, &format!("{lower}_ron_ohm")).unwrap_or_else(|e| panic!("{e}"));
        println!("{name} at {cm} V: arrays bench {built:.3} ohm, switch bench {sized:.3} ohm");
        if let Err(e) = agree(&format!("{name} on-resistance"), built, sized) {
            failures.push(e);
        }
    }
    assert!(failures.is_empty(), "{failures:#?}");
}

#[test]
fn input_pair_current_agrees_with_the_sizing() {
    let id = sizes()
        .get("ota")
        .and_then(|o| o.get("input_pair"))
        .and_then(|p| p.get("id"))
        .and_then(|i| i.as_float())
        .expect("sizes.toml gives [ota.input_pair] id");
    let built = one_figure(arrays_log(), "ota_input_pair_id_ua").unwrap_or_else(|e| panic!("{e}"));
    println!(
        "input pair drain current: arrays bench {built:.3} uA, sizing {:.3} uA",
        id * 1e6
    );
    agree("input pair drain current", built, id * 1e6).unwrap_or_else(|e| panic!("{e}"));
}
