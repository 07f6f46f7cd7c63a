//! Extracted excess of compiled arrays

use std::collections::BTreeMap;

use super::cell::Channel;
use super::route::{WIRE, WIRE_PITCH, stack_cut_count};
use super::trim::{Counts, Form};
use crate::error::{Error, Result};
use crate::layout::Rect;
use crate::linear::{Complex, solve};
use crate::primitives::Built;
use crate::primitives::res_strip::StripArray;
use crate::tech::magic::{Resistance, strip_heads};
use crate::tech::{DIFF, LICON, NWELL};

/// Units of one side's level at a code, before the side's multiple: the base and the
/// segments that the code switches in
pub fn level_units(form: Form, counts: &Counts, code: usize) -> usize {
    counts.base + form.switched(code).iter().map(|&s| counts.segments[s]).sum::<usize>()
}

/// Relative excess of a MiM array's extracted netlist at each code, the sides' mean. `coupling`
/// holds the extra capacitance of every device in the array's order (each side's base, then its
/// segments), and each side's share is taken over that side's own units switched in.
pub fn mim(coupling: &[f64], unit_c: f64, multiples: &[usize], form: Form, counts: &Counts) -> [f64; 4] {
    let per_side = form.segments() + 1;
    let mut out = [0.0; 4];
    for (code, value) in out.iter_mut().enumerate() {
        let mut sum = 0.0;
        for (i, &m) in multiples.iter().enumerate() {
            let first = i * per_side;
            let mut devices = vec![first];
            devices.extend(form.switched(code).iter().map(|s| first + 1 + s));
            let extra: f64 = devices.iter().map(|d| coupling.get(*d).copied().unwrap_or(0.0)).sum();
            let units = level_units(form, counts, code) * m;
            sum += extra / (units as f64 * unit_c);
        }
        *value = sum / multiples.len() as f64;
    }
    out
}

/// Relative excess of a resistor array at each code from the closed gates across the segments
/// that the code leaves out, against the level's own resistance at the corner, the sides' mean
pub fn gates(form: Form, counts: &Counts, multiples: &[usize], r_unit: f64, ron: f64) -> [f64; 4] {
    let mut out = [0.0; 4];
    for (code, value) in out.iter_mut().enumerate() {
        let closed = form.segments() - form.switched(code).len();
        let sum: f64 = multiples
            .iter()
            .map(|&m| closed as f64 * ron / ((level_units(form, counts, code) * m) as f64 * r_unit))
            .sum();
        *value = sum / multiples.len() as f64;
    }
    out
}

/// Wiring inside the strings of one device of a strip array, as Magic's extraction charges it:
/// a joint at every inner node, two heads and a met2 jumper across the strips between them
pub fn string_wiring(array: &StripArray, device: usize, sheet: &Resistance) -> f64 {
    let heads = strip_heads(array.width);
    let mut at: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (i, s) in array.strips().iter().enumerate() {
        if s.device == Some(device) {
            at.entry(s.bottom.clone()).or_default().push(i);
            at.entry(s.top.clone()).or_default().push(i);
        }
    }
    let jumper = |span: usize| sheet.met2 * (span as i64 * array.pitch()) as f64 / array.track_width() as f64;
    at.values()
        .filter(|heads| heads.len() == 2)
        .map(|h| heads.joint + jumper(h[0].abs_diff(h[1])))
        .sum()
}

/// Relative excess of an untrimmed strip device with both ends labelled, against its strips
/// of `r_unit` each: the partner resistor of an R·C spread
pub fn strings(array: &StripArray, device: usize, sheet: &Resistance, r_unit: f64) -> f64 {
    let ends = 2.0 * strip_heads(array.width).labelled;
    (ends + string_wiring(array, device, sheet)) / (array.devices[device].units as f64 * r_unit)
}

