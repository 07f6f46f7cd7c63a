//! Array compiler

pub mod cell;
pub mod coverage;
pub mod description;
pub mod excess;
pub mod route;
pub mod spread;
pub mod trim;
pub mod units;

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use crate::error::{Error, Result};
use crate::tech::ResWidth;
use crate::tech::corner::{self, Corner};
use description::{overheads, refused, relative};
use spread::{Includes, Measured, Probe, View};
use trim::{Counts, Curve, Form, Point};

pub use coverage::{coverage_path, coverage_table};
pub use description::{Description, Kind, OverheadEntry, SpreadKind, TrimEntry, UNIT_BUDGET, descriptions, read};
pub use trim::{Trim, misses};

/// The elements a description's spread needs
fn probe(desc: &Description, path: &Path) -> Result<Probe<'static>> {
    let trim = desc.trim.as_ref();
    let resistor = match (desc.kind, trim.and_then(|t| t.resistor.as_ref())) {
        (Kind::Res, _) => Some((ResWidth::from_um(desc.unit.width.unwrap_or_default())?, desc.unit.length.unwrap_or_default())),
        (Kind::Mim, Some(r)) => Some((ResWidth::from_um(r.width)?, r.length)),
        (Kind::Mim, None) => None,
    };
    let capacitor = match (desc.kind, trim.and_then(|t| t.capacitor.as_ref())) {
        (Kind::Mim, _) => Some((desc.unit.w.unwrap_or_default(), desc.unit.l.unwrap_or_default())),
        (Kind::Res, Some(c)) => Some((c.w, c.l)),
        (Kind::Res, None) => None,
    };
    if resistor.is_none() && capacitor.is_none() {
        return Err(refused(path, "nothing to measure"));
    }
    Ok(Probe {
        resistor,
        capacitor,
        gate: None,
    })
}

/// The spread of one description at every corner and view, against nominal
#[derive(Debug, Clone)]
pub struct Spread {
    pub measured: Vec<Measured>,
    /// The array's own unit at tt as ngspice computes it, in farad or ohm
    pub unit_tt: f64,
    /// The array's unit against nominal: the level of one unit
    pub unit_level: f64,
}

fn tt_of<'a>(measured: &'a [Measured], path: &Path) -> Result<&'a Measured> {
    measured
        .iter()
        .find(|m| m.corner.name == "tt" && m.view == View::Ngspice)
        .ok_or_else(|| refused(path, "the corners hold no tt, which sets the nominal unit"))
}

/// Relative value of the element product at a corner and view, against nominal, with the
/// array's own unit taken at its tt value
fn factor(desc: &Description, m: &Measured, tt: &Measured) -> f64 {
    let trim = desc.trim.as_ref();
    let r_rel = |r: Option<f64>| r.unwrap_or(1.0);
    match (desc.kind, trim.map(|t| t.spread)) {
        (Kind::Mim, Some(SpreadKind::Rc)) => {
            let partner = trim.and_then(|t| t.resistor.as_ref()).expect("checked");
            r_rel(m.r) * partner.units as f64 / partner.value * m.c.unwrap_or(1.0) / tt.c.unwrap_or(1.0)
        }
        (Kind::Res, Some(SpreadKind::Rc)) => {
            let partner = trim.and_then(|t| t.capacitor.as_ref()).expect("checked");
            m.c.unwrap_or(1.0) * partner.units as f64 / partner.value * r_rel(m.r) / r_rel(tt.r)
        }
        (Kind::Mim, _) => m.c.unwrap_or(1.0) / tt.c.unwrap_or(1.0),
        (Kind::Res, _) => r_rel(m.r) / r_rel(tt.r),
    }
}

/// Netlists whose points the trim covers
pub const NETLISTS: [&str; 2] = ["schematic", "extracted"];

