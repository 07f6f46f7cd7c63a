//! MOS finger rows, transistors, matched pairs and cross-coupled quads

use std::collections::BTreeMap;

use super::Built;
use super::guard_ring::{GuardRing, RING_WIDTH, RingKind};
use crate::error::{Error, Result};
use crate::layout::{Cell, Rect, cut_grid};
use crate::netlist::{self, Device, Subckt};
use crate::tech::mos::Flavour;
use crate::tech::{
    DIFF, LI1, LICON as LICON_LAYER, LVTN, MCON as MCON_LAYER, MET1, MET2, METALS, NPC, NSDM,
    NWELL, POLY, PSDM, TAP, VIA as VIA_LAYER, VIA2 as VIA2_LAYER, rules::*, to_grid,
};

// Finger row
const SD_WIDTH: i64 = 290;
const LICON_TO_GATE: i64 = 60;
const DIFF_ENCLOSE_LICON: i64 = 60;
const LI1_PAST_LICON: i64 = 80;
const STRIPE_WIDTH: i64 = 260;
const ENDCAP: i64 = 130;
const BAR_GAP: i64 = 200;
const BAR_HEIGHT: i64 = 330;
const POLY_ENCLOSE_LICON: i64 = 50;
const PAD_MIN_WIDTH: i64 = 270;
const NPC_ENCLOSE_LICON: i64 = 100;
const MET1_PAD_MIN_WIDTH: i64 = 320;
const VIA_END_MARGIN: i64 = 85;
const SDM_ENCLOSE_DIFF: i64 = 125;
const LVTN_ENCLOSE_GATE: i64 = 180;

// Buses and trunks
const BUS_HEIGHT: i64 = 800;
const BUS_GAP: i64 = 400;
const BUS_SPACE: i64 = 300;
const TRUNK_WIDTH: i64 = 1500;
const TRUNK_SPACE: i64 = 1000;
const RING_CLEARANCE: i64 = 600;
const TAP_HEIGHT: i64 = 600;

// Choices above against the rules
const _: () = {
    assert!(SD_WIDTH == LICON + 2 * LICON_TO_GATE);
    assert!(STRIPE_WIDTH >= VIA + 2 * 55 && STRIPE_WIDTH >= MCON + 2 * 30);
    assert!(BAR_HEIGHT == LICON + 2 * LI1_PAST_LICON);
    assert!(PAD_MIN_WIDTH == LICON + 2 * POLY_ENCLOSE_LICON);
    assert!(MET1_PAD_MIN_WIDTH >= VIA + 2 * VIA_END_MARGIN);
    assert!(BAR_GAP + LI1_PAST_LICON - NPC_ENCLOSE_LICON >= 90);
    assert!(BUS_SPACE >= MET2_SPACE && TRUNK_SPACE >= MET3_SPACE);
};

/// Net of the p-tap ring and the substrate
pub const SUB_NET: &str = "sub";

/// Net of the n-tap ring and the n-well of p devices
pub const NWELL_NET: &str = "vnw";

/// Finger width, length and flavour of every finger of a row, in nm
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MosSize {
    pub flavour: Flavour,
    pub w: i64,
    pub l: i64,
}

impl MosSize {
    /// Check a size given in µm against the grid, the kit's least sizes and its model bins
    pub fn new(flavour: Flavour, w_um: f64, l_um: f64) -> Result<MosSize> {
        let w = to_grid("w", w_um)?;
        let l = to_grid("l", l_um)?;
        flavour.check_size(w, l)?;
        Ok(MosSize { flavour, w, l })
    }

    /// Net of the body: the substrate for n devices, the n-well for p devices
    pub fn bulk(&self) -> &'static str {
        if self.flavour.is_p() {
            NWELL_NET
        } else {
            SUB_NET
        }
    }

    fn pitch(&self) -> i64 {
        self.l + SD_WIDTH
    }
}

/// A device of a cell: its name and the nets of its drain, gate and source
#[derive(Debug, Clone, PartialEq)]
pub struct MosDevice {
    pub name: String,
    pub d: String,
    pub g: String,
    pub s: String,
}

