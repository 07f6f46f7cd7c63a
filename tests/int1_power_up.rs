//! int1 powered up without node values at 1.62 V and -40 C: with the library's extracted load
//! pair at ss_cold and at tt and ff, and in the schematic at ss_cold, nominal and in mismatch
//! samples. Each run is judged on the closed-loop DC gain, RFB/RIN, and on the drain-source
//! voltage of the common-mode feedback's sensing device, whose collapse leaves int1 with both
//! outputs at avdd. The nominal run is held to the user guide's operating-point table.

mod common;

use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use terac::sim;
use terac::tech::corner::{Corner, Spread};

/// Closed-loop DC gain, RFB/RIN
const RATIO: f64 = 8.0;

/// Largest distance of the closed-loop DC gain from RATIO, in parts of RATIO; the OTA's
/// loop gain takes about 1 % and a dead integrator reads about 0
const GAIN_TOLERANCE: f64 = 0.05;

/// Least drain-source voltage of the sensing device on the output side, in V
const SENSE_VDS_LEAST: f64 = 0.2;

/// Mismatch samples of the schematic at ss_cold, seeds 1 to SAMPLES
const SAMPLES: u64 = 10;

/// The pending row that lists these cases while they fail
const MISS: &str = "miss:case_ss_cold_cmfb_range";

/// Agreement of the nominal power-up at ss_cold with the user guide's operating-point table, in
/// V: output common mode, vcmfb and the sensing device's drain-source voltage
const TABLE_AGREEMENT: [f64; 3] = [0.005, 0.003, 0.010];

/// What one power-up printed
#[derive(Debug, Clone, PartialEq)]
struct Figures {
    dc_gain: f64,
    output_cm: f64,
    output_cm_error: f64,
    vcmfb: f64,
    sense_vds: f64,
}

/// Read the figures of one run, the sensing device's drain-source voltage as the least of its
/// two levels; a missing or unparsed figure is an error
fn read_figures(log: &str) -> Result<Figures, String> {
    let f = |name: &str| sim::figure(log, name).map_err(|e| e.to_string());
    Ok(Figures {
        dc_gain: f("dc_gain")?,
        output_cm: f("output_cm")?,
        output_cm_error: f("output_cm_error")?,
        vcmfb: f("vcmfb")?,
        sense_vds: least(f("sense_vds_high")?, f("sense_vds_low")?),
    })
}

/// The lesser of two values, or NaN when either is NaN
fn least(a: f64, b: f64) -> f64 {
    if a.is_nan() || b.is_nan() { f64::NAN } else { a.min(b) }
}

/// The verdict on one run
fn judge(f: &Figures) -> Result<(), String> {
    let mut why = Vec::new();
    let error = f.dc_gain / RATIO - 1.0;
    if !(error.abs() <= GAIN_TOLERANCE) {
        why.push(format!(
            "DC gain {:.4} is {:+.1} % from {RATIO} (limit {:.0} %)",
            f.dc_gain,
            100.0 * error,
            100.0 * GAIN_TOLERANCE
        ));
    }
    if !(f.sense_vds >= SENSE_VDS_LEAST) {
        why.push(format!(
            "the sensing device's drain-source voltage is {:.3} V (least {SENSE_VDS_LEAST} V)",
            f.sense_vds
        ));
    }
    if why.is_empty() {
        Ok(())
    } else {
        Err(why.join("; "))
    }
}

/// Index of the run whose DC gain lies furthest from RATIO; the first of equals is kept
fn furthest(gains: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (i, g) in gains.iter().enumerate() {
        let d = (g - RATIO).abs();
        if best.is_none_or(|b| d > (gains[b] - RATIO).abs() || d.is_nan()) {
            best = Some(i);
        }
    }
    best
}

/// One power-up: a corner, a netlist and a mismatch seed (none: the nominal devices)
struct Case {
    name: String,
    corner: Corner,
    netlist: PathBuf,
    seed: Option<u64>,
}

/// The deck of one case: the corner's models, mismatch on when a seed is given, the netlist
/// and the bench
fn deck(case: &Case) -> String {
    let mut header = sim::header(&case.corner).expect("the kit's models");
    if let Some(seed) = case.seed {
        assert!(header.contains(".param MC_MM_SWITCH=0\n"));
        header = header.replace(".param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=1\n");
        header += &format!(".options seed={seed}\n");
    }
    format!(
        "int1 power-up: {}\n{header}.include {}\n{}",
        case.name,
        case.netlist.display(),
        common::bench_body("int1_power_up.sp")
    )
}

