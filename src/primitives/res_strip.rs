//! res_xhigh_po strip array

use std::collections::BTreeMap;

use super::Built;
use super::guard_ring::{GuardRing, RING_WIDTH, RingKind};
use crate::error::{Error, Result};
use crate::layout::{Cell, Rect, Transform, cut_grid};
use crate::netlist::{self, Device, Subckt};
use crate::tech::{
    LI1, LICON as LICON_LAYER, MCON as MCON_LAYER, MET1, MET2, METALS, NPC, POLY, POLY_RES, PSDM,
    ResWidth, URPM, VIA as VIA_LAYER, rules::*, to_grid,
};

// Jumper tracks outside the heads
const TRACK_GAP: i64 = 300;
const TRACK_MIN_WIDTH: i64 = 600;
const TRACK_SPACE: i64 = 200;
const MCON_MARGIN: i64 = 80;
const RING_CLEARANCE: i64 = 1000;

// Choices above against the rules
const _: () = {
    assert!(TRACK_MIN_WIDTH >= MET2_MIN_WIDTH && TRACK_SPACE >= MET2_SPACE);
    assert!(TRACK_MIN_WIDTH >= VIA + 2 * MET2_ENCLOSE_VIA);
    assert!(MCON_MARGIN >= MET1_ENCLOSE_MCON);
    assert!(RES_SPACE >= LI1_SPACE && RES_SPACE >= MET1_SPACE);
    assert!(RING_CLEARANCE > URPM_ENCLOSE_POLY + PSDM_ENCLOSE_TAP);
};

/// Net of the dummy strips and the guard ring
pub const GUARD_NET: &str = "sub";

/// Net of the outer n-well ring, where there is one
pub const NWELL_NET: &str = "vnw";

// Gap from the p-tap ring to the n-well of the outer ring
const NWELL_RING_GAP: i64 = 1000;

/// One device of the array: a series string of equal units
pub type StripDevice = super::UnitDevice;

/// A validated strip array description
#[derive(Debug, Clone)]
pub struct StripArray {
    pub name: String,
    pub width: ResWidth,
    /// Body length of one unit in nm
    pub unit_length: i64,
    pub devices: Vec<StripDevice>,
    /// Device index of each unit position, left to right, dummies excluded
    pub pattern: Vec<usize>,
    /// Add an n-tap ring in an n-well around the p-tap ring
    pub nwell_ring: bool,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Side {
    Bottom,
    Top,
}

/// One strip of the array with the nets at its two heads
#[derive(Debug, Clone, PartialEq)]
pub struct Strip {
    /// Device index, or None for an end dummy
    pub device: Option<usize>,
    pub bottom: String,
    pub top: String,
}

impl StripArray {
    /// Check a description given in µm and a pattern of device keys (white space is ignored)
    pub fn new(
        name: &str,
        width_um: f64,
        unit_length_um: f64,
        devices: Vec<StripDevice>,
        pattern: &str,
    ) -> Result<StripArray> {
        let width = ResWidth::from_um(width_um)?;
        let unit_length = to_grid("unit_length", unit_length_um)?;
        if unit_length < RES_MIN_LENGTH {
            return Err(Error::Size {
                what: "unit_length".into(),
                value: unit_length_um,
                why: format!(
                    "is below the least body length of {} um (P+poly.1a in Magic's deck)",
                    RES_MIN_LENGTH as f64 / 1000.0
                ),
            });
        }
        super::check_devices(name, &devices, &[GUARD_NET, NWELL_NET])?;
        let mut order = Vec::new();
        for c in pattern.chars().filter(|c| !c.is_whitespace()) {
            let i = devices
                .iter()
                .position(|d| d.key == c)
                .ok_or_else(|| Error::Pattern {
                    cell: name.into(),
                    why: format!(
                        "key '{c}' names no device (keys: {})",
                        devices.iter().map(|d| d.key).collect::<String>()
                    ),
                })?;
            order.push(i);
        }
        for (i, d) in devices.iter().enumerate() {
            let n = order.iter().filter(|&&k| k == i).count();
            if n != d.units {
                return Err(Error::Pattern {
                    cell: name.into(),
                    why: format!(
                        "places {n} units of device '{}', which has {}",
                        d.name, d.units
                    ),
                });
            }
        }
        Ok(StripArray {
            name: name.into(),
            width,
            unit_length,
            devices: devices.clone(),
            pattern: order,
            nwell_ring: false,
        })
    }

    /// Port names of one device's two ends
    pub fn terminals(&self, device: usize) -> (String, String) {
        let n = &self.devices[device].name;
        (format!("{n}_p"), format!("{n}_n"))
    }

