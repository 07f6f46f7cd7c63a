//! cap_mim_m3_1 unit array: devices in common centroid inside a ring of dummy units
//!
//! Every unit is a capm top plate over its own met3 bottom plate. An active unit reaches its
//! top plate through one column of via3 cuts under a narrow met4 strap along one capm edge, and
//! its bottom plate through a column of via2 cuts to a met2 bar in the margin on the other side.
//! A unit of an even-numbered device takes its top plate out to the right and its bottom plate
//! out to the left. A unit of an odd-numbered device is the mirror image.
//!
//! Between two columns runs a channel with one track for every device and plate that a unit on
//! either side feeds into it: top-plate tracks on met4 and bottom-plate tracks on met2. From the
//! left edge the channel holds the top-plate tracks fed from the left, then the bottom-plate
//! tracks fed from the left, then those fed from the right in mirror order. A stub runs straight
//! to its track on the track's own layer. Where it would cross another track of its group, it
//! drops to met3 (top plates) or met1 (bottom plates) before the group and rises again on its
//! track. Every channel takes the width of the widest one, so the units stay on one grid.
//! For a pair of devices placed in mirror image about the vertical centre line, such as a
//! checkerboard, each device's units, stubs and tracks are then the mirror image of the
//! other's. Only the trunks differ, the first device's lying nearer the array.
//! Top-plate tracks run up to one met3 trunk per device above the array and bottom-plate
//! tracks down to one met1 trunk per device below it, where each plate has its pin.

use super::Built;
use super::guard_ring::{GuardRing, RingKind};
use super::placement::Placement;
use crate::error::{Error, Result};
use crate::layout::{Cell, Orient, Rect, Transform, cut_grid};
use crate::netlist::{self, Device, Subckt};
use crate::tech::{
    CAPM, Layer, MET1, MET2, MET3, MET4, METALS, VIA as VIA_LAYER, VIA2 as VIA2_LAYER,
    VIA3 as VIA3_LAYER, rules::*, to_grid,
};

/// The kit's MiM capacitor subcircuit
pub const MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// Net of the dummy units and the guard ring
pub const GUARD_NET: &str = "sub";

/// Met3 bottom plate beyond the capm on every side
pub const PLATE_MARGIN: i64 = 600;
/// Met4 strap of an active unit's top plate, over one column of via3 cuts along the capm edge
/// that faces its channel, for the capm's whole length
pub const STRAP_WIDTH: i64 = CAPM_ENCLOSE_VIA3 + VIA3 + MET4_ENCLOSE_VIA3;
// Via3 array of a dummy's full met4 plate: cut spacing and margin inside the capm
const PLATE_VIA3_SPACE: i64 = 800;
const PLATE_VIA3_MARGIN: i64 = 200;
// Met2 bar under the bottom plate's margin, with one column of via2 cuts
const BAR_NEAR: i64 = 150;
const BAR_FAR: i64 = 550;
const BAR_VIA2_SPACE: i64 = 300;
const BAR_VIA2_MARGIN: i64 = 100;
// Dummy units tie their met4 plate to their met3 plate through via3 cuts in the top margin
const TIE_VIA3_NEAR: i64 = 200;
const TIE_MET4: i64 = 500;
// Channel tracks, measured from the capm edge of the column that feeds them
const TRACK_WIDTH: i64 = 500;
const FIRST_TRACK: i64 = 800;
const TRACK_STEP: i64 = 900;
const GROUP_GAP: i64 = TRACK_STEP - TRACK_WIDTH;
/// Gap between the capm plates of neighbouring rows, and the least gap between columns
pub const GAP: i64 = 2 * FIRST_TRACK + 3 * TRACK_STEP + TRACK_WIDTH;
/// Widest gap between columns that the router opens, past which a placement is refused
pub const MAX_GAP: i64 = 40_000;
// A top-plate group with stubs that drop to met3 starts here, so that the met3 keeps the
// capm.11 distance from the unit's capm
const TOP_HOP_FIRST: i64 = CAPM_TO_MET3 + MET3_ENCLOSE_VIA3 + VIA3 + MET4_ENCLOSE_VIA3 + MET4_SPACE;
// A bottom-plate group with stubs that drop to met1 starts here, so that the via lies past the bar
const BOTTOM_HOP_FIRST: i64 = BAR_FAR + VIA + MET2_ENCLOSE_VIA + MET2_SPACE;
/// Width of the stub from a unit to its track, across it
pub const STUB_WIDTH: i64 = 500;
// Trunks above and below the array
const TRUNK_WIDTH: i64 = 1000;
const TRUNK_PITCH: i64 = 1800;
const TOP_TRUNK_GAP: i64 = 1500;
const BOTTOM_TRUNK_GAP: i64 = 900;
const PIN_LENGTH: i64 = 2000;
const LANDING_MARGIN: i64 = 100;
// Guard ring clearance around everything else, and the ties of the dummy columns to it
const RING_CLEARANCE: i64 = 1000;
const TIE_HALF: i64 = 500;