/// One gate finger of a row: the device it belongs to, or none for a dummy, and its gate net
#[derive(Debug, Clone, PartialEq)]
pub struct Finger {
    pub device: Option<usize>,
    pub gate: String,
}

/// Fingers left to right on one diffusion, and the net of every diffusion column between and
/// beside them
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub fingers: Vec<Finger>,
    pub columns: Vec<String>,
}

impl Row {
    /// Lay fingers of the given devices side by side with shared diffusion, starting with the
    /// net `first` on the left; a dummy isolates two fingers that would share a column of two
    /// nets, and a dummy at each end is shorted to the column beside it
    pub fn new(devices: &[MosDevice], order: &[usize], first: &str, bulk: &str) -> Result<Row> {
        let dummy = || Finger {
            device: None,
            gate: bulk.to_string(),
        };
        let Some(&start) = order.first() else {
            return Err(Error::Cell {
                cell: "row".into(),
                why: "has no finger".into(),
            });
        };
        let terminals = |k: usize| (devices[k].d.clone(), devices[k].s.clone());
        let (d0, s0) = terminals(start);
        if first != d0 && first != s0 {
            return Err(Error::Cell {
                cell: "row".into(),
                why: format!(
                    "first column {first} is no terminal of {}",
                    devices[start].name
                ),
            });
        }
        let mut fingers = vec![dummy()];
        let mut columns = vec![first.to_string(), first.to_string()];
        for (i, &k) in order.iter().enumerate() {
            let (d, s) = terminals(k);
            let left = columns.last().expect("a column").clone();
            if left != d && left != s {
                // Isolate with a dummy and face the same terminal kind as the finger before
                let before = order[i - 1];
                let left_is_source = left == devices[before].s;
                fingers.push(dummy());
                columns.push(if left_is_source { s.clone() } else { d.clone() });
            }
            let left = columns.last().expect("a column").clone();
            let right = if left == d { s } else { d };
            fingers.push(Finger {
                device: Some(k),
                gate: devices[k].g.clone(),
            });
            columns.push(right);
        }
        let last = columns.last().expect("a column").clone();
        fingers.push(dummy());
        columns.push(last);
        Ok(Row { fingers, columns })
    }

    /// Device index of every finger, dummies as None
    pub fn order(&self) -> Vec<Option<usize>> {
        self.fingers.iter().map(|f| f.device).collect()
    }
}

/// Shapes of a drawn row that the cell joins to its ports and ring
#[derive(Debug, Clone)]
pub struct RowShapes {
    /// Source and drain buses on met2, by net
    pub buses: Vec<(String, Rect)>,
    /// Gate buses on met2, by net
    pub gate_buses: Vec<(String, Rect)>,
    /// li1 pads of the end dummies' gates, left then right
    pub dummy_pads: Vec<Rect>,
    pub diff: Rect,
    pub bbox: Rect,
    /// li1 of the tap stripe above the row, where the set has more than one row
    pub tap: Option<Rect>,
}

/// Rows of one flavour and size with their devices, to be netlisted and drawn together
#[derive(Debug, Clone)]
pub struct RowSet {
    pub size: MosSize,
    pub devices: Vec<MosDevice>,
    pub rows: Vec<Row>,
    /// Source and drain nets in bus order, from the diffusion outwards
    pub bus_nets: Vec<String>,
    /// Gate nets in bus order, from the gate bars outwards
    pub gate_nets: Vec<String>,
    /// Height of each bus in nm
    pub bus_height: i64,
    /// Name of the dummies in the netlist, after the cell's prefix
    pub dummy_name: String,
}