    /// The device list: end dummies and every unit, left to right, with the nets at each head
    pub fn strips(&self) -> Vec<Strip> {
        let mut strips = vec![Strip {
            device: None,
            bottom: GUARD_NET.into(),
            top: GUARD_NET.into(),
        }];
        let mut seen = vec![0usize; self.devices.len()];
        for &d in &self.pattern {
            let j = seen[d];
            seen[d] += 1;
            let k = self.devices[d].units;
            let (p, n) = self.terminals(d);
            let name = &self.devices[d].name;
            let node = |i: usize| {
                if i == 0 {
                    p.clone()
                } else if i == k {
                    n.clone()
                } else {
                    format!("{name}_{i}")
                }
            };

            // Alternate the entry head so that each unit joins the next on one side
            let (into, out) = (node(j), node(j + 1));
            let (bottom, top) = if j.is_multiple_of(2) {
                (into, out)
            } else {
                (out, into)
            };
            strips.push(Strip {
                device: Some(d),
                bottom,
                top,
            });
        }
        strips.push(Strip {
            device: None,
            bottom: GUARD_NET.into(),
            top: GUARD_NET.into(),
        });
        strips
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = Vec::new();
        for i in 0..self.devices.len() {
            let (p, n) = self.terminals(i);
            ports.push(p);
            ports.push(n);
        }
        ports.push(GUARD_NET.into());
        if self.nwell_ring {
            ports.push(NWELL_NET.into());
        }
        ports
    }

    pub fn netlist(&self, strips: &[Strip]) -> Subckt {
        let devices = strips
            .iter()
            .enumerate()
            .map(|(i, s)| Device {
                name: format!("R{i}"),
                model: self.width.model().into(),
                nodes: vec![s.bottom.clone(), s.top.clone(), GUARD_NET.into()],
                params: vec![("l".into(), netlist::um(self.unit_length))],
            })
            .collect();
        Subckt {
            name: self.name.clone(),
            ports: self.ports(),
            devices,
        }
    }

    /// Build the netlist and the layout, with the guard ring, from one strip list
    pub fn build(&self) -> Result<Built> {
        let strips = self.strips();
        let netlist = self.netlist(&strips);
        let layout = self.layout(&strips)?;
        let power = if self.nwell_ring {
            vec![NWELL_NET.into()]
        } else {
            Vec::new()
        };
        Ok(Built {
            layout,
            netlist,
            ground: vec![GUARD_NET.into()],
            power,
        })
    }

    fn layout(&self, strips: &[Strip]) -> Result<Cell> {
        let w = self.width.nm();
        let l = self.unit_length;
        let pitch = self.pitch();
        let height = 2 * RES_HEAD + l;
        let ports = self.ports();
        let mut cell = Cell::new(self.name.clone());
        let x_of = |i: usize| i as i64 * pitch;

        // Widen the tracks with the strips so that a long jumper adds little more than a short one
        let track_width = self.track_width();
        let track_pitch = track_width + TRACK_SPACE;
        let head = |i: usize, side: Side| self.head(side).shifted(x_of(i), 0);

        // Strips: one unit cell placed at every position
        let unit = self.unit_cell();
        for i in 0..strips.len() {
            cell.place(&unit, Transform::shift(x_of(i), 0));
        }
        let strip_box = Rect::new(0, 0, x_of(strips.len() - 1) + w, height);
        cell.rect(PSDM, strip_box.grow(PSDM_ENCLOSE_POLY));
        cell.rect(URPM, strip_box.grow(URPM_ENCLOSE_POLY));

        // Heads of each net on each side
        let mut heads: BTreeMap<(Side, String), Vec<usize>> = BTreeMap::new();
        for (i, s) in strips.iter().enumerate() {
            heads
                .entry((Side::Bottom, s.bottom.clone()))
                .or_default()
                .push(i);
            heads.entry((Side::Top, s.top.clone())).or_default().push(i);
        }
        for ((side, net), list) in &heads {
            let other = if *side == Side::Bottom {
                Side::Top
            } else {
                Side::Bottom
            };
            if net != GUARD_NET && heads.contains_key(&(other, net.clone())) {
                return Err(Error::Cell {
                    cell: self.name.clone(),
                    why: format!("net {net} reaches both sides"),
                });
            }
            // An inner node joins exactly two heads, a port one
            let want = if ports.contains(net) { 1 } else { 2 };
            if net != GUARD_NET && list.len() != want {
                return Err(Error::Cell {
                    cell: self.name.clone(),
                    why: format!("net {net} joins {} heads", list.len()),
                });
            }
        }

        // Every unit head gets the same stack: li1, an mcon array and a met1 pad, so that
        // each end of a unit adds the same wiring; ports are labelled on their pad
        for ((side, net), list) in &heads {
            if net == GUARD_NET {
                continue;
            }
            for &i in list {
                let pad = head(i, *side);
                if ports.contains(net) {
                    cell.port(net, METALS[1], pad);
                } else {
                    cell.rect(MET1, pad);
                }
                for cut in cut_grid(&pad, MCON, MCON_SPACE, MCON_MARGIN) {
                    cell.rect(MCON_LAYER, cut);
                }
            }
        }

        // Jumpers on met2 tracks outside the heads, packed per side in order of the left end
        let mut content = strip_box.grow(URPM_ENCLOSE_POLY);
        for side in [Side::Bottom, Side::Top] {
            let mut spans: Vec<(usize, usize, String)> = heads
                .iter()
                .filter(|((s, net), list)| *s == side && net != GUARD_NET && list.len() == 2)
                .map(|((_, net), list)| (list[0].min(list[1]), list[0].max(list[1]), net.clone()))
                .collect();
            spans.sort();
            let mut track_end: Vec<usize> = Vec::new();
            for (a, b, _) in &spans {
                let t = match track_end.iter().position(|&e| e < *a) {
                    Some(t) => t,
                    None => {
                        track_end.push(0);
                        track_end.len() - 1
                    }
                };
                track_end[t] = *b;
                let near = TRACK_GAP + t as i64 * track_pitch;
                let (y0, y1) = match side {
                    Side::Bottom => (-near - track_width, -near),
                    Side::Top => (height + near, height + near + track_width),
                };
                let track = Rect::new(x_of(*a), y0, x_of(*b) + w, y1);
                cell.rect(MET2, track);
                content = content.union(&track);
                for i in [*a, *b] {
                    // Extend the head's met1 out to the track
                    let reach = head(i, side).union(&Rect::new(x_of(i), y0, x_of(i) + w, y1));
                    cell.rect(MET1, reach);
                    let landing = Rect::new(x_of(i), y0, x_of(i) + w, y1);
                    for cut in cut_grid(&landing, VIA, VIA_SPACE, MET1_ENCLOSE_VIA) {
                        cell.rect(VIA_LAYER, cut);
                    }
                }
            }
        }

        // Guard ring
        let ring = GuardRing {
            inner: content.grow(RING_CLEARANCE),
            kind: RingKind::PTap,
            net: GUARD_NET.into(),
        };
        ring.draw(&mut cell);
        if self.nwell_ring {
            let outer = GuardRing {
                inner: ring.outer().grow(NWELL_RING_GAP + NWELL_ENCLOSE_TAP),
                kind: RingKind::NTap,
                net: NWELL_NET.into(),
            };
            outer.draw(&mut cell);
        }

        // Tie the end dummies to the ring through their heads
        for (i, s) in strips.iter().enumerate() {
            if s.device.is_some() {
                continue;
            }
            for side in [Side::Bottom, Side::Top] {
                let h = head(i, side);
                let tie = if i == 0 {
                    Rect::new(ring.inner.x0 - RING_WIDTH / 2, h.y0, h.x1, h.y1)
                } else {
                    Rect::new(h.x0, h.y0, ring.inner.x1 + RING_WIDTH / 2, h.y1)
                };
                cell.rect(LI1, tie);
            }
        }

        // Place the lower-left corner at the origin
        let bbox = cell.bbox().expect("cell has shapes");
        cell.translate(-bbox.x0, -bbox.y0);
        Ok(cell)
    }