// Choices above against the rules
const _: () = {
    assert!(PLATE_MARGIN >= MET3_ENCLOSE_CAPM);
    assert!(PLATE_VIA3_MARGIN >= CAPM_ENCLOSE_VIA3 && PLATE_VIA3_MARGIN >= MET4_ENCLOSE_VIA3);
    assert!(PLATE_VIA3_SPACE >= VIA3_SPACE);
    // The strap's via3 column: inside the capm, under the strap
    assert!(STRAP_WIDTH >= MET4_MIN_WIDTH && MET4_ENCLOSE_VIA3 <= CAPM_ENCLOSE_VIA3);
    // The via2 column sits in the bar, off the capm, inside the plate
    assert!(BAR_NEAR + BAR_VIA2_MARGIN >= CAPM_TO_VIA2);
    assert!(BAR_FAR - BAR_NEAR == VIA2 + 2 * BAR_VIA2_MARGIN);
    assert!(BAR_VIA2_MARGIN >= MET2_ENCLOSE_VIA2 && BAR_VIA2_SPACE >= VIA2_SPACE);
    assert!(PLATE_MARGIN - BAR_FAR + BAR_VIA2_MARGIN >= MET3_ENCLOSE_VIA2);
    // The dummy tie's via3 row sits off the capm, inside the plate and the met4 extension
    assert!(TIE_VIA3_NEAR >= CAPM_TO_VIA3);
    assert!(PLATE_MARGIN - TIE_VIA3_NEAR - VIA3 >= MET3_ENCLOSE_VIA3);
    assert!(TIE_MET4 - TIE_VIA3_NEAR - VIA3 >= MET4_ENCLOSE_VIA3);
    // Tracks: wide enough for a landing, clear of the dummies' met4 plates and of each other
    assert!(TRACK_WIDTH >= MET4_MIN_WIDTH && TRACK_WIDTH >= MET2_MIN_WIDTH);
    assert!(TRACK_WIDTH >= VIA3 + 2 * LANDING_MARGIN && TRACK_WIDTH >= VIA + 2 * LANDING_MARGIN);
    assert!(
        TRACK_WIDTH >= VIA3 + 2 * MET3_ENCLOSE_VIA3 && TRACK_WIDTH >= VIA + 2 * MET1_ENCLOSE_VIA
    );
    assert!(FIRST_TRACK >= MET4_WIDE_SPACE && FIRST_TRACK >= PLATE_MARGIN);
    assert!(GROUP_GAP >= MET2_SPACE && GROUP_GAP >= MET4_SPACE && GROUP_GAP >= MET1_SPACE);
    assert!(GROUP_GAP >= MET3_SPACE);
    assert!(FIRST_TRACK - BAR_FAR >= MET2_SPACE);
    // Stubs that drop a layer: the cuts fit the stub, the hops lie past the capm.11 distance and
    // past the bar
    assert!(STUB_WIDTH >= MET2_MIN_WIDTH && STUB_WIDTH >= MET4_MIN_WIDTH);
    assert!(
        STUB_WIDTH >= VIA3 + 2 * MET3_ENCLOSE_VIA3 && STUB_WIDTH >= VIA3 + 2 * MET4_ENCLOSE_VIA3
    );
    assert!(STUB_WIDTH >= VIA + 2 * MET1_ENCLOSE_VIA && STUB_WIDTH >= VIA + 2 * MET2_ENCLOSE_VIA);
    assert!(STUB_WIDTH >= MET3_MIN_WIDTH && STUB_WIDTH >= MET1_MIN_WIDTH);
    assert!(TOP_HOP_FIRST >= FIRST_TRACK && TOP_HOP_FIRST % crate::tech::GRID == 0);
    assert!(BOTTOM_HOP_FIRST - MET2_SPACE - MET2_ENCLOSE_VIA - VIA >= BAR_FAR);
    // Neighbouring plates: capm.11 and the met3 spacing
    assert!(GAP >= CAPM_TO_MET3 + PLATE_MARGIN && GAP >= CAPM_SPACE);
    assert!(GAP - 2 * PLATE_MARGIN >= MET3_SPACE);
    assert!(MAX_GAP >= GAP);
    // Trunks: the met3 ones clear of every capm, and landings that fit
    assert!(TOP_TRUNK_GAP >= CAPM_TO_MET3);
    assert!(TRUNK_PITCH - TRUNK_WIDTH >= MET3_SPACE && TRUNK_PITCH - TRUNK_WIDTH >= MET1_SPACE);
    assert!(LANDING_MARGIN >= MET3_ENCLOSE_VIA3 && LANDING_MARGIN >= MET4_ENCLOSE_VIA3);
    assert!(LANDING_MARGIN >= MET1_ENCLOSE_VIA && LANDING_MARGIN >= MET2_ENCLOSE_VIA);
    assert!(2 * TIE_HALF >= VIA + 2 * LANDING_MARGIN);
};

