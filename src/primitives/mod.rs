//! Primitive cells

pub mod chopper;
pub mod guard_ring;
pub mod mim_array;
pub mod mos;
pub mod placement;
pub mod res_strip;
pub mod tgate;

use crate::error::{Error, Result};
use crate::layout::Cell;
use crate::netlist::Subckt;

/// A finished cell: layout and netlist made from one device list
#[derive(Debug, Clone)]
pub struct Built {
    pub layout: Cell,
    pub netlist: Subckt,
    /// Ports that are ground or substrate nets
    pub ground: Vec<String>,
    /// Ports that are supply nets, such as an n-well ring
    pub power: Vec<String>,
}

/// One device of a unit array: a name that prefixes its ports, the key that places it, and its
/// number of equal units
#[derive(Debug, Clone, PartialEq)]
pub struct UnitDevice {
    pub name: String,
    pub key: char,
    pub units: usize,
}

/// Check the devices of an array: at least one device, each with units, no name or key twice,
/// and names that can prefix a net without clashing with the cell's own nets
pub(crate) fn check_devices(cell: &str, devices: &[UnitDevice], own_nets: &[&str]) -> Result<()> {
    if devices.is_empty() {
        return Err(Error::Cell {
            cell: cell.into(),
            why: "has no devices".into(),
        });
    }
    for (i, d) in devices.iter().enumerate() {
        let (name, key, units) = (d.name.as_str(), d.key, d.units);
        if units == 0 {
            return Err(Error::Units {
                device: name.into(),
                units: 0,
            });
        }
        if devices[..i].iter().any(|o| o.key == key || o.name == name) {
            return Err(Error::Cell {
                cell: cell.into(),
                why: format!("device '{name}' repeats a name or key"),
            });
        }
        if name.is_empty()
            || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
            || own_nets.contains(&name)
        {
            return Err(Error::Cell {
                cell: cell.into(),
                why: format!("device name '{name}' is not a usable net prefix"),
            });
        }
    }
    Ok(())
}
