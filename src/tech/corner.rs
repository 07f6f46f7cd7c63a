//! Corners of a specification

use std::fs;
use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};

/// Resistor or capacitor setting of a corner
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Spread {
    Low,
    #[serde(alias = "typical")]
    Typical,
    High,
}

impl Spread {
    pub fn name(self) -> &'static str {
        match self {
            Spread::Low => "low",
            Spread::Typical => "typical",
            Spread::High => "high",
        }
    }
}

/// One corner of a specification
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    #[serde(default = "typical")]
    pub res: Spread,
    #[serde(default = "typical")]
    pub cap: Spread,
}

fn typical() -> Spread {
    Spread::Typical
}

impl Corner {
    pub fn kelvin(&self) -> f64 {
        self.temp + 273.15
    }
}

#[derive(Deserialize)]
struct Limits {
    #[serde(default)]
    corner: Vec<Corner>,
}

/// Read the corners of a limits file; a file without corners is an error
pub fn read(path: &Path) -> Result<Vec<Corner>> {
    let shown = path.display().to_string();
    let text = fs::read_to_string(path).map_err(|e| Error::Io {
        path: shown.clone(),
        source: e,
    })?;
    let limits: Limits = toml::from_str(&text).map_err(|e| Error::Description {
        path: shown.clone(),
        why: e.to_string(),
    })?;
    if limits.corner.is_empty() {
        return Err(Error::Description {
            path: shown,
            why: "names no corner".into(),
        });
    }
    for (i, c) in limits.corner.iter().enumerate() {
        if limits.corner[..i].iter().any(|o| o.name == c.name) {
            return Err(Error::Description {
                path: shown,
                why: format!("corner '{}' is given twice", c.name),
            });
        }
    }
    Ok(limits.corner)
}
