//! SKY130 technology facts

use crate::error::{Error, Result};

pub mod body;
pub mod corner;
pub mod magic;
pub mod mos;
pub mod rules;

/// Manufacturing grid in nm
pub const GRID: i64 = 5;

/// A drawn GDS layer and datatype
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub gds: i16,
    pub datatype: i16,
}

impl Layer {
    const fn new(name: &'static str, gds: i16, datatype: i16) -> Self {
        Layer {
            name,
            gds,
            datatype,
        }
    }
}

// Front end
pub const NWELL: Layer = Layer::new("nwell", 64, 20);
pub const DIFF: Layer = Layer::new("diff", 65, 20);
pub const TAP: Layer = Layer::new("tap", 65, 44);
pub const POLY: Layer = Layer::new("poly", 66, 20);
pub const POLY_RES: Layer = Layer::new("poly.res", 66, 13);
pub const LICON: Layer = Layer::new("licon1", 66, 44);
pub const NPC: Layer = Layer::new("npc", 95, 20);
pub const PSDM: Layer = Layer::new("psdm", 94, 20);
pub const NSDM: Layer = Layer::new("nsdm", 93, 44);
pub const URPM: Layer = Layer::new("urpm", 79, 20);
pub const LVTN: Layer = Layer::new("lvtn", 125, 44);

// Interconnect
pub const LI1: Layer = Layer::new("li1", 67, 20);
pub const LI1_LABEL: Layer = Layer::new("li1.label", 67, 5);
pub const LI1_PIN: Layer = Layer::new("li1.pin", 67, 16);
pub const MCON: Layer = Layer::new("mcon", 67, 44);
pub const MET1: Layer = Layer::new("met1", 68, 20);
pub const MET1_LABEL: Layer = Layer::new("met1.label", 68, 5);
pub const MET1_PIN: Layer = Layer::new("met1.pin", 68, 16);
pub const VIA: Layer = Layer::new("via", 68, 44);
pub const MET2: Layer = Layer::new("met2", 69, 20);
pub const MET2_LABEL: Layer = Layer::new("met2.label", 69, 5);
pub const MET2_PIN: Layer = Layer::new("met2.pin", 69, 16);
pub const VIA2: Layer = Layer::new("via2", 69, 44);
pub const MET3: Layer = Layer::new("met3", 70, 20);
pub const MET3_LABEL: Layer = Layer::new("met3.label", 70, 5);
pub const MET3_PIN: Layer = Layer::new("met3.pin", 70, 16);
pub const VIA3: Layer = Layer::new("via3", 70, 44);
pub const MET4: Layer = Layer::new("met4", 71, 20);
pub const MET4_LABEL: Layer = Layer::new("met4.label", 71, 5);
pub const MET4_PIN: Layer = Layer::new("met4.pin", 71, 16);

// MiM capacitor top plate of cap_mim_m3_1, over met3
pub const CAPM: Layer = Layer::new("capm", 89, 44);

/// Every layer that the generators draw
pub const LAYERS: [Layer; 31] = [
    NWELL, DIFF, TAP, LVTN, POLY, POLY_RES, LICON, NPC, PSDM, NSDM, URPM, LI1, LI1_LABEL, LI1_PIN,
    MCON, MET1, MET1_LABEL, MET1_PIN, VIA, MET2, MET2_LABEL, MET2_PIN, VIA2, MET3, MET3_LABEL,
    MET3_PIN, VIA3, MET4, MET4_LABEL, MET4_PIN, CAPM,
];

/// Routing layers that carry nets, with the LEF name, pin and label layers
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Metal {
    pub drawn: Layer,
    pub pin: Layer,
    pub label: Layer,
    pub lef_name: &'static str,
}

pub const METALS: [Metal; 5] = [
    Metal {
        drawn: LI1,
        pin: LI1_PIN,
        label: LI1_LABEL,
        lef_name: "li1",
    },
    Metal {
        drawn: MET1,
        pin: MET1_PIN,
        label: MET1_LABEL,
        lef_name: "met1",
    },
    Metal {
        drawn: MET2,
        pin: MET2_PIN,
        label: MET2_LABEL,
        lef_name: "met2",
    },
    Metal {
        drawn: MET3,
        pin: MET3_PIN,
        label: MET3_LABEL,
        lef_name: "met3",
    },
    Metal {
        drawn: MET4,
        pin: MET4_PIN,
        label: MET4_LABEL,
        lef_name: "met4",
    },
];

