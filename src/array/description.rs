//! Array descriptions

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use super::trim::Curve;
use crate::error::{Error, Result};
use crate::tech::corner::Corner;

/// Units of every device at most, dummies aside, unless the description gives its own budget
pub const UNIT_BUDGET: usize = 512;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Res,
    Mim,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum SpreadKind {
    Rc,
    Res,
    Cap,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnitEntry {
    /// MiM unit: capm w and l in um
    pub w: Option<f64>,
    pub l: Option<f64>,
    /// Resistor unit: strip width and body length in um
    pub width: Option<f64>,
    pub length: Option<f64>,
}

/// The resistor whose spread joins the capacitor's in an R·C spread
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ResistorEntry {
    pub width: f64,
    pub length: f64,
    pub units: usize,
    /// Nominal resistance in ohm
    pub value: f64,
}

/// The MiM unit whose spread joins the resistor's in an R·C spread
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapacitorEntry {
    pub w: f64,
    pub l: f64,
    pub units: usize,
    /// Nominal capacitance in farad
    pub value: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(untagged)]
pub enum OverheadEntry {
    /// Least and greatest overhead, at every corner and code
    Range([f64; 2]),
    /// A table per corner against the relative level, as `terac size` writes it
    File(String),
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TrimEntry {
    pub bits: u32,
    pub tolerance: f64,
    pub margin: f64,
    pub spread: SpreadKind,
    /// Limits file whose corners the trim covers
    pub corners: String,
    pub overhead: OverheadEntry,
    pub resistor: Option<ResistorEntry>,
    pub capacitor: Option<CapacitorEntry>,
    /// Switch of the sizes file that the trim gates take
    pub switch: String,
    /// Sizes file of the sizing
    pub sizes: String,
    /// Common mode of a resistor array's trim gates, in V
    pub common_mode: Option<f64>,
}

/// A compiled array description
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Description {
    pub name: String,
    pub kind: Kind,
    pub unit: UnitEntry,
    pub ratio: Vec<f64>,
    /// Device names, one per ratio entry
    pub names: Option<Vec<String>>,
    /// Value of the first device at nominal, in farad or ohm
    pub nominal: Option<f64>,
    /// Units of the first device that give the nominal value
    pub nominal_units: Option<usize>,
    pub budget: Option<usize>,
    pub trim: Option<TrimEntry>,
}

pub(crate) fn refused(path: &Path, why: impl Into<String>) -> Error {
    Error::Array {
        path: path.display().to_string(),
        why: why.into(),
    }
}

/// Read and check a description; paths in it are taken relative to its folder
pub fn read(path: &Path) -> Result<Description> {
    let text = fs::read_to_string(path).map_err(|e| Error::Io {
        path: path.display().to_string(),
        source: e,
    })?;
    let desc: Description = toml::from_str(&text).map_err(|e| refused(path, e.to_string()))?;
    if desc.name.is_empty() || !desc.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(refused(path, format!("name '{}' is not a cell name", desc.name)));
    }
    if let Some(names) = &desc.names
        && names.len() != desc.ratio.len()
    {
        return Err(refused(
            path,
            format!("{} names for {} ratio entries", names.len(), desc.ratio.len()),
        ));
    }
    match (desc.kind, &desc.unit) {
        (Kind::Mim, UnitEntry { w: Some(_), l: Some(_), width: None, length: None }) => {}
        (Kind::Res, UnitEntry { w: None, l: None, width: Some(_), length: Some(_) }) => {}
        (Kind::Mim, _) => return Err(refused(path, "a MiM unit gives w and l, and nothing else")),
        (Kind::Res, _) => return Err(refused(path, "a resistor unit gives width and length, and nothing else")),
    }
    if desc.nominal.is_some() == desc.nominal_units.is_some() {
        return Err(refused(path, "give either nominal or nominal_units"));
    }
    if let Some(v) = desc.nominal
        && !(v.is_finite() && v > 0.0)
    {
        return Err(refused(path, format!("nominal = {v} is not a positive value")));
    }
    if let Some(t) = &desc.trim {
        if t.bits != 2 {
            return Err(refused(path, format!("trim bits = {}; the compiler makes 2-bit trims only", t.bits)));
        }
        if desc.ratio.iter().any(|r| {
            let multiple = r / desc.ratio[0];
            (multiple - multiple.round()).abs() > 1e-9
        }) {
            return Err(refused(path, "a trimmed array takes a ratio of whole multiples of its first device"));
        }
        match (desc.kind, t.spread, &t.resistor, &t.capacitor) {
            (Kind::Mim, SpreadKind::Cap, None, None) => {}
            (Kind::Mim, SpreadKind::Rc, Some(_), None) => {}
            (Kind::Res, SpreadKind::Res, None, None) => {}
            (Kind::Res, SpreadKind::Rc, None, Some(_)) => {}
            _ => {
                return Err(refused(
                    path,
                    "spread: a MiM array takes \"cap\", or \"rc\" with its resistor; a resistor array takes \
                     \"res\", or \"rc\" with its capacitor",
                ));
            }
        }
    }
    Ok(desc)
}

impl Description {
    pub fn device_names(&self) -> Vec<String> {
        match &self.names {
            Some(n) => n.clone(),
            None => (0..self.ratio.len())
                .map(|i| ((b'a' + i as u8) as char).to_string())
                .collect(),
        }
    }

    /// Whole multiples of the first device
    pub fn multiples(&self) -> Vec<usize> {
        self.ratio.iter().map(|r| (r / self.ratio[0]).round() as usize).collect()
    }
}

pub(crate) fn relative(base: &Path, file: &str) -> PathBuf {
    base.parent().unwrap_or(Path::new(".")).join(file)
}

/// Overhead file as `terac size` writes it
#[derive(Debug, Deserialize)]
struct OverheadFile {
    c1_rel: Vec<f64>,
    corner: BTreeMap<String, OverheadCorner>,
}

#[derive(Debug, Deserialize)]
struct OverheadCorner {
    overhead: Vec<f64>,
}

/// The overhead curves at every corner, or two constant curves for a range
pub(crate) fn overheads(path: &Path, entry: &OverheadEntry, corners: &[Corner]) -> Result<BTreeMap<String, Vec<(String, Curve)>>> {
    let mut out = BTreeMap::new();
    match entry {
        OverheadEntry::Range([low, high]) => {
            if !(low.is_finite() && high.is_finite() && *low > 0.0 && low <= high) {
                return Err(refused(path, format!("overhead [{low}, {high}] is not a rising pair of positive values")));
            }
            for c in corners {
                out.insert(
                    c.name.clone(),
                    vec![("least".into(), Curve::constant(*low)), ("greatest".into(), Curve::constant(*high))],
                );
            }
        }
        OverheadEntry::File(file) => {
            let file = relative(path, file);
            let shown = file.display().to_string();
            let text = fs::read_to_string(&file).map_err(|e| Error::Io {
                path: shown.clone(),
                source: e,
            })?;
            let table: OverheadFile = toml::from_str(&text).map_err(|e| Error::Table {
                path: shown.clone(),
                why: e.to_string(),
            })?;
            for c in corners {
                let at = table.corner.get(&c.name).ok_or_else(|| Error::Table {
                    path: shown.clone(),
                    why: format!("no overhead for corner {}", c.name),
                })?;
                if at.overhead.len() != table.c1_rel.len() {
                    return Err(Error::Table {
                        path: shown.clone(),
                        why: format!("corner {} has {} values for {} levels", c.name, at.overhead.len(), table.c1_rel.len()),
                    });
                }
                if at.overhead.iter().any(|o| !(o.is_finite() && *o >= 1.0)) {
                    return Err(Error::Table {
                        path: shown.clone(),
                        why: format!("corner {} has an overhead below one or not a number", c.name),
                    });
                }
                let curve = Curve::new(table.c1_rel.iter().copied().zip(at.overhead.iter().copied()).collect())
                    .map_err(|e| Error::Table {
                        path: shown.clone(),
                        why: e.to_string(),
                    })?;
                out.insert(c.name.clone(), vec![("table".into(), curve)]);
            }
        }
    }
    Ok(out)
}

/// Array descriptions in a folder, by name, without the library description
pub fn descriptions(folder: &Path, library: &Path) -> Result<Vec<PathBuf>> {
    let entries = fs::read_dir(folder).map_err(|e| Error::Io {
        path: folder.display().to_string(),
        source: e,
    })?;
    let mut out: Vec<PathBuf> = entries
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .filter(|p| p.file_name() != library.file_name())
        .collect();
    out.sort();
    Ok(out)
}
