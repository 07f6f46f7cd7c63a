//! The compiled arrays' deck and the post script that runs it after the arrays bench

mod common;

use std::path::Path;
use std::process::Command;

use terac::tech::corner;

/// A run folder as the sign-off leaves it after the arrays bench: the deck with the model
/// includes of tt ahead of its cells, the cells, the bench's log, and an init folder
fn run_folder(name: &str, cells: &str, log: &str) -> std::path::PathBuf {
    let dir = common::scratch(name);
    let tt = corner::read(&common::root().join("signoff/library.limits.toml"))
        .unwrap()
        .into_iter()
        .find(|c| c.name == "tt")
        .unwrap();
    let deck = format!(
        "* run at tt\n{}.include cells.spice\n* the arrays bench follows\n",
        terac::sim::header(&tt).unwrap()
    );
    std::fs::write(dir.join("run.sp"), deck).unwrap();
    std::fs::write(dir.join("cells.spice"), cells).unwrap();
    std::fs::write(dir.join("run.log"), log).unwrap();
    let init = dir.join("init");
    std::fs::create_dir_all(&init).unwrap();
    std::fs::write(init.join(".spiceinit"), "set num_threads=1\nset ngbehavior=hsa\n").unwrap();
    dir
}

/// Run the post script in a run folder; returns (success, standard output, standard error)
fn post(dir: &Path) -> (bool, String, String) {
    let out = Command::new(common::root().join("benches/compiled_arrays.sh"))
        .env("SIGNOFF_DIR", dir)
        .env("SIGNOFF_CORNER", "tt")
        .env("SPICE_USERINIT_DIR", dir.join("init"))
        .current_dir(common::root())
        .output()
        .expect("the post script runs");
    (
        out.status.success(),
        String::from_utf8_lossy(&out.stdout).into_owned(),
        String::from_utf8_lossy(&out.stderr).into_owned(),
    )
}

fn compiled_netlists() -> String {
    common::compiled().iter().map(|c| c.netlist.to_spice()).collect()
}

const BENCH_LOG: &str = "ratio_err_pct = 0.001\nmos_nfet_3_id_ua = 38.1\n";

#[test]
fn the_post_script_prints_the_bench_and_codes_one_to_three_near_zero_on_the_schematic() {
    let dir = run_folder("compiled_bench_good", &compiled_netlists(), BENCH_LOG);
    let (ok, stdout, stderr) = post(&dir);
    println!("{stderr}");
    assert!(ok, "the post script failed: {stderr}");
    let errs = common::figures(&stdout, "ratio_err_pct");
    println!("ratio_err_pct: {errs:?}");

    // The bench's figure first, then one for every trimmed array's second side at codes 1 to 3
    let trimmed = common::compiled()
        .iter()
        .filter(|c| c.netlist.ports.iter().any(|p| p == "seg1"))
        .count();
    assert_eq!(errs.len(), 1 + 3 * trimmed);
    assert_eq!(errs[0], 0.001);
    assert!(errs.iter().all(|e| e.abs() < 0.05));
    assert_eq!(common::figures(&stdout, "mos_nfet_3_id_ua"), vec![38.1]);
    assert_eq!(common::figures(&stdout, "c1_trim_code3_ff").len(), 1);
}

#[test]
fn the_post_script_fails_on_a_missing_or_garbled_run() {
    // No deck at all
    let dir = common::scratch("compiled_bench_empty");
    let (ok, _, stderr) = post(&dir);
    println!("no deck: {}", stderr.trim());
    assert!(!ok && stderr.contains("run.sp is missing"));

    // A cell missing from the run's cells
    let cells: String = common::compiled()
        .iter()
        .filter(|c| c.netlist.name != "cap_trim_large")
        .map(|c| c.netlist.to_spice())
        .collect();
    let dir = run_folder("compiled_bench_missing_cell", &cells, BENCH_LOG);
    let (ok, _, stderr) = post(&dir);
    println!("a cell missing: {}", stderr.trim());
    assert!(!ok);

    // A deck that includes no cells
    let dir = run_folder("compiled_bench_no_cells", &compiled_netlists(), BENCH_LOG);
    let deck = std::fs::read_to_string(dir.join("run.sp")).unwrap().replace(".include cells.spice\n", "");
    std::fs::write(dir.join("run.sp"), deck).unwrap();
    let (ok, _, stderr) = post(&dir);
    println!("no cells include: {}", stderr.trim());
    assert!(!ok && stderr.contains("includes no cells.spice"));

    // A bench log without figures
    let dir = run_folder("compiled_bench_no_figures", &compiled_netlists(), "nothing here\n");
    let (ok, _, stderr) = post(&dir);
    println!("no figures: {}", stderr.trim());
    assert!(!ok && stderr.contains("printed no figure"));
}