/// One device of the array: a number of equal units in parallel
pub type MimDevice = super::UnitDevice;

/// A validated MiM unit array
#[derive(Debug, Clone)]
pub struct MimArray {
    pub name: String,
    /// capm width and length of one unit in nm
    pub w: i64,
    pub l: i64,
    pub devices: Vec<MimDevice>,
    /// Device of every position inside the dummy ring
    pub placement: Placement,
    /// Gap between the capm plates of neighbouring columns, set by the widest channel
    column_gap: i64,
}

/// Met4 on one device's top-plate net over met3 on its own bottom-plate net, as drawn
#[derive(Debug, Clone, PartialEq)]
pub struct PlateOverlap {
    pub device: String,
    /// Area of that met4 over that met3, in um²
    pub area_um2: f64,
    /// Length of that met4's edges that have that met3 just beyond them, in um
    pub edge_um: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Plate {
    Top,
    Bottom,
}

/// The column that feeds a track
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Left,
    Right,
}

/// One track of a channel: one device's plate, fed by the units of one side
#[derive(Debug, Clone)]
struct Track {
    device: usize,
    plate: Plate,
    side: Side,
    /// Rows of its stubs, bottom first
    rows: Vec<usize>,
    /// Place in its group, 0 nearest the feeding column
    slot: usize,
    /// Distance of its near edge from the feeding column's capm edge
    near: i64,
}

impl Track {
    /// Whether the track passes the stub height of a row. A top-plate track runs up from its
    /// lowest stub, a bottom-plate track down from its highest.
    fn spans(&self, row: usize) -> bool {
        match self.plate {
            Plate::Top => self.rows[0] <= row,
            Plate::Bottom => *self.rows.last().expect("a stub") >= row,
        }
    }
}

/// The tracks of one channel, and the gap it needs
#[derive(Debug, Clone)]
struct Channel {
    tracks: Vec<Track>,
    width: i64,
}

impl Channel {
    /// Whether a stub at this row to this track must drop a layer to pass nearer tracks of its group
    fn hops(&self, t: &Track, row: usize) -> bool {
        self.tracks
            .iter()
            .any(|o| o.side == t.side && o.plate == t.plate && o.slot < t.slot && o.spans(row))
    }

    /// Near edge of a group's first track
    fn group_start(&self, side: Side, plate: Plate) -> i64 {
        self.tracks
            .iter()
            .filter(|t| t.side == side && t.plate == plate)
            .map(|t| t.near)
            .min()
            .expect("a track in the group")
    }
}

/// A unit position on the full grid, dummy ring included
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Site {
    pub col: usize,
    pub row: usize,
    /// Device index, or None for a dummy
    pub device: Option<usize>,
}

/// The drawn cell, with the met4 of every device's top-plate net and the met3 of its
/// bottom-plate net
struct Drawing {
    cell: Cell,
    top_met4: Vec<Vec<Rect>>,
    bottom_met3: Vec<Vec<Rect>>,
}

impl Drawing {
    fn rect(&mut self, layer: Layer, r: Rect, top_of: Option<usize>) {
        self.cell.rect(layer, r);
        if layer == MET4
            && let Some(d) = top_of
        {
            self.top_met4[d].push(r);
        }
    }

    fn place(&mut self, unit: &Cell, t: Transform, device: Option<usize>) {
        self.cell.place(unit, t);
        let Some(d) = device else { return };
        for s in &unit.shapes {
            if s.layer == MET4 {
                self.top_met4[d].push(t.rect(&s.rect));
            } else if s.layer == MET3 {
                self.bottom_met3[d].push(t.rect(&s.rect));
            }
        }
    }
}

impl MimArray {
    /// Check a description given in um, and place the devices in common centroid on a
    /// grid of `cols` x `rows` units inside the dummy ring
    pub fn new(
        name: &str,
        w_um: f64,
        l_um: f64,
        devices: Vec<MimDevice>,
        cols: usize,
        rows: usize,
    ) -> Result<MimArray> {
        check_devices(name, &devices)?;
        let units: Vec<usize> = devices.iter().map(|d| d.units).collect();
        let placement =
            Placement::common_centroid(cols, rows, &units).map_err(|e| Error::Cell {
                cell: name.into(),
                why: e.to_string(),
            })?;
        MimArray::with_placement(name, w_um, l_um, devices, placement)
    }

