//! Primitive cells

pub mod guard_ring;
pub mod mim_array;
pub mod placement;
pub mod res_strip;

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
