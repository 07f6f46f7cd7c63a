//! terac size: the committed report, the second simulations and bad tables

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use terac::sizing::bench::{AGREEMENT, agree};
use terac::sizing::report::Checks;
use terac::sizing::{Paths, Sizing};

/// One run of the sizing into a scratch folder, shared by the tests of this file
fn sized() -> &'static (Sizing, Checks, PathBuf) {
    static RUN: OnceLock<(Sizing, Checks, PathBuf)> = OnceLock::new();
    RUN.get_or_init(|| {
        let dir = common::scratch("sizing_run");
        let root = common::root();
        let paths = Paths {
            root: root.clone(),
            tables: root.join("sizing/gmid"),
            limits: root.join("signoff/int1.limits.toml"),
            out: dir.join("sizing"),
            doc: dir.join("sizing.md"),
            run: dir.join("run"),
        };
        println!("sizing into {}", dir.display());
        let (sizing, checks) = terac::sizing::run(&paths).expect("terac size runs");
        (sizing, checks, dir)
    })
}

fn same(committed: &Path, written: &Path) {
    let a = std::fs::read_to_string(committed)
        .unwrap_or_else(|_| panic!("{} is missing", committed.display()));
    let b = std::fs::read_to_string(written).unwrap();
    assert!(
        a == b,
        "{} differs from what terac size writes ({}); run terac size and commit",
        committed.display(),
        written.display()
    );
}

#[test]
fn sizing_report_is_current() {
    let (_, _, dir) = sized();
    let root = common::root();
    same(&root.join("doc/sizing.md"), &dir.join("sizing.md"));
    for file in ["sizes.toml", "ota.spice", "switches.spice"] {
        same(
            &root.join("sizing").join(file),
            &dir.join("sizing").join(file),
        );
    }
}

#[test]
fn sized_ota_agrees_with_ngspice_at_tt() {
    let (_, checks, _) = sized();
    for c in &checks.ota {
        println!("{c}");
    }
    assert_eq!(
        checks.ota.len(),
        9,
        "every figure of the OTA bench at tt and ss_cold"
    );
    assert!(
        agree(&checks.ota),
        "the sizing and ngspice differ by more than {:.0} %",
        AGREEMENT * 100.0
    );
}

#[test]
fn switch_bench_agrees_with_the_sizing() {
    let (sizing, checks, _) = sized();
    assert_eq!(checks.switches.len(), 3, "ss_cold, sf_hot and tt");
    for (corner, points) in &checks.switches {
        for s in &sizing.switches {
            let mine: Vec<_> = points.iter().filter(|p| p.switch == s.spec.name).collect();
            assert!(
                !mine.is_empty(),
                "{} at {corner}: no point in its window",
                s.spec.name
            );
            for p in &mine {
                let err = p.ngspice / p.sizing - 1.0;
                assert!(
                    err.abs() < 0.05,
                    "{} at {corner}, {:.3} V: sizing {:.1} ohm, ngspice {:.1} ohm",
                    s.spec.name,
                    p.vch,
                    p.sizing,
                    p.ngspice
                );
            }
            let worst = mine.iter().map(|p| p.ngspice).fold(0.0, f64::max);
            println!("{} at {corner}: greatest Ron {worst:.1} ohm", s.spec.name);
            if corner == "ss_cold" {
                assert!(
                    worst <= s.spec.ron_max * 1.02,
                    "{} over its limit at ss_cold",
                    s.spec.name
                );
            }
        }
    }
}

/// Copy the tables, spoil one, and run terac size on them
fn size_with(spoil: &str, victim: &str, edit: impl Fn(&str) -> String) -> (bool, String, PathBuf) {
    let dir = common::scratch(&format!("sizing_bad_{spoil}"));
    let tables = dir.join("tables");
    std::fs::create_dir_all(&tables).unwrap();
    for entry in std::fs::read_dir(common::root().join("sizing/gmid")).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|e| e == "tsv") {
            std::fs::copy(&path, tables.join(path.file_name().unwrap())).unwrap();
        }
    }
    let victim = tables.join(victim);
    let text = std::fs::read_to_string(&victim).unwrap();
    std::fs::write(&victim, edit(&text)).unwrap();
    let out = Command::new(env!("CARGO_BIN_EXE_terac"))
        .arg("size")
        .arg("--tables")
        .arg(&tables)
        .arg("--out")
        .arg(dir.join("sizing"))
        .arg("--doc")
        .arg(dir.join("sizing.md"))
        .arg("--run")
        .arg(dir.join("run"))
        .current_dir(common::root())
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&out.stderr).to_string();
    println!("{spoil}: {}", err.trim());
    (out.status.success(), err, dir)
}