    /// Check a description with a placement given by the caller
    pub fn with_placement(
        name: &str,
        w_um: f64,
        l_um: f64,
        devices: Vec<MimDevice>,
        placement: Placement,
    ) -> Result<MimArray> {
        check_devices(name, &devices)?;
        let w = to_grid("unit w", w_um)?;
        let l = to_grid("unit l", l_um)?;
        for (what, v, um) in [("unit w", w, w_um), ("unit l", l, l_um)] {
            if v < CAPM_MIN_WIDTH {
                return Err(Error::Size {
                    what: what.into(),
                    value: um,
                    why: format!(
                        "is below the least capm width of {} um (capm.1)",
                        CAPM_MIN_WIDTH as f64 / 1000.0
                    ),
                });
            }
        }
        for r in 0..placement.rows {
            for c in 0..placement.cols {
                match placement.at(c, r) {
                    None => {
                        return Err(Error::Cell {
                            cell: name.into(),
                            why: format!(
                                "position ({c}, {r}) inside the dummy ring holds no device"
                            ),
                        });
                    }
                    Some(d) if d >= devices.len() => {
                        return Err(Error::Cell {
                            cell: name.into(),
                            why: format!(
                                "position ({c}, {r}) holds device {d}, which is not described"
                            ),
                        });
                    }
                    _ => {}
                }
            }
        }
        for (i, d) in devices.iter().enumerate() {
            let n = placement.units_of(i).len();
            if n != d.units {
                return Err(Error::Cell {
                    cell: name.into(),
                    why: format!(
                        "places {n} units of device '{}', which has {}",
                        d.name, d.units
                    ),
                });
            }
        }
        let mut array = MimArray {
            name: name.into(),
            w,
            l,
            devices,
            placement,
            column_gap: GAP,
        };
        array.column_gap = array
            .channels()?
            .iter()
            .map(|c| c.width)
            .max()
            .unwrap_or(GAP);
        Ok(array)
    }

    /// Port names of one device's two plates
    pub fn terminals(&self, device: usize) -> (String, String) {
        let n = &self.devices[device].name;
        (format!("{n}_top"), format!("{n}_bot"))
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = Vec::new();
        for i in 0..self.devices.len() {
            let (t, b) = self.terminals(i);
            ports.push(t);
            ports.push(b);
        }
        ports.push(GUARD_NET.into());
        ports
    }

    /// Columns and rows of the full grid, dummy ring included
    pub fn grid(&self) -> (usize, usize) {
        (self.placement.cols + 2, self.placement.rows + 2)
    }

    /// Every unit position, dummy ring included, row by row from the bottom
    pub fn sites(&self) -> Vec<Site> {
        let ringed = self.placement.ringed();
        let (cols, rows) = self.grid();
        (0..rows)
            .flat_map(|row| (0..cols).map(move |col| (col, row)))
            .map(|(col, row)| Site {
                col,
                row,
                device: ringed.at(col, row),
            })
            .collect()
    }

    pub fn netlist(&self) -> Subckt {
        let um = |v: i64| netlist::um(v);
        let devices = self
            .sites()
            .iter()
            .enumerate()
            .map(|(i, s)| {
                let (top, bot) = match s.device {
                    Some(d) => self.terminals(d),
                    None => (GUARD_NET.into(), GUARD_NET.into()),
                };
                Device {
                    name: format!("C{i}"),
                    model: MODEL.into(),
                    nodes: vec![top, bot],
                    params: vec![("w".into(), um(self.w)), ("l".into(), um(self.l))],
                }
            })
            .collect();
        Subckt {
            name: self.name.clone(),
            ports: self.ports(),
            devices,
        }
    }

    pub fn build(&self) -> Result<Built> {
        Ok(Built {
            layout: self.draw()?.cell,
            netlist: self.netlist(),
            ground: vec![GUARD_NET.into()],
            power: Vec::new(),
        })
    }

    /// Distance in nm from one capm to the next, in x and in y
    pub fn pitch(&self) -> (i64, i64) {
        (self.w + self.column_gap, self.l + GAP)
    }

    /// Each device's top-plate met4 over its own bottom-plate met3: area, and edges with it beyond
    pub fn plate_overlap(&self) -> Result<Vec<PlateOverlap>> {
        let drawing = self.draw()?;
        Ok(self
            .devices
            .iter()
            .enumerate()
            .map(|(d, device)| {
                let (area, edge) = overlap(&drawing.top_met4[d], &drawing.bottom_met3[d]);
                PlateOverlap {
                    device: device.name.clone(),
                    area_um2: area as f64 * 1e-6,
                    edge_um: edge as f64 * 1e-3,
                }
            })
            .collect())
    }