/// Spread points at every corner, view and netlist, with the overhead and the excess of each
/// netlist at each code over the element product
pub fn points(
    desc: &Description,
    path: &Path,
    measured: &[Measured],
    overheads: &BTreeMap<String, Vec<(String, Curve)>>,
    excess: &dyn Fn(&Measured, &str) -> Result<[f64; 4]>,
) -> Result<Vec<Point>> {
    let tt = tt_of(measured, path)?;
    let mut out = Vec::new();
    for m in measured {
        let curves = overheads
            .get(&m.corner.name)
            .ok_or_else(|| refused(path, format!("no overhead for corner {}", m.corner.name)))?;
        for netlist in NETLISTS {
            for (name, curve) in curves {
                out.push(Point {
                    corner: m.corner.name.clone(),
                    view: m.view.name().into(),
                    netlist: netlist.into(),
                    factor: factor(desc, m, tt),
                    overhead: curve.clone(),
                    overhead_name: name.clone(),
                    excess: excess(m, netlist)?,
                });
            }
        }
    }
    Ok(out)
}

/// Measure the spread of a description at its corners
pub fn measure(desc: &Description, path: &Path, includes: &Includes, run: &Path) -> Result<(Vec<Corner>, Spread)> {
    let trim = desc
        .trim
        .as_ref()
        .ok_or_else(|| refused(path, "an array without trim has no spread to cover"))?;
    let corners = corner::read(&relative(path, &trim.corners))?;
    let mut probe = probe(desc, path)?;
    let gate = trim_gate(desc, path)?.build()?.netlist;
    if desc.kind == Kind::Res {
        let cm = trim
            .common_mode
            .ok_or_else(|| refused(path, "a resistor array gives the common_mode of its trim gates"))?;
        probe.gate = Some((&gate, cm));
    }
    let measured = spread::measure(&corners, &probe, includes, run)?;
    let tt = tt_of(&measured, path)?;
    let unit_tt = match desc.kind {
        Kind::Mim => tt.c,
        Kind::Res => tt.r,
    }
    .ok_or_else(|| refused(path, "the spread run gave no value for the unit"))?;
    let unit_level = match (desc.nominal, desc.nominal_units) {
        (Some(v), _) => unit_tt / v,
        (None, Some(n)) => 1.0 / n as f64,
        (None, None) => unreachable!("checked in read"),
    };
    Ok((corners, Spread { measured, unit_tt, unit_level }))
}

/// Size the trim of a description from its spread, with the predicted extraction excess
pub fn size_trim(
    desc: &Description,
    path: &Path,
    corners: &[Corner],
    spread: &Spread,
    excess: &dyn Fn(&Measured, &str) -> Result<[f64; 4]>,
) -> Result<Trim> {
    let trim = desc.trim.as_ref().expect("a trimmed description");
    let curves = overheads(path, &trim.overhead, corners)?;
    let points = points(desc, path, &spread.measured, &curves, excess)?;
    let multiples: usize = desc.multiples().iter().sum();
    let fits = |c: &Counts| match desc.kind {
        Kind::Mim => grid((c.base + c.segments.iter().sum::<usize>()) * multiples).is_some(),
        Kind::Res => true,
    };
    let (design, counts) = trim::choose(&points, trim.tolerance, trim.margin, Some((spread.unit_level, 2, &fits)))
        .map_err(|e| refused(path, e.to_string()))?;
    Ok(Trim {
        design,
        counts: counts.expect("whole counts asked"),
        points,
        tolerance: trim.tolerance,
        margin_asked: trim.margin,
    })
}

/// Greatest aspect of a MiM array's grid, columns over rows or rows over columns
pub const GRID_ASPECT: f64 = 1.5;

/// The squarest grid of columns and rows that a number of units fills exactly
pub fn grid(total: usize) -> Option<(usize, usize)> {
    (2..=total)
        .filter(|rows| total.is_multiple_of(*rows))
        .map(|rows| (total / rows, rows))
        .filter(|&(cols, rows)| cols >= rows && rows >= 2)
        .filter(|&(cols, rows)| cols as f64 / rows as f64 <= GRID_ASPECT)
        .min_by_key(|&(cols, rows)| cols - rows)
}

