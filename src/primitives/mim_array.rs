//! cap_mim_m3_1 unit array: devices in common centroid inside a ring of dummy units
//!
//! Every unit is a capm top plate over its own met3 bottom plate, with a via3 array up to a
//! met4 plate over the capm. Units sit on one grid, with a channel between columns that
//! carries four tracks: two met4 tracks for top plates and two met2 tracks for bottom
//! plates. A unit of an even-numbered device takes its top plate out to the right and its
//! bottom plate out to the left; a unit of an odd-numbered device is the mirror image.
//! For a pair of devices placed in mirror image about the vertical centre line, such as a
//! checkerboard, each device's units, stubs and tracks are then the mirror image of the
//! other's; only the trunks differ, the first device's lying nearer the array.
//! Top-plate tracks run up to one met3 trunk per device above the array and bottom-plate
//! tracks down to one met1 trunk per device below it, where each plate has its pin.

use super::Built;
use super::guard_ring::{GuardRing, RingKind};
use super::placement::Placement;
use crate::error::{Error, Result};
use crate::layout::{Cell, Orient, Rect, Transform, cut_grid};
use crate::netlist::{self, Device, Subckt};
use crate::tech::{
    CAPM, MET1, MET2, MET3, MET4, METALS, VIA as VIA_LAYER, VIA2 as VIA2_LAYER, VIA3 as VIA3_LAYER,
    rules::*, to_grid,
};

/// The kit's MiM capacitor subcircuit
pub const MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// Net of the dummy units and the guard ring
pub const GUARD_NET: &str = "sub";

// Met3 bottom plate beyond the capm on every side
const PLATE_MARGIN: i64 = 600;
// Via3 array of the top plate: cut spacing and margin inside the capm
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
// Channel tracks, measured from the capm edge of the column on the left
const TRACK_WIDTH: i64 = 500;
const FIRST_TRACK: i64 = 800;
const TRACK_STEP: i64 = 900;
/// Gap between the capm plates of neighbouring units, in x and in y
pub const GAP: i64 = 2 * FIRST_TRACK + 3 * TRACK_STEP + TRACK_WIDTH;
// Half height of a stub from a unit to its track
const STUB_HALF: i64 = 250;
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
    // The via2 column sits in the bar, off the capm, inside the plate
    assert!(BAR_NEAR + BAR_VIA2_MARGIN >= CAPM_TO_VIA2);
    assert!(BAR_FAR - BAR_NEAR == VIA2 + 2 * BAR_VIA2_MARGIN);
    assert!(BAR_VIA2_MARGIN >= MET2_ENCLOSE_VIA2 && BAR_VIA2_SPACE >= VIA2_SPACE);
    assert!(PLATE_MARGIN - BAR_FAR + BAR_VIA2_MARGIN >= MET3_ENCLOSE_VIA2);
    // The dummy tie's via3 row sits off the capm, inside the plate and the met4 extension
    assert!(TIE_VIA3_NEAR >= CAPM_TO_VIA3);
    assert!(PLATE_MARGIN - TIE_VIA3_NEAR - VIA3 >= MET3_ENCLOSE_VIA3);
    assert!(TIE_MET4 - TIE_VIA3_NEAR - VIA3 >= MET4_ENCLOSE_VIA3);
    // Tracks: wide enough for a landing, clear of the met4 plates and of each other
    assert!(TRACK_WIDTH >= MET4_MIN_WIDTH && TRACK_WIDTH >= MET2_MIN_WIDTH);
    assert!(TRACK_WIDTH >= VIA3 + 2 * LANDING_MARGIN && TRACK_WIDTH >= VIA + 2 * LANDING_MARGIN);
    assert!(FIRST_TRACK >= MET4_WIDE_SPACE);
    assert!(TRACK_STEP - TRACK_WIDTH >= MET2_SPACE && TRACK_STEP - TRACK_WIDTH >= MET4_SPACE);
    assert!(FIRST_TRACK + TRACK_STEP - BAR_FAR >= MET2_SPACE);
    // Neighbouring plates: capm.11 and the met3 spacing
    assert!(GAP >= CAPM_TO_MET3 + PLATE_MARGIN && GAP >= CAPM_SPACE);
    assert!(GAP - 2 * PLATE_MARGIN >= MET3_SPACE);
    // Trunks: the met3 ones clear of every capm; landings fit
    assert!(TOP_TRUNK_GAP >= CAPM_TO_MET3);
    assert!(TRUNK_PITCH - TRUNK_WIDTH >= MET3_SPACE && TRUNK_PITCH - TRUNK_WIDTH >= MET1_SPACE);
    assert!(LANDING_MARGIN >= MET3_ENCLOSE_VIA3 && LANDING_MARGIN >= MET4_ENCLOSE_VIA3);
    assert!(LANDING_MARGIN >= MET1_ENCLOSE_VIA && LANDING_MARGIN >= MET2_ENCLOSE_VIA);
    assert!(2 * STUB_HALF >= MET2_MIN_WIDTH && 2 * STUB_HALF >= MET4_MIN_WIDTH);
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
}