fn corner(name: &str, process: &str) -> Corner {
    Corner {
        name: name.into(),
        process: process.into(),
        vdd: 1.62,
        temp: -40.0,
        res: Spread::Typical,
        cap: Spread::Typical,
    }
}

/// int1's netlist with the library's extracted ota_load_pair in place of its schematic
fn with_extracted_load(dir: &Path) -> PathBuf {
    let views = dir.join("views");
    terac::library::write_all(&[common::cell("ota_load_pair")], &views)
        .expect("the load pair's views");
    let extracted = common::extract("ota_load_pair", &views);
    let schematic = std::fs::read_to_string(common::root().join("views/int1.spice"))
        .expect("views/int1.spice");
    let start = schematic
        .find(".subckt ota_load_pair ")
        .expect("int1 holds ota_load_pair");
    let end = start
        + schematic[start..]
            .find(".ends ota_load_pair")
            .expect("ota_load_pair ends")
        + ".ends ota_load_pair".len();
    let text = format!("{}{}\n{}", &schematic[..start], &schematic[end..], extracted);
    assert_eq!(text.matches(".subckt ota_load_pair ").count(), 1);
    let path = dir.join("int1_extracted_load.spice");
    std::fs::write(&path, text).expect("write the netlist");
    path
}

/// Run every case, as many at once as the machine has cores, and return each one's figures
fn run(dir: &Path, cases: &[Case]) -> Vec<Result<Figures, String>> {
    let jobs = std::thread::available_parallelism().map_or(2, |n| n.get());
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<Figures, String>>>> =
        Mutex::new(cases.iter().map(|_| None).collect());
    std::thread::scope(|s| {
        for _ in 0..jobs.min(cases.len()) {
            s.spawn(|| {
                loop {
                    let i = next.fetch_add(1, Ordering::SeqCst);
                    let Some(case) = cases.get(i) else { break };
                    let run = dir.join(format!("run{i}"));
                    println!("running {} in {}", case.name, run.display());
                    let result = sim::ngspice(&run, &deck(case))
                        .map_err(|e| e.to_string())
                        .and_then(|log| read_figures(&log));
                    results.lock().unwrap()[i] = Some(result);
                }
            });
        }
    });
    results
        .into_inner()
        .unwrap()
        .into_iter()
        .map(|r| r.expect("every case ran"))
        .collect()
}