impl RowSet {
    fn model(&self) -> &'static str {
        self.size.flavour.model()
    }

    /// Kit devices of the rows: every device with its finger count as multiplier, and the
    /// dummies grouped by their nets
    pub fn devices(&self, prefix: &str) -> Result<Vec<Device>> {
        let bulk = self.size.bulk().to_string();
        let mut counts = vec![0usize; self.devices.len()];
        let mut dummies: BTreeMap<(String, String, String), usize> = BTreeMap::new();
        for row in &self.rows {
            for (i, f) in row.fingers.iter().enumerate() {
                let (left, right) = (&row.columns[i], &row.columns[i + 1]);
                match f.device {
                    Some(k) => {
                        let dev = &self.devices[k];
                        let pair = (left == &dev.d && right == &dev.s)
                            || (left == &dev.s && right == &dev.d);
                        if !pair || f.gate != dev.g {
                            return Err(Error::Cell {
                                cell: prefix.into(),
                                why: format!(
                                    "a finger of {} sits between {left} and {right}",
                                    dev.name
                                ),
                            });
                        }
                        counts[k] += 1;
                    }
                    None => {
                        let key = if left <= right {
                            (left.clone(), right.clone(), f.gate.clone())
                        } else {
                            (right.clone(), left.clone(), f.gate.clone())
                        };
                        *dummies.entry(key).or_default() += 1;
                    }
                }
            }
        }
        let size = |m: usize| {
            vec![
                ("w".to_string(), netlist::um(self.size.w)),
                ("l".to_string(), netlist::um(self.size.l)),
                ("mult".to_string(), m.to_string()),
                ("m".to_string(), m.to_string()),
            ]
        };
        let mut out = Vec::new();
        for (k, dev) in self.devices.iter().enumerate() {
            out.push(Device {
                name: format!("{prefix}{}", dev.name),
                model: self.model().into(),
                nodes: vec![dev.d.clone(), dev.g.clone(), dev.s.clone(), bulk.clone()],
                params: size(counts[k]),
            });
        }
        for (i, ((a, b, g), m)) in dummies.into_iter().enumerate() {
            out.push(Device {
                name: format!("{prefix}{}{i}", self.dummy_name),
                model: self.model().into(),
                nodes: vec![a, g, b, bulk.clone()],
                params: size(m),
            });
        }
        Ok(out)
    }

    /// Height of one drawn row
    fn row_height(&self) -> i64 {
        let below = BUS_GAP + self.bus_nets.len() as i64 * (self.bus_height + BUS_SPACE);
        let above = BAR_GAP
            + BAR_HEIGHT
            + BUS_GAP
            + self.gate_nets.len() as i64 * (self.bus_height + BUS_SPACE);
        below + self.size.w + above
    }

    /// Draw every row, stacked upwards from the origin; the diffusion of row 0 starts at (0, 0)
    pub fn draw(&self, cell: &mut Cell) -> Result<Vec<RowShapes>> {
        let tapped = self.rows.len() > 1;
        let pitch = self.row_height()
            + if tapped {
                TAP_HEIGHT + 2 * BUS_SPACE
            } else {
                0
            };
        let below = BUS_GAP + self.bus_nets.len() as i64 * (self.bus_height + BUS_SPACE);
        let mut out = Vec::new();
        for (r, row) in self.rows.iter().enumerate() {
            let mut shapes = self.draw_row(cell, row, r as i64 * pitch + below)?;

            // Tap stripe between rows, so that no diffusion is far from a tap (LU.2)
            if tapped && r + 1 < self.rows.len() {
                let y0 = shapes.bbox.y1 + BUS_SPACE;
                let tap = Rect::new(shapes.diff.x0, y0, shapes.diff.x1, y0 + TAP_HEIGHT);
                let implant = if self.size.flavour.is_p() { NSDM } else { PSDM };
                cell.rect(TAP, tap);
                cell.rect(implant, tap.grow(PSDM_ENCLOSE_TAP));
                cell.rect(LI1, tap);
                for c in cut_grid(&tap, LICON, LICON_SPACE, (TAP_HEIGHT - LICON) / 2) {
                    cell.rect(LICON_LAYER, c);
                }
                shapes.tap = Some(tap);
            }
            out.push(shapes);
        }
        Ok(out)
    }

    fn bus_index(&self, net: &str) -> Result<usize> {
        self.bus_nets
            .iter()
            .position(|n| n == net)
            .ok_or_else(|| Error::Cell {
                cell: "row".into(),
                why: format!("column net {net} has no bus"),
            })
    }

    fn draw_row(&self, cell: &mut Cell, row: &Row, y: i64) -> Result<RowShapes> {
        let MosSize { flavour, w, l } = self.size;
        let p = self.size.pitch();
        let n = row.fingers.len() as i64;
        let diff = Rect::new(0, y, n * p + SD_WIDTH, y + w);
        let h = self.bus_height;
        let mut shapes = RowShapes {
            buses: Vec::new(),
            gate_buses: Vec::new(),
            dummy_pads: Vec::new(),
            diff,
            bbox: diff,
            tap: None,
        };

        // Diffusion, implant and threshold marker
        cell.rect(DIFF, diff);
        let implant = if flavour.is_p() { PSDM } else { NSDM };
        cell.rect(implant, diff.grow(SDM_ENCLOSE_DIFF));
        if flavour.is_lvt() {
            cell.rect(LVTN, diff.grow(LVTN_ENCLOSE_GATE));
        }

        // Source and drain buses below the diffusion
        let bus_of = |j: usize| {
            let y1 = y - BUS_GAP - j as i64 * (h + BUS_SPACE);
            Rect::new(0, y1 - h, diff.x1, y1)
        };
        for (j, net) in self.bus_nets.iter().enumerate() {
            let bus = bus_of(j);
            cell.rect(MET2, bus);
            shapes.buses.push((net.clone(), bus));
        }

        // Columns: licons, li1, mcons and a met1 stripe down to the column's bus
        let licon_area = Rect::new(0, y + DIFF_ENCLOSE_LICON, LICON, y + w - DIFF_ENCLOSE_LICON);
        let licon_ys: Vec<(i64, i64)> = cut_grid(&licon_area, LICON, LICON_SPACE, 0)
            .iter()
            .map(|r| (r.y0, r.y1))
            .collect();
        let (Some(&(ly0, _)), Some(&(_, ly1))) = (licon_ys.first(), licon_ys.last()) else {
            return Err(Error::Size {
                what: "w".into(),
                value: w as f64 / 1000.0,
                why: "leaves no room for a diffusion contact".into(),
            });
        };
        for (i, net) in row.columns.iter().enumerate() {
            let x = i as i64 * p + LICON_TO_GATE;
            for &(y0, y1) in &licon_ys {
                cell.rect(LICON_LAYER, Rect::new(x, y0, x + LICON, y1));
            }
            let li = Rect::new(x, ly0 - LI1_PAST_LICON, x + LICON, ly1 + LI1_PAST_LICON);
            cell.rect(LI1, li);
            let mcons = cut_grid(&li, MCON, MCON_SPACE, 0);
            for c in &mcons {
                cell.rect(MCON_LAYER, *c);
            }
            let top = mcons.iter().map(|c| c.y1).max().unwrap_or(li.y1) + MET1_ENCLOSE_MCON;
            let bus = bus_of(self.bus_index(net)?);
            let cx = x + LICON / 2;
            let stripe = Rect::new(
                cx - STRIPE_WIDTH / 2,
                bus.y0 - VIA_END_MARGIN,
                cx + STRIPE_WIDTH / 2,
                top,
            );
            cell.rect(MET1, stripe);
            let landing = Rect::new(stripe.x0, bus.y0, stripe.x1, bus.y1);
            for c in cut_grid(&landing, VIA, VIA_SPACE, 55) {
                cell.rect(VIA_LAYER, c);
            }
        }

        // Gate buses above the contact bars
        let top_y0 = y + w + BAR_GAP;
        let gate_bus_of = |j: usize| {
            let y0 = top_y0 + BAR_HEIGHT + BUS_GAP + j as i64 * (h + BUS_SPACE);
            Rect::new(0, y0, diff.x1, y0 + h)
        };
        for (j, net) in self.gate_nets.iter().enumerate() {
            let bus = gate_bus_of(j);
            cell.rect(MET2, bus);
            shapes.gate_buses.push((net.clone(), bus));
        }

        // Gate fingers in groups of one net, each group joined by a contacted poly bar
        let mut groups: Vec<(usize, usize)> = Vec::new();
        for (i, f) in row.fingers.iter().enumerate() {
            match groups.last_mut() {
                Some((_, end))
                    if row.fingers[*end].gate == f.gate
                        && row.fingers[*end].device.is_some() == f.device.is_some()
                        && *end + 1 == i =>
                {
                    *end = i
                }
                _ => groups.push((i, i)),
            }
        }
        let mut npc: [Option<Rect>; 2] = [None, None];
        let mut bbox = Rect::new(
            0,
            bus_of(self.bus_nets.len().saturating_sub(1)).y0 - VIA_END_MARGIN,
            diff.x1,
            diff.y1,
        );
        let gx = |i: usize| i as i64 * p + SD_WIDTH;
        for &(a, b) in &groups {
            // Contact a dummy below the diffusion, where a rail ties it to the ring, and a device
            // group above it
            let dummy = row.fingers[a].device.is_none();
            let (bar_y0, bar_y1) = if dummy {
                (y - BAR_GAP - BAR_HEIGHT, y - BAR_GAP)
            } else {
                (top_y0, top_y0 + BAR_HEIGHT)
            };
            for i in a..=b {
                let finger = if dummy {
                    Rect::new(gx(i), bar_y1, gx(i) + l, y + w + ENDCAP)
                } else {
                    Rect::new(gx(i), y - ENDCAP, gx(i) + l, bar_y0)
                };
                cell.rect(POLY, finger);
            }
            let span = gx(b) + l - gx(a);
            let ext = grid_up(((PAD_MIN_WIDTH - span).max(0) + 1) / 2);
            let bar = Rect::new(gx(a) - ext, bar_y0, gx(b) + l + ext, bar_y1);
            cell.rect(POLY, bar);
            let licons = cut_grid(&bar, LICON, LICON_SPACE, POLY_ENCLOSE_LICON);
            let (Some(first), Some(last)) = (licons.first(), licons.last()) else {
                return Err(Error::Cell {
                    cell: cell.name.clone(),
                    why: "a gate bar holds no contact".into(),
                });
            };
            let li = Rect::new(first.x0, bar_y0, last.x1, bar_y1);
            for c in &licons {
                cell.rect(LICON_LAYER, *c);
            }
            cell.rect(LI1, li);
            let cover = Rect::new(first.x0, first.y0, last.x1, last.y1).grow(NPC_ENCLOSE_LICON);
            let side = &mut npc[usize::from(dummy)];
            *side = Some(side.map_or(cover, |n| n.union(&cover)));
            bbox = bbox.union(&bar);
            if dummy {
                shapes.dummy_pads.push(li);
                continue;
            }

            // Contacted group: mcons, and met1 up to its gate bus
            let mcons = cut_grid(&li, MCON, MCON_SPACE, 0);
            let (Some(m0), Some(m1)) = (mcons.first(), mcons.last()) else {
                return Err(Error::Cell {
                    cell: cell.name.clone(),
                    why: "a gate bar holds no mcon".into(),
                });
            };
            for c in &mcons {
                cell.rect(MCON_LAYER, *c);
            }
            let j = self
                .gate_nets
                .iter()
                .position(|g| *g == row.fingers[a].gate)
                .ok_or_else(|| Error::Cell {
                    cell: cell.name.clone(),
                    why: format!("gate net {} has no bus", row.fingers[a].gate),
                })?;
            let bus = gate_bus_of(j);
            let mut x0 = m0.x0 - 30;
            let mut x1 = m1.x1 + 30;
            if x1 - x0 < MET1_PAD_MIN_WIDTH {
                let grow = grid_up((MET1_PAD_MIN_WIDTH - (x1 - x0) + 1) / 2);
                x0 -= grow;
                x1 += grow;
            }
            let pad = Rect::new(x0, m0.y0 - MET1_ENCLOSE_MCON, x1, bus.y1 + VIA_END_MARGIN);
            cell.rect(MET1, pad);
            let landing = Rect::new(x0, bus.y0, x1, bus.y1);
            for c in cut_grid(&landing, VIA, VIA_SPACE, VIA_END_MARGIN) {
                cell.rect(VIA_LAYER, c);
            }
        }
        for n in npc.into_iter().flatten() {
            cell.rect(NPC, n);
        }
        if let Some(last) = self.gate_nets.len().checked_sub(1) {
            bbox = bbox.union(&gate_bus_of(last));
        }
        shapes.bbox = bbox;
        Ok(shapes)
    }
}

