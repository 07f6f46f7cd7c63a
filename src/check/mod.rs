//! Guard-ring and dummy-row check

pub mod arrays;
pub mod nets;
pub mod rings;

use std::collections::{BTreeMap, HashMap};
use std::fmt;
use std::path::Path;

use arrays::{Device, MosRow};
use nets::Nets;
use rings::{Rings, Spot};

use crate::error::{Error, Result};
use crate::layout::{Cell, Rect};

/// What the check says of an array without its ring
pub const GUARD_RING_MISSING: &str = "guard ring missing";

/// What the check says of an array without one of its dummies
pub const DUMMY_ROW_MISSING: &str = "dummy row missing";

/// One array or device that lacks its ring or a dummy
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub array: String,
    /// [GUARD_RING_MISSING] or [DUMMY_ROW_MISSING]
    pub says: &'static str,
    /// Where, in nm
    pub x: i64,
    pub y: i64,
    pub why: String,
}

impl fmt::Display for Miss {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{}: {} at ({:.3}, {:.3}) um: {}",
            self.array,
            self.says,
            self.x as f64 / 1000.0,
            self.y as f64 / 1000.0,
            self.why
        )
    }
}

/// What the check found in one cell
#[derive(Debug, Clone)]
pub struct Report {
    pub cell: String,
    /// Every array and MOS row, named with its size and place
    pub arrays: Vec<String>,
    /// Rings that close around a region
    pub closed_rings: usize,
    /// Resistor bodies, MiM units and MOS fingers found, dummies included
    pub bodies: usize,
    pub units: usize,
    pub fingers: usize,
    pub misses: Vec<Miss>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.misses.is_empty()
    }
}

fn at(r: &Rect) -> String {
    format!(
        "at ({:.3}, {:.3}) um",
        r.x0 as f64 / 1000.0,
        r.y0 as f64 / 1000.0
    )
}

fn bbox(devices: &[Device]) -> Rect {
    devices
        .iter()
        .map(|d| d.rect)
        .reduce(|a, b| a.union(&b))
        .expect("an array holds a device")
}

/// The devices of one region, by kind
#[derive(Default)]
struct Group {
    bodies: Vec<Device>,
    units: Vec<Device>,
    rows: Vec<MosRow>,
}

/// Read a GDS and check it
pub fn check_file(path: &Path) -> Result<Report> {
    std::fs::metadata(path).map_err(|source| Error::Io {
        path: path.display().to_string(),
        source,
    })?;
    let cell = crate::layout::gds::read(path)?;
    check(&cell)
}

/// Check that every resistor body, MiM unit and MOS row lies inside a closed guard ring of its
/// own, and that every array has its dummies: a strip tied to the ring at each end of a strip row,
/// a full ring of units tied to it around a MiM array, and a finger whose gate is tied to it at
/// each end of a MOS row
pub fn check(cell: &Cell) -> Result<Report> {
    let mut nets = Nets::trace(cell);
    let bodies = arrays::bodies(cell, &mut nets);
    let units = arrays::units(cell, &mut nets);
    let rows = arrays::mos_rows(cell, &mut nets);
    let extent = cell
        .bbox()
        .filter(|_| !(bodies.is_empty() && units.is_empty() && rows.is_empty()));
    let Some(extent) = extent else {
        return Err(Error::Cell {
            cell: cell.name.clone(),
            why: "holds no res_xhigh_po body, MiM unit or MOS device to check".into(),
        });
    };
    let rings = Rings::find(&mut nets, &extent);

    let mut report = Report {
        cell: cell.name.clone(),
        arrays: Vec::new(),
        closed_rings: rings.closed(),
        bodies: bodies.len(),
        units: units.len(),
        fingers: rows.iter().map(|r| r.fingers.len()).sum(),
        misses: Vec::new(),
    };

    // Group the devices by the region they lie in; a device under ring material has none
    let mut groups: BTreeMap<Option<usize>, Group> = BTreeMap::new();
    let region = |r: &Rect| {
        let (x, y) = r.center();
        match rings.at(x, y) {
            Spot::Region(k) => Some(k),
            Spot::Ring(_) => None,
        }
    };
    for d in bodies {
        groups.entry(region(&d.rect)).or_default().bodies.push(d);
    }
    for d in units {
        groups.entry(region(&d.rect)).or_default().units.push(d);
    }
    for r in rows {
        groups.entry(region(&r.diff)).or_default().rows.push(r);
    }

    for (region, group) in groups {
        let mut arrays: Vec<(String, Rect, Kind)> = Vec::new();
        for row in arrays::strip_rows(group.bodies) {
            let b = bbox(&row);
            arrays.push((
                format!("strip array of {} bodies", row.len()),
                b,
                Kind::Strips(row),
            ));
        }
        if !group.units.is_empty() {
            let (xs, ys) = arrays::grid(&group.units);
            let b = bbox(&group.units);
            let name = format!("MiM array of {} x {} units", xs.len(), ys.len());
            arrays.push((name, b, Kind::Units(group.units)));
        }
        for row in group.rows {
            let name = format!("MOS row of {} fingers", row.fingers.len());
            arrays.push((name, row.diff, Kind::Fingers(row.fingers)));
        }
        for (name, b, kind) in arrays {
            let name = format!("{name} {}", at(&b));
            let ring = ring_of(&rings, region, &name, &b, &mut report.misses);
            if let Some(net) = ring {
                report.misses.extend(kind.dummies(&name, net));
            }
            report.arrays.push(name);
        }
    }
    Ok(report)
}