/// The trim gate of a description, sized from its switch in the sizes file
pub fn trim_gate(desc: &Description, path: &Path) -> Result<crate::primitives::tgate::TransGate> {
    let trim = desc.trim.as_ref().ok_or_else(|| refused(path, "the array has no trim"))?;
    let file = relative(path, &trim.sizes);
    let sizes = crate::library::read_sizes(&file)?;
    let (n, p, nf, pf) = crate::library::switch_sizes(path, &desc.name, &sizes, "switch", &trim.switch)
        .map_err(|e| refused(path, e.to_string()))?;
    crate::primitives::tgate::TransGate::new(&format!("{}_gate", desc.name), n, p, nf, pf)
}

/// A compiled cell with its trim design and coverage table
#[derive(Debug, Clone)]
pub struct Compiled {
    pub built: crate::primitives::Built,
    pub trim: Option<Trim>,
    pub coverage: Option<String>,
    /// Device of every unit position, dummies aside; a strip array is one row
    pub placement: crate::primitives::placement::Placement,
}

/// Unit devices of every side: the base and each segment, scaled by the side's multiple
fn trimmed_devices(desc: &Description, counts: &Counts) -> Vec<crate::primitives::UnitDevice> {
    let keys: Vec<char> = ('A'..='Z').chain('a'..='z').collect();
    let mut out = Vec::new();
    for (side, m) in desc.device_names().iter().zip(desc.multiples()) {
        let mut add = |segment: Option<usize>, units: usize| {
            out.push(crate::primitives::UnitDevice {
                name: cell::device(side, segment),
                key: keys[out.len() % keys.len()],
                units: units * m,
            })
        };
        add(None, counts.base);
        for (k, &s) in counts.segments.iter().enumerate() {
            add(Some(k + 1), s);
        }
    }
    out
}

/// The MiM array of a trimmed description
fn trimmed_mim(desc: &Description, path: &Path, counts: &Counts) -> Result<crate::primitives::mim_array::MimArray> {
    let devices = trimmed_devices(desc, counts);
    let total: usize = devices.iter().map(|d| d.units).sum();
    let (cols, rows) = grid(total).ok_or_else(|| refused(path, format!("{total} units fill no grid")))?;
    crate::primitives::mim_array::MimArray::new(
        &format!("{}_array", desc.name),
        desc.unit.w.unwrap_or_default(),
        desc.unit.l.unwrap_or_default(),
        devices,
        cols,
        rows,
    )
}