fn grid_up(nm: i64) -> i64 {
    let g = crate::tech::GRID;
    (nm + g - 1) / g * g
}

/// Draw the ring of a row set around `content`, with the n-well of p devices, and tie the end
/// dummies' gates to it; returns the ring
pub fn ring_rows(cell: &mut Cell, size: &MosSize, content: Rect, rows: &[RowShapes]) -> GuardRing {
    let ring = GuardRing {
        inner: content.grow(RING_CLEARANCE),
        kind: if size.flavour.is_p() {
            RingKind::NTap
        } else {
            RingKind::PTap
        },
        net: size.bulk().into(),
    };
    ring.draw(cell);
    if size.flavour.is_p() {
        cell.rect(NWELL, ring.outer().grow(NWELL_ENCLOSE_TAP));
    }
    for r in rows {
        if let Some(tap) = r.tap {
            // Run the stripe into the ring, so that its implant merges with the ring's
            let across = Rect::new(ring.inner.x0, tap.y0, ring.inner.x1, tap.y1);
            let implant = if size.flavour.is_p() { NSDM } else { PSDM };
            cell.rect(TAP, across);
            cell.rect(implant, across.grow(PSDM_ENCLOSE_TAP));
            cell.rect(LI1, across);
        }
        if let Some(pad) = r.dummy_pads.first() {
            let rail = Rect::new(
                ring.inner.x0 - RING_WIDTH / 2,
                pad.y0,
                ring.inner.x1 + RING_WIDTH / 2,
                pad.y1,
            );
            cell.rect(LI1, rail);
        }
    }
    ring
}

