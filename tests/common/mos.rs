//! MOS layouts against their netlists
#![allow(dead_code)]

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Debug;

use terac::check::nets::{Index, common};
use terac::layout::{Cell, Rect};
use terac::tech::mos::Flavour;
use terac::tech::{DIFF, LVTN, Layer, NSDM, POLY, PSDM};

use super::nets::{PolyNets, touches};

/// Fingers of every kind
pub type Counts<K> = BTreeMap<K, usize>;

/// What the comparison counts a finger as, read from a device line or from a layout
pub trait Finger: Ord + Debug + Sized {
    /// The kind of the fingers of one device line
    fn of_device(device: &Device) -> Self;

    /// Fingers of a layout by kind
    fn of_layout(cell: &Cell) -> Result<Counts<Self>, String>;

    fn describe(&self) -> String;

    /// Refuse agreeing counts that still lack something the cell must hold
    fn complete(_counts: &Counts<Self>) -> Result<(), String> {
        Ok(())
    }
}

/// One device line of a netlist, its lengths in nm
#[derive(Debug)]
pub struct Device<'a> {
    pub name: &'a str,
    /// The four nodes in the order of the line: terminal, gate, terminal, body
    pub nodes: [&'a str; 4],
    pub model: &'a str,
    pub w: i64,
    pub l: i64,
}

/// A length in µm as written on a device line, in nm
pub fn nm(what: &str, text: &str) -> Result<i64, String> {
    let um: f64 = text
        .parse()
        .map_err(|_| format!("{what}={text} is no number"))?;
    let nm = um * 1000.0;
    if !nm.is_finite() || nm <= 0.0 || (nm - nm.round()).abs() > 1e-6 {
        return Err(format!("{what}={text} is no positive whole number of nm"));
    }
    Ok(nm.round() as i64)
}

/// Fingers of a written netlist by kind, summing m
pub fn netlist_counts<K: Ord>(
    spice: &str,
    kind: impl Fn(&Device) -> K,
) -> Result<Counts<K>, String> {
    let mut counts = Counts::new();
    let (mut opened, mut closed) = (false, false);
    for (n, line) in spice.lines().enumerate() {
        let line = line.trim();
        let at = || format!("line {}: {line}", n + 1);
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if line.starts_with(".subckt ") && !opened {
            opened = true;
            continue;
        }
        if line.starts_with(".ends") && opened && !closed {
            closed = true;
            continue;
        }
        let Some(rest) = line.strip_prefix('X').filter(|_| opened && !closed) else {
            return Err(format!("unparsed {}", at()));
        };

        // Name, four nodes, model, parameters
        let fields: Vec<&str> = rest.split_whitespace().collect();
        if fields.len() < 6 {
            return Err(format!("short device {}", at()));
        }
        let model = fields[5];
        let flavour = Flavour::parse(model).map_err(|e| format!("{e}; {}", at()))?;
        if flavour.model() != model {
            return Err(format!(
                "model {model} is not the kit's full name; {}",
                at()
            ));
        }
        let mut params: BTreeMap<&str, &str> = BTreeMap::new();
        for f in &fields[6..] {
            let Some((k, v)) = f.split_once('=') else {
                return Err(format!("parameter {f} unparsed; {}", at()));
            };
            if !["w", "l", "mult", "m"].contains(&k) || params.insert(k, v).is_some() {
                return Err(format!("parameter {k} unknown or repeated; {}", at()));
            }
        }
        let get = |k: &str| {
            params
                .get(k)
                .copied()
                .ok_or_else(|| format!("no {k}; {}", at()))
        };
        let w = nm("w", get("w")?)?;
        let l = nm("l", get("l")?)?;
        let m: usize = get("m")?
            .parse()
            .map_err(|_| format!("m unparsed; {}", at()))?;
        let mult: usize = get("mult")?
            .parse()
            .map_err(|_| format!("mult unparsed; {}", at()))?;
        if m == 0 || mult != m {
            return Err(format!(
                "m={m} and mult={mult} must be equal and positive; {}",
                at()
            ));
        }
        let device = Device {
            name: fields[0],
            nodes: [fields[1], fields[2], fields[3], fields[4]],
            model,
            w,
            l,
        };
        *counts.entry(kind(&device)).or_default() += m;
    }
    if !closed {
        return Err("no .subckt closed by .ends".into());
    }
    if counts.is_empty() {
        return Err("the netlist has no device".into());
    }
    Ok(counts)
}