/// Compile one description: size its trim from the kit's spread, place and wire its units and
/// gates, and write its coverage table. Spread runs go under `run`.
pub fn compile(path: &Path, includes: &Includes, run: &Path) -> Result<Compiled> {
    let desc = read(path)?;
    if desc.trim.is_none() {
        return untrimmed(&desc, path);
    }
    let (corners, spread) = measure(&desc, path, includes, run)?;
    let gate = trim_gate(&desc, path)?;
    let plan = |form: Form| cell::Plan {
        name: &desc.name,
        sides: desc.device_names(),
        form,
        gate: &gate,
    };
    let compiled = |t: Trim, built, placement| Compiled {
        coverage: Some(coverage_table(&desc, &t)),
        built,
        trim: Some(t),
        placement,
    };
    let sheet = crate::tech::magic::kit_resistance()?;
    match desc.kind {
        Kind::Mim => {
            // Size the trim, then again with the excess that the array of those counts predicts
            let coupling = crate::tech::magic::kit_met4_over_met3()?;
            let multiples = desc.multiples();
            let partner = match desc.trim.as_ref().and_then(|t| t.resistor.as_ref()) {
                Some(r) => Some(pair_of_strings(&format!("{}_partner", desc.name), r.width, r.length, r.units, path)?),
                None => None,
            };
            let t = settle(path, |previous| {
                let overlap = match previous {
                    Some(p) => Some(
                        trimmed_mim(&desc, path, &p.counts)?
                            .plate_overlap()?
                            .iter()
                            .map(|o| (o.area_um2 * coupling.area + o.edge_um * coupling.edge) * 1e-18)
                            .collect::<Vec<f64>>(),
                    ),
                    None => None,
                };
                let excess = |m: &Measured, netlist: &str| -> Result<[f64; 4]> {
                    let (Some(x), Some(p), Some(c), "extracted") = (&overlap, previous, m.c, netlist) else {
                        return Ok([0.0; 4]);
                    };
                    let own = excess::mim(x, c, &multiples, p.design.form, &p.counts);
                    let strings = match (&partner, m.r) {
                        (Some(array), Some(r)) => excess::strings(array, 0, &sheet, r),
                        _ => 0.0,
                    };
                    Ok(own.map(|e| (1.0 + e) * (1.0 + strings) - 1.0))
                };
                size_trim(&desc, path, &corners, &spread, &excess)
            })?;
            let array = trimmed_mim(&desc, path, &t.counts)?;
            let built = cell::mim(&plan(t.design.form), &array)?;
            Ok(compiled(t, built, array.placement.clone()))
        }
        Kind::Res => {
            // Size the trim, then again with the gates' on-resistance and the drawn wiring of
            // the cell at the counts found
            let multiples = desc.multiples();
            let built_gate = gate.build()?;
            let contacts = excess::gate_contacts(&built_gate, gate.n_fingers, gate.p_fingers, &sheet);
            let t = settle(path, |previous| {
                let drawn = match previous {
                    Some(p) => {
                        let array = trimmed_strips(&desc, path, &p.counts)?;
                        let (_, channel) = cell::res(&plan(p.design.form), &array)?;
                        Some((array, channel))
                    }
                    None => None,
                };
                let excess = |m: &Measured, netlist: &str| -> Result<[f64; 4]> {
                    let (Some(p), Some(r), Some(ron), Some(ron_n), Some(ron_p)) = (previous, m.r, m.ron, m.ron_n, m.ron_p) else {
                        return Ok([0.0; 4]);
                    };
                    let gates = excess::gates(p.design.form, &p.counts, &multiples, r, ron);
                    let Some((array, channel)) = (netlist == "extracted").then_some(()).and(drawn.as_ref()) else {
                        return Ok(gates);
                    };
                    let wiring = excess::Wiring {
                        array,
                        channel,
                        form: p.design.form,
                        sides: desc.device_names(),
                        sheet,
                    }
                    .excess(&excess::CornerValues {
                        r_unit: r,
                        ron,
                        gate_extra: excess::gate_extra(ron_n, ron_p, contacts),
                    })?;
                    Ok(std::array::from_fn(|k| (1.0 + gates[k]) * (1.0 + wiring[k]) - 1.0))
                };
                size_trim(&desc, path, &corners, &spread, &excess)
            })?;
            let array = trimmed_strips(&desc, path, &t.counts)?;
            let (built, _) = cell::res(&plan(t.design.form), &array)?;
            Ok(compiled(t, built, strip_placement(&array)?))
        }
    }
}

/// Passes of the trim sizing that may go by before its unit counts settle
const SETTLE_PASSES: usize = 4;

/// Size a trim again with what the previous pass's counts give, until a pass keeps the form
/// and the counts of the one before; the trim then covers the points of its own counts
pub fn settle(path: &Path, mut size: impl FnMut(Option<&Trim>) -> Result<Trim>) -> Result<Trim> {
    let mut previous: Option<Trim> = None;
    for _ in 0..SETTLE_PASSES {
        let t = size(previous.as_ref())?;
        if previous
            .as_ref()
            .is_some_and(|p| p.counts == t.counts && p.design.form == t.design.form)
        {
            return Ok(t);
        }
        previous = Some(t);
    }
    Err(refused(
        path,
        format!("the unit counts of the trim did not settle in {SETTLE_PASSES} passes"),
    ))
}