/// Vertical met3 trunks over the rows, one per net in the order given, centred on `centre`;
/// each joins its net's buses with via2 arrays, and a bus shorter than the trunks is drawn on
/// under its trunk
fn trunks(
    cell: &mut Cell,
    rows: &[RowShapes],
    nets: &[String],
    centre: i64,
) -> Vec<(String, Rect)> {
    let all: Vec<&(String, Rect)> = rows
        .iter()
        .flat_map(|r| r.buses.iter().chain(r.gate_buses.iter()))
        .collect();
    let y0 = all.iter().map(|(_, b)| b.y0).min().unwrap_or(0);
    let y1 = all.iter().map(|(_, b)| b.y1).max().unwrap_or(0);
    let span = nets.len() as i64 * (TRUNK_WIDTH + TRUNK_SPACE) - TRUNK_SPACE;
    let mut x = centre - span / 2;
    x -= x.rem_euclid(crate::tech::GRID);
    let mut out = Vec::new();
    for net in nets {
        let trunk = Rect::new(x, y0, x + TRUNK_WIDTH, y1);
        for (_, bus) in all.iter().filter(|(n, _)| n == net) {
            let landing = Rect::new(trunk.x0, bus.y0, trunk.x1, bus.y1);
            if landing.x0 < bus.x0 || landing.x1 > bus.x1 {
                cell.rect(MET2, bus.union(&landing));
            }
            for c in cut_grid(&landing, VIA2, VIA2_SPACE, MET2_ENCLOSE_VIA2) {
                cell.rect(VIA2_LAYER, c);
            }
        }
        out.push((net.clone(), trunk));
        x += TRUNK_WIDTH + TRUNK_SPACE;
    }
    out
}

