//! Time-constant overhead per C1 level

use super::circuit::HalfCircuit;
use super::design::Corner;
use super::ota::AtCorner;
use crate::error::{Error, Result};

// C1 levels against 20 pF, in hundredths
pub const LEVEL_FIRST: u32 = 55;
pub const LEVEL_LAST: u32 = 150;
pub const LEVEL_STEP: u32 = 5;

/// The C1 levels of the overhead file, 0.55 to 1.50 in steps of 0.05
pub fn levels() -> Vec<f64> {
    (LEVEL_FIRST..=LEVEL_LAST)
        .step_by(LEVEL_STEP as usize)
        .map(|k| k as f64 / 100.0)
        .collect()
}

/// The overhead τ/(R·C1) of every corner at each C1 level
#[derive(Debug, Clone, PartialEq)]
pub struct Overhead {
    pub c1_rel: Vec<f64>,
    pub corners: Vec<(String, Vec<f64>)>,
}

/// Overhead of a corner's loop with C1 at a level of its drawn value
///
/// The loop keeps the corner's R and C spread, so C1 is the corner's capacitor times
/// the level, and the overhead is over RIN·C1 at that R and C.
pub fn at_level(circuit: &HalfCircuit, level: f64) -> Option<f64> {
    let mut scaled = *circuit;
    scaled.c1 = circuit.c1 * level;
    scaled.tau().map(|(tau, _)| tau / (scaled.rin * scaled.c1))
}

/// The overhead of every corner at every level; a level without a time constant is NaN
pub fn table(at: &[AtCorner]) -> Overhead {
    let c1_rel = levels();
    let corners = at
        .iter()
        .map(|a| {
            let values = c1_rel
                .iter()
                .map(|&level| at_level(&a.loop_circuit, level).unwrap_or(f64::NAN))
                .collect();
            (a.corner.clone(), values)
        })
        .collect();
    Overhead { c1_rel, corners }
}

fn refuse(why: String) -> Error {
    Error::Sizing {
        why: format!("overhead per C1 level: {why}"),
    }
}

/// Every corner of the limits file once and no other, each value finite and above one,
/// and falling as C1 rises, because the OTA adds a nearly fixed time to τ
pub fn check(overhead: &Overhead, corners: &[Corner]) -> Result<()> {
    let grid = &overhead.c1_rel;
    if grid.is_empty() {
        return Err(refuse("no C1 level".into()));
    }
    if grid.iter().any(|l| !(l.is_finite() && *l > 0.0)) {
        return Err(refuse(format!(
            "a C1 level is not a positive number: {grid:?}"
        )));
    }
    if grid.windows(2).any(|w| w[1] <= w[0]) {
        return Err(refuse(format!("the C1 levels do not rise: {grid:?}")));
    }

    // Take every corner of the limits file once
    for c in corners {
        let count = overhead
            .corners
            .iter()
            .filter(|(name, _)| *name == c.name)
            .count();
        if count != 1 {
            return Err(refuse(format!(
                "corner {} appears {count} times, not once",
                c.name
            )));
        }
    }
    if let Some((name, _)) = overhead
        .corners
        .iter()
        .find(|(name, _)| !corners.iter().any(|c| c.name == *name))
    {
        return Err(refuse(format!(
            "corner {name} is not a corner of the limits file"
        )));
    }

    // Check each corner's values against the grid
    for (name, values) in &overhead.corners {
        if values.len() != grid.len() {
            return Err(refuse(format!(
                "corner {name} has {} values for {} levels",
                values.len(),
                grid.len()
            )));
        }
        for (level, value) in grid.iter().zip(values) {
            if !(value.is_finite() && *value > 1.0) {
                return Err(refuse(format!(
                    "corner {name} at {level:.2}: overhead {value} is not a number above one"
                )));
            }
        }
        for (k, w) in values.windows(2).enumerate() {
            if w[1] >= w[0] {
                return Err(refuse(format!(
                    "corner {name}: overhead {:.5} at {:.2} does not fall to {:.5} at {:.2}",
                    w[0],
                    grid[k],
                    w[1],
                    grid[k + 1]
                )));
            }
        }
    }
    Ok(())
}

/// The overhead rounded to the five decimals of the file
pub fn rounded(overhead: &Overhead) -> Overhead {
    let round = |v: f64| (v * 1e5).round() / 1e5;
    Overhead {
        c1_rel: overhead.c1_rel.clone(),
        corners: overhead
            .corners
            .iter()
            .map(|(name, values)| (name.clone(), values.iter().map(|&v| round(v)).collect()))
            .collect(),
    }
}
