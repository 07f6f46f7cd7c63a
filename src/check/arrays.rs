//! Resistor bodies, MiM units and MOS rows of a layout

use super::nets::{Nets, common};
use crate::layout::{Cell, Rect};
use crate::tech::{CAPM, DIFF, MET3, POLY, POLY_RES};

/// Stands for a terminal that no conductor reaches, which no net equals
pub const NO_NET: usize = usize::MAX;

/// A device with the nets that tie it: both heads of a resistor body, both plates of a MiM unit,
/// or the gate of a MOS finger
#[derive(Debug, Clone)]
pub struct Device {
    pub rect: Rect,
    pub ties: Vec<usize>,
}

impl Device {
    /// Tied to `net` at every terminal, as a dummy is
    pub fn tied_to(&self, net: usize) -> bool {
        !self.ties.is_empty() && self.ties.iter().all(|&t| t == net)
    }
}

/// A row of MOS fingers over one diffusion, in order along the row
#[derive(Debug, Clone)]
pub struct MosRow {
    pub diff: Rect,
    pub fingers: Vec<Device>,
}

/// Every resistor body, with the nets of the poly heads at its ends
pub fn bodies(cell: &Cell, nets: &mut Nets) -> Vec<Device> {
    cell.on(POLY_RES)
        .map(|&rect| {
            let heads = nets.touching(POLY, &rect);
            let mut ties: Vec<usize> = heads.into_iter().map(|h| nets.net(h)).collect();
            if ties.len() < 2 {
                ties.push(NO_NET);
            }
            Device { rect, ties }
        })
        .collect()
}

/// Every MiM unit, with the nets of its capm top plate and of the met3 under it
pub fn units(cell: &Cell, nets: &mut Nets) -> Vec<Device> {
    cell.on(CAPM)
        .map(|&rect| {
            let mut ties: Vec<usize> = nets.on(CAPM, &rect);
            let plates = nets.on(MET3, &rect);
            if plates.is_empty() {
                ties.push(NO_NET);
            }
            ties.extend(plates);
            let ties = ties
                .into_iter()
                .map(|s| if s == NO_NET { s } else { nets.net(s) })
                .collect();
            Device { rect, ties }
        })
        .collect()
}

/// Every diffusion crossed by poly, with its fingers in order along the row
pub fn mos_rows(cell: &Cell, nets: &mut Nets) -> Vec<MosRow> {
    let mut rows = Vec::new();
    for &diff in cell.on(DIFF) {
        let mut fingers: Vec<(bool, Device)> = Vec::new();
        for p in nets.on(POLY, &diff) {
            let poly = nets.shapes[p].1;
            let across_y = poly.y0 < diff.y0 && poly.y1 > diff.y1;
            let across_x = poly.x0 < diff.x0 && poly.x1 > diff.x1;
            if !(across_x || across_y) {
                continue;
            }
            let Some(rect) = common(&poly, &diff) else {
                continue;
            };
            let ties = vec![nets.net(p)];
            fingers.push((across_y, Device { rect, ties }));
        }
        if fingers.is_empty() {
            continue;
        }

        // Order the fingers along the row, which runs across them
        let along_x = fingers.iter().any(|(v, _)| *v);
        let mut fingers: Vec<Device> = fingers
            .into_iter()
            .filter(|(v, _)| *v == along_x)
            .map(|(_, d)| d)
            .collect();
        fingers.sort_by_key(|d| {
            if along_x {
                (d.rect.x0, d.rect.y0)
            } else {
                (d.rect.y0, d.rect.x0)
            }
        });
        rows.push(MosRow { diff, fingers });
    }
    rows
}

/// Bodies side by side in rows: bodies whose spans across the row overlap share a row, ordered
/// along it
pub fn strip_rows(mut bodies: Vec<Device>) -> Vec<Vec<Device>> {
    bodies.sort_by_key(|d| (d.rect.y0, d.rect.x0));
    let mut rows: Vec<(i64, Vec<Device>)> = Vec::new();
    for d in bodies {
        match rows.last_mut() {
            Some((top, row)) if d.rect.y0 < *top => {
                *top = (*top).max(d.rect.y1);
                row.push(d);
            }
            _ => rows.push((d.rect.y1, vec![d])),
        }
    }
    rows.into_iter()
        .map(|(_, mut row)| {
            row.sort_by_key(|d| (d.rect.x0, d.rect.y0));
            row
        })
        .collect()
}

/// Columns and rows of a unit array: the distinct centres across x and along y
pub fn grid(units: &[Device]) -> (Vec<i64>, Vec<i64>) {
    let mut xs: Vec<i64> = units.iter().map(|u| u.rect.center().0).collect();
    let mut ys: Vec<i64> = units.iter().map(|u| u.rect.center().1).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    (xs, ys)
}
