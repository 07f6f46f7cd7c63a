//! LEF abstract writer

use std::path::Path;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use super::{Cell, Rect};
use crate::error::{Error, Result};
use crate::tech::METALS;

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn lef_rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(r.x0), um(r.y0)),
        LefPoint::new(um(r.x1), um(r.y1)),
    ))
}

/// Build the abstract of a cell whose lower-left corner is the origin
pub fn to_library(
    cell: &Cell,
    ports: &[String],
    ground: &[String],
    power: &[String],
) -> Result<LefLibrary> {
    let bbox = cell.bbox().ok_or_else(|| Error::Cell {
        cell: cell.name.clone(),
        why: "has no shapes".into(),
    })?;
    if bbox.x0 != 0 || bbox.y0 != 0 {
        return Err(Error::Cell {
            cell: cell.name.clone(),
            why: "lower-left corner is not at the origin".into(),
        });
    }

    let mut mac = LefMacro::new(cell.name.clone());
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(um(0), um(0))),
        orient: None,
    });
    mac.origin = Some(LefPoint::new(um(0), um(0)));
    mac.size = Some((um(bbox.x1), um(bbox.y1)));

    // Pins, in the netlist's port order
    check_ports(cell, ports)?;
    for net in ports.iter().cloned() {
        let mut layers = Vec::new();
        for metal in METALS {
            let geometries: Vec<LefGeometry> = cell
                .pins
                .iter()
                .filter(|p| p.net == net && p.layer == metal.drawn)
                .map(|p| lef_rect(&p.rect))
                .collect();
            if !geometries.is_empty() {
                layers.push(LefLayerGeometries {
                    layer_name: metal.lef_name.into(),
                    geometries,
                    ..Default::default()
                });
            }
        }
        mac.pins.push(LefPin {
            name: net.clone(),
            ports: vec![LefPort {
                class: None,
                layers,
            }],
            direction: Some(LefPinDirection::Inout),
            use_: Some(if ground.contains(&net) {
                LefPinUse::Ground
            } else if power.contains(&net) {
                LefPinUse::Power
            } else {
                LefPinUse::Signal
            }),
            ..Default::default()
        });
    }

    // Blockages: every metal shape that is not a pin shape
    for metal in METALS {
        let geometries: Vec<LefGeometry> = cell
            .on(metal.drawn)
            .filter(|r| {
                !cell
                    .pins
                    .iter()
                    .any(|p| p.layer == metal.drawn && p.rect == **r)
            })
            .map(lef_rect)
            .collect();
        if !geometries.is_empty() {
            mac.obs.push(LefLayerGeometries {
                layer_name: metal.lef_name.into(),
                geometries,
                ..Default::default()
            });
        }
    }

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(mac);
    Ok(lib)
}

/// LEF text of a cell
pub fn to_text(
    cell: &Cell,
    ports: &[String],
    ground: &[String],
    power: &[String],
) -> Result<String> {
    let lib = to_library(cell, ports, ground, power)?;
    let text = lib.to_string().map_err(|e| Error::Lef {
        path: cell.name.clone(),
        why: format!("{e:?}"),
    })?;

    // lef21 3.0.0-pre.2 ends the MACRO line with a semicolon, which LEF does not allow
    // and which its own reader refuses; drop it
    Ok(text
        .lines()
        .map(|l| {
            match l
                .trim_end()
                .strip_prefix("MACRO ")
                .and_then(|r| r.strip_suffix(" ;"))
            {
                Some(name) => format!("MACRO {}", name.trim()),
                None => l.trim_end().to_string(),
            }
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n")
}

pub fn write(
    cell: &Cell,
    ports: &[String],
    ground: &[String],
    power: &[String],
    path: &Path,
) -> Result<()> {
    let text = to_text(cell, ports, ground, power)?;
    std::fs::write(path, text).map_err(|e| Error::Io {
        path: path.display().to_string(),
        source: e,
    })
}

pub fn read(path: &Path) -> Result<LefLibrary> {
    LefLibrary::open(path).map_err(|e| Error::Lef {
        path: path.display().to_string(),
        why: format!("{e:?}"),
    })
}

/// Refuse a cell whose drawn pins and netlisted ports are not the same nets
pub fn check_ports(cell: &Cell, ports: &[String]) -> Result<()> {
    let drawn = cell.port_names();
    if let Some(missing) = ports
        .iter()
        .find(|p| !drawn.contains(p))
        .or(drawn.iter().find(|d| !ports.contains(d)))
    {
        return Err(Error::Cell {
            cell: cell.name.clone(),
            why: format!("port {missing} is not both drawn and netlisted"),
        });
    }
    Ok(())
}