/// An array without trim: its devices in the ratio asked, in common centroid
fn untrimmed(desc: &Description, path: &Path) -> Result<Compiled> {
    let counts = units::counts(&desc.ratio, desc.nominal_units, desc.budget.unwrap_or(UNIT_BUDGET))
        .map_err(|e| refused(path, e.to_string()))?;
    if desc.nominal_units.is_none() {
        return Err(refused(path, "an array without trim gives nominal_units"));
    }
    let keys: Vec<char> = ('A'..='Z').collect();
    let devices: Vec<crate::primitives::UnitDevice> = desc
        .device_names()
        .iter()
        .zip(&counts)
        .enumerate()
        .map(|(i, (name, &units))| crate::primitives::UnitDevice {
            name: name.clone(),
            key: keys[i % keys.len()],
            units,
        })
        .collect();
    let total: usize = counts.iter().sum();
    let (built, placement) = match desc.kind {
        Kind::Mim => {
            let (cols, rows) = grid(total).ok_or_else(|| refused(path, format!("{total} units fill no grid")))?;
            let array = crate::primitives::mim_array::MimArray::new(
                &desc.name,
                desc.unit.w.unwrap_or_default(),
                desc.unit.l.unwrap_or_default(),
                devices,
                cols,
                rows,
            )?;
            (array.build()?, array.placement.clone())
        }
        Kind::Res => {
            let width = desc.unit.width.unwrap_or_default();
            let array = centroid_strips(&desc.name, width, desc.unit.length.unwrap_or_default(), devices, path)?;
            (array.build()?, strip_placement(&array)?)
        }
    };
    Ok(Compiled {
        built,
        trim: None,
        coverage: None,
        placement,
    })
}

/// The units of a strip array as a placement of one row
fn strip_placement(array: &crate::primitives::res_strip::StripArray) -> Result<crate::primitives::placement::Placement> {
    crate::primitives::placement::Placement::new(
        array.pattern.len(),
        1,
        array.pattern.iter().map(|&d| Some(d)).collect(),
    )
}

/// A strip array of devices in one row, their units in common-centroid order
fn centroid_strips(
    name: &str,
    width: f64,
    length: f64,
    devices: Vec<crate::primitives::UnitDevice>,
    path: &Path,
) -> Result<crate::primitives::res_strip::StripArray> {
    let units: Vec<usize> = devices.iter().map(|d| d.units).collect();
    let total: usize = units.iter().sum();
    let placement = crate::primitives::placement::Placement::common_centroid(total, 1, &units)
        .map_err(|e| refused(path, e.to_string()))?;
    let keys: Vec<char> = devices.iter().map(|d| d.key).collect();
    let pattern = placement.to_rows(&keys).concat();
    crate::primitives::res_strip::StripArray::new(name, width, length, devices, &pattern)
}

/// The strip array of a trimmed description, its units in common-centroid order
fn trimmed_strips(desc: &Description, path: &Path, counts: &Counts) -> Result<crate::primitives::res_strip::StripArray> {
    centroid_strips(
        &format!("{}_array", desc.name),
        desc.unit.width.unwrap_or_default(),
        desc.unit.length.unwrap_or_default(),
        trimmed_devices(desc, counts),
        path,
    )
}

/// Two strings of equal units in common centroid, as an untrimmed pair is built: the partner
/// resistor of an R·C spread
fn pair_of_strings(name: &str, width: f64, length: f64, units: usize, path: &Path) -> Result<crate::primitives::res_strip::StripArray> {
    let device = |name: &str, key: char| crate::primitives::UnitDevice {
        name: name.into(),
        key,
        units,
    };
    centroid_strips(name, width, length, vec![device("a", 'A'), device("b", 'B')], path)
}

/// Write a compiled cell's three views, and its coverage table beside the netlist
pub fn write(compiled: &Compiled, out: &Path) -> Result<()> {
    crate::library::write_all(std::slice::from_ref(&compiled.built), out)?;
    if let Some(table) = &compiled.coverage {
        let path = coverage_path(out, &compiled.built.layout.name);
        fs::write(&path, table).map_err(|e| Error::Io {
            path: path.display().to_string(),
            source: e,
        })?;
    }
    Ok(())
}

/// One include per view of the res_xhigh_po body, generated from the kit's model files
pub fn includes() -> Result<Includes> {
    use crate::tech::body;
    let card = body::read_kit()?;
    Ok(Includes {
        ngspice: body::include(&card, body::View::Ngspice),
        card: body::include(&card, body::View::Card),
    })
}