/// The four tracks of a channel, left to right
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Track {
    /// Top plate of an even device in the column on the left
    TopFromLeft,
    /// Bottom plate of an odd device in the column on the left
    BottomFromLeft,
    /// Bottom plate of an even device in the column on the right
    BottomFromRight,
    /// Top plate of an odd device in the column on the right
    TopFromRight,
}

impl Track {
    const ALL: [Track; 4] = [
        Track::TopFromLeft,
        Track::BottomFromLeft,
        Track::BottomFromRight,
        Track::TopFromRight,
    ];

    fn index(self) -> i64 {
        self as i64
    }

    fn is_top(self) -> bool {
        matches!(self, Track::TopFromLeft | Track::TopFromRight)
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
        let array = MimArray {
            name: name.into(),
            w,
            l,
            devices,
            placement,
        };
        array.channels()?;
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
            layout: self.layout()?,
            netlist: self.netlist(),
            ground: vec![GUARD_NET.into()],
            power: Vec::new(),
        })
    }

    fn pitch(&self) -> (i64, i64) {
        (self.w + GAP, self.l + GAP)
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

    /// The device on each track of each channel, with the rows of its stubs;
    /// refuses a placement that puts two devices on one track
    #[allow(clippy::type_complexity)]
    fn channels(&self) -> Result<Vec<[Option<(usize, Vec<usize>)>; 4]>> {
        let (cols, rows) = self.grid();
        let ringed = self.placement.ringed();
        let mut out = Vec::new();
        for k in 0..cols - 1 {
            let mut tracks: [Option<(usize, Vec<usize>)>; 4] = Default::default();
            for row in 0..rows {
                let mut feed = Vec::new();
                if let Some(d) = ringed.at(k, row) {
                    feed.push((
                        d,
                        if d % 2 == 0 {
                            Track::TopFromLeft
                        } else {
                            Track::BottomFromLeft
                        },
                    ));
                }
                if let Some(d) = ringed.at(k + 1, row) {
                    feed.push((
                        d,
                        if d % 2 == 0 {
                            Track::BottomFromRight
                        } else {
                            Track::TopFromRight
                        },
                    ));
                }
                for (d, t) in feed {
                    let slot = &mut tracks[t.index() as usize];
                    match slot {
                        None => *slot = Some((d, vec![row])),
                        Some((owner, list)) if *owner == d => list.push(row),
                        Some((owner, _)) => {
                            return Err(Error::Cell {
                                cell: self.name.clone(),
                                why: format!(
                                    "the channel right of column {k} would carry devices '{}' and \
                                     '{}' on one track; place devices of the same parity apart",
                                    self.devices[*owner].name, self.devices[d].name
                                ),
                            });
                        }
                    }
                }
            }
            out.push(tracks);
        }
        Ok(out)
    }

    /// One unit at the origin as an even device draws it; a dummy also ties its plates together
    fn unit_cell(&self, dummy: bool) -> Cell {
        let (w, l) = (self.w, self.l);
        let mut cell = Cell::new(format!("{}_unit", self.name));
        let capm = Rect::new(0, 0, w, l);
        cell.rect(CAPM, capm);
        cell.rect(MET3, capm.grow(PLATE_MARGIN));
        cell.rect(MET4, capm);
        for cut in cut_grid(&capm, VIA3, PLATE_VIA3_SPACE, PLATE_VIA3_MARGIN) {
            cell.rect(VIA3_LAYER, cut);
        }

        // Bottom plate down to a met2 bar on the left
        let bar = Rect::new(-BAR_FAR, 0, -BAR_NEAR, l);
        cell.rect(MET2, bar);
        for cut in cut_grid(&bar, VIA2, BAR_VIA2_SPACE, BAR_VIA2_MARGIN) {
            cell.rect(VIA2_LAYER, cut);
        }

        if dummy {
            let ext = Rect::new(0, l, w, l + TIE_MET4);
            cell.rect(MET4, ext);
            let row = Rect::new(
                0,
                l + TIE_VIA3_NEAR - LANDING_MARGIN,
                w,
                l + TIE_VIA3_NEAR + VIA3 + LANDING_MARGIN,
            );
            for cut in cut_grid(&row, VIA3, VIA3_SPACE, LANDING_MARGIN) {
                cell.rect(VIA3_LAYER, cut);
            }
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

    /// x range of a track in the channel right of column k
    fn track_x(&self, k: usize, t: Track) -> (i64, i64) {
        let x = self.capm(k, 0).x1 + FIRST_TRACK + t.index() * TRACK_STEP;
        (x, x + TRACK_WIDTH)
    }

    fn stub_y(&self, row: usize) -> (i64, i64) {
        let (y0, y1) = (self.capm(0, row).y0, self.capm(0, row).y1);
        let mid = (y0 + y1) / 2;
        let mid = mid - mid.rem_euclid(crate::tech::GRID);
        (mid - STUB_HALF, mid + STUB_HALF)
    }

    fn layout(&self) -> Result<Cell> {
        let (cols, rows) = self.grid();
        let sites = self.sites();
        let channels = self.channels()?;
        let mut cell = Cell::new(self.name.clone());
        let active = self.unit_cell(false);
        let dummy = self.unit_cell(true);

        // Units
        for s in &sites {
            let t = self.site_transform(s);
            cell.place(if s.device.is_some() { &active } else { &dummy }, t);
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
        for d in 0..self.devices.len() {
            let (top, bot) = self.terminals(d);
            let (tt, bt) = (top_trunk(d), bottom_trunk(d));
            cell.rect(MET3, tt);
            cell.rect(MET1, bt);
            // Pins at the left end for an even device and at the right end for an odd one
            let end = |r: Rect| {
                if d % 2 == 0 {
                    Rect::new(r.x0, r.y0, r.x0 + PIN_LENGTH, r.y1)
                } else {
                    Rect::new(r.x1 - PIN_LENGTH, r.y0, r.x1, r.y1)
                }
            };
            cell.port(&top, METALS[3], end(tt));
            cell.port(&bot, METALS[1], end(bt));
        }

        // Stubs and tracks
        for (k, tracks) in channels.iter().enumerate() {
            for t in Track::ALL {
                let Some((d, list)) = &tracks[t.index() as usize] else {
                    continue;
                };
                let (x0, x1) = self.track_x(k, t);
                let left_capm = self.capm(k, 0).x1;
                let right_capm = self.capm(k + 1, 0).x0;
                for &row in list {
                    let (y0, y1) = self.stub_y(row);
                    let (layer, sx0, sx1) = match t {
                        Track::TopFromLeft => (MET4, left_capm, x1),
                        Track::BottomFromLeft => (MET2, left_capm + BAR_NEAR, x1),
                        Track::BottomFromRight => (MET2, x0, right_capm - BAR_NEAR),
                        Track::TopFromRight => (MET4, x0, right_capm),
                    };
                    cell.rect(layer, Rect::new(sx0, y0, sx1, y1));
                }
                let lowest = list
                    .iter()
                    .map(|&r| self.stub_y(r).0)
                    .min()
                    .expect("a stub");
                let highest = list
                    .iter()
                    .map(|&r| self.stub_y(r).1)
                    .max()
                    .expect("a stub");
                if t.is_top() {
                    let trunk = top_trunk(*d);
                    cell.rect(MET4, Rect::new(x0, lowest, x1, trunk.y1));
                    let landing = Rect::new(x0, trunk.y0, x1, trunk.y1);
                    for cut in cut_grid(&landing, VIA3, VIA3_SPACE, LANDING_MARGIN) {
                        cell.rect(VIA3_LAYER, cut);
                    }
                } else {
                    let trunk = bottom_trunk(*d);
                    cell.rect(MET2, Rect::new(x0, trunk.y0, x1, highest));
                    let landing = Rect::new(x0, trunk.y0, x1, trunk.y1);
                    for cut in cut_grid(&landing, VIA, VIA_SPACE, LANDING_MARGIN) {
                        cell.rect(VIA_LAYER, cut);
                    }
                }
            }
        }

        // Dummy ring: met2 along the top row, met4 along the bottom row and both side columns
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
        ring.draw(&mut cell);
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
        Ok(cell)
    }
}

fn check_devices(name: &str, devices: &[MimDevice]) -> Result<()> {
    super::check_devices(name, devices, &[GUARD_NET])
}