/// A trim gate's diffusion contacts: the resistance that they add in series with its nfet and
/// with its pfet, from the licon columns over each diffusion and the contact resistance of each
/// cut. A column's contacts are in parallel, and a device's source and drain columns each carry
/// half of its current.
pub fn gate_contacts(gate: &Built, n_fingers: usize, p_fingers: usize, sheet: &Resistance) -> (f64, f64) {
    let cell = &gate.layout;
    let wells: Vec<Rect> = cell.on(NWELL).copied().collect();
    let diffs: Vec<Rect> = cell.on(DIFF).copied().collect();
    let mut columns: [BTreeMap<i64, usize>; 2] = [BTreeMap::new(), BTreeMap::new()];
    for cut in cell.on(LICON) {
        let (x, y) = cut.center();
        if !diffs.iter().any(|d| d.contains(x, y)) {
            continue;
        }
        let p = wells.iter().any(|w| w.contains(x, y)) as usize;
        *columns[p].entry(cut.x0).or_default() += 1;
    }
    let series = |p: usize, fingers: usize, contact: f64| -> f64 {
        let cols = &columns[p];
        if cols.is_empty() || fingers == 0 {
            return 0.0;
        }
        let per_column = cols.values().sum::<usize>() as f64 / cols.len() as f64;
        let (sources, drains) = (fingers / 2 + 1, fingers.div_ceil(2));
        contact / per_column * (1.0 / sources as f64 + 1.0 / drains as f64)
    };
    (
        series(0, n_fingers, sheet.ndiff_contact),
        series(1, p_fingers, sheet.pdiff_contact),
    )
}

/// The extracted gate's extra on-resistance: its contacts in series with each device
pub fn gate_extra(ron_n: f64, ron_p: f64, contacts: (f64, f64)) -> f64 {
    let parallel = |a: f64, b: f64| a * b / (a + b);
    parallel(ron_n + contacts.0, ron_p + contacts.1) - parallel(ron_n, ron_p)
}

/// A resistance network of numbered nodes
#[derive(Debug, Default)]
struct Network {
    nodes: usize,
    elements: Vec<(usize, usize, f64)>,
}

impl Network {
    fn node(&mut self) -> usize {
        self.nodes += 1;
        self.nodes - 1
    }

    fn add(&mut self, a: usize, b: usize, ohm: f64) {
        self.elements.push((a, b, ohm));
    }

    fn between(&self, a: usize, b: usize) -> Option<f64> {
        resistance_between(self.nodes, &self.elements, a, b)
    }
}

/// Resistance between nodes `a` and `b` of a network of `nodes` nodes and resistors (node,
/// node, ohm), by elimination on the conductance matrix with `b` at ground; None where a node
/// is out of range, a resistance is not positive, or the two nodes are not joined
pub fn resistance_between(nodes: usize, elements: &[(usize, usize, f64)], a: usize, b: usize) -> Option<f64> {
    if a >= nodes || b >= nodes || a == b || elements.iter().any(|&(i, j, r)| i >= nodes || j >= nodes || !(r > 0.0 && r.is_finite())) {
        return None;
    }

    // Keep the nodes joined to a, which must include b
    let mut joined = vec![false; nodes];
    joined[a] = true;
    let mut grew = true;
    while grew {
        grew = false;
        for &(i, j, _) in elements {
            if joined[i] != joined[j] {
                joined[i] = true;
                joined[j] = true;
                grew = true;
            }
        }
    }
    if !joined[b] {
        return None;
    }
    let keep: Vec<usize> = (0..nodes).filter(|&k| joined[k] && k != b).collect();
    let mut row = vec![None; nodes];
    for (r, &k) in keep.iter().enumerate() {
        row[k] = Some(r);
    }
    let index = |node: usize| row[node];
    let size = keep.len();
    let mut m = vec![vec![Complex::ZERO; size]; size];
    let mut stamp = |p: usize, q: usize, y: f64| m[p][q] = m[p][q] + Complex::new(y, 0.0);
    for &(i, j, r) in elements {
        let y = 1.0 / r;
        if let Some(p) = index(i) {
            stamp(p, p, y);
        }
        if let Some(q) = index(j) {
            stamp(q, q, y);
        }
        if let (Some(p), Some(q)) = (index(i), index(j)) {
            stamp(p, q, -y);
            stamp(q, p, -y);
        }
    }

    // Drive one ampere into a; its voltage is the resistance
    let at = index(a)?;
    let mut current = vec![Complex::ZERO; size];
    current[at] = Complex::new(1.0, 0.0);
    solve(m, current).map(|v| v[at].re)
}