/// Compare the fingers of a written netlist with those of a layout, kind by kind; an error
/// names every kind whose counts differ
pub fn compare<K: Finger>(spice: &str, cell: &Cell) -> Result<Counts<K>, String> {
    let netlist = netlist_counts(spice, K::of_device)?;
    let layout = K::of_layout(cell)?;
    let kinds: BTreeSet<&K> = netlist.keys().chain(layout.keys()).collect();
    let differ: Vec<String> = kinds
        .into_iter()
        .filter_map(|k| {
            let a = netlist.get(k).copied().unwrap_or(0);
            let b = layout.get(k).copied().unwrap_or(0);
            (a != b).then(|| format!("{}: netlist {a}, layout {b}", k.describe()))
        })
        .collect();
    if !differ.is_empty() {
        return Err(differ.join("; "));
    }
    K::complete(&netlist)?;
    Ok(netlist)
}

/// The comparison must refuse a changed input; print why
pub fn refused<K: Finger>(what: &str, spice: &str, cell: &Cell) -> String {
    let err = compare::<K>(spice, cell).expect_err(what);
    println!("{what}: {err}");
    err
}

/// How far shapes of one layer cover a rectangle
#[derive(Debug, Clone, Copy, PartialEq)]
enum Cover {
    Nothing,
    Part,
    Whole,
}

/// The shapes of one marker layer, bucketed
struct Marker {
    shapes: Vec<Rect>,
    buckets: Index,
}

impl Marker {
    fn of(cell: &Cell, layer: Layer) -> Marker {
        let shapes: Vec<Rect> = cell.on(layer).copied().collect();
        let mut buckets = Index::default();
        for (i, r) in shapes.iter().enumerate() {
            buckets.insert(i, r);
        }
        Marker { shapes, buckets }
    }

    fn cover(&self, r: &Rect) -> Cover {
        let near: Vec<Rect> = self
            .buckets
            .near(r)
            .into_iter()
            .map(|i| self.shapes[i])
            .filter(|s| s.overlaps(r))
            .collect();
        if near
            .iter()
            .any(|s| s.x0 <= r.x0 && s.y0 <= r.y0 && s.x1 >= r.x1 && s.y1 >= r.y1)
        {
            Cover::Whole
        } else if near.is_empty() {
            Cover::Nothing
        } else {
            Cover::Part
        }
    }
}

/// The implants and the threshold marker of a layout
pub struct Markers {
    nsdm: Marker,
    psdm: Marker,
    lvtn: Marker,
}

impl Markers {
    pub fn of(cell: &Cell) -> Markers {
        Markers {
            nsdm: Marker::of(cell, NSDM),
            psdm: Marker::of(cell, PSDM),
            lvtn: Marker::of(cell, LVTN),
        }
    }

    /// The flavour of a region: wholly under one implant and none of the other, and wholly
    /// under the threshold marker or clear of it
    pub fn flavour(&self, what: &str, r: &Rect) -> Result<Flavour, String> {
        let p = match (self.nsdm.cover(r), self.psdm.cover(r)) {
            (Cover::Whole, Cover::Nothing) => false,
            (Cover::Nothing, Cover::Whole) => true,
            (n, p) => return Err(format!("{what} {r:?} has nsdm {n:?} and psdm {p:?}")),
        };
        let lvt = match self.lvtn.cover(r) {
            Cover::Whole => true,
            Cover::Nothing => false,
            Cover::Part => return Err(format!("{what} {r:?} is partly under lvtn")),
        };
        Ok(match (p, lvt) {
            (false, false) => Flavour::Nfet,
            (true, false) => Flavour::Pfet,
            (false, true) => Flavour::NfetLvt,
            (true, true) => Flavour::PfetLvt,
        })
    }
}

/// A gate finger read from the shapes alone
#[derive(Debug, Clone)]
pub struct Gate {
    /// Poly over diffusion
    pub rect: Rect,
    /// The poly shape that draws it
    pub poly: Rect,
    /// Index of its diffusion among the cell's diffusion shapes
    pub diff: usize,
    /// Position along the row
    pub along: i64,
    /// Whether the poly runs up and down across the diffusion
    pub vertical: bool,
    pub w: i64,
    pub l: i64,
    pub flavour: Flavour,
    /// The net of its poly, never unnamed or of several names
    pub net: String,
}