/// The net of the closed ring of its own around a region, or the misses that stand in its place
fn ring_of(
    rings: &Rings,
    region: Option<usize>,
    array: &str,
    b: &Rect,
    misses: &mut Vec<Miss>,
) -> Option<usize> {
    let miss = |why: String| Miss {
        array: array.to_string(),
        says: GUARD_RING_MISSING,
        x: b.x0,
        y: b.y0,
        why,
    };
    let Some(region) = region else {
        misses.push(miss("it lies under ring material".into()));
        return None;
    };
    let Some(k) = rings.enclosing(region) else {
        misses.push(miss(
            "no closed ring of tap, li1 and met1 encloses it".into(),
        ));
        return None;
    };
    if let Some(&inner) = rings.inner(region).first() {
        let r = &rings.rings[inner].bbox;
        misses.push(miss(format!(
            "the closed ring around it also encloses the ring {}, so it has no ring of its own",
            at(r)
        )));
    }
    let ring = &rings.rings[k];
    if ring.nets.len() != 1 {
        misses.push(miss(format!(
            "the tap, li1 and met1 of the ring {} are not contacted into one net",
            at(&ring.bbox)
        )));
        return None;
    }
    ring.nets.first().copied()
}

enum Kind {
    Strips(Vec<Device>),
    Units(Vec<Device>),
    Fingers(Vec<Device>),
}

impl Kind {
    /// A miss for each end, side or place of the array that holds no dummy tied to `net`
    fn dummies(&self, array: &str, net: usize) -> Vec<Miss> {
        let miss = |r: &Rect, why: String| Miss {
            array: array.to_string(),
            says: DUMMY_ROW_MISSING,
            x: r.x0,
            y: r.y0,
            why,
        };
        let ends = |devices: &[Device], what: &str| -> Vec<Miss> {
            let (Some(first), Some(last)) = (devices.first(), devices.last()) else {
                return Vec::new();
            };
            let mut out = Vec::new();
            for (end, d) in [("first", first), ("last", last)] {
                if !d.tied_to(net) {
                    out.push(miss(
                        &d.rect,
                        format!("the {end} {what} is not a dummy tied to the ring"),
                    ));
                }
            }
            out
        };
        match self {
            Kind::Strips(row) => ends(row, "strip"),
            Kind::Fingers(row) => ends(row, "finger"),
            Kind::Units(units) => ring_of_units(units, net, &miss),
        }
    }
}

/// The sides of a unit grid that hold a place without a dummy tied to `net`
fn ring_of_units(units: &[Device], net: usize, miss: &dyn Fn(&Rect, String) -> Miss) -> Vec<Miss> {
    let (xs, ys) = arrays::grid(units);
    let (cols, rows) = (xs.len(), ys.len());
    let by_centre: HashMap<(i64, i64), &Device> =
        units.iter().map(|u| (u.rect.center(), u)).collect();
    let inner_rows = 1..rows.saturating_sub(1);
    let mut sides: Vec<(&str, Vec<(usize, usize)>)> = vec![
        ("bottom row", (0..cols).map(|c| (c, 0)).collect()),
        ("left column", inner_rows.clone().map(|r| (0, r)).collect()),
    ];
    if rows > 1 {
        sides.push(("top row", (0..cols).map(|c| (c, rows - 1)).collect()));
    }
    if cols > 1 {
        sides.push(("right column", inner_rows.map(|r| (cols - 1, r)).collect()));
    }
    let mut out = Vec::new();
    for (side, places) in sides {
        let open: Vec<(usize, usize)> = places
            .iter()
            .copied()
            .filter(|&(c, r)| {
                !by_centre
                    .get(&(xs[c], ys[r]))
                    .is_some_and(|u| u.tied_to(net))
            })
            .collect();
        let Some(&(c, r)) = open.first() else {
            continue;
        };
        let place = match by_centre.get(&(xs[c], ys[r])) {
            Some(u) => u.rect,
            None => Rect::new(xs[c], ys[r], xs[c], ys[r]),
        };
        out.push(miss(
            &place,
            format!(
                "the {side} has {} of its {} places without a dummy tied to the ring, the first at column {c}, row {r} of {cols} x {rows}",
                open.len(),
                places.len()
            ),
        ));
    }
    out
}