/// Place the lower-left corner at the origin and wrap up a cell
fn finish(mut layout: Cell, netlist: Subckt, bulk: &str) -> Built {
    let bbox = layout.bbox().expect("cell has shapes");
    layout.translate(-bbox.x0, -bbox.y0);
    let (ground, power) = if bulk == NWELL_NET {
        (Vec::new(), vec![bulk.to_string()])
    } else {
        (vec![bulk.to_string()], Vec::new())
    };
    Built {
        layout,
        netlist,
        ground,
        power,
    }
}

/// A cell of one row with its ports at the left end of its buses
fn one_row(name: &str, ports: Vec<String>, set: &RowSet) -> Result<Built> {
    let netlist = Subckt {
        name: name.into(),
        ports,
        devices: set.devices("")?,
    };
    let mut layout = Cell::new(name);
    let rows = set.draw(&mut layout)?;
    for (net, bus) in rows[0].buses.iter().chain(rows[0].gate_buses.iter()) {
        let pin = Rect::new(bus.x0, bus.y0, bus.x0 + bus.height().max(1000), bus.y1);
        layout.port(net, METALS[2], pin);
    }
    ring_rows(&mut layout, &set.size, rows[0].bbox, &rows);
    Ok(finish(layout, netlist, set.size.bulk()))
}

