//! Coupling coefficients of the kit's Magic extraction

use std::fs;
use std::path::PathBuf;

use crate::error::{Error, Result};

/// The kit's Magic tech file under PDK_ROOT
pub fn tech_file() -> Result<PathBuf> {
    Ok(super::pdk_root()?.join("sky130A/libs.tech/magic/sky130A.tech"))
}

/// Met4 over met3 as Magic extracts it: area coupling in aF/um2 and edge fringe in aF/um
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Coupling {
    pub area: f64,
    pub edge: f64,
}

/// Read the met4-to-met3 overlap and side-overlap coefficients from a tech file's text: those
/// of the first extraction style's default variant, which Magic takes unless told otherwise
pub fn met4_over_met3(text: &str, shown: &str) -> Result<Coupling> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|l| l.trim() == "extract").ok_or_else(|| Error::Table {
        path: shown.into(),
        why: "no extract section".into(),
    })?;
    let end = lines[start..]
        .iter()
        .position(|l| l.trim() == "end")
        .map_or(lines.len(), |e| start + e);
    // Keep the lines that apply to the default variant: a variants line names the variants
    // that the lines after it apply to, with () for the default and * for all
    let mut default = Vec::new();
    let mut applies = true;
    for line in &lines[start..end] {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first() {
            Some(&"variants") => applies = line.contains("()") || words.get(1) == Some(&"*"),
            Some(&"style") => applies = true,
            _ if applies => default.push(*line),
            _ => {}
        }
    }
    let value = |key: &str| -> Result<f64> {
        let mut found = default.iter().filter_map(|l| {
            let words: Vec<&str> = l.split_whitespace().collect();
            match words.as_slice() {
                [k, "allm4", "metal4", "allm3", "metal3", v] if *k == key => Some(v.parse::<f64>()),
                _ => None,
            }
        });
        match (found.next(), found.next()) {
            (Some(Ok(v)), None) if v.is_finite() && v > 0.0 => Ok(v),
            (None, _) => Err(Error::Table {
                path: shown.into(),
                why: format!("no '{key} allm4 metal4 allm3 metal3' line"),
            }),
            _ => Err(Error::Table {
                path: shown.into(),
                why: format!("'{key} allm4 metal4 allm3 metal3' is given twice or is not a positive number"),
            }),
        }
    };
    Ok(Coupling {
        area: value("defaultoverlap")?,
        edge: value("defaultsideoverlap")?,
    })
}

/// The kit's met4-to-met3 coupling
pub fn kit_met4_over_met3() -> Result<Coupling> {
    let path = tech_file()?;
    let shown = path.display().to_string();
    let text = fs::read_to_string(&path).map_err(|e| Error::Io {
        path: shown.clone(),
        source: e,
    })?;
    met4_over_met3(&text, &shown)
}