#[test]
fn int1_works_after_a_power_up_at_ss_cold_with_the_extracted_load_pair_and_in_mismatch() {
    let dir = common::scratch("int1_power_up");
    let extracted = with_extracted_load(&dir);
    let schematic = common::root().join("views/int1.spice");
    let ss_cold = terac::tech::corner::read(&common::root().join("signoff/int1.limits.toml"))
        .expect("the int1 corners")
        .into_iter()
        .find(|c| c.name == "ss_cold")
        .expect("an ss_cold corner");
    let mut cases = vec![
        Case {
            name: "extracted load pair, ss_cold".into(),
            corner: ss_cold.clone(),
            netlist: extracted.clone(),
            seed: None,
        },
        Case {
            name: "extracted load pair, tt at 1.62 V and -40 C".into(),
            corner: corner("tt_1v62_cold", "tt"),
            netlist: extracted.clone(),
            seed: None,
        },
        Case {
            name: "extracted load pair, ff at 1.62 V and -40 C".into(),
            corner: corner("ff_1v62_cold", "ff"),
            netlist: extracted,
            seed: None,
        },
    ];
    cases.push(Case {
        name: "schematic, ss_cold".into(),
        corner: ss_cold.clone(),
        netlist: schematic.clone(),
        seed: None,
    });
    for seed in 1..=SAMPLES {
        cases.push(Case {
            name: format!("schematic, ss_cold, mismatch seed {seed}"),
            corner: ss_cold.clone(),
            netlist: schematic.clone(),
            seed: Some(seed),
        });
    }

    let results = run(&dir, &cases);
    let mut misses = Vec::new();
    for (case, result) in cases.iter().zip(&results) {
        match result.as_ref().map_err(|e| e.clone()).and_then(|f| judge(f).map(|_| f)) {
            Ok(f) => println!(
                "{}: DC gain {:.4}, output common mode {:.3} V ({:+.3} V from avdd/2), vcmfb {:.3} V, \
                 sensing device {:.3} V: pass",
                case.name, f.dc_gain, f.output_cm, f.output_cm_error, f.vcmfb, f.sense_vds
            ),
            Err(why) => {
                println!("{}: {why}: FAIL", case.name);
                misses.push(format!("{}: {why}", case.name));
            }
        }
    }
    let gains: Vec<f64> = results
        .iter()
        .map(|r| r.as_ref().map_or(f64::NAN, |f| f.dc_gain))
        .collect();
    if let Some(i) = furthest(&gains) {
        println!("furthest from {RATIO}: {} ({:.4})", cases[i].name, gains[i]);
    }

    // The nominal schematic against the operating-point table at ss_cold and 1.10 V, a second
    // simulation of the output common mode, vcmfb and the sensing device's drain-source voltage
    let nominal = cases
        .iter()
        .position(|c| c.name == "schematic, ss_cold")
        .expect("the nominal case");
    if let Ok(f) = &results[nominal] {
        let guide = std::fs::read_to_string(common::root().join("doc/int1.md")).expect("doc/int1.md");
        let table = operating_point(&guide, "ss_cold", "1.10").unwrap_or_else(|e| panic!("{e}"));
        let ours = [f.output_cm, f.vcmfb, f.sense_vds];
        for (k, what) in ["output common mode", "vcmfb", "sensing device's drain-source voltage"]
            .iter()
            .enumerate()
        {
            println!(
                "{what}: power-up {:.4} V, operating-point table {:.4} V",
                ours[k], table[k]
            );
            if (ours[k] - table[k]).abs() > TABLE_AGREEMENT[k] {
                misses.push(format!(
                    "schematic, ss_cold: {what} {:.4} V against {:.4} V in the operating-point table \
                     (agreement {} V)",
                    ours[k], table[k], TABLE_AGREEMENT[k]
                ));
            }
        }
    }

    if common::pending_lists(MISS) {
        assert!(
            !misses.is_empty(),
            "every power-up case passes while signoff/pending lists {MISS}; drop the row"
        );
        println!("{} of {} cases fail, listed as {MISS}", misses.len(), cases.len());
    } else {
        assert!(misses.is_empty(), "power-up cases fail:\n{}", misses.join("\n"));
    }
}

/// Output common mode, vcmfb and the sensing device's drain-source voltage (in V) of one row of
/// the user guide's operating-point table
fn operating_point(guide: &str, corner: &str, vg: &str) -> Result<[f64; 3], String> {
    let header = guide
        .lines()
        .find(|l| l.starts_with("| Corner | Virtual ground (V) |"))
        .ok_or("the user guide has no operating-point table")?;
    let cells = |l: &str| -> Vec<String> {
        l.trim().trim_matches('|').split('|').map(|c| c.trim().to_string()).collect()
    };
    let names = cells(header);
    let column = |name: &str| {
        names
            .iter()
            .position(|n| n == name)
            .ok_or(format!("the operating-point table has no column '{name}'"))
    };
    let columns = [
        column("Output common mode (V)")?,
        column("vcmfb (V)")?,
        column("CMFB sensing VDS (mV)")?,
    ];
    let rows: Vec<Vec<String>> = guide
        .lines()
        .filter(|l| l.starts_with("| "))
        .map(cells)
        .filter(|c| c.len() == names.len() && c[0] == corner && c[1] == vg)
        .collect();
    let [row] = rows.as_slice() else {
        return Err(format!(
            "the operating-point table has {} rows for {corner} at {vg} V",
            rows.len()
        ));
    };
    let mut out = [0.0; 3];
    for (k, &c) in columns.iter().enumerate() {
        let v: f64 = row[c]
            .parse()
            .map_err(|_| format!("'{}' in the operating-point table is not a number", row[c]))?;
        out[k] = if k == 2 { v / 1000.0 } else { v };
    }
    Ok(out)
}