    /// Whether a unit at this site is drawn as the mirror image
    fn mirrored(&self, s: &Site) -> bool {
        match s.device {
            Some(d) => d % 2 == 1,
            None => 2 * s.col + 1 > self.grid().0,
        }
    }

    /// The capm of the unit at a site
    pub fn capm(&self, col: usize, row: usize) -> Rect {
        let (px, py) = self.pitch();
        let (x, y) = (col as i64 * px, row as i64 * py);
        Rect::new(x, y, x + self.w, y + self.l)
    }

    /// The tracks of every channel, left to right, or an error for a channel wider than MAX_GAP
    fn channels(&self) -> Result<Vec<Channel>> {
        let (cols, rows) = self.grid();
        let ringed = self.placement.ringed();
        let mut out = Vec::new();
        for k in 0..cols - 1 {
            // Collect the stubs of both columns by device, plate and side
            let mut tracks: Vec<Track> = Vec::new();
            for row in 0..rows {
                for (col, side) in [(k, Side::Left), (k + 1, Side::Right)] {
                    let Some(d) = ringed.at(col, row) else {
                        continue;
                    };
                    // An even device feeds its top plate to the right, an odd one to the left
                    let plate = if (d % 2 == 0) == (side == Side::Left) {
                        Plate::Top
                    } else {
                        Plate::Bottom
                    };
                    match tracks
                        .iter_mut()
                        .find(|t| t.device == d && t.plate == plate && t.side == side)
                    {
                        Some(t) => t.rows.push(row),
                        None => tracks.push(Track {
                            device: d,
                            plate,
                            side,
                            rows: vec![row],
                            slot: 0,
                            near: 0,
                        }),
                    }
                }
            }
            let channel = plan(tracks);
            if channel.width > MAX_GAP {
                let mut devices: Vec<usize> = channel.tracks.iter().map(|t| t.device).collect();
                devices.sort_unstable();
                devices.dedup();
                let names: Vec<&str> = devices
                    .iter()
                    .map(|&d| self.devices[d].name.as_str())
                    .collect();
                return Err(Error::Cell {
                    cell: self.name.clone(),
                    why: format!(
                        "{} needs {} tracks for devices '{}' and a gap of {} um, wider than the \
                         {} um the router opens",
                        channel_name(k),
                        channel.tracks.len(),
                        names.join("', '"),
                        channel.width as f64 / 1000.0,
                        MAX_GAP as f64 / 1000.0
                    ),
                });
            }
            out.push(channel);
        }
        Ok(out)
    }

    /// One unit at the origin as an even device draws it, a dummy with a full met4 plate tied
    /// to its met3 plate
    fn unit_cell(&self, dummy: bool) -> Cell {
        let (w, l) = (self.w, self.l);
        let mut cell = Cell::new(format!("{}_unit", self.name));
        let capm = Rect::new(0, 0, w, l);
        cell.rect(CAPM, capm);
        cell.rect(MET3, capm.grow(PLATE_MARGIN));

        // Bottom plate down to a met2 bar on the left
        let bar = Rect::new(-BAR_FAR, 0, -BAR_NEAR, l);
        cell.rect(MET2, bar);
        for cut in cut_grid(&bar, VIA2, BAR_VIA2_SPACE, BAR_VIA2_MARGIN) {
            cell.rect(VIA2_LAYER, cut);
        }

        if !dummy {
            // Top plate up to a met4 strap along the right edge
            cell.rect(MET4, Rect::new(w - STRAP_WIDTH, 0, w, l));
            let column = Rect::new(
                w - CAPM_ENCLOSE_VIA3 - VIA3,
                CAPM_ENCLOSE_VIA3,
                w - CAPM_ENCLOSE_VIA3,
                l - CAPM_ENCLOSE_VIA3,
            );
            for cut in cut_grid(&column, VIA3, VIA3_SPACE, 0) {
                cell.rect(VIA3_LAYER, cut);
            }
            return cell;
        }

        // Dummy: met4 over the whole plate, tied down to met3 in the top margin
        cell.rect(MET4, capm);
        for cut in cut_grid(&capm, VIA3, PLATE_VIA3_SPACE, PLATE_VIA3_MARGIN) {
            cell.rect(VIA3_LAYER, cut);
        }
        cell.rect(MET4, Rect::new(0, l, w, l + TIE_MET4));
        let row = Rect::new(
            0,
            l + TIE_VIA3_NEAR - LANDING_MARGIN,
            w,
            l + TIE_VIA3_NEAR + VIA3 + LANDING_MARGIN,
        );
        for cut in cut_grid(&row, VIA3, VIA3_SPACE, LANDING_MARGIN) {
            cell.rect(VIA3_LAYER, cut);
        }
        cell
    }