/// Every gate of a layout: poly over diffusion, measured along and across the finger, its
/// flavour from the implant and the threshold marker, and its gate net traced through poly
pub fn read_gates(cell: &Cell, nets: &mut PolyNets) -> Result<Vec<Gate>, String> {
    let diffs: Vec<Rect> = cell.on(DIFF).copied().collect();
    let mut diff_buckets = Index::default();
    for (i, d) in diffs.iter().enumerate() {
        diff_buckets.insert(i, d);
    }
    let markers = Markers::of(cell);
    let mut gates = Vec::new();
    for poly in cell.on(POLY) {
        for d in diff_buckets.near(poly) {
            let diff = diffs[d];
            let Some(g) = common(poly, &diff) else {
                continue;
            };

            // Measure: poly past the diffusion at both ends, diffusion past the poly at both sides
            let vertical = poly.y0 < g.y0 && poly.y1 > g.y1 && diff.x0 < g.x0 && diff.x1 > g.x1;
            let horizontal = poly.x0 < g.x0 && poly.x1 > g.x1 && diff.y0 < g.y0 && diff.y1 > g.y1;
            let (w, l, along) = match (vertical, horizontal) {
                (true, false) => (g.height(), g.width(), g.x0),
                (false, true) => (g.width(), g.height(), g.y0),
                _ => return Err(format!("poly {poly:?} does not cross diffusion {diff:?}")),
            };
            let flavour = markers.flavour("gate", &g)?;

            // Refuse a gate net without one name
            let shape = nets.shape_over(POLY, &g).expect("the gate's own poly");
            let net = nets.name(shape);
            if net == "?" || net.contains('+') {
                return Err(format!("gate {g:?} is wired to net {net}"));
            }
            gates.push(Gate {
                rect: g,
                poly: *poly,
                diff: d,
                along,
                vertical,
                w,
                l,
                flavour,
                net,
            });
        }
    }

    // Refuse gates that touch, which no finger row draws
    let mut buckets = Index::default();
    for (i, g) in gates.iter().enumerate() {
        buckets.insert(i, &g.rect);
    }
    for (i, g) in gates.iter().enumerate() {
        if let Some(j) = buckets
            .near(&g.rect)
            .into_iter()
            .find(|&j| j > i && touches(&g.rect, &gates[j].rect))
        {
            return Err(format!("gates {:?} and {:?} touch", g.rect, gates[j].rect));
        }
    }
    Ok(gates)
}

/// Every diffusion that holds gates with its gates in order along it, the diffusions from the
/// bottom up
pub fn rows_of(gates: &[Gate], cell: &Cell) -> Vec<(Rect, Vec<Gate>)> {
    let diffs: Vec<Rect> = cell.on(DIFF).copied().collect();
    let mut by_diff: BTreeMap<usize, Vec<Gate>> = BTreeMap::new();
    for g in gates {
        by_diff.entry(g.diff).or_default().push(g.clone());
    }
    let mut rows: Vec<(Rect, Vec<Gate>)> = by_diff
        .into_iter()
        .map(|(d, mut row)| {
            row.sort_by_key(|g| g.along);
            (diffs[d], row)
        })
        .collect();
    rows.sort_by_key(|(d, _)| (d.y0, d.x0));
    rows
}

/// One device line rewritten by a function of its fields
pub fn edit_line(spice: &str, device: &str, f: impl Fn(&mut Vec<String>)) -> String {
    let mut found = false;
    let lines: Vec<String> = spice
        .lines()
        .map(|line| {
            let mut fields: Vec<String> = line.split_whitespace().map(String::from).collect();
            if fields.first().map(String::as_str) == Some(device) {
                found = true;
                f(&mut fields);
                fields.join(" ")
            } else {
                line.to_string()
            }
        })
        .collect();
    assert!(found, "no line of {device}");
    lines.join("\n") + "\n"
}

/// One parameter of a device line set to a new value
pub fn with_param(spice: &str, device: &str, key: &str, value: &str) -> String {
    edit_line(spice, device, |fields| {
        let f = fields
            .iter_mut()
            .find(|f| f.starts_with(&format!("{key}=")))
            .expect("the parameter");
        *f = format!("{key}={value}");
    })
}
