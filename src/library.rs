//! Library descriptions and the build

use std::fs;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::layout::{gds, lef};
use crate::primitives::mim_array::MimArray;
use crate::primitives::res_strip::StripArray;
use crate::primitives::{Built, UnitDevice};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Description {
    #[serde(default)]
    strip_array: Vec<StripArrayEntry>,
    #[serde(default)]
    mim_array: Vec<MimArrayEntry>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct StripArrayEntry {
    name: String,
    width: f64,
    unit_length: f64,
    pattern: String,
    devices: Vec<DeviceEntry>,
    #[serde(default)]
    nwell_ring: bool,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MimArrayEntry {
    name: String,
    unit: UnitEntry,
    cols: usize,
    rows: usize,
    devices: Vec<DeviceEntry>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct UnitEntry {
    w: f64,
    l: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceEntry {
    name: String,
    key: char,
    units: usize,
}

fn unit_devices(entries: &[DeviceEntry]) -> Vec<UnitDevice> {
    entries
        .iter()
        .map(|d| UnitDevice {
            name: d.name.clone(),
            key: d.key,
            units: d.units,
        })
        .collect()
}

/// One described array, checked and ready to build
#[derive(Debug, Clone)]
pub enum Array {
    Strip(StripArray),
    Mim(MimArray),
}

impl Array {
    pub fn name(&self) -> &str {
        match self {
            Array::Strip(a) => &a.name,
            Array::Mim(a) => &a.name,
        }
    }

    pub fn build(&self) -> Result<Built> {
        match self {
            Array::Strip(a) => a.build(),
            Array::Mim(a) => a.build(),
        }
    }
}

/// Read a library description and check every array in it, in the order described
pub fn arrays(path: &Path) -> Result<Vec<Array>> {
    let text = fs::read_to_string(path).map_err(|e| Error::Io {
        path: path.display().to_string(),
        source: e,
    })?;
    let desc: Description = toml::from_str(&text).map_err(|e| Error::Description {
        path: path.display().to_string(),
        why: e.to_string(),
    })?;
    let mut arrays: Vec<Array> = Vec::new();
    for e in &desc.strip_array {
        let devices = unit_devices(&e.devices);
        let mut array = StripArray::new(&e.name, e.width, e.unit_length, devices, &e.pattern)?;
        array.nwell_ring = e.nwell_ring;
        arrays.push(Array::Strip(array));
    }
    for e in &desc.mim_array {
        let devices = unit_devices(&e.devices);
        let array = MimArray::new(&e.name, e.unit.w, e.unit.l, devices, e.cols, e.rows)?;
        arrays.push(Array::Mim(array));
    }
    if arrays.is_empty() {
        return Err(Error::Description {
            path: path.display().to_string(),
            why: "describes no cell".into(),
        });
    }
    for (i, a) in arrays.iter().enumerate() {
        if arrays[..i].iter().any(|o| o.name() == a.name()) {
            return Err(Error::Description {
                path: path.display().to_string(),
                why: format!("cell '{}' is described twice", a.name()),
            });
        }
    }
    Ok(arrays)
}

/// Read a library description and build every cell in memory
pub fn build_all(path: &Path) -> Result<Vec<Built>> {
    arrays(path)?.iter().map(Array::build).collect()
}

/// Paths of the three views of a cell under an output folder
pub fn view_paths(out: &Path, cell: &str) -> [PathBuf; 3] {
    [
        out.join("gds").join(format!("{cell}.gds")),
        out.join("spice").join(format!("{cell}.spice")),
        out.join("lef").join(format!("{cell}.lef")),
    ]
}

/// Write the views of cells that were all built without error
pub fn write_all(cells: &[Built], out: &Path) -> Result<()> {
    for sub in ["gds", "spice", "lef"] {
        let dir = out.join(sub);
        fs::create_dir_all(&dir).map_err(|e| Error::Io {
            path: dir.display().to_string(),
            source: e,
        })?;
    }
    for c in cells {
        let [g, s, l] = view_paths(out, &c.layout.name);
        gds::write(&c.layout, &g)?;
        fs::write(&s, c.netlist.to_spice()).map_err(|e| Error::Io {
            path: s.display().to_string(),
            source: e,
        })?;
        lef::write(&c.layout, &c.netlist.ports, &c.ground, &c.power, &l)?;
    }
    Ok(())
}