/// Element values of a compiled resistor array at one corner
#[derive(Debug, Clone, Copy)]
pub struct CornerValues {
    /// One strip of the array, in ohm
    pub r_unit: f64,
    /// The trim gate's on-resistance as simulated, in ohm
    pub ron: f64,
    /// The extracted gate's extra on-resistance, in ohm
    pub gate_extra: f64,
}

/// The drawn wiring of a compiled resistor array, as Magic's extraction charges it
pub struct Wiring<'a> {
    pub array: &'a StripArray,
    pub channel: &'a Channel,
    pub form: Form,
    /// Side names, in the order of the array's devices
    pub sides: Vec<String>,
    pub sheet: Resistance,
}

impl Wiring<'_> {
    /// A tap from a head's met1 pad to the channel track of index `track`: via and via2 over
    /// the pad, met3 up to the channel, via3, met4 up to the track and via3
    fn tap(&self, track: usize) -> f64 {
        let s = &self.sheet;
        let width = WIRE.min(self.array.width.nm());
        let pad = Rect::new(0, 0, width, self.array.head_height());
        let square = Rect::new(0, 0, WIRE, WIRE);
        let rise = self.channel.bottom as f64 / 2.0;
        let up = ((track + 1) as i64 * WIRE_PITCH) as f64;
        s.via / stack_cut_count(&pad, 1) as f64
            + s.via2 / stack_cut_count(&pad, 2) as f64
            + s.met3 * rise / width as f64
            + 2.0 * s.via3 / stack_cut_count(&square, 3) as f64
            + s.met4 * up / WIRE as f64
    }

    /// A gate pin's landing from the channel track of index `track`: via3, met4 up to the pin
    /// and via3
    fn landing(&self, track: usize) -> f64 {
        let s = &self.sheet;
        let square = Rect::new(0, 0, WIRE, WIRE);
        let y = self.channel.bottom + (track + 1) as i64 * WIRE_PITCH;
        let up = (self.channel.top - y).max(0) as f64;
        2.0 * s.via3 / stack_cut_count(&square, 3) as f64 + s.met4 * up / WIRE as f64
    }

    /// Device index of a side's base (segment 0) or segment k in the strip array
    fn device(&self, side: usize, segment: usize) -> usize {
        side * (self.form.segments() + 1) + segment
    }

    /// Resistance of one side at a code with the wiring, and as the schematic gives it
    pub fn side(&self, side: usize, code: usize, at: &CornerValues) -> Result<(f64, f64)> {
        let heads = strip_heads(self.array.width);
        let head = heads.joint / 2.0;
        let segments = self.form.segments();
        let switched = self.form.switched(code);
        let strings = |d: usize| self.array.devices[d].units as f64 * at.r_unit;
        let missing = |what: String| Error::Trim { why: format!("the channel has no {what}") };

        // Tracks of the joints, each a chain of nodes at its taps, gate pins and port label
        let mut net = Network::default();
        let p = net.node();
        let mut joints: Vec<(usize, Vec<(i64, usize)>)> = Vec::new();
        for k in 1..=segments + 1 {
            let name = self.joint_name(side, k);
            let index = self
                .channel
                .nets
                .iter()
                .position(|n| n.name == name)
                .ok_or_else(|| missing(format!("net {name}")))?;
            let track = &self.channel.nets[index];
            let mut xs: Vec<i64> = track.below.iter().chain(track.above.iter()).copied().collect();
            if k == segments + 1 {
                xs.push(self.channel.left);
            }
            xs.sort();
            xs.dedup();
            let nodes: Vec<(i64, usize)> = xs.iter().map(|&x| (x, net.node())).collect();
            for w in nodes.windows(2) {
                net.add(w[0].1, w[1].1, self.sheet.met3 * (w[1].0 - w[0].0) as f64 / WIRE as f64);
            }
            joints.push((index, nodes));
        }
        let on_track = |joints: &[(usize, Vec<(i64, usize)>)], k: usize, x: i64| -> Result<usize> {
            joints[k - 1]
                .1
                .iter()
                .find(|(at, _)| *at == x)
                .map(|(_, n)| *n)
                .ok_or_else(|| missing(format!("tap or pin at x = {x} nm on joint {k}")))
        };

        // Strings: the base from the labelled p head, each segment between its two taps
        let tap_x = |k: usize, which: usize| -> Result<i64> {
            let (index, _) = &joints[k - 1];
            self.channel.nets[*index]
                .below
                .get(which)
                .copied()
                .ok_or_else(|| missing(format!("tap {which} on joint {k}")))
        };
        let base = self.device(side, 0);
        let end = net.node();
        net.add(p, end, heads.labelled + strings(base) + string_wiring(self.array, base, &self.sheet) + head);
        net.add(end, on_track(&joints, 1, tap_x(1, 0)?)?, self.tap(joints[0].0));
        for k in 1..=segments {
            let d = self.device(side, k);
            let (start, stop) = (net.node(), net.node());
            net.add(on_track(&joints, k, tap_x(k, 1)?)?, start, self.tap(joints[k - 1].0));
            net.add(start, stop, head + strings(d) + string_wiring(self.array, d, &self.sheet) + head);
            net.add(stop, on_track(&joints, k + 1, tap_x(k + 1, 0)?)?, self.tap(joints[k].0));
        }

        // Gates across the segments that the code leaves out
        let mut schematic = strings(base);
        for k in 1..=segments {
            let r = strings(self.device(side, k));
            if switched.contains(&(k - 1)) {
                schematic += r;
                continue;
            }
            schematic += r * at.ron / (r + at.ron);
            let (xa, xb) = *self
                .channel
                .gates
                .get((k - 1) * self.sides.len() + side)
                .ok_or_else(|| missing(format!("gate of segment {k}")))?;
            let ohm = self.landing(joints[k - 1].0) + at.ron + at.gate_extra + self.landing(joints[k].0);
            net.add(on_track(&joints, k, xa)?, on_track(&joints, k + 1, xb)?, ohm);
        }
        let n = on_track(&joints, segments + 1, self.channel.left)?;
        let extracted = net
            .between(p, n)
            .ok_or_else(|| Error::Trim { why: "the side's wiring does not join its ports".into() })?;
        Ok((extracted, schematic))
    }

    /// Channel net of a side's joint k: before segment k, or the side's n port past the last
    fn joint_name(&self, side: usize, k: usize) -> String {
        let name = &self.sides[side];
        if k > self.form.segments() { format!("{name}_n") } else { format!("{name}_j{k}") }
    }

    /// Relative excess of the wiring at each code, the sides' mean
    pub fn excess(&self, at: &CornerValues) -> Result<[f64; 4]> {
        let mut out = [0.0; 4];
        for (code, value) in out.iter_mut().enumerate() {
            let mut sum = 0.0;
            for side in 0..self.sides.len() {
                let (extracted, schematic) = self.side(side, code, at)?;
                sum += extracted / schematic - 1.0;
            }
            *value = sum / self.sides.len() as f64;
        }
        Ok(out)
    }
}
