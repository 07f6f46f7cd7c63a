//! GDS writer and reader

use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits,
};

use super::{Cell, Label, Rect, Shape};
use crate::error::{Error, Result};
use crate::tech::LAYERS;

fn gds_error(path: &Path, e: impl std::fmt::Display) -> Error {
    Error::Gds {
        path: path.display().to_string(),
        why: e.to_string(),
    }
}

fn coord(path: &Path, v: i64) -> Result<i32> {
    i32::try_from(v).map_err(|_| gds_error(path, format!("coordinate {v} nm does not fit GDS")))
}

/// Build the GDS library of one cell, in 1 nm database units
pub fn to_library(cell: &Cell, path: &Path) -> Result<GdsLibrary> {
    let mut structure = GdsStruct::new(cell.name.clone());
    for s in &cell.shapes {
        let r = s.rect;
        let (x0, y0, x1, y1) = (
            coord(path, r.x0)?,
            coord(path, r.y0)?,
            coord(path, r.x1)?,
            coord(path, r.y1)?,
        );
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: s.layer.gds,
            datatype: s.layer.datatype,
            xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
            ..Default::default()
        }));
    }
    for l in &cell.labels {
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: l.text.clone(),
            layer: l.layer.gds,
            texttype: l.layer.datatype,
            xy: GdsPoint::new(coord(path, l.x)?, coord(path, l.y)?),
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(structure);

    // Fix the dates so that a rebuild writes the same bytes
    lib.set_all_dates(GdsDateTime::from(&[70, 1, 1, 0, 0, 0]));
    Ok(lib)
}

pub fn write(cell: &Cell, path: &Path) -> Result<()> {
    let lib = to_library(cell, path)?;
    lib.save(path).map_err(|e| gds_error(path, e))
}

/// Read a one-cell GDS written by [write] back into shapes and labels
pub fn read(path: &Path) -> Result<Cell> {
    let lib = GdsLibrary::load(path)
        .map_err(|e| gds_error(path, format!("is not a readable GDS stream ({e})")))?;
    if lib.structs.len() != 1 {
        return Err(gds_error(
            path,
            format!("holds {} cells, expected one", lib.structs.len()),
        ));
    }
    if (lib.units.db_unit() - 1e-9).abs() > 1e-15 {
        return Err(gds_error(
            path,
            format!("database unit is {} m, expected 1 nm", lib.units.db_unit()),
        ));
    }
    let s = &lib.structs[0];
    let mut cell = Cell::new(s.name.clone());
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let layer = LAYERS
                    .iter()
                    .copied()
                    .find(|l| l.gds == b.layer && l.datatype == b.datatype)
                    .ok_or_else(|| {
                        gds_error(path, format!("unknown layer {}/{}", b.layer, b.datatype))
                    })?;
                let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                let rect = Rect::new(
                    *xs.iter().min().unwrap_or(&0),
                    *ys.iter().min().unwrap_or(&0),
                    *xs.iter().max().unwrap_or(&0),
                    *ys.iter().max().unwrap_or(&0),
                );
                let corners = b.xy.iter().all(|p| {
                    (p.x as i64 == rect.x0 || p.x as i64 == rect.x1)
                        && (p.y as i64 == rect.y0 || p.y as i64 == rect.y1)
                });
                if b.xy.len() != 5 || !corners {
                    return Err(gds_error(
                        path,
                        format!("boundary on {} is not a rectangle", layer.name),
                    ));
                }
                cell.shapes.push(Shape { layer, rect });
            }
            GdsElement::GdsTextElem(t) => {
                let layer = LAYERS
                    .iter()
                    .copied()
                    .find(|l| l.gds == t.layer && l.datatype == t.texttype)
                    .ok_or_else(|| {
                        gds_error(
                            path,
                            format!("unknown text layer {}/{}", t.layer, t.texttype),
                        )
                    })?;
                cell.labels.push(Label {
                    layer,
                    text: t.string.clone(),
                    x: t.xy.x as i64,
                    y: t.xy.y as i64,
                });
            }
            other => return Err(gds_error(path, format!("unexpected element {other:?}"))),
        }
    }
    Ok(cell)
}