    /// Transform that places the even-device unit at a site, mirrored for an odd device
    fn site_transform(&self, s: &Site) -> Transform {
        let c = self.capm(s.col, s.row);
        if self.mirrored(s) {
            Transform {
                orient: Orient::MY,
                dx: c.x0 + self.w,
                dy: c.y0,
            }
        } else {
            Transform::shift(c.x0, c.y0)
        }
    }

    fn stub_y(&self, row: usize) -> (i64, i64) {
        let (y0, y1) = (self.capm(0, row).y0, self.capm(0, row).y1);
        let mid = (y0 + y1) / 2;
        let mid = mid - mid.rem_euclid(crate::tech::GRID);
        (mid - STUB_WIDTH / 2, mid + STUB_WIDTH / 2)
    }

    fn draw(&self) -> Result<Drawing> {
        let (cols, rows) = self.grid();
        let sites = self.sites();
        let channels = self.channels()?;
        let n = self.devices.len();
        let mut dr = Drawing {
            cell: Cell::new(self.name.clone()),
            top_met4: vec![Vec::new(); n],
            bottom_met3: vec![Vec::new(); n],
        };
        let active = self.unit_cell(false);
        let dummy = self.unit_cell(true);

        // Units
        for s in &sites {
            let t = self.site_transform(s);
            let unit = if s.device.is_some() { &active } else { &dummy };
            dr.place(unit, t, s.device);
        }

        // Trunks: top plates on met3 above the array, bottom plates on met1 below it
        let left = self.capm(0, 0).x0 - PLATE_MARGIN - PIN_LENGTH;
        let right = self.capm(cols - 1, 0).x1 + PLATE_MARGIN + PIN_LENGTH;
        let top_edge = self.capm(0, rows - 1).y1;
        let bottom_edge = self.capm(0, 0).y0 - PLATE_MARGIN;
        let top_trunk = |d: usize| {
            let y = top_edge + TOP_TRUNK_GAP + d as i64 * TRUNK_PITCH;
            Rect::new(left, y, right, y + TRUNK_WIDTH)
        };
        let bottom_trunk = |d: usize| {
            let y = bottom_edge - BOTTOM_TRUNK_GAP - d as i64 * TRUNK_PITCH;
            Rect::new(left, y - TRUNK_WIDTH, right, y)
        };
        for d in 0..n {
            let (top, bot) = self.terminals(d);
            let (tt, bt) = (top_trunk(d), bottom_trunk(d));
            dr.cell.rect(MET3, tt);
            dr.cell.rect(MET1, bt);
            // Pins at the left end for an even device and at the right end for an odd one
            let end = |r: Rect| {
                if d % 2 == 0 {
                    Rect::new(r.x0, r.y0, r.x0 + PIN_LENGTH, r.y1)
                } else {
                    Rect::new(r.x1 - PIN_LENGTH, r.y0, r.x1, r.y1)
                }
            };
            dr.cell.port(&top, METALS[3], end(tt));
            dr.cell.port(&bot, METALS[1], end(bt));
        }

        // Stubs and tracks
        for (k, channel) in channels.iter().enumerate() {
            let left_edge = self.capm(k, 0).x1;
            let right_edge = self.capm(k + 1, 0).x0;
            // x range of a distance range from the feeding column's capm edge
            let span = |side: Side, d0: i64, d1: i64| match side {
                Side::Left => (left_edge + d0, left_edge + d1),
                Side::Right => (right_edge - d1, right_edge - d0),
            };
            for t in &channel.tracks {
                let top_of = (t.plate == Plate::Top).then_some(t.device);
                let far = t.near + TRACK_WIDTH;
                let (layer, lower, cut_layer, size, start, space, upper_enclose, lower_enclose) =
                    match t.plate {
                        Plate::Top => (
                            MET4,
                            MET3,
                            VIA3_LAYER,
                            VIA3,
                            0,
                            MET4_SPACE,
                            MET4_ENCLOSE_VIA3,
                            MET3_ENCLOSE_VIA3,
                        ),
                        Plate::Bottom => (
                            MET2,
                            MET1,
                            VIA_LAYER,
                            VIA,
                            BAR_NEAR,
                            MET2_SPACE,
                            MET2_ENCLOSE_VIA,
                            MET1_ENCLOSE_VIA,
                        ),
                    };
                for &row in &t.rows {
                    let (y0, y1) = self.stub_y(row);
                    let mid = (y0 + y1) / 2;
                    let bar = |(x0, x1): (i64, i64)| Rect::new(x0, y0, x1, y1);
                    let cut =
                        |(x0, x1): (i64, i64)| Rect::new(x0, mid - size / 2, x1, mid + size / 2);
                    if !channel.hops(t, row) {
                        dr.rect(layer, bar(span(t.side, start, far)), top_of);
                        continue;
                    }

                    // Drop a layer before the group, pass under its nearer tracks, rise on the track
                    let group = channel.group_start(t.side, t.plate);
                    let via_far = group - space - upper_enclose;
                    let via_near = via_far - size;
                    let land = t.near + (TRACK_WIDTH - size) / 2;
                    dr.rect(layer, bar(span(t.side, start, group - space)), top_of);
                    dr.rect(cut_layer, cut(span(t.side, via_near, via_far)), None);
                    dr.rect(
                        lower,
                        bar(span(t.side, via_near - lower_enclose, far)),
                        None,
                    );
                    dr.rect(cut_layer, cut(span(t.side, land, land + size)), None);
                }

                // The track, from its stubs to the device's trunk
                let (x0, x1) = span(t.side, t.near, far);
                let lowest = self.stub_y(t.rows[0]).0;
                let highest = self.stub_y(*t.rows.last().expect("a stub")).1;
                match t.plate {
                    Plate::Top => {
                        let trunk = top_trunk(t.device);
                        dr.rect(MET4, Rect::new(x0, lowest, x1, trunk.y1), top_of);
                        let landing = Rect::new(x0, trunk.y0, x1, trunk.y1);
                        for cut in cut_grid(&landing, VIA3, VIA3_SPACE, LANDING_MARGIN) {
                            dr.cell.rect(VIA3_LAYER, cut);
                        }
                    }
                    Plate::Bottom => {
                        let trunk = bottom_trunk(t.device);
                        dr.cell.rect(MET2, Rect::new(x0, trunk.y0, x1, highest));
                        let landing = Rect::new(x0, trunk.y0, x1, trunk.y1);
                        for cut in cut_grid(&landing, VIA, VIA_SPACE, LANDING_MARGIN) {
                            dr.cell.rect(VIA_LAYER, cut);
                        }
                    }
                }
            }
        }

        // Dummy ring: met2 along the top row, met4 along the bottom row and both side columns
        let cell = &mut dr.cell;
        let first = self.capm(0, 0);
        let last = self.capm(cols - 1, rows - 1);
        let (ty0, ty1) = self.stub_y(rows - 1);
        cell.rect(
            MET2,
            Rect::new(first.x0 - BAR_FAR, ty0, last.x1 + BAR_FAR, ty1),
        );
        let (by0, by1) = self.stub_y(0);
        cell.rect(MET4, Rect::new(first.x0, by0, last.x1, by1));
        for col in [0, cols - 1] {
            let c = self.capm(col, 0);
            let mid = (c.x0 + c.x1) / 2;
            let mid = mid - mid.rem_euclid(crate::tech::GRID);
            cell.rect(
                MET4,
                Rect::new(mid - TRUNK_WIDTH, first.y0, mid + TRUNK_WIDTH, last.y1),
            );
        }

        // Guard ring, and a met2 tie from every dummy of the side columns to it
        let content = cell.bbox().expect("cell has shapes");
        let ring = GuardRing {
            inner: content.grow(RING_CLEARANCE),
            kind: RingKind::PTap,
            net: GUARD_NET.into(),
        };
        ring.draw(cell);
        let outer = ring.outer();
        for row in 0..rows {
            let (y0, y1) = self.stub_y(row);
            let mid = (y0 + y1) / 2;
            let (y0, y1) = (mid - TIE_HALF, mid + TIE_HALF);
            for (x0, x1, land) in [
                (
                    outer.x0,
                    first.x0 - BAR_NEAR,
                    Rect::new(outer.x0, y0, ring.inner.x0, y1),
                ),
                (
                    last.x1 + BAR_NEAR,
                    outer.x1,
                    Rect::new(ring.inner.x1, y0, outer.x1, y1),
                ),
            ] {
                cell.rect(MET2, Rect::new(x0, y0, x1, y1));
                for cut in cut_grid(&land, VIA, VIA_SPACE, LANDING_MARGIN) {
                    cell.rect(VIA_LAYER, cut);
                }
            }
        }

        let bbox = cell.bbox().expect("cell has shapes");
        cell.translate(-bbox.x0, -bbox.y0);
        Ok(dr)
    }
}