fn figures(dc_gain: f64, sense_vds: f64) -> Figures {
    Figures {
        dc_gain,
        output_cm: 0.9,
        output_cm_error: 0.0,
        vcmfb: 0.3,
        sense_vds,
    }
}

#[test]
fn the_verdict_turns_just_past_each_limit() {
    let low = RATIO * (1.0 - GAIN_TOLERANCE);
    let high = RATIO * (1.0 + GAIN_TOLERANCE);
    assert!(judge(&figures(low + 1e-6, 0.5)).is_ok());
    assert!(judge(&figures(low - 1e-6, 0.5)).unwrap_err().contains("DC gain"));
    assert!(judge(&figures(high - 1e-6, 0.5)).is_ok());
    assert!(judge(&figures(high + 1e-6, 0.5)).unwrap_err().contains("DC gain"));
    assert!(judge(&figures(RATIO, SENSE_VDS_LEAST + 1e-6)).is_ok());
    assert!(
        judge(&figures(RATIO, SENSE_VDS_LEAST - 1e-6))
            .unwrap_err()
            .contains("drain-source")
    );
    // A dead integrator, and a figure that is not a number
    assert!(judge(&figures(0.0002, 0.002)).is_err());
    assert!(judge(&figures(f64::NAN, 0.5)).is_err());
    assert!(judge(&figures(RATIO, f64::NAN)).is_err());
}

#[test]
fn the_least_sensing_voltage_is_taken_in_either_order() {
    assert_eq!(least(0.6, 0.5), 0.5);
    assert_eq!(least(0.5, 0.6), 0.5);
    assert!(least(f64::NAN, 0.5).is_nan());
    assert!(least(0.5, f64::NAN).is_nan());
}

#[test]
fn the_furthest_gain_is_found_in_either_order() {
    assert_eq!(furthest(&[7.9, 0.01]), Some(1));
    assert_eq!(furthest(&[0.01, 7.9]), Some(0));
    assert_eq!(furthest(&[8.3, 7.9]), Some(0));
    assert_eq!(furthest(&[7.9, 8.3]), Some(1));
    assert_eq!(furthest(&[7.9, f64::NAN]), Some(1));
    assert_eq!(furthest(&[]), None);
}

#[test]
fn a_missing_or_garbled_figure_fails() {
    let good = "dc_gain = 7.9\noutput_cm = 0.85\noutput_cm_error = 0.04\nvcmfb = 0.28\n\
                sense_vds_high = 0.6\nsense_vds_low = 0.5\n";
    assert_eq!(read_figures(good).unwrap().dc_gain, 7.9);
    assert_eq!(read_figures(good).unwrap().sense_vds, 0.5);
    let missing = good.replace("sense_vds_low = 0.5\n", "");
    assert!(read_figures(&missing).is_err());
    let garbled = good.replace("dc_gain = 7.9", "dc_gain = seven");
    assert!(read_figures(&garbled).is_err());
    let twice = format!("{good}dc_gain = 8.0\n");
    assert!(read_figures(&twice).is_err());
    assert!(read_figures("").is_err());
}

#[test]
fn the_operating_point_table_is_read_and_a_garbled_one_fails() {
    let header = "| Corner | Virtual ground (V) | Output common mode (V) | vcmfb (V) | CMFB sensing VDS (mV) |\n|---|---|---|---|---|\n";
    let good = format!("{header}| ss_cold | 1.04 | 0.890 | 0.282 | 577 |\n| ss_cold | 1.10 | 0.896 | 0.281 | 572 |\n");
    assert_eq!(operating_point(&good, "ss_cold", "1.10").unwrap(), [0.896, 0.281, 0.572]);
    assert_eq!(operating_point(&good, "ss_cold", "1.04").unwrap(), [0.890, 0.282, 0.577]);
    assert!(operating_point(&good, "tt", "1.10").is_err());
    assert!(operating_point(&good.replace("0.281", "low"), "ss_cold", "1.10").is_err());
    assert!(operating_point(&good.replace("vcmfb (V)", "load gates"), "ss_cold", "1.10").is_err());
    assert!(operating_point("no table here", "ss_cold", "1.10").is_err());
    let twice = format!("{good}| ss_cold | 1.10 | 0.896 | 0.281 | 572 |\n");
    assert!(operating_point(&twice, "ss_cold", "1.10").is_err());
}
