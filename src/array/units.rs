//! Ratio to unit counts

use crate::error::{Error, Result};

fn refused(why: String) -> Error {
    Error::Trim { why }
}

/// Whole unit counts in the ratio asked. With `first` the first device takes that many units
/// and the others must come out whole; without it the least whole counts are taken. Either
/// way the total must stay within the budget.
pub fn counts(ratio: &[f64], first: Option<usize>, budget: usize) -> Result<Vec<usize>> {
    if ratio.is_empty() {
        return Err(refused("the ratio names no device".into()));
    }
    if let Some(r) = ratio.iter().find(|r| !(r.is_finite() && **r > 0.0)) {
        return Err(refused(format!("ratio entry {r} is not a positive number")));
    }
    let shown = ratio
        .iter()
        .map(|r| format!("{r}"))
        .collect::<Vec<_>>()
        .join(" : ");
    let whole = |n0: usize| -> Option<Vec<usize>> {
        let mut out = Vec::new();
        for r in ratio {
            let units = n0 as f64 * r / ratio[0];
            let nearest = units.round();
            if (units - nearest).abs() > 1e-9 * units.max(1.0) || nearest < 1.0 {
                return None;
            }
            out.push(nearest as usize);
        }
        Some(out)
    };
    let found = match first {
        Some(0) => return Err(refused("the nominal unit count must be at least 1".into())),
        Some(n0) => whole(n0).ok_or_else(|| {
            refused(format!(
                "the ratio {shown} with {n0} units in the first device gives a device a part of a unit"
            ))
        })?,
        None => (1..=budget)
            .find_map(whole)
            .ok_or_else(|| {
                refused(format!(
                    "the ratio {shown} has no whole unit counts within the budget of {budget} units"
                ))
            })?,
    };
    let total: usize = found.iter().sum();
    if total > budget {
        return Err(refused(format!(
            "the ratio {shown} needs {total} units, more than the budget of {budget}"
        )));
    }
    Ok(found)
}