/// A transistor of equal fingers in one row, sources on the outside
#[derive(Debug, Clone)]
pub struct Transistor {
    pub name: String,
    pub size: MosSize,
    pub fingers: usize,
}

impl Transistor {
    pub fn new(name: &str, size: MosSize, fingers: usize) -> Result<Transistor> {
        if fingers == 0 {
            return Err(Error::Cell {
                cell: name.into(),
                why: "fingers = 0; a transistor needs at least one finger".into(),
            });
        }
        Ok(Transistor {
            name: name.into(),
            size,
            fingers,
        })
    }

    pub fn rows(&self) -> Result<RowSet> {
        let devices = vec![MosDevice {
            name: "m".into(),
            d: "d".into(),
            g: "g".into(),
            s: "s".into(),
        }];
        let row = Row::new(&devices, &vec![0; self.fingers], "s", self.size.bulk())?;
        Ok(RowSet {
            size: self.size,
            devices,
            rows: vec![row],
            bus_nets: vec!["s".into(), "d".into()],
            gate_nets: vec!["g".into()],
            bus_height: BUS_HEIGHT,
            dummy_name: "dummy".into(),
        })
    }

    pub fn build(&self) -> Result<Built> {
        let ports = vec!["d".into(), "g".into(), "s".into(), self.size.bulk().into()];
        one_row(&self.name, ports, &self.rows()?)
    }
}

/// Two devices interleaved ABBA at finger level in one row
#[derive(Debug, Clone)]
pub struct MatchedPair {
    pub name: String,
    pub size: MosSize,
    /// Fingers of each device
    pub fingers: usize,
    pub common_source: bool,
}

/// Device nets of a pair or quad: a and b, with one source net or one each
fn pair_devices(common_source: bool) -> Vec<MosDevice> {
    ["a", "b"]
        .iter()
        .map(|n| MosDevice {
            name: n.to_string(),
            d: format!("{n}_d"),
            g: format!("{n}_g"),
            s: if common_source {
                "s".into()
            } else {
                format!("{n}_s")
            },
        })
        .collect()
}

/// Finger order of `k` groups: ABBA, or BAAB when `swapped`
fn abba(k: usize, swapped: bool) -> Vec<usize> {
    let (a, b) = if swapped { (1, 0) } else { (0, 1) };
    (0..k).flat_map(|_| [a, b, b, a]).collect()
}

fn even_fingers(name: &str, fingers: usize) -> Result<()> {
    if fingers == 0 || fingers % 2 == 1 {
        return Err(Error::Cell {
            cell: name.into(),
            why: format!(
                "fingers = {fingers}; a matched device needs an even number of fingers, at least 2"
            ),
        });
    }
    Ok(())
}

impl MatchedPair {
    pub fn new(
        name: &str,
        size: MosSize,
        fingers: usize,
        common_source: bool,
    ) -> Result<MatchedPair> {
        even_fingers(name, fingers)?;
        Ok(MatchedPair {
            name: name.into(),
            size,
            fingers,
            common_source,
        })
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = vec!["a_d".into(), "a_g".into(), "b_d".into(), "b_g".into()];
        if self.common_source {
            ports.push("s".into());
        } else {
            ports.extend(["a_s".into(), "b_s".into()]);
        }
        ports.push(self.size.bulk().into());
        ports
    }