/// Order each group of a channel's tracks, place them, and find the gap they need
///
/// Nearest its column goes the top-plate track that starts highest and the bottom-plate track
/// that ends lowest, so that few stubs have to pass under a nearer track.
fn plan(mut tracks: Vec<Track>) -> Channel {
    let order = |t: &Track| match t.plate {
        Plate::Top => (t.side as u8, 0u8, usize::MAX - t.rows[0], t.device),
        Plate::Bottom => (t.side as u8, 1u8, *t.rows.last().expect("a stub"), t.device),
    };
    tracks.sort_by_key(order);
    for i in 0..tracks.len() {
        let (side, plate) = (tracks[i].side, tracks[i].plate);
        tracks[i].slot = tracks[..i]
            .iter()
            .filter(|o| o.side == side && o.plate == plate)
            .count();
    }
    let mut channel = Channel { tracks, width: 0 };

    // Groups of each side: top plates nearest the column, then bottom plates
    let mut width = 0;
    let mut least = GAP;
    for side in [Side::Left, Side::Right] {
        let group = |plate: Plate| {
            channel
                .tracks
                .iter()
                .enumerate()
                .filter(move |(_, t)| t.side == side && t.plate == plate)
                .map(|(i, _)| i)
                .collect::<Vec<usize>>()
        };
        let hops = |list: &[usize]| {
            list.iter().any(|&i| {
                let t = &channel.tracks[i];
                t.rows.iter().any(|&r| channel.hops(t, r))
            })
        };
        let (top, bottom) = (group(Plate::Top), group(Plate::Bottom));
        let (top_hops, bottom_hops) = (hops(&top), hops(&bottom));
        let top_start = if top_hops { TOP_HOP_FIRST } else { FIRST_TRACK };
        let mut bottom_start = FIRST_TRACK;
        if !top.is_empty() {
            bottom_start = top_start + top.len() as i64 * TRACK_STEP;
        }
        if bottom_hops {
            bottom_start = bottom_start.max(BOTTOM_HOP_FIRST);
        }
        for (list, start) in [(&top, top_start), (&bottom, bottom_start)] {
            for &i in list.iter() {
                let t = &mut channel.tracks[i];
                t.near = start + t.slot as i64 * TRACK_STEP;
            }
        }
        let end = |list: &[usize]| {
            list.iter()
                .map(|&i| channel.tracks[i].near + TRACK_WIDTH)
                .max()
        };
        width += end(&bottom)
            .or(end(&top))
            .unwrap_or(FIRST_TRACK - GROUP_GAP);

        // Met3 under a top-plate group keeps the capm.11 distance from the far column too
        if top_hops {
            least = least.max(end(&top).expect("a top-plate track") + CAPM_TO_MET3);
        }
    }
    channel.width = (width + GROUP_GAP).max(least);
    channel
}

