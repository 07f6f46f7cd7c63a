//! Guard ring

use super::Built;
use crate::layout::{Cell, Label, Pin, Rect};
use crate::netlist::Subckt;
use crate::tech::{
    LI1, LICON as LICON_LAYER, MCON as MCON_LAYER, MET1, MET1_LABEL, MET1_PIN, NSDM, NWELL, PSDM,
    TAP, rules::*,
};

/// Ring width of tap, li1 and met1
pub const RING_WIDTH: i64 = 600;
const CONTACT_PITCH: i64 = 510;

// Choices above against the rules
const _: () = {
    assert!(
        RING_WIDTH >= TAP_MIN_WIDTH && RING_WIDTH >= LI1_MIN_WIDTH && RING_WIDTH >= MET1_MIN_WIDTH
    );
    assert!(RING_WIDTH >= LICON + 2 * MET1_ENCLOSE_MCON);
    assert!(CONTACT_PITCH - LICON >= LICON_SPACE && CONTACT_PITCH - MCON >= MCON_SPACE);
    assert!(RING_WIDTH + 2 * NWELL_ENCLOSE_TAP >= NWELL_MIN_WIDTH);
};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RingKind {
    /// p+ tap to the substrate
    PTap,
    /// n+ tap in a ring of n-well
    NTap,
}

/// A closed ring of tap, li1 and met1 around an inner box, tied to one labelled net
#[derive(Debug, Clone)]
pub struct GuardRing {
    pub inner: Rect,
    pub kind: RingKind,
    pub net: String,
}

/// The four sides of a ring of width `w` around `inner`
pub fn sides(inner: &Rect, w: i64) -> [Rect; 4] {
    let o = inner.grow(w);
    [
        Rect::new(o.x0, o.y0, o.x1, inner.y0),
        Rect::new(o.x0, inner.y1, o.x1, o.y1),
        Rect::new(o.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, o.x1, inner.y1),
    ]
}

/// Positions of square contacts of size `size` along a span, centred, at `CONTACT_PITCH`
fn contact_row(start: i64, end: i64, size: i64) -> Vec<i64> {
    let len = end - start;
    if len < size {
        return Vec::new();
    }
    let n = (len - size) / CONTACT_PITCH + 1;
    let span = (n - 1) * CONTACT_PITCH + size;
    let first = start + ((len - span) / 2 / crate::tech::GRID) * crate::tech::GRID;
    (0..n).map(|i| first + i * CONTACT_PITCH).collect()
}

impl GuardRing {
    pub fn outer(&self) -> Rect {
        self.inner.grow(RING_WIDTH)
    }

    /// The ring alone as a cell whose one port is its net
    pub fn build(&self, name: &str) -> Built {
        let mut layout = Cell::new(name);
        self.draw(&mut layout);
        let bbox = layout.bbox().expect("a ring has shapes");
        layout.translate(-bbox.x0, -bbox.y0);
        let netlist = Subckt {
            name: name.into(),
            ports: vec![self.net.clone()],
            devices: Vec::new(),
        };
        let (ground, power) = match self.kind {
            RingKind::PTap => (vec![self.net.clone()], Vec::new()),
            RingKind::NTap => (Vec::new(), vec![self.net.clone()]),
        };
        Built {
            layout,
            netlist,
            ground,
            power,
        }
    }

    /// Draw the ring into a cell
    pub fn draw(&self, cell: &mut Cell) {
        let (implant, enclosure) = match self.kind {
            RingKind::PTap => (PSDM, PSDM_ENCLOSE_TAP),
            RingKind::NTap => (NSDM, NSDM_ENCLOSE_TAP),
        };
        let w = RING_WIDTH;
        let o = self.outer();

        // Tap, li1 and met1
        for r in sides(&self.inner, w) {
            cell.rect(TAP, r);
            cell.rect(LI1, r);
            cell.rect(MET1, r);
            cell.rect(MET1_PIN, r);
            cell.pins.push(Pin {
                net: self.net.clone(),
                layer: MET1,
                rect: r,
            });
        }

        // Implant
        for r in sides(&self.inner.grow(-enclosure), w + 2 * enclosure) {
            cell.rect(implant, r);
        }
        if self.kind == RingKind::NTap {
            for r in sides(
                &self.inner.grow(-NWELL_ENCLOSE_TAP),
                w + 2 * NWELL_ENCLOSE_TAP,
            ) {
                cell.rect(NWELL, r);
            }
        }

        // Contacts along each side
        let off = (w - LICON) / 2;
        let mut spots: Vec<(i64, i64)> = Vec::new();
        for x in contact_row(o.x0 + off, o.x1 - off, LICON) {
            spots.push((x, o.y0 + off));
            spots.push((x, self.inner.y1 + off));
        }
        for y in contact_row(self.inner.y0 + 100, self.inner.y1 - 100, LICON) {
            spots.push((o.x0 + off, y));
            spots.push((self.inner.x1 + off, y));
        }
        for (x, y) in spots {
            cell.rect(LICON_LAYER, Rect::new(x, y, x + LICON, y + LICON));
            cell.rect(MCON_LAYER, Rect::new(x, y, x + MCON, y + MCON));
        }

        // Label
        let bottom = sides(&self.inner, w)[0];
        let (x, y) = bottom.center();
        cell.labels.push(Label {
            layer: MET1_LABEL,
            text: self.net.clone(),
            x,
            y,
        });
    }
}