    pub fn rows(&self) -> Result<RowSet> {
        let devices = pair_devices(self.common_source);
        let row = Row::new(
            &devices,
            &abba(self.fingers / 2, false),
            "a_d",
            self.size.bulk(),
        )?;
        let mut bus_nets: Vec<String> = if self.common_source {
            vec!["s".into()]
        } else {
            vec!["a_s".into(), "b_s".into()]
        };
        bus_nets.extend(["a_d".into(), "b_d".into()]);
        Ok(RowSet {
            size: self.size,
            devices,
            rows: vec![row],
            bus_nets,
            gate_nets: vec!["a_g".into(), "b_g".into()],
            bus_height: BUS_HEIGHT,
            dummy_name: "dummy".into(),
        })
    }

    pub fn build(&self) -> Result<Built> {
        one_row(&self.name, self.ports(), &self.rows()?)
    }
}

/// Two devices with a common source in rows of ABBA over BAAB, common-centroid about both axes
#[derive(Debug, Clone)]
pub struct CrossQuad {
    pub name: String,
    pub size: MosSize,
    pub fingers: usize,
    /// ABBA groups in each row
    pub groups: usize,
    pub rows: usize,
}

impl CrossQuad {
    /// Split the fingers of each device into rows of whole ABBA groups, as square as the
    /// factors of the group count allow, with at least two rows
    pub fn new(name: &str, size: MosSize, fingers: usize) -> Result<CrossQuad> {
        even_fingers(name, fingers)?;
        let total = fingers / 2;
        let group_width = 4 * size.pitch();

        // Estimate a row as twice its finger width, for its buses and gate contacts
        let row_height = 2 * size.w + 8_000;
        let mut best: Option<(usize, i64)> = None;
        for rows in 2..=total {
            if !total.is_multiple_of(rows) {
                continue;
            }
            let width = (total / rows) as i64 * group_width;
            let height = rows as i64 * row_height;
            let skew = (width - height).abs();
            if best.is_none_or(|(_, s)| skew < s) {
                best = Some((rows, skew));
            }
        }
        let Some((rows, _)) = best else {
            return Err(Error::Cell {
                cell: name.into(),
                why: format!(
                    "fingers = {fingers} makes {total} ABBA group(s); a quad needs at least two rows of whole groups"
                ),
            });
        };
        Ok(CrossQuad {
            name: name.into(),
            size,
            fingers,
            groups: total / rows,
            rows,
        })
    }

    pub fn ports(&self) -> Vec<String> {
        vec![
            "a_d".into(),
            "a_g".into(),
            "b_d".into(),
            "b_g".into(),
            "s".into(),
            self.size.bulk().into(),
        ]
    }

    pub fn rows(&self) -> Result<RowSet> {
        let devices = pair_devices(true);
        let rows = (0..self.rows)
            .map(|r| {
                let swapped = r % 2 == 1;
                let first = if swapped { "b_d" } else { "a_d" };
                Row::new(
                    &devices,
                    &abba(self.groups, swapped),
                    first,
                    self.size.bulk(),
                )
            })
            .collect::<Result<Vec<Row>>>()?;
        Ok(RowSet {
            size: self.size,
            devices,
            rows,
            bus_nets: vec!["s".into(), "a_d".into(), "b_d".into()],
            gate_nets: vec!["a_g".into(), "b_g".into()],
            bus_height: BUS_HEIGHT,
            dummy_name: "dummy".into(),
        })
    }

    pub fn build(&self) -> Result<Built> {
        let set = self.rows()?;
        let bulk = self.size.bulk();
        let netlist = Subckt {
            name: self.name.clone(),
            ports: self.ports(),
            devices: set.devices("")?,
        };
        let mut layout = Cell::new(self.name.clone());
        let rows = set.draw(&mut layout)?;
        let centre = rows[0].diff.center().0;
        let order: Vec<String> = ["a_d", "a_g", "s", "b_g", "b_d"]
            .iter()
            .map(|s| s.to_string())
            .collect();
        let mut content = rows
            .iter()
            .map(|r| r.bbox)
            .reduce(|a, b| a.union(&b))
            .expect("rows");
        for (net, trunk) in trunks(&mut layout, &rows, &order, centre) {
            layout.port(&net, METALS[3], trunk);
            content = content.union(&trunk);
        }
        ring_rows(&mut layout, &self.size, content, &rows);
        Ok(finish(layout, netlist, bulk))
    }
}