#[test]
fn terac_size_refuses_bad_tables_and_writes_nothing() {
    let cases: Vec<(&str, Box<dyn Fn(&str) -> String>, &str)> = vec![
        (
            "missing_column",
            Box::new(|t: &str| t.replacen("\tgmro\t", "\tgain\t", 1)),
            "missing column 'gmro'",
        ),
        (
            "non_numeric",
            Box::new(|t: &str| {
                let mut lines: Vec<String> = t.lines().map(str::to_string).collect();
                lines[10] = lines[10].replacen('\t', "\tx", 2);
                lines.join("\n")
            }),
            "is not a number",
        ),
        (
            "empty_sweep",
            Box::new(|t: &str| t.lines().take(3).collect::<Vec<_>>().join("\n")),
            "empty sweep",
        ),
        (
            "truncated",
            Box::new(|t: &str| t[..t.rfind('\t').unwrap()].to_string()),
            "cells where the header has",
        ),
    ];
    for (name, edit, says) in cases {
        let (ok, err, dir) = size_with(name, "nfet_01v8_tt.tsv", edit);
        assert!(!ok, "{name}: terac size passed");
        assert!(
            err.contains("nfet_01v8_tt.tsv") && err.contains(says),
            "{name}: {err}"
        );
        assert!(
            !dir.join("sizing.md").exists(),
            "{name}: a report was written"
        );
        assert!(!dir.join("sizing").exists(), "{name}: sizes were written");
    }
}

#[test]
fn terac_size_refuses_a_missing_table() {
    let dir = common::scratch("sizing_missing_table");
    let out = Command::new(env!("CARGO_BIN_EXE_terac"))
        .args(["size", "--tables"])
        .arg(dir.join("nowhere"))
        .arg("--doc")
        .arg(dir.join("sizing.md"))
        .current_dir(common::root())
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&out.stderr);
    println!("{}", err.trim());
    assert!(!out.status.success());
    assert!(err.contains("nowhere") && err.contains("_tt.tsv"), "{err}");
    assert!(!dir.join("sizing.md").exists());
}

#[test]
fn switch_sigma_agrees_with_monte_carlo_and_floor_with_the_hand_figure() {
    use terac::sizing::report::SIGMA_AGREEMENT;

    let (sizing, checks, _) = sized();
    let held = sizing
        .switches
        .iter()
        .filter(|s| s.spec.sigma_max.is_some())
        .count();
    assert_eq!(
        checks.sigma.len(),
        held,
        "one Monte Carlo figure per switch held to a sigma"
    );
    for c in &checks.sigma {
        let diff = c.ngspice / c.sizing - 1.0;
        println!(
            "{}: sigma {:.4} ohm by the sizing, {:.4} ohm over {} samples ({:+.0} %)",
            c.switch,
            c.sizing,
            c.ngspice,
            c.samples,
            diff * 100.0
        );
        assert!(
            diff.abs() <= SIGMA_AGREEMENT,
            "{} sigma off by {:+.0} %",
            c.switch,
            diff * 100.0
        );
    }
    let (sim, hand) = checks.floor.expect("the floor bench ran");
    println!(
        "resistor floor: {:.2} nV/rtHz simulated, {:.2} by hand",
        sim * 1e9,
        hand * 1e9
    );
    assert!((sim / hand - 1.0).abs() < 0.05);
}

#[test]
fn terac_size_refuses_a_table_swept_at_another_temperature() {
    for victim in ["ron_tt.tsv", "nfet_01v8_tt.tsv"] {
        let (ok, err, dir) = size_with(&format!("temp_{victim}"), victim, |t: &str| {
            t.replacen("temp 27 ", "temp 85 ", 1)
        });
        assert!(!ok, "{victim}: terac size passed");
        assert!(
            err.contains(victim) && err.contains("85 C"),
            "{victim}: {err}"
        );
        assert!(!dir.join("sizing.md").exists());
    }
}