    /// Distance between the left edges of two neighbouring strips, in nm
    pub fn pitch(&self) -> i64 {
        self.width.nm() + RES_SPACE
    }

    /// Width of the met2 jumper tracks, which widen with the strips, in nm
    pub fn track_width(&self) -> i64 {
        let w = self.width.nm();
        TRACK_MIN_WIDTH.max(w / 2 - (w / 2).rem_euclid(crate::tech::GRID))
    }

    /// Height of a head's met1 pad, in nm
    pub fn head_height(&self) -> i64 {
        RES_HEAD + LI1_ENCLOSE_SLOT
    }

    /// The li1 over one head of a strip whose poly starts at the origin
    fn head(&self, side: Side) -> Rect {
        let (w, l, h) = (self.width.nm(), self.unit_length, self.head_height());
        match side {
            Side::Bottom => Rect::new(0, 0, w, h),
            Side::Top => Rect::new(0, 2 * RES_HEAD + l - h, w, 2 * RES_HEAD + l),
        }
    }

    /// One strip: poly, body marker, contact slots and li1 over both heads
    pub fn unit_cell(&self) -> Cell {
        let w = self.width.nm();
        let l = self.unit_length;
        let height = 2 * RES_HEAD + l;
        let mut cell = Cell::new(format!("{}_unit", self.name));
        let poly = Rect::new(0, 0, w, height);
        cell.rect(POLY, poly);
        cell.rect(POLY_RES, Rect::new(0, RES_HEAD, w, RES_HEAD + l));
        cell.rect(NPC, poly.grow(NPC_ENCLOSE_POLY));

        // Head contacts
        let n = self.width.head_slots();
        let span = (n - 1) * RES_SLOT_PITCH + RES_SLOT_WIDTH;
        let first = (w - span) / 2;
        for k in 0..n {
            let x = first + k * RES_SLOT_PITCH;
            cell.rect(
                LICON_LAYER,
                Rect::new(x, RES_POLY_PAST_SLOT, x + RES_SLOT_WIDTH, RES_HEAD),
            );
            cell.rect(
                LICON_LAYER,
                Rect::new(
                    x,
                    RES_HEAD + l,
                    x + RES_SLOT_WIDTH,
                    RES_HEAD + l + RES_SLOT_LENGTH,
                ),
            );
        }
        cell.rect(LI1, self.head(Side::Bottom));
        cell.rect(LI1, self.head(Side::Top));
        cell
    }
}