pub fn metal_of(layer: Layer) -> Option<Metal> {
    METALS
        .iter()
        .copied()
        .find(|m| m.drawn == layer || m.pin == layer || m.label == layer)
}

/// The folder of the kit's installation, PDK_ROOT
pub fn pdk_root() -> Result<std::path::PathBuf> {
    std::env::var("PDK_ROOT")
        .map(std::path::PathBuf::from)
        .map_err(|_| Error::Bench {
            why: "PDK_ROOT is not set".into(),
        })
}

/// Convert a length in µm to nm, refusing values off the 5 nm grid
pub fn to_grid(what: &str, um: f64) -> Result<i64> {
    if !um.is_finite() || um <= 0.0 {
        return Err(Error::Size {
            what: what.to_string(),
            value: um,
            why: "must be a positive length".into(),
        });
    }
    let nm = um * 1000.0;
    let rounded = nm.round();
    if (nm - rounded).abs() > 1e-6 || rounded as i64 % GRID != 0 {
        return Err(Error::Size {
            what: what.to_string(),
            value: um,
            why: format!("is off the {} nm grid", GRID),
        });
    }
    Ok(rounded as i64)
}

/// The fixed widths of sky130_fd_pr__res_xhigh_po
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum ResWidth {
    W0p35,
    W0p69,
    W1p41,
    W2p85,
    W5p73,
}

impl ResWidth {
    pub const ALL: [ResWidth; 5] = [
        ResWidth::W0p35,
        ResWidth::W0p69,
        ResWidth::W1p41,
        ResWidth::W2p85,
        ResWidth::W5p73,
    ];

    /// Drawn width in nm
    pub fn nm(self) -> i64 {
        match self {
            ResWidth::W0p35 => 350,
            ResWidth::W0p69 => 690,
            ResWidth::W1p41 => 1410,
            ResWidth::W2p85 => 2850,
            ResWidth::W5p73 => 5730,
        }
    }

    pub fn um(self) -> f64 {
        self.nm() as f64 / 1000.0
    }

    /// Contact slots that fit across one head
    pub fn head_slots(self) -> i64 {
        match self {
            ResWidth::W0p35 | ResWidth::W0p69 => 1,
            ResWidth::W1p41 => 2,
            ResWidth::W2p85 => 4,
            ResWidth::W5p73 => 8,
        }
    }

    /// The kit's subcircuit for this width
    pub fn model(self) -> &'static str {
        match self {
            ResWidth::W0p35 => "sky130_fd_pr__res_xhigh_po_0p35",
            ResWidth::W0p69 => "sky130_fd_pr__res_xhigh_po_0p69",
            ResWidth::W1p41 => "sky130_fd_pr__res_xhigh_po_1p41",
            ResWidth::W2p85 => "sky130_fd_pr__res_xhigh_po_2p85",
            ResWidth::W5p73 => "sky130_fd_pr__res_xhigh_po_5p73",
        }
    }

    /// Look up a width given in µm
    pub fn from_um(um: f64) -> Result<ResWidth> {
        ResWidth::ALL
            .iter()
            .copied()
            .find(|w| (w.um() - um).abs() < 1e-6)
            .ok_or(Error::Width { value: um })
    }
}

/// Typical value of one res_xhigh_po body with both heads, from the kit's model expression
///
/// The expression is the one of sky130_fd_pr__res_xhigh_po at tt (sheet 2000 Ω/sq,
/// poly CD and head factor nominal), without voltage coefficients.
pub fn res_xhigh_po_typical_ohm(width: ResWidth, length_um: f64) -> f64 {
    let w = width.um();
    let sheet = 2000.0;
    let leff = length_um - 0.0592;
    let crowding = 0.0672 * (0.69 - w).max(0.0);
    let weff = w - 0.056;
    let head = 188.2 / (weff - crowding + 1.41);
    let body = sheet * leff / (weff - crowding);
    body + 2.0 * head
}

/// Typical value in fF of one cap_mim_m3_1 of w x l um, from the kit's model expression
///
/// The expression is the one of sky130_fd_pr__cap_mim_m3_1 in the kit's continuous models at
/// tt: 2.0 fF/um2 over the area with each side lengthened by 0.15 um, with no perimeter term.
pub fn cap_mim_m3_1_typical_ff(w_um: f64, l_um: f64) -> f64 {
    let (area_cap, dw) = (2.0, 0.15);
    area_cap * (w_um + dw) * (l_um + dw)
}