/// The channel between two columns of the full grid, named by the columns of the placement
fn channel_name(k: usize) -> String {
    if k == 0 {
        "the channel left of column 0".into()
    } else {
        format!("the channel right of column {}", k - 1)
    }
}

/// Area of the union of `upper` over the union of `lower` in nm², and the length in nm of the
/// outline of `upper` that has `lower` just beyond it
fn overlap(upper: &[Rect], lower: &[Rect]) -> (i64, i64) {
    let mut xs: Vec<i64> = upper
        .iter()
        .chain(lower)
        .flat_map(|r| [r.x0, r.x1])
        .collect();
    let mut ys: Vec<i64> = upper
        .iter()
        .chain(lower)
        .flat_map(|r| [r.y0, r.y1])
        .collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    if upper.is_empty() || lower.is_empty() || xs.len() < 2 || ys.len() < 2 {
        return (0, 0);
    }
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);

    // Mark the squares of the compressed grid that each union covers
    let fill = |rects: &[Rect]| {
        let mut grid = vec![false; nx * ny];
        let index = |list: &[i64], v: i64| list.binary_search(&v).expect("a listed edge");
        for r in rects {
            let (i0, i1) = (index(&xs, r.x0), index(&xs, r.x1));
            let (j0, j1) = (index(&ys, r.y0), index(&ys, r.y1));
            for j in j0..j1 {
                grid[j * nx + i0..j * nx + i1].fill(true);
            }
        }
        grid
    };
    let (a, b) = (fill(upper), fill(lower));
    let at = |g: &[bool], i: isize, j: isize| {
        i >= 0
            && j >= 0
            && (i as usize) < nx
            && (j as usize) < ny
            && g[j as usize * nx + i as usize]
    };

    // Area where both cover, and edges of the upper union with the lower one beyond them
    let mut area = 0;
    let mut edge = 0;
    for j in 0..ny as isize {
        for i in 0..nx as isize {
            let (dx, dy) = (
                xs[i as usize + 1] - xs[i as usize],
                ys[j as usize + 1] - ys[j as usize],
            );
            if at(&a, i, j) && at(&b, i, j) {
                area += dx * dy;
            }
            if !at(&a, i, j) && at(&b, i, j) {
                for (ni, nj, length) in [
                    (i - 1, j, dy),
                    (i + 1, j, dy),
                    (i, j - 1, dx),
                    (i, j + 1, dx),
                ] {
                    if at(&a, ni, nj) {
                        edge += length;
                    }
                }
            }
        }
    }
    (area, edge)
}

fn check_devices(name: &str, devices: &[MimDevice]) -> Result<()> {
    super::check_devices(name, devices, &[GUARD_NET])
}
