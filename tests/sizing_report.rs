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
        "{} differs from what terac size writes ({}). Run terac size and commit the new copy only \
         when a change of the tables, the corners or the design values explains every change in \
         it: a fault in the sizing code would otherwise become the new expected output",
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
fn size_with(spoil: &str, victim: &str, edit: Edit) -> (bool, String, PathBuf) {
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

/// A spoiling edit of one table
type Edit = Box<dyn Fn(&str) -> String>;

/// Replace text that the table must hold
fn swap(old: &'static str, new: &'static str) -> Edit {
    Box::new(move |t: &str| {
        assert!(t.contains(old), "the table has no '{old}'");
        t.replacen(old, new, 1)
    })
}

/// Rewrite the lines of a table, keeping its final newline
fn lines(edit: impl Fn(&mut Vec<String>) + 'static) -> Edit {
    Box::new(move |t: &str| {
        let mut lines: Vec<String> = t.lines().map(str::to_string).collect();
        edit(&mut lines);
        lines.join("\n") + "\n"
    })
}

/// Negate the cell of one column on one line
fn negate(line: usize, column: usize) -> Edit {
    lines(move |l| {
        let mut cells: Vec<String> = l[line].split('\t').map(str::to_string).collect();
        cells[column] = format!("-{}", cells[column]);
        l[line] = cells.join("\t");
    })
}

/// Set the cell of one column on one line
fn set(line: usize, column: usize, value: &'static str) -> Edit {
    lines(move |l| {
        let mut cells: Vec<String> = l[line].split('\t').map(str::to_string).collect();
        cells[column] = value.to_string();
        l[line] = cells.join("\t");
    })
}

/// Refuse each spoiled table with its own message, and write nothing
fn refused(cases: Vec<(&str, &str, Edit, &str)>) {
    for (name, victim, edit, says) in cases {
        let (ok, err, dir) = size_with(name, victim, edit);
        assert!(!ok, "{name}: terac size passed");
        assert!(err.contains(victim) && err.contains(says), "{name}: {err}");
        assert!(
            !dir.join("sizing.md").exists(),
            "{name}: a report was written"
        );
        assert!(!dir.join("sizing").exists(), "{name}: sizes were written");
    }
}

#[test]
fn terac_size_refuses_bad_tables_and_writes_nothing() {
    let gmid = "nfet_01v8_tt.tsv";
    refused(vec![
        (
            "missing_column",
            gmid,
            swap("\tgmro\t", "\tgain\t"),
            "missing column 'gmro'",
        ),
        (
            "non_numeric",
            gmid,
            lines(|l| l[10] = l[10].replacen('\t', "\tx", 2)),
            "is not a number",
        ),
        ("empty_sweep", gmid, lines(|l| l.truncate(3)), "empty sweep"),
        (
            "short_row",
            gmid,
            Box::new(|t: &str| t[..t.rfind('\t').unwrap()].to_string() + "\n"),
            "cells where the header has",
        ),
        (
            "truncated",
            gmid,
            Box::new(|t: &str| t[..t.len() - 3].to_string()),
            "does not end in a newline",
        ),
        (
            "gate_capacitance_negative",
            gmid,
            negate(8, 8),
            "line 9: id_w, vn10k_w and cgg_w must be positive",
        ),
        (
            "gate_voltage_falls",
            gmid,
            lines(|l| l.swap(8, 9)),
            "line 10: vgs does not rise",
        ),
    ]);
}

#[test]
fn terac_size_refuses_bad_switch_mismatch_and_spread_tables() {
    let (ron, mismatch, spread) = ("ron_tt.tsv", "ron_mismatch.tsv", "rc_spread.tsv");
    refused(vec![
        (
            "conductance_negative",
            ron,
            negate(9, 1),
            "line 10: negative conductance",
        ),
        (
            "channel_voltage_falls",
            ron,
            lines(|l| l.swap(9, 10)),
            "line 11: vch does not rise",
        ),
        (
            "switch_one_point",
            ron,
            lines(|l| l.truncate(4)),
            "empty sweep: one point",
        ),
        (
            "one_sample",
            mismatch,
            swap(" samples 200 ", " samples 1 "),
            "fewer than two samples",
        ),
        (
            "sigma_negative",
            mismatch,
            negate(5, 3),
            "line 6: mean and sigma must be positive",
        ),
        (
            "mean_zero",
            mismatch,
            set(5, 2, "0"),
            "line 6: mean and sigma must be positive",
        ),
        (
            "resistor_negative",
            spread,
            negate(5, 4),
            "line 6: relative values must be positive",
        ),
        (
            "capacitor_zero",
            spread,
            set(3, 5, "0"),
            "line 4: relative values must be positive",
        ),
        (
            "no_low",
            spread,
            lines(|l| {
                l.remove(3);
            }),
            "has no 'low' row",
        ),
        (
            "no_typical",
            spread,
            lines(|l| {
                l.remove(4);
            }),
            "has no 'typical' row",
        ),
        (
            "no_high",
            spread,
            lines(|l| {
                l.remove(5);
            }),
            "has no 'high' row",
        ),
    ]);
}

#[test]
fn terac_size_refuses_a_header_that_disagrees_with_the_sizing() {
    let (gmid, ron, mismatch) = ("nfet_01v8_tt.tsv", "ron_tt.tsv", "ron_mismatch.tsv");
    refused(vec![
        (
            "gmid_finger",
            gmid,
            swap(" w 5 ", " w 4 "),
            "4 um fingers, but the sizing draws 5 um fingers",
        ),
        (
            "ron_finger",
            ron,
            swap(" w 5 ", " w 4 "),
            "4 um fingers, but the sizing draws 5 um fingers",
        ),
        (
            "mismatch_finger",
            mismatch,
            swap(" w 5 ", " w 4 "),
            "4 um fingers, but the sizing draws 5 um fingers",
        ),
        (
            "gmid_process",
            gmid,
            swap(" process tt ", " process ff "),
            "process 'ff', but corner tt takes process 'tt'",
        ),
        (
            "ron_process",
            ron,
            swap(" process tt ", " process ss "),
            "process 'ss', but corner tt takes process 'tt'",
        ),
        (
            "mismatch_process",
            mismatch,
            swap(" process tt_mm ", " process tt "),
            "process 'tt', but corner tt takes process 'tt_mm'",
        ),
        (
            "mismatch_corner",
            mismatch,
            swap("# corner tt ", "# corner ss_cold "),
            "corner is 'ss_cold', expected 'tt'",
        ),
        (
            "mismatch_ln",
            mismatch,
            swap(" ln 0.15 ", " ln 0.18 "),
            "ln = 0.18, lp = 0.35, but",
        ),
        (
            "mismatch_lp",
            mismatch,
            swap(" lp 0.35 ", " lp 0.5 "),
            "ln = 0.15, lp = 0.5, but",
        ),
        (
            "ron_ln",
            "ron_ss_hot.tsv",
            swap(" ln 0.15 ", " ln 0.18 "),
            "ln = 0.18, lp = 0.35, but",
        ),
        (
            "ron_lp",
            "ron_ss_hot.tsv",
            swap(" lp 0.35\n", " lp 0.5\n"),
            "ln = 0.15, lp = 0.5, but",
        ),
    ]);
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
    use terac::sizing::Verdict;
    use terac::sizing::report::sigma_verdict;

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
            sigma_verdict(c.sizing, c.ngspice) == Verdict::Met,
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
fn terac_size_refuses_a_table_swept_at_another_temperature_or_supply() {
    for victim in ["ron_tt.tsv", "nfet_01v8_tt.tsv", "ron_mismatch.tsv"] {
        refused(vec![
            (
                &format!("temp_{victim}"),
                victim,
                swap(" temp 27 ", " temp 85 "),
                "85 C, but corner tt is 1.8 V and 27 C",
            ),
            (
                &format!("vdd_{victim}"),
                victim,
                swap(" vdd 1.8 ", " vdd 1.62 "),
                "1.62 V and 27 C, but corner tt is 1.8 V and 27 C",
            ),
        ]);
    }
}
