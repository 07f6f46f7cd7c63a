//! terac build on described cases
#![allow(dead_code)]

use std::path::Path;
use std::process::Command;

use super::{root, scratch};

/// Run terac build on a description of tests/cases and return (success, stderr, files written)
pub fn build(case: &str, out: &Path) -> (bool, String, usize) {
    let output = Command::new(env!("CARGO_BIN_EXE_terac"))
        .args(["build", "--cells"])
        .arg(root().join("tests/cases").join(case))
        .arg("--out")
        .arg(out)
        .output()
        .expect("terac runs");
    let written = files_under(out);
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
        written,
    )
}

/// Files anywhere under a folder, none where it does not exist
fn files_under(dir: &Path) -> usize {
    let Ok(entries) = std::fs::read_dir(dir) else {
        return 0;
    };
    entries
        .flatten()
        .map(|e| {
            if e.path().is_dir() {
                files_under(&e.path())
            } else {
                1
            }
        })
        .sum()
}

/// Build every bad description, each in a run folder named by `run` and the case, and fail
/// naming every case that succeeded, wrote a file or did not say each of its parts. Every
/// case runs before the judging, so that one report names every failure.
pub fn refuse_each(run: &str, cases: &[(&str, &[&str])]) {
    let mut failures = Vec::new();
    for &(case, says) in cases {
        let out = scratch(&format!("{run}{case}"));
        let (ok, stderr, written) = build(case, &out);
        println!("{case}: {}", stderr.trim());
        if ok {
            failures.push(format!("{case} must fail"));
        }
        for part in says {
            if !stderr.contains(part) {
                failures.push(format!("{case} must say '{part}', said: {}", stderr.trim()));
            }
        }
        if written != 0 {
            failures.push(format!(
                "{case} wrote {written} files; it must write no view"
            ));
        }
    }
    assert!(failures.is_empty(), "{failures:#?}");
}
