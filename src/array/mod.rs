//! Array compiler

pub mod cell;
pub mod route;
pub mod spread;
pub mod trim;
pub mod units;

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::tech::ResWidth;
use crate::tech::corner::{self, Corner};
use spread::{Includes, Measured, Probe, View};
use trim::{Counts, Curve, Design, Form, Point};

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

fn refused(path: &Path, why: impl Into<String>) -> Error {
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

fn relative(base: &Path, file: &str) -> PathBuf {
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
fn overheads(path: &Path, entry: &OverheadEntry, corners: &[Corner]) -> Result<BTreeMap<String, Vec<Curve>>> {
    let mut out = BTreeMap::new();
    match entry {
        OverheadEntry::Range([low, high]) => {
            if !(low.is_finite() && high.is_finite() && *low > 0.0 && low <= high) {
                return Err(refused(path, format!("overhead [{low}, {high}] is not a rising pair of positive values")));
            }
            for c in corners {
                out.insert(c.name.clone(), vec![Curve::constant(*low), Curve::constant(*high)]);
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
                out.insert(c.name.clone(), vec![curve]);
            }
        }
    }
    Ok(out)
}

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
    overheads: &BTreeMap<String, Vec<Curve>>,
    excess: &dyn Fn(&Measured, &str) -> [f64; 4],
) -> Result<Vec<Point>> {
    let tt = tt_of(measured, path)?;
    let mut out = Vec::new();
    for m in measured {
        let curves = overheads
            .get(&m.corner.name)
            .ok_or_else(|| refused(path, format!("no overhead for corner {}", m.corner.name)))?;
        for netlist in NETLISTS {
            for curve in curves {
                out.push(Point {
                    corner: m.corner.name.clone(),
                    view: m.view.name().into(),
                    netlist: netlist.into(),
                    factor: factor(desc, m, tt),
                    overhead: curve.clone(),
                    excess: excess(m, netlist),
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

/// The design of a trimmed array: its form, whole unit counts and worst error
#[derive(Debug, Clone)]
pub struct Trim {
    pub design: Design,
    pub counts: Counts,
    pub points: Vec<Point>,
    pub tolerance: f64,
    pub margin_asked: f64,
}

impl Trim {
    pub fn margin(&self) -> f64 {
        self.tolerance - self.design.worst
    }
}

/// Size the trim of a description from its spread, with the predicted extraction excess
pub fn size_trim(
    desc: &Description,
    path: &Path,
    corners: &[Corner],
    spread: &Spread,
    excess: &dyn Fn(&Measured, &str) -> [f64; 4],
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

/// Coverage table of a trimmed array: every point's value at each code, the code the search
/// picks and its error
pub fn coverage_table(desc: &Description, trim: &Trim) -> String {
    let d = &trim.design;
    let mut out = format!(
        "# coverage of {}, generated by terac from its array description; do not edit\n",
        desc.name
    );
    out += &format!(
        "# form {}; tolerance {}; margin {:.4} against {:.4} asked; levels {:.4} {:.4} {:.4} {:.4}; units base {} segments {}\n",
        d.form.name(),
        trim.tolerance,
        trim.margin(),
        trim.margin_asked,
        d.levels[0],
        d.levels[1],
        d.levels[2],
        d.levels[3],
        trim.counts.base,
        trim.counts.segments.iter().map(|s| s.to_string()).collect::<Vec<_>>().join(" ")
    );
    out += "corner\tview\tnetlist\tfactor\tcode0\tcode1\tcode2\tcode3\tcode\terror\n";
    for p in &trim.points {
        let values = p.values(&d.levels);
        let (code, error) = p.pick(&d.levels);
        out += &format!(
            "{}\t{}\t{}\t{:.5}\t{:.5}\t{:.5}\t{:.5}\t{:.5}\t{}\t{:+.5}\n",
            p.corner, p.view, p.netlist, p.factor, values[0], values[1], values[2], values[3], code, error
        );
    }
    out
}

/// Segments of each form, for the names of devices and controls
pub fn segment_names(form: Form) -> Vec<String> {
    (1..=form.segments()).map(|i| format!("s{i}")).collect()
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
    match desc.kind {
        Kind::Mim => {
            // Size the trim, then again with the excess that the array of those counts predicts
            let coupling = crate::tech::magic::kit_met4_over_met3()?;
            let sides = desc.device_names();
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
                let excess = |m: &Measured, netlist: &str| -> [f64; 4] {
                    match (&overlap, previous, m.c, netlist) {
                        (Some(x), Some(p), Some(c), "extracted") => excess_at(x, c, &sides, p),
                        _ => [0.0; 4],
                    }
                };
                size_trim(&desc, path, &corners, &spread, &excess)
            })?;
            let array = trimmed_mim(&desc, path, &t.counts)?;
            let built = cell::mim(&plan(t.design.form), &array)?;
            Ok(compiled(t, built, array.placement.clone()))
        }
        Kind::Res => {
            // Size the trim, then again with the gates' on-resistance at the counts found
            let t = settle(path, |previous| {
                let excess = |m: &Measured, _: &str| -> [f64; 4] {
                    match (previous, m.r, m.ron) {
                        (Some(p), Some(r), Some(ron)) => gate_excess(p, &desc, r, ron),
                        _ => [0.0; 4],
                    }
                };
                size_trim(&desc, path, &corners, &spread, &excess)
            })?;
            let array = trimmed_strips(&desc, path, &t.counts)?;
            let built = cell::res(&plan(t.design.form), &array)?;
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
            let placement = crate::primitives::placement::Placement::common_centroid(total, 1, &counts)
                .map_err(|e| refused(path, e.to_string()))?;
            let k: Vec<char> = devices.iter().map(|d| d.key).collect();
            let pattern = placement.to_rows(&k).concat();
            let array = crate::primitives::res_strip::StripArray::new(
                &desc.name,
                desc.unit.width.unwrap_or_default(),
                desc.unit.length.unwrap_or_default(),
                devices,
                &pattern,
            )?;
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

/// Relative excess of the extracted netlist at each code, the sides' mean: each side's
/// coupling over the devices switched in, against their capacitance at the corner
fn excess_at(coupling: &[f64], unit_c: f64, sides: &[String], t: &Trim) -> [f64; 4] {
    let form = t.design.form;
    let per_side = form.segments() + 1;
    let mut out = [0.0; 4];
    for (code, value) in out.iter_mut().enumerate() {
        let mut sum = 0.0;
        for (i, _) in sides.iter().enumerate() {
            let base = i * per_side;
            let mut members = vec![(base, t.counts.base)];
            for s in form.switched(code) {
                members.push((base + 1 + s, t.counts.segments[s]));
            }
            let x: f64 = members.iter().map(|(d, _)| coupling.get(*d).copied().unwrap_or(0.0)).sum();
            let units: usize = members.iter().map(|(_, u)| u).sum();
            sum += x / (units as f64 * unit_c);
        }
        *value = sum / sides.len() as f64;
    }
    out
}

/// The units of a strip array as a placement of one row
fn strip_placement(array: &crate::primitives::res_strip::StripArray) -> Result<crate::primitives::placement::Placement> {
    crate::primitives::placement::Placement::new(
        array.pattern.len(),
        1,
        array.pattern.iter().map(|&d| Some(d)).collect(),
    )
}

/// Points that no code brings within the tolerance, with the error of the code picked
pub fn misses(points: &[Point], levels: &[f64; 4], tolerance: f64) -> Vec<(Point, usize, f64)> {
    points
        .iter()
        .filter_map(|p| {
            let (code, error) = p.pick(levels);
            (error.abs() > tolerance).then(|| (p.clone(), code, error))
        })
        .collect()
}

/// Relative excess of a resistor array at each code from the closed gates across the segments
/// that the code leaves out, against the level's own resistance at the corner
fn gate_excess(t: &Trim, desc: &Description, r_unit: f64, ron: f64) -> [f64; 4] {
    let form = t.design.form;
    let m = desc.multiples()[0] as f64;
    let mut out = [0.0; 4];
    for (code, value) in out.iter_mut().enumerate() {
        let switched = form.switched(code);
        let units = t.counts.base + switched.iter().map(|&s| t.counts.segments[s]).sum::<usize>();
        let closed = form.segments() - switched.len();
        *value = closed as f64 * ron / (units as f64 * m * r_unit);
    }
    out
}

/// The strip array of a trimmed description, its units in common-centroid order
fn trimmed_strips(desc: &Description, path: &Path, counts: &Counts) -> Result<crate::primitives::res_strip::StripArray> {
    let devices = trimmed_devices(desc, counts);
    let units: Vec<usize> = devices.iter().map(|d| d.units).collect();
    let total: usize = units.iter().sum();
    let placement = crate::primitives::placement::Placement::common_centroid(total, 1, &units)
        .map_err(|e| refused(path, e.to_string()))?;
    let keys: Vec<char> = devices.iter().map(|d| d.key).collect();
    let pattern = placement.to_rows(&keys).concat();
    crate::primitives::res_strip::StripArray::new(
        &format!("{}_array", desc.name),
        desc.unit.width.unwrap_or_default(),
        desc.unit.length.unwrap_or_default(),
        devices,
        &pattern,
    )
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

/// Path of a compiled cell's coverage table under an output folder
pub fn coverage_path(out: &Path, cell: &str) -> PathBuf {
    out.join("spice").join(format!("{cell}.coverage.tsv"))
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
